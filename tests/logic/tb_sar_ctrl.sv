// Self-checking bench of sar_ctrl around the front end named by SAR_AFE.

// Every miss is one count in "failures". The bench prints its figures and finishes, and the runner
// judges them, so a bench that stops early leaves a figure line missing.

`timescale 1ns / 1ps

module tb_sar_ctrl;

  localparam real TCLK = 31.25;
  localparam real VCM = 0.45, LSB = 1.8 / 1024.0;

  logic clk = 1'b0, rst_n = 1'b1;
  real  vip = VCM, vin = VCM;

  logic       cmp, smpt, smp, clkc, mp_mid, mn_mid, done;
  logic [7:0] shp_up, shp_mid, shp_dn, shn_up, shn_mid, shn_dn;
  logic [2:0] mp_in, mn_in;
  logic [9:0] d;

  always #(TCLK / 2) clk = ~clk;

  sar_ctrl dut (.*);

  `SAR_AFE afe (.*);

  integer failures = 0, conversions = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= 20) $display("%t FAIL %s", $time, what);
  endtask

  // IDEAL CODE
  function automatic int ideal_code(input real vd);
    int c;
    c = $floor(vd / LSB) + 512;
    if (c < 0) c = 0;
    if (c > 1023) c = 1023;
    return c;
  endfunction

  // SWITCHING TABLE BY H/L SIDE
  // S/H state per cap (0 off, 1 VREFP, 2 VCM, 3 VREFN) and Main moved flags
  localparam int OFF = 0, UPS = 1, MIDS = 2, DNS = 3;
  int hs[8], ls[8];          // H side, L side
  int mh[4], ml[4];          // Main moved flags of P (mh) and N (ml)
  bit dk[1:10];

  function automatic int state_of(input logic u, m, n);
    if (u + m + n > 1) return -1;
    return u ? UPS : m ? MIDS : n ? DNS : OFF;
  endfunction

  task automatic table_reset_hold();
    for (int i = 0; i < 8; i++) begin hs[i] = MIDS; ls[i] = MIDS; end
    for (int j = 0; j < 4; j++) begin mh[j] = 0; ml[j] = 0; end
  endtask

  // apply decision k (1..10) with value v
  task automatic table_step(input int k, input bit v);
    bit fall_is_h;
    dk[k] = v;
    case (k)
      1: for (int i = 0; i < 4; i++) begin hs[i] = UPS; ls[i] = DNS; end
      2, 3, 4:
        if (v == dk[1]) begin hs[4 + k - 2] = UPS; ls[4 + k - 2] = DNS; end
        else begin hs[k - 2] = MIDS; ls[k - 2] = MIDS; end
      5: begin
        // the side that must fall is N when D5 = 1, and it is H when D5 differs from D1
        fall_is_h = (v != dk[1]);
        if (fall_is_h) hs[3] = MIDS;   // H: Ca4 VREFP -> VCM
        else ls[7] = DNS;              // L: C4 VCM -> VREFN
      end
      6: if (v) ml[0] = 1; else mh[0] = 1;             // falling side C5 -> VREFN
      7, 8: if (v) mh[k - 6] = 1; else ml[k - 6] = 1;  // rising side C6, C7 -> VREFP
      9: if (v) mh[3] = 1; else ml[3] = 1;             // rising side C8 -> VCM
      10: for (int i = 0; i < 8; i++) begin hs[i] = MIDS; ls[i] = MIDS; end  // every S/H bottom to VCM
      default: ;
    endcase
  endtask

  task automatic check_table(input int k);
    int sp, sn, ep, en;
    for (int i = 0; i < 8; i++) begin
      sp = state_of(shp_up[i], shp_mid[i], shp_dn[i]);
      sn = state_of(shn_up[i], shn_mid[i], shn_dn[i]);
      ep = dk[1] ? hs[i] : ls[i];
      en = dk[1] ? ls[i] : hs[i];
      if (sp != ep || sn != en)
        fail($sformatf("after D%0d S/H cap %0d: P %0d N %0d, table P %0d N %0d", k, i, sp, sn, ep, en));
    end
    if ({mp_in[0], mp_in[1], mp_in[2], mp_mid} !== {~mh[0][0], mh[1][0], mh[2][0], mh[3][0]} ||
        {mn_in[0], mn_in[1], mn_in[2], mn_mid} !== {~ml[0][0], ml[1][0], ml[2][0], ml[3][0]})
      fail($sformatf("after D%0d Main P %b%b%b%b N %b%b%b%b", k, mp_in[0], mp_in[1], mp_in[2],
                     mp_mid, mn_in[0], mn_in[1], mn_in[2], mn_mid));
  endtask

  // SCHEDULE MONITOR
  // cycle count aligned on the first SMPT fall after reset
  int  tcyc = -1;
  bit  smpt_was = 1'b1;
  int  clkc_pulses = 0;

  // at most one of up, mid, dn on each capacitor, and no driver while the sampler is on
  task automatic check_enables(input string where);
    for (int i = 0; i < 8; i++) begin
      if (shp_up[i] + shp_mid[i] + shp_dn[i] > 1 || shn_up[i] + shn_mid[i] + shn_dn[i] > 1)
        fail($sformatf("%s: S/H cap %0d has two enables on", where, i));
      if (smp !== 1'b0 && (shp_up[i] | shp_mid[i] | shp_dn[i] | shn_up[i] | shn_mid[i] | shn_dn[i]) !== 1'b0)
        fail($sformatf("%s: S/H cap %0d driven while the sampler is on", where, i));
    end
  endtask

  // the same at every change of an output, between the clock edges too
  always @(smp, shp_up, shp_mid, shp_dn, shn_up, shn_mid, shn_dn)
    if (rst_n === 1'b1 && tcyc >= 0) #0 check_enables("at a change");

  task automatic check_phase(input int c, input bit hi);
    bit e_smpt, e_smp, e_clkc, e_done, drv_may, preset;
    e_smpt  = (c <= 3) || (c == 15);
    e_smp   = (c <= 3);
    e_clkc  = hi && (c >= 5) && (c <= 14);
    e_done  = (c == 15);
    drv_may = (c >= 5 && c <= 14) || (c == 4 && !hi) || (c == 15 && hi);
    preset  = (c <= 9) || (c == 10 && hi) || (c == 15);
    check_enables($sformatf("cycle %0d%s", c, hi ? "H" : "L"));
    if (smpt !== e_smpt) fail($sformatf("cycle %0d%s: smpt %b", c, hi ? "H" : "L", smpt));
    if (smp !== e_smp)   fail($sformatf("cycle %0d%s: smp %b", c, hi ? "H" : "L", smp));
    if (clkc !== e_clkc) fail($sformatf("cycle %0d%s: clkc %b", c, hi ? "H" : "L", clkc));
    if (done !== e_done) fail($sformatf("cycle %0d%s: done %b", c, hi ? "H" : "L", done));
    if (!drv_may && ({shp_up, shp_mid, shp_dn, shn_up, shn_mid, shn_dn} !== 48'd0))
      fail($sformatf("cycle %0d%s: an S/H driver on", c, hi ? "H" : "L"));
    if (c == 4 && !hi && ({shp_mid, shn_mid} !== 16'hffff || {shp_up, shp_dn, shn_up, shn_dn} !== 32'd0))
      fail("hold: S/H bottoms not all on VCM");
    if (preset && ({mp_in, mp_mid, mn_in, mn_mid} !== {3'b001, 1'b0, 3'b001, 1'b0}))
      fail($sformatf("cycle %0d%s: Main bottoms not at presets", c, hi ? "H" : "L"));
  endtask

  always @(posedge clk) begin
    #3;
    if (!rst_n) tcyc = -1;
    else if (tcyc >= 0) tcyc = (tcyc + 1) % 16;
    else if (smpt_was && smpt === 1'b0) tcyc = 4;
    smpt_was = smpt;
    if (tcyc >= 0) check_phase(tcyc, 1'b1);
    if (tcyc == 0) clkc_pulses = 0;
  end

  always @(posedge clkc) if (tcyc >= 0) clkc_pulses++;

  // CMP as the logic registers it at the fall
  bit cmp_at_fall;
  always @(negedge clk) begin
    cmp_at_fall = cmp;
    #3;
    if (tcyc >= 0) begin
      check_phase(tcyc, 1'b0);
      if (tcyc == 4) table_reset_hold();
      if (tcyc >= 5 && tcyc <= 14) begin
        table_step(tcyc - 4, cmp_at_fall);
        check_table(tcyc - 4);
      end
      if (tcyc == 15 && clkc_pulses != 10) fail($sformatf("%0d CLKC pulses", clkc_pulses));
    end
  end

  // the code is D1..D10 as decided
  always @(posedge done) begin
    #1;
    if (tcyc == 15 && d !== {dk[1], dk[2], dk[3], dk[4], dk[5], dk[6], dk[7], dk[8], dk[9], dk[10]})
      fail($sformatf("code %b, decisions %b", d, {dk[1], dk[2], dk[3], dk[4], dk[5], dk[6], dk[7],
                                                   dk[8], dk[9], dk[10]}));
  end

  // CONVERSIONS
  real vd_sampled;
  always @(negedge smpt) vd_sampled = vip - vin;

  task automatic convert(input real vd);
    int want;
    vip = VCM + vd / 2.0;
    vin = VCM - vd / 2.0;
    @(posedge done);   // called in cycle 15: the next conversion samples vd and ends here
    #1;
    want = ideal_code(vd_sampled);
    conversions++;
    if (d !== want) fail($sformatf("Vd %.6f V: code %0d, ideal %0d", vd_sampled, d, want));
  endtask

  // input at the centre of code c
  function automatic real centre(input int c);
    return (c + 0.5 - 512) * LSB;
  endfunction

  int eight[8] = '{511, 1021, 2, 767, 255, 700, 256, 512};
  int seed = 20251224;
  real vd;

  initial begin
    #1 rst_n = 1'b0;                                   // asynchronous reset at power-up
    #(3 * TCLK + 4) rst_n = 1'b1;
    @(posedge done);                                   // first conversion after reset

    foreach (eight[i]) convert(centre(eight[i]));
    for (int c = 0; c < 1024; c++) convert(centre(c));
    convert(0.99);  convert(centre(512));              // over-range, then clean
    convert(-0.99); convert(centre(511));
    for (int n = 0; n < 200; n++) begin
      vd = ($urandom(seed) % 1000000) / 1000000.0 * 1.8 - 0.9;
      seed = seed + 1;
      if ($abs(vd / LSB - $floor(vd / LSB + 0.5)) > 1e-3) convert(vd);
    end

    if (tcyc < 0) fail("the schedule monitor never locked");
    report();
  end

  task automatic report();
    $display("conversions = %0d", conversions);
    $display("failures = %0d", failures);
    $finish;
  endtask

  // a conversion that never ends is a failure, not a hang
  initial begin
    #2_000_000;
    fail("watchdog: the bench did not finish in 2 ms of simulated time");
    report();
  end

endmodule
