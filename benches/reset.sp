hazeldcasar reset: RST_N asserted at cycle 9 of a conversion, then released
* Power-up (uic), reset released at 40 ns and one conversion at code 256 (discarded). The second
* conversion (code 700) is cut by RST_N falling 5 ns after the rise of its cycle 9, with CLKC high and
* the array half switched. RST_N rises again two cycles later, between CLK edges, and the third
* conversion (code 767) must be correct. While RST_N is low the logic must hold the track state, and at
* no time may one S/H driver have two of its enables high (two references on one bottom plate).
* two_refs is the most enables high at once on any S/H driver less one, so 0 is clean. track_miss counts
* outputs off the track state 10 ns after RST_N falls. bits_mid counts output bits between the logic
* thresholds at the read instant.
* CLK rises at 15.625 ns + n 31.25 ns. Conversion k starts at edge 2 + 16k, and after the second release
* (between edges 29 and 30) the next starts at edge 31.
VDD vdd 0 {vdd}
VREFP_S vrefp_s 0 {vrefp}
RREFP vrefp_s vrefp 10
VCM_S vcm_s 0 {vcm}
RVCM vcm_s vcm 10
VREFN_S vrefn_s 0 {vrefn}
RREFN vrefn_s vrefn 10
.param lsb = {2*(vrefp - vrefn)/1024}
.param vd0 = {(256.5 - 512)*lsb}
.param vd1 = {(700.5 - 512)*lsb}
.param vd2 = {(767.5 - 512)*lsb}
* input: code 700 from the discarded conversion's cycle 9, code 767 from the reset
VIP_S vip_s 0 pwl(0 {vcm + vd0/2} 296.875n {vcm + vd0/2} 297.875n {vcm + vd1/2} 864.375n {vcm + vd1/2} 865.375n {vcm + vd2/2})
RIP vip_s vip 50
VIN_S vin_s 0 pwl(0 {vcm - vd0/2} 296.875n {vcm - vd0/2} 297.875n {vcm - vd1/2} 864.375n {vcm - vd1/2} 865.375n {vcm - vd2/2})
RIN vin_s vin 50
VCLK clk 0 pulse(0 {vdd} 15.625n 100p 100p 15.525n 31.25n)
* edge 27 (cycle 9 of the second conversion) at 859.375 ns, RST_N low 5 ns later and high again at 925 ns
VRST rst_n 0 pwl(0 0 40n 0 40.1n {vdd} 864.375n {vdd} 864.475n 0 925n 0 925.1n {vdd})
XADC vip vin vrefp vrefn vcm clk rst_n 0 0 0 0 0
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done vdd 0 sar_adc
.include $ROOT/spice/sar_adc.spice
.option method=gear reltol=1e-4
.control
set num_threads=1
* a measure name reused in a loop is removed first, so a failed measure stops the run instead of
* keeping its old value
save v(vdd) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(done)
+ v(xadc.smpt) v(xadc.smp) v(xadc.clkc)
+ v(xadc.shp_up0) v(xadc.shp_up1) v(xadc.shp_up2) v(xadc.shp_up3) v(xadc.shp_up4) v(xadc.shp_up5) v(xadc.shp_up6) v(xadc.shp_up7)
+ v(xadc.shp_mid0) v(xadc.shp_mid1) v(xadc.shp_mid2) v(xadc.shp_mid3) v(xadc.shp_mid4) v(xadc.shp_mid5) v(xadc.shp_mid6) v(xadc.shp_mid7)
+ v(xadc.shp_dn0) v(xadc.shp_dn1) v(xadc.shp_dn2) v(xadc.shp_dn3) v(xadc.shp_dn4) v(xadc.shp_dn5) v(xadc.shp_dn6) v(xadc.shp_dn7)
+ v(xadc.shn_up0) v(xadc.shn_up1) v(xadc.shn_up2) v(xadc.shn_up3) v(xadc.shn_up4) v(xadc.shn_up5) v(xadc.shn_up6) v(xadc.shn_up7)
+ v(xadc.shn_mid0) v(xadc.shn_mid1) v(xadc.shn_mid2) v(xadc.shn_mid3) v(xadc.shn_mid4) v(xadc.shn_mid5) v(xadc.shn_mid6) v(xadc.shn_mid7)
+ v(xadc.shn_dn0) v(xadc.shn_dn1) v(xadc.shn_dn2) v(xadc.shn_dn3) v(xadc.shn_dn4) v(xadc.shn_dn5) v(xadc.shn_dn6) v(xadc.shn_dn7)
* the run, from power-up (no operating point through the d_cosim bridges)
tran 0.1n 1470n uic
meas tran vdd_v find v(vdd) at=10n
let th = 0.5*vdd_v

* ONE-HOT ENABLES
let worst = 0
foreach s shp shn
  foreach i 0 1 2 3 4 5 6 7
    let n = (v(xadc.{$s}_up{$i}) gt th) + (v(xadc.{$s}_mid{$i}) gt th) + (v(xadc.{$s}_dn{$i}) gt th)
    let m = vecmax(n)
    if m > worst
      let worst = m
    end
  end
end
let two_refs = worst - 1
if two_refs < 0
  let two_refs = 0
end

* TRACK STATE IN RESET
unlet r_smpt
meas tran r_smpt find v(xadc.smpt) at=874.375n
unlet r_smp
meas tran r_smp find v(xadc.smp) at=874.375n
unlet r_clkc
meas tran r_clkc find v(xadc.clkc) at=874.375n
let track_miss = (r_smpt lt 0.6*vdd_v) + (r_smp lt 0.6*vdd_v) + (r_clkc gt 0.4*vdd_v)
foreach s shp shn
  foreach e up mid dn
    foreach i 0 1 2 3 4 5 6 7
      unlet r_en
      meas tran r_en find v(xadc.{$s}_{$e}{$i}) at=874.375n
      let track_miss = track_miss + (r_en gt 0.4*vdd_v)
    end
  end
end

* THIRD CONVERSION: read half a cycle after the rise of its cycle 15 (edge 46)
let code = 0
let bits_mid = 0
let weight = 1
foreach b 0 1 2 3 4 5 6 7 8 9
  unlet r_bit
  meas tran r_bit find v(d{$b}) at=1468.75n
  let code = code + weight*(r_bit gt 0.6*vdd_v)
  let bits_mid = bits_mid + (r_bit gt 0.4*vdd_v)*(r_bit lt 0.6*vdd_v)
  let weight = 2*weight
end
unlet r_done
meas tran r_done find v(done) at=1468.75n
let bits_mid = bits_mid + (r_done lt 0.6*vdd_v)
let reset_err_lsb = abs(code - 767)
if bits_mid > 0
  let reset_err_lsb = 1023
end
echo "code = $&code"
echo "reset_err_lsb = $&reset_err_lsb"
echo "two_refs = $&two_refs"
echo "track_miss = $&track_miss"
echo "bits_mid = $&bits_mid"
.endc
.end
