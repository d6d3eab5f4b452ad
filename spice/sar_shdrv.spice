* sar_shdrv: bottom-plate driver of one S/H capacitor (VREFP, VCM, VREFN, or off while the sampler tracks)
* UP, MID and DN are one-hot from the logic. Every buffer pulls a switch gate off through a short device
* and on through a long one, so the old switch lets go before the new one conducts at each hand-over.
* ncu is the units of Cu that this driver moves (4, 2 or 1). Switch widths scale with it, so every S/H cap
* settles with the same time constant.
.subckt sar_shdrv BOT UP MID DN VREFP VCM VREFN VDD VSS ncu=1

* BUFFERS
XBUP upb UP VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}  $ UP switch off, fast
XBUN upb UP VSS VSS sg13_lv_nmos w=0.15u l=2u ad={0.15u*0.29u} as={0.15u*0.29u} pd={2*(0.15u+0.29u)} ps={2*(0.15u+0.29u)}  $ UP switch on, slow
XBM1P midb MID VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}  $ MID PMOS half off, fast
XBM1N midb MID VSS VSS sg13_lv_nmos w=0.15u l=2u ad={0.15u*0.29u} as={0.15u*0.29u} pd={2*(0.15u+0.29u)} ps={2*(0.15u+0.29u)}  $ MID PMOS half on, slow
XBM2P midn midb VDD VDD sg13_lv_pmos w=0.3u l=1u ad={0.3u*0.29u} as={0.3u*0.29u} pd={2*(0.3u+0.29u)} ps={2*(0.3u+0.29u)}  $ MID NMOS half on, slow
XBM2N midn midb VSS VSS sg13_lv_nmos w=0.25u l=0.13u ad={0.25u*0.29u} as={0.25u*0.29u} pd={2*(0.25u+0.29u)} ps={2*(0.25u+0.29u)}  $ MID NMOS half off, fast
XBD1P dnb DN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}
XBD1N dnb DN VSS VSS sg13_lv_nmos w=0.15u l=2u ad={0.15u*0.29u} as={0.15u*0.29u} pd={2*(0.15u+0.29u)} ps={2*(0.15u+0.29u)}
XBD2P dnn dnb VDD VDD sg13_lv_pmos w=0.3u l=1u ad={0.3u*0.29u} as={0.3u*0.29u} pd={2*(0.3u+0.29u)} ps={2*(0.3u+0.29u)}  $ DN switch on, slow
XBD2N dnn dnb VSS VSS sg13_lv_nmos w=0.25u l=0.13u ad={0.25u*0.29u} as={0.25u*0.29u} pd={2*(0.25u+0.29u)} ps={2*(0.25u+0.29u)}  $ DN switch off, fast

* SWITCHES
XSU BOT upb VREFP VDD sg13_lv_pmos w={ncu*0.375u} l=0.3u ad={ncu*0.375u*0.29u} as={ncu*0.375u*0.29u} pd={2*(ncu*0.375u+0.29u)} ps={2*(ncu*0.375u+0.29u)}  $ L 0.3u cuts off-state VREFP leakage at 105 C
XSD BOT dnn VREFN VSS sg13_lv_nmos w={ncu*0.375u} l=0.3u ad={ncu*0.375u*0.29u} as={ncu*0.375u*0.29u} pd={2*(ncu*0.375u+0.29u)} ps={2*(ncu*0.375u+0.29u)}  $ Vgs 1.14 V, faster than the PMOS
XSMN BOT midn VCM VSS sg13_lv_nmos w={ncu*0.375u} l=0.13u ad={ncu*0.375u*0.29u} as={ncu*0.375u*0.29u} pd={2*(ncu*0.375u+0.29u)} ps={2*(ncu*0.375u+0.29u)}  $ Vgs 0.69 V at 1.14 V, the weak path
XSMP BOT midb VCM VDD sg13_lv_pmos w={ncu*0.375u} l=0.13u ad={ncu*0.375u*0.29u} as={ncu*0.375u*0.29u} pd={2*(ncu*0.375u+0.29u)} ps={2*(ncu*0.375u+0.29u)}  $ Vsg 0.45 V
.ends sar_shdrv
