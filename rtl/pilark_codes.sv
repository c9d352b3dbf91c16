// The code outputs: adapted codes or their forced values, the threshold words, all registered
// (static levels to the analog lane that change only on a clk_i edge).
//
// Threshold word of sampler q = 5 s + w (signed, -63..63), before the trim:
//   w = 0 bottom data: -T(THER_s);  w = 1 middle data: 0;  w = 2 top data: +T(THER_s);
//   w = 3 error: THER_s;  w = 4 edge: 0.
// T(c) is the code whose threshold is two thirds of code c's threshold in volts (the PAM4 eye
// centres at +-2/3 of the outer level), not 2/3 of the code: the threshold DAC compresses (3.4 mV
// per code near 0, 87 mV at code 32, 108 mV at 63; circuits/cml_sampler.sp header at tt, with the
// lane bench's sampler_dc above code 32, as pilark.stated.VTH_POINTS), so round(2/3 c) put the
// top data threshold at 95.8 mV for a THER of 60 (106.7 mV), 11 mV under the outer level, where
// T(60) = 26 gives 71.0 mV. T is the ROM below, argmin_k |vth(k) - 2/3 vth(c)| over that table
// (tests/test_rtl_codes.py recomputes it from pilark.stated.vth_table). The word sent is that
// plus the sampler's trim, saturated to -63..63, as sign (1: word > 0) and magnitude.
// With OVR.th the forced word (clamped to -63..63) is sent instead; with OVR.trim the forced trims.
// The ROMs (T, E, tau_rc) are in the generated pilark_tables_pkg (pilark/regmap.py --tables).
// Eye check (eye_chk_i, pilark_seq's SeqEyeChk): the error sampler's adapted word is E(THER), the
// code nearest 3/4 of THER in volts, in place of THER.
// IIR time constant: the loop's code (and IIR_RC's force value) is a rank of the tau-sorted
// index; {iir_r_o, iir_c_o} = tau_rc(rank). The {r, c} index itself is not monotonic in tau
// (index 15 = 124 ps, index 16 = 31 ps on the stated table), the rank is.
module pilark_codes import pilark_pkg::*; import pilark_tables_pkg::*; (
  input  logic                              clk_i,
  input  logic                              rst_ni,
  // adapted
  input  logic [NumSamplers-1:0][TrimW-1:0] trim_i,
  input  logic [NumSlices-1:0][CodeW-1:0]   ther_i,
  input  logic [NumSlices-1:0][CodeW-1:0]   tap_i,
  input  logic [CodeW-1:0]                  iir_m_i,
  input  logic [CodeW-1:0]                  iir_rc_i,
  input  logic                              cal_i,
  input  logic                              eye_chk_i,   // error samplers at E(THER)
  // overrides and forced values
  input  logic                              ovr_trim_i,
  input  logic                              ovr_th_i,
  input  logic                              ovr_tap_i,
  input  logic                              ovr_iir_m_i,
  input  logic                              ovr_iir_rc_i,
  input  logic                              ovr_cal_i,
  input  logic [NumSamplers-1:0][TrimW-1:0] trim_f_i,
  input  logic [NumSamplers-1:0][TrimW-1:0] th_f_i,
  input  logic [NumSlices-1:0][CodeW-1:0]   tap_f_i,
  input  logic [CodeW-1:0]                  iir_m_f_i,
  input  logic [CodeW-1:0]                  iir_rc_f_i,
  input  logic                              cal_f_i,
  // outputs to the lane
  output logic                              cal_o,
  output logic [NumSlices*CodeW-1:0]        tap_o,
  output logic [NumSamplers-1:0]            th_sign_o,
  output logic [NumSamplers*CodeW-1:0]      th_mag_o,
  output logic [CodeW-1:0]                  iir_m_o,
  output logic [2:0]                        iir_r_o,
  output logic [2:0]                        iir_c_o,
  // codes in effect, for the register read-back
  output logic [NumSamplers-1:0][TrimW-1:0] trim_eff_o,
  output logic [NumSamplers-1:0][TrimW-1:0] th_eff_o,
  output logic [CodeW-1:0]                  iir_rc_eff_o
);

  function automatic logic [TrimW-1:0] clamp7(input logic [TrimW-1:0] v);
    // -64 (the one two's-complement value outside -63..63) becomes -63.
    return (v == 7'h40) ? 7'h41 : v;
  endfunction

  // Functions on whole elements (Icarus 13 does not take a bit select after a variable index into
  // a packed array).
  function automatic logic [7:0] sext8(input logic [TrimW-1:0] v);
    return {v[TrimW-1], v};
  endfunction
  function automatic logic is_pos(input logic [TrimW-1:0] v);
    return !v[TrimW-1] && (v != '0);
  endfunction
  function automatic logic [CodeW-1:0] mag(input logic [TrimW-1:0] v);
    return v[TrimW-1] ? CodeW'(7'd0 - v) : v[CodeW-1:0];
  endfunction

  // ---- Stage 1: the data thresholds T(THER) per slice, trims in effect ---------------------
  logic [NumSlices-1:0][CodeW-1:0] two3_q, ther_q;
  logic [CodeW-1:0]                rank;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      two3_q     <= '0;
      ther_q     <= '0;
      trim_eff_o <= '0;
    end else begin
      for (int s = 0; s < NumSlices; s++) begin
        two3_q[s] <= two_thirds(ther_i[s]);
      end
      for (int s = 0; s < NumSlices; s++) begin
        ther_q[s] <= eye_chk_i ? eye_code(ther_i[s]) : ther_i[s];
      end
      for (int q = 0; q < NumSamplers; q++) begin
        trim_eff_o[q] <= ovr_trim_i ? clamp7(trim_f_i[q]) : trim_i[q];
      end
    end
  end

  assign rank = ovr_iir_rc_i ? iir_rc_f_i : iir_rc_i;

  // ---- Stage 2: targets in volts -----------------------------------------------------------
  // Sampler q's adapted code a (bottom -T, top +T, error THER or E(THER), others 0) and trim t:
  // the word sent is the code nearest V(a) + V(t), V the threshold DAC's signed curve in 0.1 mV
  // (pilark_tables_pkg::vth_mv10), not a + t: the DAC compresses (3.4 mV a code near 0, 0.45 mV
  // near code 58), so a trim of k codes found at a = 0 (the trim phase) is worth its volts only
  // there. target_q registers V(a) + V(t); direct_q says the word is exact without a search (a or
  // t is 0, or OVR.th forces the word) and direct_word_q holds it.
  function automatic logic signed [12:0] vs(input logic [TrimW-1:0] v);   // V of a signed code
    logic signed [12:0] m;
    m = signed'({2'b00, vth_mv10(mag(v))});
    return v[TrimW-1] ? -m : m;
  endfunction

  logic [NumSamplers-1:0][TrimW-1:0]  adapted;
  logic [NumSamplers-1:0][7:0]        sum;
  logic [NumSamplers-1:0][TrimW-1:0]  sum_sat;
  always_comb begin
    adapted = '0;
    sum     = '0;
    sum_sat = '0;
    for (int q = 0; q < NumSamplers; q++) begin
      unique case (q % SamplersPerSl)
        SmpBottom: adapted[q] = 7'd0 - {1'b0, two3_q[q / SamplersPerSl]};
        SmpTop:    adapted[q] = {1'b0, two3_q[q / SamplersPerSl]};
        SmpErr:    adapted[q] = {1'b0, ther_q[q / SamplersPerSl]};
        default:   adapted[q] = 7'd0;   // middle data, edge
      endcase
      sum[q] = sext8(adapted[q]) + sext8(trim_eff_o[q]);   // exact when a or t is 0
      if ($signed(sum[q]) > 8'sd63) begin
        sum_sat[q] = 7'd63;
      end else if ($signed(sum[q]) < -8'sd63) begin
        sum_sat[q] = 7'h41;   // -63
      end else begin
        sum_sat[q] = TrimW'(sum[q]);
      end
    end
  end

  logic [NumSamplers-1:0][12:0]      target_q;
  logic [NumSamplers-1:0]            direct_q;
  logic [NumSamplers-1:0][TrimW-1:0] direct_word_q;
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      target_q      <= '0;
      direct_q      <= '1;
      direct_word_q <= '0;
    end else begin
      for (int q = 0; q < NumSamplers; q++) begin
        target_q[q]      <= vs(adapted[q]) + vs(trim_eff_o[q]);
        direct_q[q]      <= ovr_th_i || (adapted[q] == '0) || (trim_eff_o[q] == '0);
        direct_word_q[q] <= ovr_th_i ? clamp7(th_f_i[q]) : sum_sat[q];
      end
    end
  end

  // ---- Stage 3: the search -------------------------------------------------------------------
  // The word moves one code a cycle towards the code nearest the target: up when the target is
  // above the midpoint to the next code, down when below the midpoint to the previous one
  // (compared doubled: 2 target against vth_pair, the sum of the two codes' volts). The curve is
  // monotonic, so the word stops at the nearest code (a tie keeps the word), within |change|
  // cycles of a change: one or two codes for a loop's step (the loops step once a window of 40
  // cycles and discard the first 8), up to about 30 for the eye check (which waits 64 cycles).
  function automatic logic signed [13:0] pair_up(input logic [TrimW-1:0] w);  // Vs(w) + Vs(w+1)
    logic signed [13:0] p;
    if (!w[TrimW-1]) p = signed'({2'b00, vth_pair(CodeW'(w[CodeW-1:0] + 1'b1))});
    else             p = -signed'({2'b00, vth_pair(mag(w))});
    return p;
  endfunction
  function automatic logic signed [13:0] pair_dn(input logic [TrimW-1:0] w);  // Vs(w-1) + Vs(w)
    logic signed [13:0] p;
    if (!w[TrimW-1] && (w != '0)) p = signed'({2'b00, vth_pair(w[CodeW-1:0])});
    else                          p = -signed'({2'b00, vth_pair(CodeW'(mag(w) + 1'b1))});
    return p;
  endfunction

  logic [NumSamplers-1:0][TrimW-1:0] word;
  always_comb begin
    word = '0;
    for (int q = 0; q < NumSamplers; q++) begin
      word[q] = th_eff_o[q];
      if (direct_q[q]) begin
        word[q] = direct_word_q[q];
      end else if ((th_eff_o[q] != 7'd63) &&
                   ($signed({target_q[q], 1'b0}) > pair_up(th_eff_o[q]))) begin
        word[q] = th_eff_o[q] + 1'b1;
      end else if ((th_eff_o[q] != 7'h41) &&
                   ($signed({target_q[q], 1'b0}) < pair_dn(th_eff_o[q]))) begin
        word[q] = th_eff_o[q] - 1'b1;
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      cal_o        <= 1'b1;
      tap_o        <= '0;
      th_sign_o    <= '0;
      th_mag_o     <= '0;
      th_eff_o     <= '0;
      iir_m_o      <= IirMStart;
      {iir_r_o, iir_c_o} <= tau_rc(IirRcStart);
      iir_rc_eff_o <= IirRcStart;
    end else begin
      cal_o <= ovr_cal_i ? cal_f_i : cal_i;
      for (int s = 0; s < NumSlices; s++) begin
        tap_o[CodeW*s +: CodeW] <= ovr_tap_i ? tap_f_i[s] : tap_i[s];
      end
      for (int q = 0; q < NumSamplers; q++) begin
        th_eff_o[q]                <= word[q];
        th_sign_o[q]               <= is_pos(word[q]);
        th_mag_o[CodeW*q +: CodeW] <= mag(word[q]);
      end
      iir_m_o      <= ovr_iir_m_i ? iir_m_f_i : iir_m_i;
      iir_rc_eff_o <= rank;
      {iir_r_o, iir_c_o} <= tau_rc(rank);
    end
  end

endmodule
