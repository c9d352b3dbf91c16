// Pilark register map: addresses, fields, reset values and access of pilark_logic's
// registers (16 bits on an 8-bit address).
// GENERATED from the table in pilark/logic/regmap.py by
//   python -m pilark.logic.regmap --sv rtl/pilark_regmap_pkg.sv
// Do not edit: change the table and regenerate.
// Access: ro read only; rw read/write; w1p write 1 for a one-cycle pulse (reads 0);
// frc write: loads the code's own register while the group's OVR bit is set (ignored
// while it is 0); read: the code in effect.
// Waiver: a register map's constants are not all used by the logic (widths, reset values
// of every field are here for completeness and for the benches).
/* verilator lint_off UNUSEDPARAM */
package pilark_regmap_pkg;

  localparam int unsigned PILARK_REG_W  = 16;
  localparam int unsigned PILARK_ADDR_W = 8;

  // ID: identification
  localparam logic [7:0] PILARK_ID_OFFSET = 8'h00;
  localparam logic [15:0] PILARK_ID_RESVAL = 16'h504c;
  // value (ro): constant 0x504C
  localparam int unsigned PILARK_ID_VALUE_LSB = 0;
  localparam int unsigned PILARK_ID_VALUE_WIDTH = 16;
  localparam logic [15:0] PILARK_ID_VALUE_RESVAL = 16'h504c;

  // CTRL: control
  localparam logic [7:0] PILARK_CTRL_OFFSET = 8'h01;
  localparam logic [15:0] PILARK_CTRL_RESVAL = 16'h0008;
  // restart (w1p): restart the sequencer from the offset trim and the clock recovery's
  //   frequency acquisition from its start
  localparam int unsigned PILARK_CTRL_RESTART_LSB = 0;
  localparam int unsigned PILARK_CTRL_RESTART_WIDTH = 1;
  localparam logic [0:0] PILARK_CTRL_RESTART_RESVAL = 1'h0;
  // prbs_clear (w1p): clear the PRBS error count
  localparam int unsigned PILARK_CTRL_PRBS_CLEAR_LSB = 1;
  localparam int unsigned PILARK_CTRL_PRBS_CLEAR_WIDTH = 1;
  localparam logic [0:0] PILARK_CTRL_PRBS_CLEAR_RESVAL = 1'h0;
  // bubble_clear (w1p): clear the bubble count
  localparam int unsigned PILARK_CTRL_BUBBLE_CLEAR_LSB = 2;
  localparam int unsigned PILARK_CTRL_BUBBLE_CLEAR_WIDTH = 1;
  localparam logic [0:0] PILARK_CTRL_BUBBLE_CLEAR_RESVAL = 1'h0;
  // bg_adapt (rw): 1: adaptation goes on after the first pass
  localparam int unsigned PILARK_CTRL_BG_ADAPT_LSB = 3;
  localparam int unsigned PILARK_CTRL_BG_ADAPT_WIDTH = 1;
  localparam logic [0:0] PILARK_CTRL_BG_ADAPT_RESVAL = 1'h1;
  // cal_val (rw): cal_o while OVR.cal is set
  localparam int unsigned PILARK_CTRL_CAL_VAL_LSB = 4;
  localparam int unsigned PILARK_CTRL_CAL_VAL_WIDTH = 1;
  localparam logic [0:0] PILARK_CTRL_CAL_VAL_RESVAL = 1'h0;
  // edge_mode (rw): tap rules: 0 data-instant sign-sign on the error bit (the set that
  //   two_level chooses), 1 edge-based (the FIR vote at the data instant, the IIR's amplitude
  //   and time constant on the edge bit against D-3 and D-4 on symmetric transitions)
  localparam int unsigned PILARK_CTRL_EDGE_MODE_LSB = 5;
  localparam int unsigned PILARK_CTRL_EDGE_MODE_WIDTH = 1;
  localparam logic [0:0] PILARK_CTRL_EDGE_MODE_RESVAL = 1'h0;
  // two_level (rw): with edge_mode 0: 1 the two-level rules (the data-instant votes on the
  //   level-3 and the level-2 decisions in alternate windows, the error sampler at THER and at
  //   half of T(THER) in volts, the loops stepped on the pair's sum, the time constant on D-4),
  //   0 the data-instant rules (the default)
  localparam int unsigned PILARK_CTRL_TWO_LEVEL_LSB = 6;
  localparam int unsigned PILARK_CTRL_TWO_LEVEL_WIDTH = 1;
  localparam logic [0:0] PILARK_CTRL_TWO_LEVEL_RESVAL = 1'h0;

  // OVR: override bit per code group
  localparam logic [7:0] PILARK_OVR_OFFSET = 8'h02;
  localparam logic [15:0] PILARK_OVR_RESVAL = 16'h0000;
  // trim (rw): hold the trims in effect, a TRIM[q] write loads trim q (a CTRL.restart keeps
  //   them); skip the trim phase. Cleared: the trims stay until the sequencer's next start
  //   state (a restart) clears them for its trim phase
  localparam int unsigned PILARK_OVR_TRIM_LSB = 0;
  localparam int unsigned PILARK_OVR_TRIM_WIDTH = 1;
  localparam logic [0:0] PILARK_OVR_TRIM_RESVAL = 1'h0;
  // th (rw): hold the threshold words in effect, a TH[q] write loads word q; skip the threshold
  //   phases. Cleared: the adapted words within 25 cycles
  localparam int unsigned PILARK_OVR_TH_LSB = 1;
  localparam int unsigned PILARK_OVR_TH_WIDTH = 1;
  localparam logic [0:0] PILARK_OVR_TH_RESVAL = 1'h0;
  // tap (rw): hold the FIR taps in effect, a TAP[s] write loads tap s; freeze the FIR loops.
  //   Cleared: the loops' codes
  localparam int unsigned PILARK_OVR_TAP_LSB = 2;
  localparam int unsigned PILARK_OVR_TAP_WIDTH = 1;
  localparam logic [0:0] PILARK_OVR_TAP_RESVAL = 1'h0;
  // iir_m (rw): hold the IIR amplitude in effect, an IIR_M write loads it; freeze its loop.
  //   Cleared: the loop's code
  localparam int unsigned PILARK_OVR_IIR_M_LSB = 3;
  localparam int unsigned PILARK_OVR_IIR_M_WIDTH = 1;
  localparam logic [0:0] PILARK_OVR_IIR_M_RESVAL = 1'h0;
  // iir_rc (rw): hold the IIR tau rank in effect, an IIR_RC write loads it; freeze its loop.
  //   Cleared: the loop's code
  localparam int unsigned PILARK_OVR_IIR_RC_LSB = 4;
  localparam int unsigned PILARK_OVR_IIR_RC_WIDTH = 1;
  localparam logic [0:0] PILARK_OVR_IIR_RC_RESVAL = 1'h0;
  // cal (rw): drive CTRL.cal_val as cal_o
  localparam int unsigned PILARK_OVR_CAL_LSB = 5;
  localparam int unsigned PILARK_OVR_CAL_WIDTH = 1;
  localparam logic [0:0] PILARK_OVR_CAL_RESVAL = 1'h0;

  // CTLE: CTLE codes (not adapted)
  localparam logic [7:0] PILARK_CTLE_OFFSET = 8'h03;
  localparam logic [15:0] PILARK_CTLE_RESVAL = 16'h0027;
  // rd (rw): CTLE R DAC code (ctle_rd_o)
  localparam int unsigned PILARK_CTLE_RD_LSB = 0;
  localparam int unsigned PILARK_CTLE_RD_WIDTH = 3;
  localparam logic [2:0] PILARK_CTLE_RD_RESVAL = 3'h7;
  // cd (rw): CTLE C DAC code (ctle_cd_o)
  localparam int unsigned PILARK_CTLE_CD_LSB = 3;
  localparam int unsigned PILARK_CTLE_CD_WIDTH = 3;
  localparam logic [2:0] PILARK_CTLE_CD_RESVAL = 3'h4;

  // STATUS: status
  localparam logic [7:0] PILARK_STATUS_OFFSET = 8'h04;
  localparam logic [15:0] PILARK_STATUS_RESVAL = 16'h0040;
  // phase (ro): sequencer state: 0 start, 1 trim, 2 threshold coarse, 3 threshold tracking, 4
  //   tap adaptation, 5 done, 6 eye check, 7 wait for the clock recovery's lock
  localparam int unsigned PILARK_STATUS_PHASE_LSB = 0;
  localparam int unsigned PILARK_STATUS_PHASE_WIDTH = 3;
  localparam logic [2:0] PILARK_STATUS_PHASE_RESVAL = 3'h0;
  // cal_done (ro): cal_done_o
  localparam int unsigned PILARK_STATUS_CAL_DONE_LSB = 3;
  localparam int unsigned PILARK_STATUS_CAL_DONE_WIDTH = 1;
  localparam logic [0:0] PILARK_STATUS_CAL_DONE_RESVAL = 1'h0;
  // fail (ro): fail_o, live: a cause of FAIL set in this pass, but FAIL.to_cdr, or the wait for
  //   the clock recovery's lock past its time-out now (0 again once the lock has come);
  //   cal_done needs it 0
  localparam int unsigned PILARK_STATUS_FAIL_LSB = 4;
  localparam int unsigned PILARK_STATUS_FAIL_WIDTH = 1;
  localparam logic [0:0] PILARK_STATUS_FAIL_RESVAL = 1'h0;
  // prbs_lock (ro): prbs_lock_o
  localparam int unsigned PILARK_STATUS_PRBS_LOCK_LSB = 5;
  localparam int unsigned PILARK_STATUS_PRBS_LOCK_WIDTH = 1;
  localparam logic [0:0] PILARK_STATUS_PRBS_LOCK_RESVAL = 1'h0;
  // cal (ro): cal_o
  localparam int unsigned PILARK_STATUS_CAL_LSB = 6;
  localparam int unsigned PILARK_STATUS_CAL_WIDTH = 1;
  localparam logic [0:0] PILARK_STATUS_CAL_RESVAL = 1'h1;

  // FAIL: failure causes, sticky until a restart (STATUS.fail: the live status)
  localparam logic [7:0] PILARK_FAIL_OFFSET = 8'h05;
  localparam logic [15:0] PILARK_FAIL_RESVAL = 16'h0000;
  // sat_trim (ro): a trim at +-63 reads one-sided (SAT_TRIM_* says which)
  localparam int unsigned PILARK_FAIL_SAT_TRIM_LSB = 0;
  localparam int unsigned PILARK_FAIL_SAT_TRIM_WIDTH = 1;
  localparam logic [0:0] PILARK_FAIL_SAT_TRIM_RESVAL = 1'h0;
  // sat_ther (ro): an error-sampler threshold THER saturated (SAT_SLICE.ther)
  localparam int unsigned PILARK_FAIL_SAT_THER_LSB = 1;
  localparam int unsigned PILARK_FAIL_SAT_THER_WIDTH = 1;
  localparam logic [0:0] PILARK_FAIL_SAT_THER_RESVAL = 1'h0;
  // sat_tap (ro): a FIR tap saturated (SAT_SLICE.tap)
  localparam int unsigned PILARK_FAIL_SAT_TAP_LSB = 2;
  localparam int unsigned PILARK_FAIL_SAT_TAP_WIDTH = 1;
  localparam logic [0:0] PILARK_FAIL_SAT_TAP_RESVAL = 1'h0;
  // sat_iir_m (ro): the IIR amplitude saturated
  localparam int unsigned PILARK_FAIL_SAT_IIR_M_LSB = 3;
  localparam int unsigned PILARK_FAIL_SAT_IIR_M_WIDTH = 1;
  localparam logic [0:0] PILARK_FAIL_SAT_IIR_M_RESVAL = 1'h0;
  // sat_iir_rc (ro): the IIR time-constant index saturated
  localparam int unsigned PILARK_FAIL_SAT_IIR_RC_LSB = 4;
  localparam int unsigned PILARK_FAIL_SAT_IIR_RC_WIDTH = 1;
  localparam logic [0:0] PILARK_FAIL_SAT_IIR_RC_RESVAL = 1'h0;
  // eye_closed (ro): the eye check after the first pass found a closed eye: over 1/16 of a
  //   slice's level-3 decisions below 5/6 THER, or under 64 of 1024 (SAT_SLICE.eye)
  localparam int unsigned PILARK_FAIL_EYE_CLOSED_LSB = 5;
  localparam int unsigned PILARK_FAIL_EYE_CLOSED_WIDTH = 1;
  localparam logic [0:0] PILARK_FAIL_EYE_CLOSED_RESVAL = 1'h0;
  // to_trim (ro): the trim phase timed out
  localparam int unsigned PILARK_FAIL_TO_TRIM_LSB = 8;
  localparam int unsigned PILARK_FAIL_TO_TRIM_WIDTH = 1;
  localparam logic [0:0] PILARK_FAIL_TO_TRIM_RESVAL = 1'h0;
  // to_th_coarse (ro): the threshold coarse phase timed out
  localparam int unsigned PILARK_FAIL_TO_TH_COARSE_LSB = 9;
  localparam int unsigned PILARK_FAIL_TO_TH_COARSE_WIDTH = 1;
  localparam logic [0:0] PILARK_FAIL_TO_TH_COARSE_RESVAL = 1'h0;
  // to_th_track (ro): the threshold tracking phase timed out
  localparam int unsigned PILARK_FAIL_TO_TH_TRACK_LSB = 10;
  localparam int unsigned PILARK_FAIL_TO_TH_TRACK_WIDTH = 1;
  localparam logic [0:0] PILARK_FAIL_TO_TH_TRACK_RESVAL = 1'h0;
  // to_adapt (ro): the tap adaptation phase timed out
  localparam int unsigned PILARK_FAIL_TO_ADAPT_LSB = 11;
  localparam int unsigned PILARK_FAIL_TO_ADAPT_WIDTH = 1;
  localparam logic [0:0] PILARK_FAIL_TO_ADAPT_RESVAL = 1'h0;
  // to_cdr (ro): a wait for the clock recovery's lock (after the trim, or back after a loss of
  //   the lock, CDR_CTRL.en 1) timed out: cdr_lock_o not 1 within 16384 cycles (32.77 us) at
  //   CDR_FREQ.ref_cnt 32, up to twice that with the acquisition's windows at other counts; the
  //   sequencer waits on, adapting nothing, until the lock comes, and the bit stays as the
  //   record (STATUS.fail is the live status)
  localparam int unsigned PILARK_FAIL_TO_CDR_LSB = 12;
  localparam int unsigned PILARK_FAIL_TO_CDR_WIDTH = 1;
  localparam logic [0:0] PILARK_FAIL_TO_CDR_RESVAL = 1'h0;

  // SAT_SLICE: saturated loops per slice
  localparam logic [7:0] PILARK_SAT_SLICE_OFFSET = 8'h06;
  localparam logic [15:0] PILARK_SAT_SLICE_RESVAL = 16'h0000;
  // tap (ro): slices whose FIR tap saturated
  localparam int unsigned PILARK_SAT_SLICE_TAP_LSB = 0;
  localparam int unsigned PILARK_SAT_SLICE_TAP_WIDTH = 4;
  localparam logic [3:0] PILARK_SAT_SLICE_TAP_RESVAL = 4'h0;
  // ther (ro): slices whose THER saturated
  localparam int unsigned PILARK_SAT_SLICE_THER_LSB = 4;
  localparam int unsigned PILARK_SAT_SLICE_THER_WIDTH = 4;
  localparam logic [3:0] PILARK_SAT_SLICE_THER_RESVAL = 4'h0;
  // eye (ro): slices whose eye check failed
  localparam int unsigned PILARK_SAT_SLICE_EYE_LSB = 8;
  localparam int unsigned PILARK_SAT_SLICE_EYE_WIDTH = 4;
  localparam logic [3:0] PILARK_SAT_SLICE_EYE_RESVAL = 4'h0;

  // SAT_TRIM_LO: saturated trims
  localparam logic [7:0] PILARK_SAT_TRIM_LO_OFFSET = 8'h07;
  localparam logic [15:0] PILARK_SAT_TRIM_LO_RESVAL = 16'h0000;
  // q (ro): samplers 0..15 whose trim saturated
  localparam int unsigned PILARK_SAT_TRIM_LO_Q_LSB = 0;
  localparam int unsigned PILARK_SAT_TRIM_LO_Q_WIDTH = 16;
  localparam logic [15:0] PILARK_SAT_TRIM_LO_Q_RESVAL = 16'h0;

  // SAT_TRIM_HI: saturated trims
  localparam logic [7:0] PILARK_SAT_TRIM_HI_OFFSET = 8'h08;
  localparam logic [15:0] PILARK_SAT_TRIM_HI_RESVAL = 16'h0000;
  // q (ro): samplers 16..19 whose trim saturated
  localparam int unsigned PILARK_SAT_TRIM_HI_Q_LSB = 0;
  localparam int unsigned PILARK_SAT_TRIM_HI_Q_WIDTH = 4;
  localparam logic [3:0] PILARK_SAT_TRIM_HI_Q_RESVAL = 4'h0;

  // PRBS_ERR: PRBS7 bit errors while locked
  localparam logic [7:0] PILARK_PRBS_ERR_OFFSET = 8'h09;
  localparam logic [15:0] PILARK_PRBS_ERR_RESVAL = 16'h0000;
  // count (ro): prbs_err_o (saturating)
  localparam int unsigned PILARK_PRBS_ERR_COUNT_LSB = 0;
  localparam int unsigned PILARK_PRBS_ERR_COUNT_WIDTH = 16;
  localparam logic [15:0] PILARK_PRBS_ERR_COUNT_RESVAL = 16'h0;

  // BUBBLES: bubble count
  localparam logic [7:0] PILARK_BUBBLES_OFFSET = 8'h0a;
  localparam logic [15:0] PILARK_BUBBLES_RESVAL = 16'h0000;
  // count (ro): thermometer bubbles (saturating)
  localparam int unsigned PILARK_BUBBLES_COUNT_LSB = 0;
  localparam int unsigned PILARK_BUBBLES_COUNT_WIDTH = 16;
  localparam logic [15:0] PILARK_BUBBLES_COUNT_RESVAL = 16'h0;

  // CAL_TIME: calibration time
  localparam logic [7:0] PILARK_CAL_TIME_OFFSET = 8'h0b;
  localparam logic [15:0] PILARK_CAL_TIME_RESVAL = 16'h0000;
  // t64 (ro): clk_i cycles / 64 from the start to the end of the first pass (saturating)
  localparam int unsigned PILARK_CAL_TIME_T64_LSB = 0;
  localparam int unsigned PILARK_CAL_TIME_T64_WIDTH = 16;
  localparam logic [15:0] PILARK_CAL_TIME_T64_RESVAL = 16'h0;

  // IIR_M: IIR amplitude
  localparam logic [7:0] PILARK_IIR_M_OFFSET = 8'h0c;
  localparam logic [15:0] PILARK_IIR_M_RESVAL = 16'h0000;
  // m (frc): IIR amplitude code (iir_m_o)
  localparam int unsigned PILARK_IIR_M_M_LSB = 0;
  localparam int unsigned PILARK_IIR_M_M_WIDTH = 6;
  localparam logic [5:0] PILARK_IIR_M_M_RESVAL = 6'h0;

  // IIR_RC: IIR time-constant index
  localparam logic [7:0] PILARK_IIR_RC_OFFSET = 8'h0d;
  localparam logic [15:0] PILARK_IIR_RC_RESVAL = 16'h0027;
  // index (frc): tau rank (0 shortest): {iir_r_o, iir_c_o} = tau_rc(index) of
  //   pilark_tables_pkg; 39 is {7, 2}, 129 ps on the stated table
  localparam int unsigned PILARK_IIR_RC_INDEX_LSB = 0;
  localparam int unsigned PILARK_IIR_RC_INDEX_WIDTH = 6;
  localparam logic [5:0] PILARK_IIR_RC_INDEX_RESVAL = 6'h27;

  // CDR_FREQ: clock recovery frequency acquisition (reference clock refclk_i)
  localparam logic [7:0] PILARK_CDR_FREQ_OFFSET = 8'h0e;
  localparam logic [15:0] PILARK_CDR_FREQ_RESVAL = 16'h2520;
  // ref_cnt (rw): the frequency acquisition's expected count of clk_1g_i cycles (the oscillator
  //   / 4) in ref_div reference periods: 32 for 156.25 MHz and 4 GHz; a write with ref_cnt
  //   below 16 or above 6.4 ref_div (a target over 4 GHz with the 156.25 MHz reference) is
  //   refused whole (CDR_FOUND.refused)
  localparam int unsigned PILARK_CDR_FREQ_REF_CNT_LSB = 0;
  localparam int unsigned PILARK_CDR_FREQ_REF_CNT_WIDTH = 8;
  localparam logic [7:0] PILARK_CDR_FREQ_REF_CNT_RESVAL = 8'h20;
  // ref_div (rw): reference periods in the acquisition's base window (0 and 1 are refused: no
  //   count of 16 or more fits under 6.4 ref_div)
  localparam int unsigned PILARK_CDR_FREQ_REF_DIV_LSB = 8;
  localparam int unsigned PILARK_CDR_FREQ_REF_DIV_WIDTH = 4;
  localparam logic [3:0] PILARK_CDR_FREQ_REF_DIV_RESVAL = 4'h5;
  // acq_off (rw): 1: no frequency acquisition: the loop starts from CDR_CODE (its coarse code
  //   held at 32 or slower, CDR_FOUND.floor: under the logic's timed clock at ff) and the lock
  //   ignores the frequency monitor
  localparam int unsigned PILARK_CDR_FREQ_ACQ_OFF_LSB = 12;
  localparam int unsigned PILARK_CDR_FREQ_ACQ_OFF_WIDTH = 1;
  localparam logic [0:0] PILARK_CDR_FREQ_ACQ_OFF_RESVAL = 1'h0;
  // mon_tol (rw): the frequency monitor's tolerance: a monitor window whose count error is
  //   beyond mon_tol 488 ppm (mon_tol counts at ref_cnt 32; scaled to the count's window at
  //   other ref_cnt, rounded up to a count) clears cdr_lock_o
  localparam int unsigned PILARK_CDR_FREQ_MON_TOL_LSB = 13;
  localparam int unsigned PILARK_CDR_FREQ_MON_TOL_WIDTH = 3;
  localparam logic [2:0] PILARK_CDR_FREQ_MON_TOL_RESVAL = 3'h1;

  // CDR_DATA: clock recovery lock on the data
  localparam logic [7:0] PILARK_CDR_DATA_OFFSET = 8'h0f;
  localparam logic [15:0] PILARK_CDR_DATA_RESVAL = 16'h0424;
  // sym_min (rw): a lock window counts as quiet only with at least sym_min 2^(lock_win - 1)
  //   symmetric transitions (sym_min / 2 a cycle; 0: no floor; the reset asks for 64 in a
  //   32-cycle window, where PRBS7 gives 248 to 253)
  localparam int unsigned PILARK_CDR_DATA_SYM_MIN_LSB = 0;
  localparam int unsigned PILARK_CDR_DATA_SYM_MIN_WIDTH = 4;
  localparam logic [3:0] PILARK_CDR_DATA_SYM_MIN_RESVAL = 4'h4;
  // miss_max (rw): a lock window whose edge misses (an edge bit against the two decisions
  //   around it) with the window before's reach miss_max 2^lock_win / 16 clears cdr_lock_o,
  //   which then needs 16 quiet windows (0: not read)
  localparam int unsigned PILARK_CDR_DATA_MISS_MAX_LSB = 4;
  localparam int unsigned PILARK_CDR_DATA_MISS_MAX_WIDTH = 4;
  localparam logic [3:0] PILARK_CDR_DATA_MISS_MAX_RESVAL = 4'h2;
  // reacq_n (rw): monitor windows in a row out of CDR_FREQ.mon_tol, or with the loop's integral
  //   at an end, before the fine search runs again (0 taken as 1)
  localparam int unsigned PILARK_CDR_DATA_REACQ_N_LSB = 8;
  localparam int unsigned PILARK_CDR_DATA_REACQ_N_WIDTH = 3;
  localparam logic [2:0] PILARK_CDR_DATA_REACQ_N_RESVAL = 3'h4;

  // TAP: FIR tap of slice s (4 registers)
  localparam logic [7:0] PILARK_TAP_OFFSET = 8'h10;
  localparam int unsigned PILARK_TAP_COUNT = 4;
  localparam logic [15:0] PILARK_TAP_RESVAL = 16'h0000;
  // tap (frc): first-tap code of slice s (tap_o[6s +: 6])
  localparam int unsigned PILARK_TAP_TAP_LSB = 0;
  localparam int unsigned PILARK_TAP_TAP_WIDTH = 6;
  localparam logic [5:0] PILARK_TAP_TAP_RESVAL = 6'h0;

  // THER: tracked top level of slice s (4 registers)
  localparam logic [7:0] PILARK_THER_OFFSET = 8'h14;
  localparam int unsigned PILARK_THER_COUNT = 4;
  localparam logic [15:0] PILARK_THER_RESVAL = 16'h0000;
  // ther (ro): adapted error-sampler threshold of slice s, before the trim
  localparam int unsigned PILARK_THER_THER_LSB = 0;
  localparam int unsigned PILARK_THER_THER_WIDTH = 6;
  localparam logic [5:0] PILARK_THER_THER_RESVAL = 6'h0;

  // CDR_CTRL: clock recovery control
  localparam logic [7:0] PILARK_CDR_CTRL_OFFSET = 8'h18;
  localparam logic [15:0] PILARK_CDR_CTRL_RESVAL = 16'h2281;
  // en (rw): 1: the clock recovery runs once the sequencer is past the offset trim (cal_o 0);
  //   0: it holds CDR_CODE.fine_start, lock cleared
  localparam int unsigned PILARK_CDR_CTRL_EN_LSB = 0;
  localparam int unsigned PILARK_CDR_CTRL_EN_WIDTH = 1;
  localparam logic [0:0] PILARK_CDR_CTRL_EN_RESVAL = 1'h1;
  // pd_mode (rw): phase detector vote: 0 the sign of late - early, 1 a majority by pd_margin
  localparam int unsigned PILARK_CDR_CTRL_PD_MODE_LSB = 1;
  localparam int unsigned PILARK_CDR_CTRL_PD_MODE_WIDTH = 1;
  localparam logic [0:0] PILARK_CDR_CTRL_PD_MODE_RESVAL = 1'h0;
  // pd_margin (rw): the majority's margin (pd_mode 1; 0 taken as 1)
  localparam int unsigned PILARK_CDR_CTRL_PD_MARGIN_LSB = 2;
  localparam int unsigned PILARK_CDR_CTRL_PD_MARGIN_WIDTH = 5;
  localparam logic [4:0] PILARK_CDR_CTRL_PD_MARGIN_RESVAL = 5'h0;
  // kp (rw): tracking proportional step 2^kp / 16 fine LSB a vote (once cdr_lock_o has risen;
  //   CDR_ACQ before)
  localparam int unsigned PILARK_CDR_CTRL_KP_LSB = 7;
  localparam int unsigned PILARK_CDR_CTRL_KP_WIDTH = 3;
  localparam logic [2:0] PILARK_CDR_CTRL_KP_RESVAL = 3'h5;
  // ki (rw): tracking integral step 2^-ki fine LSB a vote
  localparam int unsigned PILARK_CDR_CTRL_KI_LSB = 10;
  localparam int unsigned PILARK_CDR_CTRL_KI_WIDTH = 4;
  localparam logic [3:0] PILARK_CDR_CTRL_KI_RESVAL = 4'h8;

  // CDR_LOCK: clock recovery lock detector
  localparam logic [7:0] PILARK_CDR_LOCK_OFFSET = 8'h19;
  localparam logic [15:0] PILARK_CDR_LOCK_RESVAL = 16'h0815;
  // lock_win (rw): lock window 2^lock_win cycles (below 2 taken as 2)
  localparam int unsigned PILARK_CDR_LOCK_LOCK_WIN_LSB = 0;
  localparam int unsigned PILARK_CDR_LOCK_LOCK_WIN_WIDTH = 4;
  localparam logic [3:0] PILARK_CDR_LOCK_LOCK_WIN_RESVAL = 4'h5;
  // lock_frac (rw): a window is quiet when |sum of votes| <= 2^(lock_win - lock_frac)
  localparam int unsigned PILARK_CDR_LOCK_LOCK_FRAC_LSB = 4;
  localparam int unsigned PILARK_CDR_LOCK_LOCK_FRAC_WIDTH = 4;
  localparam logic [3:0] PILARK_CDR_LOCK_LOCK_FRAC_RESVAL = 4'h1;
  // lock_n (rw): quiet windows for cdr_lock_o (0 taken as 1)
  localparam int unsigned PILARK_CDR_LOCK_LOCK_N_LSB = 8;
  localparam int unsigned PILARK_CDR_LOCK_LOCK_N_WIDTH = 4;
  localparam logic [3:0] PILARK_CDR_LOCK_LOCK_N_RESVAL = 4'h8;

  // CDR_CODE: oscillator codes
  localparam logic [7:0] PILARK_CDR_CODE_OFFSET = 8'h1a;
  localparam logic [15:0] PILARK_CDR_CODE_RESVAL = 16'h3fff;
  // coarse (rw): the oscillator's coarse code (dco_coarse_o) with CDR_FREQ.acq_off 1 or
  //   CDR_CTRL.en 0, held (below 32 taken as 32: CDR_FOUND.floor); not stepped by the loop; its
  //   reset, the slowest code, is also the code from the reset to the acquisition's first
  //   window
  localparam int unsigned PILARK_CDR_CODE_COARSE_LSB = 0;
  localparam int unsigned PILARK_CDR_CODE_COARSE_WIDTH = 6;
  localparam logic [5:0] PILARK_CDR_CODE_COARSE_RESVAL = 6'h3f;
  // fine_start (rw): the fine code (dco_fine_o) while the loop holds, and the integral's start
  //   (with acq_off 1)
  localparam int unsigned PILARK_CDR_CODE_FINE_START_LSB = 6;
  localparam int unsigned PILARK_CDR_CODE_FINE_START_WIDTH = 8;
  localparam logic [7:0] PILARK_CDR_CODE_FINE_START_RESVAL = 8'hff;

  // CDR_STATUS: clock recovery status
  localparam logic [7:0] PILARK_CDR_STATUS_OFFSET = 8'h1b;
  localparam logic [15:0] PILARK_CDR_STATUS_RESVAL = 16'hff0c;
  // locked (ro): cdr_lock_o
  localparam int unsigned PILARK_CDR_STATUS_LOCKED_LSB = 0;
  localparam int unsigned PILARK_CDR_STATUS_LOCKED_WIDTH = 1;
  localparam logic [0:0] PILARK_CDR_STATUS_LOCKED_RESVAL = 1'h0;
  // acq (ro): 1: the loop runs on the acquisition gains (CDR_ACQ), from its start until
  //   cdr_lock_o first rises; 0: on CDR_CTRL's kp, ki
  localparam int unsigned PILARK_CDR_STATUS_ACQ_LSB = 3;
  localparam int unsigned PILARK_CDR_STATUS_ACQ_WIDTH = 1;
  localparam logic [0:0] PILARK_CDR_STATUS_ACQ_RESVAL = 1'h1;
  // near_end (ro): {integral above 239 LSB, below 16 LSB}: the fine code near an end of its
  //   range
  localparam int unsigned PILARK_CDR_STATUS_NEAR_END_LSB = 1;
  localparam int unsigned PILARK_CDR_STATUS_NEAR_END_WIDTH = 2;
  localparam logic [1:0] PILARK_CDR_STATUS_NEAR_END_RESVAL = 2'h2;
  // fine (ro): the fine code in effect (dco_fine_o)
  localparam int unsigned PILARK_CDR_STATUS_FINE_LSB = 8;
  localparam int unsigned PILARK_CDR_STATUS_FINE_WIDTH = 8;
  localparam logic [7:0] PILARK_CDR_STATUS_FINE_RESVAL = 8'hff;

  // CDR_INTEG: clock recovery integral
  localparam logic [7:0] PILARK_CDR_INTEG_OFFSET = 8'h1c;
  localparam logic [15:0] PILARK_CDR_INTEG_RESVAL = 16'hff00;
  // integ (ro): the loop's integral, its upper 16 bits: fine LSB in 8.8
  localparam int unsigned PILARK_CDR_INTEG_INTEG_LSB = 0;
  localparam int unsigned PILARK_CDR_INTEG_INTEG_WIDTH = 16;
  localparam logic [15:0] PILARK_CDR_INTEG_INTEG_RESVAL = 16'hff00;

  // CDR_ACQ: clock recovery acquisition gains
  localparam logic [7:0] PILARK_CDR_ACQ_OFFSET = 8'h1d;
  localparam logic [15:0] PILARK_CDR_ACQ_RESVAL = 16'h0056;
  // kp_acq (rw): the acquisition's proportional step 2^kp_acq / 16 fine LSB a vote (from the
  //   loop's start until cdr_lock_o first rises)
  localparam int unsigned PILARK_CDR_ACQ_KP_ACQ_LSB = 0;
  localparam int unsigned PILARK_CDR_ACQ_KP_ACQ_WIDTH = 3;
  localparam logic [2:0] PILARK_CDR_ACQ_KP_ACQ_RESVAL = 3'h6;
  // ki_acq (rw): the acquisition's integral step 2^-ki_acq fine LSB a vote
  localparam int unsigned PILARK_CDR_ACQ_KI_ACQ_LSB = 4;
  localparam int unsigned PILARK_CDR_ACQ_KI_ACQ_WIDTH = 4;
  localparam logic [3:0] PILARK_CDR_ACQ_KI_ACQ_RESVAL = 4'h5;

  // CDR_FOUND: clock recovery acquisition result
  localparam logic [7:0] PILARK_CDR_FOUND_OFFSET = 8'h1e;
  localparam logic [15:0] PILARK_CDR_FOUND_RESVAL = 16'h3fff;
  // coarse (ro): the coarse code the frequency acquisition found (held by the loop;
  //   CDR_CODE.coarse with CDR_FREQ.acq_off 1)
  localparam int unsigned PILARK_CDR_FOUND_COARSE_LSB = 0;
  localparam int unsigned PILARK_CDR_FOUND_COARSE_WIDTH = 6;
  localparam logic [5:0] PILARK_CDR_FOUND_COARSE_RESVAL = 6'h3f;
  // fine (ro): the fine code it found (the integral's start)
  localparam int unsigned PILARK_CDR_FOUND_FINE_LSB = 6;
  localparam int unsigned PILARK_CDR_FOUND_FINE_WIDTH = 8;
  localparam logic [7:0] PILARK_CDR_FOUND_FINE_RESVAL = 8'hff;
  // refused (ro): 1: the last CDR_FREQ write was refused (ref_cnt below 16 or above 6.4
  //   ref_div): CDR_FREQ kept its value; 0 after an accepted write
  localparam int unsigned PILARK_CDR_FOUND_REFUSED_LSB = 14;
  localparam int unsigned PILARK_CDR_FOUND_REFUSED_WIDTH = 1;
  localparam logic [0:0] PILARK_CDR_FOUND_REFUSED_RESVAL = 1'h0;
  // floor (ro): 1: a forced code (CDR_FREQ.acq_off 1 or CDR_CTRL.en 0) with CDR_CODE.coarse
  //   below 32: the oscillator runs at coarse 32 (CDR_FERR.state 5)
  localparam int unsigned PILARK_CDR_FOUND_FLOOR_LSB = 15;
  localparam int unsigned PILARK_CDR_FOUND_FLOOR_WIDTH = 1;
  localparam logic [0:0] PILARK_CDR_FOUND_FLOOR_RESVAL = 1'h0;

  // CDR_FERR: clock recovery frequency error and acquisition state
  localparam logic [7:0] PILARK_CDR_FERR_OFFSET = 8'h1f;
  localparam logic [15:0] PILARK_CDR_FERR_RESVAL = 16'h0000;
  // err (ro): the last frequency window's count error: count - expected (two's complement,
  //   clamped to -2048..2047)
  localparam int unsigned PILARK_CDR_FERR_ERR_LSB = 0;
  localparam int unsigned PILARK_CDR_FERR_ERR_WIDTH = 12;
  localparam logic [11:0] PILARK_CDR_FERR_ERR_RESVAL = 12'h0;
  // state (ro): acquisition: 0 off, 1 coarse search, 2 fine search, 3 found (the loop not yet
  //   running), 4 tracking (the monitor), 5 off with the forced code's coarse held at 32
  //   (CDR_FOUND.floor)
  localparam int unsigned PILARK_CDR_FERR_STATE_LSB = 12;
  localparam int unsigned PILARK_CDR_FERR_STATE_WIDTH = 3;
  localparam logic [2:0] PILARK_CDR_FERR_STATE_RESVAL = 3'h0;
  // freq_ok (ro): the last monitor window within CDR_FREQ.mon_tol
  localparam int unsigned PILARK_CDR_FERR_FREQ_OK_LSB = 15;
  localparam int unsigned PILARK_CDR_FERR_FREQ_OK_WIDTH = 1;
  localparam logic [0:0] PILARK_CDR_FERR_FREQ_OK_RESVAL = 1'h0;

  // TRIM: offset trim of sampler q (20 registers)
  localparam logic [7:0] PILARK_TRIM_OFFSET = 8'h20;
  localparam int unsigned PILARK_TRIM_COUNT = 20;
  localparam logic [15:0] PILARK_TRIM_RESVAL = 16'h0000;
  // trim (frc): signed offset trim of sampler q = 5s + w (two's complement, -63..63)
  localparam int unsigned PILARK_TRIM_TRIM_LSB = 0;
  localparam int unsigned PILARK_TRIM_TRIM_WIDTH = 7;
  localparam logic [6:0] PILARK_TRIM_TRIM_RESVAL = 7'h0;

  // CDR_DSTAT: clock recovery lock window statistics
  localparam logic [7:0] PILARK_CDR_DSTAT_OFFSET = 8'h34;
  localparam logic [15:0] PILARK_CDR_DSTAT_RESVAL = 16'h0000;
  // misses (ro): the last lock window's edge misses (saturating at 255)
  localparam int unsigned PILARK_CDR_DSTAT_MISSES_LSB = 0;
  localparam int unsigned PILARK_CDR_DSTAT_MISSES_WIDTH = 8;
  localparam logic [7:0] PILARK_CDR_DSTAT_MISSES_RESVAL = 8'h0;
  // syms (ro): the last lock window's symmetric transitions / 4 (saturating at 255)
  localparam int unsigned PILARK_CDR_DSTAT_SYMS_LSB = 8;
  localparam int unsigned PILARK_CDR_DSTAT_SYMS_WIDTH = 8;
  localparam logic [7:0] PILARK_CDR_DSTAT_SYMS_RESVAL = 8'h0;

  // TH: threshold word of sampler q (20 registers)
  localparam logic [7:0] PILARK_TH_OFFSET = 8'h40;
  localparam int unsigned PILARK_TH_COUNT = 20;
  localparam logic [15:0] PILARK_TH_RESVAL = 16'h0000;
  // word (frc): signed threshold word of sampler q (adapted + trim, saturated; two's
  //   complement)
  localparam int unsigned PILARK_TH_WORD_LSB = 0;
  localparam int unsigned PILARK_TH_WORD_WIDTH = 7;
  localparam logic [6:0] PILARK_TH_WORD_RESVAL = 7'h0;

endpackage
/* verilator lint_on UNUSEDPARAM */
