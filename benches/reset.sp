hazeldcasar reset: an over-range conversion, RST_N asserted at cycle 9 of the next, then a normal one
* Power-up (uic), reset released at 40 ns and one conversion 10% over full scale (discarded). The second
* conversion (code 700) is cut by RST_N falling 5 ns after the rise of its cycle 9, with CLKC high and
* the array half switched. RST_N rises again two cycles later, between CLK edges, and the third
* conversion (code 767) must be correct. While RST_N is low the logic must hold the track state.
* track_miss counts outputs off the track state 10 ns after RST_N falls. bits_mid counts output bits
* between the logic thresholds at the read instant.
* hand_over_overlap counts the instants, from the reset release on, at which two switches of one bottom
* plate conduct at once: the sampler switch and the three S/H driver switches on each S/H bottom, and the two or
* three switches of each Main driver. A switch conducts while its gate overdrive, read at its gate
* against the lower of its two terminals (NMOS) or the higher (PMOS), is above the threshold of a
* reference device of the same kind at the corner (constant current, 100 nA W/L).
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
.param vd0 = {1.1*(vrefp - vrefn)}
.param vd1 = {(700.5 - 512)*lsb}
.param vd2 = {(767.5 - 512)*lsb}
* input: 10% over range, code 700 from the discarded conversion's cycle 9, code 767 from the reset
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

* threshold references, 100 nA W/L
IVTN vdd vtn 0.77u
XVTN vtn vtn 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
IVTP vtp 0 0.77u
XVTP vtp vtp vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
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
+ v(vip) v(xadc.xcore.xsmpp.bg)
+ v(xadc.xcore.bshp0) v(xadc.xcore.xdp0.upb) v(xadc.xcore.xdp0.midb) v(xadc.xcore.xdp0.midn) v(xadc.xcore.xdp0.dnn)
+ v(xadc.xcore.bshp1) v(xadc.xcore.xdp1.upb) v(xadc.xcore.xdp1.midb) v(xadc.xcore.xdp1.midn) v(xadc.xcore.xdp1.dnn)
+ v(xadc.xcore.bshp2) v(xadc.xcore.xdp2.upb) v(xadc.xcore.xdp2.midb) v(xadc.xcore.xdp2.midn) v(xadc.xcore.xdp2.dnn)
+ v(xadc.xcore.bshp3) v(xadc.xcore.xdp3.upb) v(xadc.xcore.xdp3.midb) v(xadc.xcore.xdp3.midn) v(xadc.xcore.xdp3.dnn)
+ v(xadc.xcore.bshp4) v(xadc.xcore.xdp4.upb) v(xadc.xcore.xdp4.midb) v(xadc.xcore.xdp4.midn) v(xadc.xcore.xdp4.dnn)
+ v(xadc.xcore.bshp5) v(xadc.xcore.xdp5.upb) v(xadc.xcore.xdp5.midb) v(xadc.xcore.xdp5.midn) v(xadc.xcore.xdp5.dnn)
+ v(xadc.xcore.bshp6) v(xadc.xcore.xdp6.upb) v(xadc.xcore.xdp6.midb) v(xadc.xcore.xdp6.midn) v(xadc.xcore.xdp6.dnn)
+ v(xadc.xcore.bshp7) v(xadc.xcore.xdp7.upb) v(xadc.xcore.xdp7.midb) v(xadc.xcore.xdp7.midn) v(xadc.xcore.xdp7.dnn)
+ v(xadc.xcore.bmp0) v(xadc.xcore.xmp5.upb) v(xadc.xcore.xmp5.dnn)
+ v(xadc.xcore.bmp1) v(xadc.xcore.xmp6.upb) v(xadc.xcore.xmp6.dnn)
+ v(xadc.xcore.bmp2) v(xadc.xcore.xmp7.upb) v(xadc.xcore.xmp7.dnn)
+ v(xadc.xcore.bmp3) v(xadc.xcore.xmp8.midb) v(xadc.xcore.xmp8.midn) v(xadc.xcore.xmp8.dnn)
+ v(vin) v(xadc.xcore.xsmpn.bg)
+ v(xadc.xcore.bshn0) v(xadc.xcore.xdn0.upb) v(xadc.xcore.xdn0.midb) v(xadc.xcore.xdn0.midn) v(xadc.xcore.xdn0.dnn)
+ v(xadc.xcore.bshn1) v(xadc.xcore.xdn1.upb) v(xadc.xcore.xdn1.midb) v(xadc.xcore.xdn1.midn) v(xadc.xcore.xdn1.dnn)
+ v(xadc.xcore.bshn2) v(xadc.xcore.xdn2.upb) v(xadc.xcore.xdn2.midb) v(xadc.xcore.xdn2.midn) v(xadc.xcore.xdn2.dnn)
+ v(xadc.xcore.bshn3) v(xadc.xcore.xdn3.upb) v(xadc.xcore.xdn3.midb) v(xadc.xcore.xdn3.midn) v(xadc.xcore.xdn3.dnn)
+ v(xadc.xcore.bshn4) v(xadc.xcore.xdn4.upb) v(xadc.xcore.xdn4.midb) v(xadc.xcore.xdn4.midn) v(xadc.xcore.xdn4.dnn)
+ v(xadc.xcore.bshn5) v(xadc.xcore.xdn5.upb) v(xadc.xcore.xdn5.midb) v(xadc.xcore.xdn5.midn) v(xadc.xcore.xdn5.dnn)
+ v(xadc.xcore.bshn6) v(xadc.xcore.xdn6.upb) v(xadc.xcore.xdn6.midb) v(xadc.xcore.xdn6.midn) v(xadc.xcore.xdn6.dnn)
+ v(xadc.xcore.bshn7) v(xadc.xcore.xdn7.upb) v(xadc.xcore.xdn7.midb) v(xadc.xcore.xdn7.midn) v(xadc.xcore.xdn7.dnn)
+ v(xadc.xcore.bmn0) v(xadc.xcore.xmn5.upb) v(xadc.xcore.xmn5.dnn)
+ v(xadc.xcore.bmn1) v(xadc.xcore.xmn6.upb) v(xadc.xcore.xmn6.dnn)
+ v(xadc.xcore.bmn2) v(xadc.xcore.xmn7.upb) v(xadc.xcore.xmn7.dnn)
+ v(xadc.xcore.bmn3) v(xadc.xcore.xmn8.midb) v(xadc.xcore.xmn8.midn) v(xadc.xcore.xmn8.dnn)
+ v(vrefp) v(vcm) v(vrefn) v(vtn) v(vtp)
* the run, from power-up (no operating point through the d_cosim bridges)
tran 0.1n 1470n uic
meas tran vdd_v find v(vdd) at=10n
let th = 0.5*vdd_v

* HAND-OVERS
* lo and hi are the lower and higher of two terminals, so a switch's overdrive needs no knowledge of
* which terminal is its source.
define lo(x, y) (x + y - abs(x - y))/2
define hi(x, y) (x + y + abs(x - y))/2
unlet vt_n
meas tran vt_n find v(vtn) at=30n
unlet vtp_node
meas tran vtp_node find v(vtp) at=30n
let vt_p = vdd_v - vtp_node
let hand_over_overlap = 0
let overlap_ns = 0
foreach s p n
  * S/H bottoms: sampler switch (boosted NMOS), UP (PMOS to VREFP), MID (TG to VCM), DN (NMOS to VREFN)
  foreach i 0 1 2 3 4 5 6 7
    let b = v(xadc.xcore.bsh{$s}{$i})
    let c_smp = v(xadc.xcore.xsmp{$s}.bg) - lo(b, v(vi{$s})) gt vt_n
    let c_up = hi(b, v(vrefp)) - v(xadc.xcore.xd{$s}{$i}.upb) gt vt_p
    let c_mid = ((v(xadc.xcore.xd{$s}{$i}.midn) - lo(b, v(vcm)) gt vt_n) + (hi(b, v(vcm)) - v(xadc.xcore.xd{$s}{$i}.midb) gt vt_p)) gt 0
    let c_dn = v(xadc.xcore.xd{$s}{$i}.dnn) - lo(b, v(vrefn)) gt vt_n
    let both = (c_smp + c_up + c_mid + c_dn gt 1) * (time gt 40.1n)
    let n = length(both)
    let rise = (both[1,n-1] - both[0,n-2]) gt 0
    let hand_over_overlap = hand_over_overlap + mean(rise)*length(rise)
    let dt = time[1,n-1] - time[0,n-2]
    let overlap_ns = overlap_ns + mean(both[0,n-2]*dt)*length(dt)*1e9
  end
  * Main C5 to C7: UP (PMOS to VREFP) and DN (NMOS to VREFN)
  let b = v(xadc.xcore.bm{$s}0)
  let c_up = hi(b, v(vrefp)) - v(xadc.xcore.xm{$s}5.upb) gt vt_p
  let c_dn = v(xadc.xcore.xm{$s}5.dnn) - lo(b, v(vrefn)) gt vt_n
  let both = (c_up + c_dn gt 1) * (time gt 40.1n)
  let n = length(both)
  let rise = (both[1,n-1] - both[0,n-2]) gt 0
  let hand_over_overlap = hand_over_overlap + mean(rise)*length(rise)
  let dt = time[1,n-1] - time[0,n-2]
  let overlap_ns = overlap_ns + mean(both[0,n-2]*dt)*length(dt)*1e9
  let b = v(xadc.xcore.bm{$s}1)
  let c_up = hi(b, v(vrefp)) - v(xadc.xcore.xm{$s}6.upb) gt vt_p
  let c_dn = v(xadc.xcore.xm{$s}6.dnn) - lo(b, v(vrefn)) gt vt_n
  let both = (c_up + c_dn gt 1) * (time gt 40.1n)
  let n = length(both)
  let rise = (both[1,n-1] - both[0,n-2]) gt 0
  let hand_over_overlap = hand_over_overlap + mean(rise)*length(rise)
  let dt = time[1,n-1] - time[0,n-2]
  let overlap_ns = overlap_ns + mean(both[0,n-2]*dt)*length(dt)*1e9
  let b = v(xadc.xcore.bm{$s}2)
  let c_up = hi(b, v(vrefp)) - v(xadc.xcore.xm{$s}7.upb) gt vt_p
  let c_dn = v(xadc.xcore.xm{$s}7.dnn) - lo(b, v(vrefn)) gt vt_n
  let both = (c_up + c_dn gt 1) * (time gt 40.1n)
  let n = length(both)
  let rise = (both[1,n-1] - both[0,n-2]) gt 0
  let hand_over_overlap = hand_over_overlap + mean(rise)*length(rise)
  let dt = time[1,n-1] - time[0,n-2]
  let overlap_ns = overlap_ns + mean(both[0,n-2]*dt)*length(dt)*1e9
  * Main C8: MID (TG to VCM) and DN (NMOS to VREFN)
  let b = v(xadc.xcore.bm{$s}3)
  let c_mid = ((v(xadc.xcore.xm{$s}8.midn) - lo(b, v(vcm)) gt vt_n) + (hi(b, v(vcm)) - v(xadc.xcore.xm{$s}8.midb) gt vt_p)) gt 0
  let c_dn = v(xadc.xcore.xm{$s}8.dnn) - lo(b, v(vrefn)) gt vt_n
  let both = (c_mid + c_dn gt 1) * (time gt 40.1n)
  let n = length(both)
  let rise = (both[1,n-1] - both[0,n-2]) gt 0
  let hand_over_overlap = hand_over_overlap + mean(rise)*length(rise)
  let dt = time[1,n-1] - time[0,n-2]
  let overlap_ns = overlap_ns + mean(both[0,n-2]*dt)*length(dt)*1e9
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
echo "hand_over_overlap = $&hand_over_overlap"
echo "overlap_ns = $&overlap_ns"
echo "vt_n = $&vt_n"
echo "vt_p = $&vt_p"
echo "track_miss = $&track_miss"
echo "bits_mid = $&bits_mid"
.endc
.end
