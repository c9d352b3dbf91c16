// Register block on clk_i: the map of pilark_regmap_pkg (generated from pilark/logic/regmap.py).
//
// Writes take effect at the clk_i edge where reg_we_i is high; reads are combinational from
// registers (reg_rdata_o follows reg_addr_i), and an address outside the map reads 0. A w1p field
// gives a one-cycle pulse in the cycle after the write. A frc register has no storage here: its
// write is decoded here once into a strobe per group, the array index and the value (TRIM and TH
// clamped to -63..63, TH converted to the sign and magnitude sent), and loads the register that
// drives the code (pilark_codes: the threshold words, taps, IIR amplitude and tau rank;
// pilark_trim: the trims), which takes it while the group's OVR bit is set and ignores it while
// the bit is 0; the read is the code in effect (forced or adapted), that register itself. The
// index is the address less the array's offset; the arrays sit on multiples of their sizes
// rounded up to a power of two (TAP 0x10, TRIM 0x20, TH 0x40), so it is the address's low bits.
// It is decoded where the register is: the threshold words and the trims have a sampler decoder
// for the engine's and the search's writes already, which the port write shares under the
// override, where twenty strobes from here would need a second set of enables. The CTLE codes are
// a plain register, and so are the clock recovery's controls (CDR_CTRL, CDR_LOCK, CDR_CODE,
// CDR_ACQ: pilark_cdr's inputs); CDR_STATUS and CDR_INTEG read pilark_cdr's registered outputs.
module pilark_regs import pilark_pkg::*; import pilark_regmap_pkg::*; (
  input  logic                              clk_i,
  input  logic                              rst_ni,
  input  logic                              we_i,
  input  logic [7:0]                        addr_i,
  input  logic [15:0]                       wdata_i,
  output logic [15:0]                       rdata_o,
  // control
  output logic                              restart_o,
  output logic                              prbs_clr_o,
  output logic                              bubble_clr_o,
  output logic                              bg_adapt_o,
  output logic                              cal_val_o,
  output logic                              edge_mode_o,
  output logic                              two_level_o,
  output logic                              ovr_trim_o,
  output logic                              ovr_th_o,
  output logic                              ovr_tap_o,
  output logic                              ovr_iir_m_o,
  output logic                              ovr_iir_rc_o,
  output logic                              ovr_cal_o,
  output logic [2:0]                        ctle_rd_o,
  output logic [2:0]                        ctle_cd_o,
  // frc writes: a strobe per group in the write's cycle, the array index and the value
  output logic                              trim_we_o,
  output logic                              th_we_o,
  output logic                              tap_we_o,
  output logic                              iir_m_we_o,
  output logic                              iir_rc_we_o,
  output logic [4:0]                        trim_idx_o,   // sampler q of TRIM[q]
  output logic [4:0]                        th_idx_o,     // sampler q of TH[q]
  output logic [1:0]                        tap_idx_o,    // slice s of TAP[s]
  output logic [TrimW-1:0]                  trim_val_o,   // clamped to -63..63
  output logic [TrimW-1:0]                  th_val_o,     // {word > 0, |word|}, clamped
  output logic [CodeW-1:0]                  tap_val_o,
  output logic [CodeW-1:0]                  iir_m_val_o,
  output logic [CodeW-1:0]                  iir_rc_val_o,
  // clock recovery (pilark_cdr)
  output logic                              cdr_en_o,
  output logic                              cdr_pd_mode_o,
  output logic [4:0]                        cdr_pd_margin_o,
  output logic [2:0]                        cdr_kp_o,
  output logic [3:0]                        cdr_ki_o,
  output logic [2:0]                        cdr_kp_acq_o,
  output logic [3:0]                        cdr_ki_acq_o,
  output logic [3:0]                        cdr_lock_win_o,
  output logic [3:0]                        cdr_lock_frac_o,
  output logic [3:0]                        cdr_lock_n_o,
  output logic [5:0]                        cdr_coarse_o,
  output logic [7:0]                        cdr_fine_start_o,
  // status and codes in effect
  input  seq_state_e                        state_i,
  input  logic                              cal_done_i,
  input  logic                              fail_i,
  input  logic                              prbs_lock_i,
  input  logic                              cal_i,
  input  logic [15:0]                       fail_cause_i,
  input  logic [NumSlices-1:0]              sat_tap_i,
  input  logic [NumSlices-1:0]              sat_ther_i,
  input  logic [NumSlices-1:0]              eye_closed_i,
  input  logic [NumSamplers-1:0]            sat_trim_i,
  input  logic [15:0]                       prbs_err_i,
  input  logic [15:0]                       bubbles_i,
  input  logic [15:0]                       cal_time_i,    // cycles / 64
  input  logic [CodeW-1:0]                  iir_m_i,
  input  logic [CodeW-1:0]                  iir_rc_i,
  input  logic [NumSlices*CodeW-1:0]        tap_i,
  input  logic [NumSlices-1:0][CodeW-1:0]   ther_i,
  input  logic [NumSamplers-1:0][TrimW-1:0] trim_i,
  input  logic [NumSamplers-1:0]            th_sign_i,   // the threshold words sent
  input  logic [NumSamplers*CodeW-1:0]      th_mag_i,
  input  logic                              cdr_locked_i,
  input  logic                              cdr_acq_i,     // the acquisition gains in use
  input  logic [1:0]                        cdr_near_end_i,
  input  logic [7:0]                        cdr_fine_i,    // the fine code in effect
  input  logic [15:0]                       cdr_integ_i    // the integral's upper 16 bits (8.8)
);

  // ---- Address decode --------------------------------------------------------------------------
  function automatic logic in_array(input logic [7:0] a, input logic [7:0] base,
                                    input logic [8:0] count);
    return (a >= base) && ({1'b0, a} < {1'b0, base} + count);
  endfunction


  logic wr_ctrl, wr_ovr, wr_ctle, wr_cdr_ctrl, wr_cdr_lock, wr_cdr_code;
  logic wr_cdr_acq;
  assign wr_ctrl   = we_i && (addr_i == PILARK_CTRL_OFFSET);
  assign wr_ovr    = we_i && (addr_i == PILARK_OVR_OFFSET);
  assign wr_ctle   = we_i && (addr_i == PILARK_CTLE_OFFSET);
  assign wr_cdr_ctrl = we_i && (addr_i == PILARK_CDR_CTRL_OFFSET);
  assign wr_cdr_lock = we_i && (addr_i == PILARK_CDR_LOCK_OFFSET);
  assign wr_cdr_code = we_i && (addr_i == PILARK_CDR_CODE_OFFSET);
  assign wr_cdr_acq  = we_i && (addr_i == PILARK_CDR_ACQ_OFFSET);

  // ---- frc writes: the strobes, the index, the values ------------------------------------------
  // Trims and words are clamped to -63..63 once at the write (-64, the one two's-complement value
  // outside, becomes -63); a word is converted to the sign and magnitude that pilark_codes sends.
  assign trim_we_o   = we_i && in_array(addr_i, PILARK_TRIM_OFFSET, 9'(PILARK_TRIM_COUNT));
  assign th_we_o     = we_i && in_array(addr_i, PILARK_TH_OFFSET, 9'(PILARK_TH_COUNT));
  assign tap_we_o    = we_i && in_array(addr_i, PILARK_TAP_OFFSET, 9'(PILARK_TAP_COUNT));
  assign iir_m_we_o  = we_i && (addr_i == PILARK_IIR_M_OFFSET);
  assign iir_rc_we_o = we_i && (addr_i == PILARK_IIR_RC_OFFSET);
  logic [7:0] trim_off, th_off, tap_off;
  assign trim_off   = addr_i - PILARK_TRIM_OFFSET;
  assign th_off     = addr_i - PILARK_TH_OFFSET;
  assign tap_off    = addr_i - PILARK_TAP_OFFSET;
  assign trim_idx_o = trim_off[4:0];
  assign th_idx_o   = th_off[4:0];
  assign tap_idx_o  = tap_off[1:0];
  logic unused_off;   // the offsets' upper bits: the range checks above cover them
  assign unused_off = ^{trim_off[7:5], th_off[7:5], tap_off[7:2]};

  logic [TrimW-1:0] wr_word;
  always_comb begin
    wr_word    = wdata_i[PILARK_TH_WORD_LSB +: PILARK_TH_WORD_WIDTH];
    wr_word    = (wr_word == 7'h40) ? 7'h41 : wr_word;
    th_val_o   = {!wr_word[TrimW-1] && (wr_word != '0),
                  wr_word[TrimW-1] ? CodeW'(7'd0 - wr_word) : wr_word[CodeW-1:0]};
    trim_val_o = wdata_i[PILARK_TRIM_TRIM_LSB +: PILARK_TRIM_TRIM_WIDTH];
    trim_val_o = (trim_val_o == 7'h40) ? 7'h41 : trim_val_o;
  end
  assign tap_val_o    = wdata_i[PILARK_TAP_TAP_LSB +: PILARK_TAP_TAP_WIDTH];
  assign iir_m_val_o  = wdata_i[PILARK_IIR_M_M_LSB +: PILARK_IIR_M_M_WIDTH];
  assign iir_rc_val_o = wdata_i[PILARK_IIR_RC_INDEX_LSB +: PILARK_IIR_RC_INDEX_WIDTH];

  // ---- Registers -------------------------------------------------------------------------------
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      restart_o    <= 1'b0;
      prbs_clr_o   <= 1'b0;
      bubble_clr_o <= 1'b0;
      bg_adapt_o   <= PILARK_CTRL_BG_ADAPT_RESVAL;
      cal_val_o    <= PILARK_CTRL_CAL_VAL_RESVAL;
      edge_mode_o  <= PILARK_CTRL_EDGE_MODE_RESVAL;
      two_level_o  <= PILARK_CTRL_TWO_LEVEL_RESVAL;
      ovr_trim_o   <= PILARK_OVR_TRIM_RESVAL;
      ovr_th_o     <= PILARK_OVR_TH_RESVAL;
      ovr_tap_o    <= PILARK_OVR_TAP_RESVAL;
      ovr_iir_m_o  <= PILARK_OVR_IIR_M_RESVAL;
      ovr_iir_rc_o <= PILARK_OVR_IIR_RC_RESVAL;
      ovr_cal_o    <= PILARK_OVR_CAL_RESVAL;
      ctle_rd_o    <= PILARK_CTLE_RD_RESVAL;
      ctle_cd_o    <= PILARK_CTLE_CD_RESVAL;
      cdr_en_o         <= PILARK_CDR_CTRL_EN_RESVAL;
      cdr_pd_mode_o    <= PILARK_CDR_CTRL_PD_MODE_RESVAL;
      cdr_pd_margin_o  <= PILARK_CDR_CTRL_PD_MARGIN_RESVAL;
      cdr_kp_o         <= PILARK_CDR_CTRL_KP_RESVAL;
      cdr_ki_o         <= PILARK_CDR_CTRL_KI_RESVAL;
      cdr_kp_acq_o     <= PILARK_CDR_ACQ_KP_ACQ_RESVAL;
      cdr_ki_acq_o     <= PILARK_CDR_ACQ_KI_ACQ_RESVAL;
      cdr_lock_win_o   <= PILARK_CDR_LOCK_LOCK_WIN_RESVAL;
      cdr_lock_frac_o  <= PILARK_CDR_LOCK_LOCK_FRAC_RESVAL;
      cdr_lock_n_o     <= PILARK_CDR_LOCK_LOCK_N_RESVAL;
      cdr_coarse_o     <= PILARK_CDR_CODE_COARSE_RESVAL;
      cdr_fine_start_o <= PILARK_CDR_CODE_FINE_START_RESVAL;
    end else begin
      restart_o    <= wr_ctrl && wdata_i[PILARK_CTRL_RESTART_LSB];
      prbs_clr_o   <= wr_ctrl && wdata_i[PILARK_CTRL_PRBS_CLEAR_LSB];
      bubble_clr_o <= wr_ctrl && wdata_i[PILARK_CTRL_BUBBLE_CLEAR_LSB];
      if (wr_ctrl) begin
        bg_adapt_o <= wdata_i[PILARK_CTRL_BG_ADAPT_LSB];
        cal_val_o  <= wdata_i[PILARK_CTRL_CAL_VAL_LSB];
        edge_mode_o <= wdata_i[PILARK_CTRL_EDGE_MODE_LSB];
        two_level_o <= wdata_i[PILARK_CTRL_TWO_LEVEL_LSB];
      end
      if (wr_ovr) begin
        ovr_trim_o   <= wdata_i[PILARK_OVR_TRIM_LSB];
        ovr_th_o     <= wdata_i[PILARK_OVR_TH_LSB];
        ovr_tap_o    <= wdata_i[PILARK_OVR_TAP_LSB];
        ovr_iir_m_o  <= wdata_i[PILARK_OVR_IIR_M_LSB];
        ovr_iir_rc_o <= wdata_i[PILARK_OVR_IIR_RC_LSB];
        ovr_cal_o    <= wdata_i[PILARK_OVR_CAL_LSB];
      end
      if (wr_ctle) begin
        ctle_rd_o <= wdata_i[PILARK_CTLE_RD_LSB +: PILARK_CTLE_RD_WIDTH];
        ctle_cd_o <= wdata_i[PILARK_CTLE_CD_LSB +: PILARK_CTLE_CD_WIDTH];
      end
      if (wr_cdr_ctrl) begin
        cdr_en_o        <= wdata_i[PILARK_CDR_CTRL_EN_LSB];
        cdr_pd_mode_o   <= wdata_i[PILARK_CDR_CTRL_PD_MODE_LSB];
        cdr_pd_margin_o <= wdata_i[PILARK_CDR_CTRL_PD_MARGIN_LSB +:
                                   PILARK_CDR_CTRL_PD_MARGIN_WIDTH];
        cdr_kp_o        <= wdata_i[PILARK_CDR_CTRL_KP_LSB +: PILARK_CDR_CTRL_KP_WIDTH];
        cdr_ki_o        <= wdata_i[PILARK_CDR_CTRL_KI_LSB +: PILARK_CDR_CTRL_KI_WIDTH];
      end
      if (wr_cdr_lock) begin
        cdr_lock_win_o  <= wdata_i[PILARK_CDR_LOCK_LOCK_WIN_LSB +: PILARK_CDR_LOCK_LOCK_WIN_WIDTH];
        cdr_lock_frac_o <= wdata_i[PILARK_CDR_LOCK_LOCK_FRAC_LSB +:
                                   PILARK_CDR_LOCK_LOCK_FRAC_WIDTH];
        cdr_lock_n_o    <= wdata_i[PILARK_CDR_LOCK_LOCK_N_LSB +: PILARK_CDR_LOCK_LOCK_N_WIDTH];
      end
      if (wr_cdr_acq) begin
        cdr_kp_acq_o <= wdata_i[PILARK_CDR_ACQ_KP_ACQ_LSB +: PILARK_CDR_ACQ_KP_ACQ_WIDTH];
        cdr_ki_acq_o <= wdata_i[PILARK_CDR_ACQ_KI_ACQ_LSB +: PILARK_CDR_ACQ_KI_ACQ_WIDTH];
      end
      if (wr_cdr_code) begin
        cdr_coarse_o     <= wdata_i[PILARK_CDR_CODE_COARSE_LSB +: PILARK_CDR_CODE_COARSE_WIDTH];
        cdr_fine_start_o <= wdata_i[PILARK_CDR_CODE_FINE_START_LSB +:
                                    PILARK_CDR_CODE_FINE_START_WIDTH];
      end
    end
  end

  // ---- Read ------------------------------------------------------------------------------------
  logic [CodeW-1:0] th_mag;
  logic             th_pos;
  always_comb begin
    rdata_o = '0;
    th_mag  = '0;
    th_pos  = 1'b0;
    unique case (addr_i)
      PILARK_ID_OFFSET: rdata_o = PILARK_ID_RESVAL;
      PILARK_CTRL_OFFSET: begin
        rdata_o[PILARK_CTRL_BG_ADAPT_LSB] = bg_adapt_o;
        rdata_o[PILARK_CTRL_CAL_VAL_LSB]  = cal_val_o;
        rdata_o[PILARK_CTRL_EDGE_MODE_LSB] = edge_mode_o;
        rdata_o[PILARK_CTRL_TWO_LEVEL_LSB] = two_level_o;
      end
      PILARK_OVR_OFFSET: begin
        rdata_o[PILARK_OVR_TRIM_LSB]   = ovr_trim_o;
        rdata_o[PILARK_OVR_TH_LSB]     = ovr_th_o;
        rdata_o[PILARK_OVR_TAP_LSB]    = ovr_tap_o;
        rdata_o[PILARK_OVR_IIR_M_LSB]  = ovr_iir_m_o;
        rdata_o[PILARK_OVR_IIR_RC_LSB] = ovr_iir_rc_o;
        rdata_o[PILARK_OVR_CAL_LSB]    = ovr_cal_o;
      end
      PILARK_CTLE_OFFSET: begin
        rdata_o[PILARK_CTLE_RD_LSB +: PILARK_CTLE_RD_WIDTH] = ctle_rd_o;
        rdata_o[PILARK_CTLE_CD_LSB +: PILARK_CTLE_CD_WIDTH] = ctle_cd_o;
      end
      PILARK_STATUS_OFFSET: begin
        rdata_o[PILARK_STATUS_PHASE_LSB +: PILARK_STATUS_PHASE_WIDTH] = state_i;
        rdata_o[PILARK_STATUS_CAL_DONE_LSB]  = cal_done_i;
        rdata_o[PILARK_STATUS_FAIL_LSB]      = fail_i;
        rdata_o[PILARK_STATUS_PRBS_LOCK_LSB] = prbs_lock_i;
        rdata_o[PILARK_STATUS_CAL_LSB]       = cal_i;
      end
      PILARK_FAIL_OFFSET:        rdata_o = fail_cause_i;
      PILARK_SAT_SLICE_OFFSET: begin
        rdata_o[PILARK_SAT_SLICE_TAP_LSB +: PILARK_SAT_SLICE_TAP_WIDTH]   = sat_tap_i;
        rdata_o[PILARK_SAT_SLICE_THER_LSB +: PILARK_SAT_SLICE_THER_WIDTH] = sat_ther_i;
        rdata_o[PILARK_SAT_SLICE_EYE_LSB +: PILARK_SAT_SLICE_EYE_WIDTH]   = eye_closed_i;
      end
      PILARK_SAT_TRIM_LO_OFFSET: rdata_o = sat_trim_i[15:0];
      PILARK_SAT_TRIM_HI_OFFSET: rdata_o[3:0] = sat_trim_i[19:16];
      PILARK_PRBS_ERR_OFFSET:    rdata_o = prbs_err_i;
      PILARK_BUBBLES_OFFSET:     rdata_o = bubbles_i;
      PILARK_CAL_TIME_OFFSET:    rdata_o = cal_time_i;
      PILARK_IIR_M_OFFSET:       rdata_o[CodeW-1:0] = iir_m_i;
      PILARK_IIR_RC_OFFSET:      rdata_o[CodeW-1:0] = iir_rc_i;
      PILARK_CDR_CTRL_OFFSET: begin
        rdata_o[PILARK_CDR_CTRL_EN_LSB]      = cdr_en_o;
        rdata_o[PILARK_CDR_CTRL_PD_MODE_LSB] = cdr_pd_mode_o;
        rdata_o[PILARK_CDR_CTRL_PD_MARGIN_LSB +: PILARK_CDR_CTRL_PD_MARGIN_WIDTH] = cdr_pd_margin_o;
        rdata_o[PILARK_CDR_CTRL_KP_LSB +: PILARK_CDR_CTRL_KP_WIDTH] = cdr_kp_o;
        rdata_o[PILARK_CDR_CTRL_KI_LSB +: PILARK_CDR_CTRL_KI_WIDTH] = cdr_ki_o;
      end
      PILARK_CDR_LOCK_OFFSET: begin
        rdata_o[PILARK_CDR_LOCK_LOCK_WIN_LSB +: PILARK_CDR_LOCK_LOCK_WIN_WIDTH]   = cdr_lock_win_o;
        rdata_o[PILARK_CDR_LOCK_LOCK_FRAC_LSB +: PILARK_CDR_LOCK_LOCK_FRAC_WIDTH] = cdr_lock_frac_o;
        rdata_o[PILARK_CDR_LOCK_LOCK_N_LSB +: PILARK_CDR_LOCK_LOCK_N_WIDTH]       = cdr_lock_n_o;
      end
      PILARK_CDR_CODE_OFFSET: begin
        rdata_o[PILARK_CDR_CODE_COARSE_LSB +: PILARK_CDR_CODE_COARSE_WIDTH] = cdr_coarse_o;
        rdata_o[PILARK_CDR_CODE_FINE_START_LSB +: PILARK_CDR_CODE_FINE_START_WIDTH] =
            cdr_fine_start_o;
      end
      PILARK_CDR_STATUS_OFFSET: begin
        rdata_o[PILARK_CDR_STATUS_LOCKED_LSB] = cdr_locked_i;
        rdata_o[PILARK_CDR_STATUS_ACQ_LSB]    = cdr_acq_i;
        rdata_o[PILARK_CDR_STATUS_NEAR_END_LSB +: PILARK_CDR_STATUS_NEAR_END_WIDTH] =
            cdr_near_end_i;
        rdata_o[PILARK_CDR_STATUS_FINE_LSB +: PILARK_CDR_STATUS_FINE_WIDTH] = cdr_fine_i;
      end
      PILARK_CDR_INTEG_OFFSET:   rdata_o = cdr_integ_i;
      PILARK_CDR_ACQ_OFFSET: begin
        rdata_o[PILARK_CDR_ACQ_KP_ACQ_LSB +: PILARK_CDR_ACQ_KP_ACQ_WIDTH] = cdr_kp_acq_o;
        rdata_o[PILARK_CDR_ACQ_KI_ACQ_LSB +: PILARK_CDR_ACQ_KI_ACQ_WIDTH] = cdr_ki_acq_o;
      end
      default: begin
        for (int s = 0; s < NumSlices; s++) begin
          if (addr_i == PILARK_TAP_OFFSET + 8'(s)) rdata_o[CodeW-1:0] = tap_i[CodeW*s +: CodeW];
          if (addr_i == PILARK_THER_OFFSET + 8'(s)) rdata_o[CodeW-1:0] = ther_i[s];
        end
        for (int q = 0; q < NumSamplers; q++) begin
          if (addr_i == PILARK_TRIM_OFFSET + 8'(q)) rdata_o[TrimW-1:0] = trim_i[q];
          if (addr_i == PILARK_TH_OFFSET + 8'(q)) begin
            th_mag = th_mag_i[CodeW*q +: CodeW];
            th_pos = th_sign_i[q];
          end
        end
        // TH reads the word sent: sign and magnitude to two's complement after the selection
        if (in_array(addr_i, PILARK_TH_OFFSET, 9'(PILARK_TH_COUNT))) begin
          rdata_o[TrimW-1:0] = th_pos ? {1'b0, th_mag} : 7'd0 - {1'b0, th_mag};
        end
      end
    endcase
  end

endmodule
