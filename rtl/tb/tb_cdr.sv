// pilark_cdr alone in Icarus (not synthesisable). Two modes:
//
// Stimulus (default): +stim=FILE +n=LINES, one line a cycle "en valid edge therm" in hex (edge 32
// bits, therm 96 bits, symbol m at [3m +: 3] = {u3, u2, u1}). The inputs are X during the reset;
// the reset is released between two rising edges. At each falling edge of clk_i the bench prints
// the outputs ("o ROW code integ pd_sum vote locked near_end acq", hex; ROW = rising edges since the
// release) and then applies line ROW: line k is sampled at rising edge k + 1.
//
// Loop (+loop): a check of the loop's arithmetic, not a model of the lane. An ideal phase
// integrator closes the loop: each cycle the bench draws 32 PAM4 levels (seeded $random), sets
// each symmetric transition's edge bit from the sign of the phase error at that symbol (plus a
// Gaussian draw of +jit UI rms when given), the other edge bits at random, and moves the phase
// error (UI, + late) by 32 (ppm + lsb (fine - 128)) 1e-6 a cycle, the fine code taken +ext cycles
// after code_o gives it, plus a Gaussian random walk of +walk UI rms a cycle when given (a
// free-running oscillator's accumulated jitter). It prints "l ROW phase_ps fine locked integ acq"
// each cycle.
//
// Controls: +kp +ki +mode +margin +coarse +fstart +lwin +lfrac +ln (the ports of the same names),
// +kpa +kia (kp_acq_i, ki_acq_i; when not given, the same as +kp, +ki: one gear).
`timescale 1ns/1ps
module tb_cdr;
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        en, valid;
  logic [95:0] therm;
  logic [31:0] edges;
  logic [13:0] code;
  logic [23:0] integ;
  logic [6:0]  pd_sum;
  logic [1:0]  vote;
  logic        locked;
  logic [1:0]  near_end;
  logic        acq;

  int kp = 2, ki = 8, mode = 0, margin = 0, coarse = 20, fstart = 128;
  int lwin = 5, lfrac = 2, ln = 8;
  int kpa = -1, kia = -1;

  pilark_cdr dut (
    .clk_i(clk), .rst_ni(rst_n), .valid_i(valid), .therm_i(therm), .edge_i(edges), .en_i(en),
    .pd_mode_i(mode[0]), .pd_margin_i(margin[4:0]), .kp_i(kp[2:0]), .ki_i(ki[3:0]),
    .kp_acq_i(kpa[2:0]), .ki_acq_i(kia[3:0]),
    .coarse_i(coarse[5:0]), .fine_start_i(fstart[7:0]), .lock_win_i(lwin[3:0]),
    .lock_frac_i(lfrac[3:0]), .lock_n_i(ln[3:0]), .code_o(code), .integ_o(integ),
    .pd_sum_o(pd_sum), .vote_o(vote), .locked_o(locked), .acq_o(acq), .near_end_o(near_end));

  always #1 clk = ~clk;

  string stim;
  int    n, fd, rc, seed, ext, ncyc;
  real   ppm, lsb, jit, walk, phi, dphi, ph_m;
  int    lev [0:32];
  int    fine_dl [0:63];
  logic [0:0] en_r, valid_r;
  logic [31:0] edge_r;
  logic [95:0] therm_r;

  function automatic logic [2:0] therm_of(input int l);
    return {l >= 3, l >= 2, l >= 1};
  endfunction

  initial begin
    void'($value$plusargs("kp=%d", kp));
    void'($value$plusargs("ki=%d", ki));
    void'($value$plusargs("mode=%d", mode));
    void'($value$plusargs("margin=%d", margin));
    void'($value$plusargs("coarse=%d", coarse));
    void'($value$plusargs("fstart=%d", fstart));
    void'($value$plusargs("lwin=%d", lwin));
    void'($value$plusargs("lfrac=%d", lfrac));
    void'($value$plusargs("ln=%d", ln));
    if (!$value$plusargs("kpa=%d", kpa)) kpa = kp;
    if (!$value$plusargs("kia=%d", kia)) kia = ki;
    en = 1'bx; valid = 1'bx; therm = 'x; edges = 'x;
    #5.3 rst_n = 1'b1;
    if ($test$plusargs("loop")) begin
      seed = 1; ext = 3; ncyc = 1000; ppm = 200.0; lsb = 97.7; jit = 0.0; walk = 0.0; phi = 0.0;
      void'($value$plusargs("seed=%d", seed));
      void'($value$plusargs("ext=%d", ext));
      void'($value$plusargs("ncyc=%d", ncyc));
      void'($value$plusargs("ppm=%f", ppm));
      void'($value$plusargs("lsb=%f", lsb));
      void'($value$plusargs("jit=%f", jit));
      void'($value$plusargs("phi=%f", phi));
      void'($value$plusargs("walk=%f", walk));
      for (int i = 0; i < 64; i++) fine_dl[i] = fstart;
      lev[32] = 0;
      for (int k = 0; k < ncyc; k++) begin
        @(negedge clk);
        $display("l %0d %0.4f %0d %0d %0d %0d", k, phi * 62.5, fine_dl[ext], locked, integ, acq);
        // the phase moves through the cycle at the rate of the code in effect
        dphi = 32.0 * (ppm + lsb * (fine_dl[ext] - 128)) * 1.0e-6;
        lev[0] = lev[32];
        for (int m = 0; m < 32; m++) begin
          lev[m+1] = {$random(seed)} % 4;
          therm[3*m +: 3] = therm_of(lev[m+1]);
          ph_m = phi + dphi * m / 32.0;
          if (jit > 0.0) ph_m = ph_m + jit * $dist_normal(seed, 0, 1000) / 1000.0;
          if (lev[m] + lev[m+1] == 3)
            edges[m] = (lev[m+1] >= 2) ? (ph_m > 0.0) : !(ph_m > 0.0);
          else
            edges[m] = $random(seed) & 1;
        end
        en = (k >= 2); valid = 1'b1;
        phi = phi + dphi;
        if (walk > 0.0) phi = phi + walk * $dist_normal(seed, 0, 1000) / 1000.0;
        if (phi >= 0.5) phi = phi - 1.0;
        if (phi < -0.5) phi = phi + 1.0;
        for (int i = 63; i > 0; i--) fine_dl[i] = fine_dl[i-1];
        fine_dl[0] = code[13:6];
      end
    end else begin
      if (!$value$plusargs("stim=%s", stim) || !$value$plusargs("n=%d", n)) begin
        $display("error: +stim and +n are needed");
        $finish;
      end
      fd = $fopen(stim, "r");
      if (fd == 0) begin
        $display("error: cannot open %s", stim);
        $finish;
      end
      for (int k = 0; k < n; k++) begin
        @(negedge clk);
        $display("o %0d %h %h %h %b %b %b %b", k, code, integ, pd_sum, vote, locked, near_end, acq);
        rc = $fscanf(fd, "%h %h %h %h\n", en_r, valid_r, edge_r, therm_r);
        if (rc != 4) begin
          $display("error: line %0d of the stimulus not read", k);
          $finish;
        end
        en = en_r[0]; valid = valid_r[0]; edges = edge_r; therm = therm_r;
      end
      @(negedge clk);
      $display("o %0d %h %h %h %b %b %b %b", n, code, integ, pd_sum, vote, locked, near_end, acq);
    end
    $display("end");
    $finish;
  end
endmodule
