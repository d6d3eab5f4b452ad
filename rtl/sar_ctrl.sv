// sar_ctrl: conversion logic of hazeldcasar, a 10-bit 2 MS/s fully differential
// dual-capacitive-array SAR ADC (S/H array 4 2 1 1 | 4 2 1 1 Cu, Main array 4 2 1 1 + 248 Cu).
// Switching after "Hybrid switching for dual-capacitive-array SAR ADCs" (Analog Integrated
// Circuits and Signal Processing, 2021), Section 3, with the sign of this design:
// D = 1 means VIP > VIN, the code is D1..D10 MSB first (d[9] = D1).
//
// Timing: CLK 32 MHz, 16 cycles a conversion, back to back. Cycle n spans CLK rise n to rise n+1.
//   cycles 0-3   track: SMPT = 1, SMP = 1, S/H drivers off, Main bottoms at their presets
//   rise of 4    SMPT falls (sampling instant) and SMP falls (sar_sampler opens its TGs ~2 ns later)
//   fall of 4    every S/H bottom to VCM, half a cycle after the samplers let go
//   cycles 5-14  CLKC = CLK: the comparator decides while CLK is high; at the fall of cycle 4+k
//                CMP is registered as Dk and the move of Dk is applied
//   fall of 14   D10 registered; every S/H bottom back to VCM
//   rise of 15   D[9:0] and DONE (one cycle); SMPT = 1, Main bottoms back to presets
//   fall of 15   S/H drivers off
//   rise of 0    SMP = 1: track again
// The S/H bottoms return to VCM before the top switches close and stay driven until the top plates
// are on VCM; the samplers reconnect only after every S/H driver is off. A bottom that jumped from
// VREFP or VREFN straight to the next input would throw a top plate past a rail through the slow,
// low-leakage top switch.
// rst_n: asserted asynchronously, released through two flops on the CLK rise; in reset the
// logic is in the track state with the counter at 0, D = 0, DONE = 0. The first conversion
// after the release starts at cycle 0.
//
// Each S/H bottom plate holds one state (TRACK, VREFP, VCM, VREFN) in a register and its
// driver controls up/mid/dn are decoded from it, so no code can enable two references at once.
// Each Main cap holds one flag, "moved from its preset". Every register's reset value is 0
// and the all-zero state is the track state (a two-state simulator that starts at 0 starts
// in track).

`timescale 1ns / 1ps

module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,       // 1: VIP > VIN (comparator SR latch output)
    output logic       smpt,      // 1: top plates on VCM
    output logic       smp,       // 1: bottom-plate samplers on
    output logic       clkc,      // comparator clock, CLK gated to cycles 5..14
    output logic [7:0] shp_up,    // S/H bottom plates, P side, index 0..7 = Ca1..Ca4 C1..C4
    output logic [7:0] shp_mid,
    output logic [7:0] shp_dn,
    output logic [7:0] shn_up,    // S/H bottom plates, N side
    output logic [7:0] shn_mid,
    output logic [7:0] shn_dn,
    output logic [2:0] mp_in,     // Main P [0] C5, [1] C6, [2] C7: 1 = VREFP, 0 = VREFN
    output logic       mp_mid,    // Main P C8: 1 = VCM, 0 = VREFN
    output logic [2:0] mn_in,     // Main N, as mp_in
    output logic       mn_mid,
    output logic [9:0] d,         // code, d[9] = D1
    output logic       done       // 1 during cycle 15
);

  // S/H bottom-plate states
  localparam logic [1:0] TRACK = 2'd0;  // all drivers off, sampler owns the plate
  localparam logic [1:0] UP    = 2'd1;  // VREFP
  localparam logic [1:0] MID   = 2'd2;  // VCM
  localparam logic [1:0] DN    = 2'd3;  // VREFN

  // S/H cap index on each side
  localparam logic [2:0] CA1 = 3'd0, CA4 = 3'd3;  // MaSB Ca1..Ca4: 4 2 1 1 Cu
  localparam logic [2:0] C1 = 3'd4, C4 = 3'd7;     // MiSB C1..C4:   4 2 1 1 Cu
  // Main cap index (moved flags)
  localparam logic [1:0] C5 = 2'd0, C6 = 2'd1, C7 = 2'd2, C8 = 2'd3;

  // ---- reset: asynchronous assert, synchronous release -----------------------------------
  logic [1:0] rst_sync;
  logic       rst_core_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};

  assign rst_core_n = rst_sync[1];

  // fall-edge state: comparator clock enable, decisions, bottom plates
  logic            clkc_en_q; // 1 from the fall of 4 to the fall of 14 (changes only with CLK low)
  logic [9:0]      dec_q;     // D1..D10 as registered, dec_q[9] = D1
  logic [7:0][1:0] shp_st, shn_st;
  logic [3:0]      mvp, mvn;  // Main cap moved from its preset (C5 VREFP, C6 C7 C8 VREFN)

  // ---- cycle counter and rise-edge registers ------------------------------------------------
  logic [3:0] cyc;        // cycle number, advances at the CLK rise
  logic       sampled_q;  // 1 in cycles 4..14: top plates released at the rise of cycle 4
  logic       hold_q;     // 1 in cycles 5..15: samplers kept off until the rise of cycle 0
  logic       eoc_q;      // 1 in cycle 15: DONE, Main presets
  logic [9:0] d_q;

  always_ff @(posedge clk or negedge rst_core_n)
    if (!rst_core_n) begin
      cyc       <= 4'd0;
      sampled_q <= 1'b0;
      hold_q    <= 1'b0;
      eoc_q     <= 1'b0;
      d_q       <= 10'd0;
    end else begin
      cyc       <= cyc + 4'd1;                    // 15 wraps to 0
      sampled_q <= (cyc >= 4'd3) && (cyc <= 4'd13);
      hold_q    <= (cyc >= 4'd4) && (cyc <= 4'd14);
      eoc_q     <= (cyc == 4'd14);
      if (cyc == 4'd14) d_q <= dec_q;             // D10 was registered at the fall of 14
    end

  // ---- fall-edge registers: comparator clock enable, decisions, moves -------------
  logic       h_p;   // the side that D1 raised is P
  logic [2:0] k_sh;  // D2..D4 -> 0..2: the pair Ca(k-1) / C(k-1)
  logic [1:0] k_m;   // D7, D8 -> 0, 1: C6, C7
  assign h_p  = dec_q[9];
  assign k_sh = 3'(cyc - 4'd6);
  assign k_m  = 2'(cyc - 4'd11);

  always_ff @(negedge clk or negedge rst_core_n)
    if (!rst_core_n) begin
      clkc_en_q <= 1'b0;
      dec_q     <= 10'd0;
      shp_st    <= {8{TRACK}};
      shn_st    <= {8{TRACK}};
      mvp       <= 4'd0;
      mvn       <= 4'd0;
    end else begin
      clkc_en_q <= (cyc >= 4'd4) && (cyc <= 4'd13);
      if ((cyc >= 4'd5) && (cyc <= 4'd14)) dec_q[4'd14 - cyc] <= cmp;

      case (cyc)
        4'd4: begin                                   // hold: every S/H bottom to VCM
          shp_st <= {8{MID}};
          shn_st <= {8{MID}};
        end
        4'd5: begin                                   // D1: MaSB Ca1..Ca4, H up, L down
          shp_st[CA4:CA1] <= {4{cmp ? UP : DN}};
          shn_st[CA4:CA1] <= {4{cmp ? DN : UP}};
        end
        4'd6, 4'd7, 4'd8: begin                       // D2..D4
          if (cmp == h_p) begin                       // Dk = D1: MiSB C(k-1), H up, L down
            shp_st[C1 + k_sh] <= h_p ? UP : DN;
            shn_st[C1 + k_sh] <= h_p ? DN : UP;
          end else begin                              // Dk != D1: MaSB Ca(k-1) back to VCM
            shp_st[CA1 + k_sh] <= MID;
            shn_st[CA1 + k_sh] <= MID;
          end
        end
        4'd9: begin                                   // D5, LSB-down on the side that must fall
          if (cmp != h_p) begin                       // it is H: its Ca4 VREFP -> VCM
            if (h_p) shp_st[CA4] <= MID;
            else     shn_st[CA4] <= MID;
          end else begin                              // it is L: its C4 VCM -> VREFN
            if (h_p) shn_st[C4] <= DN;
            else     shp_st[C4] <= DN;
          end
        end
        4'd10: begin                                  // D6, MSB preset: falling side C5 -> VREFN
          if (cmp) mvn[C5] <= 1'b1;
          else     mvp[C5] <= 1'b1;
        end
        4'd11, 4'd12: begin                           // D7, D8: rising side C6, C7 -> VREFP
          if (cmp) mvp[C6 + k_m] <= 1'b1;
          else     mvn[C6 + k_m] <= 1'b1;
        end
        4'd13: begin                                  // D9: rising side C8 VREFN -> VCM
          if (cmp) mvp[C8] <= 1'b1;
          else     mvn[C8] <= 1'b1;
        end
        4'd14: begin                                  // D10: every S/H bottom back to VCM
          shp_st <= {8{MID}};
          shn_st <= {8{MID}};
        end
        4'd15: begin                                  // back to track and presets
          shp_st <= {8{TRACK}};
          shn_st <= {8{TRACK}};
          mvp    <= 4'd0;
          mvn    <= 4'd0;
        end
        default: ;                                    // cycles 0-3: no move
      endcase
    end

  // ---- outputs -------------------------------------------------------------------------------
  // SMP is low from the rise of 4 to the rise of 0; only one input of the OR changes at each edge.
  assign smpt = ~sampled_q;
  assign smp  = ~(sampled_q | hold_q);
  // CLKC: the enable changes only while CLK is low.
  assign clkc = clk & clkc_en_q;

  // Driver decode: one state per cap; the fall of 15 turns every S/H driver off.
  always_comb
    for (int i = 0; i < 8; i++) begin
      shp_up[i]  = (shp_st[i] == UP);
      shp_mid[i] = (shp_st[i] == MID);
      shp_dn[i]  = (shp_st[i] == DN);
      shn_up[i]  = (shn_st[i] == UP);
      shn_mid[i] = (shn_st[i] == MID);
      shn_dn[i]  = (shn_st[i] == DN);
    end

  // Main bottoms: preset unless moved; cycle 15 restores the presets.
  assign mp_in[0] = ~(mvp[C5] & ~eoc_q);
  assign mp_in[1] = mvp[C6] & ~eoc_q;
  assign mp_in[2] = mvp[C7] & ~eoc_q;
  assign mp_mid   = mvp[C8] & ~eoc_q;
  assign mn_in[0] = ~(mvn[C5] & ~eoc_q);
  assign mn_in[1] = mvn[C6] & ~eoc_q;
  assign mn_in[2] = mvn[C7] & ~eoc_q;
  assign mn_mid   = mvn[C8] & ~eoc_q;

  assign d    = d_q;
  assign done = eoc_q;

endmodule
