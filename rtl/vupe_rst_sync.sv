// vupe_rst_sync: reset synchroniser: asynchronous assert, synchronous release (two flip-flops).
//
// Function: rst_no falls with rst_ni at once, with or without a clock, and rises on the second rising
// clock edge after rst_ni has risen, so every flip-flop of the logic leaves reset in the same clock.

module vupe_rst_sync (
  input  logic clk,
  input  logic rst_ni,   // external reset, active low, asynchronous
  output logic rst_no    // reset for the logic, active low
);

  logic [1:0] sync_q;

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) sync_q <= 2'b00;
    else         sync_q <= {sync_q[0], 1'b1};
  end

  assign rst_no = sync_q[1];

endmodule
