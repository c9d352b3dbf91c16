// Offset trim of the 20 samplers (cal_o high: the CTLE inputs shorted, taps and IIR amplitude 0,
// every adapted threshold 0).
//
// Each sampler's signed trim code (added to its threshold word) is found by a binary search over
// -63..63: from 0, TrimSteps steps of 32, 16, 8, 4, 2, 1 codes, each decided by the majority of
// the sampler's 256 decisions in one window (more than 128 ones: the sampler reads high, its
// threshold is below its input's zero, so the trim goes up; otherwise down). A final window at
// the reached code checks the result: a trim at +63 that still reads a majority of ones, or at
// -63 a majority of zeros, is one-sided at its limit: a saturation (sat_o[q], sticky until
// clear_i). Within the range the search ends within one code of the 50 % point.
//
// Serial update: every sampler counts its window's ones in its own counter, but one shared unit
// takes the decisions. From a window's step (step_i) on, for 20 cycles, it decides one sampler a
// cycle from that sampler's majority and updates its trim (search windows) or its saturation
// flag (the check window): the sampler that the threshold-word engine (pilark_thword) takes in
// the next cycle, sel_i + 1, so that each new trim goes into the engine's round at once and is in
// its word within pilark_pkg's ThLatency of the step, as a parallel update's would be. done_o
// rises after the check window's pass (20 cycles after its step). The same 7 windows and the same
// decisions as a parallel search.
// The counters run in every phase (cleared outside the counting cycles, which the start state
// and every phase change begin with). Ten of the twenty are window sums of the sequencer's loops,
// lent while those do not step (lent_i, pilark_pkg::TrimLent), among them the error samplers',
// which also give the threshold coarse phase its verdict (err_high_o).
// Forced trims (OVR.trim, ovr_i): the trim registers here are the trims in effect, forced or
// found. While ovr_i is set they hold, the search writes none of them, and a TRIM[q] write
// (pilark_regs' strobe we_i, the sampler wq_i and the value wval_i, clamped to -63..63 there) loads
// trim q through the search's own write path (its sampler decoder, the index and value multiplexed
// in); clear_i (the sequencer's start state, at the reset and at every CTRL.restart) clears them
// only while ovr_i is 0, so that a restart keeps the forced trims. While ovr_i is 0 a write is
// ignored. Clearing OVR.trim leaves the trims where they are until the sequencer's next start
// state (a CTRL.restart, or the one in progress), which clears them; its trim phase then searches
// from 0.
module pilark_trim import pilark_pkg::*; (
  input  logic                              clk_i,
  input  logic                              rst_ni,
  input  logic                              clear_i,
  input  logic                              en_i,
  input  logic                              acc_en_i,
  input  logic                              step_i,
  input  logic [NumSamplers-1:0][3:0]       ones_i,
  // the window counts of the samplers in TrimLent (pilark_pkg), from the sequencer's loops
  input  logic [NumSamplers-1:0][TrimCntW-1:0] lent_i,
  input  logic [4:0]                        sel_i,    // the engine's sampler this cycle
  // forced trims: OVR.trim and the TRIM[q] write (pilark_regs)
  input  logic                              ovr_i,
  input  logic                              we_i,
  input  logic [4:0]                        wq_i,
  input  logic [TrimW-1:0]                  wval_i,
  output logic [NumSamplers-1:0][TrimW-1:0] trim_o,   // signed
  output logic                              done_o,
  output logic [NumSamplers-1:0]            sat_o,
  // the threshold coarse phase's verdict (pilark_ther), from the same counters: the error
  // sampler of slice s read one on more than CoarseMaxOnes of the window's 256 decisions
  output logic [NumSlices-1:0]              err_high_o
);

  logic [2:0]                           idx_q;     // search step 0..5, 6: the check window
  logic [NumSamplers-1:0][TrimCntW-1:0] ones_q;    // own counters (the others: lent_i)
  logic [NumSamplers-1:0][TrimCntW-1:0] wcnt;      // every sampler's window count
  logic [NumSamplers-1:0]               high_q;    // the window's verdicts, for the pass
  logic [NumSamplers-1:0]               high;      // every sampler's verdict on its count now
  logic                                 busy_q;    // in a serial pass, after its first cycle
  logic [4:0]                           cnt_q;     // samplers updated so far in the pass
  logic [4:0]                           k, cnt;    // the sampler updated in this cycle
  logic [TrimW-1:0]                     cur, step_size;
  logic                                 hi, start, pass, last;

  always_comb begin
    start     = en_i && step_i && !done_o && !busy_q;
    pass      = start || busy_q;
    cnt       = start ? 5'd0 : cnt_q;
    last      = (cnt == 5'(NumSamplers - 1));
    k         = (sel_i == 5'(NumSamplers - 1)) ? 5'd0 : sel_i + 5'd1;
    cur       = trim_o[k];
    for (int q = 0; q < NumSamplers; q++) begin
      wcnt[q] = TrimLent[q] ? lent_i[q] : ones_q[q];
      high[q] = (wcnt[q] > TrimCntW'(TrimHalf));
    end
    // the first sampler of a pass from the counts, the others from the registered verdicts
    hi        = start ? high[k] : high_q[k];
    step_size = 7'd32 >> idx_q;
    for (int s = 0; s < NumSlices; s++) begin
      err_high_o[s] = (wcnt[SamplersPerSl * s + SmpErr] > TrimCntW'(CoarseMaxOnes));
    end
  end

  // The window counters have no reset: they are cleared outside the counting cycles (the first
  // WaitCycles of every window, from the reset on). At the step they hold the whole window; its
  // majorities are registered there for the rest of the pass.
  // Each own counter plus this cycle's ones, through a ripple of full adders (pilark_pkg::fa3;
  // at most 256 ones in a window: no carry out of TrimCntW bits).
  logic [NumSamplers-1:0][TrimCntW-1:0] ones_nx;
  logic [TrimCntW-1:0]                  ones_a, ones_b, ones_s;
  logic [1:0]                           ones_f;
  logic                                 ones_k;
  always_comb begin
    for (int q = 0; q < NumSamplers; q++) begin
      ones_a = ones_q[q];
      ones_b = TrimCntW'(ones_i[q]);
      ones_k = 1'b0;
      for (int i = 0; i < TrimCntW; i++) begin
        ones_f    = fa3(ones_a[i], ones_b[i], ones_k);
        ones_s[i] = ones_f[0];
        ones_k    = ones_f[1];
      end
      ones_nx[q] = ones_s;
    end
  end
  always_ff @(posedge clk_i) begin
    for (int q = 0; q < NumSamplers; q++) begin
      ones_q[q] <= (acc_en_i && !TrimLent[q]) ? ones_nx[q] : '0;
    end
    if (start) begin
      high_q <= high;
    end
  end

  // The trims are held as their complements (the kit's one flop with a reset has only an inverted
  // output, which so gives the trim with no inverter after it).
  logic [NumSamplers-1:0][TrimW-1:0] trim_n_q;
  assign trim_o = ~trim_n_q;

  // The trims' one write path: the search's step, or under ovr_i the port write.
  logic             t_en;
  logic [4:0]       t_q;
  logic [TrimW-1:0] t_val;
  always_comb begin
    if (ovr_i) begin
      t_en  = we_i;
      t_q   = wq_i;
      t_val = wval_i;
    end else begin
      t_en  = pass && (idx_q < 3'(TrimSteps));   // (with clear_i the trims clear, below)
      t_q   = k;
      t_val = hi ? cur + step_size : cur - step_size;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      trim_n_q <= '1;
    end else if (clear_i && !ovr_i) begin
      trim_n_q <= '1;
    end else begin
      for (int q = 0; q < NumSamplers; q++) begin
        if (t_en && (t_q == 5'(q))) begin
          trim_n_q[q] <= ~t_val;
        end
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      idx_q  <= '0;
      busy_q <= 1'b0;
      cnt_q  <= '0;
      done_o <= 1'b0;
      sat_o  <= '0;
    end else if (clear_i) begin
      idx_q  <= '0;
      busy_q <= 1'b0;
      cnt_q  <= '0;
      done_o <= 1'b0;
      sat_o  <= '0;
    end else begin
      if (pass) begin
        if (idx_q >= 3'(TrimSteps)) begin
          sat_o[k] <= ((cur == 7'(TrimMax)) && hi) || ((cur == 7'(-TrimMax)) && !hi);
        end
        cnt_q  <= cnt + 5'd1;
        busy_q <= !last;
        if (last) begin
          if (idx_q < 3'(TrimSteps)) begin
            idx_q <= idx_q + 3'd1;
          end else begin
            done_o <= 1'b1;
          end
        end
      end
    end
  end

endmodule
