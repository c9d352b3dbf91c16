// Reset synchroniser for one clock: asynchronous assertion, synchronous de-assertion through two
// flops (lowRISC's prim_flop_2sync arrangement for a reset).
//
// rst_ni low clears both flops at once, so rst_no falls with rst_ni whatever the clock does (no
// clock is needed to enter reset, and the bench's inputs may be X meanwhile). After rst_ni rises,
// a one ripples through the two flops: rst_no rises just after the second rising edge of clk_i,
// a full clock period after the first flop could have gone metastable on a release close to an
// edge. Every flop behind rst_no so leaves reset on the same edge, with the release timed as an
// ordinary clk_i path (the reset-recovery check of the flow) rather than by the source of rst_ni.
module pilark_rst_sync (
  input  logic clk_i,
  input  logic rst_ni,
  output logic rst_no
);

  logic [1:0] sync_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      sync_q <= 2'b00;
    end else begin
      sync_q <= {sync_q[0], 1'b1};
    end
  end

  assign rst_no = sync_q[1];

endmodule
