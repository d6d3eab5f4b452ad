hazeldcasar leakage: drift of the held S/H plates over one conversion at full-scale and over-range inputs
* Two copies of sar_core sample VIP - VIN = +0.899 V (code 1023) and +0.99 V (10% over range), hold on VCM
* and make no move, so the low plate stays near 45 mV and near 0 V for the whole conversion. That is the
* worst case for the off top switch and for pair A's gate. The comparator is clocked as in a conversion.
* Each plate is read in the same clock phase 10 cycles apart, after the hold step has settled.

* SUPPLIES AND INPUTS
VDD vdd 0 {vdd}
VREFP_S vrefp_s 0 {vrefp}
RREFP vrefp_s vrefp 10
VCM_S vcm_s 0 {vcm}
RVCM vcm_s vcm 10
VREFN_S vrefn_s 0 {vrefn}
RREFN vrefn_s vrefn 10
VIPF_S vipf_s 0 {vcm + 0.4495}
RIPF vipf_s vipf 50
VINF_S vinf_s 0 {vcm - 0.4495}
RINF vinf_s vinf 50
VIPO_S vipo_s 0 {vcm + 0.495}
RIPO vipo_s vipo 50
VINO_S vino_s 0 {vcm - 0.495}
RINO vino_s vino 50

* CONTROLS
* SMPT and SMP fall at 60 ns (the rise of cycle 4), the VCM drivers engage at 75.625 ns (its fall),
* CLKC is high in the first half of cycles 5 to 14.
VSMPT smpt 0 pwl(0 {vdd} 60n {vdd} 60.05n 0)
VSMP smp 0 pwl(0 {vdd} 60n {vdd} 60.05n 0)
VMID mid 0 pwl(0 0 75.625n 0 75.675n {vdd})
VCLK clk_s 0 pulse(0 {vdd} 91.25n 100p 100p 15.525n 31.25n 10)
RCLK clk_s clkc 100
VHI hi 0 {vdd}

* CONVERTERS
.include $ROOT/spice/sar_core.spice
XFS vipf vinf vrefp vrefn vcm smpt smp clkc
+ 0 0 0 0 0 0 0 0 mid mid mid mid mid mid mid mid 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 mid mid mid mid mid mid mid mid 0 0 0 0 0 0 0 0
+ hi 0 0 0 hi 0 0 0
+ cmpf 0 0 0 0 0 vdd 0 sar_core
XOR vipo vino vrefp vrefn vcm smpt smp clkc
+ 0 0 0 0 0 0 0 0 mid mid mid mid mid mid mid mid 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 mid mid mid mid mid mid mid mid 0 0 0 0 0 0 0 0
+ hi 0 0 0 hi 0 0 0
+ cmpo 0 0 0 0 0 vdd 0 sar_core

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(xfs.tshp) v(xfs.tshn) v(xor.tshp) v(xor.tshn)
tran 20p 402n

* READ
meas tran fp1 find v(xfs.tshp) at=88n
meas tran fp2 find v(xfs.tshp) at=400.5n
meas tran fn1 find v(xfs.tshn) at=88n
meas tran fn2 find v(xfs.tshn) at=400.5n
meas tran op1 find v(xor.tshp) at=88n
meas tran op2 find v(xor.tshp) at=400.5n
meas tran on1 find v(xor.tshn) at=88n
meas tran on2 find v(xor.tshn) at=400.5n

* FIGURES
let drift_fs = 1000*max(abs(fp2 - fp1), abs(fn2 - fn1))
let drift_over = 1000*max(abs(op2 - op1), abs(on2 - on1))
let drift = max(drift_fs, drift_over)
let diff_fs = 1000*abs((fp2 - fn2) - (fp1 - fn1))
let diff_over = 1000*abs((op2 - on2) - (op1 - on1))
let low_fs = 1000*fp1
let low_over = 1000*op1
echo "drift_mv = $&drift"
echo "drift_fs_mv = $&drift_fs"
echo "drift_over_mv = $&drift_over"
echo "diff_drift_fs_mv = $&diff_fs"
echo "diff_drift_over_mv = $&diff_over"
echo "low_plate_fs_mv = $&low_fs"
echo "low_plate_over_mv = $&low_over"
.endc
.end
