* nicbuf_bias alone: each 20 uA output into its block's input diode, and the references
.include ../circuits/bias.sp

vsupply vdd 0 {vdd}
ibias vdd ibias 10u
ven en 0 {vdd}
venb enb 0 0

xdut ibias en enb ib_cb ib_ota1 ib_ota2 ib_dcoc vcm1 vcm2 vdd 0 nicbuf_bias

* input diodes as drawn in nicbuf_cb, nicbuf_ota1, nicbuf_ota2 and nicbuf_dcoc, each behind an ammeter
vcb ib_cb cb_pin 0
xdiodecb cb_pin cb_pin vdd vdd sg13_lv_pmos w=15.040u l=1.000u ng=4 ad=2.858p as=3.986p pd=16.56u ps=24.68u
vota1 ib_ota1 ota1_pin 0
xdiodeota1 ota1_pin ota1_pin vdd vdd sg13_lv_pmos w=15.040u l=1.000u ng=4 ad=2.858p as=3.986p pd=16.56u ps=24.68u
vota2 ib_ota2 ota2_pin 0
xdiodeota2 ota2_pin ota2_pin vdd vdd sg13_lv_pmos w=15.040u l=1.000u ng=4 ad=2.858p as=3.986p pd=16.56u ps=24.68u
vdcoc ib_dcoc dcoc_pin 0
xdiodedcoc dcoc_pin dcoc_pin vdd vdd sg13_lv_pmos w=17.900u l=2.000u ng=10 ad=3.401p as=3.938p pd=21.7u ps=25.88u

.control
op
let error_cb_pct = 100 * (abs(i(vcb)) / 20e-6 - 1)
let error_ota1_pct = 100 * (abs(i(vota1)) / 20e-6 - 1)
let error_ota2_pct = 100 * (abs(i(vota2)) / 20e-6 - 1)
let error_dcoc_pct = 100 * (abs(i(vdcoc)) / 20e-6 - 1)
print error_cb_pct error_ota1_pct error_ota2_pct error_dcoc_pct
let error_max_pct = abs(error_cb_pct)
if abs(error_ota1_pct) > error_max_pct
  let error_max_pct = abs(error_ota1_pct)
end
if abs(error_ota2_pct) > error_max_pct
  let error_max_pct = abs(error_ota2_pct)
end
if abs(error_dcoc_pct) > error_max_pct
  let error_max_pct = abs(error_dcoc_pct)
end
print error_max_pct

* the references load only gates
let vcm1_error_pct = 100 * (v(vcm1) / (2 * v(vdd) / 3) - 1)
let vcm2_error_pct = 100 * (v(vcm2) / (v(vdd) / 2) - 1)
print vcm1_error_pct vcm2_error_pct
.endc
.end
