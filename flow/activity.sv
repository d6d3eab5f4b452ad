// activity: the routed sar_ctrl netlist converting the eight static inputs, for the power figure.

`timescale 1ns / 1ps

module activity;

  localparam real TCLK = 31.25;
  localparam real VCM = 0.45, LSB = 1.8 / 1024.0;
  localparam int  N = 8;
  int codes[N] = '{511, 1021, 2, 767, 255, 700, 256, 512};

  logic clk = 1'b0, rst_n = 1'b0;
  real  vip = VCM, vin = VCM;

  logic       cmp, smpt, smp, clkc, mp_mid, mn_mid, done;
  logic [7:0] shp_up, shp_mid, shp_dn, shn_up, shn_mid, shn_dn;
  logic [2:0] mp_in, mn_in;
  logic [9:0] d;

  always #(TCLK / 2) clk = ~clk;

  sar_ctrl dut (.*);

  sar_afe_ideal afe (.*);

  // Each input is held from one DONE to the next, so the conversion after it samples it.
  // The first conversion after the reset is discarded. A wrong code stops the run.
  initial begin
    #(3.3 * TCLK) rst_n = 1'b1;
    @(posedge done);
    $dumpfile("sar_ctrl.vcd");
    $dumpvars(0, activity.dut);
    for (int k = 0; k < N; k++) begin
      vip = VCM + (codes[k] + 0.5 - 512) * LSB / 2;
      vin = VCM - (codes[k] + 0.5 - 512) * LSB / 2;
      @(posedge done);
      #1 $display("conversion %0d code %0d", k, d);
      if (d !== 10'(codes[k])) $fatal(1, "code %0d, expected %0d", d, codes[k]);
    end
    $dumpflush;
    $finish;
  end

endmodule
