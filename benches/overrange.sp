hazeldcasar over-range: inputs 10% beyond full scale, then mid-scale
* Power-up (uic), reset released at 40 ns and one conversion at code 512 (discarded). Then VIP - VIN is
* +0.99 V (code 1023 expected), -0.99 V (code 0) and the centre of code 512, which must convert
* correctly after the over-range pair. Each input is set at cycle 9 of the conversion before its own,
* and the low input sits 45 mV below VSS through its 50 ohm.
* junction_mv is how far any plate, bottom or input goes beyond a rail over the three judged
* conversions. plate_out_mv is how far a top plate goes beyond a rail at the return to track.
* CLK rises at 15.625 ns + n 31.25 ns, and conversion k starts at edge 2 + 16k.
VDD vdd 0 {vdd}
VREFP_S vrefp_s 0 {vrefp}
RREFP vrefp_s vrefp 10
VCM_S vcm_s 0 {vcm}
RVCM vcm_s vcm 10
VREFN_S vrefn_s 0 {vrefn}
RREFN vrefn_s vrefn 10
.param lsb = {2*(vrefp - vrefn)/1024}
.param vd0 = {(512.5 - 512)*lsb}
.param vd1 = {1.1*(vrefp - vrefn)}
.param vd3 = {(512.5 - 512)*lsb}
VIP_S vip_s 0 pwl(0 {vcm + vd0/2} 359.375n {vcm + vd0/2} 360.375n {vcm + vd1/2} 859.375n {vcm + vd1/2} 860.375n {vcm - vd1/2} 1359.375n {vcm - vd1/2} 1360.375n {vcm + vd3/2})
RIP vip_s vip 50
VIN_S vin_s 0 pwl(0 {vcm - vd0/2} 359.375n {vcm - vd0/2} 360.375n {vcm - vd1/2} 859.375n {vcm - vd1/2} 860.375n {vcm + vd1/2} 1359.375n {vcm + vd1/2} 1360.375n {vcm - vd3/2})
RIN vin_s vin 50
VCLK clk 0 pulse(0 {vdd} 15.625n 100p 100p 15.525n 31.25n)
VRST rst_n 0 pwl(0 0 40n 0 40.1n {vdd})
XADC vip vin vrefp vrefn vcm clk rst_n 0 0 0 0 0
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done vdd 0 sar_adc
.include $ROOT/spice/sar_adc.spice
.option method=gear reltol=1e-4
.control
set num_threads=1
* a measure name reused in a loop is removed first, so a failed measure stops the run instead of
* keeping its old value
save v(vdd) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(done) v(vip) v(vin)
+ v(xadc.xcore.tshp) v(xadc.xcore.tshn) v(xadc.xcore.tmp) v(xadc.xcore.tmn)
+ v(xadc.xcore.bshp0) v(xadc.xcore.bshp1) v(xadc.xcore.bshp2) v(xadc.xcore.bshp3) v(xadc.xcore.bshp4) v(xadc.xcore.bshp5) v(xadc.xcore.bshp6) v(xadc.xcore.bshp7)
+ v(xadc.xcore.bshn0) v(xadc.xcore.bshn1) v(xadc.xcore.bshn2) v(xadc.xcore.bshn3) v(xadc.xcore.bshn4) v(xadc.xcore.bshn5) v(xadc.xcore.bshn6) v(xadc.xcore.bshn7)
+ v(xadc.xcore.bmp0) v(xadc.xcore.bmp1) v(xadc.xcore.bmp2) v(xadc.xcore.bmp3) v(xadc.xcore.bmn0) v(xadc.xcore.bmn1) v(xadc.xcore.bmn2) v(xadc.xcore.bmn3)
* the run, from power-up (no operating point through the d_cosim bridges)
tran 0.1n 2070n uic
meas tran vdd_v find v(vdd) at=10n

* CODES: read half a cycle after the rise of cycle 15 (edges 33, 49, 65)
let clip_err_lsb = 0
let next_err_lsb = 0
foreach k 1 2 3
  if $k = 1
    let t_read = 1062.5e-9
    let want = 1023
  end
  if $k = 2
    let t_read = 1562.5e-9
    let want = 0
  end
  if $k = 3
    let t_read = 2062.5e-9
    let want = 512
  end
  let code = 0
  let bits_mid = 0
  let weight = 1
  foreach b 0 1 2 3 4 5 6 7 8 9
    unlet r_bit
    meas tran r_bit find v(d{$b}) at=$&t_read
    let code = code + weight*(r_bit gt 0.6*vdd_v)
    let bits_mid = bits_mid + (r_bit gt 0.4*vdd_v)*(r_bit lt 0.6*vdd_v)
    let weight = 2*weight
  end
  unlet r_done
  meas tran r_done find v(done) at=$&t_read
  let bits_mid = bits_mid + (r_done lt 0.6*vdd_v)
  let err = abs(code - want)
  if bits_mid > 0
    let err = 1023
  end
  echo "code_$k = $&code"
  if $k = 3
    let next_err_lsb = err
  else
    if err > clip_err_lsb
      let clip_err_lsb = err
    end
  end
end

* JUNCTIONS: every plate, bottom and input, from the first judged conversion on (edge 18)
let junction = 0
foreach n vip vin xadc.xcore.tshp xadc.xcore.tshn xadc.xcore.tmp xadc.xcore.tmn xadc.xcore.bshp0 xadc.xcore.bshp1 xadc.xcore.bshp2 xadc.xcore.bshp3 xadc.xcore.bshp4 xadc.xcore.bshp5 xadc.xcore.bshp6 xadc.xcore.bshp7 xadc.xcore.bshn0 xadc.xcore.bshn1 xadc.xcore.bshn2 xadc.xcore.bshn3 xadc.xcore.bshn4 xadc.xcore.bshn5 xadc.xcore.bshn6 xadc.xcore.bshn7 xadc.xcore.bmp0 xadc.xcore.bmp1 xadc.xcore.bmp2 xadc.xcore.bmp3 xadc.xcore.bmn0 xadc.xcore.bmn1 xadc.xcore.bmn2 xadc.xcore.bmn3
  unlet r_lo
  meas tran r_lo min v($n) from=578.125n to=2070n
  unlet r_hi
  meas tran r_hi max v($n) from=578.125n to=2070n
  if -r_lo > junction
    let junction = -r_lo
  end
  if r_hi - vdd_v > junction
    let junction = r_hi - vdd_v
  end
end
let junction_mv = 1000*junction

* RETURN TO TRACK: top plates from the rise of cycle 15 to the rise of the next cycle 1
let top_lo = 1
let top_hi = 0
foreach w 1 2 3
  if $w = 1
    let t0 = 1046.875e-9
  end
  if $w = 2
    let t0 = 1546.875e-9
  end
  if $w = 3
    let t0 = 2046.875e-9
  end
  let t1 = t0 + 62.5e-9
  if $w = 3
    let t1 = 2070e-9
  end
  foreach n xadc.xcore.tshp xadc.xcore.tshn xadc.xcore.tmp xadc.xcore.tmn
    unlet r_lo
    meas tran r_lo min v($n) from=$&t0 to=$&t1
    unlet r_hi
    meas tran r_hi max v($n) from=$&t0 to=$&t1
    if r_lo < top_lo
      let top_lo = r_lo
    end
    if r_hi > top_hi
      let top_hi = r_hi
    end
  end
end
let plate_out = 0
if -top_lo > plate_out
  let plate_out = -top_lo
end
if top_hi - vdd_v > plate_out
  let plate_out = top_hi - vdd_v
end
let top_min_mv = 1000*top_lo
let top_max_mv = 1000*top_hi
let plate_out_mv = 1000*plate_out
echo "clip_err_lsb = $&clip_err_lsb"
echo "next_err_lsb = $&next_err_lsb"
echo "junction_mv = $&junction_mv"
echo "top_min_mv = $&top_min_mv"
echo "top_max_mv = $&top_max_mv"
echo "plate_out_mv = $&plate_out_mv"
.endc
.end
