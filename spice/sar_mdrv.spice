* sar_mdrv: bottom-plate driver of a Main capacitor C5, C6 or C7: IN = 1 puts BOT on VREFP, IN = 0 on VREFN.
* An inverter whose rails are the references, fed by one VDD inverter (the buffer every logic output passes).
* ncu = units of Cu moved (4, 2, 1). Steps on the Main plate are at most 14 mV, so tau ~0.5 ns leaves nothing.
.subckt sar_mdrv BOT IN VREFP VREFN VDD VSS ncu=1
XBP inb IN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}  $ buffer on VDD
XBN inb IN VSS VSS sg13_lv_nmos w=0.25u l=0.13u ad={0.25u*0.29u} as={0.25u*0.29u} pd={2*(0.25u+0.29u)} ps={2*(0.25u+0.29u)}
XSU BOT inb VREFP VDD sg13_lv_pmos w={ncu*0.375u} l=0.3u ad={ncu*0.375u*0.29u} as={ncu*0.375u*0.29u} pd={2*(ncu*0.375u+0.29u)} ps={2*(ncu*0.375u+0.29u)}  $ as the S/H up switch: L 0.3u against VREFP leakage
XSD BOT inb VREFN VSS sg13_lv_nmos w={ncu*0.375u} l=0.3u ad={ncu*0.375u*0.29u} as={ncu*0.375u*0.29u} pd={2*(ncu*0.375u+0.29u)} ps={2*(ncu*0.375u+0.29u)}  $ down switch
.ends sar_mdrv
