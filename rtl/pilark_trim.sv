// Offset trim of the 20 samplers, all in parallel (cal_o high: the CTLE inputs shorted, taps and
// IIR amplitude 0, every adapted threshold 0).
//
// Each sampler's signed trim code (added to its threshold word) is found by a binary search over
// -63..63: from 0, TrimSteps steps of 32, 16, 8, 4, 2, 1 codes, each decided by the majority of
// the sampler's 256 decisions in one window (more than 128 ones: the sampler reads high, its
// threshold is below its input's zero, so the trim goes up; otherwise down). A final window at
// the reached code checks the result: a trim at +63 that still reads a majority of ones, or at
// -63 a majority of zeros, is one-sided at its limit: a saturation (sat_o[q], sticky until
// clear_i). Within the range the search ends within one code of the 50 % point.
module pilark_trim import pilark_pkg::*; (
  input  logic                             clk_i,
  input  logic                             rst_ni,
  input  logic                             clear_i,
  input  logic                             en_i,
  input  logic                             acc_en_i,
  input  logic                             step_i,
  input  logic [NumSamplers-1:0][3:0]      ones_i,
  output logic [NumSamplers-1:0][TrimW-1:0] trim_o,   // signed
  output logic                             done_o,
  output logic [NumSamplers-1:0]           sat_o
);

  logic [2:0]                          idx_q;    // search step 0..5, 6: the check window
  logic [NumSamplers-1:0][TrimCntW-1:0] ones_q;
  logic [NumSamplers-1:0][TrimCntW-1:0] ones_total;
  logic [NumSamplers-1:0]               high;
  logic [TrimW-1:0]                     step_size;

  always_comb begin
    ones_total = '0;
    high       = '0;
    for (int q = 0; q < NumSamplers; q++) begin
      ones_total[q] = ones_q[q] + {5'd0, ones_i[q]};
      high[q]       = (ones_q[q] > TrimCntW'(TrimHalf));   // at step_i: the whole window
    end
    step_size = 7'd32 >> idx_q;
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      idx_q  <= '0;
      ones_q <= '0;
      trim_o <= '0;
      done_o <= 1'b0;
      sat_o  <= '0;
    end else if (clear_i) begin
      idx_q  <= '0;
      ones_q <= '0;
      trim_o <= '0;
      done_o <= 1'b0;
      sat_o  <= '0;
    end else begin
      for (int q = 0; q < NumSamplers; q++) begin
        if (!acc_en_i) begin
          ones_q[q] <= '0;
        end else begin
          ones_q[q] <= ones_total[q];
        end
      end
      if (en_i && step_i && !done_o) begin
        if (idx_q < 3'(TrimSteps)) begin
          for (int q = 0; q < NumSamplers; q++) begin
            trim_o[q] <= high[q] ? trim_o[q] + step_size : trim_o[q] - step_size;
          end
          idx_q <= idx_q + 3'd1;
        end else begin
          for (int q = 0; q < NumSamplers; q++) begin
            sat_o[q] <= ((trim_o[q] == 7'(TrimMax)) && high[q]) ||
                        ((trim_o[q] == 7'(-TrimMax)) && !high[q]);
          end
          done_o <= 1'b1;
        end
      end
    end
  end

endmodule
