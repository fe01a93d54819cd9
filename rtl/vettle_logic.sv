// Conversion logic top
`timescale 1ns / 1ps

module vettle_logic (
    input  logic       clk,
    input  logic       strobe,
    input  logic       rst_n,
    input  logic       range,
    input  logic [3:0] trim,
    input  logic       cmp_p,
    input  logic       cmp_n,
    input  logic       ring_clk,
    input  logic       tap1,
    input  logic       tap2,
    input  logic       tap3,
    input  logic       tap4,
    output logic [7:0] code,
    output logic       valid,
    output logic       overflow,
    output logic       start,
    output logic       rst,
    output logic       arm,
    output logic       range_q,
    output logic [3:0] trim_q
);

  logic [4:0] rise_count, fall_count;
  logic       rise_full, fall_full, positive, count_clear;

  vettle_ctrl control (
      .clk, .rst_n, .strobe, .range, .trim, .cmp_p, .cmp_n, .tap({tap4, tap3, tap2, tap1}),
      .rise_count, .fall_count, .rise_full, .fall_full, .positive,
      .count_clear, .start, .rst, .arm, .range_q, .trim_q, .code, .valid, .overflow
  );

  vettle_count counters (
      .ring_clk, .clear(count_clear), .cmp_p, .cmp_n,
      .rise_count, .fall_count, .rise_full, .fall_full, .positive
  );

endmodule
