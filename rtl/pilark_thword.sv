// The threshold-word engine: one pipeline, shared by the 20 samplers in turn, that finds the word
// sent to sampler q = 5 s + w: the signed code (-63..63) nearest V(a) + V(t) in volts, V the
// threshold DAC's signed curve (pilark_tables_pkg::vth_mv10, 0.1 mV a unit), a the sampler's
// adapted code and t its trim in effect (two's complement). The adapted code of slice s's
// samplers: w = 0 bottom data -T(THER_s), w = 2 top data +T(THER_s), w = 3 error THER_s (E(THER_s)
// in the eye check; in the two-level rules' inner window, inner_i, half of V(T(THER_s)): about
// the level-2 mean, 1/3 of the outer level), w = 1 middle data and w = 4 edge 0;
// T(c) = argmin_k |vth(k) - 2/3 vth(c)| and
// E(c) = argmin_k |vth(k) - 3/4 vth(c)| are the ROMs two_thirds and eye_code. A tie between two
// codes goes to the smaller magnitude (pilark.logic.regmap.nearest_code) unless the word in effect is
// the other one, which stays (pilark_codes; a tie keeps the word); a target beyond code 63's
// volts gives +-63 (the saturated sum); with a = 0 or t = 0 the word is the other code exactly.
//
// Round robin: sel_o steps 0, 1, .. 19, 0, .. one sampler a clock cycle; the sampler sel_o names
// has its THER, trim and eye_chk_i taken into stage S0 at the end of that cycle, and its word
// comes out (q_o, neg_o, mag_o) in the cycle before the ThPipe-th edge after that one, at which
// pilark_codes registers it: every cycle carries one sampler's word (from ThPipe cycles after a
// reset on, ready_o). A
// change of THER, a trim or eye_chk_i at a clock edge is thus in every sampler's word after
// ThLatency = ThRound + ThPipe edges (pilark_pkg: 20 + 5; the loops' WaitCycles count it).
//
// Pipeline (a stage a clock cycle; no ROM read and compare in one cycle):
//   S0  sampler sel_o: its THER (4:1) through the ROM T or E (or THER itself, or 0) -> |a| and
//       sign, and whether V(a) is halved (the error sampler in the inner window); its trim
//       (20:1) -> |t| and sign
//   S1  the ROM vth_mv10 of |a| and of |t|
//   S2  the signed sum of the two (V(a) halved where marked, 0.05 mV dropped), then its
//       magnitude, doubled: x2 = 2 |V(a) + V(t)|, and sign
//   CH  the magnitude's upper three bits h: the count of j = 1..7 with x2 > vth_pair(8 j), seven
//       comparisons against constants (vth_pair(k) = vth_mv10(k-1) + vth_mv10(k), the doubled
//       midpoint between codes k-1 and k)
//   RL  the ROM reads vth_pair(8 h + j), j = 1..7: the seven midpoints inside h's octave
//   CL  (combinational, into pilark_codes' code registers) the lower three bits l: the count of
//       j with x2 > vth_pair(8 h + j)
// The midpoints rise with the code, so m = 8 h + l is the largest code whose midpoint below lies
// under the target: the nearest code, a tie to the lower one; tie_o says that the target lies
// exactly on the midpoint above m, where pilark_codes keeps the code in effect if it is m + 1 (the
// one-code-a-cycle search of the earlier design stopped on a tie, coming from either side).
module pilark_thword import pilark_pkg::*; import pilark_tables_pkg::*; (
  input  logic                              clk_i,
  input  logic                              rst_ni,
  input  logic [NumSlices-1:0][CodeW-1:0]   ther_i,
  input  logic [NumSamplers-1:0][TrimW-1:0] trim_i,      // trims in effect (two's complement)
  input  logic                              eye_chk_i,   // error samplers at E(THER)
  input  logic                              inner_i,     // error samplers at V(T(THER)) / 2
  output logic [4:0]                        sel_o,       // the sampler taken in this cycle
  output logic                              ready_o,     // the pipeline holds words
  output logic [4:0]                        q_o,         // the sampler of this cycle's word
  output logic                              neg_o,       // the target is negative: -mag_o
  output logic                              tie_o,       // mag_o + 1 is as near as mag_o
  output logic [CodeW-1:0]                  mag_o
);

  localparam int unsigned Oct = 8;        // codes of an octave (the radix of the search)

  // ---- Round robin -----------------------------------------------------------------------------
  logic [4:0] sel_q;                      // sampler q = 5 s + w
  logic [2:0] w_q;                        // w of sel_q
  logic [1:0] s_q;                        // s of sel_q
  assign sel_o = sel_q;

  // The sampler whose word leaves CL in this cycle: ThPipe steps behind sel_q.
  logic [4:0] out_q;
  assign q_o = out_q;

  // The pipeline's registers have no reset: ready_o rises once a reset's first sampler has come
  // through them (pilark_codes writes no word before).
  logic [2:0] fill_q;
  assign ready_o = (fill_q == 3'(ThPipe));

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      sel_q  <= '0;
      w_q    <= '0;
      s_q    <= '0;
      out_q  <= 5'(NumSamplers - ThPipe);
      fill_q <= '0;
    end else begin
      if (!ready_o) begin
        fill_q <= fill_q + 3'd1;
      end
      if (w_q == 3'(SamplersPerSl - 1)) begin
        w_q <= '0;
        s_q <= s_q + 2'd1;                // NumSlices = 4: wraps with sel_q
      end else begin
        w_q <= w_q + 3'd1;
      end
      sel_q <= (sel_q == 5'(NumSamplers - 1)) ? '0 : sel_q + 5'd1;
      out_q <= (out_q == 5'(NumSamplers - 1)) ? '0 : out_q + 5'd1;
    end
  end

  // ---- S0: the adapted code's magnitude and sign; the trim's ----------------------------------
  logic [CodeW-1:0] ther, a_mag;
  logic [TrimW-1:0] trim;
  assign ther = ther_i[s_q];
  assign trim = trim_i[sel_q];

  always_comb begin
    unique case (w_q)
      3'(SmpBottom), 3'(SmpTop): a_mag = two_thirds(ther);
      3'(SmpErr):                a_mag = eye_chk_i ? eye_code(ther) :
                                         inner_i   ? two_thirds(ther) : ther;
      default:                   a_mag = '0;   // middle data, edge
    endcase
  end

  logic             an0_q, tn0_q, ah0_q;
  logic [CodeW-1:0] am0_q, tm0_q;
  always_ff @(posedge clk_i) begin
    am0_q <= a_mag;
    an0_q <= (w_q == 3'(SmpBottom));
    ah0_q <= (w_q == 3'(SmpErr)) && inner_i && !eye_chk_i;
    // -64 (outside -63..63) cannot come here: the search stays in -63..63 and pilark_regs clamps
    // a forced trim at the write
    tm0_q <= trim[TrimW-1] ? CodeW'(7'd0 - trim) : trim[CodeW-1:0];
    tn0_q <= trim[TrimW-1];
  end

  // ---- S1: volts ---------------------------------------------------------------------------------
  logic        an1_q, tn1_q;
  logic [10:0] va0, va1_q, vt1_q;
  assign va0 = vth_mv10(am0_q);
  always_ff @(posedge clk_i) begin
    va1_q <= ah0_q ? {1'b0, va0[10:1]} : va0;
    vt1_q <= vth_mv10(tm0_q);
    an1_q <= an0_q;
    tn1_q <= tn0_q;
  end

  // ---- S2: the target, doubled magnitude and sign ---------------------------------------------
  logic signed [12:0] tgt;
  logic [11:0]        tgt_abs;   // |target| <= 2 x 1393 < 2^12
  logic               n2_q;
  logic [12:0]        x2_q;

  assign tgt     = (an1_q ? -signed'({2'b00, va1_q}) : signed'({2'b00, va1_q})) +
                   (tn1_q ? -signed'({2'b00, vt1_q}) : signed'({2'b00, vt1_q}));
  assign tgt_abs = tgt[12] ? 12'(-tgt) : 12'(tgt);

  always_ff @(posedge clk_i) begin
    x2_q <= {tgt_abs, 1'b0};
    n2_q <= tgt[12];
  end

  // ---- CH: the octave, against constants --------------------------------------------------------
  logic [2:0]  h;
  logic        eb;         // x2 is exactly an octave's lower midpoint (a tie there)
  logic [2:0]  hh_q;
  logic        nh_q, eh_q;
  logic [12:0] xh_q;
  always_comb begin
    h  = '0;
    eb = 1'b0;
    for (int j = 1; j < Oct; j++) begin
      h  = h + 3'(x2_q > {1'b0, vth_pair(CodeW'(Oct * j))});
      eb = eb || (x2_q == {1'b0, vth_pair(CodeW'(Oct * j))});
    end
  end
  always_ff @(posedge clk_i) begin
    hh_q <= h;
    nh_q <= n2_q;
    eh_q <= eb;
    xh_q <= x2_q;
  end

  // ---- RL: the octave's midpoints from the ROM ------------------------------------------------
  logic [Oct-1:1][11:0] pr_q;
  logic [2:0]           hr_q;
  logic                 nr_q, er_q;
  logic [12:0]          xr_q;
  always_ff @(posedge clk_i) begin
    for (int j = 1; j < Oct; j++) begin
      pr_q[j] <= vth_pair({hh_q, 3'(j)});
    end
    hr_q <= hh_q;
    nr_q <= nh_q;
    er_q <= eh_q;
    xr_q <= xh_q;
  end

  // ---- CL: the code within the octave (registered by pilark_codes) ------------------------------
  // A tie: x2 is exactly the midpoint above m (one of the octave's, or the next octave's lower
  // one, which then leaves l at 7): the code above m is as near.
  logic [2:0] l;
  logic       tie;
  always_comb begin
    l   = '0;
    tie = er_q;
    for (int j = 1; j < Oct; j++) begin
      l   = l + 3'(xr_q > {1'b0, pr_q[j]});
      tie = tie || (xr_q == {1'b0, pr_q[j]});
    end
  end
  assign mag_o = {hr_q, l};
  assign neg_o = nr_q;
  assign tie_o = tie;

endmodule
