* nicbuf range change while running, 30 uA at 5 MHz, range pin low at 1 us and high again at 2 us
.include cells.inc
.include channel.inc

* the tone's 200 ns period divides each range's 1 us, so the held runs fit whole periods
iin inn inp dc 0 sin(0 30u 5meg)

.control
set wr_singlescale
set wr_vecnames

* held in the high range
save v(outp) v(outn)
tran 1n 3u
let vout = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
wrdata range_high.dat vout vcm

* held in the low range
alterparam high=0
reset
save v(outp) v(outn)
tran 1n 2u
let vout = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
wrdata range_low.dat vout vcm

* toggled at the range pin's kit buffer, so the decoder and the gate drivers act
alterparam high=1
reset
let top = @vsupply[dc]
alter @vrange[pwl] = [ 0 $&top 1u $&top 1.0002u 0 2u 0 2.0002u $&top ]

foreach node inp inn outp outn
  save v($node)
end
foreach node vg1p vg1n v1p v1n vg2p vg2n rnet_lob lo lob cm2 ib_dcoc
  save v(xdut.$node)
end
foreach unit r3 r2 r4 rcm
  save v(xdut.xrnet.{$unit}p_unit) v(xdut.xrnet.{$unit}n_unit)
end
foreach bank c1p c1n c2p c2n
  foreach plate low trim0 trim1 trim2 trim3 lowtrim0 lowtrim1 lowtrim2 lowtrim3
    save v(xdut.x{$bank}.$plate)
  end
end
foreach capacitor c1 c2
  foreach gate lob tb0 tb1 tb2 tb3 ltb0 ltb1 ltb2 ltb3
    save v(xdut.{$capacitor}_$gate)
  end
end
save v(xdut.xota2.lowgate) v(xdut.xdcoc.lowib) v(xdut.xdcoc.lownb) v(xdut.xdcoc.nbias) v(xdut.xdcoc.lowp) v(xdut.xdcoc.lown) v(vdd)
tran 1n 3u

let vout = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
let supply = v(vdd)
set columns = ( vout vcm supply )
foreach node inp inn outp outn
  let node_$node = v($node)
  set columns = ( $columns node_$node )
end
foreach node vg1p vg1n v1p v1n vg2p vg2n
  let node_$node = v(xdut.$node)
  set columns = ( $columns node_$node )
end
foreach unit r3 r2 r4 rcm
  foreach side p n
    let node_{$unit}{$side}_unit = v(xdut.xrnet.{$unit}{$side}_unit)
    set columns = ( $columns node_{$unit}{$side}_unit )
  end
end
foreach bank c1p c1n c2p c2n
  foreach plate low trim0 trim1 trim2 trim3 lowtrim0 lowtrim1 lowtrim2 lowtrim3
    let node_{$bank}_$plate = v(xdut.x{$bank}.$plate)
    set columns = ( $columns node_{$bank}_$plate )
  end
end

* each switch's gate against its channel and well, the hold devices' sources and wells at vss
foreach capacitor 1 2
  foreach side p n
    let gate_c{$capacitor}{$side}_lob_vg = v(xdut.c{$capacitor}_lob) - v(xdut.vg{$capacitor}{$side})
    let gate_c{$capacitor}{$side}_lob_plate = v(xdut.c{$capacitor}_lob) - v(xdut.xc{$capacitor}{$side}.low)
    set columns = ( $columns gate_c{$capacitor}{$side}_lob_vg gate_c{$capacitor}{$side}_lob_plate )
    foreach bit 0 1 2 3
      let gate_c{$capacitor}{$side}_tb{$bit}_vg = v(xdut.c{$capacitor}_tb{$bit}) - v(xdut.vg{$capacitor}{$side})
      let gate_c{$capacitor}{$side}_tb{$bit}_plate = v(xdut.c{$capacitor}_tb{$bit}) - v(xdut.xc{$capacitor}{$side}.trim{$bit})
      let gate_c{$capacitor}{$side}_ltb{$bit}_vg = v(xdut.c{$capacitor}_ltb{$bit}) - v(xdut.vg{$capacitor}{$side})
      let gate_c{$capacitor}{$side}_ltb{$bit}_plate = v(xdut.c{$capacitor}_ltb{$bit}) - v(xdut.xc{$capacitor}{$side}.lowtrim{$bit})
      set columns = ( $columns gate_c{$capacitor}{$side}_tb{$bit}_vg gate_c{$capacitor}{$side}_tb{$bit}_plate )
      set columns = ( $columns gate_c{$capacitor}{$side}_ltb{$bit}_vg gate_c{$capacitor}{$side}_ltb{$bit}_plate )
    end
  end
end
foreach gate rnet_lob lo lob c1_lob c1_tb0 c1_tb1 c1_tb2 c1_tb3 c1_ltb0 c1_ltb1 c1_ltb2 c1_ltb3 c2_lob c2_tb0 c2_tb1 c2_tb2 c2_tb3 c2_ltb0 c2_ltb1 c2_ltb2 c2_ltb3
  let gate_{$gate}_vss = v(xdut.$gate)
  set columns = ( $columns gate_{$gate}_vss )
end
foreach node vg1p vg1n vg2p vg2n
  let gate_rnet_$node = v(xdut.rnet_lob) - v(xdut.$node)
  set columns = ( $columns gate_rnet_$node )
end
let gate_rnet_vdd = v(xdut.rnet_lob) - v(vdd)
set columns = ( $columns gate_rnet_vdd )
foreach unit r3 r2 r4 rcm
  foreach side p n
    let gate_rnet_{$unit}{$side} = v(xdut.rnet_lob) - v(xdut.xrnet.{$unit}{$side}_unit)
    set columns = ( $columns gate_rnet_{$unit}{$side} )
  end
end

* lo and lob of ota2's low-range sinks and of the offset loop's low-range units
let gate_ota2_pass_lowgate = v(xdut.lo) - v(xdut.xota2.lowgate)
let gate_ota2_pass_cmi = v(xdut.lo) - v(xdut.cm2)
let gate_ota2_off_lowgate = v(xdut.lob) - v(xdut.xota2.lowgate)
let gate_dcoc_passp_lowib = v(xdut.lob) - v(xdut.xdcoc.lowib)
let gate_dcoc_passp_ib = v(xdut.lob) - v(xdut.ib_dcoc)
let gate_dcoc_passp_well = v(xdut.lob) - v(vdd)
let gate_dcoc_offp_lowib = v(xdut.lo) - v(xdut.xdcoc.lowib)
let gate_dcoc_offp_well = v(xdut.lo) - v(vdd)
let gate_dcoc_passn_lownb = v(xdut.lo) - v(xdut.xdcoc.lownb)
let gate_dcoc_passn_nbias = v(xdut.lo) - v(xdut.xdcoc.nbias)
let gate_dcoc_offn_lownb = v(xdut.lob) - v(xdut.xdcoc.lownb)
let gate_dcoc_low_lowp = v(xdut.lo) - v(xdut.xdcoc.lowp)
let gate_dcoc_low_lown = v(xdut.lo) - v(xdut.xdcoc.lown)
set columns = ( $columns gate_ota2_pass_lowgate gate_ota2_pass_cmi gate_ota2_off_lowgate )
set columns = ( $columns gate_dcoc_passp_lowib gate_dcoc_passp_ib gate_dcoc_passp_well gate_dcoc_offp_lowib gate_dcoc_offp_well )
set columns = ( $columns gate_dcoc_passn_lownb gate_dcoc_passn_nbias gate_dcoc_offn_lownb gate_dcoc_low_lowp gate_dcoc_low_lown )
wrdata range_toggle.dat $columns
.endc
.end
