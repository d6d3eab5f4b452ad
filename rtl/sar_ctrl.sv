// Conversion logic of hazeldcasar, a 10-bit dual-capacitive-array SAR ADC with hybrid switching.

// Every S/H driver enable is a flop of its own, one-hot per capacitor, so a hand-over can only
// pass through "all off" and never through a third reference (an encoded state could pass
// through DN for a gate delay between UP and MID).
// The Main controls change at a falling edge (a move) and at the rise of cycle 15 (the presets),
// so each is one fall flop gated by the rise flop eoc_q. Those two never change at the same
// edge, so the gate cannot glitch, and each Main driver has two states only.
// Every register resets to 0 and the all-zero state is the track state, so a two-state
// simulator that starts at 0 starts in track. SMPT, SMP and the C5 controls are inverted
// flops for that reason.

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

  // S/H bottom-plate states, one-hot {up, mid, dn}
  localparam logic [2:0] TRACK = 3'b000;  // drivers off, the sampler owns the plate
  localparam logic [2:0] UP    = 3'b100;  // VREFP
  localparam logic [2:0] MID   = 3'b010;  // VCM
  localparam logic [2:0] DN    = 3'b001;  // VREFN

  // S/H cap index on each side
  localparam logic [2:0] CA1 = 3'd0, CA4 = 3'd3;  // MaSB Ca1..Ca4 4 2 1 1 Cu
  localparam logic [2:0] C1 = 3'd4, C4 = 3'd7;     // MiSB C1..C4 4 2 1 1 Cu

  // Main cap index of the moved flags
  localparam logic [1:0] C5 = 2'd0, C6 = 2'd1, C7 = 2'd2, C8 = 2'd3;

  // RESET: ASYNCHRONOUS ASSERT, SYNCHRONOUS RELEASE

  logic [1:0] rst_sync;
  logic       rst_core_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};

  assign rst_core_n = rst_sync[1];

  // RISE-EDGE REGISTERS

  // Cycle n spans the CLK rise n to the rise n+1, 16 cycles a conversion.
  logic [3:0] cyc;
  logic       sampled_q;     // cycles 4..14, top plates released
  logic       sampler_off_q; // cycles 4..15, samplers off
  logic       eoc_q;         // cycle 15, DONE and Main presets
  logic [9:0] d_q;
  logic [9:0] dec_q;         // D1..D10 as registered at the falls, dec_q[9] = D1

  always_ff @(posedge clk or negedge rst_core_n)
    if (!rst_core_n) begin
      cyc           <= 4'd0;
      sampled_q     <= 1'b0;
      sampler_off_q <= 1'b0;
      eoc_q         <= 1'b0;
      d_q           <= 10'd0;
    end else begin
      cyc           <= cyc + 4'd1;                // 15 wraps to 0
      sampled_q     <= (cyc >= 4'd3) && (cyc <= 4'd13);
      sampler_off_q <= (cyc >= 4'd3) && (cyc <= 4'd14);
      eoc_q         <= (cyc == 4'd14);
      if (cyc == 4'd14) d_q <= dec_q;             // D10 was registered at the fall of 14
    end

  // FALL-EDGE REGISTERS

  logic            clkc_en_q;  // from the fall of 4 to the fall of 14, changes with CLK low
  (* fsm_encoding = "none" *) logic [7:0][2:0] shp_q, shn_q;  // S/H bottoms, one-hot
  logic [3:0]      mvp, mvn;   // Main cap moved from its preset (C5 VREFP, C6 C7 C8 VREFN)

  logic       h_p;   // the side that D1 raised is P
  logic [2:0] k_sh;  // D2..D4 -> 0..2, the pair Ca(k-1) and C(k-1)
  logic [1:0] k_m;   // D7 D8 -> 0 1, the caps C6 C7
  assign h_p  = dec_q[9];
  assign k_sh = 3'(cyc - 4'd6);
  assign k_m  = 2'(cyc - 4'd11);

  always_ff @(negedge clk or negedge rst_core_n)
    if (!rst_core_n) begin
      clkc_en_q <= 1'b0;
      dec_q     <= 10'd0;
      shp_q     <= {8{TRACK}};
      shn_q     <= {8{TRACK}};
      mvp       <= 4'd0;
      mvn       <= 4'd0;
    end else begin
      clkc_en_q <= (cyc >= 4'd4) && (cyc <= 4'd13);
      if ((cyc >= 4'd5) && (cyc <= 4'd14)) dec_q[4'd14 - cyc] <= cmp;

      case (cyc)
        4'd4: begin                                   // hold, every S/H bottom to VCM
          shp_q <= {8{MID}};
          shn_q <= {8{MID}};
        end
        4'd5: begin                                   // D1 MaSB Ca1..Ca4, H up and L down
          shp_q[CA4:CA1] <= {4{cmp ? UP : DN}};
          shn_q[CA4:CA1] <= {4{cmp ? DN : UP}};
        end
        4'd6, 4'd7, 4'd8: begin                       // D2..D4
          if (cmp == h_p) begin                       // Dk = D1, MiSB C(k-1) H up and L down
            shp_q[C1 + k_sh] <= h_p ? UP : DN;
            shn_q[C1 + k_sh] <= h_p ? DN : UP;
          end else begin                              // Dk != D1, MaSB Ca(k-1) back to VCM
            shp_q[CA1 + k_sh] <= MID;
            shn_q[CA1 + k_sh] <= MID;
          end
        end
        4'd9: begin                                   // D5 LSB-down on the side that must fall
          if (cmp != h_p) begin                       // it is H, its Ca4 VREFP -> VCM
            if (h_p) shp_q[CA4] <= MID;
            else     shn_q[CA4] <= MID;
          end else begin                              // it is L, its C4 VCM -> VREFN
            if (h_p) shn_q[C4] <= DN;
            else     shp_q[C4] <= DN;
          end
        end
        4'd10: begin                                  // D6 MSB preset, falling side C5 -> VREFN
          if (cmp) mvn[C5] <= 1'b1;
          else     mvp[C5] <= 1'b1;
        end
        4'd11, 4'd12: begin                           // D7 D8, rising side C6 C7 -> VREFP
          if (cmp) mvp[C6 + k_m] <= 1'b1;
          else     mvn[C6 + k_m] <= 1'b1;
        end
        4'd13: begin                                  // D9, rising side C8 VREFN -> VCM
          if (cmp) mvp[C8] <= 1'b1;
          else     mvn[C8] <= 1'b1;
        end
        // The S/H bottoms go back to VCM before the top switches close at the rise of 15 and stay
        // driven until the fall of 15. A bottom that jumped from a reference straight to the next
        // input would throw its top plate past a rail through the slow top switch.
        4'd14: begin                                  // D10, every S/H bottom back to VCM
          shp_q <= {8{MID}};
          shn_q <= {8{MID}};
        end
        4'd15: begin                                  // back to track and presets
          shp_q <= {8{TRACK}};
          shn_q <= {8{TRACK}};
          mvp   <= 4'd0;
          mvn   <= 4'd0;
        end
        default: ;                                    // cycles 0-3, no move
      endcase
    end

  // OUTPUTS

  assign smpt = ~sampled_q;
  assign smp  = ~sampler_off_q;                       // on again at the rise of 0, drivers off
  assign clkc = clk & clkc_en_q;                      // the enable changes with CLK low

  // S/H driver enables, wires from the flops
  always_comb
    for (int i = 0; i < 8; i++) begin
      {shp_up[i], shp_mid[i], shp_dn[i]} = shp_q[i];
      {shn_up[i], shn_mid[i], shn_dn[i]} = shn_q[i];
    end

  // Main bottoms, preset unless moved; cycle 15 restores the presets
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
