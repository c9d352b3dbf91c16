// The calibration sequencer: offset trim, threshold adaptation, tap adaptation, each phase with a
// time-out, then background adaptation.
//
//   SeqStart     StartCycles cycles: the loops held at their start values, cal_o high.
//   SeqTrim      pilark_trim: 7 windows (538 cycles with its last serial pass). Time-out
//                TimeoutTrim.
//   SeqCdrWait   only with cdr_en_i (CDR_CTRL.en) 1 at the trim's end: cal_o is low, the clock
//                recovery runs (pilark_logic starts it CdrCalWait cycles after cal_o falls) and
//                the sequencer waits for cdr_ok (cdr_en_i, cdr_lock_i and cdr_freq_ok_i all 1),
//                so that the threshold and tap passes run on a recovered clock. Time-out: the
//                acquisition's windows' length times TimeoutCdr (cdr_to_q, below: TimeoutCdr at
//                CDR_FREQ.ref_cnt 32, up to twice it); it sets FAIL.to_cdr (sticky) and fail_o
//                (live: until the wait ends on the lock) and the wait goes on, adapting nothing,
//                until the lock comes (no threshold or tap pass, and no SeqDone, without a lock).
//                With cdr_en_i 0 at the trim's end the trim goes straight to SeqThCoarse, as
//                without a clock recovery. The clock recovery's mode (cdr_mode_q) is cdr_en_i at
//                the trim's end and is set by any later cdr_en_i 1 until the next start: in it,
//                CDR_CTRL.en written 0 ends nothing (the loop holds, its lock falls: the wait
//                goes on), and in any state past the wait (SeqDone included) a loss of cdr_ok
//                (the lock falling, the frequency monitor failing: a monitor window beyond its
//                tolerance, 1 when the acquisition is off; or CDR_CTRL.en written 0) comes back
//                here. cdr_lock_i is pilark_cdr's lock (quiet vote windows with data in them and
//                few edge misses, and a frequency window against the reference within its
//                tolerance after the acquisition's hand-over: pilark_cdr, "Lock detector"). Back
//                here the adaptation stops, the loops hold their codes (no clear), cal_done_o
//                falls, and once the lock is back the pass resumes from SeqThCoarse on those
//                codes, the flags of the phases done still set (a done coarse phase moves straight
//                on; time-out and FAIL.to_cdr as above): a link that went idle and timed the wait
//                out returns to SeqDone and cal_done_o when its data returns and the loop relocks,
//                with FAIL.to_cdr left set as the record and fail_o 0.
//   SeqThCoarse  pilark_ther coarse phase in every slice, until all four are done.
//                Time-out TimeoutThCoarse (an error sampler stuck at 0 or 1 ends here).
//   SeqThTrack   THER tracking in every slice, until each has settled or saturated.
//                Time-out TimeoutThTrack. Tracking goes on through the later states. The tap
//                loops start here (taps_on, below).
//   SeqAdapt     FIR tap per slice and IIR amplitude; the IIR time-constant loop starts once
//                the amplitude loop has settled (before that its votes, on D-3 or on D-4 by the
//                rule, mostly show the missing amplitude) and then steps only after two
//                reversals of the amplitude loop. Until every loop has settled or saturated.
//                Time-out TimeoutAdapt.
//   SeqEyeChk    the eye check (pilark_pkg, EyeWaitCycles ..): every loop frozen, the error
//                samplers at E(THER) (3/4 of THER in volts); a slice with over 1/16 of its
//                level-3 decisions below that, or too few level-3 decisions, sets
//                FAIL.eye_closed: a closed eye on which no loop saturates. Fixed length.
//   SeqDone      first pass over: cal_done_o if no failure; the loops go on while bg_adapt_i,
//                with windows four times longer and a dead band on every loop (pilark_pkg).
// The tap votes follow the rule of CTRL.edge_mode (pilark_votes): data-instant (docs/logic.md,
// "Tap rules") or edge-based (for the clock that pilark_cdr positions: the FIR vote
// the data-instant one, the IIR votes on the edge bits against D-3 and D-4: docs/logic.md, "Edge
// rules beside a CDR"), or, with two_level_i (CTRL.two_level, edge_mode 0), two-level: the
// windows of the threshold tracking, the tap adaptation and the background adaptation alternate,
// outer (inner_o 0: the error samplers at THER, the votes on the level-3 decisions) and inner
// (inner_o 1: the error samplers at half of T(THER) in volts, the votes on the level-2
// decisions); THER steps at the end of an outer window only, the tap loops at the end of an inner
// window on the sum of the pair (their sums kept through the inner window's discarded cycles),
// so that they null the two levels' residuals together (docs/logic.md, "Rules for the widest
// eye"; selectable, not the reset). The pair starts outer at every change of state.
// A time-out sets its cause and moves on to the next phase (but SeqCdrWait's, which waits on for
// the lock); a saturation sets its cause and the loop stays at its limit; without a clock
// recovery, or once it has locked, the sequencer always runs to SeqDone, so that every cause is
// recorded.
// The causes (fail_cause_o, register FAIL) are sticky until restart_i. fail_o (STATUS.fail) is
// live: every cause but FAIL.to_cdr, and the wait past its time-out with no lock since
// (cdr_late_q); cal_done_o needs fail_o 0. A group under override (ovr_*_i)
// is not adapted: its phase is skipped (trim, thresholds) or its loop counts as settled. The
// forced codes are held in the code registers (pilark_codes; the trims in pilark_trim, which takes
// the TRIM[q] writes, trim_we_i ..), not in the loops: the start state's clear, at every
// restart_i, clears the loops but no forced code (pilark_trim keeps its trims under OVR.trim).
module pilark_seq import pilark_pkg::*; import pilark_regmap_pkg::*; (
  input  logic                              clk_i,
  input  logic                              rst_ni,
  input  logic                              restart_i,
  input  logic                              bg_adapt_i,
  input  logic                              two_level_i,    // the two-level rules
  input  logic                              ovr_trim_i,
  input  logic                              ovr_th_i,
  input  logic                              ovr_tap_i,
  input  logic                              ovr_iir_m_i,
  input  logic                              ovr_iir_rc_i,
  input  logic                              cdr_en_i,       // CDR_CTRL.en: wait for the lock
  input  logic                              cdr_lock_i,     // cdr_lock_o
  input  logic                              cdr_freq_ok_i,  // the frequency monitor passes
  input  logic [7:0]                        cdr_ref_cnt_i,  // CDR_FREQ.ref_cnt: the wait's scale
  // statistics from pilark_votes
  input  logic [NumSamplers-1:0][3:0]       trim_ones_i,
  input  logic [NumSlices-1:0][4:0]         ther_vote_i,
  input  logic [NumSlices-1:0][3:0]         top_cnt_i,
  input  logic [NumSlices-1:0][3:0]         top_low_i,
  input  logic [NumSlices-1:0][4:0]         fir_vote_i,
  input  logic [6:0]                        m_vote_i,
  input  logic [6:0]                        tau_vote_i,
  input  logic [4:0]                        th_sel_i,       // pilark_thword's round robin
  // a TRIM[q] write (pilark_regs), loaded under OVR.trim (pilark_trim)
  input  logic                              trim_we_i,
  input  logic [4:0]                        trim_idx_i,
  input  logic [TrimW-1:0]                  trim_val_i,
  // adapted codes
  output logic [NumSamplers-1:0][TrimW-1:0] trim_o,
  output logic [NumSlices-1:0][CodeW-1:0]   ther_o,
  output logic [NumSlices-1:0][CodeW-1:0]   tap_o,
  output logic [CodeW-1:0]                  iir_m_o,
  output logic [CodeW-1:0]                  iir_rc_o,
  output logic                              cal_o,
  // status
  output seq_state_e                        state_o,
  output logic [15:0]                       fail_cause_o,   // register FAIL's layout
  output logic [NumSlices-1:0]              sat_tap_o,
  output logic [NumSlices-1:0]              sat_ther_o,
  output logic [NumSamplers-1:0]            sat_trim_o,
  output logic                              eye_chk_o,      // error samplers at E(THER)
  output logic                              inner_o,        // two-level: the inner window
  output logic [NumSlices-1:0]              eye_closed_o,
  output logic                              fail_o,
  output logic                              cal_done_o,
  output logic [15:0]                       cal_time_o      // clk_i cycles / 64
);

  seq_state_e state_q, state_d;
  logic       clear;

  // ---- Window and phase timers ---------------------------------------------------------------
  // A window: win_q = 0 .. WaitCycles-1 discarded, WaitCycles .. WinCycles-1 counted (acc_en).
  // The step pulse comes in the cycle after the last counting cycle (the first discarded cycle
  // of the next window), when each loop's registered sum holds the whole window: a loop decides
  // on a register, not through the last cycle's addition.
  // The timers have no reset of their own: restart_i, high while the votes are not valid (from
  // the reset on, pilark_logic), clears them at every edge. The loops (pilark_ss_loop, "Reset"),
  // the pacing flags and the eye check's verdicts are cleared by the start state (clear), which
  // the reset sets; the state, the failure causes, the calibration time and the trim unit have
  // their reset.
  logic [WinCntW-1:0]   win_q;
  logic [PhaseCntW-1:0] ph_q;
  logic                 acc_en, last, step_q, timeout, moving;
  logic                 bg;   // background adaptation: long windows, dead bands

  assign moving  = (state_d != state_q);
  assign acc_en  = (win_q >= WinCntW'(WaitCycles));
  assign last    = bg ? (win_q == WinCntW'(BgWinCycles - 1)) : (win_q == WinCntW'(WinCycles - 1));

  // The wait's time-out in eighths of TimeoutCdr (TimeoutCdrEighth cycles each): 8 + m + r, the
  // frequency acquisition's windows' length against the reset's (pilark_fll, "Any reference":
  // R / 2^k for R = cdr_ref_cnt_i in [2^k, 2^(k+1)), k = 4 .. 7, 1 below 16), rounded up: m the
  // three bits of R after its leading one, r = 1 when any bit below them is set. cdr_to_q holds
  // 7 + m + r, the top four bits of the last cycle's count (registered: static between writes).
  logic [3:0] cdr_to_q;
  logic [2:0] to_m;
  logic       to_r;
  always_comb begin
    if (cdr_ref_cnt_i[7]) begin
      to_m = cdr_ref_cnt_i[6:4];
      to_r = |cdr_ref_cnt_i[3:0];
    end else if (cdr_ref_cnt_i[6]) begin
      to_m = cdr_ref_cnt_i[5:3];
      to_r = |cdr_ref_cnt_i[2:0];
    end else if (cdr_ref_cnt_i[5]) begin
      to_m = cdr_ref_cnt_i[4:2];
      to_r = |cdr_ref_cnt_i[1:0];
    end else if (cdr_ref_cnt_i[4]) begin
      to_m = cdr_ref_cnt_i[3:1];
      to_r = cdr_ref_cnt_i[0];
    end else begin
      to_m = 3'd0;
      to_r = 1'b0;
    end
  end
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) cdr_to_q <= 4'(TimeoutCdr / TimeoutCdrEighth - 1);
    else         cdr_to_q <= 4'd7 + {1'b0, to_m} + {3'd0, to_r};
  end

  always_comb begin
    unique case (state_q)
      SeqStart:    timeout = (ph_q == PhaseCntW'(StartCycles - 1));
      SeqTrim:     timeout = (ph_q == PhaseCntW'(TimeoutTrim - 1));
      // (TimeoutCdrEighth is 2^(PhaseCntW - 4): ph_q = (cdr_to_q + 1) TimeoutCdrEighth - 1)
      SeqCdrWait:  timeout = (ph_q[PhaseCntW-1 -: 4] == cdr_to_q) &&
                             (&ph_q[PhaseCntW-5:0]);
      SeqThCoarse: timeout = (ph_q == PhaseCntW'(TimeoutThCoarse - 1));
      SeqThTrack:  timeout = (ph_q == PhaseCntW'(TimeoutThTrack - 1));
      SeqAdapt:    timeout = (ph_q == PhaseCntW'(TimeoutAdapt - 1));
      SeqEyeChk:   timeout = (ph_q == PhaseCntW'(EyeWaitCycles + EyeCycles + 1));
      default:     timeout = 1'b0;
    endcase
  end

  // The two-level rules' window pair: half_q 1 in the inner window, toggled at each window's end
  // in the states that adapt the taps (taps_on, below); 0 at every change of state. inner_o
  // reaches the votes and the threshold-word engine; the window's WaitCycles discard the
  // engine's ThLatency after the toggle, as after a step.
  logic half_q, step_half_q, pair_on, ther_step, tap_step, tap_keep;
  always_ff @(posedge clk_i) begin
    if (restart_i || moving || !pair_on) begin
      half_q      <= 1'b0;
      step_half_q <= 1'b0;
    end else if (last) begin
      half_q      <= !half_q;
      step_half_q <= half_q;     // the window that ends: its step comes in the next cycle
    end
  end
  assign inner_o   = pair_on && half_q;
  // THER steps after an outer window, the tap loops after an inner one (every window without the
  // pair); in the inner window's discarded cycles the tap loops keep the outer window's sum
  assign ther_step = step_q && !(pair_on && step_half_q);
  assign tap_step  = step_q && (!pair_on || step_half_q);
  assign tap_keep  = inner_o;

  always_ff @(posedge clk_i) begin
    if (restart_i || moving) begin
      win_q <= '0;
      ph_q  <= '0;
      step_q <= 1'b0;
    end else begin
      win_q <= last ? '0 : win_q + 1'b1;
      step_q <= last;
      if (state_q != SeqDone) begin
        ph_q <= ph_q + 1'b1;
      end
    end
  end

  // ---- Loops ---------------------------------------------------------------------------------
  logic                 adapting, taps_on;
  logic                 trim_done;
  logic [NumSlices-1:0] coarse_done, ther_settled, fir_settled;
  logic                 m_settled, m_sat, tau_settled, tau_sat, tau_go_q, m_rev;
  logic [NumSlices-1:0] unused_fir_rev;
  logic                 unused_tau_rev;
  logic                 trim_en, coarse_en, ther_track_en, fir_en, m_en, tau_en;

  assign clear         = (state_q == SeqStart);
  assign bg            = (state_q == SeqDone) && bg_adapt_i;
  assign adapting      = (state_q == SeqAdapt) || bg;
  // (No package constant appears inside a port connection below: Icarus 13 makes an undeclared
  // identifier there an implicit net before it looks into the imported package.)
  assign trim_en       = (state_q == SeqTrim);
  assign coarse_en     = (state_q == SeqThCoarse) && !ovr_th_i;
  assign ther_track_en = ((state_q == SeqThTrack) || adapting) && !ovr_th_i;
  // The tap loops start with the threshold tracking, right after the coarse phase (taps_on):
  // with taps 0 the eye may be closed, and THER tracked alone on level-3 decisions climbs with
  // the top data threshold (2/3 THER) that picks those decisions, to the DAC's top (the model's
  // nominal channel did so in 6 us); the taps opening the eye keep THER on the outer level.
  assign taps_on       = (state_q == SeqThTrack) || adapting;
  assign fir_en        = taps_on && !ovr_tap_i;
  assign m_en          = taps_on && !ovr_iir_m_i;
  assign tau_en        = taps_on && !ovr_iir_rc_i && tau_go_q;
  assign pair_on       = two_level_i && taps_on;

  // ---- Window sums lent as counters ---------------------------------------------------------
  // A loop that does not step in a phase lends its window sum (pilark_ss_loop, cnt_mode_i) as a
  // counter, with the same clearing outside the counting cycles: in the trim and the threshold
  // coarse phase the four THER loops count the error samplers' ones (the trim's counters of
  // samplers 5 s + 3 and the coarse phase's), the four FIR loops those of samplers 5 s (bottom
  // data) and the IIR loops those of samplers 1 and 6 (pilark_pkg::TrimLent); in the eye check the
  // FIR loops count slice s's level-3 decisions and the THER loops those with the error bit 0,
  // over the check's counting cycles. The other samplers' trim counters are pilark_trim's own.
  logic                                  lend_trim, lend_eye, eye_acc, acc_eye;
  logic [NumSlices-1:0][3:0]             fir_cnt, ther_cnt;
  // (the tap loops' sums one bit wider than a window needs: the two-level rules sum a pair)
  logic [NumSlices-1:0][12:0]            fir_acc;
  logic [NumSlices-1:0][11:0]            ther_acc;
  logic [14:0]                           m_acc, tau_acc;
  logic [NumSamplers-1:0][TrimCntW-1:0]  lent_ones;
  logic [NumSlices-1:0]                  err_high;   // the coarse phase's verdicts

  // (Casts of whole elements: Icarus 13 takes no part select after a variable index.)
  assign lend_trim = (state_q == SeqTrim) || (state_q == SeqThCoarse);
  assign lend_eye  = (state_q == SeqEyeChk);
  assign eye_acc   = lend_eye && (ph_q >= PhaseCntW'(EyeWaitCycles)) &&
                     (ph_q < PhaseCntW'(EyeWaitCycles + EyeCycles));
  assign acc_eye   = lend_eye ? eye_acc : acc_en;    // the FIR and THER loops' counting cycles
  always_comb begin
    lent_ones = '0;
    for (int s = 0; s < NumSlices; s++) begin
      fir_cnt[s]  = lend_eye ? top_cnt_i[s] : trim_ones_i[SamplersPerSl * s + SmpBottom];
      ther_cnt[s] = lend_eye ? top_low_i[s] : trim_ones_i[SamplersPerSl * s + SmpErr];
      lent_ones[SamplersPerSl * s + SmpBottom] = TrimCntW'(fir_acc[s]);
      lent_ones[SamplersPerSl * s + SmpErr]    = TrimCntW'(ther_acc[s]);
    end
    lent_ones[1] = m_acc[TrimCntW-1:0];
    lent_ones[6] = tau_acc[TrimCntW-1:0];
  end
  logic unused_lent;   // the IIR sums' upper bits: a count of 256 at most
  assign unused_lent = ^{m_acc[14:TrimCntW], tau_acc[14:TrimCntW]};

  pilark_trim u_trim (
    .clk_i,
    .rst_ni,
    .clear_i  (clear),
    .en_i     (trim_en),
    .acc_en_i (acc_en),
    .step_i   (step_q),
    .ones_i   (trim_ones_i),
    .lent_i   (lent_ones),
    .sel_i    (th_sel_i),
    .ovr_i    (ovr_trim_i),
    .we_i     (trim_we_i),
    .wq_i     (trim_idx_i),
    .wval_i   (trim_val_i),
    .trim_o,
    .done_o   (trim_done),
    .sat_o      (sat_trim_o),
    .err_high_o (err_high)
  );

  for (genvar s = 0; s < NumSlices; s++) begin : g_slice
    pilark_ther u_ther (
      .clk_i,
      .rst_ni,
      .clear_i       (clear),
      .coarse_en_i   (coarse_en),
      .track_en_i    (ther_track_en),
      .acc_en_i      (acc_eye),
      .step_i        (ther_step),
      .db_en_i       (bg),
      .high_i        (err_high[s]),
      .vote_i        (ther_vote_i[s]),
      .cnt_mode_i    (lend_trim || lend_eye),
      .cnt_i         (ther_cnt[s]),
      .acc_o         (ther_acc[s]),
      .ther_o        (ther_o[s]),
      .coarse_done_o (coarse_done[s]),
      .settled_o     (ther_settled[s]),
      .sat_o         (sat_ther_o[s])
    );

    pilark_ss_loop #(
      .VoteW    (5),
      .AccW     (13),
      .Start    (TapStart),
      .DeadBand (DeadBandFir),
      .DeadBandTwo (DeadBandFirTwo),
      .NearHold (1'b1)
    ) u_fir (
      .clk_i,
      .rst_ni,
      .clear_i    (clear),
      .en_i       (fir_en),
      .acc_en_i   (acc_eye),
      .keep_i     (tap_keep),
      .step_i     (tap_step),
      .db_en_i    (bg),
      .two_i      (pair_on),
      .vote_i     (fir_vote_i[s]),
      .load_i     (1'b0),
      .load_val_i ('0),
      .cnt_mode_i (lend_trim || lend_eye),
      .cnt_i      (fir_cnt[s]),
      .acc_o      (fir_acc[s]),
      .code_o     (tap_o[s]),
      .settled_o  (fir_settled[s]),
      .sat_o      (sat_tap_o[s]),
      .rev_o      (unused_fir_rev[s])
    );
  end

  pilark_ss_loop #(
    .VoteW    (7),
    .AccW     (15),
    .Start    (IirMStart),
    .DeadBand (DeadBandIirM),
    .DeadBandTwo (DeadBandIirMTwo),
    .Ripple   (1'b1)
  ) u_iir_m (
    .clk_i,
    .rst_ni,
    .clear_i    (clear),
    .en_i       (m_en),
    .acc_en_i   (acc_en),
    .keep_i     (tap_keep),
    .step_i     (tap_step),
    .db_en_i    (bg),
    .two_i      (pair_on),
    .vote_i     (m_vote_i),
    .load_i     (1'b0),
    .load_val_i ('0),
    .cnt_mode_i (lend_trim),
    .cnt_i      (trim_ones_i[1]),
    .acc_o      (m_acc),
    .code_o     (iir_m_o),
    .settled_o  (m_settled),
    .sat_o      (m_sat),
    .rev_o      (m_rev)
  );

  // The time-constant loop steps at a window's end only once the amplitude loop has reversed
  // TauPaceRevs times since the time constant's last decision (or the amplitude is forced or
  // saturated): the two loops would otherwise chase each other (a longer tau needs more
  // amplitude; with the amplitude lagging, the residual looks like too short a tau).
  logic [1:0] m_revs_q;
  logic       tau_step, m_paced;
  // (in the background under the two-level rules the amplitude's band holds it still, so its
  // reversals do not pace the time constant there: its own band, Persist and NearHold do)
  assign m_paced  = (m_revs_q >= 2'(TauPaceRevs)) || m_sat || ovr_iir_m_i || (bg && pair_on);
  assign tau_step = tap_step && m_paced;

  pilark_ss_loop #(
    .VoteW    (7),
    .AccW     (15),
    .Start    (IirRcStart),
    .DeadBand (DeadBandTau),
    .DeadBandTwo (DeadBandTauTwo),
    .Persist  (1'b1),
    .NearHold (1'b1),
    .Ripple   (1'b1)
  ) u_iir_rc (
    .clk_i,
    .rst_ni,
    .clear_i    (clear),
    .en_i       (tau_en),
    .acc_en_i   (acc_en),
    .keep_i     (tap_keep),
    .step_i     (tau_step),
    .db_en_i    (bg),
    .two_i      (pair_on),
    .vote_i     (tau_vote_i),
    .load_i     (1'b0),
    .load_val_i ('0),
    .cnt_mode_i (lend_trim),
    .cnt_i      (trim_ones_i[6]),
    .acc_o      (tau_acc),
    .code_o     (iir_rc_o),
    .settled_o  (tau_settled),
    .sat_o      (tau_sat),
    .rev_o      (unused_tau_rev)
  );

  always_ff @(posedge clk_i) begin
    if (clear) begin
      tau_go_q <= 1'b0;
      m_revs_q <= '0;
    end else begin
      if (m_settled || m_sat || ovr_iir_m_i) begin
        tau_go_q <= 1'b1;
      end
      if (tau_en && tau_step) begin
        m_revs_q <= '0;
      end else if (m_rev && (m_revs_q != 2'd3)) begin
        m_revs_q <= m_revs_q + 2'd1;
      end
    end
  end

  // ---- Eye check ----------------------------------------------------------------------------
  // Counting cycles: ph_q in [EyeWaitCycles, EyeWaitCycles + EyeCycles) (eye_acc, above), in the
  // FIR loops' window sums (level-3 decisions of slice s) and the THER loops' (those of them with
  // the error bit 0); the verdict (eye_bad) is registered in the cycle after the last counting
  // cycle, ph_q = EyeWaitCycles + EyeCycles, when the sums hold every counted cycle, and FAIL
  // takes it at the state's last cycle.
  logic [NumSlices-1:0][EyeCntW-1:0]   eye_top_q, eye_low_q;
  logic [NumSlices-1:0]                eye_bad;
  always_comb begin
    eye_bad = '0;
    for (int s = 0; s < NumSlices; s++) begin
      eye_top_q[s] = EyeCntW'(fir_acc[s]);
      eye_low_q[s] = EyeCntW'(ther_acc[s]);
      eye_bad[s] = ({eye_low_q[s], EyeLowShift'(0)} > {{EyeLowShift{1'b0}}, eye_top_q[s]}) ||
                   (eye_top_q[s] < EyeCntW'(EyeMinTop));
    end
  end
  always_ff @(posedge clk_i) begin
    if (restart_i || clear) begin
      eye_closed_o <= '0;
    end else if (lend_eye && (ph_q == PhaseCntW'(EyeWaitCycles + EyeCycles))) begin
      eye_closed_o <= eye_bad;
    end
  end
  assign eye_chk_o = (state_q == SeqEyeChk);

  // ---- State machine -------------------------------------------------------------------------
  logic ther_track_done, adapt_done;
  assign ther_track_done = &(ther_settled | sat_ther_o);
  assign adapt_done = (ovr_tap_i || &(fir_settled | sat_tap_o)) &&
                      (ovr_iir_m_i || m_settled || m_sat) &&
                      (ovr_iir_rc_i || tau_settled || tau_sat);

  // The clock recovery's mode (cdr_mode_q): CDR_CTRL.en as it stands in the start and the trim,
  // and from the trim's end on set by any cdr_en_i 1 until the next start: in it the adaptation
  // runs only with cdr_en_i, cdr_lock_i and cdr_freq_ok_i all 1 (cdr_ok); a loss of any of them
  // in a state past the wait returns to SeqCdrWait, which ends only on cdr_ok (CDR_CTRL.en
  // written 0 holds the loop, whose lock falls: the wait goes on).
  logic cdr_mode_q, cdr_ok, cdr_lost, cdr_late_q;
  assign cdr_ok   = cdr_en_i && cdr_lock_i && cdr_freq_ok_i;
  assign cdr_lost = (cdr_mode_q || cdr_en_i) && !cdr_ok &&
                    (state_q != SeqStart) && (state_q != SeqTrim) && (state_q != SeqCdrWait);

  always_comb begin
    state_d = state_q;
    unique case (state_q)
      SeqStart:    if (timeout) state_d = SeqTrim;
      SeqTrim:     if (ovr_trim_i || trim_done || timeout) begin
        if (cdr_en_i) state_d = SeqCdrWait;
        else          state_d = SeqThCoarse;
      end
      // the time-out sets FAIL.to_cdr (below) and the wait goes on: no adaptation without a lock
      SeqCdrWait:  if (cdr_ok) state_d = SeqThCoarse;
      SeqThCoarse: begin
        if (ovr_th_i) state_d = SeqAdapt;
        else if (&coarse_done || timeout) state_d = SeqThTrack;
      end
      SeqThTrack:  if (ovr_th_i || ther_track_done || timeout) state_d = SeqAdapt;
      SeqAdapt:    if (adapt_done || timeout) state_d = SeqEyeChk;
      SeqEyeChk:   if (timeout) state_d = SeqDone;
      SeqDone:     state_d = SeqDone;
      default:     state_d = SeqStart;
    endcase
    if (cdr_lost && (state_q != SeqCdrWait)) begin
      state_d = SeqCdrWait;
    end
    if (restart_i) begin
      state_d = SeqStart;
    end
  end

  // ---- Failure causes ------------------------------------------------------------------------
  logic [15:0] cause_set;
  always_comb begin
    cause_set = '0;
    cause_set[PILARK_FAIL_SAT_TRIM_LSB]   = !ovr_trim_i && (|sat_trim_o);
    cause_set[PILARK_FAIL_SAT_THER_LSB]   = !ovr_th_i && (|sat_ther_o);
    cause_set[PILARK_FAIL_SAT_TAP_LSB]    = !ovr_tap_i && (|sat_tap_o);
    cause_set[PILARK_FAIL_SAT_IIR_M_LSB]  = !ovr_iir_m_i && m_sat;
    cause_set[PILARK_FAIL_SAT_IIR_RC_LSB] = !ovr_iir_rc_i && tau_sat;
    cause_set[PILARK_FAIL_TO_TRIM_LSB]    = (state_q == SeqTrim) && timeout &&
                                            !ovr_trim_i && !trim_done;
    cause_set[PILARK_FAIL_TO_CDR_LSB]       = (state_q == SeqCdrWait) && timeout && !cdr_ok;
    cause_set[PILARK_FAIL_TO_TH_COARSE_LSB] = (state_q == SeqThCoarse) && timeout &&
                                              !ovr_th_i && !(&coarse_done);
    cause_set[PILARK_FAIL_TO_TH_TRACK_LSB]  = (state_q == SeqThTrack) && timeout &&
                                              !ovr_th_i && !ther_track_done;
    cause_set[PILARK_FAIL_TO_ADAPT_LSB]     = (state_q == SeqAdapt) && timeout && !adapt_done;
    cause_set[PILARK_FAIL_EYE_CLOSED_LSB]   = (state_q == SeqEyeChk) && timeout && (|eye_closed_o);
  end

  logic [CalTimeW-1:0] cal_time_q;
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q      <= SeqStart;
      fail_cause_o <= '0;
      cal_time_q   <= '0;
      cdr_mode_q   <= 1'b0;
      cdr_late_q   <= 1'b0;
    end else begin
      state_q <= state_d;
      if ((state_q == SeqStart) || (state_q == SeqTrim)) begin
        cdr_mode_q <= cdr_en_i;
      end else if (cdr_en_i) begin
        cdr_mode_q <= 1'b1;
      end
      // the wait past its time-out with no lock: the live part of FAIL.to_cdr (fail_o), cleared
      // when the wait ends on the lock or at a restart
      if (restart_i || (state_d != SeqCdrWait)) begin
        cdr_late_q <= 1'b0;
      end else if (cause_set[PILARK_FAIL_TO_CDR_LSB]) begin
        cdr_late_q <= 1'b1;
      end
      if (restart_i || clear) begin
        fail_cause_o <= '0;
      end else begin
        fail_cause_o <= fail_cause_o | cause_set;
      end
      if (restart_i) begin
        cal_time_q <= '0;
      end else if (state_q != SeqDone && cal_time_q != '1) begin
        cal_time_q <= cal_time_q + 1'b1;
      end
    end
  end

  assign state_o    = state_q;
  assign cal_o      = (state_q == SeqStart) || (state_q == SeqTrim);
  // fail_o (STATUS.fail) is live: every sticky cause of the pass but FAIL.to_cdr, whose live part
  // is cdr_late_q (the wait timed out and the lock has not come since); FAIL keeps every cause,
  // to_cdr among them, until a restart
  assign fail_o     = (|(fail_cause_o & ~(16'd1 << PILARK_FAIL_TO_CDR_LSB))) || cdr_late_q;
  assign cal_done_o = (state_q == SeqDone) && !fail_o;
  assign cal_time_o = cal_time_q[CalTimeW-1 -: 16];

endmodule
