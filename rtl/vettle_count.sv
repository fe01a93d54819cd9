// Ring edge counters and sign arbiter
`timescale 1ns / 1ps

module vettle_count (
    input  logic       ring_clk,
    input  logic       clear,
    input  logic       cmp_p,
    input  logic       cmp_n,
    output logic [4:0] rise_count,
    output logic [4:0] fall_count,
    output logic       rise_full,
    output logic       fall_full,
    output logic       positive
);

  // Count rising and falling edges apart
  vettle_ripple rise_counter (.clock(ring_clk), .clear(clear), .count(rise_count), .full(rise_full));
  vettle_ripple fall_counter (.clock(~ring_clk), .clear(clear), .count(fall_count), .full(fall_full));

  // Sample cmp_n on the rising cmp_p
  // cmp_n high here means inn crossed first, which is a positive dC.
  always_ff @(posedge cmp_p or posedge clear)
    if (clear) positive <= 1'b0;
    else positive <= cmp_n;

endmodule

// Ripple counter with a sticky wrap flag
// Every stage toggles on its own clock, so a runt pulse on the input can
// add at most one count and never corrupts the higher bits.
module vettle_ripple (
    input  logic       clock,
    input  logic       clear,
    output logic [4:0] count,
    output logic       full
);

  logic [5:0] stage_clock;
  assign stage_clock[0] = clock;

  genvar bit_index;
  generate
    for (bit_index = 0; bit_index < 5; bit_index++) begin : stage
      always_ff @(posedge stage_clock[bit_index] or posedge clear)
        if (clear) count[bit_index] <= 1'b0;
        else count[bit_index] <= ~count[bit_index];
      assign stage_clock[bit_index + 1] = ~count[bit_index];
    end
  endgenerate

  // Hold the wrap of the top bit
  always_ff @(posedge stage_clock[5] or posedge clear)
    if (clear) full <= 1'b0;
    else full <= 1'b1;

endmodule
