// Frequency acquisition and frequency monitor of the clock recovery against a reference clock
// (pilark_cdr instantiates it; the design note of the whole clock recovery is pilark_cdr's header).
// Everything here runs on clk_i = the logic's clk_1g_i, the oscillator divided by 4 (1 GHz at
// 4 GHz), so that a count of clk_i cycles over a number of reference periods measures the
// oscillator against the reference: one count is 1 ns, 4 oscillator periods.
//
// Reference. refclk_i is asynchronous to clk_i; it enters through two flops (ref_s1_q, ref_s2_q)
// and nothing else reads it; a third flop (ref_s3_q) gives its rising edge. Metastability: the
// first flop may go metastable when refclk_i changes within its aperture; it has a whole clk_i
// period (1 ns less clock-to-q and setup, 0.9 ns at 1 GHz) to resolve before the second flop
// samples it. A late resolution moves the edge seen by one cycle, never by more: the count of a
// window is then off by one, which the design takes as its quantisation (below) anyway. The
// edge detector and every counter read only the second and third flops.
//
// Windows. A base window is ref_div_i reference periods (0 taken as 1), in which the oscillator at
// its target gives ref_cnt_i counts: 5 periods of 156.25 MHz are 32 ns, 32 counts at 4 GHz (the
// registers' reset values, CDR_FREQ). A window of 2^j base windows expects ref_cnt_i << j
// counts; its count is the number of clk_i cycles from the edge that opens it to the edge that
// closes it, exact to +-1 (each edge is seen at the next clk_i edge after it), so a count error
// e = count - (ref_cnt_i << j) of one is 1e6 / (32 2^j) ppm at the reset values: 3906 ppm at
// j = 3 (256 ns), 1953 at 4, 488 at 6 (2048 ns), 244 at 7 (4096 ns). After a code change the
// next base window is skipped (32 ns) before a window opens, so that no count spans two codes
// (the code reaches the oscillator through pilark_cdr's code register, one to three ns later).
//
// Acquisition (state_o 1, 2), from en_i rising (the reset: CDR_CTRL.en 1, CDR_FREQ.acq_off 0):
//   Coarse search (state 1): a binary search of the coarse code, 6 windows of 2^4 base windows
//     (512 ns, 1953 ppm a count), bit 5 first, the fine code held at FineHold = 40. A trial code
//     keeps its bit when the count is at or above the expected one (the oscillator at or above
//     the target: a set bit lowers the frequency), so the result c is the slowest coarse code
//     at fine 40 not below the target, to the window's resolution. The target then lies between
//     fine 40 and 40 plus one coarse step (161 to 185 fine LSB: pilark_cdr's header), about the
//     middle of the fine range, give or take the resolution (1953 ppm: 13 / 21 / 32 LSB at
//     146 / 95 / 61 ppm a LSB): fine 8 to 247. Fine 128 during the coarse search would put the
//     target at 128 to 313, past the end in about half the cases. A wrong decision (a trial
//     within the resolution of the target) moves the result by one code at most, with the
//     target still within the resolution of it: the coarse windows need not grow.
//   Fine search (state 2): from fine 128, 5 windows of 2^j base windows, j = 3, 4, 5, 6, 7
//     (256 ns to 4096 ns, 7.9 us in all), each moving the fine code by the count error: fine +=
//     e 2^(8 - j) LSB (e clamped to -64..63, the code to 0..255): one count at window j is
//     1e6 / (32 2^j) ppm, 2^(8 - j) LSB at 122 ppm a LSB, so the move is the error's LSB on the
//     mean of the fine LSB's range (61 to 146 ppm): it takes out 50 % (ff's 61 ppm) to 120 %
//     (ss's 146 ppm) of the error each window, and the windows double as the error shrinks; the
//     last (4096 ns, 244 ppm a count) sets the end. A binary search on the sign of the count
//     error ends within the resolution of its shortest window whatever its later windows (a
//     wrong decision at a trial within the resolution of the target is never undone): with
//     windows growing from 256 ns to 4096 ns it ended up to 4700 ppm off in a model of this
//     search (a Python model of the counts' quantisation over fine LSB 61, 95 and 146 ppm and
//     targets over the whole range, run 2026-12-21, not kept in the repository), where this
//     search ended within 532 ppm over two draws (486 / 254 / 378 ppm at 61 / 95 / 146 ppm a
//     LSB in one of them; 334 ppm with a sixth window of 4096 ns, 4 us more). The module
//     bench's tables handed over at -196 / -104 / +80 ppm at tt / ss / ff (pilark_cdr's
//     header).
//   Coarse boundary: when the fine search ends below FineEdge (16) or above 255 - FineEdge, the
//     coarse code steps by one (down below, up above) and the fine search runs again from 128,
//     at most twice (retry_q) and only on in the first step's direction (up_q); at coarse 0 or
//     63 it takes what it found. With the coarse search's hold at fine 40 the top end is reached
//     only where fine 40 to 239 spans less than a coarse step (the stated ring's fine range is
//     1.4 to 1.6 steps: not there), and then the target at the next code lies below fine 19 (the
//     coarse search left fine 40 there at least a count, 1953 ppm, slow): a step back from there
//     would swing between the two codes.
//   Time from en_i: about 32 ns to the first base window, 6 x (512 + 32) ns coarse, 5 windows and
//     5 skips fine: 3.3 + 8.1 = 11.4 us (and 8.1 us a boundary step).
// Found (state_o 3, done_o 1): coarse_o and fine_o hold the codes found (CDR_FOUND), pilark_cdr
//   hands them to the bang-bang loop (its integral loaded with fine_o) once its en_i is high;
//   state 4 while that loop runs (loop_run_i). In both, the monitor runs.
// Monitor (states 3 and 4): the same counter, windows of 2^6 base windows (2048 ns, 488 ppm a
//   count) back to back. freq_ok_o is 1 after a window with |e| <= mon_tol_i counts (reset 1)
//   and 0 after one beyond it (and 0 outside states 3 and 4, from the reset). A window
//   with |e| > ReacqCnt (16 counts, 7800 ppm) re-enters the fine search from 128 (coarse kept):
//   the loop has lost the frequency (the bang-bang loop cannot move it that far: its pull-in
//   is about 1560 ppm). Which slips it catches: a locked loop's mean frequency is the
//   transmitter's, within its 200 ppm of the reference, so a window reads e within +-1 and
//   passes; an offset Delta reads e = Delta / 488 ppm +- 1 (each edge to one cycle): at the reset
//   (mon_tol 1) every offset under 488 ppm passes and every one over (mon_tol_i + 1) 488 ppm =
//   977 ppm fails. The monitor sees the oscillator against the reference, not the phase against
//   the data: a slip with the oscillator at the reference's frequency passes it (pilark_cdr's
//   header, "Lock detector").
//
// Timing (1 GHz): the reference's edge is registered (tick_q), the count error is a counter
// started at minus the expected count (a register of its own, from another register), and a
// window's verdict passes four register stages (the error; its clamp and the fine move's shift;
// the moved code; the search), 4 cycles after the window's end, so that no 1 GHz cycle holds
// more than an increment or one short adder. Versions that failed the flow's repair at the slow
// corner (signoff sim flow, working tree, 2026-12-21, each stopped after global routing): the
// window's sum, the move and the search in one cycle, -1.67 ns of setup slack on
// u_cdr.u_fll.coarse_o; the error accumulated per cycle (+1, -ref_cnt_i at each base window)
// with three stages, -92 ps on u_cdr.u_fll.err_q at the clock tree; a plain counter less a
// register of the expected count in the first stage, -172 ps on err_q after global routing (a
// 16-bit subtraction in 1 ns). Hence also a base window must be longer than the stages:
// ref_cnt_i at least 8 (8 ns; 32 at the reset).
//
// err_o is the last window's count error (any state), clamped to -2048..2047.
// Reset (asynchronous, rst_ni: the clk_1g_i domain's synchronised reset): state 0, the codes
// {FineReset, CoarseReset}, the counters and the synchroniser 0.
module pilark_fll #(
  parameter logic [7:0] FineReset   = 8'd128,
  parameter logic [5:0] CoarseReset = 6'd20
) (
  input  logic        clk_i,         // clk_1g_i
  input  logic        rst_ni,
  input  logic        refclk_i,      // asynchronous
  input  logic        en_i,          // 0: off (state 0); rising: acquisition from the coarse search
  input  logic        loop_run_i,    // the bang-bang loop runs (state 4 rather than 3)
  input  logic [7:0]  ref_cnt_i,     // expected counts in a base window
  input  logic [3:0]  ref_div_i,     // reference periods in a base window (0 taken as 1)
  input  logic [2:0]  mon_tol_i,     // the monitor's tolerance, counts
  output logic [5:0]  coarse_o,
  output logic [7:0]  fine_o,
  output logic        done_o,        // states 3 and 4: the codes are found
  output logic        freq_ok_o,
  output logic [2:0]  state_o,
  output logic [11:0] err_o
);

  localparam logic [7:0]  FineHold = 8'd40;
  localparam logic [7:0]  FineMid  = 8'd128;
  localparam logic [7:0]  FineEdge = 8'd16;
  localparam logic [2:0]  JCoarse  = 3'd4;
  localparam logic [2:0]  JFine0   = 3'd3;     // the fine search's windows: j = 3 .. 7
  localparam logic [2:0]  JMon     = 3'd6;
  localparam int unsigned ReacqCnt = 16;

  typedef enum logic [2:0] {
    FllOff    = 3'd0,
    FllCoarse = 3'd1,
    FllFine   = 3'd2,
    FllFound  = 3'd3,
    FllTrack  = 3'd4
  } fll_state_e;

  // ---- Synchroniser and the reference's edge ---------------------------------------------------
  logic ref_s1_q, ref_s2_q, ref_s3_q, ref_rise;
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      ref_s1_q <= 1'b0;
      ref_s2_q <= 1'b0;
      ref_s3_q <= 1'b0;
    end else begin
      ref_s1_q <= refclk_i;
      ref_s2_q <= ref_s1_q;
      ref_s3_q <= ref_s2_q;
    end
  end
  assign ref_rise = ref_s2_q && !ref_s3_q;

  // ---- Base windows, window and count ----------------------------------------------------------
  // A window's count error is an up-counter (cnt_q) started at 1 - ref_cnt_i 2^j when the window
  // opens, so that at the closing tick it holds the cycles between the two ticks less the expected
  // count: the error itself, copied at the window's end (hold_q). Its start is a register of its
  // own (nexp_q = ~exp_q + 2, exp_q = ref_cnt_i << j a cycle before; j and ref_cnt_i held
  // through a window and for the skipped base window before it): no adder wider
  // than an increment sits in a 1 GHz cycle. The ticks are registered (tick_q, one cycle after
  // the edge: every window edge moves by the same cycle, the counts do not change). cnt_q stops at
  // 2^14 (a window that never closes, no reference; the error is clamped to 2047).
  fll_state_e  state_q;
  logic [3:0]  div_q, div_last;
  logic        tick, tick_q;         // a reference edge that ends a base window; registered
  logic [6:0]  ticks_q, ticks_next;  // base windows done in the open window
  logic signed [15:0] cnt_q, hold_q, nexp_q;
  logic [14:0] exp_q;                // ref_cnt_i << j, a cycle before nexp_q
  logic        skip_q;               // the next tick opens a window (after a code change)
  logic        first_q;              // the first tick after en_i loads the first trial code
  logic [2:0]  j;                    // the open window's length, 2^j base windows
  logic [2:0]  step_q;               // the fine search's window (0 .. 4) or the coarse bit (5 .. 0)
  logic        win_end, win_open;
  logic        at_last_q;            // ticks_q is the open window's last base window (registered)

  assign div_last = (ref_div_i == 4'd0) ? 4'd0 : ref_div_i - 4'd1;
  assign tick     = ref_rise && (div_q == div_last);

  always_comb begin
    unique case (state_q)
      FllCoarse: j = JCoarse;
      FllFine:   j = JFine0 + step_q;
      default:   j = JMon;
    endcase
  end

  // at_last_q: the comparison registered from ticks_next; j changes in the stages after a
  // window's end (below), so a base window must be longer than those 5 cycles: ref_cnt_i of at
  // least 8 (8 ns; 32 at the reset)
  assign win_end    = tick_q && !skip_q && !first_q && at_last_q;
  assign win_open   = tick_q && (skip_q || first_q || win_end);
  assign ticks_next = win_open ? 7'd0 : (tick_q ? ticks_q + 7'd1 : ticks_q);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      div_q     <= '0;
      tick_q    <= 1'b0;
      at_last_q <= 1'b0;
      ticks_q   <= '0;
      cnt_q     <= '0;
      hold_q    <= '0;
      nexp_q    <= '0;
      exp_q     <= '0;
    end else begin
      if (ref_rise) div_q <= (div_q >= div_last) ? 4'd0 : div_q + 4'd1;
      tick_q    <= tick;
      at_last_q <= (ticks_next == 7'((8'd1 << j) - 8'd1));
      ticks_q   <= ticks_next;
      exp_q     <= 15'({7'd0, ref_cnt_i} << j);
      nexp_q    <= $signed(~{1'b0, exp_q}) + 16'sd2;
      if (win_end) hold_q <= cnt_q;
      if (win_open)                     cnt_q <= nexp_q;
      else if (!(!cnt_q[15] && cnt_q[14])) cnt_q <= cnt_q + 16'sd1;
    end
  end

  // ---- The verdict, in four register stages after the window -----------------------------------
  // Stage 1 registers the window's count error (err_q, hold_q's copy); stage 2 the clamped
  // error, the monitor's verdicts and the fine move e 2^(8 - j) LSB (e clamped to -64..63, j = 3 +
  // step: a shift by 5 - step); stage 3 the moved fine code, clamped to 0..255; the search acts on
  // these registers at the stage after (stage 4, 4 cycles after the window's end, within the
  // skipped base window), so that no 1 GHz cycle holds more than one adder.
  logic               v0_q, v1_q, v2_q, v3_q;    // the stages hold a window's verdict
  logic signed [15:0] err_q;
  logic signed [12:0] move_q;
  logic               neg_q, within_q, lost_q;
  logic [7:0]         fine_new_q;
  logic signed [6:0]  e_sat;
  logic signed [12:0] move;
  logic signed [13:0] fine_sum;
  logic [7:0]         fine_new;
  logic [11:0]        err_sat;
  logic               up7, dn7, up12, dn12;     // err_q beyond -64..63, -2048..2047

  always_comb begin
    // beyond a range of a two's-complement value: the bits above it not all equal to the sign
    up7      = !err_q[15] && (|err_q[14:6]);
    dn7      = err_q[15] && !(&err_q[14:6]);
    up12     = !err_q[15] && (|err_q[14:11]);
    dn12     = err_q[15] && !(&err_q[14:11]);
    if (up7)       e_sat = 7'sd63;
    else if (dn7)  e_sat = -7'sd64;
    else           e_sat = err_q[6:0];
    move     = $signed({{6{e_sat[6]}}, e_sat}) <<< (3'd5 - step_q);
    if (up12)      err_sat = 12'h7FF;
    else if (dn12) err_sat = 12'h800;
    else           err_sat = err_q[11:0];
    fine_sum = $signed({6'd0, fine_o}) + $signed({move_q[12], move_q});
    if (fine_sum < 14'sd0)        fine_new = 8'd0;
    else if (fine_sum > 14'sd255) fine_new = 8'd255;
    else                          fine_new = fine_sum[7:0];
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      v0_q       <= 1'b0;
      v1_q       <= 1'b0;
      v2_q       <= 1'b0;
      v3_q       <= 1'b0;
      err_q      <= '0;
      move_q     <= '0;
      neg_q      <= 1'b0;
      within_q   <= 1'b0;
      lost_q     <= 1'b0;
      fine_new_q <= '0;
      err_o      <= '0;
    end else begin
      v0_q <= win_end && en_i;
      v1_q <= v0_q && en_i;
      v2_q <= v1_q && en_i;
      v3_q <= v2_q && en_i;
      if (v0_q) err_q <= hold_q;
      if (v1_q) begin
        err_o    <= err_sat;
        move_q   <= move;
        neg_q    <= err_q[15];
        within_q <= (err_q <= $signed({13'd0, mon_tol_i})) &&
                    (err_q >= -$signed({13'd0, mon_tol_i}));
        lost_q   <= (err_q > $signed(16'(ReacqCnt))) || (err_q < -$signed(16'(ReacqCnt)));
      end
      if (v2_q) fine_new_q <= fine_new;
    end
  end

  // ---- The search ------------------------------------------------------------------------------
  // a boundary step goes on in the direction of the first (up_q): never back, so that a target
  // between two coarse codes' windows [FineEdge, 255 - FineEdge] does not make it swing
  logic [1:0] retry_q;
  logic       up_q, low_end, high_end;
  assign low_end  = (fine_new_q < FineEdge) && (coarse_o != 6'd0) &&
                    ((retry_q == 2'd0) || !up_q);
  assign high_end = (fine_new_q > 8'(255 - FineEdge)) && (coarse_o != 6'd63) &&
                    ((retry_q == 2'd0) || up_q);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q   <= FllOff;
      coarse_o  <= CoarseReset;
      fine_o    <= FineReset;
      step_q    <= '0;
      skip_q    <= 1'b0;
      first_q   <= 1'b0;
      retry_q   <= '0;
      up_q      <= 1'b0;
      freq_ok_o <= 1'b0;
    end else if (!en_i) begin
      state_q   <= FllOff;
      skip_q    <= 1'b0;
      first_q   <= 1'b0;
      freq_ok_o <= 1'b0;
    end else begin
      if (tick_q && skip_q) skip_q <= 1'b0;
      // an acquisition window's end skips the next base window (the code changes in it)
      if (win_end && ((state_q == FllCoarse) || (state_q == FllFine))) skip_q <= 1'b1;
      unique case (state_q)
        FllOff: begin
          // from en_i: the first tick loads the first trial code, the next opens its window
          state_q <= FllCoarse;
          step_q  <= 3'd5;
          first_q <= 1'b1;
          retry_q <= '0;
        end
        FllCoarse: begin
          if (tick_q && first_q) begin
            coarse_o <= 6'd32;
            fine_o   <= FineHold;
            first_q  <= 1'b0;
            skip_q   <= 1'b1;
          end else if (v3_q) begin
            // keep the trial bit when the oscillator is at or above the target
            coarse_o <= (coarse_o & ~(6'd1 << step_q)) | (neg_q ? 6'd0 : (6'd1 << step_q)) |
                        ((step_q != 3'd0) ? (6'd1 << (step_q - 3'd1)) : 6'd0);
            if (step_q == 3'd0) begin
              state_q <= FllFine;
              fine_o  <= FineMid;
            end else begin
              step_q <= step_q - 3'd1;
            end
          end
        end
        FllFine: begin
          if (v3_q) begin
            if (step_q != 3'd4) begin
              fine_o <= fine_new_q;
              step_q <= step_q + 3'd1;
            end else if ((low_end || high_end) && (retry_q != 2'd2)) begin
              coarse_o <= low_end ? coarse_o - 6'd1 : coarse_o + 6'd1;
              up_q     <= high_end;
              fine_o   <= FineMid;
              step_q   <= '0;
              retry_q  <= retry_q + 2'd1;
            end else begin
              fine_o  <= fine_new_q;
              state_q <= FllFound;
            end
          end
        end
        FllFound, FllTrack: begin
          if (loop_run_i) state_q <= FllTrack;
          else            state_q <= FllFound;
          if (v2_q) begin
            freq_ok_o <= within_q;
            if (lost_q) begin
              // the frequency is lost: the fine search again from the middle, coarse kept
              state_q   <= FllFine;
              fine_o    <= FineMid;
              step_q    <= '0;
              retry_q   <= '0;
              skip_q    <= 1'b1;
              freq_ok_o <= 1'b0;
            end
          end
        end
        default: state_q <= FllOff;
      endcase
    end
  end

  assign done_o  = (state_q == FllFound) || (state_q == FllTrack);
  assign state_o = state_q;

endmodule
