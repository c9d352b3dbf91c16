// Sequencer bench of pilark_logic around a small behavioural lane (Icarus; driven by
// tests/test_rtl_seq.py). Not the model bench: a few lines of integer arithmetic, in threshold-
// code units, enough to give every loop of the sequencer a known answer.
//
// Symbols: Gray PAM4 of PRBS7 (x^7 + x^6 + 1, seed all ones, MSB first), a = -3, -1, 1, 3.
// The residual inter-symbol interference after the taps is
//   R = (H1 - tap) a[-1] + (H2 - m) a[-2] + (H3 - m index / 64) a[-3]
// (the sent symbols stand for the decided ones: an ideal feedback path). Data and error samplers
// see x = A a + R at the data instant (cal_o high: x = 0), the edge sampler of a symbol sees R
// alone (the residual at a symmetric transition's crossing). Each sampler q adds its offset OFF[q]
// and a noise of -3..+4 codes (a 16-bit LFSR) and decides 1 when that is above its threshold
// word. Both tap rules (CTRL.edge_mode) then have the same answers: the trims at OFF[q] (within a
// code or two; the noise's mean is +0.5), THER at 3 A, the taps at H1, the IIR amplitude at H2
// and the index at 64 H3 / H2: the zero-forcing codes of this pulse. Plusargs: +a=A +h1= +h2=
// +h3= +stuck=0|1 (error samplers stuck) +edge_mode=1 (CTRL written after reset) +max=N
// +tapdiv=D (the FIR tap's weight is 1/D of a threshold code: the taps' answer is D H1).
// (The FIR term above is ((D H1 - tap) a[-1]) / D.)
// Runs until 200 cycles after the sequencer's first pass ends (or +max cycles) and prints:
//   done CYCLE | trim Q VALUE OFFSET | tap S VALUE | ther S VALUE | iir M INDEX | result ...
`timescale 1ps/1ps
module tb_seq;
  logic         clk_1g_i = 1'b0, clk_i = 1'b0, rst_ni = 1'b0;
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
  logic [63:0]  data_o;
  logic         data_valid_o, prbs_lock_o, cal_done_o, fail_o;
  logic [15:0]  prbs_err_o, reg_rdata_o;

  pilark_logic dut (.*);

  always #500 clk_1g_i = ~clk_1g_i;
  initial begin
    #500 clk_i = 1'b1;
    forever #1000 clk_i = ~clk_i;
  end

  int A = 15, H1 = 10, H2 = 6, H3 = 3, stuck = -1, max_cyc = 20000, edge_mode = 0, tapdiv = 1;
  int off [20];
  logic [6:0]  st = 7'h7f;
  logic [15:0] nz = 16'hace1;
  int a1 = 0, a2 = 0, a3 = 0;

  function automatic int th(input int q);
    int v;
    v = int'(th_mag_o[6*q +: 6]);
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
        int s, b0, b1, lv, a, x, e;
        s  = i % 4;
        b0 = prbs_bit();
        b1 = prbs_bit();
        lv = (b0 == 0) ? ((b1 == 0) ? 0 : 1) : ((b1 == 1) ? 2 : 3);
        a  = 2 * lv - 3;
        e  = cal_o ? 0 : (((tapdiv * H1 - int'(tap_o[6*s +: 6])) * a1) / tapdiv +
                          (H2 - int'(iir_m_o)) * a2 +
                          ((64 * H3 - int'(iir_m_o) * int'({iir_r_o, iir_c_o})) * a3) / 64);
        x  = cal_o ? 0 : A * a + e;
        therm_i[3*i]   <= (x + off[5*s]   + noise() > th(5*s));
        therm_i[3*i+1] <= (x + off[5*s+1] + noise() > th(5*s+1));
        therm_i[3*i+2] <= (x + off[5*s+2] + noise() > th(5*s+2));
        err_i[i]       <= (stuck >= 0) ? stuck[0] : (x + off[5*s+3] + noise() > th(5*s+3));
        edge_i[i]      <= (e + off[5*s+4] + noise() > th(5*s+4));
        a3 = a2;
        a2 = a1;
        a1 = a;
      end
    end
  end

  initial begin
    int k, done_at;
    void'($value$plusargs("a=%d", A));
    void'($value$plusargs("h1=%d", H1));
    void'($value$plusargs("h2=%d", H2));
    void'($value$plusargs("h3=%d", H3));
    void'($value$plusargs("stuck=%d", stuck));
    void'($value$plusargs("max=%d", max_cyc));
    void'($value$plusargs("edge_mode=%d", edge_mode));
    void'($value$plusargs("tapdiv=%d", tapdiv));
    for (int q = 0; q < 20; q++) off[q] = ((q * 37) % 41) - 20;
    #3700 rst_ni = 1'b1;
    // CTRL: bg_adapt (its reset value) and edge_mode, written after the reset synchronisers
    // have released the logic; then the address goes back to FAIL for the final read.
    repeat (4) @(posedge clk_i);
    @(negedge clk_i);
    reg_addr_i  = 8'h01;
    reg_wdata_i = 16'h0008 | (16'(edge_mode & 1) << 5);
    reg_we_i    = 1'b1;
    @(negedge clk_i);
    reg_we_i    = 1'b0;
    reg_addr_i  = 8'h05;
    done_at = -1;
    for (k = 0; k < max_cyc; k++) begin
      @(posedge clk_i);
      if (done_at < 0 && int'(dut.u_seq.state_q) == 5) begin
        done_at = k;
        $display("done %0d", k);
      end
      if (done_at >= 0 && k >= done_at + 200) break;
    end
    #100;
    for (int q = 0; q < 20; q++)
      $display("trim %0d %0d %0d", q, $signed(dut.trim_eff[q]), off[q]);
    for (int s = 0; s < 4; s++) begin
      $display("tap %0d %0d", s, tap_o[6*s +: 6]);
      $display("ther %0d %0d", s, dut.seq_ther[s]);
    end
    $display("iir %0d %0d", iir_m_o, {iir_r_o, iir_c_o});
    $display("mode %0d", dut.edge_mode);
    $display("result cycles %0d cal_done %b fail %b cause %0d state %0d lock %b",
             k, cal_done_o, fail_o, reg_rdata_o, dut.u_seq.state_q, prbs_lock_o);
    $display("end");
    $finish;
  end
endmodule
