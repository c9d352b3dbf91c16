// Word-order bench of pilark_logic (Icarus; driven by tests/test_rtl_words.py).
// Reads +n=N 1 GHz input words (80 bits {edge, err, therm}, hex, one a line) from +stim=FILE and
// drives one on each rising edge of clk_1g_i (changed half a period before the edge); clk_i's
// rising edges coincide with every other clk_1g_i edge. Prints after every clk_i edge:
//   out CYCLE DATA(hex) DATA_VALID
// and, with +reg=ADDR, reads that register at the end: `reg ADDR VALUE`. +rst=PS sets the time
// of the reset's release (default 3700 ps: the next clk_1g_i edge coincides with a clk_i edge;
// 2700 ps: it falls between two clk_i edges).
`timescale 1ps/1ps
module tb_words;
  logic         clk_1g_i = 1'b0, clk_i = 1'b0, rst_ni = 1'b0;
  logic         refclk_i = 1'b0;   // no reference: this bench reads the word order only
  logic [47:0]  therm_i = '0;
  logic [15:0]  err_i = '0, edge_i = '0;
  logic         reg_we_i = 1'b0;
  logic [7:0]   reg_addr_i = '0;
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
  logic [79:0]  mem [0:8191];
  int n, ra, t_rst;
  string stim;

  pilark_logic dut (.*);
  // Rising edges: clk_1g_i at 500, 1500, 2500 ... ps; clk_i at 500, 2500 ... ps (coincident).
  always #500 clk_1g_i = ~clk_1g_i;
  initial begin
    #500 clk_i = 1'b1;
    forever #1000 clk_i = ~clk_i;
  end

  int w = 0;
  always @(negedge clk_1g_i) begin
    if (rst_ni) begin
      {edge_i, err_i, therm_i} <= (w < n) ? mem[w] : '0;
      w <= w + 1;
    end
  end

  initial begin
    if (!$value$plusargs("n=%d", n)) $fatal(1, "no +n");
    if (!$value$plusargs("stim=%s", stim)) $fatal(1, "no +stim");
    $readmemh(stim, mem);
    if (!$value$plusargs("rst=%d", t_rst)) t_rst = 3700;
    #(t_rst) rst_ni = 1'b1;
    for (int k = 0; k < n / 2 + 6; k++) begin
      @(posedge clk_i);
      #1;
      $display("out %0d %h %b", k, data_o, data_valid_o);
    end
    if ($value$plusargs("reg=%d", ra)) begin
      reg_addr_i = 8'(ra);
      #10;
      $display("reg %0d %0d", ra, reg_rdata_o);
    end
    $display("end");
    $finish;
  end
endmodule
