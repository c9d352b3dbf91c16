# Constraints of pilark_logic for the stock ORFS asap7 flow (flow/config.mk). The asap7 Liberty
# counts time in ps and capacitance in fF, so every number here is in ps or fF.
#
# Clocks (rtl/pilark_logic.sv, rtl/pilark_deser2.sv, rtl/pilark_fll.sv): clk_i (500 MHz at the
# ring's 4 GHz) runs everything but the input capture and the frequency acquisition; clk_1g_i
# (1 GHz there) clocks the input words' two-word shift register in pilark_deser2, the clock
# recovery's frequency acquisition and monitor (pilark_fll) and their reset synchroniser.
# clk_1g_i is the twenty deser4's shared word-clock divider's clk1g (circuits/wordclk.sp: the
# ring's quarter-rate 4 GHz clock divided by 4) and clk_i is the same divider's clk500: its flop
# D3, on the counter's own 4 GHz clock, toggles on the edge on which clk1g's flop D2 rises, so
# clk_i is clk_1g_i divided by 2 on the same 4 GHz edges, every other clk_1g_i rise a clk_i rise,
# through a driver matched to clk1g's (circuits/wordclk.sp, "The logic's 500 MHz"). Both are
# declared with their first rising edge at 0 and the paths between them stay timed: no clock
# groups, no false or multicycle path; the skew between the two at the divider's outputs is the
# deser bench's (clk_i's source latency below), and the uncertainty below covers what that bench
# leaves out. The logic's cocotb, Verilator and Icarus benches drive clk_i and clk_1g_i from one
# ideal source with coincident rising edges, which is what the divider gives them. The crossings:
# pilark_deser2's word0_q/word1_q and fill_1g_q (clk_1g_i) to pair_o and valid_o (clk_i), and
# pilark_fll's registers read at clk_i edges (its done, monitor verdict and codes, into pilark_cdr
# and pilark_cdr_regs), each a single-cycle path of one clk_1g_i period with its hold check at the
# coincident edge; and from clk_i to clk_1g_i, pilark_cdr's loop enable, restart and
# integral-at-a-rail flags and the register block's CDR_FREQ / CDR_DATA fields into pilark_fll, the
# same single-cycle paths the other way.
#
# The period: the logic runs on the ring it steers, and the frequency acquisition presents codes
# off 4 GHz while it searches. From the reset the ring is at its slowest code (63, 255: 2.05 /
# 1.49 / 2.65 GHz at tt / ss / ff on pilark.model.stated's tables); the approach's trials lie below the
# target but its last, at most about 1.9 % over it (ss's 3.4 % coarse step less the approach's
# 1.56 % stop), the fine search comes down from its slowest code, and a locked loop sits at the
# transmitter's 4 GHz +-200 ppm (rtl/pilark_fll.sv, "The fastest code presented"; the module
# bench on the stated tables checks every code presented against this period,
# tests/test_rtl_cdr.py). clk_1g_i is timed at 970 ps (4.124 GHz at the ring, 3.1 % over 4 GHz)
# and clk_i at twice that.

current_design pilark_logic

# The first period in this file is the main clock's: the flow reads it for ABC's target.
set clk_period 1940
set clk_1g_period 970

create_clock -name clk_i -period $clk_period [get_ports clk_i]
create_clock -name clk_1g_i -period $clk_1g_period [get_ports clk_1g_i]

# clk_i's skew against clk_1g_i at the divider's outputs: t(clk500 rise) - t(clk1g rise), every
# rise after the settle from the divider's four start states, -0.030 to +0.020 ps over tt, ss
# and ff (deser bench, signoff sim of the schematics at each corner, 2026-12-22, 19:59 to 20:02
# UTC, rows deser_clk500_skew and deser_clk500_edges), rounded outward to 0.1 ps.
set_clock_latency -source -early -0.1 [get_clocks clk_i]
set_clock_latency -source -late 0.1 [get_clocks clk_i]

# Jitter and the two clocks' skew where they reach the logic's ports beyond the divider's
# outputs (the two drivers' mismatch and their wires to the logic, which the deser bench does not
# simulate): 20 ps for setup, 10 for hold.
set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

# On-chip variation: 5 % early and late on cell and net delays, at every corner.
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Drivers and loads: every input from a BUFx2 (the platform's smallest buffer the flow uses),
# every output into 4 fF (a code input of an analog block and its wire).
set data_inputs [get_ports {therm_i[*] err_i[*] edge_i[*]}]
set reg_inputs [get_ports {reg_we_i reg_addr_i[*] reg_wdata_i[*]}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 4 [all_outputs]

# Port budgets follow the tree: each counts from the clock's arrival at a register of the port's
# own group (-reference_pin), not from the clock at the port, so that the tree's latency is on both
# sides of every port path, as the sign-off tool's port budgets count it. Before the tree is built
# the clocks are ideal and a reference pin's arrival is the edge itself. The reference
# registers are leaf flops of the flat netlist: the first input word's bit 0 for the decisions
# (u_deser2.word1_q) and the cal code output (u_codes.cal_o) for the rest.
set ref_1g [get_pins {u_deser2.word1_q[0]$_DFF_P_/CLK}]
set ref_main [get_pins {u_codes.cal_o$_DFF_PN1_/CLK}]

# The decisions come from the twenty deser4, whose output registers load on their own retimed
# word frames (circuits/deser4.sp, circuits/wordclk.sp); clk_1g_i is the shared divider's clk1g.
# At the port they change 453 ps (ff) to 690 ps (ss) after clk_1g_i rises (the deser bench's
# "q after clk1g", the two simulated deser4 and the other phases by their offsets; deser4 header).
# Budgets: the latest change rounded up to 700 ps and the earliest down to 450 ps.
set_input_delay -clock clk_1g_i -reference_pin $ref_1g -max 700 $data_inputs
set_input_delay -clock clk_1g_i -reference_pin $ref_1g -min 450 $data_inputs

# The register port is driven from clk_i's domain: settled 600 ps after the edge, held 20 ps.
set_input_delay -clock clk_i -reference_pin $ref_main -max 600 $reg_inputs
set_input_delay -clock clk_i -reference_pin $ref_main -min 20 $reg_inputs

# Outputs on clk_i: the codes, data and status are taken 400 ps before the next edge, with no
# hold requirement beyond the edge itself. reg_rdata_o is also a combinational read from
# reg_addr_i, and is timed from it through these budgets. The oscillator's codes (dco_coarse_o,
# dco_fine_o) and cdr_lock_o are codes like the others: static levels from pilark_cdr's
# registers straight to the oscillator's code inputs (4 fF above), under the same budgets.
set_output_delay -clock clk_i -reference_pin $ref_main -max 400 [all_outputs]
set_output_delay -clock clk_i -reference_pin $ref_main -min 0 [all_outputs]

# rst_ni is asynchronous and may change at any time: it only clears the two reset synchronisers
# (pilark_rst_sync), whose own two flops time its release. Its path keeps a bound of one clk_i
# period to the synchronisers' clear pins, and no hold check.
set_input_delay -clock clk_i 0 [get_ports rst_ni]
set_max_delay $clk_period -ignore_clock_latency -from [get_ports rst_ni]
set_false_path -hold -from [get_ports rst_ni]

# refclk_i (the clock recovery's reference, 156.25 MHz nominal) is asynchronous to both clocks:
# it enters pilark_fll's two-flop synchroniser on clk_1g_i (u_cdr.u_fll.ref_s1_q, then ref_s2_q)
# and nothing else reads it; the second flop's clk_1g_i period is the first one's time to
# resolve (rtl/pilark_fll.sv, header). No phase to the clocks exists to time it against: the
# input delay only anchors the port to clk_1g_i, and its paths are false paths (setup and hold).
set_input_delay -clock clk_1g_i 0 [get_ports refclk_i]
set_false_path -from [get_ports refclk_i]
