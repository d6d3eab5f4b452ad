* sar_mdrv8: bottom-plate driver of the terminal Main capacitor C8 (1 Cu): MID = 1 puts BOT on VCM (the 1-LSB
* level shift of the paper's Section 3.3), MID = 0 on VREFN. Two VDD inverters give both TG phases.
.subckt sar_mdrv8 BOT MID VCM VREFN VDD VSS
XB1P midb MID VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}  $ buffer, first stage
XB1N midb MID VSS VSS sg13_lv_nmos w=0.25u l=0.13u ad={0.25u*0.29u} as={0.25u*0.29u} pd={2*(0.25u+0.29u)} ps={2*(0.25u+0.29u)}
XB2P midn midb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}  $ second stage
XB2N midn midb VSS VSS sg13_lv_nmos w=0.25u l=0.13u ad={0.25u*0.29u} as={0.25u*0.29u} pd={2*(0.25u+0.29u)} ps={2*(0.25u+0.29u)}
XSD BOT midb VREFN VSS sg13_lv_nmos w=0.375u l=0.3u ad={0.375u*0.29u} as={0.375u*0.29u} pd={2*(0.375u+0.29u)} ps={2*(0.375u+0.29u)}  $ on while MID = 0
XSMN BOT midn VCM VSS sg13_lv_nmos w=0.375u l=0.13u ad={0.375u*0.29u} as={0.375u*0.29u} pd={2*(0.375u+0.29u)} ps={2*(0.375u+0.29u)}  $ VCM TG, 1.76 mV step only
XSMP BOT midb VCM VDD sg13_lv_pmos w=0.375u l=0.13u ad={0.375u*0.29u} as={0.375u*0.29u} pd={2*(0.375u+0.29u)} ps={2*(0.375u+0.29u)}
.ends sar_mdrv8
