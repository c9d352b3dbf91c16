// The code outputs: adapted codes or their forced values, the threshold words, all registered
// (static levels to the analog lane that change only on a clk_i edge).
//
// Threshold word of sampler q = 5 s + w (signed, -63..63), before the trim:
//   w = 0 bottom data: -round(2/3 THER_s);  w = 1 middle data: 0;  w = 2 top data: +round(2/3
//   THER_s);  w = 3 error: THER_s;  w = 4 edge: 0.
// round(2/3 x) for x = 0..63 is ((4 x + 3) * 683) >> 12 (exact over that range: the constant
// 683/4096 exceeds 1/6 by 8.1e-5, less than the 1/6 margin of every quotient there). The word sent
// is that plus the sampler's trim, saturated to -63..63, as sign (1: word > 0) and magnitude.
// With OVR.th the forced word (clamped to -63..63) is sent instead; with OVR.trim the forced trims.
module pilark_codes import pilark_pkg::*; (
  input  logic                              clk_i,
  input  logic                              rst_ni,
  // adapted
  input  logic [NumSamplers-1:0][TrimW-1:0] trim_i,
  input  logic [NumSlices-1:0][CodeW-1:0]   ther_i,
  input  logic [NumSlices-1:0][CodeW-1:0]   tap_i,
  input  logic [CodeW-1:0]                  iir_m_i,
  input  logic [CodeW-1:0]                  iir_rc_i,
  input  logic                              cal_i,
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
  function automatic logic [CodeW-1:0] two_thirds(input logic [CodeW-1:0] x);
    return CodeW'(({10'd0, x, 2'b11} * 18'd683) >> 12);
  endfunction
  function automatic logic [7:0] sext8(input logic [TrimW-1:0] v);
    return {v[TrimW-1], v};
  endfunction
  function automatic logic is_pos(input logic [TrimW-1:0] v);
    return !v[TrimW-1] && (v != '0);
  endfunction
  function automatic logic [CodeW-1:0] mag(input logic [TrimW-1:0] v);
    return v[TrimW-1] ? CodeW'(7'd0 - v) : v[CodeW-1:0];
  endfunction

  // ---- Stage 1: two thirds of THER per slice, trims in effect --------------------------------
  logic [NumSlices-1:0][CodeW-1:0] two3_q, ther_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      two3_q     <= '0;
      ther_q     <= '0;
      trim_eff_o <= '0;
    end else begin
      for (int s = 0; s < NumSlices; s++) begin
        two3_q[s] <= two_thirds(ther_i[s]);
      end
      ther_q <= ther_i;
      for (int q = 0; q < NumSamplers; q++) begin
        trim_eff_o[q] <= ovr_trim_i ? clamp7(trim_f_i[q]) : trim_i[q];
      end
    end
  end

  // ---- Stage 2: threshold words --------------------------------------------------------------
  logic [NumSamplers-1:0][7:0]       adapted, sum;
  logic [NumSamplers-1:0][TrimW-1:0] word;
  always_comb begin
    adapted = '0;
    sum     = '0;
    word    = '0;
    for (int q = 0; q < NumSamplers; q++) begin
      unique case (q % SamplersPerSl)
        SmpBottom: adapted[q] = 8'd0 - {2'b00, two3_q[q / SamplersPerSl]};
        SmpTop:    adapted[q] = {2'b00, two3_q[q / SamplersPerSl]};
        SmpErr:    adapted[q] = {2'b00, ther_q[q / SamplersPerSl]};
        default:   adapted[q] = 8'd0;   // middle data, edge
      endcase
      sum[q] = adapted[q] + sext8(trim_eff_o[q]);
      if ($signed(sum[q]) > 8'sd63) begin
        word[q] = 7'd63;
      end else if ($signed(sum[q]) < -8'sd63) begin
        word[q] = 7'h41;   // -63
      end else begin
        word[q] = TrimW'(sum[q]);
      end
      if (ovr_th_i) begin
        word[q] = clamp7(th_f_i[q]);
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
      iir_r_o      <= IirRcStart[5:3];
      iir_c_o      <= IirRcStart[2:0];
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
      iir_rc_eff_o <= ovr_iir_rc_i ? iir_rc_f_i : iir_rc_i;
      iir_r_o      <= ovr_iir_rc_i ? iir_rc_f_i[5:3] : iir_rc_i[5:3];
      iir_c_o      <= ovr_iir_rc_i ? iir_rc_f_i[2:0] : iir_rc_i[2:0];
    end
  end

endmodule
