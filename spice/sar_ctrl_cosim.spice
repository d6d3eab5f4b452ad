* sar_ctrl_cosim: the conversion logic of rtl/sar_ctrl.sv in d_cosim, with its bridges
* The library is built by `make cosim` into build/cosim/.
* The input thresholds are set to 0.4 and 0.6 VDD and the delays to 10 ps, because the defaults
* (1.0 and 2.0 V, 1 ns) sit above a 1.2 V logic high.
* An unknown output is driven as 0, never as a mid level that would turn UP and DN drivers half on.
* The analog blocks buffer these outputs with transistors on VDD.
* The bridges are referred to node 0, the ground of the benches. VDD and VSS are ports only so that the
* block drops in beside the analog blocks, and the bridges draw no current from them.
* The d_cosim vectors of rtl/sar_ctrl_cosim.sv follow the port order below, MSB first.
* D9 is D1, the MSB.

.subckt sar_ctrl_cosim CLK RST_N CMP SMPT SMP CLKC
+ SHP_UP0 SHP_UP1 SHP_UP2 SHP_UP3 SHP_UP4 SHP_UP5 SHP_UP6 SHP_UP7
+ SHP_MID0 SHP_MID1 SHP_MID2 SHP_MID3 SHP_MID4 SHP_MID5 SHP_MID6 SHP_MID7
+ SHP_DN0 SHP_DN1 SHP_DN2 SHP_DN3 SHP_DN4 SHP_DN5 SHP_DN6 SHP_DN7
+ SHN_UP0 SHN_UP1 SHN_UP2 SHN_UP3 SHN_UP4 SHN_UP5 SHN_UP6 SHN_UP7
+ SHN_MID0 SHN_MID1 SHN_MID2 SHN_MID3 SHN_MID4 SHN_MID5 SHN_MID6 SHN_MID7
+ SHN_DN0 SHN_DN1 SHN_DN2 SHN_DN3 SHN_DN4 SHN_DN5 SHN_DN6 SHN_DN7
+ MP_IN5 MP_IN6 MP_IN7 MP_MID8 MN_IN5 MN_IN6 MN_IN7 MN_MID8
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DONE VDD VSS

ain [CLK RST_N CMP] [clk_d rst_n_d cmp_d] ctrl_in
.model ctrl_in adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p

alogic [clk_d rst_n_d cmp_d]
+ [smpt_d smp_d clkc_d
+ shp_up0_d shp_up1_d shp_up2_d shp_up3_d shp_up4_d shp_up5_d shp_up6_d shp_up7_d
+ shp_mid0_d shp_mid1_d shp_mid2_d shp_mid3_d shp_mid4_d shp_mid5_d shp_mid6_d shp_mid7_d
+ shp_dn0_d shp_dn1_d shp_dn2_d shp_dn3_d shp_dn4_d shp_dn5_d shp_dn6_d shp_dn7_d
+ shn_up0_d shn_up1_d shn_up2_d shn_up3_d shn_up4_d shn_up5_d shn_up6_d shn_up7_d
+ shn_mid0_d shn_mid1_d shn_mid2_d shn_mid3_d shn_mid4_d shn_mid5_d shn_mid6_d shn_mid7_d
+ shn_dn0_d shn_dn1_d shn_dn2_d shn_dn3_d shn_dn4_d shn_dn5_d shn_dn6_d shn_dn7_d
+ mp_in5_d mp_in6_d mp_in7_d mp_mid8_d mn_in5_d mn_in6_d mn_in7_d mn_mid8_d
+ d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d done_d]
+ ctrl_logic
.model ctrl_logic d_cosim simulation="$ROOT/build/cosim/sar_ctrl_cosim.so"

aout [smpt_d smp_d clkc_d
+ shp_up0_d shp_up1_d shp_up2_d shp_up3_d shp_up4_d shp_up5_d shp_up6_d shp_up7_d
+ shp_mid0_d shp_mid1_d shp_mid2_d shp_mid3_d shp_mid4_d shp_mid5_d shp_mid6_d shp_mid7_d
+ shp_dn0_d shp_dn1_d shp_dn2_d shp_dn3_d shp_dn4_d shp_dn5_d shp_dn6_d shp_dn7_d
+ shn_up0_d shn_up1_d shn_up2_d shn_up3_d shn_up4_d shn_up5_d shn_up6_d shn_up7_d
+ shn_mid0_d shn_mid1_d shn_mid2_d shn_mid3_d shn_mid4_d shn_mid5_d shn_mid6_d shn_mid7_d
+ shn_dn0_d shn_dn1_d shn_dn2_d shn_dn3_d shn_dn4_d shn_dn5_d shn_dn6_d shn_dn7_d
+ mp_in5_d mp_in6_d mp_in7_d mp_mid8_d mn_in5_d mn_in6_d mn_in7_d mn_mid8_d
+ d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d done_d]
+ [SMPT SMP CLKC
+ SHP_UP0 SHP_UP1 SHP_UP2 SHP_UP3 SHP_UP4 SHP_UP5 SHP_UP6 SHP_UP7
+ SHP_MID0 SHP_MID1 SHP_MID2 SHP_MID3 SHP_MID4 SHP_MID5 SHP_MID6 SHP_MID7
+ SHP_DN0 SHP_DN1 SHP_DN2 SHP_DN3 SHP_DN4 SHP_DN5 SHP_DN6 SHP_DN7
+ SHN_UP0 SHN_UP1 SHN_UP2 SHN_UP3 SHN_UP4 SHN_UP5 SHN_UP6 SHN_UP7
+ SHN_MID0 SHN_MID1 SHN_MID2 SHN_MID3 SHN_MID4 SHN_MID5 SHN_MID6 SHN_MID7
+ SHN_DN0 SHN_DN1 SHN_DN2 SHN_DN3 SHN_DN4 SHN_DN5 SHN_DN6 SHN_DN7
+ MP_IN5 MP_IN6 MP_IN7 MP_MID8 MN_IN5 MN_IN6 MN_IN7 MN_MID8
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DONE]
+ ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=50p t_fall=50p

.ends sar_ctrl_cosim
