// The forced codes of pilark_logic (Icarus; driven by tests/test_rtl_frc.py; not synthesisable):
// the frc registers (TRIM, TH, TAP, IIR_M, IIR_RC) under their OVR bits and without them, at the
// code ports and in their read-back.
//
// +stim=FILE +n=LINES: one line a clk_i cycle, "we addr wdata" in hex. The decision inputs stay
// 0 (every sampler reads 0: the offset trim runs every trim to -63) and refclk_i 0. rst_ni rises
// at 6.2 ns, between rising edges of clk_i (4.5 and 6.5 ns). Row r is the r-th rising edge of
// clk_i after the release (row 0 at 6.5 ns): 100 ps after it the bench prints
//   "o r cal_o tap_o th_sign_o th_mag_o iir_m_o iir_r_o iir_c_o reg_rdata_o"
// (tap_o, th_sign_o, th_mag_o and reg_rdata_o in hex, the others decimal), then applies line r
// to the register port, which the logic samples at edge r + 1.
`timescale 1ps/1ps
module tb_frc;
  logic         clk_1g_i = 1'b0, clk_i = 1'b0, rst_ni = 1'b0;
  logic         refclk_i = 1'b0;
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

  pilark_logic dut (.*);

  // rising edges: clk_1g_i at 500, 1500, 2500 ... ps; clk_i at 500, 2500 ... ps (coincident)
  always #500 clk_1g_i = ~clk_1g_i;
  initial begin
    #500 clk_i = 1'b1;
    forever #1000 clk_i = ~clk_i;
  end

  string stim;
  int    n, fd, rc, r;
  logic [0:0]  we;
  logic [7:0]  addr;
  logic [15:0] wdata;

  initial begin
    if (!$value$plusargs("stim=%s", stim) || !$value$plusargs("n=%d", n)) begin
      $display("error: +stim= and +n= are required");
      $finish;
    end
    fd = $fopen(stim, "r");
    if (fd == 0) begin
      $display("error: cannot open %s", stim);
      $finish;
    end
    #6200 rst_ni = 1'b1;
    for (r = 0; r < n; r++) begin
      @(posedge clk_i);
      #100;
      $display("o %0d %0d %h %h %h %0d %0d %0d %h", r, cal_o, tap_o, th_sign_o, th_mag_o, iir_m_o,
               iir_r_o, iir_c_o, reg_rdata_o);
      rc = $fscanf(fd, "%h %h %h\n", we, addr, wdata);
      if (rc != 3) begin
        $display("error: line %0d of %s not read (%0d fields)", r, stim, rc);
        $finish;
      end
      reg_we_i    = we;
      reg_addr_i  = addr;
      reg_wdata_i = wdata;
    end
    $fclose(fd);
    $display("end");
    $finish;
  end
endmodule
