// Sequencer bench of pilark_logic around a small behavioural lane (Verilator --binary --timing;
// driven by tests/test_rtl_seq.py). Not the model bench: a few lines of integer arithmetic in
// lane units of U tenths of a mV (+unit=, 14: 1.4 mV), enough to give every loop of the sequencer
// a known answer. A threshold word reads as the stated threshold DAC's volts (+vrom=FILE, the ROM
// vth_mv10 of pilark_tables_pkg), so the lane sees the DAC's curve; the taps and the IIR stay
// linear in their codes, one lane unit a code.
//
// Symbols: Gray PAM4 of PRBS7 (x^7 + x^6 + 1, seed all ones, MSB first), a = -3, -1, 1, 3.
// The residual inter-symbol interference after the taps is
//   R = (H1 - tap) a[-1] + (H2 - m) a[-2] + (H3 - m rank / 64) a[-3] + H4 a[-4]
// (rank: the IIR time constant's tau rank, IIR_RC in effect; H4, +h4=, is a cursor no loop
// cancels: the eye check's case)
// (the sent symbols stand for the decided ones: an ideal feedback path). Data and error samplers
// see x = A a + R at the data instant (cal_o high: x = 0). The edge sampler of a symbol sees the
// residual half a UI earlier (at a symmetric transition's crossing), with the tail from D-2 on an
// exponential of ratio rho = H3 / H2 a UI and the IIR one of ratio rc = rank / 64, both read half
// a UI before the data instants for D-3 and D-4 (the edge rules of pilark_votes, docs/logic.md,
// "Edge rules beside a CDR"):
//   R_e = (H1 - tap) a[-1] + (H2 - m) a[-2] + (H2 sqrt(rho) - m sqrt(rc)) a[-3]
//         + (H2 rho sqrt(rho) - m rc sqrt(rc)) a[-4]      (rounded to a lane unit)
// (H4 is not in it; the D-2 term stands in for the edge instant's own, which no edge rule votes
// on). Each sampler q adds its offset OFF[q] and a noise of -3..+4 units (a 16-bit LFSR) and
// decides 1 when U times that is above its threshold word's volts. Both tap rules
// (CTRL.edge_mode) then have the same answers: the trims at the code nearest U OFF[q] (within a
// code or two; the noise's mean is +0.5), THER at the code nearest U 3 A, the taps at H1, the IIR
// amplitude at H2 and the rank at 64 H3 / H2: the zero-forcing codes of this pulse (with an
// exponential tail, H4 = H2 rho^2 would be its next cursor; the edge-based pair nulls the tail at
// the edge instants, which the same m and rc do). Plusargs: +a=A +h1= +h2=
// +h3= +stuck=0|1 (error samplers stuck) +edge_mode=1 (CTRL written after reset) +max=N
// +tapdiv=D (the FIR tap's weight is 1/D of a threshold code: the taps' answer is D H1).
// +two_level=1 (CTRL.two_level written after reset): the two-level rules, and the data and error
// samplers' D-4 term is the IIR's exponential against the fourth cursor,
// (H4 - m (rank / 64)^2) a[-4] (rounded down in 1/4096 of a unit), so that their time-constant
// vote on D-4 has the answer rank = 64 sqrt(H4 / H2) (the lane is linear: every level has the
// same residual, and the taps' and the amplitude's answers stay H1 and H2).
// +cdr_addr=A +cdr_ctrl=V (both needed): the word V written to register address A (CDR_CTRL)
// after the reset, with CTRL: tests/test_rtl_seq.py writes CDR_CTRL's reset with en 0 (the
// sequencer's pass without the wait for the clock recovery: this lane's clock is fixed and its
// edge samples are not a recovered clock's) or with en 1 (the wait: without +lock_on its
// time-out sets FAIL.to_cdr and the sequencer stays in it, since the lock never comes here).
// (The FIR term above is ((D H1 - tap) a[-1]) / D.) +w2_addr=A +w2_data=V: a third word written
// after CDR_CTRL (CDR_FREQ: the wait's time-out scale). +cw1_at=N +cw1=V (+cw2_at, +cw2): the word
// V written to CDR_CTRL (+cdr_addr) at edge N (CDR_CTRL.en written during the run).
// +lock_on=N (the wait's lock, forced): refclk_i stays 0, so pilark_cdr's frequency acquisition
// never ends, its loop holds and its own lock never comes here; with +lock_on the bench forces,
// from the start, pilark_logic's cdr_freq_ok to 1 and its cdr_lock_o (the sequencer's
// cdr_lock_i) to 0, then to 1 from edge N on. +drop_state=S +drop_after=D +drop_len=L: with the
// sequencer entering state S at edge e, the first time after the lock's rise (S 5, SeqDone, by
// default), cdr_lock_o is forced back to 0 at edges e + D to e + D + L - 1, and 1 again from
// e + D + L to the end (without +drop_after it stays 1). Edges (cycles) k: the rising edges of
// clk_i after the register writes, k = 0 the first (the loop below).
// Runs until 200 cycles after the sequencer's first pass ends (or +max cycles; with a drop, 200
// cycles after it first reaches SeqDone once the lock is back; with +cw1_at or +cw2_at, after
// both writes) and prints:
//   st CYCLE STATE CAL_DONE FAIL LOCK TAP0..3 THER0..3 M RANK TRIM0..19 (at the start, CYCLE -1,
//   and at every edge after which the state, cal_done_o, fail_o or the sequencer's cdr_lock_i
//   has changed: the values 100 ps after that edge) | done CYCLE | trim Q VALUE OFFSET WORD |
//   tap S VALUE | ther S VALUE | eye S TOP LOW | iir M RANK RC | result ...
`timescale 1ps/1ps
module tb_seq;
  logic         clk_1g_i = 1'b0, clk_i = 1'b0, rst_ni = 1'b0;
  logic         refclk_i = 1'b0;   // no reference: CDR_CTRL.en 0, or the wait's time-out case
  logic [47:0]  therm_i = '0;
  logic [15:0]  err_i = '0, edge_i = '0;
  logic         reg_we_i = 1'b0;
  logic [7:0]   reg_addr_i = 8'h05;   // FAIL
  logic [15:0]  reg_wdata_i = '0;
  logic         cal_o;
  logic [2:0]   ctle_rd_o, ctle_cd_o;
  logic [23:0]  tap_o;
  logic [19:0]  th_sign_o;
  logic [119:0] th_mag_o;
  logic [5:0]   iir_m_o;
  logic [2:0]   iir_r_o, iir_c_o;
  logic [5:0]   dco_coarse_o;
  logic [7:0]   dco_fine_o;
  logic         cdr_lock_o;
  logic [63:0]  data_o;
  logic         data_valid_o, prbs_lock_o, cal_done_o, fail_o;
  logic [15:0]  prbs_err_o, reg_rdata_o;

  pilark_logic dut (.*);

  always #500 clk_1g_i = ~clk_1g_i;
  initial begin
    #500 clk_i = 1'b1;
    forever #1000 clk_i = ~clk_i;
  end

  int H4 = 0;   // a fourth post-cursor that no loop cancels (+h4=): the eye check's case
  int A = 15, H1 = 10, H2 = 6, H3 = 3, stuck = -1, max_cyc = 20000, edge_mode = 0, tapdiv = 1;
  int two_level = 0;
  int cdr_addr = -1, cdr_ctrl = -1;
  int w2_addr = -1, w2_data = 0;                 // a third write after the reset (+w2_addr)
  int cw1_at = -1, cw1 = 0, cw2_at = -1, cw2 = 0; // CDR_CTRL written during the run
  // the forced lock (+lock_on ..): cyc, the loop's cycle (-1 before it)
  int cyc = -1, lock_on = -1, drop_state = 5, drop_after = -1, drop_len = 0;
  int drop_at = -1, back_at = -1;
  logic lock_v = 1'b0;
  // The lane's unit is U tenths of a mV at the samplers: a threshold word w reads as the stated
  // DAC's signed volts, vrom[|w|] in 0.1 mV (+vrom=FILE: 64 hex lines, the ROM vth_mv10 of
  // pilark_tables_pkg as pilark.logic.regmap.vth_rom gives it), so the lane sees the DAC's compression.
  int U = 14;
  logic [15:0] vrom [0:63];
  string vrom_file;
  int off [20];
  logic [6:0]  st = 7'h7f;
  logic [15:0] nz = 16'hace1;
  int a1 = 0, a2 = 0, a3 = 0, a4 = 0;

  function automatic int th(input int q);     // threshold of sampler q, 0.1 mV
    int v;
    v = int'(vrom[th_mag_o[6*q +: 6]]);
    return th_sign_o[q] ? v : -v;
  endfunction
  function automatic int noise();
    nz = {nz[14:0], nz[15] ^ nz[13] ^ nz[12] ^ nz[10]};
    return int'(nz[2:0]) - 3;
  endfunction
  function automatic int prbs_bit();
    logic b;
    b = st[5] ^ st[6];
    st = {st[5:0], b};
    return int'(b);
  endfunction

  always @(negedge clk_1g_i) begin
    if (rst_ni) begin
      for (int i = 0; i < 16; i++) begin
        int s, b0, b1, lv, a, x, e, ee;
        real rho, rc, tail;
        s  = i % 4;
        b0 = prbs_bit();
        b1 = prbs_bit();
        lv = (b0 == 0) ? ((b1 == 0) ? 0 : 1) : ((b1 == 1) ? 2 : 3);
        a  = 2 * lv - 3;
        e  = cal_o ? 0 : (((tapdiv * H1 - int'(tap_o[6*s +: 6])) * a1) / tapdiv +
                          (H2 - int'(iir_m_o)) * a2 +
                          ((64 * H3 - int'(iir_m_o) * int'(dut.iir_rc_eff)) * a3) / 64);
        x  = cal_o ? 0 : A * a + e + (two_level ? ((4096 * H4 - int'(iir_m_o) * int'(dut.iir_rc_eff) *
                                                    int'(dut.iir_rc_eff)) * a4) / 4096 : H4 * a4);
        // the edge instant's residual (header): the tail's D-3 and D-4 terms half a UI earlier
        rho  = (H2 > 0) ? real'(H3) / real'(H2) : 0.0;
        rc   = real'(dut.iir_rc_eff) / 64.0;
        // (real'() of the code: Verilator 5.046 stops with an internal error on int'() times a real)
        tail = (H2 * $sqrt(rho) - real'(iir_m_o) * $sqrt(rc)) * a3 +
               (H2 * rho * $sqrt(rho) - real'(iir_m_o) * rc * $sqrt(rc)) * a4;
        ee = cal_o ? 0 : (((tapdiv * H1 - int'(tap_o[6*s +: 6])) * a1) / tapdiv +
                          (H2 - int'(iir_m_o)) * a2 + $rtoi(tail + ((tail >= 0.0) ? 0.5 : -0.5)));
        therm_i[3*i]   <= (U * (x + off[5*s]   + noise()) > th(5*s));
        therm_i[3*i+1] <= (U * (x + off[5*s+1] + noise()) > th(5*s+1));
        therm_i[3*i+2] <= (U * (x + off[5*s+2] + noise()) > th(5*s+2));
        err_i[i]       <= (stuck >= 0) ? stuck[0] : (U * (x + off[5*s+3] + noise()) > th(5*s+3));
        edge_i[i]      <= (U * (ee + off[5*s+4] + noise()) > th(5*s+4));
        a4 = a3;
        a3 = a2;
        a2 = a1;
        a1 = a;
      end
    end
  end

  // the forced lock's schedule, applied at the falling edges of clk_i (cyc is the last rising
  // edge's cycle)
  always @(negedge clk_i) begin
    logic v;
    if (lock_on >= 0 && cyc >= 0) begin
      if (drop_after >= 0 && drop_at < 0 && cyc >= lock_on &&
          int'(dut.u_seq.state_q) == drop_state && lock_v) begin
        drop_at = cyc + drop_after;
        back_at = drop_at + drop_len;
      end
      v = (cyc >= lock_on - 1) && !(drop_at >= 0 && cyc >= drop_at - 1 && cyc < back_at - 1);
      // a force of a constant at each change (Verilator 5.046 applied a force of a variable
      // right-hand side one clk_i cycle late)
      if (v != lock_v) begin
        lock_v = v;
        if (v) force dut.cdr_lock_o = 1'b1;
        else   force dut.cdr_lock_o = 1'b0;
      end
    end
  end

  int st_q = -1;
  logic cd_q, fl_q, lk_q;
  task automatic show(input int kk);
    string l;
    st_q = int'(dut.u_seq.state_q);
    cd_q = cal_done_o;
    fl_q = fail_o;
    lk_q = dut.u_seq.cdr_lock_i;
    l = $sformatf("st %0d %0d %0d %0d %0d", kk, st_q, cd_q, fl_q, lk_q);
    for (int s = 0; s < 4; s++) l = {l, $sformatf(" %0d", tap_o[6*s +: 6])};
    for (int s = 0; s < 4; s++) l = {l, $sformatf(" %0d", dut.seq_ther[s])};
    l = {l, $sformatf(" %0d %0d", iir_m_o, dut.iir_rc_eff)};
    for (int q = 0; q < 20; q++) l = {l, $sformatf(" %0d", $signed(dut.seq_trim[q]))};
    $display("%s", l);
  endtask

  initial begin
    int k, done_at, wait_cyc, fin_at;
    void'($value$plusargs("a=%d", A));
    void'($value$plusargs("h1=%d", H1));
    void'($value$plusargs("h2=%d", H2));
    void'($value$plusargs("h3=%d", H3));
    void'($value$plusargs("h4=%d", H4));
    if (!$value$plusargs("vrom=%s", vrom_file)) begin
      $display("Error: +vrom=FILE needed");
      $finish;
    end
    $readmemh(vrom_file, vrom);
    void'($value$plusargs("unit=%d", U));
    void'($value$plusargs("stuck=%d", stuck));
    void'($value$plusargs("max=%d", max_cyc));
    void'($value$plusargs("edge_mode=%d", edge_mode));
    void'($value$plusargs("two_level=%d", two_level));
    void'($value$plusargs("tapdiv=%d", tapdiv));
    if ($value$plusargs("lock_on=%d", lock_on)) begin
      void'($value$plusargs("drop_state=%d", drop_state));
      void'($value$plusargs("drop_after=%d", drop_after));
      void'($value$plusargs("drop_len=%d", drop_len));
      force dut.cdr_freq_ok = 1'b1;
      force dut.cdr_lock_o = 1'b0;
    end
    if (!$value$plusargs("cdr_addr=%d", cdr_addr) || !$value$plusargs("cdr_ctrl=%d", cdr_ctrl)) begin
      $display("Error: +cdr_addr=A and +cdr_ctrl=V needed");
      $finish;
    end
    for (int q = 0; q < 20; q++) off[q] = ((q * 37) % 41) - 20;
    #3700 rst_ni = 1'b1;
    // CTRL: bg_adapt (its reset value), edge_mode and two_level, written after the reset synchronisers
    // have released the logic; then the address goes back to FAIL for the final read.
    repeat (4) @(posedge clk_i);
    @(negedge clk_i);
    reg_addr_i  = 8'h01;
    reg_wdata_i = 16'h0008 | (16'(edge_mode & 1) << 5) | (16'(two_level & 1) << 6);
    reg_we_i    = 1'b1;
    @(negedge clk_i);
    // CDR_CTRL (+cdr_addr, +cdr_ctrl)
    reg_addr_i  = 8'(cdr_addr);
    reg_wdata_i = 16'(cdr_ctrl);
    @(negedge clk_i);
    // a third register (+w2_addr, +w2_data: CDR_FREQ for the wait's time-out scale)
    if ($value$plusargs("w2_addr=%d", w2_addr)) begin
      void'($value$plusargs("w2_data=%d", w2_data));
      reg_addr_i  = 8'(w2_addr);
      reg_wdata_i = 16'(w2_data);
      @(negedge clk_i);
    end
    reg_we_i    = 1'b0;
    reg_addr_i  = 8'h05;
    void'($value$plusargs("cw1_at=%d", cw1_at));
    void'($value$plusargs("cw1=%d", cw1));
    void'($value$plusargs("cw2_at=%d", cw2_at));
    void'($value$plusargs("cw2=%d", cw2));
    done_at = -1;
    wait_cyc = 0;
    fin_at = -1;
    #100 show(-1);
    for (k = 0; k < max_cyc; k++) begin
      @(posedge clk_i);
      cyc = k;
      #100;   // the values after the edge
      if (int'(dut.u_seq.state_q) != st_q || cal_done_o != cd_q || fail_o != fl_q ||
          dut.u_seq.cdr_lock_i != lk_q)
        show(k);
      if (int'(dut.u_seq.state_q) == 7) wait_cyc++;   // SeqCdrWait: the wait for the lock
      // CDR_CTRL written during the run: set up 100 ps after edge k, taken at edge k + 1 =
      // +cw1_at (+cw2_at), the address back to FAIL after it
      reg_we_i = 1'b0;
      reg_addr_i = 8'h05;
      if (k + 1 == cw1_at || k + 1 == cw2_at) begin
        reg_we_i    = 1'b1;
        reg_addr_i  = 8'(cdr_addr);
        reg_wdata_i = 16'((k + 1 == cw1_at) ? cw1 : cw2);
      end
      if (done_at < 0 && int'(dut.u_seq.state_q) == 5) begin
        done_at = k;
        $display("done %0d", k);
      end
      // the end: 200 cycles after the first SeqDone (with a drop, the first once the lock is back)
      if (fin_at < 0 && int'(dut.u_seq.state_q) == 5 &&
          (drop_after < 0 || (back_at >= 0 && k >= back_at)) && k > cw1_at && k > cw2_at)
        fin_at = k;
      if (fin_at >= 0 && k >= fin_at + 200) break;
    end
    #100;
    for (int q = 0; q < 20; q++)
      $display("trim %0d %0d %0d %0d", q, $signed(dut.seq_trim[q]), off[q],
               th_sign_o[q] ? int'(th_mag_o[6*q +: 6]) : -int'(th_mag_o[6*q +: 6]));
    for (int s = 0; s < 4; s++) begin
      $display("tap %0d %0d", s, tap_o[6*s +: 6]);
      $display("ther %0d %0d", s, dut.seq_ther[s]);
      $display("eye %0d %0d %0d", s, dut.u_seq.eye_top_q[s], dut.u_seq.eye_low_q[s]);
    end
    $display("iir %0d %0d %0d", iir_m_o, dut.iir_rc_eff, {iir_r_o, iir_c_o});
    $display("mode %0d", dut.edge_mode);
    $display("two %0d", dut.two_level);
    $display("cdrwait %0d", wait_cyc);
    $display("result cycles %0d cal_done %b fail %b cause %0d state %0d lock %b",
             k, cal_done_o, fail_o, reg_rdata_o, dut.u_seq.state_q, prbs_lock_o);
    $display("end");
    $finish;
  end
endmodule
