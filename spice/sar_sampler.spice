* sar_sampler: bottom-plate input sampler of one side, a CMOS TG from VIN to each S/H bottom
* The top switch opens first, so the TGs' charge does not reach the sampled charge. What they inject
* into the bottoms at the fall of SMP is cleared by the VCM drivers with the hold step.
* At ss, 0 C, 1.14 V the body effect leaves both halves of a TG in weak inversion near 0.58 V, where a
* 1u/1u gate gives 25 uS against 1.3 mS at 0 V. The minimum conductance per um of total width is flat
* for P/N = 1 to 1.5 (12.2 to 12.3 uS/um). P/N = 1.5 is taken because a PMOS adds less drain
* capacitance per um (0.68 fF against 0.88 fF for the NMOS, off, junction and overlap).
* Widths follow the load rather than the units. Each bottom node also carries its wire (9, 7, 6, 6 fF for
* 4, 2, 1, 1 Cu in sar_cdac) and its driver's junctions, so a 1-Cu TG is 0.25 of Ca1's plus a share for
* its wire. The TGs add about 2.7 fF per Cu to each bottom plate, which VREFP charges at each up move.
* Widths are half of those that hold tau under 1 ns and its spread under 0.2 ns at every corner. Those
* (Ca1 11.5u/17u) took the reference energy to 0.259 pJ, over the 0.25 pJ row. At half width tau stays
* under 1 ns (0.70 ns at ss) but the spread is 0.45 ns at ss. A bootstrapped switch would meet both.
* Bottoms 0..7 are Ca1 Ca2 Ca3 Ca4 C1 C2 C3 C4 (4 2 1 1 4 2 1 1 Cu).
* Diffusions ad = as = w * 0.29u, pd = ps = 2 (w + 0.29u).
.subckt sar_sampler VIN BOT0 BOT1 BOT2 BOT3 BOT4 BOT5 BOT6 BOT7 SMP VDD VSS
XD1P smpd1 SMP VDD VDD sg13_lv_pmos w=0.3u l=1.5u ad={0.3u*0.29u} as={0.3u*0.29u} pd={2*(0.3u+0.29u)} ps={2*(0.3u+0.29u)}  $ delay, so the TGs open after the top switch
XD1N smpd1 SMP VSS VSS sg13_lv_nmos w=0.15u l=1.5u ad={0.15u*0.29u} as={0.15u*0.29u} pd={2*(0.15u+0.29u)} ps={2*(0.15u+0.29u)}
XD2P smpd smpd1 VDD VDD sg13_lv_pmos w=0.3u l=1.5u ad={0.3u*0.29u} as={0.3u*0.29u} pd={2*(0.3u+0.29u)} ps={2*(0.3u+0.29u)}
XD2N smpd smpd1 VSS VSS sg13_lv_nmos w=0.15u l=1.5u ad={0.15u*0.29u} as={0.15u*0.29u} pd={2*(0.15u+0.29u)} ps={2*(0.15u+0.29u)}
XB1P sb smpd VDD VDD sg13_lv_pmos w=2u l=0.13u ad={2u*0.29u} as={2u*0.29u} pd={2*(2u+0.29u)} ps={2*(2u+0.29u)}  $ sb = not SMP: 34u of PMOS gates and XB2, ~45 fF: ~0.2 ns edges at ss
XB1N sb smpd VSS VSS sg13_lv_nmos w=1u l=0.13u ad={1u*0.29u} as={1u*0.29u} pd={2*(1u+0.29u)} ps={2*(1u+0.29u)}
XB2P sn sb VDD VDD sg13_lv_pmos w=1.5u l=0.13u ad={1.5u*0.29u} as={1.5u*0.29u} pd={2*(1.5u+0.29u)} ps={2*(1.5u+0.29u)}  $ sn = SMP: 23u of NMOS gates, ~45 fF; sn follows sb, so the PMOS halves switch first
XB2N sn sb VSS VSS sg13_lv_nmos w=0.75u l=0.13u ad={0.75u*0.29u} as={0.75u*0.29u} pd={2*(0.75u+0.29u)} ps={2*(0.75u+0.29u)}
XN0 BOT0 sn VIN VSS sg13_lv_nmos w=5.75u l=0.13u ad={5.75u*0.29u} as={5.75u*0.29u} pd={2*(5.75u+0.29u)} ps={2*(5.75u+0.29u)}  $ Ca1, 4 Cu + 9 fF wire: 1.1 x the units' share, Ca1 was the slowest at equal share
XP0 BOT0 sb VIN VDD sg13_lv_pmos w=8.5u l=0.13u ad={8.5u*0.29u} as={8.5u*0.29u} pd={2*(8.5u+0.29u)} ps={2*(8.5u+0.29u)}  $ P/N 1.5
XN1 BOT1 sn VIN VSS sg13_lv_nmos w=2.8u l=0.13u ad={2.8u*0.29u} as={2.8u*0.29u} pd={2*(2.8u+0.29u)} ps={2*(2.8u+0.29u)}  $ Ca2, 2 Cu + 7 fF wire
XP1 BOT1 sb VIN VDD sg13_lv_pmos w=4.2u l=0.13u ad={4.2u*0.29u} as={4.2u*0.29u} pd={2*(4.2u+0.29u)} ps={2*(4.2u+0.29u)}
XN2 BOT2 sn VIN VSS sg13_lv_nmos w=1.45u l=0.13u ad={1.45u*0.29u} as={1.45u*0.29u} pd={2*(1.45u+0.29u)} ps={2*(1.45u+0.29u)}  $ Ca3, 1 Cu + 6 fF wire: 0.25 of Ca1 and more for its wire
XP2 BOT2 sb VIN VDD sg13_lv_pmos w=2.2u l=0.13u ad={2.2u*0.29u} as={2.2u*0.29u} pd={2*(2.2u+0.29u)} ps={2*(2.2u+0.29u)}
XN3 BOT3 sn VIN VSS sg13_lv_nmos w=1.45u l=0.13u ad={1.45u*0.29u} as={1.45u*0.29u} pd={2*(1.45u+0.29u)} ps={2*(1.45u+0.29u)}  $ Ca4, as Ca3
XP3 BOT3 sb VIN VDD sg13_lv_pmos w=2.2u l=0.13u ad={2.2u*0.29u} as={2.2u*0.29u} pd={2*(2.2u+0.29u)} ps={2*(2.2u+0.29u)}
XN4 BOT4 sn VIN VSS sg13_lv_nmos w=5.75u l=0.13u ad={5.75u*0.29u} as={5.75u*0.29u} pd={2*(5.75u+0.29u)} ps={2*(5.75u+0.29u)}  $ C1, as Ca1
XP4 BOT4 sb VIN VDD sg13_lv_pmos w=8.5u l=0.13u ad={8.5u*0.29u} as={8.5u*0.29u} pd={2*(8.5u+0.29u)} ps={2*(8.5u+0.29u)}
XN5 BOT5 sn VIN VSS sg13_lv_nmos w=2.8u l=0.13u ad={2.8u*0.29u} as={2.8u*0.29u} pd={2*(2.8u+0.29u)} ps={2*(2.8u+0.29u)}  $ C2, as Ca2
XP5 BOT5 sb VIN VDD sg13_lv_pmos w=4.2u l=0.13u ad={4.2u*0.29u} as={4.2u*0.29u} pd={2*(4.2u+0.29u)} ps={2*(4.2u+0.29u)}
XN6 BOT6 sn VIN VSS sg13_lv_nmos w=1.45u l=0.13u ad={1.45u*0.29u} as={1.45u*0.29u} pd={2*(1.45u+0.29u)} ps={2*(1.45u+0.29u)}  $ C3, as Ca3
XP6 BOT6 sb VIN VDD sg13_lv_pmos w=2.2u l=0.13u ad={2.2u*0.29u} as={2.2u*0.29u} pd={2*(2.2u+0.29u)} ps={2*(2.2u+0.29u)}
XN7 BOT7 sn VIN VSS sg13_lv_nmos w=1.45u l=0.13u ad={1.45u*0.29u} as={1.45u*0.29u} pd={2*(1.45u+0.29u)} ps={2*(1.45u+0.29u)}  $ C4, as Ca3
XP7 BOT7 sb VIN VDD sg13_lv_pmos w=2.2u l=0.13u ad={2.2u*0.29u} as={2.2u*0.29u} pd={2*(2.2u+0.29u)} ps={2*(2.2u+0.29u)}
.ends sar_sampler
