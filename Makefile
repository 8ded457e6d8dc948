CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
SPICEINIT := build/spiceinit

.PHONY: all main test pytest signoff sizing layout model gmid dr8 crossings im3-crossings mismatch datasheet sweeps flow ctrl iq-full iip3-full clean

all: main

main: layout model
	signoff sim signoff/nicbuf.toml main zt --corner tt

test: pytest sizing layout model signoff

pytest:
	$(PYTHON) -m pytest -q tests

sizing:
	$(PYTHON) -m nicbuf.sizing > /dev/null

# drawn cells from the kit's pcells and the schematics' sizes, and their extracted netlists
# with the fingers of each device joined, which the benches simulate
DRAWN := nicbuf_ota1 nicbuf_cb nicbuf_bias

layout:
	$(PYTHON) layout/core.py --out build/gds $(DRAWN)
	for cell in $(DRAWN); do \
	  signoff extract -D netlist= signoff/$$cell.toml $$cell && \
	  $(PYTHON) layout/merge.py build/extracted/$$cell.spice build/extracted/$$cell.merged.spice || exit 1; \
	done

# the channel's verilog-a model, which the model bench loads
model: build/model/nicbuf.osdi

build/model/nicbuf.osdi: model/nicbuf.va
	mkdir -p build/model
	openvaf model/nicbuf.va -o $@

# two queues side by side: the channel and its crossings, and the front end, whose conversion
# transient is the longest bench, with the drawn cells; each log is printed whole at the end
FIRST := signoff/nicbuf.toml signoff/crossings.toml
OTHERS := $(filter signoff/iq.toml,$(CONFIGS)) $(filter-out $(FIRST) signoff/iq.toml,$(CONFIGS))

signoff:
	@mkdir -p build/logs
	@for queue in "$(FIRST)" "$(OTHERS)"; do \
	  for config in $$queue; do \
	    name=$$(basename $$config .toml); \
	    signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status; \
	  done & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 ] || { echo "signoff run $$config did not pass"; status=1; }; \
	done; exit $$status

$(SPICEINIT)/.spiceinit:
	mkdir -p $(SPICEINIT)
	printf 'set num_threads=1\n' > $@
	for model in psp103 r3_cmc; do printf 'osdi %s\n' $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/$$model.osdi >> $@; done

# gm/ID tables and switch on-resistance, committed with their generator
gmid: $(SPICEINIT)/.spiceinit
	mkdir -p build/gmid
	cp gmid/gmid.sp gmid/switch.sp build/gmid/
	cd build/gmid && SPICE_USERINIT_DIR=$(CURDIR)/$(SPICEINIT) ngspice -b gmid.sp > gmid.log
	for corner in "ss 1.08 -20" "tt 1.2 27"; do \
	  set -- $$corner; \
	  printf '.lib %s/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_%s\n.param supply=%s\n.temp %s\n' $(PDK_ROOT) $$1 $$2 $$3 > build/gmid/switch_corner.inc; \
	  echo "switch on-resistance, 100 um, $$1 $$2 V $$3 C (vg end, vdd end):"; \
	  (cd build/gmid && SPICE_USERINIT_DIR=$(CURDIR)/$(SPICEINIT) ngspice -b switch.sp 2>&1 | grep '^1m'); \
	done
	$(PYTHON) gmid/tables.py build/gmid gmid

# im3 with both tones 10 dB lower: the product must fall by 30 dB (recorded in doc/runs, outside CI)
dr8: layout
	mkdir -p doc/runs
	signoff sim signoff/nicbuf.toml im3 --corner tt | tee doc/runs/im3_tt_50ua.txt
	signoff sim signoff/nicbuf.toml im3 --corner tt --at tone=15.81e-6 | tee doc/runs/im3_tt_15ua.txt

# the shortest benches at the crossings of the specification's ranges (recorded in doc/runs, outside CI)
CROSSINGS := ss_high_cold ff_low_hot tt_low_hot ss_low_hot ss_bcs_cold ff_wcs_hot
CROSSING_BENCHES := oppoint zt zin noise trim startup stab power main
crossings: layout
	mkdir -p doc/runs build/crossings
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do echo "$$corner $$bench"; done; done | \
	  xargs -P 8 -n 2 sh -c 'signoff sim signoff/crossings.toml $$1 --corner $$0 --out build/crossings/$$0_$$1 > build/crossings/$$0_$$1.txt 2>&1; echo "exit $$?" >> build/crossings/$$0_$$1.txt'
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  echo "== signoff sim signoff/crossings.toml $$bench --corner $$corner"; grep -v '^Not a sign-off' build/crossings/$${corner}_$$bench.txt; \
	done; done > doc/runs/crossings.txt

# the two-tone test at the six crossings, both ranges, one run a crossing (recorded in doc/runs, outside CI)
im3-crossings: layout
	mkdir -p doc/runs build/crossings
	for corner in $(CROSSINGS); do echo $$corner; done | \
	  xargs -P 6 -n 1 sh -c 'signoff sim signoff/crossings.toml im3 --corner $$0 --out build/crossings/$$0_im3 > build/crossings/$$0_im3.txt 2>&1; echo "exit $$?" >> build/crossings/$$0_im3.txt'
	for corner in $(CROSSINGS); do \
	  echo "== signoff sim signoff/crossings.toml im3 --corner $$corner"; grep -v '^Not a sign-off' build/crossings/$${corner}_im3.txt; \
	done > doc/runs/im3_crossings.txt

# the whole front end on transistors at tt: a tone 3 MHz above the lo in each range, and the two
# blockers of the iip3 row with a small tone in the band (recorded in doc/runs, outside CI)
iq-full: layout
	mkdir -p doc/runs build/long
	for high in 1 0; do echo $$high; done | \
	  xargs -P 2 -n 1 sh -c 'signoff sim benches/long.toml iq_full --corner tt --at high=$$0 --out build/long/iq_full_$$0 > build/long/iq_full_$$0.txt 2>&1; echo "exit $$?" >> build/long/iq_full_$$0.txt'
	for high in 1 0; do echo "== signoff sim benches/long.toml iq_full --corner tt --at high=$$high"; grep -v '^Not a sign-off' build/long/iq_full_$$high.txt; done > doc/runs/iq_full_tt.txt

iip3-full: layout
	mkdir -p doc/runs build/long
	signoff sim benches/long.toml iip3_full --corner tt --out build/long/iip3_full > build/long/iip3_full.txt 2>&1; echo "exit $$?" >> build/long/iip3_full.txt
	(echo "== signoff sim benches/long.toml iip3_full --corner tt"; grep -v '^Not a sign-off' build/long/iip3_full.txt) > doc/runs/iip3_full_tt.txt

# 200 mismatch draws of the offset bench at tt (recorded in doc/runs, outside CI)
mismatch: layout
	mkdir -p doc/runs
	signoff sim signoff/nicbuf.toml offset --corner tt --samples 200 | tee doc/runs/mismatch_tt.txt

# im3 against amplitude and the trimmed passband on the model at each corner, with the channel's
# own im3 at two amplitudes beside it (recorded in doc/runs, outside CI)
sweeps: layout model
	$(PYTHON) model/sweeps.py

# zt and zin at the three corners for the datasheet's curves, then the pictures (outside CI)
datasheet: layout
	mkdir -p build/datasheet
	for corner in tt slow fast; do for bench in zt zin; do echo "$$corner $$bench"; done; done | \
	  xargs -P 6 -n 2 sh -c 'signoff sim signoff/nicbuf.toml $$1 --corner $$0 --out build/datasheet/$$0_$$1 > build/datasheet/$$0_$$1.txt 2>&1'
	$(PYTHON) doc/plots.py
	for cell in $(DRAWN); do $(PYTHON) doc/layout_png.py build/gds/$$cell.gds doc/$$cell.png || exit 1; done

# control logic through the stock openroad flow, judged as the bench flow. after a change to the
# logic or its constraints, make ctrl writes circuits/ctrl.sp from the new routed netlist
flow:
	signoff sim signoff/nicbuf.toml flow --corner tt

ctrl:
	$(PYTHON) flow/ctrl_spice.py build/flow/results/ihp-sg13g2/nicbuf_ctrl/base/6_final.v

clean:
	rm -rf build
