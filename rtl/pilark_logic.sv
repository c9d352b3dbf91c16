// pilark_logic: the Pilark receive slice's logic (ports and word layout: docs/logic.md).
//
//   therm_i/err_i/edge_i (1 GHz) -> pilark_deser2 (1:2, to clk_i) -> pilark_decode (Gray, bubbles)
//     -> data_o, pilark_prbs_chk (PRBS7 lock and errors)
//     -> pilark_votes (per-cycle statistics) -> pilark_seq (trim, thresholds, taps, time-outs)
//     -> pilark_codes (overrides, registered code outputs; the threshold words from one shared
//        engine, pilark_thword; a forced code is loaded into these registers, a forced trim
//        into pilark_trim's: no separate storage)
//     -> pilark_cdr (the clock recovery: the oscillator's codes dco_coarse_o, dco_fine_o and
//        cdr_lock_o, below)
//   pilark_regs: the register port (pilark_regmap_pkg).
// Everything runs on clk_i (500 MHz) except the input capture in pilark_deser2 (clk_1g_i).
// rst_ni is asynchronous, active low, and may be released at any time: one pilark_rst_sync per
// clock (asynchronous assertion, de-assertion through two flops) gives rst_sync_n (clk_i) and
// rst_1g_n (clk_1g_i), and no other flop sees rst_ni. The logic leaves reset just after the
// second rising edge of clk_i after rst_ni rises (a register write must come after that edge).
//
// Clock recovery (pilark_cdr; its header holds the design note; its frequency acquisition
// pilark_fll, on clk_1g_i, the only reader of refclk_i). The acquisition runs from the reset on
// CDR_CTRL.en alone (it needs no data) against refclk_i (CDR_FREQ: the expected count, the
// divider, acq_off, the monitor's tolerance; CDR_DATA: the lock window's data floor and edge-miss
// bound, the monitor windows before a new fine search; CDR_FOUND, CDR_FERR and CDR_DSTAT read it
// back, through pilark_cdr_regs, whose read word is ORed with pilark_regs': each reads 0 at the
// other's addresses); the phase loop below runs only once it has found the codes. CTRL.restart
// (pilark_regs' one-cycle restart pulse, not the votes' valid) restarts the acquisition too. Its input is the same as
// pilark_votes': the 32 symbols of pilark_deser2's pair as pilark_decode's wires (therm and edge
// bits by symbol) and the pair's valid. Its controls are the registers CDR_CTRL (the tracking
// gains), CDR_ACQ (the acquisition gains), CDR_LOCK and CDR_CODE; CDR_STATUS and CDR_INTEG read
// it back. It runs while CDR_CTRL.en is 1 and the
// sequencer is past its offset trim: cal_o (the code in effect, an override included) has been 0
// for CdrCalWait = 8 clk_i edges, the latency from a code register to the decisions (about 5
// cycles, pilark_pkg's WaitCycles) with 3 to spare, so that no word decided with the samplers'
// inputs shorted (no data) reaches the loop. Otherwise it holds: the fine code and the integral
// are loaded with the start code (the acquisition's; CDR_CODE.fine_start with CDR_FREQ.acq_off
// 1), the lock is cleared. The coarse code is the acquisition's (CDR_CODE.coarse, one register
// edge in pilark_cdr, with acq_off 1); the loop never steps it.
// dco_coarse_o, dco_fine_o and cdr_lock_o are pilark_cdr's registers (code_o {fine, coarse},
// locked_o) straight to the ports, static CMOS levels to the oscillator's c0..c5 (dco_coarse_o[k]
// is c_k) and f0..f7, no logic after the flops. Latency: a pair of words in pilark_deser2's pair
// register at clk_i edge t moves dco_fine_o by the proportional step at edge t + 2 and by the
// integral's step at t + 3; from the input ports, the later of the two 1 GHz words is captured at
// the clk_1g_i edge 1 ns before t: 5 ns to the proportional step, 7 ns to the integral's (6 and
// 8 ns for the earlier word). With CDR_CTRL.en 1 the sequencer waits after its offset trim for
// cdr_lock_o (pilark_seq, SeqCdrWait; its time-out sets FAIL.to_cdr and the wait goes on) before
// the threshold and tap passes, and returns to that wait when cdr_lock_o falls or the frequency
// monitor fails after it (cdr_freq_ok; held 1 with the acquisition off). After reset the codes
// are CDR_CODE's reset values (coarse 63, fine 255: the slowest code) until the reference's first
// base window, and cdr_lock_o is 0; cal_o is 1 from the reset on, so the loop holds at least until
// the trim ends.
module pilark_logic import pilark_pkg::*; (
  input  logic         clk_1g_i,
  input  logic         clk_i,
  input  logic         rst_ni,
  // the reference clock, asynchronous, 156.25 MHz nominal, read by pilark_fll's synchroniser
  // alone; with no reference edges the acquisition waits, and CDR_FREQ.acq_off with CDR_CODE
  // forces the codes
  input  logic         refclk_i,
  // decisions at 1 GHz
  input  logic [47:0]  therm_i,
  input  logic [15:0]  err_i,
  input  logic [15:0]  edge_i,
  // codes
  output logic         cal_o,
  output logic [2:0]   ctle_rd_o,
  output logic [2:0]   ctle_cd_o,
  output logic [23:0]  tap_o,
  output logic [19:0]  th_sign_o,
  output logic [119:0] th_mag_o,
  output logic [5:0]   iir_m_o,
  output logic [2:0]   iir_r_o,
  output logic [2:0]   iir_c_o,
  output logic [5:0]   dco_coarse_o,  // the oscillator's c5..c0 (CDR_CODE.coarse)
  output logic [7:0]   dco_fine_o,    // f7..f0 (the clock recovery's loop)
  // data and status at 500 MHz
  output logic [63:0]  data_o,
  output logic         data_valid_o,
  output logic         prbs_lock_o,
  output logic [15:0]  prbs_err_o,
  output logic         cal_done_o,
  output logic         fail_o,
  output logic         cdr_lock_o,
  // register port
  input  logic         reg_we_i,
  input  logic [7:0]   reg_addr_i,
  input  logic [15:0]  reg_wdata_i,
  output logic [15:0]  reg_rdata_o
);

  // ---- Reset synchronisers ---------------------------------------------------------------------
  logic rst_sync_n, rst_1g_n;

  pilark_rst_sync u_rst_sync (
    .clk_i,
    .rst_ni,
    .rst_no (rst_sync_n)
  );

  pilark_rst_sync u_rst_sync_1g (
    .clk_i  (clk_1g_i),
    .rst_ni,
    .rst_no (rst_1g_n)
  );

  // ---- Data path -------------------------------------------------------------------------------
  logic [2*InWordW-1:0]     pair;
  logic                     pair_valid;
  logic [3*SymPerCycle-1:0] dec_therm;
  logic [SymPerCycle-1:0]   dec_err, dec_edge, dec_bubble;
  logic [15:0]              bubbles;
  logic                     prbs_clr, bubble_clr;

  pilark_deser2 u_deser2 (
    .clk_1g_i,
    .clk_i,
    .rst_1g_ni (rst_1g_n),
    .rst_ni    (rst_sync_n),
    .word_i  ({edge_i, err_i, therm_i}),
    .pair_o  (pair),
    .valid_o (pair_valid)
  );

  pilark_decode u_decode (
    .clk_i,
    .rst_ni       (rst_sync_n),
    .pair_i       (pair),
    .valid_i      (pair_valid),
    .bubble_clr_i (bubble_clr),
    .data_o,
    .valid_o      (data_valid_o),
    .therm_o      (dec_therm),
    .err_o        (dec_err),
    .edge_o       (dec_edge),
    .bubble_o     (dec_bubble),
    .bubble_cnt_o (bubbles)
  );

  pilark_prbs_chk u_prbs (
    .clk_i,
    .rst_ni       (rst_sync_n),
    .data_i    (data_o),
    .valid_i   (data_valid_o),
    .clr_i     (prbs_clr),
    .lock_o    (prbs_lock_o),
    .err_cnt_o (prbs_err_o)
  );

  // ---- Adaptation ------------------------------------------------------------------------------
  logic [NumSamplers-1:0][3:0] trim_ones;
  logic [NumSlices-1:0][4:0]   ther_vote, fir_vote;
  logic [NumSlices-1:0][3:0]   top_cnt, top_low;
  logic [6:0]                  m_vote, tau_vote;
  logic                        votes_valid;
  logic                        edge_mode;     // CTRL.edge_mode: the tap rule
  logic                        two_level_reg; // CTRL.two_level
  logic                        two_level;     // the two-level rules (CTRL.two_level, edge_mode 0)
  logic                        inner;         // their inner window (pilark_seq)
  assign two_level = two_level_reg && !edge_mode;

  pilark_votes u_votes (
    .clk_i,
    .rst_ni       (rst_sync_n),
    .valid_i     (pair_valid),
    .edge_mode_i (edge_mode),
    .two_level_i (two_level),
    .inner_i     (inner),
    .therm_i     (dec_therm),
    .err_i       (dec_err),
    .edge_i      (dec_edge),
    .bubble_i    (dec_bubble),
    .valid_o     (votes_valid),
    .trim_ones_o (trim_ones),
    .ther_vote_o (ther_vote),
    .top_cnt_o   (top_cnt),
    .top_low_o   (top_low),
    .fir_vote_o  (fir_vote),
    .m_vote_o    (m_vote),
    .tau_vote_o  (tau_vote)
  );

  logic                              restart, bg_adapt, cal_val;
  logic                              ovr_trim, ovr_th, ovr_tap, ovr_iir_m, ovr_iir_rc, ovr_cal;
  logic [NumSamplers-1:0][TrimW-1:0] seq_trim;    // the trims in effect (pilark_trim's)
  logic [4:0]                        th_sel;
  logic [NumSlices-1:0][CodeW-1:0]   seq_ther, seq_tap;
  logic [CodeW-1:0]                  seq_iir_m, seq_iir_rc, iir_rc_eff;
  // frc writes (pilark_regs): a strobe per group, the index, the value
  logic                              trim_we, th_we, tap_we, iir_m_we, iir_rc_we;
  logic [4:0]                        trim_idx, th_idx;
  logic [1:0]                        tap_idx;
  logic [TrimW-1:0]                  trim_val, th_val;
  logic [CodeW-1:0]                  tap_val, iir_m_val, iir_rc_val;
  logic                              seq_cal;
  seq_state_e                        seq_state;
  logic [15:0]                       fail_cause;
  logic [NumSlices-1:0]              sat_tap, sat_ther;
  logic [NumSamplers-1:0]            sat_trim;
  logic                              eye_chk;
  logic [NumSlices-1:0]              eye_closed;
  logic [15:0]                       cal_time;
  logic                              cdr_en;        // CDR_CTRL.en (the sequencer waits for the lock)
  logic                              cdr_acq_en;    // the frequency acquisition on
  logic                              cdr_freq_ok;   // its monitor's verdict
  logic [7:0]                        cdr_ref_cnt;   // CDR_FREQ.ref_cnt (the wait's time-out scale)

  pilark_seq u_seq (
    .clk_i,
    .rst_ni       (rst_sync_n),
    .restart_i    (restart || !votes_valid),
    .bg_adapt_i   (bg_adapt),
    .two_level_i  (two_level),
    .inner_o      (inner),
    .ovr_trim_i   (ovr_trim),
    .ovr_th_i     (ovr_th),
    .ovr_tap_i    (ovr_tap),
    .ovr_iir_m_i  (ovr_iir_m),
    .ovr_iir_rc_i (ovr_iir_rc),
    .cdr_en_i     (cdr_en),
    .cdr_lock_i   (cdr_lock_o),
    .cdr_freq_ok_i (cdr_freq_ok || !cdr_acq_en),
    .cdr_ref_cnt_i (cdr_ref_cnt),
    .trim_ones_i  (trim_ones),
    .ther_vote_i  (ther_vote),
    .top_cnt_i    (top_cnt),
    .top_low_i    (top_low),
    .fir_vote_i   (fir_vote),
    .m_vote_i     (m_vote),
    .tau_vote_i   (tau_vote),
    .th_sel_i     (th_sel),
    .trim_we_i    (trim_we),
    .trim_idx_i   (trim_idx),
    .trim_val_i   (trim_val),
    .trim_o       (seq_trim),
    .ther_o       (seq_ther),
    .tap_o        (seq_tap),
    .iir_m_o      (seq_iir_m),
    .iir_rc_o     (seq_iir_rc),
    .cal_o        (seq_cal),
    .state_o      (seq_state),
    .fail_cause_o (fail_cause),
    .sat_tap_o    (sat_tap),
    .sat_ther_o   (sat_ther),
    .sat_trim_o   (sat_trim),
    .eye_chk_o    (eye_chk),
    .eye_closed_o (eye_closed),
    .fail_o,
    .cal_done_o,
    .cal_time_o   (cal_time)
  );

  pilark_codes u_codes (
    .clk_i,
    .rst_ni       (rst_sync_n),
    .trim_i       (seq_trim),
    .ther_i       (seq_ther),
    .tap_i        (seq_tap),
    .iir_m_i      (seq_iir_m),
    .iir_rc_i     (seq_iir_rc),
    .cal_i        (seq_cal),
    .eye_chk_i    (eye_chk),
    .inner_i      (inner),
    .ovr_th_i     (ovr_th),
    .ovr_tap_i    (ovr_tap),
    .ovr_iir_m_i  (ovr_iir_m),
    .ovr_iir_rc_i (ovr_iir_rc),
    .ovr_cal_i    (ovr_cal),
    .th_we_i      (th_we),
    .th_idx_i     (th_idx),
    .th_val_i     (th_val),
    .tap_we_i     (tap_we),
    .tap_idx_i    (tap_idx),
    .tap_val_i    (tap_val),
    .iir_m_we_i   (iir_m_we),
    .iir_m_val_i  (iir_m_val),
    .iir_rc_we_i  (iir_rc_we),
    .iir_rc_val_i (iir_rc_val),
    .cal_f_i      (cal_val),
    .cal_o,
    .tap_o,
    .th_sign_o,
    .th_mag_o,
    .iir_m_o,
    .iir_r_o,
    .iir_c_o,
    .th_sel_o     (th_sel),
    .iir_rc_eff_o (iir_rc_eff)
  );

  // ---- Clock recovery --------------------------------------------------------------------------
  localparam int unsigned CdrCalWait = 8;   // clk_i edges of cal_o at 0 before the loop runs

  logic        cdr_pd_mode, cdr_run;
  logic [4:0]  cdr_pd_margin;
  logic [2:0]  cdr_kp;
  logic [3:0]  cdr_ki, cdr_lock_win, cdr_lock_frac, cdr_lock_n;
  logic [2:0]  cdr_kp_acq;
  logic [3:0]  cdr_ki_acq;
  logic        cdr_acq;
  logic [5:0]  cdr_coarse;
  logic [7:0]  cdr_fine_start;
  logic [13:0] cdr_code;
  logic [23:0] cdr_integ;
  logic [1:0]  cdr_near_end;
  logic [3:0]  cal_low_q;    // clk_i edges since cal_o fell, saturating at CdrCalWait
  // pilark_cdr's outputs that no register reads (the last cycle's sum and vote, the integral's
  // lower 8 bits: CDR_INTEG reads the upper 16); synthesis removes what drives only these
  logic [6:0]  unused_cdr_sum;
  logic [1:0]  unused_cdr_vote;
  logic [7:0]  unused_cdr_integ;
  // the frequency acquisition (pilark_fll inside pilark_cdr; registers in pilark_cdr_regs)
  logic [3:0]  cdr_ref_div;
  logic [2:0]  cdr_mon_tol, cdr_acq_state, cdr_reacq_n;
  logic [3:0]  cdr_sym_min, cdr_miss_max;
  logic [7:0]  cdr_win_miss, cdr_win_sym;
  logic        cdr_acq_off;
  logic [5:0]  cdr_found_coarse;
  logic [7:0]  cdr_found_fine;
  logic [11:0] cdr_ferr;
  logic [15:0] regs_rdata, cdr_rdata;

  always_ff @(posedge clk_i or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      cal_low_q <= '0;
    end else if (cal_o) begin
      cal_low_q <= '0;
    end else if (cal_low_q != 4'(CdrCalWait)) begin
      cal_low_q <= cal_low_q + 4'd1;
    end
  end

  assign cdr_run    = cdr_en && (cal_low_q == 4'(CdrCalWait));
  assign cdr_acq_en = cdr_en && !cdr_acq_off;

  pilark_cdr #(
    .FineReset   (pilark_regmap_pkg::PILARK_CDR_CODE_FINE_START_RESVAL),
    .CoarseReset (pilark_regmap_pkg::PILARK_CDR_CODE_COARSE_RESVAL)
  ) u_cdr (
    .clk_i,
    .rst_ni       (rst_sync_n),
    .valid_i      (pair_valid),
    .therm_i      (dec_therm),
    .edge_i       (dec_edge),
    .en_i         (cdr_run),
    .pd_mode_i    (cdr_pd_mode),
    .pd_margin_i  (cdr_pd_margin),
    .kp_i         (cdr_kp),
    .ki_i         (cdr_ki),
    .kp_acq_i     (cdr_kp_acq),
    .ki_acq_i     (cdr_ki_acq),
    .coarse_i     (cdr_coarse),
    .fine_start_i (cdr_fine_start),
    .lock_win_i   (cdr_lock_win),
    .lock_frac_i  (cdr_lock_frac),
    .lock_n_i     (cdr_lock_n),
    .sym_min_i    (cdr_sym_min),
    .miss_max_i   (cdr_miss_max),
    .restart_i    (restart),
    .code_o       (cdr_code),
    .integ_o      (cdr_integ),
    .pd_sum_o     (unused_cdr_sum),
    .vote_o       (unused_cdr_vote),
    .locked_o     (cdr_lock_o),
    .acq_o        (cdr_acq),
    .near_end_o   (cdr_near_end),
    .win_miss_o   (cdr_win_miss),
    .win_sym_o    (cdr_win_sym),
    .clk_1g_i,
    .rst_1g_ni      (rst_1g_n),
    .refclk_i,
    .acq_en_i       (cdr_acq_en),
    .ref_cnt_i      (cdr_ref_cnt),
    .ref_div_i      (cdr_ref_div),
    .mon_tol_i      (cdr_mon_tol),
    .reacq_n_i      (cdr_reacq_n),
    .found_coarse_o (cdr_found_coarse),
    .found_fine_o   (cdr_found_fine),
    .acq_state_o    (cdr_acq_state),
    .ferr_o         (cdr_ferr),
    .freq_ok_o      (cdr_freq_ok)
  );

  assign dco_fine_o       = cdr_code[13:6];
  assign dco_coarse_o     = cdr_code[5:0];
  assign unused_cdr_integ = cdr_integ[7:0];

  // ---- Registers -------------------------------------------------------------------------------
  pilark_regs u_regs (
    .clk_i,
    .rst_ni       (rst_sync_n),
    .we_i         (reg_we_i),
    .addr_i       (reg_addr_i),
    .wdata_i      (reg_wdata_i),
    .rdata_o      (regs_rdata),
    .restart_o    (restart),
    .prbs_clr_o   (prbs_clr),
    .bubble_clr_o (bubble_clr),
    .bg_adapt_o   (bg_adapt),
    .cal_val_o    (cal_val),
    .edge_mode_o  (edge_mode),
    .two_level_o  (two_level_reg),
    .ovr_trim_o   (ovr_trim),
    .ovr_th_o     (ovr_th),
    .ovr_tap_o    (ovr_tap),
    .ovr_iir_m_o  (ovr_iir_m),
    .ovr_iir_rc_o (ovr_iir_rc),
    .ovr_cal_o    (ovr_cal),
    .ctle_rd_o,
    .ctle_cd_o,
    .trim_we_o    (trim_we),
    .th_we_o      (th_we),
    .tap_we_o     (tap_we),
    .iir_m_we_o   (iir_m_we),
    .iir_rc_we_o  (iir_rc_we),
    .trim_idx_o   (trim_idx),
    .th_idx_o     (th_idx),
    .tap_idx_o    (tap_idx),
    .trim_val_o   (trim_val),
    .th_val_o     (th_val),
    .tap_val_o    (tap_val),
    .iir_m_val_o  (iir_m_val),
    .iir_rc_val_o (iir_rc_val),
    .cdr_en_o         (cdr_en),
    .cdr_pd_mode_o    (cdr_pd_mode),
    .cdr_pd_margin_o  (cdr_pd_margin),
    .cdr_kp_o         (cdr_kp),
    .cdr_ki_o         (cdr_ki),
    .cdr_kp_acq_o     (cdr_kp_acq),
    .cdr_ki_acq_o     (cdr_ki_acq),
    .cdr_lock_win_o   (cdr_lock_win),
    .cdr_lock_frac_o  (cdr_lock_frac),
    .cdr_lock_n_o     (cdr_lock_n),
    .cdr_coarse_o     (cdr_coarse),
    .cdr_fine_start_o (cdr_fine_start),
    .state_i      (seq_state),
    .cal_done_i   (cal_done_o),
    .fail_i       (fail_o),
    .prbs_lock_i  (prbs_lock_o),
    .cal_i        (cal_o),
    .fail_cause_i (fail_cause),
    .sat_tap_i    (sat_tap),
    .sat_ther_i   (sat_ther),
    .eye_closed_i (eye_closed),
    .sat_trim_i   (sat_trim),
    .prbs_err_i   (prbs_err_o),
    .bubbles_i    (bubbles),
    .cal_time_i   (cal_time),
    .iir_m_i      (iir_m_o),
    .iir_rc_i     (iir_rc_eff),
    .tap_i        (tap_o),
    .ther_i       (seq_ther),
    .trim_i       (seq_trim),
    .th_sign_i    (th_sign_o),
    .th_mag_i     (th_mag_o),
    .cdr_locked_i   (cdr_lock_o),
    .cdr_acq_i      (cdr_acq),
    .cdr_near_end_i (cdr_near_end),
    .cdr_fine_i     (dco_fine_o),
    .cdr_integ_i    (cdr_integ[23:8])
  );

  pilark_cdr_regs u_cdr_regs (
    .clk_i,
    .rst_ni         (rst_sync_n),
    .we_i           (reg_we_i),
    .addr_i         (reg_addr_i),
    .wdata_i        (reg_wdata_i),
    .rdata_o        (cdr_rdata),
    .ref_cnt_o      (cdr_ref_cnt),
    .ref_div_o      (cdr_ref_div),
    .acq_off_o      (cdr_acq_off),
    .mon_tol_o      (cdr_mon_tol),
    .sym_min_o      (cdr_sym_min),
    .miss_max_o     (cdr_miss_max),
    .reacq_n_o      (cdr_reacq_n),
    .win_miss_i     (cdr_win_miss),
    .win_sym_i      (cdr_win_sym),
    .found_coarse_i (cdr_found_coarse),
    .found_fine_i   (cdr_found_fine),
    .state_i        (cdr_acq_state),
    .ferr_i         (cdr_ferr),
    .freq_ok_i      (cdr_freq_ok)
  );

  // each block reads 0 at the other's addresses
  assign reg_rdata_o = regs_rdata | cdr_rdata;

endmodule
