# hazeldcasar datasheet

hazeldcasar is a 10-bit, 2 MS/s fully differential SAR ADC for on-die voltage and temperature
telemetry on IHP SG13G2 (sg13_lv devices, 1.2 V). It is built for a low reference energy per
conversion. The converter uses a dual capacitive array with hybrid switching, after "Hybrid switching
for dual-capacitive-array SAR ADCs" (Analog Integrated Circuits and Signal Processing, 2021). A 6-bit
S/H array samples the input on its bottom plates and resolves D1 to D5 with MSB-split, VCM-based
charge-recovery switching and LSB-down switching (Section 3 of the paper). A 4-bit Main array resolves
D6 to D10 with set-and-down switching and MSB preset, through a second input pair of the comparator.
Each side has 16 S/H units and 256 Main units, 544 cap_cmim units in all.

A conversion takes 16 cycles of a 32 MHz clock. The input is tracked in cycles 0 to 3 and sampled at
the rising edge of cycle 4. The comparator decides D1 to D10 in cycles 5 to 14, and the code is
presented with DONE in cycle 15.

## Pins

| pin | direction | description |
|---|---|---|
| VIP, VIN | analog in | differential input, common mode 0.45 V, full scale +-0.9 V differential |
| VREFP, VCM, VREFN | reference | 0.9 V, 0.45 V and 0 V, supplied from outside |
| CLK | in | 32 MHz conversion clock, 16 cycles a conversion |
| RST_N | in | asynchronous reset, low active; the logic rests in track while it is low |
| TRIM4..TRIM0 | in | comparator offset trim, sign (TRIM4) and 4-bit magnitude, held by the user |
| D9..D0 | out | output code, D9 is the MSB (D1 of the conversion), straight binary |
| DONE | out | high for cycle 15, when D9..D0 are valid |
| VDD, VSS | supply | 1.2 V analog and logic supply |

A code is c = floor(Vd / LSB) + 512, clamped to 0..1023, with Vd = VIP - VIN and
1 LSB = 1.8 V / 1024 = 1.758 mV. The first conversion after reset is discarded.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 1.14 | 1.2 | 1.26 | V |
| junction temperature | 0 | 27 | 105 | C |
| VREFP - VREFN | | 0.9 | | V |
| VCM | | 0.45 | | V |
| clock frequency | | 32 | | MHz |
| sample rate | | 2 | | MS/s |
| input source impedance (as simulated) | | 50 | | ohm |
| reference source impedance (as simulated) | | 10 | | ohm |

The sign-off corners are tt_27c_1v20, ss_0c_1v14 (slow transistors, capacitors and resistors at
their worst case, 0 C, 1.14 V) and ff_105c_1v26 (fast, best case, 105 C, 1.26 V).

## Offset trim

The trim is a reference charge on both S/H top plates once a conversion. Each bit is a series string of
the kit's smallest cap_cmim (1.14 um x 1.15 um, 2.15 fF; five stages with the bottom stage doubled, 2^k
units a stage for bit k), whose bottom steps by VCM - VREFN, from VCM to VREFN on one plate and from
VREFN to VCM on the other, so the step does not follow VDD and the plates' common mode stays. One step
is about 1.19 mV at the comparator input and the range about +-18 mV. A half-step pair on TRIMH (0.56
mV) is tied low inside the macro. The string nodes are caught at VCM only after the bottoms have
returned, so the trim costs 4.4 to 4.6 fJ a conversion at magnitude 15. The trim code is found at 27 C
and 1.2 V by the production search model/trim.py and is then held over supply and temperature.
What the held code leaves is the trim residue (up to half a step) and the comparator's own drift
from the trim point. The comparator keeps that drift small: an equalizer holds its integration nodes
equal until just after the reset switches let go, and the input pairs and latch PMOS are four separate
gates a side, so the length spread of each gate averages out. Over the eight fixed-seed samples at
ff_105c_1v26 the code-0 offset moves 0.33 mV rms from 27 C, 1.2 V to 105 C, 1.26 V (0.71 mV at most;
0.65 mV rms before these changes), and the worst held offset is 0.52 mV (run C).

Reference energy against the trim code, at tt: the calculator (model/energy.py, trim_fj) gives
2 m Ct (VCM - VREFN) VCM, with Ct the string's effective unit; the transistor points come from the
trim-charge deck (benches/trim_charge.py) and the adc bench.

| trim code | magnitude | calculator | transistors: trim charge over code 0 | reference energy |
|---|---|---|---|---|
| 0 | 0 | 0 fJ | 0 fJ | 0.19037 pJ |
| 15 (TRIM4 = 0) | 15 | 2.90 fJ | 4.38 fJ | 0.19475 pJ |
| 31 (TRIM4 = 1) | 15 | 2.90 fJ | 4.32 fJ | 0.19469 pJ |

The calculator takes Ct = 0.478 fF, the series value of a string (four stages of 2.15 fF and one of
4.30 fF), and gives 0.194 fJ a step. The transistors draw about 1.5 fJ more at magnitude 15: the
string's inner nodes carry the junctions of their reset switches (about 0.17 fF a node), which the
calculator leaves out. The transistor points are the adc bench's code-0 run and its trim-charge deck at
tt (`make energy-trim-check TRIM_FORCE=15 TRIM_SHIFT_MV=-20.0`, run T2): the forced full run at code
15, its inputs shifted by -20.0 mV, gave the held run's eight codes and 0.19474 pJ against the held
run's 0.19455 pJ, 0.19 fJ apart.

## Design choices against the published design

The paper evaluates its design with a 10 fF unit capacitor and a 1 V reference (Section 4.5). We use a
3.2 um x 3.2 um cap_cmim unit of about 15.9 fF and a 0.9 V reference, for these reasons:

- The kit gives cap_cmim a mismatch of 1% over the square root of its area in um2. The 3.2 um unit has
  0.31% per unit, which keeps the sigma of the MSB step of the 256-unit Main array near 0.28 LSB. A
  10 fF unit (about 2.5 um square) would have 0.39%.
- The S/H array of 16 units a side sets the sampled kT/C. With 15.9 fF units it is 254 fF a plate,
  and 2kT/C at 105 C with the capacitors 10% low is about 0.23 mV referred to the input. With 10 fF it
  would be 0.29 mV.
- A larger unit keeps the top-plate parasitics (comparator gate, switches, wiring) a smaller share of
  the plate. a_SH and a_M stay near 0.93 to 0.95, and the coarse and fine weights track over corners.
- The supply can be as low as 1.14 V. A 0.9 V reference leaves 0.24 V of headroom to the supply for the
  transmission-gate samplers and the reference drivers, and VCM at 0.45 V gives the NMOS top switches
  0.69 V of gate drive at the low supply. A 1 V reference would leave 0.14 V.
- Reference energy goes with Vref squared, so 0.9 V costs 0.81 of what 1 V would at the same capacitance.

The larger unit costs energy. The charge walk of the switching sequence (model/energy.py) gives
10.39 Cu Vref^2 a conversion on average, or 0.134 pJ with our unit and reference, where the paper's
unit and reference would give 0.104 pJ.

### The unit capacitor after the driver channel

The stretch energy of 0.15 pJ closes only for a unit at or under about 12.7 fF: the charge walk costs
10.39 Cu Vref^2 and the switched bottoms' parasitic ratio p about p x 12.75 Cu Vref^2 more. p does not
scale with the unit: the drivers are sized per Cu count and the wire shrinks less than the plates, so
the parasitic is carried in fF a part, both sides, from bottom_par runs at tt (2026-12-26; the parts
split by the extraction's bottom-net capacitance and a run with the S/H drivers left out):

| part | 3.2 um, drivers 0.375u per Cu (this build) | 3.2 um, drivers 0.15u per Cu | 2.8 um, drivers 0.375u per Cu | 2.8 um, drivers 0.15u per Cu |
|---|---|---|---|---|
| S/H bottom wire | 92.2 fF | 92.2 fF | 86.4 fF | 86.4 fF |
| samplers | 7.2 fF | 7.2 fF | 7.2 fF | 7.2 fF |
| S/H drivers | 38.0 fF | 13.5 fF | 38.1 fF | 13.5 fF |
| Main bottom wire | 26.3 fF | 26.3 fF | 24.5 fF | 24.5 fF |
| Main drivers, channel charge included | 37.7 fF | 15.5 fF | 37.6 fF | 15.6 fF |
| switched units | 777 fF | 778 fF | 602 fF | 602 fF |
| p (bottom_par.par_ratio) | 0.259 | 0.199 | 0.322 | 0.244 |

The 2.8 um array was drawn in a scratch copy with the one-row Main nets (DRC and LVS clean; its weight
bench not run). The drivers at 0.15u per Cu meet the settle row with margin (0.038 mV at ss) but moved
three codes of the adc bench toward mid-scale at tt (doc/design_notes.md), so this build keeps 0.375u.
The unit was weighed against the rows it moves:

| unit | Cu | walk | kT/C at the input, ff 105 C, caps -10% | MSB-step sigma | held-plate drift (scales 1/C) | walk + p x 12.75 Cu Vref^2 |
|---|---|---|---|---|---|---|
| 3.2 um (this build) | 15.9 fF | 0.134 pJ | 0.23 mV | 0.28 LSB | 1.267 mV (measured, own 0.18) | 0.177 pJ (p 0.259; the adc bench reads 0.1771) |
| 2.8 um | 12.2 fF | 0.103 pJ | 0.26 mV | 0.32 LSB | about 1.65 mV | 0.144 pJ (p 0.322), 0.134 pJ (p 0.244) |
| 2.5 um | 9.8 fF | 0.082 pJ | 0.29 mV | 0.36 LSB | about 2.05 mV | not drawn |

Settling only gains from a smaller unit. The SNDR row (55 dB at the worst corner) can afford the extra
0.03 mV of kT/C and the larger mismatch. The 2.8 um unit would bring the worst-trim energy to about
0.148 pJ with today's drivers and about 0.139 pJ with the narrower ones (the trim's 4.3 fJ added),
under the stretch. It is not built in this release, for three reasons: the held-plate drift, already seven times its own budget at 15.9 fF, grows
to about 1.65 mV, and its VDD-dependent path (R37) is not found yet; the trim step on the S/H plates
grows as 1/C_SH, from about 1.2 to about 1.5 mV, near the plan's 1.6 mV code-to-code budget before
the strings' plate parasitics (R39) are counted; and the Main static load, the trim strings and the
whole sign-off must be set again on it. The stretch rows stay open with this analysis (signoff/pending).

## Comparator noise

ngspice has no periodic noise analysis and its devices are silent in a transient, so the comparator's
noise is an estimate. benches/comp_noise.sp runs one decision to find the integration window, freezes
the comparator in the middle of it (clock high, the integration nodes held by 1 H inductors at their
mid-window levels), runs .noise from the S/H plate difference, and integrates the density over the
window with a sinc^2 weight from 1 MHz to 100 GHz. The window ends where the latch outputs reach
0.3 V, where the second latch pair turns on. A check by decision statistics
(benches/comp_noise_tran.py) puts seeded noise sources on the input pairs and tails, sized from the
.noise floor and following each device's current, counts decisions at six input levels and fits a
Gaussian. The two agree within the check's standard error. The model bench uses the .noise estimate at
its corner, and says so.

## Results

Figures are from the sign-off runs D and D2 (`.ci/run` on clean clones at 911d66e and f7e746c, 2026-12-26, the same figures), with
the driver channel, each Main net on one row, the bootstrapped sampler with its track start of R34,
the trim on the S/H plates, the comparator's equalizer and the Main static load at 83.5 fF, unless a
row says run C (9937530, before the one-row Main nets, R34 and the static load), run B (1d403d3, before
the equalizer) or run A (the sign-off run at 3e307b8, before the channel, the sampler and the trim move). "Extracted" means every block as a
schematic with the drawn unit-capacitor array from its capacitance-only extraction; "model" means
rtl/sar_afe_model.sv with rtl/sar_ctrl.sv, its parameters taken from block runs at that corner.

| parameter | limit | tt_27c_1v20 | ss_0c_1v14 | ff_105c_1v26 | source |
|---|---|---|---|---|---|
| worst code error, eight static inputs after trim | 2 LSB (tt), 3 LSB | 0 LSB | 0 LSB | 1 LSB (1020 for 1021, 3 for 2) | extracted |
| reference energy per conversion (VREFP + VCM) | 0.25 pJ at tt | 0.1771 pJ | 0.1808 pJ | 0.2138 pJ | extracted |
| the same with the trim at magnitude 15 | 0.25 pJ at tt (own) | 0.1813 pJ | 0.1854 pJ | 0.2182 pJ | extracted |
| charge-walk energy of the same eight codes | | 0.132 pJ | 0.145 pJ | 0.118 pJ | model/energy.py |
| trim charge at magnitude 15, worse sign | 5 fJ (own) | 4.24 fJ | 4.63 fJ | 4.45 fJ | extracted |
| comparator offset after the held trim, worst of 8 samples | 1.2 mV | 0.504 mV | 0.783 mV | 0.534 mV | extracted |
| comparator offset before trim, range over 8 samples | | 0.51 to 5.49 mV | 0.48 to 5.39 mV | 0.37 to 5.66 mV | extracted |
| DAC top plates 10 ns after the MSB step | 0.88 mV at ss | | 0.0216 mV | | extracted |
| analog VDD power at 2 MS/s | 80 uW at tt | 11.40 uW | 9.25 uW | 15.88 uW | extracted |
| SNDR, -1 dBFS at 497.6 kHz, 4096 points | 55 dB | 58.58 dB | 58.76 dB | 57.66 dB | model |
| SFDR | | 78.8 dB | 80.8 dB | 81.3 dB | model |
| ENOB | | 9.44 | 9.47 | 9.29 | model |
| model against transistors, eight inputs | 1 LSB | 0 LSB | 0 LSB | 1 LSB | model, extracted |
| comparator noise at the plates (.noise estimate) | | 0.354 mV | 0.310 mV | 0.433 mV | estimate |
| attenuation a_SH / a_M | | 0.904 / 0.877 | 0.910 / 0.888 | 0.896 / 0.865 | model bench |
| coarse/fine weight error over D6 to D10, each Main step's move of the S/H plate counted | 1% (own) | -0.51 to +0.38% | -0.97 to +0.12% | +0.04 to +1.04% | model bench, k to 0.5%; the comparator bench reads -0.75 to +0.34% at tt (nominal part, 2026-12-26 04:28) |
| sampler switch tau, worst stair / spread | 1 ns / 0.2 ns (own) | 0.107 / 0.030 ns | 0.147 / 0.053 ns | 0.092 / 0.021 ns | extracted |
| sampler terminal voltage, worst of every device over VDD | 1.05 (own) | 1.0354 | 1.0399 | 1.0374 | schematic |
| sampler delay with the top switch over the input range | | 3.22 to 3.29 ns | 9.34 to 9.68 ns | 1.58 to 1.60 ns | model bench, run A |
| held S/H plate drift over a conversion, 10% over range | 0.18 mV (own) | | | 1.223 mV (1.26 V), 0.431 mV (1.14 V) | extracted |

The logic and its flow have no process corner of their own:

| parameter | limit | figure | source |
|---|---|---|---|
| logic bench failures (every code, both D1, over-range, switching table and one-hot enables at every edge) | 0 | 0 in 1236 conversions | Icarus, around the model |
| reset test: outputs unknown after reset | 0 | 0 | Icarus |
| setup slack, slow and fast Liberty with a 5% derate | 0 ns | 1.992 ns (slow) | stock OpenROAD flow, routed |
| hold slack, slow and fast Liberty with a 5% derate | 0 ns | 0.108 ns (fast) | stock OpenROAD flow, routed |
| detailed-route violations | 0 | 0 | stock OpenROAD flow |
| logic power at the conversion's activity | | 363 uW (clock tree 96 uW) | routed netlist, typical Liberty |
| standard cells, cell area | | 563 cells, 7833 um2 on a 170 um x 170 um die | stock OpenROAD flow |

The drawn array is 245.6 um x 151.2 um with its 40 um driver channel, each Main net on one row. It is
DRC-clean in the kit's deck, LVS-matched, and each switched capacitor's weight is within 0.148 / 0.135 /
0.163 LSB of its share of its plate at tt / ss / ff (`signoff run signoff/sar_cdac.toml`, 2026-12-26
04:17). The Main bottoms and plate couple onto the S/H plate by 26.4, 12.3, 6.1 and 8.0 aF (C5 to C8)
and 0.72 fF (TM), which the cdac bench prints as cross weights: 0.86 to 1.05% of each Main step.

Records too long for CI, from `make model-records MODEL_CORNER=ff_105c_1v26` (2026-12-25 09:14, the
circuits of run A): DNL 0.339 LSB and INL 0.570 LSB over every code from a ramp of 32 conversions a
code with the comparator noise on, and SNDR 56.83, 56.94, 56.85, 56.94, 57.10 and 56.91 dB at 13, 101,
509, 1019, 1531 and 2039 cycles in 4096 samples (6 kHz to 996 kHz). Both records ran to the end; none
failed.

## Curves

Reference energy against the output code: the charge walk of every code and the eight transistor
conversions of run A at tt. The transistor points sit about 0.1 pJ above the walk, which is the charge
that VREFP puts into the bottom-plate parasitics of the drawn array and the drivers.

![reference energy against code](energy_code.png)

The model's spectrum at ff_105c_1v26, the corner with the lowest SNDR (run A).

![model spectrum](model_spectrum.png)

DNL and INL of the model at ff_105c_1v26. The comparator noise is on, so the DNL of 32 conversions a
code carries about 0.1 LSB of scatter.

![DNL and INL](model_inl_dnl.png)

Comparator offset before and after the held trim, for the eight fixed-seed samples at each corner
(run A).

![offset before and after trim](offset_trim.png)

The drawn unit-capacitor array.

![sar_cdac layout](sar_cdac_layout.png)

`make datasheet-plots` draws the first four from a sign-off run and the model records; `make
layout-png` draws the layout.

## Figure of merit

The Walden figure of merit, P / (2^ENOB fs), with all the power the converter draws at tt: analog VDD
11.40 uW, references 0.35 uW (0.1771 pJ at 2 MS/s) and logic 363.2 uW, 375.0 uW in all, with ENOB
9.44 from the model (run D), is 270 fJ per conversion step. The logic's clock tree and registers
dominate it. Without the logic the figure is 8.5 fJ per step. At ff_105c_1v26, with its analog power
of 15.88 uW, references of 0.43 uW, the logic at typical and the worst-corner ENOB of 9.29, the
figures are 304 and 13.1 fJ per step. Against run C (336 and 10.3 fJ) the ENOB rose with the weight
error centred on the nominal part.

## What is still schematic

Only the unit-capacitor array is drawn and extracted. The samplers, top-plate switches, drivers and the
comparator are schematics with estimated junction areas, and the wiring between blocks is not
extracted. The conversion logic runs in ngspice as Verilator-compiled RTL through d_cosim with buffers
on VDD at the boundary, not as the routed netlist; its routed netlist has been simulated only in Icarus,
for the activity of the power figure. The SNDR is the model's, with comparator noise estimated from
.noise, because the transistor transient is noiseless.

## Known limits

- The coarse/fine weight error is centred on the nominal part (-0.75 to +0.34% at tt over D6 to D10,
  each Main step's move of the S/H plate counted), but each part's mismatch spreads it: over eight
  fixed seeds the worst step reads 0.89 to 3.68% at tt and 0.75 to 2.09% at ss, against an own budget
  of 1%. The background trim of the Main array is the remedy and is not built yet.
- The switched bottoms carry 0.259 of their units in parasitics at tt, against a budget of 0.25; the
  narrower drivers that meet it moved three codes (doc/design_notes.md).
- The bootstrapped sampler's n-well is forward-biased up to 190 mV at an over-range return to track,
  and one node falls about 54 mV below VSS, printed but judged by no row yet.
- The held S/H plate drifts 1.267 mV over a conversion at 105 C and 1.26 V with a 10% over-range input
  (0.7 LSB), against an own budget of 0.18 mV. The codes stay exact.
- A top plate goes about 18 mV below VSS for a nanosecond at the return to track after an over-range
  input of 10%, while the input itself is 45 mV below VSS.
- The comparator noise estimate, 0.34 to 0.48 mV at the input, is above the plan's budget of 0.25 mV.
  Noise of the latch devices, which the estimate leaves out, may add up to about 0.27 mV at tt and take
  about 0.6 dB from the SNDR.
