// The code outputs: adapted codes or their forced values, the threshold words, all registered
// (static levels to the analog lane that change only on a clk_i edge). A forced code has no
// storage of its own: these registers are it (OVR, below).
//
// Threshold word of sampler q = 5 s + w (signed, -63..63): the code nearest V(a) + V(t) in volts,
// V the threshold DAC's signed curve (pilark_tables_pkg::vth_mv10, 0.1 mV a unit), t the
// sampler's trim in effect and a its adapted code:
//   w = 0 bottom data: -T(THER_s);  w = 1 middle data: 0;  w = 2 top data: +T(THER_s);
//   w = 3 error: THER_s (E(THER_s) in the eye check);  w = 4 edge: 0.
// T(c) is the code whose threshold is two thirds of code c's threshold in volts (the PAM4 eye
// centres at +-2/3 of the outer level), not 2/3 of the code: the threshold DAC compresses (3.4 mV
// per code near 0, 87 mV at code 32, 108 mV at 63; circuits/cml_sampler.sp header at tt, with the
// lane bench's sampler_dc above code 32, as pilark.model.stated.VTH_POINTS), so round(2/3 c) put the
// top data threshold at 95.8 mV for a THER of 60 (106.7 mV), 11 mV under the outer level, where
// T(60) = 26 gives 71.0 mV. T is a ROM, argmin_k |vth(k) - 2/3 vth(c)| over that table
// (tests/test_rtl_codes.py recomputes it from pilark.model.stated.vth_table); E(THER), the eye check's
// error code (pilark_seq's SeqEyeChk), is the code nearest 3/4 of THER in volts. The sum is in
// volts, not a + t: the DAC compresses (3.4 mV a code near 0, 0.45 mV near code 58), so a trim of
// k codes found at a = 0 (the trim phase) is worth its volts only there. A tie between two codes
// goes to the smaller magnitude; a sum beyond code 63's volts gives +-63. The word is sent as sign
// (1: word > 0) and magnitude.
// The words come from one shared engine, pilark_thword: the samplers in turn, one a cycle, each
// through a pipeline of ROM reads and comparisons (a binary search over the DAC's midpoints); its
// results are held here in the code registers, written only when the engine delivers a sampler's
// word. A change of THER, a trim or the eye check is in every word within ThLatency cycles
// (pilark_pkg), which the loops' windows discard.
// Overrides (register OVR): while a group's bit is set its code registers here hold, and a write
// to its frc register (TH[q], TAP[s], IIR_M, IIR_RC: pilark_regs' strobe, index and value, a word
// clamped to -63..63 and converted to {word > 0, |word|} there once) loads the register; while the
// bit is 0 the registers take the adapted codes (the engine's words) and a write is ignored.
// Setting the bit so freezes the codes in effect, and while it is set nothing but a write or the
// reset moves them (the sequencer's clears at a CTRL.restart reach the loops, not these
// registers); the clk_i edge after the bit is cleared takes the adapted codes again (the words:
// the engine's round, within ThLatency). Under OVR.th the port write takes the engine's write
// path (its sampler decoder, the index and value multiplexed in): the engine writes no word, and
// the words need no second decoder. The trims in effect are pilark_trim's registers, which
// OVR.trim and TRIM[q] load the same way (pilark_trim's header).
// The ROMs (T, E, vth_mv10, vth_pair, tau_rc) are in the generated pilark_tables_pkg
// (pilark/logic/regmap.py --tables).
// IIR time constant: the loop's code (and IIR_RC's forced value) is a rank of the tau-sorted
// index; {iir_r_o, iir_c_o} = tau_rc(rank). The {r, c} index itself is not monotonic in tau
// (index 15 = 124 ps, index 16 = 31 ps on the stated table), the rank is.
module pilark_codes import pilark_pkg::*; import pilark_tables_pkg::*; (
  input  logic                              clk_i,
  input  logic                              rst_ni,
  // adapted (the trims: the trims in effect, pilark_trim's registers, forced ones included)
  input  logic [NumSamplers-1:0][TrimW-1:0] trim_i,
  input  logic [NumSlices-1:0][CodeW-1:0]   ther_i,
  input  logic [NumSlices-1:0][CodeW-1:0]   tap_i,
  input  logic [CodeW-1:0]                  iir_m_i,
  input  logic [CodeW-1:0]                  iir_rc_i,
  input  logic                              cal_i,
  input  logic                              eye_chk_i,   // error samplers at E(THER)
  input  logic                              inner_i,    // error samplers at V(T(THER)) / 2
  // overrides and the frc writes (pilark_regs: a strobe per group, the index, the value)
  input  logic                              ovr_th_i,
  input  logic                              ovr_tap_i,
  input  logic                              ovr_iir_m_i,
  input  logic                              ovr_iir_rc_i,
  input  logic                              ovr_cal_i,
  input  logic                              th_we_i,
  input  logic [4:0]                        th_idx_i,
  input  logic [TrimW-1:0]                  th_val_i,   // {word > 0, |word|}, clamped
  input  logic                              tap_we_i,
  input  logic [1:0]                        tap_idx_i,
  input  logic [CodeW-1:0]                  tap_val_i,
  input  logic                              iir_m_we_i,
  input  logic [CodeW-1:0]                  iir_m_val_i,
  input  logic                              iir_rc_we_i,
  input  logic [CodeW-1:0]                  iir_rc_val_i,
  input  logic                              cal_f_i,
  // outputs to the lane
  output logic                              cal_o,
  output logic [NumSlices*CodeW-1:0]        tap_o,
  output logic [NumSamplers-1:0]            th_sign_o,
  output logic [NumSamplers*CodeW-1:0]      th_mag_o,
  output logic [CodeW-1:0]                  iir_m_o,
  output logic [2:0]                        iir_r_o,
  output logic [2:0]                        iir_c_o,
  // the engine's round robin (pilark_trim updates the sampler taken next)
  output logic [4:0]                        th_sel_o,
  // the tau rank in effect, for the register read-back
  output logic [CodeW-1:0]                  iir_rc_eff_o
);

  // ---- The threshold-word engine ------------------------------------------------------------------
  logic             w_ready, w_neg, w_tie, keep;
  logic [CodeW-1:0] cur_mag, new_mag;
  logic [4:0]       w_q;
  logic [CodeW-1:0] w_mag;

  pilark_thword u_thword (
    .clk_i,
    .rst_ni,
    .ther_i,
    .trim_i,
    .eye_chk_i,
    .inner_i,
    .sel_o     (th_sel_o),
    .tie_o     (w_tie),
    .ready_o   (w_ready),
    .q_o       (w_q),
    .neg_o     (w_neg),
    .mag_o     (w_mag)
  );

  // The rank into the ROM: the loop's, or under OVR.iir_rc the held rank or a port write's.
  logic [CodeW-1:0] rank;
  always_comb begin
    if (!ovr_iir_rc_i)    rank = iir_rc_i;
    else if (iir_rc_we_i) rank = iir_rc_val_i;
    else                  rank = iir_rc_eff_o;
  end

  // A tie keeps the word in effect: on the midpoint between m and m + 1, with m + 1 in effect (of the
  // target's sign), the word stays m + 1.
  assign cur_mag = th_mag_o[CodeW*w_q +: CodeW];
  assign keep    = w_tie && (cur_mag > w_mag) && (th_sign_o[w_q] == !w_neg);
  assign new_mag = keep ? w_mag + 1'b1 : w_mag;

  // The words' one write path: the engine's word, or under OVR.th the port write (the engine's
  // word is dropped), each as {sign, magnitude} complemented, for the register of sampler wr_q.
  logic             wr_en;
  logic [4:0]       wr_q;
  logic [TrimW-1:0] wr_n;
  always_comb begin
    if (ovr_th_i) begin
      wr_en = th_we_i;
      wr_q  = th_idx_i;
      wr_n  = ~th_val_i;
    end else begin
      wr_en = w_ready;
      wr_q  = w_q;
      wr_n  = {!(!w_neg && (new_mag != '0)), ~new_mag};
    end
  end

  // ---- Code registers ---------------------------------------------------------------------------
  // The code registers hold the complement of the codes (the kit's one flop with a reset has only
  // an inverted output, which so drives the port with no inverter after it); the reset values are
  // the complements of the start values.
  logic [NumSlices*CodeW-1:0] tap_n_q;
  logic [NumSamplers-1:0]     th_sign_n_q;
  logic [NumSamplers*CodeW-1:0] th_mag_n_q;
  logic [CodeW-1:0]           iir_m_n_q, iir_rc_eff_n_q;
  logic [5:0]                 iir_rc_n_q;
  assign tap_o        = ~tap_n_q;
  assign th_sign_o    = ~th_sign_n_q;
  assign th_mag_o     = ~th_mag_n_q;
  assign iir_m_o      = ~iir_m_n_q;
  assign iir_rc_eff_o = ~iir_rc_eff_n_q;
  assign {iir_r_o, iir_c_o} = ~iir_rc_n_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      cal_o          <= 1'b1;
      tap_n_q        <= '1;
      th_sign_n_q    <= '1;
      th_mag_n_q     <= '1;
      iir_m_n_q      <= ~IirMStart;
      iir_rc_n_q     <= ~tau_rc(IirRcStart);
      iir_rc_eff_n_q <= ~IirRcStart;
    end else begin
      cal_o <= ovr_cal_i ? cal_f_i : cal_i;
      for (int s = 0; s < NumSlices; s++) begin
        if (!ovr_tap_i) begin
          tap_n_q[CodeW*s +: CodeW] <= ~tap_i[s];
        end else if (tap_we_i && (tap_idx_i == 2'(s))) begin
          tap_n_q[CodeW*s +: CodeW] <= ~tap_val_i;
        end
      end
      for (int q = 0; q < NumSamplers; q++) begin
        if (wr_en && (wr_q == 5'(q))) begin
          {th_sign_n_q[q], th_mag_n_q[CodeW*q +: CodeW]} <= wr_n;
        end
      end
      if (!ovr_iir_m_i) begin
        iir_m_n_q <= ~iir_m_i;
      end else if (iir_m_we_i) begin
        iir_m_n_q <= ~iir_m_val_i;
      end
      iir_rc_eff_n_q <= ~rank;
      iir_rc_n_q     <= ~tau_rc(rank);
    end
  end

endmodule
