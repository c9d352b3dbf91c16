// One sign-sign adaptation loop: a code 0..63 stepped by one at the end of each averaging window
// by the sign of the votes summed over the window's counting cycles (no step on a zero sum).
//
// Window: the sequencer's shared timer; acc_en_i marks the counting cycles (the first WaitCycles
// of a window, after the previous step, are discarded while the new code reaches the decisions),
// step_i comes in the cycle after the last counting cycle: the decision is taken on the
// registered sum of the whole window, which is cleared in the same cycle. Settled: the direction
// has reversed at least SettleRevs times.
// Dead band (db_en_i, the background adaptation after the first pass): the loop steps only when
// the window's sum exceeds DeadBand in magnitude, so that a loop at its equilibrium, whose sum is
// noise, mostly holds its code instead of wandering by a few codes (the background windows are
// four times longer; the first pass has no dead band). Under the two-level rules (two_i) the
// band is DeadBandTwo: the loop decides on the sum of a window pair (pilark_seq).
// Nearer-code hold (NearHold, the FIR taps and the IIR time constant, whose rank steps from one
// {r, c} pair to the next at a pair's boundary; background under the two-level rules only): a step
// that would reverse the last one is taken only when the window's sum is larger in magnitude
// than the sum that made the last step (kept in units of 16 votes, six bits), so that a loop whose
// equilibrium lies between two codes stays on the one whose expected vote is the smaller, the
// code nearer the zero, instead of swinging between the two (a sign-sign tap's vote a code from
// the zero is near its full count, so no dead band tells the two codes apart). Steps in the same
// direction as the last one are not held. rev_o marks a step that reversed the
// direction (the sequencer paces the IIR time-constant loop by the amplitude loop's reversals).
// Saturated (sticky until clear_i): the code sat at 0 or 63 with the votes pushing it further for
// SatSteps consecutive windows (a window with a zero sum neither counts nor resets). load_i sets
// the code directly (the threshold coarse phase), without touching the bookkeeping.
// Persist (the IIR time-constant loop): in the background a step needs two consecutive windows
// (step_i pulses) beyond the dead band in the same direction, so that one window's excursion of
// the sum past the band does not move the code (pilark_pkg, DeadBandTau).
// Shared window sum: while cnt_mode_i the sum adds cnt_i (a count, unsigned) in place of the
// votes, and acc_o shows it: the sequencer lends the sums of loops that are not stepping to the
// offset trim, the threshold coarse phase and the eye check (pilark_seq), as their counters.
// Kept window sum (keep_i, the two-level rules' inner window: pilark_seq): the sum holds through
// the discarded cycles instead of clearing, so that the counting cycles of two windows add up and
// the loop decides on the pair at the step after the second.
// Reset: the loop's registers have no reset of their own; clear_i (the sequencer's start state,
// which its reset sets and holds until the synchroniser releases it, at least two clk_i edges)
// clears them at every edge, so they hold their start values from the first clk_i edge of a
// reset on and at its release.
module pilark_ss_loop import pilark_pkg::*; #(
  parameter int unsigned      VoteW = 7,
  parameter int unsigned      AccW  = 12,
  parameter logic [CodeW-1:0] Start = '0,
  parameter int unsigned      DeadBand = 0,
  parameter int unsigned      DeadBandTwo = DeadBand,  // the band under the two-level rules
  parameter bit               Persist  = 1'b0,  // background: two windows beyond the band
  parameter bit               NearHold = 1'b0,  // two-level background: hold the nearer code
  parameter bit               Ripple   = 1'b0   // the sum's adder a ripple of full adders
) (
  input  logic             clk_i,
  input  logic             rst_ni,      // not used: see "Reset" above
  input  logic             clear_i,     // load Start; clear the window, reversals, saturation
  input  logic             en_i,        // the loop may step
  input  logic             acc_en_i,
  input  logic             keep_i,      // outside the counting cycles: hold the sum, not clear
  input  logic             step_i,
  input  logic             db_en_i,     // apply the dead band
  input  logic             two_i,       // the two-level rules: DeadBandTwo
  input  logic [VoteW-1:0] vote_i,      // signed
  input  logic             load_i,
  input  logic [CodeW-1:0] load_val_i,
  input  logic             cnt_mode_i,  // the sum counts cnt_i (the loop must not step)
  input  logic [3:0]       cnt_i,
  output logic [AccW-1:0]  acc_o,       // the window sum
  output logic [CodeW-1:0] code_o,
  output logic             settled_o,
  output logic             sat_o,
  output logic             rev_o        // this step_i reverses the direction
);

  logic signed [AccW-1:0] acc_q, total;
  logic                   up_w, dn_w, up, dn, hold, at_max, at_min;
  logic                   pend_q, pend_up_q;   // a band crossing that waits for the next window
  logic                   dir_q, have_dir_q;   // dir 1: up
  logic [1:0]             rev_q;
  logic [SatCntW-1:0]     sat_cnt_q;
  logic                   unused_rst;   // the port stays for the benches that use the loop alone
  assign unused_rst = rst_ni;

  // With Ripple (the IIR loops, whose votes come from registers) the sum's adder is a ripple of
  // full adders (pilark_pkg::fa3): fewer cells than the flow's parallel-prefix adder.
  logic [AccW-1:0] addend;
  logic [1:0]      fa;
  logic            carry;
  always_comb begin
    // outside the counting cycles the addend is 0, so that a kept sum holds through the adder
    addend = cnt_mode_i ? AccW'(cnt_i) :
             acc_en_i   ? {{(AccW-VoteW){vote_i[VoteW-1]}}, vote_i} : '0;
    carry  = 1'b0;
    if (Ripple) begin
      for (int i = 0; i < AccW; i++) begin
        fa       = fa3(acc_q[i], addend[i], carry);
        total[i] = fa[0];
        carry    = fa[1];
      end
    end else begin
      fa    = '0;
      total = acc_q + signed'(addend);
    end
  end
  assign acc_o  = acc_q;
  localparam logic signed [AccW-1:0] Db1 = AccW'(DeadBand);
  localparam logic signed [AccW-1:0] Db2 = AccW'(DeadBandTwo);
  logic signed [AccW-1:0] db;
  assign db     = two_i ? Db2 : Db1;
  assign up_w   = db_en_i ? (acc_q > db) : (acc_q > 0);
  assign dn_w   = db_en_i ? (acc_q < -db) : (acc_q < 0);
  // With Persist, a background step needs the previous window (its previous step_i) beyond the
  // band in the same direction as well; a first crossing only marks it (pend_q).
  assign hold   = Persist && db_en_i && (up_w || dn_w) && !(pend_q && (pend_up_q == up_w));
  // the nearer-code hold: |sum| / 16, saturated at 63 (1008 votes: a pair's FIR sum stays
  // under it but for a slice whose every symbol votes alike), against the last step's
  localparam int unsigned MagW = 6;
  logic [MagW-1:0]  mag, last_mag_q;
  logic [AccW-5:0]  mag_full;
  logic             near_hold;
  assign mag_full  = acc_q[AccW-1] ? (AccW-4)'((~acc_q) >> 4) : (AccW-4)'(acc_q >> 4);
  assign mag       = (|mag_full[AccW-5:MagW]) ? '1 : mag_full[MagW-1:0];
  assign near_hold = NearHold && db_en_i && two_i && have_dir_q && (dir_q != up_w) &&
                     (up_w || dn_w) && (mag <= last_mag_q);
  assign up     = up_w && !hold && !near_hold;
  assign dn     = dn_w && !hold && !near_hold;
  assign at_max = (code_o == CodeW'(CodeMax));
  assign at_min = (code_o == '0);
  assign settled_o = (rev_q >= 2'(SettleRevs));
  assign rev_o     = en_i && step_i && !load_i && ((up && !at_max) || (dn && !at_min)) &&
                     have_dir_q && (dir_q != up);

  // The window sum: cleared outside the counting cycles (the first WaitCycles of every window,
  // from the reset on; held there while keep_i) and by clear_i.
  always_ff @(posedge clk_i) begin
    acc_q <= (clear_i || (!acc_en_i && !keep_i)) ? '0 : total;
  end

  always_ff @(posedge clk_i) begin
    if (clear_i || !db_en_i) begin
      pend_q    <= 1'b0;
      pend_up_q <= 1'b0;
    end else if (en_i && step_i && !load_i) begin
      pend_q    <= hold;
      pend_up_q <= up_w;
    end
  end

  always_ff @(posedge clk_i) begin
    if (clear_i) begin
      code_o     <= Start;
      last_mag_q <= '0;
      dir_q      <= 1'b0;
      have_dir_q <= 1'b0;
      rev_q      <= '0;
      sat_cnt_q  <= '0;
      sat_o      <= 1'b0;
    end else begin
      if (load_i) begin
        code_o <= load_val_i;
      end else if (en_i && step_i) begin
        if ((up && !at_max) || (dn && !at_min)) begin
          code_o    <= up ? code_o + 1'b1 : code_o - 1'b1;
          last_mag_q <= mag;
          sat_cnt_q <= '0;
          dir_q      <= up;
          have_dir_q <= 1'b1;
          if (have_dir_q && (dir_q != up) && (rev_q != 2'd3)) begin
            rev_q <= rev_q + 2'd1;
          end
        end else if (up || dn) begin
          // At a limit, pushed further.
          if (sat_cnt_q == SatCntW'(SatSteps - 1)) begin
            sat_o <= 1'b1;
          end else begin
            sat_cnt_q <= sat_cnt_q + 1'b1;
          end
        end
      end
    end
  end

endmodule
