// Reset test of sar_ctrl around the front end named by SAR_AFE.

// Every output bit is read after each CLK edge from step 1 on. An unknown bit (x or z) is one count in
// "x_outputs" and other misses count in "failures". The bench prints both and finishes.

`timescale 1ns / 1ps

module tb_sar_ctrl_reset;

  localparam real TCLK = 31.25;
  localparam real VCM = 0.45, LSB = 1.8 / 1024.0;

  logic clk = 1'b0, rst_n = 1'b1, run = 1'b0;
  real  vip = VCM, vin = VCM;

  logic       cmp, smpt, smp, clkc, mp_mid, mn_mid, done;
  logic [7:0] shp_up, shp_mid, shp_dn, shn_up, shn_mid, shn_dn;
  logic [2:0] mp_in, mn_in;
  logic [9:0] d;

  always #(TCLK / 2) if (run) clk = ~clk;

  sar_ctrl dut (.*);

  `SAR_AFE afe (.*);

  integer failures = 0, x_outputs = 0;
  bit     armed = 1'b0;   // reset has been asserted once: from here every output must be known

  task automatic fail(input string what);
    failures++;
    if (failures <= 20) $display("%t FAIL %s", $time, what);
  endtask

  function automatic logic [69:0] outs();
    return {smpt, smp, clkc, shp_up, shp_mid, shp_dn, shn_up, shn_mid, shn_dn,
            mp_in, mp_mid, mn_in, mn_mid, d, done};
  endfunction

  task automatic count_unknown(input string where);
    logic [69:0] v;
    int n;
    v = outs();
    n = 0;
    for (int i = 0; i < 70; i++) if (v[i] === 1'bx || v[i] === 1'bz) n++;
    if (n != 0) $display("%t %0d unknown output bits (%s)", $time, n, where);
    x_outputs += n;
  endtask

  // track state: SMPT = SMP = 1, CLKC = 0, S/H drivers off, Main presets, D = 0, DONE = 0
  task automatic check_track(input string where);
    logic [69:0] want;
    want = {1'b1, 1'b1, 1'b0, 48'd0, 3'b001, 1'b0, 3'b001, 1'b0, 10'd0, 1'b0};
    count_unknown(where);
    if (outs() !== want) fail($sformatf("%s: not the track state: %b", where, outs()));
  endtask

  // at most one of up, mid, dn on each capacitor, and no driver while the sampler is on
  task automatic check_enables(input string where);
    for (int i = 0; i < 8; i++) begin
      if (shp_up[i] + shp_mid[i] + shp_dn[i] > 1 || shn_up[i] + shn_mid[i] + shn_dn[i] > 1)
        fail($sformatf("%s: S/H cap %0d has two enables on", where, i));
      if (smp !== 1'b0 && (shp_up[i] | shp_mid[i] | shp_dn[i] | shn_up[i] | shn_mid[i] | shn_dn[i]) !== 1'b0)
        fail($sformatf("%s: S/H cap %0d driven while the sampler is on", where, i));
    end
  endtask

  always @(posedge clk or negedge clk) begin
    #3;
    if (armed) begin
      count_unknown(clk ? "after a rise" : "after a fall");
      check_enables(clk ? "after a rise" : "after a fall");
    end
  end

  always @(smp, shp_up, shp_mid, shp_dn, shn_up, shn_mid, shn_dn)
    if (armed) #0 check_enables("at a change");

  function automatic int ideal_code(input real vd);
    int c;
    c = $floor(vd / LSB) + 512;
    return (c < 0) ? 0 : (c > 1023) ? 1023 : c;
  endfunction

  task automatic set_code_centre(input int c);
    real vd;
    vd = (c + 0.5 - 512) * LSB;
    vip = VCM + vd / 2.0;
    vin = VCM - vd / 2.0;
  endtask

  int rises;

  initial begin
    set_code_centre(700);
    // 1. power-up reset, no clock
    #2 rst_n = 1'b0;
    armed = 1'b1;
    #1 check_track("reset asserted, no clock");

    // 2. clock running in reset
    run = 1'b1;
    repeat (4) begin
      @(posedge clk) #3 check_track("in reset, after a rise");
      @(negedge clk) #3 check_track("in reset, after a fall");
    end

    // 3. release between edges, SMPT falls at the 6th rise (two release flops, then cycles 0 to 3)
    @(posedge clk) #7 rst_n = 1'b1;
    rises = 0;
    while (smpt === 1'b1 && rises < 40) begin
      @(posedge clk) rises++;
      #1;
    end
    if (rises != 6) fail($sformatf("SMPT fell at rise %0d after the release, not 6", rises));
    @(posedge done) #1;
    if (d !== 10'd700) fail($sformatf("first conversion after reset: code %0d, ideal 700", d));

    // 4. reset at cycle 9: SMPT fell at the rise of 4, five rises later is the rise of 9
    set_code_centre(255);
    @(negedge smpt);
    repeat (5) @(posedge clk);
    #5;
    if (clkc !== 1'b1) fail("cycle 9: CLKC not high before the reset");
    rst_n = 1'b0;
    #1 check_track("reset at cycle 9");
    repeat (3) begin
      @(posedge clk) #3 check_track("reset from cycle 9, after a rise");
      @(negedge clk) #3 check_track("reset from cycle 9, after a fall");
    end

    // 5. release again on a falling edge, two conversions after it
    @(negedge clk) rst_n = 1'b1;
    @(posedge done) #1;
    if (d !== 10'd255) fail($sformatf("first conversion after the cycle-9 reset: code %0d, ideal 255", d));
    set_code_centre(2);
    @(posedge done) #1;
    if (d !== 10'd2) fail($sformatf("second conversion after the cycle-9 reset: code %0d, ideal 2", d));
    @(posedge clk) #3;

    report();
  end

  task automatic report();
    $display("x_outputs = %0d", x_outputs);
    $display("failures = %0d", failures);
    $finish;
  endtask

  // a wait that never ends is a failure, not a hang
  initial begin
    #20_000;
    fail("watchdog: the test did not finish in 20 us of simulated time");
    report();
  end

endmodule
