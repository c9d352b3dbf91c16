// pilark_codes alone (Icarus only, not synthesisable): the threshold words' engine in volts, the
// eye check's error code and the tau-sorted IIR index. tests/test_rtl_codes.py writes the vector
// file and checks the printed words.
// +n=N +stim=FILE: N lines of hex {inner, eye, rank[5:0], ther0[5:0], trim0[6:0]} (inner: the
// two-level rules' inner window, the error samplers at V(T(THER)) / 2), slice 0's THER and
// sampler 0's trim (the bottom data sampler) ... applied as: every slice's THER = ther0, every
// sampler's trim = trim0. Each vector is held 160 cycles, then the bench prints
//   out K TH0 TH2 TH3 TH1 R C TH4 LAT
// (signed words of samplers 0, 2, 3, 1, the IIR outputs, the edge sampler's word, and LAT: the
// clk edges from the vector's change to the last change of any of the 20 words; the words are
// checked to change only at a rising clk edge) and `end` after the last.
`timescale 1ns/1ps
module tb_codes;
  logic clk = 1'b0, rst_n = 1'b0;
  always #1 clk = ~clk;

  logic [20-1:0][7-1:0] trim;
  logic [4:0]           sel;
  logic [4-1:0][6-1:0]   ther, tap;
  logic [6-1:0]                  rank, rc_eff, iir_m;
  logic                              eye, inner, cal;
  logic [23:0]                       tap_o;
  logic [20-1:0]            th_sign;
  logic [119:0]                      th_mag;
  logic [2:0]                        r, c;

  pilark_codes dut (
    .clk_i (clk), .rst_ni (rst_n),
    .trim_i (trim), .ther_i (ther), .tap_i ('0), .iir_m_i ('0), .iir_rc_i (rank), .cal_i (1'b0),
    .eye_chk_i (eye), .inner_i (inner),
    .ovr_th_i (1'b0), .ovr_tap_i (1'b0), .ovr_iir_m_i (1'b0), .ovr_iir_rc_i (1'b0),
    .ovr_cal_i (1'b0),
    .th_we_i (1'b0), .th_idx_i ('0), .th_val_i ('0), .tap_we_i (1'b0), .tap_idx_i ('0),
    .tap_val_i ('0), .iir_m_we_i (1'b0), .iir_m_val_i ('0), .iir_rc_we_i (1'b0),
    .iir_rc_val_i ('0), .cal_f_i (1'b0),
    .cal_o (cal), .tap_o (tap_o), .th_sign_o (th_sign), .th_mag_o (th_mag), .iir_m_o (iir_m),
    .iir_r_o (r), .iir_c_o (c), .th_sel_o (sel), .iir_rc_eff_o (rc_eff)
  );

  function automatic int sw(input int q);   // sampler q's word sent, signed
    return th_sign[q] ? int'(th_mag[6*q +: 6]) : -int'(th_mag[6*q +: 6]);
  endfunction

  logic [20:0] vec [0:255];
  int n, edges, last_change;
  string stim;

  // The code outputs change only at a rising edge of clk (registered levels).
  always @(th_sign or th_mag) begin
    if (rst_n && clk !== 1'b1) $display("Error: a word changed away from a rising clk edge");
  end
  logic [139:0] words_q;
  always @(posedge clk) begin
    edges = edges + 1;
    #0.1;
    if ({th_sign, th_mag} !== words_q) last_change = edges;
    words_q = {th_sign, th_mag};
  end

  initial begin
    if (!$value$plusargs("n=%d", n) || !$value$plusargs("stim=%s", stim)) begin
      $display("Error: +n and +stim needed");
      $finish;
    end
    $readmemh(stim, vec);
    trim = '0; ther = '0; rank = '0; eye = 1'b0; inner = 1'b0; edges = 0; last_change = 0;
    #5 rst_n = 1'b1;
    for (int k = 0; k < n; k++) begin
      @(negedge clk);
      inner = vec[k][20];
      eye  = vec[k][19];
      rank = vec[k][18:13];
      for (int s = 0; s < 4; s++) ther[s] = vec[k][12:7];
      for (int q = 0; q < 20; q++) trim[q] = vec[k][6:0];
      begin
        int e0;
        e0 = edges;
        last_change = edges;
        repeat (160) @(negedge clk);   // the engine's latency is 25 cycles (pilark_pkg ThLatency)
        $display("out %0d %0d %0d %0d %0d %0d %0d %0d %0d", k, sw(0), sw(2), sw(3), sw(1), r, c,
                 sw(4), last_change - e0);
      end
    end
    $display("end");
    $finish;
  end
endmodule
