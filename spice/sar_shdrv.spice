* sar_shdrv: bottom-plate driver of one S/H capacitor (VREFP / VCM / VREFN, or off while the sampler tracks).
* UP, MID, DN are one-hot enables decoded in the logic from one state per capacitor (R8); all low = off.
* ncu = units of Cu that this driver moves (4, 2 or 1); switch widths scale with it so every S/H cap settles
* with the same time constant. Switch sizes: tau ~0.35 ns on a 4-unit cap (~60 fF effective) at ss, 0 C,
* 1.14 V, so the MSB step is 28 tau old at 10 ns (architecture section 4: <= 0.44 mV per plate).
* Diffusions: ad = as = w * 0.29u, pd = ps = 2 (w + 0.29u).
.subckt sar_shdrv BOT UP MID DN VREFP VCM VREFN VDD VSS ncu=1
* input buffers on VDD: one inverter gives the active-low PMOS gates, two the NMOS gates
XBU_P upb UP VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}  $ drives a <= 1.5u x 0.3u gate: ~50 ps
XBU_N upb UP VSS VSS sg13_lv_nmos w=0.25u l=0.13u ad={0.25u*0.29u} as={0.25u*0.29u} pd={2*(0.25u+0.29u)} ps={2*(0.25u+0.29u)}
XBM1P midb MID VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}  $ MID buffer, first stage (PMOS TG gate)
XBM1N midb MID VSS VSS sg13_lv_nmos w=0.25u l=0.13u ad={0.25u*0.29u} as={0.25u*0.29u} pd={2*(0.25u+0.29u)} ps={2*(0.25u+0.29u)}
XBM2P midn midb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}  $ second stage (NMOS TG gate)
XBM2N midn midb VSS VSS sg13_lv_nmos w=0.25u l=0.13u ad={0.25u*0.29u} as={0.25u*0.29u} pd={2*(0.25u+0.29u)} ps={2*(0.25u+0.29u)}
XBD1P dnb DN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}  $ DN buffer, two stages
XBD1N dnb DN VSS VSS sg13_lv_nmos w=0.25u l=0.13u ad={0.25u*0.29u} as={0.25u*0.29u} pd={2*(0.25u+0.29u)} ps={2*(0.25u+0.29u)}
XBD2P dnn dnb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}
XBD2N dnn dnb VSS VSS sg13_lv_nmos w=0.25u l=0.13u ad={0.25u*0.29u} as={0.25u*0.29u} pd={2*(0.25u+0.29u)} ps={2*(0.25u+0.29u)}
* switches
XSU BOT upb VREFP VDD sg13_lv_pmos w={ncu*0.375u} l=0.3u ad={ncu*0.375u*0.29u} as={ncu*0.375u*0.29u} pd={2*(ncu*0.375u+0.29u)} ps={2*(ncu*0.375u+0.29u)}  $ Vsg 0.9 V; L 0.3u cuts off-state VREFP leakage at 105 C
XSD BOT dnn VREFN VSS sg13_lv_nmos w={ncu*0.375u} l=0.3u ad={ncu*0.375u*0.29u} as={ncu*0.375u*0.29u} pd={2*(ncu*0.375u+0.29u)} ps={2*(ncu*0.375u+0.29u)}  $ Vgs 1.14 V: faster than the PMOS, same width keeps >= 0.15u at any scale
XSMN BOT midn VCM VSS sg13_lv_nmos w={ncu*0.375u} l=0.13u ad={ncu*0.375u*0.29u} as={ncu*0.375u*0.29u} pd={2*(ncu*0.375u+0.29u)} ps={2*(ncu*0.375u+0.29u)}  $ VCM TG: Vgs 0.69 V at 1.14 V, the weak path (R5)
XSMP BOT midb VCM VDD sg13_lv_pmos w={ncu*0.375u} l=0.13u ad={ncu*0.375u*0.29u} as={ncu*0.375u*0.29u} pd={2*(ncu*0.375u+0.29u)} ps={2*(ncu*0.375u+0.29u)}  $ VCM TG, PMOS half: Vsg 0.45 V
.ends sar_shdrv
