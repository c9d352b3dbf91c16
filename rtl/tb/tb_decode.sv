// Unit bench of pilark_decode (Icarus; driven by tests/test_rtl_decode.py).
// Reads +n=N pair words (160 bits, hex, one a line) from +stim=FILE, applies one a clk_i cycle
// with valid_i high (bubble_clr_i high in cycle +clr=K), and prints after every edge:
//   out CYCLE DATA(hex) BUBBLE_FLAGS(hex) BUBBLE_COUNT(decimal) VALID
`timescale 1ps/1ps
module tb_decode;
  logic clk_i = 1'b0, rst_ni = 1'b0;
  logic [159:0] pair_i = '0;
  logic valid_i = 1'b0, bubble_clr_i = 1'b0;
  logic [63:0] data_o;
  logic valid_o;
  logic [95:0] therm_o;
  logic [31:0] err_o, edge_o, bubble_o;
  logic [15:0] bubble_cnt_o;
  logic [159:0] mem [0:4095];
  int n, clr;
  string stim;

  pilark_decode dut (.*);
  always #1000 clk_i = ~clk_i;

  initial begin
    if (!$value$plusargs("n=%d", n)) $fatal(1, "no +n");
    if (!$value$plusargs("stim=%s", stim)) $fatal(1, "no +stim");
    if (!$value$plusargs("clr=%d", clr)) clr = -1;
    $readmemh(stim, mem);
    #3500 rst_ni = 1'b1;
    for (int k = 0; k < n + 3; k++) begin
      @(negedge clk_i);
      pair_i       = (k < n) ? mem[k] : '0;
      valid_i      = (k < n);
      bubble_clr_i = (k == clr);
      @(posedge clk_i);
      #1;
      $display("out %0d %h %h %0d %b", k, data_o, bubble_o, bubble_cnt_o, valid_o);
    end
    $display("end");
    $finish;
  end
endmodule
