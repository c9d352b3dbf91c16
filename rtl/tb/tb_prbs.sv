// Unit bench of pilark_prbs_chk (Icarus; driven by tests/test_rtl_prbs.py).
// Reads +n=N 64-bit data words (hex, one a line, data_o's layout) from +stim=FILE, applies one a
// clk_i cycle (clr_i high in cycle +clr=K), then 4 idle cycles, and prints after every edge:
//   out CYCLE LOCK ERROR_COUNT
`timescale 1ps/1ps
module tb_prbs;
  logic clk_i = 1'b0, rst_ni = 1'b0;
  logic [63:0] data_i = '0;
  logic valid_i = 1'b0, clr_i = 1'b0;
  logic lock_o;
  logic [15:0] err_cnt_o;
  logic [63:0] mem [0:8191];
  int n, clr;
  string stim;

  pilark_prbs_chk dut (.*);
  always #1000 clk_i = ~clk_i;

  initial begin
    if (!$value$plusargs("n=%d", n)) $fatal(1, "no +n");
    if (!$value$plusargs("stim=%s", stim)) $fatal(1, "no +stim");
    if (!$value$plusargs("clr=%d", clr)) clr = -1;
    $readmemh(stim, mem);
    #3500 rst_ni = 1'b1;
    for (int k = 0; k < n + 4; k++) begin
      @(negedge clk_i);
      data_i  = (k < n) ? mem[k] : '0;
      valid_i = (k < n);
      clr_i   = (k == clr);
      @(posedge clk_i);
      #1;
      $display("out %0d %b %0d", k, lock_o, err_cnt_o);
    end
    $display("end");
    $finish;
  end
endmodule
