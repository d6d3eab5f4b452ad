hazeldcasar power-up: two conversions from every node at 0 V
* uic, the logic in d_cosim, RST_N released at 40 ns. The boost capacitors start empty. The first
* conversion (code 1021) is read, not judged; the second (code 1021 again, near the top, where the P
* switches need the boost) must be exact. The P gate is printed in both tracks.
* CLK rises at 15.625 ns + n 31.25 ns, and conversion k starts at edge 2 + 16k.
VDD vdd 0 {vdd}
VREFP_S vrefp_s 0 {vrefp}
RREFP vrefp_s vrefp 10
VCM_S vcm_s 0 {vcm}
RVCM vcm_s vcm 10
VREFN_S vrefn_s 0 {vrefn}
RREFN vrefn_s vrefn 10
.param lsb = {2*(vrefp - vrefn)/1024}
.param vd = {(1021.5 - 512)*lsb}
VIP_S vip_s 0 {vcm + vd/2}
RIP vip_s vip 50
VIN_S vin_s 0 {vcm - vd/2}
RIN vin_s vin 50
VCLK clk 0 pulse(0 {vdd} 15.625n 100p 100p 15.525n 31.25n)
VRST rst_n 0 pwl(0 0 40n 0 40.1n {vdd})
XADC vip vin vrefp vrefn vcm clk rst_n 0 0 0 0 0
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done vdd 0 sar_adc
.include $ROOT/spice/sar_adc.spice
.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(done)
+ v(xadc.xcore.xsmpp.ct) v(xadc.xcore.xsmpp.cbot) v(xadc.xcore.xsmpp.bg)
+ v(xadc.xcore.xsmpn.ct) v(xadc.xcore.xsmpn.cbot) v(xadc.xcore.xsmpn.bg)
tran 0.1n 1070n uic
meas tran vdd_v find v(vdd) at=10n

* CODES: half a cycle after the rise of cycle 15 (edges 17 and 33)
foreach k 1 2
  if $k = 1
    let t_read = 562.5e-9
  end
  if $k = 2
    let t_read = 1062.5e-9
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
  let err = abs(code - 1021)
  if bits_mid > 0
    let err = 1023
  end
  echo "code_$k = $&code"
end
let power_up_err_lsb = err

* BOOST: the held capacitor at the start of the second track (edge 18) and the P gate late in it
unlet r_cb
meas tran r_cb find v(xadc.xcore.xsmpp.ct) at=578n
unlet r_bg
meas tran r_bg find v(xadc.xcore.xsmpp.bg) at=640n
unlet r_bg1
meas tran r_bg1 find v(xadc.xcore.xsmpp.bg) at=140n
echo "boost_ct_v = $&r_cb"
echo "boost_gate_first_v = $&r_bg1"
echo "boost_gate_second_v = $&r_bg"
echo "power_up_err_lsb = $&power_up_err_lsb"
.endc
.end
