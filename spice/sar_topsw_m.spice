* sar_topsw_m: top-plate switch of one Main array: TOP to VCM while SMPT = 1.
* The Main plate (256 Cu, 4.07 pF) is 16 times the S/H plate (16 Cu), so its switch is 16 instances of the
* S/H switch (same kind, same junctions and overlaps, scaled 16:1): the Main plate's parasitic ratio then
* tracks the S/H plate's over corners (R2), and tau = 0.5 ns on 4.07 pF clears the last residue in track (R6).
* Sixteen separate instances, not m = 16, keep the layout's devices and their junction areas.
* Plate load: the S/H plate also carries comparator pair A's gate, which the Main plate has once (pair B)
* where 16 times are due: 16 PMOS gates of pair A's size (w 6u, l 0.27u) in inversion (source, drain and
* body on VDD) stand in for the other 15 and for the comparator's dynamic k (1.02-1.03 at the fine steps, read at
* the plates) net of its 15 trim capacitors on this plate. Their count is set from the weight bench at typical
* (e = k a_M / a_SH - 1, R2); the Main plate's wire load in sar_cdac stays an estimate until extraction.
.subckt sar_topsw_m TOP VCM SMPT VDD VSS
XB1P sb SMPT VDD VDD sg13_lv_pmos w=1u l=0.13u ad={1u*0.29u} as={1u*0.29u} pd={2*(1u+0.29u)} ps={2*(1u+0.29u)}  $ buffer, first stage
XB1N sb SMPT VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}
XB2P sg sb VDD VDD sg13_lv_pmos w=8u l=0.13u ad={8u*0.29u} as={8u*0.29u} pd={2*(8u+0.29u)} ps={2*(8u+0.29u)}  $ 16 x the S/H buffer: the same gate edge on 16 x the gate
XB2N sg sb VSS VSS sg13_lv_nmos w=4u l=0.13u ad={4u*0.29u} as={4u*0.29u} pd={2*(4u+0.29u)} ps={2*(4u+0.29u)}
XS0 TOP sg VCM VSS sg13_lv_nmos w=6u l=0.13u ad={6u*0.29u} as={6u*0.29u} pd={2*(6u+0.29u)} ps={2*(6u+0.29u)}  $ as the S/H switch
XS1 TOP sg VCM VSS sg13_lv_nmos w=6u l=0.13u ad={6u*0.29u} as={6u*0.29u} pd={2*(6u+0.29u)} ps={2*(6u+0.29u)}
XS2 TOP sg VCM VSS sg13_lv_nmos w=6u l=0.13u ad={6u*0.29u} as={6u*0.29u} pd={2*(6u+0.29u)} ps={2*(6u+0.29u)}
XS3 TOP sg VCM VSS sg13_lv_nmos w=6u l=0.13u ad={6u*0.29u} as={6u*0.29u} pd={2*(6u+0.29u)} ps={2*(6u+0.29u)}
XS4 TOP sg VCM VSS sg13_lv_nmos w=6u l=0.13u ad={6u*0.29u} as={6u*0.29u} pd={2*(6u+0.29u)} ps={2*(6u+0.29u)}
XS5 TOP sg VCM VSS sg13_lv_nmos w=6u l=0.13u ad={6u*0.29u} as={6u*0.29u} pd={2*(6u+0.29u)} ps={2*(6u+0.29u)}
XS6 TOP sg VCM VSS sg13_lv_nmos w=6u l=0.13u ad={6u*0.29u} as={6u*0.29u} pd={2*(6u+0.29u)} ps={2*(6u+0.29u)}
XS7 TOP sg VCM VSS sg13_lv_nmos w=6u l=0.13u ad={6u*0.29u} as={6u*0.29u} pd={2*(6u+0.29u)} ps={2*(6u+0.29u)}
XS8 TOP sg VCM VSS sg13_lv_nmos w=6u l=0.13u ad={6u*0.29u} as={6u*0.29u} pd={2*(6u+0.29u)} ps={2*(6u+0.29u)}
XS9 TOP sg VCM VSS sg13_lv_nmos w=6u l=0.13u ad={6u*0.29u} as={6u*0.29u} pd={2*(6u+0.29u)} ps={2*(6u+0.29u)}
XS10 TOP sg VCM VSS sg13_lv_nmos w=6u l=0.13u ad={6u*0.29u} as={6u*0.29u} pd={2*(6u+0.29u)} ps={2*(6u+0.29u)}
XS11 TOP sg VCM VSS sg13_lv_nmos w=6u l=0.13u ad={6u*0.29u} as={6u*0.29u} pd={2*(6u+0.29u)} ps={2*(6u+0.29u)}
XS12 TOP sg VCM VSS sg13_lv_nmos w=6u l=0.13u ad={6u*0.29u} as={6u*0.29u} pd={2*(6u+0.29u)} ps={2*(6u+0.29u)}
XS13 TOP sg VCM VSS sg13_lv_nmos w=6u l=0.13u ad={6u*0.29u} as={6u*0.29u} pd={2*(6u+0.29u)} ps={2*(6u+0.29u)}
XS14 TOP sg VCM VSS sg13_lv_nmos w=6u l=0.13u ad={6u*0.29u} as={6u*0.29u} pd={2*(6u+0.29u)} ps={2*(6u+0.29u)}
XS15 TOP sg VCM VSS sg13_lv_nmos w=6u l=0.13u ad={6u*0.29u} as={6u*0.29u} pd={2*(6u+0.29u)} ps={2*(6u+0.29u)}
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
.ends sar_topsw_m
