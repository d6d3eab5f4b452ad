// sar_ctrl_cosim: sar_ctrl packed into vectors for ngspice's d_cosim (built by `ngspice vlnggen`).
//
// d_cosim connects its ports to the model's vectors in the order that Verilator declares them,
// each vector MSB first. Verilator declares its ports grouped by storage size (up to 8 bits,
// up to 16, up to 32, ...) and in source order within a group, and the vlnggen shim reads a
// bit as (1 << i) in an int, so a vector wider than 32 bits loses its upper bits (33..64) or
// does not compile (over 64). Hence one input vector and three output words, all three 17 to
// 32 bits wide (one size group, so they keep the order below). `make cosim` checks the order
// that Verilator generated. The word boundaries carry no meaning: read out_a, out_b, out_c
// as one 70-bit vector in the port order of spice/sar_ctrl_cosim.spice.
//
//   in_vec [2:0] = CLK RST_N CMP
//   out_a [26:0] = SMPT SMP CLKC SHP_UP0..7 SHP_MID0..7 SHP_DN0..7
//   out_b [23:0] = SHN_UP0..7 SHN_MID0..7 SHN_DN0..7
//   out_c [18:0] = MP_IN5 MP_IN6 MP_IN7 MP_MID8 MN_IN5 MN_IN6 MN_IN7 MN_MID8 D9..D0 DONE

`timescale 1ns / 1ps

module sar_ctrl_cosim (
    input  logic [2:0]  in_vec,
    output logic [26:0] out_a,
    output logic [23:0] out_b,
    output logic [18:0] out_c
);

  logic       smpt, smp, clkc, mp_mid, mn_mid, done;
  logic [7:0] shp_up, shp_mid, shp_dn, shn_up, shn_mid, shn_dn;
  logic [2:0] mp_in, mn_in;
  logic [9:0] d;

  sar_ctrl u_ctrl (
      .clk    (in_vec[2]),
      .rst_n  (in_vec[1]),
      .cmp    (in_vec[0]),
      .smpt   (smpt),
      .smp    (smp),
      .clkc   (clkc),
      .shp_up (shp_up),
      .shp_mid(shp_mid),
      .shp_dn (shp_dn),
      .shn_up (shn_up),
      .shn_mid(shn_mid),
      .shn_dn (shn_dn),
      .mp_in  (mp_in),
      .mp_mid (mp_mid),
      .mn_in  (mn_in),
      .mn_mid (mn_mid),
      .d      (d),
      .done   (done)
  );

  // index 0 first: the SPICE ports run SHP_UP0 .. SHP_UP7
  function automatic logic [7:0] first0(input logic [7:0] v);
    for (int i = 0; i < 8; i++) first0[7-i] = v[i];
  endfunction

  assign out_a = {smpt, smp, clkc, first0(shp_up), first0(shp_mid), first0(shp_dn)};
  assign out_b = {first0(shn_up), first0(shn_mid), first0(shn_dn)};
  assign out_c = {mp_in[0], mp_in[1], mp_in[2], mp_mid, mn_in[0], mn_in[1], mn_in[2], mn_mid,
                  d, done};

endmodule
