* sar_mdrv: bottom-plate driver of a Main capacitor C5, C6 or C7, IN = 1 puts BOT on VREFP, IN = 0 on VREFN
* Each switch has its own gate buffer, off through a short device and on through a long one. One shared
* gate node would turn both switches on together for part of every edge and short VREFP to VREFN.
* ncu is the units of Cu moved (4, 2, 1). Steps on the Main plate are at most 14 mV.
.subckt sar_mdrv BOT IN VREFP VREFN VDD VSS ncu=1

* BUFFERS
XBPP upb IN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}  $ PMOS switch off, fast
XBPN upb IN VSS VSS sg13_lv_nmos w=0.15u l=2u ad={0.15u*0.29u} as={0.15u*0.29u} pd={2*(0.15u+0.29u)} ps={2*(0.15u+0.29u)}  $ PMOS switch on, slow
XBNP dnn IN VDD VDD sg13_lv_pmos w=0.3u l=1u ad={0.3u*0.29u} as={0.3u*0.29u} pd={2*(0.3u+0.29u)} ps={2*(0.3u+0.29u)}  $ NMOS switch on, slow
XBNN dnn IN VSS VSS sg13_lv_nmos w=0.25u l=0.13u ad={0.25u*0.29u} as={0.25u*0.29u} pd={2*(0.25u+0.29u)} ps={2*(0.25u+0.29u)}  $ NMOS switch off, fast

* SWITCHES
XSU BOT upb VREFP VDD sg13_lv_pmos w={ncu*0.375u} l=0.3u ad={ncu*0.375u*0.29u} as={ncu*0.375u*0.29u} pd={2*(ncu*0.375u+0.29u)} ps={2*(ncu*0.375u+0.29u)}  $ L 0.3u against VREFP leakage
XSD BOT dnn VREFN VSS sg13_lv_nmos w={ncu*0.375u} l=0.3u ad={ncu*0.375u*0.29u} as={ncu*0.375u*0.29u} pd={2*(ncu*0.375u+0.29u)} ps={2*(ncu*0.375u+0.29u)}
.ends sar_mdrv
