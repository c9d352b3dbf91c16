// Per-cycle statistics of the decisions for the sequencer's loops: the trim, error and threshold
// counts combinational from the decisions (pilark_decode's wires from the 1:2 deserialiser's
// register), the tap votes registered twice (the voting flags with the bits they compare, then
// the counts).
//
// From the 32 symbols of a 500 MHz word (symbol m decided by slice s = m mod 4), with the last
// four symbols of the previous word as history:
//   trim_ones[q]  decisions of sampler q = 5 s + w that read 1 (0..8), for the offset trim;
//   trim_ones[5 s + 3] the error-sampler ones of slice s (0..8), also the threshold coarse
//                 phase's count;
//   top_cnt[s], top_low[s]  slice s's symbols decided as level 3, and those of them whose
//                 error bit is 0 (the eye check of pilark_seq);
//   ther_vote[s]  threshold tracking (Roshan-Zamir et al., 2019, Section IV-A, simplified): over
//                 slice s's symbols decided as level 3 (u3 = 1, not a bubble), +1 when the error
//                 bit is 1 (the level is above THER: raise it), -1 when it is 0;
//   fir_vote[s], m_vote, tau_vote: sign-sign tap votes, one of two rule sets (edge_mode_i).
//                 A vote is the count of agreements minus the count of disagreements between a
//                 reference bit and the polarity of an earlier decision D-k, over the voting
//                 symbols. Polarity + is a level >= 2, the bit u2. A positive vote means too
//                 little tap in both rule sets (pilark_seq raises the FIR tap, the IIR amplitude,
//                 the IIR time constant).
//     data-instant (edge_mode_i = 0, two_level_i = 0, the reset default): over the symbols D0
//                 decided as level 3 (u3 = 1, not a bubble), whose error bit e says whether the
//                 sample at the data instant is above THER (tracked to the median of the level-3
//                 samples). A vote is
//                 (2e - 1) * sgn(D-k): +1 when e agrees with the polarity of D-1 (FIR, per slice of
//                 D0), of D-2 (IIR amplitude, all slices) or of D-3 (IIR time constant, all
//                 slices), -1 otherwise. e agreeing with D-k means a positive residual k-th
//                 post-cursor at the data instant: too little tap. With THER at the median, e is
//                 1 on half of the level-3 symbols whatever D-k is when the residual is zero, so
//                 the votes carry no bias from the threshold loop that shares the error bits.
//     edge-based (edge_mode_i = 1), the rules derived for a clock that a CDR positions on the
//                 same symmetric transitions (docs/logic.md, "Edge rules beside a CDR"):
//                 FIR tap: the data-instant vote above (e against D-1 over the level-3 symbols
//                 of the slice), unchanged: on a symmetric transition E against D-1 is minus the
//                 CDR's phase detector, zero at its lock whatever the tap is.
//                 IIR amplitude: (2E - 1) * sgn(D-3) and IIR time constant: (2E - 1) * sgn(D-4),
//                 each over the symmetric transitions (D-1, D0) in {(3,0), (0,3), (2,1), (1,2)}
//                 of all slices (levels as decided; the sum of the two levels is 3 and neither is
//                 a bubble), E the edge bit of D0 (1: above 0). At D0's edge instant the IIR has
//                 risen half a UI for D-2 only; for k >= 3 it is the data instants' exponential
//                 half a UI earlier, so E agreeing with D-3 is a positive residual third
//                 post-cursor at the edge instant (too little amplitude) and, with that residual
//                 nulled, E agreeing with D-4 is a tail that decays more slowly than the IIR's
//                 (too short a time constant). The four symbols of history (H) are for D-4.
//                 The edge rules before these (FIR on E against D-1, IIR on E against D-2 and
//                 D-3) are gone: beside a CDR their FIR vote carries no information and their IIR
//                 pair runs to the shortest time constant (docs/logic.md, "Edge rules beside a
//                 CDR").
//                 Why the data-instant rule is the reset default: trained from reset with the
//                 clock recovery closed around the model (three corners, two channels, two sets
//                 of runs) the edge rules gave the larger eye at 1e-12 in 7 of 12 cases and the
//                 smaller in 5, so they are not at least as good in every case; and under them
//                 the IIR time-constant loop stays at its start (its D-4 vote is weak near its
//                 zero): with bit 0 of the IIR load's C DAC broken (the planted fault
//                 iir_cdac_bit0_gate) the edge rules settled as if nothing were wrong, while the
//                 data-instant rules' time-constant loop reacts (docs/attempts/edge-rules.md).
//                 Held 0.14 UI early of the peak the edge rules ran the time constant to 39 ps and
//                 closed the eye (model runs at fixed phases).
//     two-level (edge_mode_i = 0, two_level_i = 1; docs/logic.md, "Rules for the widest eye"):
//                 the data-instant votes over two windows, the error sampler at THER in the
//                 first (outer) and at an inner target (half of T(THER) in volts, about the
//                 level-2 mean: pilark_thword) in the second (inner_i): in the outer window the
//                 symbols decided as level 3, in the inner one those decided as level 2 (u2, not
//                 u3, not a bubble) vote; the sequencer steps the tap loops on the two windows'
//                 sum. The FIR and IIR amplitude votes are e against D-1 and D-2 as above; the
//                 time constant's is e against D-4 (not D-3). Why: the loops zero-force the sum
//                 of the two levels' residuals, F'(outer) h_k + F'(inner) h_k = 2 (cancelled
//                 part), not the outer level's alone, which the front end compresses to 0.80 of
//                 the inner levels' slope (the inner levels then kept 17 % of every cursor); and
//                 with the amplitude pinned to the second post-cursor, D-4 sees the tail two UI
//                 further out than D-3, where the pulse decays more slowly than the IIR's
//                 exponential fitted to k = 2, 3. The vote of a sign-sign loop vanishes where the
//                 residual does, whatever the target within the level's spread, so the inner
//                 target needs no loop of its own (the model's expected votes: the document's
//                 section). Selectable, not the reset: with the clock recovery closed around the
//                 model they gave the wider eye than the data-instant rules in 10 of 12 cases
//                 (two channels, three corners, 1e-6 and 1e-12) of the model bench with them as
//                 the reset, the smaller on the 14 dB channel at tt (docs/logic.md, the same
//                 section).
module pilark_votes import pilark_pkg::*; (
  input  logic                         clk_i,
  input  logic                         rst_ni,
  input  logic                         valid_i,
  input  logic                         edge_mode_i,  // 1: edge-based tap votes
  input  logic                         two_level_i,  // 1 (edge_mode_i 0): the two-level votes
  input  logic                         inner_i,      // two-level: the inner window (level 2)
  input  logic [3*SymPerCycle-1:0]     therm_i,   // [3m +: 3] = {u3, u2, u1}
  input  logic [SymPerCycle-1:0]       err_i,
  input  logic [SymPerCycle-1:0]       edge_i,
  input  logic [SymPerCycle-1:0]       bubble_i,
  output logic                         valid_o,
  output logic [NumSamplers-1:0][3:0]  trim_ones_o,  // err_ones of slice s: [5 s + 3]
  output logic [NumSlices-1:0][4:0]    ther_vote_o,  // signed -8..8
  output logic [NumSlices-1:0][3:0]    top_cnt_o,    // level-3 decisions of slice s (0..8)
  output logic [NumSlices-1:0][3:0]    top_low_o,    // those with the error bit 0 (eye check)
  output logic [NumSlices-1:0][4:0]    fir_vote_o,   // signed -8..8
  output logic [6:0]                   m_vote_o,     // signed -32..32
  output logic [6:0]                   tau_vote_o    // signed -32..32
);

  localparam int unsigned H = 4;  // symbols of history (D-4 for the edge-based time constant)

  // Symbol e of the extended arrays is symbol m = e - H (e < H: the previous word's last four).
  logic [3*(SymPerCycle+H)-1:0] th_x;
  logic [SymPerCycle+H-1:0]     bub_x;
  logic [3*H-1:0]               hist_th_q;
  logic [H-1:0]                 hist_bub_q;

  assign th_x  = {therm_i, hist_th_q};
  assign bub_x = {bubble_i, hist_bub_q};

  logic [SymPerCycle+H-2:0]     pol_x;     // u2 (of every symbol but the last)
  logic [SymPerCycle-1:0]       sym;       // symbol m ends a symmetric transition
  logic [SymPerCycle-1:0]       top;       // symbol m decided as level 3 (u3, not a bubble)
  logic [SymPerCycle-1:0]       lvl2;      // symbol m decided as level 2 (u2, not u3, no bubble)
  logic [SymPerCycle-1:0]       tap_sym;   // the data-instant votes' symbols (top or lvl2)
  logic [SymPerCycle-1:0]       iir_ref;   // IIR votes' reference: edge bit (edge-based) or e
  logic [SymPerCycle-1:0]       iir_sym;   // symbols that vote on the IIR under the selected rule

  assign tap_sym = inner_i ? lvl2 : top;
  assign iir_ref = edge_mode_i ? edge_i : err_i;
  assign iir_sym = edge_mode_i ? sym : tap_sym;

  always_comb begin
    pol_x  = '0;
    sym    = '0;
    top    = '0;
    lvl2   = '0;
    for (int e = 0; e < SymPerCycle + H - 1; e++) begin
      pol_x[e] = th_x[3*e+1];
    end
    for (int m = 0; m < SymPerCycle; m++) begin
      // levels summing to 3: for two thermometer codes (no bubble) u_k of one is the inverse of
      // u_(4-k) of the other
      sym[m] = !bub_x[m+H] && !bub_x[m+H-1] &&
               (th_x[3*(m+H)] ^ th_x[3*(m+H-1)+2]) && (th_x[3*(m+H)+1] ^ th_x[3*(m+H-1)+1]) &&
               (th_x[3*(m+H)+2] ^ th_x[3*(m+H-1)]);
      top[m] = th_x[3*(m+H)+2] && !bub_x[m+H];
      lvl2[m] = th_x[3*(m+H)+1] && !th_x[3*(m+H)+2] && !bub_x[m+H];
    end
  end

  // Stage 1 registers the voting flags, the reference bits, the polarities and the rule (fewer
  // bits than the three agreement flags of every symbol); the agreements and the tap votes'
  // counts are formed from them in stage 2 (the path from the thermometer bits through a
  // 32-symbol count is split in two). The FIR votes take the level-3 symbols and their error
  // bits under every rule (the level-2 symbols in the two-level rules' inner window); the IIR
  // votes take the rule's symbols and reference bits (the same as the FIR's under the
  // data-instant and two-level rules).
  logic [SymPerCycle-1:0]     fir_q, err_q;   // fir_q: the level-3 symbols (FIR votes)
  logic [SymPerCycle-1:0]     iir_q, iref_q;  // iir_q: the IIR votes' symbols
  logic [SymPerCycle+H-2:0]   pol_q;          // the polarities of D-4 .. D-1 of every symbol
  logic                       mode_q;         // the rule the stage-1 flags were taken under
  logic                       lag4_q;         // the time constant's vote on D-4 (edge, two-level)
  logic [SymPerCycle-1:0]     agree_fir, agree_m, agree_tau;
  always_comb begin
    for (int m = 0; m < SymPerCycle; m++) begin
      // FIR: e against D-1; IIR amplitude: D-2 (data-instant, two-level) or D-3 (edge-based);
      // IIR time constant: D-3 (data-instant) or D-4 (edge-based, two-level)
      agree_fir[m] = (err_q[m] == pol_q[m+H-1]);
      agree_m[m]   = (iref_q[m] == (mode_q ? pol_q[m+H-3] : pol_q[m+H-2]));
      agree_tau[m] = (iref_q[m] == (lag4_q ? pol_q[m+H-4] : pol_q[m+H-3]));
    end
  end
  logic                   valid_q;

  // ---- Counts ----------------------------------------------------------------------------------
  // A vote is a count of agreements minus one of disagreements over the same symbols, computed as
  // 2 pos - n: pos the agreements, n the voting symbols (one popcount fewer than pos - neg). The
  // error-sampler ones of slice s are trim_ones[5 s + 3] (the same bits).
  logic [NumSamplers-1:0][3:0] trim_ones_d;
  logic [NumSlices-1:0][3:0]   ther_pos, top_n, fir_pos, fir_n;
  logic [5:0]                  m_pos, tau_pos, iir_n;

  always_comb begin
    trim_ones_d = '0;
    ther_pos    = '0;
    top_n       = '0;
    fir_pos     = '0;
    fir_n       = '0;
    for (int m = 0; m < SymPerCycle; m++) begin
      // Slice s = m % 4; sampler q = 5 s + w.
      trim_ones_d[5*(m%4)+0] = trim_ones_d[5*(m%4)+0] + {3'd0, therm_i[3*m]};
      trim_ones_d[5*(m%4)+1] = trim_ones_d[5*(m%4)+1] + {3'd0, therm_i[3*m+1]};
      trim_ones_d[5*(m%4)+2] = trim_ones_d[5*(m%4)+2] + {3'd0, therm_i[3*m+2]};
      trim_ones_d[5*(m%4)+3] = trim_ones_d[5*(m%4)+3] + {3'd0, err_i[m]};
      trim_ones_d[5*(m%4)+4] = trim_ones_d[5*(m%4)+4] + {3'd0, edge_i[m]};
      ther_pos[m%4] = ther_pos[m%4] + {3'd0, therm_i[3*m+2] & !bubble_i[m] & err_i[m]};
      top_n[m%4]    = top_n[m%4] + {3'd0, therm_i[3*m+2] & !bubble_i[m]};
      fir_pos[m%4]  = fir_pos[m%4] + {3'd0, fir_q[m] & agree_fir[m]};
      fir_n[m%4]    = fir_n[m%4] + {3'd0, fir_q[m]};
    end
    m_pos   = ones32(iir_q & agree_m);
    tau_pos = ones32(iir_q & agree_tau);
    iir_n   = ones32(iir_q);
  end

  // The history and the valid flags are reset; the tap votes are registered without a reset, 0
  // while the input is not valid (every loop clears its window sum for the first WaitCycles after
  // a reset or a step, so nothing counts a statistic of the cycles around a reset).
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      hist_th_q  <= '0;
      hist_bub_q <= '1;   // no history after reset: the first word's first symbol is no transition
      valid_q    <= 1'b0;
      valid_o    <= 1'b0;
    end else begin
      valid_q <= valid_i;
      valid_o <= valid_q;
      if (valid_i) begin
        hist_th_q  <= therm_i[3*SymPerCycle-1 -: 3*H];
        hist_bub_q <= bubble_i[SymPerCycle-1 -: H];
      end
    end
  end

  // The counts of the decisions themselves go out as wires (0 while not valid): each loop that
  // takes them registers their sum.
  always_comb begin
    trim_ones_o = '0;
    ther_vote_o = '0;
    top_cnt_o   = '0;
    top_low_o   = '0;
    if (valid_i) begin
      trim_ones_o = trim_ones_d;
      for (int s = 0; s < NumSlices; s++) begin
        ther_vote_o[s] = {ther_pos[s], 1'b0} - {1'b0, top_n[s]};
        top_cnt_o[s]   = top_n[s];
        top_low_o[s]   = top_n[s] - ther_pos[s];
      end
    end
  end

  always_ff @(posedge clk_i) begin
    // the agreement flags count only where fir_q or iir_q is set (both 0 while not valid)
    err_q    <= err_i;
    iref_q   <= iir_ref;
    pol_q    <= pol_x;
    mode_q   <= edge_mode_i;
    lag4_q   <= edge_mode_i || two_level_i;
    fir_q    <= valid_i ? tap_sym : '0;
    iir_q    <= valid_i ? iir_sym : '0;
  end

  // Stage 2: the tap votes (one cycle after the other statistics; no loop depends on the two
  // being aligned).
  always_ff @(posedge clk_i) begin
    for (int s = 0; s < NumSlices; s++) begin
      fir_vote_o[s] <= {fir_pos[s], 1'b0} - {1'b0, fir_n[s]};
    end
    m_vote_o   <= {m_pos, 1'b0} - {1'b0, iir_n};
    tau_vote_o <= {tau_pos, 1'b0} - {1'b0, iir_n};
  end

endmodule
