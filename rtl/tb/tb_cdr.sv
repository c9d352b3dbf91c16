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
// With +dco=1 the loop mode runs the oscillator from a table in place of the linear ppm model,
// with the frequency acquisition (acq_en_i 1) and a reference clock derived from the oscillator's
// accumulated time: coarse code c runs at fc[c], fc[ctgt] = 4 GHz (1 + d0 1e-6), each coarse step
// lower by cstep times 0.94 to 1.06 (an irregular spread over the codes); the fine code f
// multiplies it by 1 - lsb 1e-6 (f - 128) (1 + bow (f - 128) / 128). The transmitter runs at
// 4 GHz (1 + ppm 1e-6) (the phase error moves by 32 (f_tx / f_dco - 1) UI a cycle), the reference
// at 156.25 MHz (1 + rppm 1e-6): at each falling edge of clk_1g_i the oscillator's time moves by 4
// of its periods at the code in effect (code_o delayed by +ext cycles) and refclk_i is set to
// floor(2 f_ref t) mod 2, as the logic bench sets it (+fref=GHz for another reference; +rstep=PPM
// +rstep_at=ROW moves its rate by PPM from that row on, its phase continuous). +open=1 opens the loop once the acquisition
// has found its codes: the oscillator keeps the found fine code. Each cycle it prints "l ROW
// phase_ps fine locked integ acq coarse acq_state freq_ok ferr dco_ppm t_ns found_coarse
// found_fine" (fine and coarse: the code the oscillator runs at; dco_ppm: the oscillator against
// 25.6 times the reference, ppm, truncated; t_ns: the oscillator's accumulated time), and before
// each window of pilark_fll, once its error is registered, "w ROW state err" (its state and the
// window's count error, read from the module's own registers).
//
// Controls: +kp +ki +mode +margin +coarse +fstart +lwin +lfrac +ln (the ports of the same names),
// +kpa +kia (kp_acq_i, ki_acq_i; when not given, the same as +kp, +ki: one gear), +acq (acq_en_i;
// 0 unless +dco=1), +tol (mon_tol_i, 1), +rcnt +rdiv (ref_cnt_i, ref_div_i: 32, 5).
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
  logic        clk1g = 1'b1;    // rising edges at 1, 2, 3 ... ns: every other one is clk's
  logic        refclk = 1'b0;
  logic [5:0]  found_coarse;
  logic [7:0]  found_fine;
  logic [2:0]  acq_state;
  logic [11:0] ferr;
  logic        freq_ok;

  int kp = 2, ki = 8, mode = 0, margin = 0, coarse = 20, fstart = 128;
  int lwin = 5, lfrac = 2, ln = 8;
  int kpa = -1, kia = -1;
  int acq_on = 0, tol = 1, rcnt = 32, rdiv = 5;

  pilark_cdr dut (
    .clk_i(clk), .rst_ni(rst_n), .valid_i(valid), .therm_i(therm), .edge_i(edges), .en_i(en),
    .pd_mode_i(mode[0]), .pd_margin_i(margin[4:0]), .kp_i(kp[2:0]), .ki_i(ki[3:0]),
    .kp_acq_i(kpa[2:0]), .ki_acq_i(kia[3:0]),
    .coarse_i(coarse[5:0]), .fine_start_i(fstart[7:0]), .lock_win_i(lwin[3:0]),
    .lock_frac_i(lfrac[3:0]), .lock_n_i(ln[3:0]), .code_o(code), .integ_o(integ),
    .pd_sum_o(pd_sum), .vote_o(vote), .locked_o(locked), .acq_o(acq), .near_end_o(near_end),
    .clk_1g_i(clk1g), .rst_1g_ni(rst_n), .refclk_i(refclk), .acq_en_i(acq_on[0]),
    .ref_cnt_i(rcnt[7:0]), .ref_div_i(rdiv[3:0]), .mon_tol_i(tol[2:0]),
    .found_coarse_o(found_coarse), .found_fine_o(found_fine), .acq_state_o(acq_state),
    .ferr_o(ferr), .freq_ok_o(freq_ok));

  always #1 clk = ~clk;
  always #0.5 clk1g = ~clk1g;

  string stim;
  int    n, fd, rc, seed, ext, ncyc;
  real   ppm, lsb, jit, walk, phi, dphi, ph_m;

  // ---- the oscillator's table and its time (+dco=1) ------------------------------------------
  int  dco = 0, ctgt = 20, open_loop = 0;
  real cstep = 0.017, d0 = 4000.0, bow = 0.0, rppm = 0.0;
  real fc [0:63];
  real t_dco = 0.0, f_ref = 0.15625;   // ns, GHz
  real ref_hp = 0.0;                    // the reference's half periods since time 0
  real fref0 = 0.15625, rstep = 0.0;    // +fref (GHz), +rstep (ppm from cycle +rstep_at on)
  int  rstep_at = -1;
  logic [13:0] code_dco;                // the code the oscillator runs at

  function automatic real f_dco(input logic [13:0] cd);
    real x;
    x = $itor(int'(cd[13:6])) - 128.0;
    return fc[cd[5:0]] * (1.0 - lsb * 1.0e-6 * x * (1.0 + bow * x / 128.0));
  endfunction

  logic dco_ready = 1'b0;
  int   row_k = 0;
  always @(negedge clk1g) begin
    // a window's error in pilark_fll's first stage after its end: "w ROW state err" (its own
    // registers; the state is still the window's)
    if (dco != 0 && dco_ready && dut.u_fll.v1_q)
      $display("w %0d %0d %0d", row_k, dut.u_fll.state_q, dut.u_fll.err_q);
    if (dco != 0 && dco_ready) begin
      // the reference's phase in half periods, accumulated (a step of f_ref moves its rate, not
      // its phase): floor(2 f_ref t) while f_ref is constant
      t_dco  = t_dco + 4.0 / f_dco(code_dco);
      ref_hp = ref_hp + 2.0 * f_ref * 4.0 / f_dco(code_dco);
      refclk = ($rtoi($floor(ref_hp)) % 2) != 0;
    end
  end

  int    lev [0:32];
  int    fine_dl [0:63];
  logic [13:0] code_dl [0:63];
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
    void'($value$plusargs("dco=%d", dco));
    acq_on = (dco != 0);
    void'($value$plusargs("acq=%d", acq_on));
    void'($value$plusargs("tol=%d", tol));
    void'($value$plusargs("rcnt=%d", rcnt));
    void'($value$plusargs("rdiv=%d", rdiv));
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
      void'($value$plusargs("ctgt=%d", ctgt));
      void'($value$plusargs("cstep=%f", cstep));
      void'($value$plusargs("d0=%f", d0));
      void'($value$plusargs("bow=%f", bow));
      void'($value$plusargs("rppm=%f", rppm));
      void'($value$plusargs("open=%d", open_loop));
      void'($value$plusargs("fref=%f", fref0));
      void'($value$plusargs("rstep=%f", rstep));
      void'($value$plusargs("rstep_at=%d", rstep_at));
      f_ref = fref0 * (1.0 + rppm * 1.0e-6);
      fc[ctgt] = 4.0 * (1.0 + d0 * 1.0e-6);
      for (int c = ctgt + 1; c < 64; c++)
        fc[c] = fc[c-1] * (1.0 - cstep * (0.94 + 0.12 * ((c * 23) % 64) / 63.0));
      for (int c = ctgt - 1; c >= 0; c--)
        fc[c] = fc[c+1] / (1.0 - cstep * (0.94 + 0.12 * (((c + 1) * 23) % 64) / 63.0));
      for (int i = 0; i < 64; i++) begin
        fine_dl[i] = fstart;
        code_dl[i] = {8'd128, 6'd20};
      end
      code_dco = {8'd128, 6'd20};
      dco_ready = 1'b1;
      lev[32] = 0;
      for (int k = 0; k < ncyc; k++) begin
        @(negedge clk);
        row_k = k;
        if (dco != 0)
          $display("l %0d %0.4f %0d %0d %0d %0d %0d %0d %0d %0d %0d %0.1f %0d %0d", k, phi * 62.5,
                   code_dco[13:6], locked, integ, acq, code_dco[5:0], acq_state, freq_ok,
                   $signed(ferr), $rtoi((f_dco(code_dco) / (25.6 * f_ref) - 1.0) * 1.0e6), t_dco,
                   found_coarse, found_fine);
        else
          $display("l %0d %0.4f %0d %0d %0d %0d", k, phi * 62.5, fine_dl[ext], locked, integ, acq);
        if (k == rstep_at) f_ref = fref0 * (1.0 + (rppm + rstep) * 1.0e-6);
        // the phase moves through the cycle at the rate of the code in effect
        if (dco != 0)
          dphi = 32.0 * (4.0 * (1.0 + ppm * 1.0e-6) / f_dco(code_dco) - 1.0);
        else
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
        phi = phi - $floor(phi + 0.5);
        for (int i = 63; i > 0; i--) begin
          fine_dl[i] = fine_dl[i-1];
          code_dl[i] = code_dl[i-1];
        end
        fine_dl[0] = code[13:6];
        code_dl[0] = code;
        code_dco = code_dl[ext];
        if (open_loop != 0 && acq_state >= 3'd3) code_dco[13:6] = found_fine;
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
