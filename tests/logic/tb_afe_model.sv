// The real-number front end with an ideal parameter file against sar_afe_ideal, code by code.

`timescale 1ns / 1ps

module tb_afe_model;

  localparam real TCLK = 31.25;
  localparam real VCM = 0.45, LSB = 1.8 / 1024.0;

  logic clk = 1'b0, rst_n = 1'b1;
  real  vip = VCM, vin = VCM;

  logic       cmp_i, cmp_m, smpt_i, smpt_m, smp_i, smp_m, clkc_i, clkc_m;
  logic       mp_mid_i, mp_mid_m, mn_mid_i, mn_mid_m, done_i, done_m;
  logic [7:0] shp_up_i, shp_mid_i, shp_dn_i, shn_up_i, shn_mid_i, shn_dn_i;
  logic [7:0] shp_up_m, shp_mid_m, shp_dn_m, shn_up_m, shn_mid_m, shn_dn_m;
  logic [2:0] mp_in_i, mn_in_i, mp_in_m, mn_in_m;
  logic [9:0] d_i, d_m;

  always #(TCLK / 2) clk = ~clk;

  sar_ctrl ctrl_i (.clk, .rst_n, .cmp(cmp_i), .smpt(smpt_i), .smp(smp_i), .clkc(clkc_i),
                   .shp_up(shp_up_i), .shp_mid(shp_mid_i), .shp_dn(shp_dn_i),
                   .shn_up(shn_up_i), .shn_mid(shn_mid_i), .shn_dn(shn_dn_i),
                   .mp_in(mp_in_i), .mp_mid(mp_mid_i), .mn_in(mn_in_i), .mn_mid(mn_mid_i),
                   .d(d_i), .done(done_i));
  sar_afe_ideal afe_i (.vip, .vin, .smpt(smpt_i), .smp(smp_i), .clkc(clkc_i),
                       .shp_up(shp_up_i), .shp_mid(shp_mid_i), .shp_dn(shp_dn_i),
                       .shn_up(shn_up_i), .shn_mid(shn_mid_i), .shn_dn(shn_dn_i),
                       .mp_in(mp_in_i), .mp_mid(mp_mid_i), .mn_in(mn_in_i), .mn_mid(mn_mid_i),
                       .cmp(cmp_i));

  sar_ctrl ctrl_m (.clk, .rst_n, .cmp(cmp_m), .smpt(smpt_m), .smp(smp_m), .clkc(clkc_m),
                   .shp_up(shp_up_m), .shp_mid(shp_mid_m), .shp_dn(shp_dn_m),
                   .shn_up(shn_up_m), .shn_mid(shn_mid_m), .shn_dn(shn_dn_m),
                   .mp_in(mp_in_m), .mp_mid(mp_mid_m), .mn_in(mn_in_m), .mn_mid(mn_mid_m),
                   .d(d_m), .done(done_m));
  sar_afe_model afe_m (.vip, .vin, .smpt(smpt_m), .smp(smp_m), .clkc(clkc_m),
                       .shp_up(shp_up_m), .shp_mid(shp_mid_m), .shp_dn(shp_dn_m),
                       .shn_up(shn_up_m), .shn_mid(shn_mid_m), .shn_dn(shn_dn_m),
                       .mp_in(mp_in_m), .mp_mid(mp_mid_m), .mn_in(mn_in_m), .mn_mid(mn_mid_m),
                       .cmp(cmp_m));

  integer failures = 0, conversions = 0;

  task automatic convert(input real vd);
    vip = VCM + vd / 2.0;
    vin = VCM - vd / 2.0;
    @(posedge done_i);
    #1;
    conversions++;
    if (d_m !== d_i) begin
      failures++;
      if (failures <= 20) $display("%t FAIL Vd %.9f V: model %0d, ideal %0d", $time, vd, d_m, d_i);
    end
  endtask

  int seed = 20251225;
  real vd;

  initial begin
    #1 rst_n = 1'b0;
    #(3 * TCLK + 4) rst_n = 1'b1;
    @(posedge done_i);

    // code centres, both sides of every code edge, over range
    for (int c = 0; c < 1024; c++) convert((c + 0.5 - 512) * LSB);
    for (int c = 1; c < 1024; c++) begin
      convert((c - 512) * LSB - 1e-9);
      convert((c - 512) * LSB + 1e-9);
    end
    convert(0.99); convert(-0.99);
    for (int n = 0; n < 500; n++) begin
      vd = ($urandom(seed) % 1000000) / 1000000.0 * 1.8 - 0.9;
      seed = seed + 1;
      convert(vd);
    end

    if (afe_m.hazards != 0) begin failures++; $display("FAIL %0d hazards", afe_m.hazards); end
    $display("conversions = %0d", conversions);
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "tb_afe_model: %0d failures", failures);
    $finish;
  end

endmodule
