// sar_ctrl and the real-number front end converting a sine, a ramp or static inputs, codes to a file.

`timescale 1ns / 1ps

module model_sine;

  localparam real TCLK = 31.25;
  localparam real TCONV = 16 * TCLK;
  localparam real VCM = 0.45, FS = 0.9;     // differential full scale +-0.9 V
  localparam real STEP = 2.0;               // ns between input updates

  logic clk = 1'b0, rst_n = 1'b1;
  real  vip = VCM, vin = VCM;

  logic       cmp, smpt, smp, clkc, mp_mid, mn_mid, done;
  logic [7:0] shp_up, shp_mid, shp_dn, shn_up, shn_mid, shn_dn;
  logic [2:0] mp_in, mn_in;
  logic [9:0] d;

  always #(TCLK / 2) clk = ~clk;

  sar_ctrl dut (.*);
  sar_afe_model afe (.*);

  string codes_path;
  integer points, cycles, fd, kept, seen;
  real dbfs, amp, t0;
  bit ramp, steps;
  real vstep[$];
  real vnow;

  // INPUT
  // The ramp runs from 2 % below to 2 % above full scale over the kept conversions.
  function automatic real vd_at(input real t);
    real x;
    if (steps) return vnow;
    if (ramp) begin
      x = (t - t0) / (points * TCONV);
      return FS * 1.02 * (2.0 * x - 1.0);
    end
    return amp * $sin(6.283185307179586 * cycles * (t - t0) / (points * TCONV) + 0.1);
  endfunction

  // the input matters only while the bottoms track (and its history just before the sampling instant)
  always #(STEP) if (smpt !== 1'b0 || smp !== 1'b0) begin
    vip = VCM + vd_at($realtime) / 2.0;
    vin = VCM - vd_at($realtime) / 2.0;
  end

  // RECORD
  always @(posedge done) begin
    seen = seen + 1;
    if (steps && seen < vstep.size()) vnow = vstep[seen];
    if (seen > 1 && kept < points) begin
      $fdisplay(fd, "%0d", d);
      kept = kept + 1;
      if (kept == points) begin
        $fclose(fd);
        $display("codes = %0d", kept);
        $display("hazards = %0d", afe.hazards);
        $finish;
      end
    end
  end

  string inputs_path;

  // Static differential inputs in V, one a line. The first is for the discarded conversion, and each
  // is set at the DONE before its own conversion.
  task automatic read_inputs;
    integer f, n;
    real v;
    f = $fopen(inputs_path, "r");
    if (f == 0) $fatal(1, "model_sine: cannot open %s", inputs_path);
    while (!$feof(f)) begin
      n = $fscanf(f, "%f\n", v);
      if (n == 1) vstep.push_back(v);
      else if (!$feof(f)) $fatal(1, "model_sine: unparsed line in %s", inputs_path);
    end
    $fclose(f);
    vnow = vstep.size() > 0 ? vstep[0] : 0.0;
  endtask

  initial begin
    if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "model_sine: no +codes=FILE");
    ramp = $test$plusargs("ramp");
    steps = $value$plusargs("inputs=%s", inputs_path);
    if (steps) read_inputs;
    if (!ramp && !steps && !$value$plusargs("cycles=%d", cycles))
      $fatal(1, "model_sine: no +cycles=M, +ramp or +inputs=FILE");
    if (steps) points = vstep.size() - 1;
    else if (!$value$plusargs("points=%d", points)) points = 0;
    if (points < 1) $fatal(1, "model_sine: no +points=N");
    if (!$value$plusargs("dbfs=%f", dbfs)) dbfs = -1.0;
    amp = FS * $pow(10.0, dbfs / 20.0);
    fd = $fopen(codes_path, "w");
    if (fd == 0) $fatal(1, "model_sine: cannot write %s", codes_path);
    kept = 0;
    seen = 0;
    // the first kept conversion samples at the rise of its cycle 4, one conversion after the first DONE
    t0 = 0.0;
    #1 rst_n = 1'b0;
    #(3 * TCLK + 4) rst_n = 1'b1;
  end

endmodule
