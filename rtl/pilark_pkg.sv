// Pilark logic: widths, state encodings and constants shared by every module of pilark_logic.
//
// Word layout and ports: docs/logic.md. Register addresses and fields are in the generated
// pilark_regmap_pkg (from pilark/logic/regmap.py), not here.
//
// Rates: clk_1g_i carries 16 symbols a word (4 per slice); clk_i (500 MHz) carries two such words,
// 32 symbols a cycle, 8 per slice. So 256 decisions of one sampler (or 256 symbols of one slice)
// take 32 clk_i cycles, and 1024 symbols of all four slices take 32 clk_i cycles as well: every
// averaging window below is one shared window of AvgCycles counting cycles.
//
// Time budget (the specification's limit: every code settled within 250 us of reset). A window is
// WaitCycles + AvgCycles = 33 + 32 = 65 cycles = 130 ns. The phases' time-outs add up to
// StartCycles + TimeoutTrim + TimeoutCdr + TimeoutThCoarse + TimeoutThTrack + TimeoutAdapt
//   + EyeWaitCycles + EyeCycles + 2
//   = 16 + 1024 + 16384 + 4225 + 8192 + 16384 + 194 = 46419 cycles = 92.8 us at CDR_FREQ
//   .ref_cnt 32 (TimeoutCdr doubled at the longest acquisition windows: 62835 cycles, 125.7 us),
// so the first pass ends (settled, saturated or timed out) well inside 250 us, but with the clock
// recovery on (CDR_CTRL.en 1) and no lock: its wait's time-out raises FAIL.to_cdr and the pass waits
// on for the lock, adapting nothing (pilark_seq). Roshan-Zamir et al., 2019, Section V, reports
// taps within 2 us and the first threshold adaptation within 16 us.
// Waiver: not every module uses every constant of the package.
/* verilator lint_off UNUSEDPARAM */
package pilark_pkg;

  // ---- Word geometry ------------------------------------------------------------------------
  localparam int unsigned NumSlices      = 4;   // slices a..d
  localparam int unsigned SymPerWord     = 16;  // symbols of one 1 GHz word
  localparam int unsigned SymPerCycle    = 32;  // symbols of one clk_i cycle (two words)
  localparam int unsigned SymPerSlice    = 8;   // symbols of one slice in one clk_i cycle
  localparam int unsigned SamplersPerSl  = 5;   // bottom, middle, top data; error; edge
  localparam int unsigned NumSamplers    = 20;
  localparam int unsigned InWordW        = 80;  // 48 therm + 16 err + 16 edge bits
  localparam int unsigned DataW          = 64;  // decoded bits a clk_i cycle

  // Sampler number q = 5 s + w within a slice s.
  localparam int unsigned SmpBottom = 0;
  localparam int unsigned SmpMiddle = 1;
  localparam int unsigned SmpTop    = 2;
  localparam int unsigned SmpErr    = 3;
  localparam int unsigned SmpEdge   = 4;

  // ---- Codes --------------------------------------------------------------------------------
  localparam int unsigned CodeW   = 6;    // tap, IIR amplitude, IIR {r, c}, THER, magnitude
  localparam int unsigned CodeMax = 63;
  localparam int unsigned TrimW   = 7;    // signed trim and threshold words, -63..63
  localparam int          TrimMax = 63;

  // Start values after the trim (and during it): taps and IIR amplitude 0; the IIR time constant
  // rank in the middle of its range, so that the loop can go either way.
  localparam logic [CodeW-1:0] TapStart   = 6'd0;
  localparam logic [CodeW-1:0] IirMStart  = 6'd0;
  // IirRcStart is a rank of the tau-sorted index (pilark_tables_pkg::tau_rc): rank 39 is
  // {r, c} = {7, 2}, 129 ps on the stated table, in the middle of the range.
  localparam logic [CodeW-1:0] IirRcStart = pilark_tables_pkg::TauRankStart;
  localparam logic [CodeW-1:0] TherStart  = 6'd0;

  // CTLE codes after reset (a plain register; the model bench sets it).
  localparam logic [2:0] CtleRdReset = 3'd7;
  localparam logic [2:0] CtleCdReset = 3'd4;

  // ---- Threshold-word engine (pilark_thword) -------------------------------------------------
  // One pipeline serves the 20 samplers in turn (ThRound cycles a round); a sampler's word is in
  // its code register ThPipe edges after the engine took its THER and trim. A change of THER, a
  // trim or the eye check's switch at a clock edge is in every threshold word after ThLatency
  // edges.
  localparam int unsigned ThRound   = 20;
  localparam int unsigned ThPipe    = 5;
  localparam int unsigned ThLatency = ThRound + ThPipe;

  // ---- Averaging windows --------------------------------------------------------------------
  // Cycles discarded after a code step: the threshold words' ThLatency, then the loop latency
  // from a code register to its decisions (about 5 cycles: the bench's next word, the capture,
  // the decode and the votes) with 3 to spare, the 8 cycles a window discarded before the words
  // came from a shared engine.
  localparam int unsigned WaitCycles = ThLatency + 8;
  localparam int unsigned AvgCycles  = 32;  // 256 decisions of a sampler / symbols of a slice,
                                            // = 1024 symbols of all slices
  localparam int unsigned WinCycles  = WaitCycles + AvgCycles;
  // Background adaptation (after the first pass): windows of BgAvgCycles counting cycles (four
  // times the averaging: 1024 symbols of a slice, 4096 of all four; 272 ns a window) and a dead
  // band on every loop's window sum (pilark_ss_loop): the loop steps only when the sum exceeds
  // the band. sigma below is the standard deviation of a long window's sum at the equilibrium
  // (votes of +-1 on the level-3 symbols: 256 of a slice, sigma 16; 1024 of all slices, sigma
  // 32); the slopes are the sum's change per code step on the model's nominal channel (the
  // vote sweeps of docs/logic.md, "Tap rules"). The bands keep a loop at its equilibrium's code
  // or its neighbour (the settling criterion of the specification's row is one LSB), not at two
  // codes from it: with a band of 1 sigma on THER and the IIR amplitude, both drifted two codes
  // from their final values late in a 300 us run.
  localparam int unsigned BgAvgCycles = 4 * AvgCycles;
  localparam int unsigned BgWinCycles = WaitCycles + BgAvgCycles;
  localparam int unsigned WinCntW     = 8;
  localparam int unsigned DeadBandFir  = 16;   // 1 sigma; slope about 150 a code
  localparam int unsigned DeadBandTher = 32;   // 2 sigma; slope about 23 a code near code 58
  localparam int unsigned DeadBandIirM = 64;   // 2 sigma; slope about 31 a code
  // The IIR time constant: 8 sigma, a quarter of the votes. An index step (about 20 % of tau)
  // moves the amplitude the lane needs by about 5 codes, and the equilibrium falls between two
  // indices, so a loop that stepped on every nonzero sum would swing between them and drag the
  // amplitude with it (model, nominal channel: index 35 <-> 36, amplitude 19 <-> 25; with a band
  // of 96 every few us, with 192 once in 290 us, at a vote of -0.14 of the symbols at index 36).
  // With this band the background holds the first pass's index and corrects one that is off by
  // two steps or more (votes of +0.25 and -0.41 at indices 34 and 38 on that channel).
  // In the background the index also needs two consecutive paced windows beyond the band in the
  // same direction (pilark_ss_loop Persist): on the model bench's tt model one window's excursion
  // past the band stepped it at 235.7 us and back at 261.8 us, and the amplitude with it, so
  // that the codes settled only at 262.8 us (Pilark logic, "The sequencer").
  localparam int unsigned DeadBandTau  = 256;
  // Under the two-level rules a loop decides on the sum of a window pair, the outer window's
  // level-3 votes and the inner window's level-2 votes (pilark_seq): twice the votes, the sum's
  // sigma sqrt(2) times a window's. The FIR's band doubled (32: 1.4 sigma of the pair, holding a
  // tap at its zero against most windows' noise; the nearer of two codes is NearHold's, in
  // pilark_ss_loop). The amplitude's 96, 2 sigma of the pair as 64 is of a window: at 64 it moved
  // by two codes late in the clock recovery bench's runs at -200 ppm (settled only within their
  // last 8.5 us). The time constant's stays 256 (5.7 sigma of the pair), with Persist and
  // NearHold; in the background under these rules it is not paced by the amplitude's reversals
  // (pilark_seq), which the amplitude's band makes rare (with the pacing kept, the index never
  // stepped in the background and the nominal channel at tt kept C code 1: docs/logic.md, "Rules
  // for the widest eye").
  localparam int unsigned DeadBandFirTwo  = 2 * DeadBandFir;
  localparam int unsigned DeadBandIirMTwo = 96;
  localparam int unsigned DeadBandTauTwo  = DeadBandTau;
  // The IIR time-constant loop steps only after the amplitude loop has reversed its direction
  // TauPaceRevs times since the time constant's last step: a step of the index moves the
  // amplitude the lane needs by up to about 10 codes, and the time-constant votes are only
  // meaningful with the amplitude at its equilibrium (docs/logic.md, "Tap rules").
  localparam int unsigned TauPaceRevs = 2;

  // Offset trim: binary search of 6 steps (32, 16, 8, 4, 2, 1 codes) over -63..63, each decided
  // by the majority of 256 decisions, then one check window at the final code.
  localparam int unsigned TrimSteps   = 6;
  localparam int unsigned TrimHalf    = 128;  // majority: more than 128 ones of 256
  localparam int unsigned TrimCntW    = 9;
  // Samplers whose trim counts are window sums of the sequencer's loops (pilark_seq): 5 s
  // (bottom data, the FIR loops), 5 s + 3 (error, the THER loops), 1 and 6 (the IIR loops).
  localparam logic [NumSamplers-1:0] TrimLent = 20'h4A56B;

  // Threshold coarse phase: THER rises one code a window until the error sampler reads one on at
  // most 25 % of 256 symbols (uniform PAM4: only the top level is above a THER between the upper
  // two levels).
  localparam int unsigned CoarseMaxOnes = 64;

  // Saturation: a loop that stays at a limit of its code for SatSteps consecutive windows.
  localparam int unsigned SatSteps = 16;
  localparam int unsigned SatCntW  = 5;
  // Settled: a loop that has reversed its direction at least SettleRevs times.
  localparam int unsigned SettleRevs = 2;

  // ---- Sequencer ----------------------------------------------------------------------------
  typedef enum logic [2:0] {
    SeqStart    = 3'd0,  // pipeline fill after reset or restart (cal_o high)
    SeqTrim     = 3'd1,  // offset trim of all 20 samplers (cal_o high, taps and IIR 0)
    SeqThCoarse = 3'd2,  // THER rises to where at most 25 % of symbols read above it
    SeqThTrack  = 3'd3,  // sign-sign tracking of the top level; the tap loops start
    SeqAdapt    = 3'd4,  // FIR tap, IIR amplitude, IIR time constant (CTRL.edge_mode)
    SeqDone     = 3'd5,  // first pass over; adaptation goes on in the background
    SeqEyeChk   = 3'd6,  // eye check after the tap adaptation (loops frozen), then SeqDone
    SeqCdrWait  = 3'd7   // after the trim, with CDR_CTRL.en 1: wait for cdr_lock_o (cal_o low)
  } seq_state_e;

  localparam int unsigned StartCycles     = 16;
  localparam int unsigned TimeoutTrim     = 1024;   // nominal 7 windows and the last serial
                                                    // pass (pilark_trim): 475 cycles
  // The wait for the clock recovery's lock (SeqCdrWait): 16384 cycles, 32.77 us of clk_i from the
  // end of the trim (the loop itself starts CdrCalWait = 8 cycles after cal_o falls, pilark_logic;
  // the ring, and so this count, runs slow while the acquisition approaches from the slowest code).
  // It holds the frequency acquisition's path: the approach, the fine search and the phase lock in
  // 15.7 to 16.7 us of the receiver's time from reset at the reset values and 21.9 us at the
  // longest, with CDR_FREQ.ref_cnt 20 at ss (the cdr bench at tt, ss and ff, working tree,
  // 2026-12-21); the project's row on the lock from reset asks at most 30 us. Its time-out raises
  // FAIL.to_cdr and the wait goes on (pilark_seq). (10240 cycles, 20.48 us, before the
  // acquisition: that path timed out.)
  localparam int unsigned TimeoutCdr      = 16384;
  // The wait's time-out scales with the acquisition's windows (pilark_seq, cdr_to_q): TimeoutCdr
  // at CDR_FREQ.ref_cnt 32 (the reset) and from 16 to 31 / 32 .. 63 / 64 .. 127 / 128 .. 255 each
  // at the top of its octave, up to twice TimeoutCdr, in steps of TimeoutCdrEighth.
  localparam int unsigned TimeoutCdrEighth = TimeoutCdr / 8;
  // THER rises a code a window: 63 windows at most (4095 cycles), and two windows to spare.
  localparam int unsigned TimeoutThCoarse = (CodeMax + 2) * WinCycles;
  localparam int unsigned TimeoutThTrack  = 8192;
  localparam int unsigned TimeoutAdapt    = 16384;
  // Eye check (SeqEyeChk, after SeqAdapt): the error sampler of each slice is set to E(THER), the
  // code nearest 3/4 of THER in volts (pilark_tables_pkg::eye_code), between the top data
  // threshold (2/3) and THER; after EyeWaitCycles (the threshold words move one code a cycle in
  // pilark_codes' search, and E(THER) is up to about 30 codes below THER) it counts, per slice,
  // the symbols decided as level 3 and those among them whose error bit is 0 (a sample between the
  // top data threshold and 3/4 THER: the upper eye less than a quarter open above the threshold)
  // over EyeCycles cycles (1024 symbols of a slice). A slice whose fraction exceeds
  // 1 / 2^EyeLowShift (1/16), or with fewer than EyeMinTop level-3 decisions (256 expected), has
  // a closed eye: FAIL.eye_closed. On the model (pilark.model.stated with the two-stage sampler's
  // threshold DAC, at the final codes of the logic bench's run of 2026-12-19, 04:16 UTC, 2000
  // words a case; build/runs/rtl3/eyest.py 0.75) the fraction was 0 in every slice at 10.2 and
  // 14 dB, 0.075 to 0.16 at 24 dB and 0.064 to 0.17 at 30 dB (the lane does not work there, and
  // at 24 dB the loops had found codes inside their ranges on the earlier stated tables). At 5/6
  // of THER the 14 dB channel read up to 0.0005 on the earlier tables, and the tb_seq lane, with
  // its coarse codes, failed the check on a trained eye. The thermometer bubbles do not show a closed eye: the three data samplers
  // of a slice see the same input, about 70 mV apart in threshold, so a bubble needs 35 mV of
  // noise against 1.7 mV rms; the bubble count at the end of the runs was the same at 24 dB as at
  // 10.2 dB (nearly all of it counted during the offset trim, where every sampler sits at its
  // threshold).
  localparam int unsigned EyeWaitCycles = 64;
  localparam int unsigned EyeCycles     = 128;
  localparam int unsigned EyeLowShift   = 4;
  localparam int unsigned EyeMinTop     = 64;
  localparam int unsigned EyeCntW       = 11;   // up to 1024 symbols of a slice
  localparam int unsigned PhaseCntW       = 15;
  localparam int unsigned CalTimeW        = 22;     // cycles; the register shows [21:6]

  // ---- PRBS7 checker ------------------------------------------------------------------------
  localparam int unsigned PrbsLockWords   = 4;   // clean self-synchronised words to lock
  localparam int unsigned PrbsBadBits     = 16;  // errors in a 64-bit word that make it bad
  localparam int unsigned PrbsUnlockWords = 4;   // consecutive bad words to drop the lock

  // ---- Adders of full adders ------------------------------------------------------------------
  // Counts of ones and sums written as full adders (fa3): the flow maps them onto the kit's
  // full-adder cells with fewer cells than the adder trees and parallel-prefix adders that it
  // builds from `+` (Pilark logic, "Cells"). A count of 2^k - 1 bits is the counts of its two
  // halves added by a ripple adder whose carry in is the odd bit. A ripple adder is a longer path
  // than a parallel-prefix one: it is used where the sum has the cycle to spare.
  function automatic logic [1:0] fa3(input logic a, input logic b, input logic c);  // {carry, sum}
    return {(a & b) | (a & c) | (b & c), a ^ b ^ c};
  endfunction

  // a + b + ci of N-bit a and b, as a ripple of full adders (N = 3, 4, 5)
  function automatic logic [3:0] add3c(input logic [2:0] a, input logic [2:0] b, input logic ci);
    logic [3:0] s;
    logic [1:0] f;
    logic       k;
    k = ci;
    for (int i = 0; i < 3; i++) begin
      f    = fa3(a[i], b[i], k);
      s[i] = f[0];
      k    = f[1];
    end
    s[3] = k;
    return s;
  endfunction

  function automatic logic [4:0] add4c(input logic [3:0] a, input logic [3:0] b, input logic ci);
    logic [4:0] s;
    logic [1:0] f;
    logic       k;
    k = ci;
    for (int i = 0; i < 4; i++) begin
      f    = fa3(a[i], b[i], k);
      s[i] = f[0];
      k    = f[1];
    end
    s[4] = k;
    return s;
  endfunction

  function automatic logic [5:0] add5c(input logic [4:0] a, input logic [4:0] b, input logic ci);
    logic [5:0] s;
    logic [1:0] f;
    logic       k;
    k = ci;
    for (int i = 0; i < 5; i++) begin
      f    = fa3(a[i], b[i], k);
      s[i] = f[0];
      k    = f[1];
    end
    s[5] = k;
    return s;
  endfunction

  // a + b (up to 17 bits) as a ripple of full adders, for sums off the critical paths
  function automatic logic [16:0] add17(input logic [16:0] a, input logic [16:0] b);
    logic [16:0] s;
    logic [1:0]  f;
    logic        k;
    k = 1'b0;
    for (int i = 0; i < 17; i++) begin
      f    = fa3(a[i], b[i], k);
      s[i] = f[0];
      k    = f[1];
    end
    return s;
  endfunction

  function automatic logic [2:0] ones7(input logic [6:0] x);
    logic [1:0] a, b, c, d;
    a = fa3(x[0], x[1], x[2]);
    b = fa3(x[3], x[4], x[5]);
    c = fa3(a[0], b[0], x[6]);
    d = fa3(a[1], b[1], c[1]);
    return {d, c[0]};
  endfunction

  function automatic logic [3:0] ones15(input logic [14:0] x);
    return add3c(ones7(x[6:0]), ones7(x[13:7]), x[14]);
  endfunction

  function automatic logic [4:0] ones31(input logic [30:0] x);
    return add4c(ones15(x[14:0]), ones15(x[29:15]), x[30]);
  endfunction

  function automatic logic [5:0] ones32(input logic [31:0] x);
    return {1'b0, ones31(x[30:0])} + {5'd0, x[31]};
  endfunction

  function automatic logic [6:0] ones64(input logic [63:0] x);
    return {1'b0, add5c(ones31(x[30:0]), ones31(x[61:31]), x[62])} + {6'd0, x[63]};
  endfunction

endpackage
/* verilator lint_on UNUSEDPARAM */
