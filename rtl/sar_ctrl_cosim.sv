// sar_ctrl packed into vectors for ngspice's d_cosim.

// d_cosim connects its ports to the model's vectors in the order that Verilator declares them, each
// MSB first. Verilator groups ports by storage size (up to 8, 16, 32 bits) in source order within a
// group, and the vlnggen shim reads a bit as (1 << i) in an int, so a vector over 32 bits loses its
// upper bits or does not compile. The outputs are therefore three words of 17 to 32 bits, one size
// group, and `make cosim` checks the order that Verilator generated. The word boundaries carry no
// meaning. Read out_a, out_b, out_c as one 70-bit vector in the port order of spice/sar_ctrl_cosim.spice.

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
