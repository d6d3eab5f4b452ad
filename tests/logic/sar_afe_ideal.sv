// Ideal arrays and comparator around sar_ctrl for the logic benches, simulation only.

// Per side the S/H array is Ca1..Ca4 C1..C4 = 4 2 1 1 4 2 1 1 Cu (16 Cu) and the Main array is
// C5..C8 = 4 2 1 1 Cu plus CC 248 Cu on VSS (256 Cu). With no parasitics (a_SH = a_M = 1, k = 1)
//   T = VCM + sum_i w_i (Vb_i - Vb_i at the sampling instant) / C_total
// A bottom with neither sampler nor driver floats and keeps its voltage. The top plates sit on VCM
// while SMPT = 1, so the charge reference follows the bottoms until SMPT falls.
// The comparator decides T_DECIDE after CLKC rises, D = 1 when (TSHP + TMP) < (TSHN + TMN), and its
// SR latch holds CMP until the next decision.
// Hazards count two drivers of one cap on at once and a driver on while the sampler is on, for levels
// known to be 1. Unknown levels before reset are counted by the reset test.

`timescale 1ns / 1ps

module sar_afe_ideal #(
    parameter real VREFP    = 0.9,
    parameter real VCM      = 0.45,
    parameter real VREFN    = 0.0,
    parameter real T_DECIDE = 2.0
) (
    input  real        vip,
    input  real        vin,
    input  logic       smpt,
    input  logic       smp,
    input  logic       clkc,
    input  logic [7:0] shp_up,
    input  logic [7:0] shp_mid,
    input  logic [7:0] shp_dn,
    input  logic [7:0] shn_up,
    input  logic [7:0] shn_mid,
    input  logic [7:0] shn_dn,
    input  logic [2:0] mp_in,
    input  logic       mp_mid,
    input  logic [2:0] mn_in,
    input  logic       mn_mid,
    output logic       cmp
);

  localparam real CSH = 16.0, CM = 256.0;
  real w_sh[8];
  real w_m[4];

  real vbp[8], vbn[8], vsp[8], vsn[8];      // S/H bottoms now and at the sampling instant
  real vmp[4], vmn[4], vmsp[4], vmsn[4];    // Main bottoms now and at the sampling instant
  integer hazards;

  initial begin
    w_sh[0] = 4.0; w_sh[1] = 2.0; w_sh[2] = 1.0; w_sh[3] = 1.0;   // Ca1..Ca4
    w_sh[4] = 4.0; w_sh[5] = 2.0; w_sh[6] = 1.0; w_sh[7] = 1.0;   // C1..C4
    w_m[0]  = 4.0; w_m[1]  = 2.0; w_m[2]  = 1.0; w_m[3]  = 1.0;   // C5..C8
    for (int i = 0; i < 8; i++) begin
      vbp[i] = VCM; vbn[i] = VCM; vsp[i] = VCM; vsn[i] = VCM;
    end
    for (int j = 0; j < 4; j++) begin
      vmp[j] = VREFN; vmn[j] = VREFN; vmsp[j] = VREFN; vmsn[j] = VREFN;
    end
    hazards = 0;
    cmp = 1'b0;
  end

  function automatic real bottom(input logic s, up, mid, dn, input real vinput, vold);
    if (s === 1'b1)        return vinput;
    else if (up === 1'b1)  return VREFP;
    else if (mid === 1'b1) return VCM;
    else if (dn === 1'b1)  return VREFN;
    else                   return vold;          // floating: keeps its charge
  endfunction

  always @(vip, vin, smpt, smp, shp_up, shp_mid, shp_dn, shn_up, shn_mid, shn_dn,
           mp_in, mp_mid, mn_in, mn_mid) begin
    for (int i = 0; i < 8; i++) begin
      if ((shp_up[i] + shp_mid[i] + shp_dn[i] > 1) || (shn_up[i] + shn_mid[i] + shn_dn[i] > 1)) begin
        hazards = hazards + 1;
        $display("%t HAZARD: two drivers on S/H cap %0d", $time, i);
      end
      if (smp === 1'b1 && (shp_up[i] | shp_mid[i] | shp_dn[i] | shn_up[i] | shn_mid[i] | shn_dn[i])
          === 1'b1) begin
        hazards = hazards + 1;
        $display("%t HAZARD: S/H driver %0d on while the sampler is on", $time, i);
      end
      vbp[i] = bottom(smp, shp_up[i], shp_mid[i], shp_dn[i], vip, vbp[i]);
      vbn[i] = bottom(smp, shn_up[i], shn_mid[i], shn_dn[i], vin, vbn[i]);
    end
    for (int j = 0; j < 3; j++) begin
      vmp[j] = mp_in[j] ? VREFP : VREFN;
      vmn[j] = mn_in[j] ? VREFP : VREFN;
    end
    vmp[3] = mp_mid ? VCM : VREFN;
    vmn[3] = mn_mid ? VCM : VREFN;
    if (smpt !== 1'b0) begin                     // top plates on VCM: reference follows
      for (int i = 0; i < 8; i++) begin vsp[i] = vbp[i]; vsn[i] = vbn[i]; end
      for (int j = 0; j < 4; j++) begin vmsp[j] = vmp[j]; vmsn[j] = vmn[j]; end
    end
  end

  real tshp, tshn, tmp, tmn;
  always @(posedge clkc) begin
    #(T_DECIDE);
    tshp = VCM; tshn = VCM; tmp = VCM; tmn = VCM;
    for (int i = 0; i < 8; i++) begin
      tshp += w_sh[i] * (vbp[i] - vsp[i]) / CSH;
      tshn += w_sh[i] * (vbn[i] - vsn[i]) / CSH;
    end
    for (int j = 0; j < 4; j++) begin
      tmp += w_m[j] * (vmp[j] - vmsp[j]) / CM;
      tmn += w_m[j] * (vmn[j] - vmsn[j]) / CM;
    end
    cmp = (tshp + tmp) < (tshn + tmn);
  end

endmodule
