hazeldcasar settle: S/H plate settling of the hold, MSB and Ca1 down steps
* The drivers, sar_cdac, the top switches and the samplers, with the comparator as load. The enables
* come from bench sources with 50 ps edges into each block's own VDD buffers. Each step's time zero is
* the enable edge, so buffer delays count. VIP - VIN = +0.898 V (near code 1021) gives the largest hold
* step (about 0.4 V on a top plate). Each step is read 10 ns after its enable edge and 80 ns after that
* (final), the worse of the two S/H plates.
*
* The comparator is held evaluating and latched. Its clock rises once, after a first sample has set
* the plates apart (D = 1), and stays high, so its tails, integration nodes and n-wells sit on VDD and
* no current flows. In reset the tail of pair A, which is also its n-well, floats and discharges through
* the pair once a plate has moved. Its gate capacitance carries that drift onto both S/H plates (about
* 1 mV per 60 ns at ss, 0 C). A decision never sees it, but a plate read in reset would count it as
* settling.
* Each figure still counts what the floating plate leaks in those 80 ns. The gate current of pair A is
* 0.03, 0.14 and 0.77 nA at ss 0 C, tt 27 C and ff 105 C with the low plate near 45 mV, and the open top
* switch leaks 0.10 nA at ff 105 C.
* The first sample opens SMPT at 20 ns, holds at 25 ns and raises the clock at 40 ns, then tracks again
* from 60 ns. SMPT and SMP open at 100 ns, the hold step is at 105 ns, the MSB step at 200 ns and the
* Ca1 down step at 300 ns.
VDD vdd 0 {vdd}
VREFP_S vrefp_s 0 {vrefp}
RREFP vrefp_s vrefp 10
VCM_S vcm_s 0 {vcm}
RVCM vcm_s vcm 10
VREFN_S vrefn_s 0 {vrefn}
RREFN vrefn_s vrefn 10
VIP_S vip_s 0 {vcm + 0.449}
RIP vip_s vip 50
VIN_S vin_s 0 {vcm - 0.449}
RIN vin_s vin 50
VCLK clk_s 0 pwl(0 0 40n 0 40.1n {vdd})
RCLK clk_s clkc 100
VSMPT smpt 0 pwl(0 {vdd} 20n {vdd} 20.05n 0 60n 0 60.05n {vdd} 100n {vdd} 100.05n 0)
VSMP smp 0 pwl(0 {vdd} 20n {vdd} 20.05n 0 60n 0 60.05n {vdd} 100n {vdd} 100.05n 0)
VMIDA mid_a 0 pwl(0 0 25n 0 25.05n {vdd} 60n {vdd} 60.05n 0 105n 0 105.05n {vdd} 200n {vdd} 200.05n 0 300n 0 300.05n {vdd})
VMIDB mid_b 0 pwl(0 0 25n 0 25.05n {vdd} 60n {vdd} 60.05n 0 105n 0 105.05n {vdd} 200n {vdd} 200.05n 0)
VMIDC mid_c 0 pwl(0 0 25n 0 25.05n {vdd} 60n {vdd} 60.05n 0 105n 0 105.05n {vdd})
VRISE1 rise1 0 pwl(0 0 200n 0 200.05n {vdd} 300n {vdd} 300.05n 0)
VRISEB riseb 0 pwl(0 0 200n 0 200.05n {vdd})
VHI hi 0 {vdd}
* sar_core with D1 = 1, so the P (H) MaSB rises to VREFP and the N (L) MaSB falls to VREFN. D2 = 0
* takes Ca1 back to VCM. The Main drivers sit at their presets (C5 VREFP, C6 C7 C8 VREFN), trim code 0.
.include $ROOT/spice/sar_core.spice
XCORE vip vin vrefp vrefn vcm smpt smp clkc
+ rise1 riseb riseb riseb 0 0 0 0 mid_a mid_b mid_b mid_b mid_c mid_c mid_c mid_c 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 mid_a mid_b mid_b mid_b mid_c mid_c mid_c mid_c rise1 riseb riseb riseb 0 0 0 0
+ hi 0 0 0 hi 0 0 0
+ cmp 0 0 0 0 0 vdd 0 sar_core
.option method=gear reltol=1e-4
.control
set num_threads=1
save v(xcore.tshp) v(xcore.tshn) v(xcore.tmp) v(xcore.tmn) v(cmp)
tran 10p 390n
* hold step at 105 ns
meas tran hp1 find v(xcore.tshp) at=115n
meas tran hp2 find v(xcore.tshp) at=195n
meas tran hn1 find v(xcore.tshn) at=115n
meas tran hn2 find v(xcore.tshn) at=195n
* MSB step at 200 ns
meas tran mp1 find v(xcore.tshp) at=210n
meas tran mp2 find v(xcore.tshp) at=290n
meas tran mn1 find v(xcore.tshn) at=210n
meas tran mn2 find v(xcore.tshn) at=290n
meas tran ap1 find v(xcore.tmp) at=210n
meas tran ap2 find v(xcore.tmp) at=290n
meas tran an1 find v(xcore.tmn) at=210n
meas tran an2 find v(xcore.tmn) at=290n
* Ca1 down step at 300 ns
meas tran dp1 find v(xcore.tshp) at=310n
meas tran dp2 find v(xcore.tshp) at=390n
meas tran dn1 find v(xcore.tshn) at=310n
meas tran dn2 find v(xcore.tshn) at=390n
* the MSB step's size on P
meas tran stp find v(xcore.tshp) at=199n
* the comparator's decision (1 = D1 = 1, as the steps assume)
meas tran dec find v(cmp) at=199n
let e_hold = 1000*max(abs(hp1-hp2), abs(hn1-hn2))
let e_msb = 1000*max(abs(mp1-mp2), abs(mn1-mn2))
let e_main = 1000*max(abs(ap1-ap2), abs(an1-an2))
let e_down = 1000*max(abs(dp1-dp2), abs(dn1-dn2))
let step_msb = 1000*abs(mp2-stp)
echo "err_hold_mv = $&e_hold"
echo "err_mv = $&e_msb"
echo "err_main_mv = $&e_main"
echo "err_down_mv = $&e_down"
echo "msb_step_mv = $&step_msb"
let d1 = 0
if dec > 0.5
 let d1 = 1
end
echo "d1 = $&d1"
.endc
.end
