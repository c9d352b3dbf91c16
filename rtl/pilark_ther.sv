// Error-sampler threshold THER of one slice: the tracked top level (Roshan-Zamir et al., 2019,
// Section IV-A, simplified).
//
// Coarse phase (coarse_en_i): THER starts at 0 and rises one code a window while the error
// sampler reads one on more than CoarseMaxOnes (25 %) of the slice's 256 symbols of the window
// (high_i: the error sampler's window counter of pilark_trim, which counts in every phase);
// it is done at the first window at or under 25 % after one over it (uniform PAM4: about half of
// the symbols are above 0, a quarter above a THER between the two upper levels). An error sampler
// stuck at 0 never reads over 25 % and one stuck at 1 never reads under it: either waits for the
// phase's time-out (the coarse phase has no saturation of its own; THER stops at 63).
// Tracking (track_en_i): sign-sign on the votes of pilark_votes (level-3 symbols), one step per
// window, through pilark_ss_loop (settled and saturated as defined there). The coarse phase's
// flags, like the loop's registers, are cleared by clear_i (the sequencer's start state, which the
// reset holds), not by a reset of their own.
module pilark_ther import pilark_pkg::*; (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic             clear_i,
  input  logic             coarse_en_i,
  input  logic             track_en_i,
  input  logic             acc_en_i,
  input  logic             step_i,
  input  logic             db_en_i,      // background: the tracking loop's dead band
  input  logic             high_i,       // the window's error-sampler ones over CoarseMaxOnes
  input  logic [4:0]       vote_i,
  input  logic             cnt_mode_i,   // the loop's window sum lent as a counter (pilark_seq)
  input  logic [3:0]       cnt_i,
  output logic [11:0]      acc_o,
  output logic [CodeW-1:0] ther_o,
  output logic             coarse_done_o,
  output logic             settled_o,
  output logic             sat_o
);

  logic       seen_high_q;
  logic       load;
  logic       high;

  assign high       = high_i;   // at step_i: the whole window
  assign load       = coarse_en_i && step_i && !coarse_done_o && high &&
                      (ther_o != CodeW'(CodeMax));

  always_ff @(posedge clk_i) begin
    if (clear_i) begin
      seen_high_q   <= 1'b0;
      coarse_done_o <= 1'b0;
    end else begin
      if (coarse_en_i && step_i && !coarse_done_o) begin
        if (high) begin
          seen_high_q <= 1'b1;
        end else if (seen_high_q) begin
          coarse_done_o <= 1'b1;
        end
      end
    end
  end

  logic unused_rev;

  pilark_ss_loop #(
    .VoteW    (5),
    .AccW     (12),
    .Start    (TherStart),
    .DeadBand (DeadBandTher)
  ) u_loop (
    .clk_i,
    .rst_ni,
    .clear_i,
    .en_i       (track_en_i),
    .acc_en_i,
    .keep_i     (1'b0),
    .two_i      (1'b0),
    .step_i,
    .db_en_i,
    .vote_i,
    .load_i     (load),
    .load_val_i (ther_o + 1'b1),
    .cnt_mode_i,
    .cnt_i,
    .acc_o,
    .code_o     (ther_o),
    .settled_o,
    .sat_o,
    .rev_o      (unused_rev)
  );

endmodule
