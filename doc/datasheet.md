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

The trim adds a reference charge on both Main top plates once a conversion (a step of VCM - VREFN on
up to 15 unit capacitors a side, in opposite directions). One step is about 1.1 mV at the comparator
input and the range is about +-16 mV. The trim code is found at 27 C and 1.2 V by the production
search model/trim.py and is then held over supply and temperature.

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
