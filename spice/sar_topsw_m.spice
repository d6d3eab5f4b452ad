* sar_topsw_m: top-plate switch of one Main array, TOP to VCM while SMPT = 1
* Sixteen copies of the S/H switch, its PMOS included, for a plate of 16 times the units, so the Main plate's parasitic ratio
* tracks the S/H plate's over corners. Tau on 4.07 pF is about 9 ns at ss 0 C, and the Main presets return
* at the rise of cycle 15 with the switch already closing, 17 tau before the next sample.
* The PMOS dummies stand in for pair A's gate, which the S/H plate carries and this plate has once where
* sixteen are due (pair B). Source, drain and body on VDD keep them in inversion. Their count is set from
* the weight bench: nineteen on the extracted array, where sixteen left e at +0.7 to +1.45% over D6 to D10.
.subckt sar_topsw_m TOP VCM SMPT VDD VSS
XB1P sb SMPT VDD VDD sg13_lv_pmos w=1u l=0.13u ad={1u*0.29u} as={1u*0.29u} pd={2*(1u+0.29u)} ps={2*(1u+0.29u)}  $ buffer
XB1N sb SMPT VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}
XB2P sg sb VDD VDD sg13_lv_pmos w=8u l=0.13u ad={8u*0.29u} as={8u*0.29u} pd={2*(8u+0.29u)} ps={2*(8u+0.29u)}  $ sixteen times the S/H gate load
XB2N sg sb VSS VSS sg13_lv_nmos w=4u l=0.13u ad={4u*0.29u} as={4u*0.29u} pd={2*(4u+0.29u)} ps={2*(4u+0.29u)}

* SWITCH
XS0A TOP sg mid0 VSS sg13_lv_nmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}  $ as the S/H stack
XS0B mid0 sg VCM VSS sg13_lv_nmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}
XS1A TOP sg mid1 VSS sg13_lv_nmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}
XS1B mid1 sg VCM VSS sg13_lv_nmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}
XS2A TOP sg mid2 VSS sg13_lv_nmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}
XS2B mid2 sg VCM VSS sg13_lv_nmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}
XS3A TOP sg mid3 VSS sg13_lv_nmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}
XS3B mid3 sg VCM VSS sg13_lv_nmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}
XS4A TOP sg mid4 VSS sg13_lv_nmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}
XS4B mid4 sg VCM VSS sg13_lv_nmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}
XS5A TOP sg mid5 VSS sg13_lv_nmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}
XS5B mid5 sg VCM VSS sg13_lv_nmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}
XS6A TOP sg mid6 VSS sg13_lv_nmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}
XS6B mid6 sg VCM VSS sg13_lv_nmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}
XS7A TOP sg mid7 VSS sg13_lv_nmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}
XS7B mid7 sg VCM VSS sg13_lv_nmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}
XS8A TOP sg mid8 VSS sg13_lv_nmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}
XS8B mid8 sg VCM VSS sg13_lv_nmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}
XS9A TOP sg mid9 VSS sg13_lv_nmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}
XS9B mid9 sg VCM VSS sg13_lv_nmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}
XS10A TOP sg mid10 VSS sg13_lv_nmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}
XS10B mid10 sg VCM VSS sg13_lv_nmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}
XS11A TOP sg mid11 VSS sg13_lv_nmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}
XS11B mid11 sg VCM VSS sg13_lv_nmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}
XS12A TOP sg mid12 VSS sg13_lv_nmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}
XS12B mid12 sg VCM VSS sg13_lv_nmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}
XS13A TOP sg mid13 VSS sg13_lv_nmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}
XS13B mid13 sg VCM VSS sg13_lv_nmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}
XS14A TOP sg mid14 VSS sg13_lv_nmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}
XS14B mid14 sg VCM VSS sg13_lv_nmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}
XS15A TOP sg mid15 VSS sg13_lv_nmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}
XS15B mid15 sg VCM VSS sg13_lv_nmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}

XSP0 TOP sb VCM VDD sg13_lv_pmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}
XSP1 TOP sb VCM VDD sg13_lv_pmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}
XSP2 TOP sb VCM VDD sg13_lv_pmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}
XSP3 TOP sb VCM VDD sg13_lv_pmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}
XSP4 TOP sb VCM VDD sg13_lv_pmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}
XSP5 TOP sb VCM VDD sg13_lv_pmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}
XSP6 TOP sb VCM VDD sg13_lv_pmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}
XSP7 TOP sb VCM VDD sg13_lv_pmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}
XSP8 TOP sb VCM VDD sg13_lv_pmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}
XSP9 TOP sb VCM VDD sg13_lv_pmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}
XSP10 TOP sb VCM VDD sg13_lv_pmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}
XSP11 TOP sb VCM VDD sg13_lv_pmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}
XSP12 TOP sb VCM VDD sg13_lv_pmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}
XSP13 TOP sb VCM VDD sg13_lv_pmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}
XSP14 TOP sb VCM VDD sg13_lv_pmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}
XSP15 TOP sb VCM VDD sg13_lv_pmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}

* PAIR A GATE DUMMIES
XL0 VDD TOP VDD VDD sg13_lv_pmos w=6u l=0.27u ad={6u*0.29u} as={6u*0.29u} pd={2*(6u+0.29u)} ps={2*(6u+0.29u)}  $ as pair A's gate
XL1 VDD TOP VDD VDD sg13_lv_pmos w=6u l=0.27u ad={6u*0.29u} as={6u*0.29u} pd={2*(6u+0.29u)} ps={2*(6u+0.29u)}
XL2 VDD TOP VDD VDD sg13_lv_pmos w=6u l=0.27u ad={6u*0.29u} as={6u*0.29u} pd={2*(6u+0.29u)} ps={2*(6u+0.29u)}
XL3 VDD TOP VDD VDD sg13_lv_pmos w=6u l=0.27u ad={6u*0.29u} as={6u*0.29u} pd={2*(6u+0.29u)} ps={2*(6u+0.29u)}
XL4 VDD TOP VDD VDD sg13_lv_pmos w=6u l=0.27u ad={6u*0.29u} as={6u*0.29u} pd={2*(6u+0.29u)} ps={2*(6u+0.29u)}
XL5 VDD TOP VDD VDD sg13_lv_pmos w=6u l=0.27u ad={6u*0.29u} as={6u*0.29u} pd={2*(6u+0.29u)} ps={2*(6u+0.29u)}
XL6 VDD TOP VDD VDD sg13_lv_pmos w=6u l=0.27u ad={6u*0.29u} as={6u*0.29u} pd={2*(6u+0.29u)} ps={2*(6u+0.29u)}
XL7 VDD TOP VDD VDD sg13_lv_pmos w=6u l=0.27u ad={6u*0.29u} as={6u*0.29u} pd={2*(6u+0.29u)} ps={2*(6u+0.29u)}
XL8 VDD TOP VDD VDD sg13_lv_pmos w=6u l=0.27u ad={6u*0.29u} as={6u*0.29u} pd={2*(6u+0.29u)} ps={2*(6u+0.29u)}
XL9 VDD TOP VDD VDD sg13_lv_pmos w=6u l=0.27u ad={6u*0.29u} as={6u*0.29u} pd={2*(6u+0.29u)} ps={2*(6u+0.29u)}
XL10 VDD TOP VDD VDD sg13_lv_pmos w=6u l=0.27u ad={6u*0.29u} as={6u*0.29u} pd={2*(6u+0.29u)} ps={2*(6u+0.29u)}
XL11 VDD TOP VDD VDD sg13_lv_pmos w=6u l=0.27u ad={6u*0.29u} as={6u*0.29u} pd={2*(6u+0.29u)} ps={2*(6u+0.29u)}
XL12 VDD TOP VDD VDD sg13_lv_pmos w=6u l=0.27u ad={6u*0.29u} as={6u*0.29u} pd={2*(6u+0.29u)} ps={2*(6u+0.29u)}
XL13 VDD TOP VDD VDD sg13_lv_pmos w=6u l=0.27u ad={6u*0.29u} as={6u*0.29u} pd={2*(6u+0.29u)} ps={2*(6u+0.29u)}
XL14 VDD TOP VDD VDD sg13_lv_pmos w=6u l=0.27u ad={6u*0.29u} as={6u*0.29u} pd={2*(6u+0.29u)} ps={2*(6u+0.29u)}
XL15 VDD TOP VDD VDD sg13_lv_pmos w=6u l=0.27u ad={6u*0.29u} as={6u*0.29u} pd={2*(6u+0.29u)} ps={2*(6u+0.29u)}
XL16 VDD TOP VDD VDD sg13_lv_pmos w=6u l=0.27u ad={6u*0.29u} as={6u*0.29u} pd={2*(6u+0.29u)} ps={2*(6u+0.29u)}
XL17 VDD TOP VDD VDD sg13_lv_pmos w=6u l=0.27u ad={6u*0.29u} as={6u*0.29u} pd={2*(6u+0.29u)} ps={2*(6u+0.29u)}
XL18 VDD TOP VDD VDD sg13_lv_pmos w=6u l=0.27u ad={6u*0.29u} as={6u*0.29u} pd={2*(6u+0.29u)} ps={2*(6u+0.29u)}
.ends sar_topsw_m
