* sar_topsw_sh: top-plate switch of one S/H array, TOP to VCM while SMPT = 1 (track)
* Two stacked NMOS 0.5u/0.13u against leakage at ff 105 C. The off stack leaks 0.10 nA with the plate at
* 45 mV and 0.32 nA at 0 V (6u/0.13u alone: 5.3 and 17 nA). A longer L leaks more in this kit.
* The stack is about 35 kOhm at ss 0 C, so tau on the plate is about 10 ns near VCM. A plate thrown above
* VCM at the start of track sees the stack's gate only VDD - VCM above its source, so the stack alone
* slews it down at about 7 mV/ns at ss 0 C and left 4.6 mV at the sampling instant after a full-scale
* step (3 LSB). The PMOS takes that direction. Its gate sits at VDD in hold, above both terminals, so it
* adds almost no leakage.
.subckt sar_topsw_sh TOP VCM SMPT VDD VSS
XB1P sb SMPT VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}  $ buffer
XB1N sb SMPT VSS VSS sg13_lv_nmos w=0.25u l=0.13u ad={0.25u*0.29u} as={0.25u*0.29u} pd={2*(0.25u+0.29u)} ps={2*(0.25u+0.29u)}
XB2P sg sb VDD VDD sg13_lv_pmos w=1u l=0.13u ad={1u*0.29u} as={1u*0.29u} pd={2*(1u+0.29u)} ps={2*(1u+0.29u)}  $ sharp sampling edge
XB2N sg sb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}

* SWITCH
XS1 TOP sg mid VSS sg13_lv_nmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}  $ plate side
XS2 mid sg VCM VSS sg13_lv_nmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}  $ stack lifts mid off
XSP TOP sb VCM VDD sg13_lv_pmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}  $ pulls a plate above VCM
.ends sar_topsw_sh
