// Conversion sequencer
`timescale 1ns / 1ps

module vettle_ctrl #(
    parameter int CLEAR_CYCLES   = 2,
    parameter int TIMEOUT_CYCLES = 54
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       strobe,
    input  logic       range,
    input  logic [3:0] trim,
    input  logic       cmp_p,
    input  logic       cmp_n,
    input  logic [4:1] tap,
    input  logic [4:0] rise_count,
    input  logic [4:0] fall_count,
    input  logic       rise_full,
    input  logic       fall_full,
    input  logic       positive,
    output logic       count_clear,
    output logic       start,
    output logic       rst,
    output logic       arm,
    output logic       range_q,
    output logic [3:0] trim_q,
    output logic [7:0] code,
    output logic       valid,
    output logic       overflow
);

  typedef enum logic [2:0] {IDLE, CLEAR, RELEASE, CONVERT, READ} state_t;

  state_t     state;
  logic [5:0] cycles;
  logic [2:0] strobe_sync;
  logic [1:0] cmp_p_sync;
  logic [1:0] cmp_n_sync;
  logic [4:1] tap_sync [2];
  logic       range_edge;
  logic [3:0] trim_edge;
  logic       late_strobe;

  // Capture range and trim on the strobe edge
  always_ff @(posedge strobe or negedge rst_n)
    if (!rst_n) begin
      range_edge <= 1'b0;
      trim_edge  <= 4'b1000;
    end else begin
      range_edge <= range;
      trim_edge  <= trim;
    end

  // Synchronise strobe and comparators
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      strobe_sync <= 3'b000;
      cmp_p_sync  <= 2'b00;
      cmp_n_sync  <= 2'b00;
      tap_sync[0] <= 4'b0101;
      tap_sync[1] <= 4'b0101;
    end else begin
      strobe_sync <= {strobe_sync[1:0], strobe};
      cmp_p_sync  <= {cmp_p_sync[0], cmp_p};
      cmp_n_sync  <= {cmp_n_sync[0], cmp_n};
      tap_sync[0] <= tap;
      tap_sync[1] <= tap_sync[0];
    end

  wire strobe_rise = strobe_sync[1] & ~strobe_sync[2];
  wire crossed     = cmp_p_sync[1] & cmp_n_sync[1];
  wire timed_out   = cycles == 6'(TIMEOUT_CYCLES);

  // Count ring codes
  // Each edge of ring_clk (stage n0) is five codes, and each of the stages n1 to n4 that
  // has followed the last n0 edge adds one. The n0 level comes from the count itself, so
  // a tap frozen between two thresholds can't make the count and the phase disagree.
  wire [5:0] edges = {1'b0, rise_count} + {1'b0, fall_count};
  wire       n0_level = edges[0];
  wire [4:1] followed = tap_sync[1] ^ {~n0_level, n0_level, ~n0_level, n0_level};
  wire [2:0] phase = 3'(followed[1]) + 3'(followed[2]) + 3'(followed[3]) + 3'(followed[4]);
  wire [8:0] codes = 9'(edges) * 9'd5 + 9'(phase);

  // Form the signed, saturated code
  wire [8:0] magnitude = codes < 9'd4 ? 9'd0 : codes - 9'd4;
  wire       saturated = rise_full | fall_full | (magnitude > 9'd127);
  wire [6:0] clipped   = saturated ? 7'd127 : magnitude[6:0];
  wire [7:0] signed_code = positive ? {1'b0, clipped} : -{1'b0, clipped};

  // Step the sequence
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state       <= IDLE;
      cycles      <= '0;
      count_clear <= 1'b1;
      start       <= 1'b0;
      rst         <= 1'b1;
      arm         <= 1'b0;
      range_q     <= 1'b0;
      trim_q      <= 4'b1000;
      code        <= '0;
      valid       <= 1'b0;
      overflow    <= 1'b0;
      late_strobe <= 1'b0;
    end else begin
      valid <= 1'b0;
      case (state)
        IDLE:
          if (strobe_rise) begin
            state       <= CLEAR;
            cycles      <= '0;
            count_clear <= 1'b1;
            range_q     <= range_edge;
            trim_q      <= trim_edge;
            late_strobe <= 1'b0;
          end
        CLEAR: begin
          cycles <= cycles + 1'b1;
          if (cycles == 6'(CLEAR_CYCLES - 1)) begin
            state       <= RELEASE;
            count_clear <= 1'b0;
            rst         <= 1'b0;
          end
        end
        RELEASE: begin
          cycles <= cycles + 1'b1;
          state  <= CONVERT;
          start  <= 1'b1;
          arm    <= 1'b1;
        end
        CONVERT: begin
          cycles <= cycles + 1'b1;
          if (strobe_rise) late_strobe <= 1'b1;
          if (crossed) begin
            state <= READ;
            arm   <= 1'b0;
          end else if (timed_out) begin
            state    <= IDLE;
            code     <= cmp_n_sync[1] ? 8'd127 : 8'h81;
            overflow <= 1'b1;
            valid    <= 1'b1;
            start    <= 1'b0;
            arm      <= 1'b0;
            rst      <= 1'b1;
          end
        end
        // Read one cycle after the crossings, so the taps have passed their
        // synchronisers with the ring already frozen
        READ: begin
          state    <= IDLE;
          code     <= signed_code;
          overflow <= saturated | late_strobe | strobe_rise;
          valid    <= 1'b1;
          start    <= 1'b0;
          rst      <= 1'b1;
        end
        default: state <= IDLE;
      endcase
    end

endmodule
