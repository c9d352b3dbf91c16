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
// four times longer; the first pass has no dead band). rev_o marks a step that reversed the
// direction (the sequencer paces the IIR time-constant loop by the amplitude loop's reversals).
// Saturated (sticky until clear_i): the code sat at 0 or 63 with the votes pushing it further for
// SatSteps consecutive windows (a window with a zero sum neither counts nor resets). load_i sets
// the code directly (the threshold coarse phase), without touching the bookkeeping.
module pilark_ss_loop import pilark_pkg::*; #(
  parameter int unsigned      VoteW = 7,
  parameter int unsigned      AccW  = 12,
  parameter logic [CodeW-1:0] Start = '0,
  parameter int unsigned      DeadBand = 0
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic             clear_i,     // load Start; clear the window, reversals, saturation
  input  logic             en_i,        // the loop may step
  input  logic             acc_en_i,
  input  logic             step_i,
  input  logic             db_en_i,     // apply the dead band
  input  logic [VoteW-1:0] vote_i,      // signed
  input  logic             load_i,
  input  logic [CodeW-1:0] load_val_i,
  output logic [CodeW-1:0] code_o,
  output logic             settled_o,
  output logic             sat_o,
  output logic             rev_o        // this step_i reverses the direction
);

  logic signed [AccW-1:0] acc_q, total;
  logic                   up, dn, at_max, at_min;
  logic                   dir_q, have_dir_q;   // dir 1: up
  logic [1:0]             rev_q;
  logic [SatCntW-1:0]     sat_cnt_q;

  assign total  = acc_q + signed'({{(AccW-VoteW){vote_i[VoteW-1]}}, vote_i});
  localparam logic signed [AccW-1:0] Db = AccW'(DeadBand);
  assign up     = db_en_i ? (acc_q > Db) : (acc_q > 0);
  assign dn     = db_en_i ? (acc_q < -Db) : (acc_q < 0);
  assign at_max = (code_o == CodeW'(CodeMax));
  assign at_min = (code_o == '0);
  assign settled_o = (rev_q >= 2'(SettleRevs));
  assign rev_o     = en_i && step_i && !load_i && ((up && !at_max) || (dn && !at_min)) &&
                     have_dir_q && (dir_q != up);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      acc_q      <= '0;
      code_o     <= Start;
      dir_q      <= 1'b0;
      have_dir_q <= 1'b0;
      rev_q      <= '0;
      sat_cnt_q  <= '0;
      sat_o      <= 1'b0;
    end else if (clear_i) begin
      acc_q      <= '0;
      code_o     <= Start;
      dir_q      <= 1'b0;
      have_dir_q <= 1'b0;
      rev_q      <= '0;
      sat_cnt_q  <= '0;
      sat_o      <= 1'b0;
    end else begin
      if (!acc_en_i) begin
        acc_q <= '0;
      end else begin
        acc_q <= total;
      end
      if (load_i) begin
        code_o <= load_val_i;
      end else if (en_i && step_i) begin
        if ((up && !at_max) || (dn && !at_min)) begin
          code_o    <= up ? code_o + 1'b1 : code_o - 1'b1;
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
