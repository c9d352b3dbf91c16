// pilark_votes alone in Icarus (not synthesisable; driven by tests/test_rtl_votes.py): the tap
// votes of every rule set (edge_mode_i, two_level_i and its inner window inner_i) from a
// stimulus file.
//
// +stim=FILE +n=LINES, one line a cycle "mode valid edge err bubble therm" in hex (mode a digit:
// bit 0 edge_mode_i, bit 1 two_level_i, bit 2 inner_i; valid one bit, edge, err and bubble 32 bits, therm 96 bits, symbol m at [3m +: 3] = {u3, u2, u1}).
// The inputs are 0 during the reset; the reset is released between two rising edges. At each
// falling edge of clk_i the bench prints the outputs
//   o ROW FIR0 FIR1 FIR2 FIR3 M TAU VALID
// (the votes as signed decimals; ROW = rising edges since the release) and then applies line ROW:
// line k is sampled at rising edge k + 1, its votes are in row k + 2.
`timescale 1ns/1ps
module tb_votes;
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        valid = 1'b0, mode = 1'b0, two = 1'b0, inner = 1'b0;
  logic [95:0] therm = '0;
  logic [31:0] err = '0, edges = '0, bubble = '0;
  logic                        valid_o;
  logic [19:0][3:0]            trim_ones;      // pilark_pkg: 20 samplers, 4 slices
  logic [3:0][4:0]             ther_vote, fir_vote;
  logic [3:0][3:0]             top_cnt, top_low;
  logic [6:0]                  m_vote, tau_vote;

  pilark_votes dut (
    .clk_i(clk), .rst_ni(rst_n), .valid_i(valid), .edge_mode_i(mode), .two_level_i(two),
    .inner_i(inner), .therm_i(therm),
    .err_i(err), .edge_i(edges), .bubble_i(bubble), .valid_o(valid_o), .trim_ones_o(trim_ones),
    .ther_vote_o(ther_vote), .top_cnt_o(top_cnt), .top_low_o(top_low), .fir_vote_o(fir_vote),
    .m_vote_o(m_vote), .tau_vote_o(tau_vote));

  always #1 clk = ~clk;

  string stim;
  int    n, fd, rc;
  logic [3:0]  mode_r, valid_r;
  logic [31:0] edge_r, err_r, bub_r;
  logic [95:0] therm_r;

  task automatic show(input int row);
    $display("o %0d %0d %0d %0d %0d %0d %0d %b", row, $signed(fir_vote[0]), $signed(fir_vote[1]),
             $signed(fir_vote[2]), $signed(fir_vote[3]), $signed(m_vote), $signed(tau_vote),
             valid_o);
  endtask

  initial begin
    if (!$value$plusargs("stim=%s", stim) || !$value$plusargs("n=%d", n)) begin
      $display("error: +stim and +n are needed");
      $finish;
    end
    fd = $fopen(stim, "r");
    if (fd == 0) begin
      $display("error: cannot open %s", stim);
      $finish;
    end
    #5.3 rst_n = 1'b1;
    for (int k = 0; k < n; k++) begin
      @(negedge clk);
      show(k);
      rc = $fscanf(fd, "%h %h %h %h %h %h\n", mode_r, valid_r, edge_r, err_r, bub_r, therm_r);
      if (rc != 6) begin
        $display("error: line %0d of the stimulus not read", k);
        $finish;
      end
      mode = mode_r[0]; two = mode_r[1]; inner = mode_r[2]; valid = valid_r[0]; edges = edge_r; err = err_r; bubble = bub_r;
      therm = therm_r;
    end
    @(negedge clk);
    show(n);
    $display("end");
    $finish;
  end
endmodule
