// pilark_logic's register port and its clock recovery (Icarus; driven by
// tests/test_rtl_cdr_logic.py and tests/test_rtl_frc.py; not synthesisable): the clock
// recovery's registers, its enable rule and its latency from the input ports, and the forced codes
// (the frc registers under their OVR bits) at the code ports and in their read-back.
//
// +stim=FILE +n=LINES: one line a clk_i cycle, "we addr wdata thA edA thB edB" in hex (thA, thB
// 48 bits, edA, edB 16 bits: two 1 GHz words, err_i 0). The inputs are known from time 0; rst_ni
// rises at 6.2 ns, between rising edges of clk_i (4.5 and 6.5 ns). Row r is the r-th rising edge
// of clk_i after the release (row 0 at 6.5 ns, t_r = 6500 + 2000 r ps): 100 ps after it the bench
// prints "o r t_r cal_o dco_fine_o dco_coarse_o cdr_lock_o reg_rdata_o tap_o th_sign_o th_mag_o
// iir_m_o iir_r_o iir_c_o" (decimal; reg_rdata_o, tap_o, th_sign_o and th_mag_o in hex), then
// applies line r: the register port (sampled at edge r + 1) and word A, then 1 ns
// later word B. Word A is captured at clk_1g_i's edge t_r + 1000 ps and word B at t_r + 2000 ps
// (the next clk_i edge); pilark_deser2 pairs A of line r with B of line r - 1. The clocks are
// fixed (1 GHz, 500 MHz): against a reference of +ref=PS the frequency acquisition measures them
// as an oscillator that no code moves.
`timescale 1ps/1ps
module tb_cdr_logic;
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
  logic [15:0] wdata, ed_a, ed_b;
  logic [47:0] th_a, th_b;

  // +ref=PS: refclk_i a clock of period PS ps (its first edge at 137 ps, not aligned to the
  // logic's clocks); +ref2=PS +ref2_at=ROW: that period from row ROW on. Without +ref it stays 0.
  int ref_ps = 0, ref2_ps = 0, ref2_at = -1;
  initial begin
    void'($value$plusargs("ref2=%d", ref2_ps));
    void'($value$plusargs("ref2_at=%d", ref2_at));
    if ($value$plusargs("ref=%d", ref_ps) && ref_ps > 0) begin
      #(137);
      forever begin
        if (ref2_at >= 0 && r >= ref2_at && ref2_ps > 0) ref_ps = ref2_ps;
        #(ref_ps / 2) refclk_i = ~refclk_i;
      end
    end
  end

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
      $display("o %0d %0t %0d %0d %0d %0d %h %h %h %h %0d %0d %0d", r, $time - 100, cal_o,
               dco_fine_o, dco_coarse_o, cdr_lock_o, reg_rdata_o, tap_o, th_sign_o, th_mag_o,
               iir_m_o, iir_r_o, iir_c_o);
      rc = $fscanf(fd, "%h %h %h %h %h %h %h\n", we, addr, wdata, th_a, ed_a, th_b, ed_b);
      if (rc != 7) begin
        $display("error: line %0d of %s not read (%0d fields)", r, stim, rc);
        $finish;
      end
      reg_we_i    = we;
      reg_addr_i  = addr;
      reg_wdata_i = wdata;
      therm_i     = th_a;
      edge_i      = ed_a;
      #1000;
      therm_i     = th_b;
      edge_i      = ed_b;
    end
    $fclose(fd);
    $display("end");
    $finish;
  end
endmodule
