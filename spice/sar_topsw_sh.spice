* sar_topsw_sh: top-plate switch of one S/H array: TOP to VCM while SMPT = 1 (track).
* One NMOS (Vgs 0.69 V at 1.14 V): ~2 kOhm at ss, 0 C, so the tracking time constant with the sampler TGs
* stays <= 1 ns (architecture section 4, R4). L = 0.13u on purpose: in this kit a longer L leaks MORE at
* Vgs = 0 (ff, 105 C: 1.1 nA/um at 0.13u against 6-9 nA/um at 0.3-1u; halo implants), see doc/design_notes.md.
* SMPT passes two VDD inverters; the switch opening is the sampling instant.
.subckt sar_topsw_sh TOP VCM SMPT VDD VSS
XB1P sb SMPT VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}  $ buffer, first stage
XB1N sb SMPT VSS VSS sg13_lv_nmos w=0.25u l=0.13u ad={0.25u*0.29u} as={0.25u*0.29u} pd={2*(0.25u+0.29u)} ps={2*(0.25u+0.29u)}
XB2P sg sb VDD VDD sg13_lv_pmos w=1u l=0.13u ad={1u*0.29u} as={1u*0.29u} pd={2*(1u+0.29u)} ps={2*(1u+0.29u)}  $ drives the 6u gate in ~60 ps: a sharp sampling edge
XB2N sg sb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}
XS TOP sg VCM VSS sg13_lv_nmos w=6u l=0.13u ad={6u*0.29u} as={6u*0.29u} pd={2*(6u+0.29u)} ps={2*(6u+0.29u)}  $ ~2 kOhm at ss 0 C: tau(254 fF) ~0.5 ns
.ends sar_topsw_sh
