* sar_core: the analog part of hazeldcasar
* Every control input is a logic level that enters its block through that block's own VDD buffer.
* S/H cap index 0..7 is Ca1 Ca2 Ca3 Ca4 C1 C2 C3 C4 (4 2 1 1 4 2 1 1 Cu).
* Main C5 C6 C7 take IN (1 puts VREFP) and C8 takes MID (1 puts VCM).
.subckt sar_core VIP VIN VREFP VREFN VCM SMPT SMP CLKC
+ SHP_UP0 SHP_UP1 SHP_UP2 SHP_UP3 SHP_UP4 SHP_UP5 SHP_UP6 SHP_UP7 SHP_MID0 SHP_MID1 SHP_MID2 SHP_MID3 SHP_MID4 SHP_MID5 SHP_MID6 SHP_MID7 SHP_DN0 SHP_DN1 SHP_DN2 SHP_DN3 SHP_DN4 SHP_DN5 SHP_DN6 SHP_DN7
+ SHN_UP0 SHN_UP1 SHN_UP2 SHN_UP3 SHN_UP4 SHN_UP5 SHN_UP6 SHN_UP7 SHN_MID0 SHN_MID1 SHN_MID2 SHN_MID3 SHN_MID4 SHN_MID5 SHN_MID6 SHN_MID7 SHN_DN0 SHN_DN1 SHN_DN2 SHN_DN3 SHN_DN4 SHN_DN5 SHN_DN6 SHN_DN7
+ MP_IN5 MP_IN6 MP_IN7 MP_MID8 MN_IN5 MN_IN6 MN_IN7 MN_MID8
+ CMP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS
* samplers (bottom-plate sampling on the S/H arrays)
XSMPP VIP BSHP0 BSHP1 BSHP2 BSHP3 BSHP4 BSHP5 BSHP6 BSHP7 SMP VDD VSS sar_sampler
XSMPN VIN BSHN0 BSHN1 BSHN2 BSHN3 BSHN4 BSHN5 BSHN6 BSHN7 SMP VDD VSS sar_sampler
* top-plate switches
XTSP TSHP VCM SMPT VDD VSS sar_topsw_sh
XTSN TSHN VCM SMPT VDD VSS sar_topsw_sh
XTMP TMP VCM SMPT VDD VSS sar_topsw_m
XTMN TMN VCM SMPT VDD VSS sar_topsw_m
* S/H bottom-plate drivers, one per capacitor, scaled with it (ncu = its units)
XDP0 BSHP0 SHP_UP0 SHP_MID0 SHP_DN0 VREFP VCM VREFN VDD VSS sar_shdrv ncu=4  $ Ca1
XDP1 BSHP1 SHP_UP1 SHP_MID1 SHP_DN1 VREFP VCM VREFN VDD VSS sar_shdrv ncu=2  $ Ca2
XDP2 BSHP2 SHP_UP2 SHP_MID2 SHP_DN2 VREFP VCM VREFN VDD VSS sar_shdrv ncu=1  $ Ca3
XDP3 BSHP3 SHP_UP3 SHP_MID3 SHP_DN3 VREFP VCM VREFN VDD VSS sar_shdrv ncu=1  $ Ca4
XDP4 BSHP4 SHP_UP4 SHP_MID4 SHP_DN4 VREFP VCM VREFN VDD VSS sar_shdrv ncu=4  $ C1
XDP5 BSHP5 SHP_UP5 SHP_MID5 SHP_DN5 VREFP VCM VREFN VDD VSS sar_shdrv ncu=2  $ C2
XDP6 BSHP6 SHP_UP6 SHP_MID6 SHP_DN6 VREFP VCM VREFN VDD VSS sar_shdrv ncu=1  $ C3
XDP7 BSHP7 SHP_UP7 SHP_MID7 SHP_DN7 VREFP VCM VREFN VDD VSS sar_shdrv ncu=1  $ C4
XDN0 BSHN0 SHN_UP0 SHN_MID0 SHN_DN0 VREFP VCM VREFN VDD VSS sar_shdrv ncu=4  $ Ca1
XDN1 BSHN1 SHN_UP1 SHN_MID1 SHN_DN1 VREFP VCM VREFN VDD VSS sar_shdrv ncu=2  $ Ca2
XDN2 BSHN2 SHN_UP2 SHN_MID2 SHN_DN2 VREFP VCM VREFN VDD VSS sar_shdrv ncu=1  $ Ca3
XDN3 BSHN3 SHN_UP3 SHN_MID3 SHN_DN3 VREFP VCM VREFN VDD VSS sar_shdrv ncu=1  $ Ca4
XDN4 BSHN4 SHN_UP4 SHN_MID4 SHN_DN4 VREFP VCM VREFN VDD VSS sar_shdrv ncu=4  $ C1
XDN5 BSHN5 SHN_UP5 SHN_MID5 SHN_DN5 VREFP VCM VREFN VDD VSS sar_shdrv ncu=2  $ C2
XDN6 BSHN6 SHN_UP6 SHN_MID6 SHN_DN6 VREFP VCM VREFN VDD VSS sar_shdrv ncu=1  $ C3
XDN7 BSHN7 SHN_UP7 SHN_MID7 SHN_DN7 VREFP VCM VREFN VDD VSS sar_shdrv ncu=1  $ C4
* Main bottom-plate drivers: C5 (MSB preset), C6, C7 set-and-down, C8 terminal to VCM
XMP5 BMP0 MP_IN5 VREFP VREFN VDD VSS sar_mdrv ncu=4
XMP6 BMP1 MP_IN6 VREFP VREFN VDD VSS sar_mdrv ncu=2
XMP7 BMP2 MP_IN7 VREFP VREFN VDD VSS sar_mdrv ncu=1
XMP8 BMP3 MP_MID8 VCM VREFN VDD VSS sar_mdrv8
XMN5 BMN0 MN_IN5 VREFP VREFN VDD VSS sar_mdrv ncu=4
XMN6 BMN1 MN_IN6 VREFP VREFN VDD VSS sar_mdrv ncu=2
XMN7 BMN2 MN_IN7 VREFP VREFN VDD VSS sar_mdrv ncu=1
XMN8 BMN3 MN_MID8 VCM VREFN VDD VSS sar_mdrv8
* the unit-capacitor array
XCDAC TSHP TSHN TMP TMN BSHP0 BSHP1 BSHP2 BSHP3 BSHP4 BSHP5 BSHP6 BSHP7 BSHN0 BSHN1 BSHN2 BSHN3 BSHN4 BSHN5 BSHN6 BSHN7
+ BMP0 BMP1 BMP2 BMP3 BMN0 BMN1 BMN2 BMN3 VSS sar_cdac
* comparator: OUTP = CMP = 1 when the P plates are lower (D = 1); TRIMH low until a loop drives it
XCMP TSHP TSHN TMP TMN CLKC SMPT CMP CMPN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VSS VCM VREFN VDD VSS sar_comp
.ends sar_core
