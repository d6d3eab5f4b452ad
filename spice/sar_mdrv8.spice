* sar_mdrv8: bottom-plate driver of the terminal Main capacitor C8 (1 Cu), MID = 1 puts BOT on VCM, MID = 0 on VREFN
* The VCM level is the 1-LSB shift of the paper's Section 3.3. Gate buffers break before make as in sar_mdrv.
.subckt sar_mdrv8 BOT MID VCM VREFN VDD VSS

* BUFFERS
XB1P midb MID VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}  $ TG PMOS half off, fast
XB1N midb MID VSS VSS sg13_lv_nmos w=0.15u l=2u ad={0.15u*0.29u} as={0.15u*0.29u} pd={2*(0.15u+0.29u)} ps={2*(0.15u+0.29u)}  $ TG PMOS half on, slow
XB2P midn midb VDD VDD sg13_lv_pmos w=0.3u l=1u ad={0.3u*0.29u} as={0.3u*0.29u} pd={2*(0.3u+0.29u)} ps={2*(0.3u+0.29u)}  $ TG NMOS half on, slow
XB2N midn midb VSS VSS sg13_lv_nmos w=0.25u l=0.13u ad={0.25u*0.29u} as={0.25u*0.29u} pd={2*(0.25u+0.29u)} ps={2*(0.25u+0.29u)}
XB3P dnn MID VDD VDD sg13_lv_pmos w=0.3u l=1u ad={0.3u*0.29u} as={0.3u*0.29u} pd={2*(0.3u+0.29u)} ps={2*(0.3u+0.29u)}  $ VREFN switch on, slow
XB3N dnn MID VSS VSS sg13_lv_nmos w=0.25u l=0.13u ad={0.25u*0.29u} as={0.25u*0.29u} pd={2*(0.25u+0.29u)} ps={2*(0.25u+0.29u)}

* SWITCHES
XSD BOT dnn VREFN VSS sg13_lv_nmos w=0.375u l=0.3u ad={0.375u*0.29u} as={0.375u*0.29u} pd={2*(0.375u+0.29u)} ps={2*(0.375u+0.29u)}
XSMN BOT midn VCM VSS sg13_lv_nmos w=0.375u l=0.13u ad={0.375u*0.29u} as={0.375u*0.29u} pd={2*(0.375u+0.29u)} ps={2*(0.375u+0.29u)}  $ 1.76 mV step only
XSMP BOT midb VCM VDD sg13_lv_pmos w=0.375u l=0.13u ad={0.375u*0.29u} as={0.375u*0.29u} pd={2*(0.375u+0.29u)} ps={2*(0.375u+0.29u)}
.ends sar_mdrv8
