* sar_sampler: bottom-plate input sampler of one side, a bootstrapped NMOS switch per S/H bottom
* One boost capacitor CB per side holds VDD. In hold its bottom cbot sits on VSS and its top ct on VDD.
* In track ct drives the switch gates bg through XMT, and cbot follows VIN through XMI, so every switch
* sees Vgs of about 0.9 VDD at any input. XMI is long: it limits the current that lifts cbot, so bg climbs
* from about VDD to VIN + VDD over 2-3 ns while the switches pull the bottoms from VCM to VIN (R30).
* Off: SMP falls after SMPT (top switch first). XM1 drops cbot, which takes bg down to about VDD through CB
* and opens the switches; only then XMO discharges bg.
* sg13_lv NMOS bodies are the substrate. The three PMOS of the boost node sit in one n-well on ct.
* Bottoms 0..7 are Ca1 Ca2 Ca3 Ca4 C1 C2 C3 C4 (4 2 1 1 4 2 1 1 Cu).
* Diffusions ad = as = w * 0.29u, pd = ps = 2 (w + 0.29u).
.subckt sar_sampler VIN BOT0 BOT1 BOT2 BOT3 BOT4 BOT5 BOT6 BOT7 SMP VDD VSS

* DELAY AND PHASES
XD1P smpd1 SMP VDD VDD sg13_lv_pmos w=0.3u l=0.5u ad={0.3u*0.29u} as={0.3u*0.29u} pd={2*(0.3u+0.29u)} ps={2*(0.3u+0.29u)}  $ delay, switches open after the top switch
XD1N smpd1 SMP VSS VSS sg13_lv_nmos w=0.15u l=0.5u ad={0.15u*0.29u} as={0.15u*0.29u} pd={2*(0.15u+0.29u)} ps={2*(0.15u+0.29u)}
XC1P VDD smpd1 VDD VDD sg13_lv_pmos w=1u l=1u ad={1u*0.29u} as={1u*0.29u} pd={2*(1u+0.29u)} ps={2*(1u+0.29u)}  $ gate load: slow edge, and the SMP edge through Cgd stays under 0.1 V
XC1N VSS smpd1 VSS VSS sg13_lv_nmos w=1u l=1u ad={1u*0.29u} as={1u*0.29u} pd={2*(1u+0.29u)} ps={2*(1u+0.29u)}
XD2P smpd smpd1 VDD VDD sg13_lv_pmos w=0.3u l=0.5u ad={0.3u*0.29u} as={0.3u*0.29u} pd={2*(0.3u+0.29u)} ps={2*(0.3u+0.29u)}
XD2N smpd smpd1 VSS VSS sg13_lv_nmos w=0.15u l=0.5u ad={0.15u*0.29u} as={0.15u*0.29u} pd={2*(0.15u+0.29u)} ps={2*(0.15u+0.29u)}
XC2P VDD smpd VDD VDD sg13_lv_pmos w=0.6u l=0.6u ad={0.6u*0.29u} as={0.6u*0.29u} pd={2*(0.6u+0.29u)} ps={2*(0.6u+0.29u)}  $ gate load, as XC1
XC2N VSS smpd VSS VSS sg13_lv_nmos w=0.6u l=0.6u ad={0.6u*0.29u} as={0.6u*0.29u} pd={2*(0.6u+0.29u)} ps={2*(0.6u+0.29u)}
XB1P sb smpd VDD VDD sg13_lv_pmos w=1u l=0.13u ad={1u*0.29u} as={1u*0.29u} pd={2*(1u+0.29u)} ps={2*(1u+0.29u)}  $ sb = hold, drives XM1 (1u) and XMX
XB1N sb smpd VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}
XB2P sn sb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad={0.6u*0.29u} as={0.6u*0.29u} pd={2*(0.6u+0.29u)} ps={2*(0.6u+0.29u)}  $ sn = track
XB2N sn sb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad={0.3u*0.29u} as={0.3u*0.29u} pd={2*(0.3u+0.29u)} ps={2*(0.3u+0.29u)}
XB3P sb2 sn VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad={0.3u*0.29u} as={0.3u*0.29u} pd={2*(0.3u+0.29u)} ps={2*(0.3u+0.29u)}  $ sb2 = hold, after cbot has fallen
XB3N sb2 sn VSS VSS sg13_lv_nmos w=0.15u l=0.5u ad={0.15u*0.29u} as={0.15u*0.29u} pd={2*(0.15u+0.29u)} ps={2*(0.15u+0.29u)}  $ slow fall: bg discharge late

* BOOST
XCB ct cbot cap_cmim w=8u l=8u  $ 97 fF, about 8 x the load on ct and bg: Vgs 0.9 VDD
XMC VDD bg ct ct sg13_lv_pmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}  $ fills CB in hold, gate bg: off once bg follows ct
XMT bg gp ct ct sg13_lv_pmos w=1u l=0.13u ad={1u*0.29u} as={1u*0.29u} pd={2*(1u+0.29u)} ps={2*(1u+0.29u)}  $ ct to bg, strong so bg stays with ct and XMC off
XMG gp bg ct ct sg13_lv_pmos w=0.3u l=0.13u ad={0.3u*0.29u} as={0.3u*0.29u} pd={2*(0.3u+0.29u)} ps={2*(0.3u+0.29u)}  $ holds XMT off in hold
XMGA gp sn cbot VSS sg13_lv_nmos w=0.6u l=0.13u ad={0.6u*0.29u} as={0.6u*0.29u} pd={2*(0.6u+0.29u)} ps={2*(0.6u+0.29u)}  $ starts XMT, beats XMG
XMGB gp bg cbot VSS sg13_lv_nmos w=0.15u l=0.5u ad={0.15u*0.29u} as={0.15u*0.29u} pd={2*(0.15u+0.29u)} ps={2*(0.15u+0.29u)}  $ keeps gp on cbot = VIN, so XMT sees VDD; weak against XMGU
XMGU gp sn VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad={0.6u*0.29u} as={0.6u*0.29u} pd={2*(0.6u+0.29u)} ps={2*(0.6u+0.29u)}  $ hold: gp to VDD above ct, XMT off before XMO drains bg
XMI cbot bg VIN VSS sg13_lv_nmos w=0.15u l=2.5u ad={0.15u*0.29u} as={0.15u*0.29u} pd={2*(0.15u+0.29u)} ps={2*(0.15u+0.29u)}  $ current limit: cbot, ct and bg rise over 2-3 ns
XM1 cbot sb VSS VSS sg13_lv_nmos w=1u l=0.13u ad={1u*0.29u} as={1u*0.29u} pd={2*(1u+0.29u)} ps={2*(1u+0.29u)}  $ hold: cbot to VSS, takes bg down through CB first
XM1B cbot sb2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}  $ track start: cbot held until XMT has opened, so CB cannot throw it below VSS
XMCS bg VDD x VSS sg13_lv_nmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}  $ cascode: bg - x at most VIN in track
XMX x sb VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad={0.15u*0.29u} as={0.15u*0.29u} pd={2*(0.15u+0.29u)} ps={2*(0.15u+0.29u)}  $ holds x on VDD in track
XMO x sb2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}  $ hold: bg to VSS

* SWITCHES (0.25u per Cu: tau far under 1 ns with 0.22 fF per Cu of drain)
XS0 BOT0 bg VIN VSS sg13_lv_nmos w=1u l=0.13u ad={1u*0.29u} as={1u*0.29u} pd={2*(1u+0.29u)} ps={2*(1u+0.29u)}  $ Ca1, 4 Cu
XS1 BOT1 bg VIN VSS sg13_lv_nmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}  $ Ca2, 2 Cu
XS2 BOT2 bg VIN VSS sg13_lv_nmos w=0.25u l=0.13u ad={0.25u*0.29u} as={0.25u*0.29u} pd={2*(0.25u+0.29u)} ps={2*(0.25u+0.29u)}  $ Ca3, 1 Cu
XS3 BOT3 bg VIN VSS sg13_lv_nmos w=0.25u l=0.13u ad={0.25u*0.29u} as={0.25u*0.29u} pd={2*(0.25u+0.29u)} ps={2*(0.25u+0.29u)}  $ Ca4, 1 Cu
XS4 BOT4 bg VIN VSS sg13_lv_nmos w=1u l=0.13u ad={1u*0.29u} as={1u*0.29u} pd={2*(1u+0.29u)} ps={2*(1u+0.29u)}  $ C1, 4 Cu
XS5 BOT5 bg VIN VSS sg13_lv_nmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}  $ C2, 2 Cu
XS6 BOT6 bg VIN VSS sg13_lv_nmos w=0.25u l=0.13u ad={0.25u*0.29u} as={0.25u*0.29u} pd={2*(0.25u+0.29u)} ps={2*(0.25u+0.29u)}  $ C3, 1 Cu
XS7 BOT7 bg VIN VSS sg13_lv_nmos w=0.25u l=0.13u ad={0.25u*0.29u} as={0.25u*0.29u} pd={2*(0.25u+0.29u)} ps={2*(0.25u+0.29u)}  $ C4, 1 Cu
.ends sar_sampler
