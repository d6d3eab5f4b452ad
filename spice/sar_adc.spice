* sar_adc: hazeldcasar top level, sar_core with the conversion logic
* The benches include this file, and sar_ctrl runs in d_cosim through sar_ctrl_cosim.
* D1 = 1 means VIP > VIN. D9 is the MSB, the first decision. RST_N low holds track.
.include sar_core.spice
.include sar_ctrl_cosim.spice
.subckt sar_adc VIP VIN VREFP VREFN VCM CLK RST_N TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DONE VDD VSS
XCTL CLK RST_N CMP SMPT SMP CLKC
+ SHP_UP0 SHP_UP1 SHP_UP2 SHP_UP3 SHP_UP4 SHP_UP5 SHP_UP6 SHP_UP7 SHP_MID0 SHP_MID1 SHP_MID2 SHP_MID3 SHP_MID4 SHP_MID5 SHP_MID6 SHP_MID7 SHP_DN0 SHP_DN1 SHP_DN2 SHP_DN3 SHP_DN4 SHP_DN5 SHP_DN6 SHP_DN7
+ SHN_UP0 SHN_UP1 SHN_UP2 SHN_UP3 SHN_UP4 SHN_UP5 SHN_UP6 SHN_UP7 SHN_MID0 SHN_MID1 SHN_MID2 SHN_MID3 SHN_MID4 SHN_MID5 SHN_MID6 SHN_MID7 SHN_DN0 SHN_DN1 SHN_DN2 SHN_DN3 SHN_DN4 SHN_DN5 SHN_DN6 SHN_DN7
+ MP_IN5 MP_IN6 MP_IN7 MP_MID8 MN_IN5 MN_IN6 MN_IN7 MN_MID8
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DONE VDD VSS sar_ctrl_cosim
XCORE VIP VIN VREFP VREFN VCM SMPT SMP CLKC
+ SHP_UP0 SHP_UP1 SHP_UP2 SHP_UP3 SHP_UP4 SHP_UP5 SHP_UP6 SHP_UP7 SHP_MID0 SHP_MID1 SHP_MID2 SHP_MID3 SHP_MID4 SHP_MID5 SHP_MID6 SHP_MID7 SHP_DN0 SHP_DN1 SHP_DN2 SHP_DN3 SHP_DN4 SHP_DN5 SHP_DN6 SHP_DN7
+ SHN_UP0 SHN_UP1 SHN_UP2 SHN_UP3 SHN_UP4 SHN_UP5 SHN_UP6 SHN_UP7 SHN_MID0 SHN_MID1 SHN_MID2 SHN_MID3 SHN_MID4 SHN_MID5 SHN_MID6 SHN_MID7 SHN_DN0 SHN_DN1 SHN_DN2 SHN_DN3 SHN_DN4 SHN_DN5 SHN_DN6 SHN_DN7
+ MP_IN5 MP_IN6 MP_IN7 MP_MID8 MN_IN5 MN_IN6 MN_IN7 MN_MID8
+ CMP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS sar_core
.ends sar_adc
