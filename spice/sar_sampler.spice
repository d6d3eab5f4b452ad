* sar_sampler: bottom-plate input sampler of one side, a bootstrapped NMOS switch per S/H bottom
* One boost capacitor CB per side holds VDD. In hold its bottom cbot sits on VSS and its top ct on VDD.
* In track ct drives the switch gates bg through XMT, and cbot follows VIN through XMI. The gates load
* CB with about 18 fF (switches 4 um, XMI 5 fF), CB/load about 5.5: bg - VIN reads 0.84-0.92 VDD
* over input and corner (sampler bench).
* Track: sn turns XMGU off, sb2 falls and XMO lets bg go; then sr (sb2 nor sd) turns XMGA on, gp falls
* to cbot, still on VSS through XM1B, and XMT lifts bg to about VDD. About 0.5 ns later sd has risen:
* sr and sb3 fall, XM1B lets cbot go, and XMI lifts cbot, ct and bg by VIN over 2-3 ns while the
* switches pull the bottoms from VCM to VIN (R30, R34).
* Off: SMP falls after SMPT (top switch first). XM1 drops cbot, which takes bg down to about VDD through CB;
* sn then has XMGU turn XMT off, and only then sb2 has XMO discharge bg (XMCS keeps XMO within VDD)
* and XM1B hold cbot again.
* sg13_lv NMOS bodies are the substrate. The three PMOS of the boost node sit in one n-well on ct,
* XMGU and XMGK in one on VDD.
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
XB1P sb smpd VDD VDD sg13_lv_pmos w=1u l=0.13u ad={1u*0.29u} as={1u*0.29u} pd={2*(1u+0.29u)} ps={2*(1u+0.29u)}  $ sb = hold, drives XM1
XB1N sb smpd VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}
XB2P sn sb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad={0.6u*0.29u} as={0.6u*0.29u} pd={2*(0.6u+0.29u)} ps={2*(0.6u+0.29u)}  $ sn = track
XB2N sn sb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad={0.15u*0.29u} as={0.15u*0.29u} pd={2*(0.15u+0.29u)} ps={2*(0.15u+0.29u)}
XC7N VSS sn VSS VSS sg13_lv_nmos w=1u l=1u ad={1u*0.29u} as={1u*0.29u} pd={2*(1u+0.29u)} ps={2*(1u+0.29u)}  $ gate load: sn falls once cbot is down, bg with ct
XB3P sb2 sn VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad={0.3u*0.29u} as={0.3u*0.29u} pd={2*(0.3u+0.29u)} ps={2*(0.3u+0.29u)}  $ sb2 = hold, once XMGU is on
XB3N sb2 sn VSS VSS sg13_lv_nmos w=0.15u l=0.5u ad={0.15u*0.29u} as={0.15u*0.29u} pd={2*(0.15u+0.29u)} ps={2*(0.15u+0.29u)}  $ slow fall: XMO off after XMGU
XC6N VSS sb2 VSS VSS sg13_lv_nmos w=0.6u l=0.6u ad={0.6u*0.29u} as={0.6u*0.29u} pd={2*(0.6u+0.29u)} ps={2*(0.6u+0.29u)}  $ gate load: softer sb2 edge on x and sd
XB4P sq sd VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad={0.3u*0.29u} as={0.3u*0.29u} pd={2*(0.3u+0.29u)} ps={2*(0.3u+0.29u)}  $ sr = sb2 nor sd: XMO off to cbot release
XB4Q sr sb2 sq VDD sg13_lv_pmos w=0.3u l=0.13u ad={0.3u*0.29u} as={0.3u*0.29u} pd={2*(0.3u+0.29u)} ps={2*(0.3u+0.29u)}
XB4N sr sb2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad={0.3u*0.29u} as={0.3u*0.29u} pd={2*(0.3u+0.29u)} ps={2*(0.3u+0.29u)}
XB4M sr sd VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad={0.3u*0.29u} as={0.3u*0.29u} pd={2*(0.3u+0.29u)} ps={2*(0.3u+0.29u)}
XC5N VSS sr VSS VSS sg13_lv_nmos w=0.6u l=0.6u ad={0.6u*0.29u} as={0.6u*0.29u} pd={2*(0.6u+0.29u)} ps={2*(0.6u+0.29u)}  $ gate load: bg rises over about 0.3 ns
XB5P sd sb2 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad={0.15u*0.29u} as={0.15u*0.29u} pd={2*(0.15u+0.29u)} ps={2*(0.15u+0.29u)}  $ sd = track, slow rise: the 0.5 ns
XB5N sd sb2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad={0.6u*0.29u} as={0.6u*0.29u} pd={2*(0.6u+0.29u)} ps={2*(0.6u+0.29u)}  $ fast fall: XM1B back with XMO
XC3P VDD sd VDD VDD sg13_lv_pmos w=0.6u l=0.6u ad={0.6u*0.29u} as={0.6u*0.29u} pd={2*(0.6u+0.29u)} ps={2*(0.6u+0.29u)}  $ gate load of the 0.5 ns
XC3N VSS sd VSS VSS sg13_lv_nmos w=0.6u l=0.6u ad={0.6u*0.29u} as={0.6u*0.29u} pd={2*(0.6u+0.29u)} ps={2*(0.6u+0.29u)}
XB6P sb3 sd VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad={0.6u*0.29u} as={0.6u*0.29u} pd={2*(0.6u+0.29u)} ps={2*(0.6u+0.29u)}  $ sb3 = hold, fast rise
XB6N sb3 sd VSS VSS sg13_lv_nmos w=0.15u l=0.26u ad={0.15u*0.29u} as={0.15u*0.29u} pd={2*(0.15u+0.29u)} ps={2*(0.15u+0.29u)}  $ slow fall: little charge onto cbot
XC8N VSS sb3 VSS VSS sg13_lv_nmos w=0.6u l=0.6u ad={0.6u*0.29u} as={0.6u*0.29u} pd={2*(0.6u+0.29u)} ps={2*(0.6u+0.29u)}  $ gate load: sb3 within the rails

* BOOST
XCB ct cbot cap_cmim w=8u l=8u  $ 97 fF, about 5.5 x the 18 fF on bg
XMC VDD bg ct ct sg13_lv_pmos w=0.5u l=0.13u ad={0.5u*0.29u} as={0.5u*0.29u} pd={2*(0.5u+0.29u)} ps={2*(0.5u+0.29u)}  $ fills CB in hold, gate bg: off once bg follows ct
XMT bg gp ct ct sg13_lv_pmos w=1u l=0.13u ad={1u*0.29u} as={1u*0.29u} pd={2*(1u+0.29u)} ps={2*(1u+0.29u)}  $ ct to bg, strong so bg stays with ct and XMC off
XMG gp bg ct ct sg13_lv_pmos w=0.3u l=0.13u ad={0.3u*0.29u} as={0.3u*0.29u} pd={2*(0.3u+0.29u)} ps={2*(0.3u+0.29u)}  $ holds XMT off in hold
XMGA gp sr cbot VSS sg13_lv_nmos w=0.3u l=0.13u ad={0.3u*0.29u} as={0.3u*0.29u} pd={2*(0.3u+0.29u)} ps={2*(0.3u+0.29u)}  $ starts XMT, cbot on VSS; beats XMG; off in track
XMGB gp bg cbot VSS sg13_lv_nmos w=0.15u l=0.5u ad={0.15u*0.29u} as={0.15u*0.29u} pd={2*(0.15u+0.29u)} ps={2*(0.15u+0.29u)}  $ keeps gp on cbot = VIN, so XMT sees VDD; weak against XMGU
XMGU gk sn VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad={0.6u*0.29u} as={0.6u*0.29u} pd={2*(0.6u+0.29u)} ps={2*(0.6u+0.29u)}  $ hold: gp to VDD above ct, XMT off before XMO drains bg
XMGK gp VSS gk VDD sg13_lv_pmos w=0.6u l=0.13u ad={0.6u*0.29u} as={0.6u*0.29u} pd={2*(0.6u+0.29u)} ps={2*(0.6u+0.29u)}  $ cascode: XMGU within VDD, gp near VSS
XMI cbot bg VIN VSS sg13_lv_nmos w=0.15u l=2.5u ad={0.15u*0.29u} as={0.15u*0.29u} pd={2*(0.15u+0.29u)} ps={2*(0.15u+0.29u)}  $ current limit: cbot, ct and bg rise over 2-3 ns
XM1 cbot sb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad={0.3u*0.29u} as={0.3u*0.29u} pd={2*(0.3u+0.29u)} ps={2*(0.3u+0.29u)}  $ hold: cbot to VSS first; narrow, so bg keeps up with ct
XM1B cbot sb3 VSS VSS sg13_lv_nmos w=1u l=0.13u ad={1u*0.29u} as={1u*0.29u} pd={2*(1u+0.29u)} ps={2*(1u+0.29u)}  $ cbot on VSS while XMT lifts bg (1 um: under 50 mV)
XMCS bg VDD x VSS sg13_lv_nmos w=1u l=0.13u ad={1u*0.29u} as={1u*0.29u} pd={2*(1u+0.29u)} ps={2*(1u+0.29u)}  $ cascode: bg - x at most VIN in track
XMX x sb2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad={0.3u*0.29u} as={0.3u*0.29u} pd={2*(0.3u+0.29u)} ps={2*(0.3u+0.29u)}  $ with XMO an inverter on sb2: x on VDD in track
XMO x sb2 VSS VSS sg13_lv_nmos w=1u l=0.13u ad={1u*0.29u} as={1u*0.29u} pd={2*(1u+0.29u)} ps={2*(1u+0.29u)}  $ hold: bg to VSS, firm against input steps
XC4N VSS x VSS VSS sg13_lv_nmos w=0.6u l=0.6u ad={0.6u*0.29u} as={0.6u*0.29u} pd={2*(0.6u+0.29u)} ps={2*(0.6u+0.29u)}  $ gate load: x within VDD at the sb2 edge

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
