CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
SPICEINIT := build/spiceinit

.PHONY: all main test pytest signoff sizing layout model gmid dr8 crossings mismatch datasheet sweeps flow ctrl clean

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

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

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
