`timescale 1ns / 1ps

module replica_comparator #(
  parameter realtime ResolveTime = 3ns
) (
  input  logic [4:0] code,
  input  logic       strobe,
  input  int         threshold,
  input  logic       stuck,
  input  logic       stuck_value,
  output logic       dec
);

  logic latched = 1'bx;
  logic decision;

  // the replica gain stays below the divider for every code under the threshold.
  // the sr latch behind the strongarm powers up unknown and holds dec while strobe is low.
  always @(posedge strobe) begin
    decision = code < threshold;
    #(ResolveTime) latched = decision;
  end

  assign dec = stuck ? stuck_value : latched;

endmodule
