// Final 1:2 deserialiser: two 1 GHz input words (clk_1g_i) to one 500 MHz word (clk_i).
//
// Both clocks come from one source, and every other rising edge of clk_1g_i coincides with a
// rising edge of clk_i. On every clk_1g_i edge the input word is captured into word1_q and the
// previous capture moves to word0_q (a two-word shift register). At a clk_i edge, word0_q holds the
// word captured one clk_1g_i period before word1_q, so the pair {word1_q, word0_q} is always two
// consecutive words in time order, whichever clk_1g_i edge the reset released on; no toggle or
// phase detector is needed, and the clk_i flops see the clk_1g_i flops as an ordinary
// single-cycle path of one clk_1g_i period (1 ns), with the usual hold check at the coincident
// edge. Nothing else runs on clk_1g_i.
//
// Output word: pair_o[0 +: 80] is the earlier word (its symbols become symbols 0..15 of the
// 500 MHz word) and pair_o[80 +: 80] the later one. Each 80-bit word is {edge, err, therm}:
// therm at [47:0], err at [63:48], edge at [79:64] (docs/logic.md).
//
// Resets: rst_1g_ni for the clk_1g_i side's fill count and rst_ni for valid_o, each from its own
// clock's reset synchroniser in pilark_logic (the two release within a clk_i period of each other;
// valid_o waits for two captures after the clk_1g_i side's release either way). The word
// registers are data and have no reset: pair_o is the inputs' words whenever valid_o is high.
module pilark_deser2 import pilark_pkg::*; (
  input  logic                 clk_1g_i,
  input  logic                 clk_i,
  input  logic                 rst_1g_ni, // clk_1g_i domain
  input  logic                 rst_ni,    // clk_i domain
  input  logic [InWordW-1:0]   word_i,    // {edge_i, err_i, therm_i}, on clk_1g_i
  output logic [2*InWordW-1:0] pair_o,    // {later, earlier}, on clk_i
  output logic                 valid_o    // pair_o holds two words captured after reset
);

  logic [InWordW-1:0] word0_q, word1_q;
  logic [1:0]         fill_1g_q;   // words captured since reset (saturates at 2)
  logic               full_1g;

  // The words are data, not reset (valid_o says when they are the inputs' words).
  always_ff @(posedge clk_1g_i) begin
    word1_q <= word_i;
    word0_q <= word1_q;
  end

  always_ff @(posedge clk_1g_i or negedge rst_1g_ni) begin
    if (!rst_1g_ni) begin
      fill_1g_q <= 2'd0;
    end else if (fill_1g_q != 2'd2) begin
      fill_1g_q <= fill_1g_q + 2'd1;
    end
  end

  assign full_1g = (fill_1g_q == 2'd2);

  always_ff @(posedge clk_i) begin
    pair_o <= {word1_q, word0_q};
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      valid_o <= 1'b0;
    end else begin
      valid_o <= full_1g;
    end
  end

endmodule
