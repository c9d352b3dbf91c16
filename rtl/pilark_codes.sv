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
  // The data thresholds' magnitude for a THER code: the ROM T (header).
  function automatic logic [CodeW-1:0] two_thirds(input logic [CodeW-1:0] x);
    logic [CodeW-1:0] r;
    unique case (x)
      6'd0: r = 6'd0;     6'd1: r = 6'd1;     6'd2: r = 6'd1;     6'd3: r = 6'd2;
      6'd4: r = 6'd3;     6'd5: r = 6'd3;     6'd6: r = 6'd4;     6'd7: r = 6'd5;
      6'd8: r = 6'd5;     6'd9: r = 6'd6;     6'd10: r = 6'd6;    6'd11: r = 6'd7;
      6'd12: r = 6'd7;    6'd13: r = 6'd8;    6'd14: r = 6'd8;    6'd15: r = 6'd9;
      6'd16: r = 6'd10;   6'd17: r = 6'd10;   6'd18: r = 6'd11;   6'd19: r = 6'd12;
      6'd20: r = 6'd12;   6'd21: r = 6'd13;   6'd22: r = 6'd14;   6'd23: r = 6'd14;
      6'd24: r = 6'd15;   6'd25: r = 6'd16;   6'd26: r = 6'd16;   6'd27: r = 6'd17;
      6'd28: r = 6'd18;   6'd29: r = 6'd18;   6'd30: r = 6'd19;   6'd31: r = 6'd20;
      6'd32: r = 6'd20;   6'd33: r = 6'd21;   6'd34: r = 6'd21;   6'd35: r = 6'd21;
      6'd36: r = 6'd22;   6'd37: r = 6'd22;   6'd38: r = 6'd22;   6'd39: r = 6'd23;
      6'd40: r = 6'd23;   6'd41: r = 6'd23;   6'd42: r = 6'd23;   6'd43: r = 6'd23;
      6'd44: r = 6'd24;   6'd45: r = 6'd24;   6'd46: r = 6'd24;   6'd47: r = 6'd24;
      6'd48: r = 6'd24;   6'd49: r = 6'd24;   6'd50: r = 6'd25;   6'd51: r = 6'd25;
      6'd52: r = 6'd25;   6'd53: r = 6'd25;   6'd54: r = 6'd25;   6'd55: r = 6'd25;
      6'd56: r = 6'd25;   6'd57: r = 6'd25;   6'd58: r = 6'd25;   6'd59: r = 6'd26;
      6'd60: r = 6'd26;   6'd61: r = 6'd26;   6'd62: r = 6'd26;   6'd63: r = 6'd26;
      default: r = 6'd0;
    endcase
    return r;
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

  // ---- Stage 1: the data thresholds T(THER) per slice, trims in effect ---------------------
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
