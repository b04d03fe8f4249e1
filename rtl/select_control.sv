// Select logic of the analog input mux, in the core (VDDL) domain.
// A new channel is selected break-before-make: TEST and CONT drop first, then the old select,
// then every select stays low for GAP_CYCLES clocks before the new one rises. TEST is passed only
// once the selected channel has been on for GAP_CYCLES clocks, and CONT only together with TEST;
// a request that breaks these rules is held off until it is allowed. Every output is a register.

`timescale 1ns / 1ps

module select_control #(
    // 12 cycles at 50 MHz are 240 ns, above twice the level shifter's 100 ns budget,
    // and they still give 200 ns with the clock up to 60 MHz
    parameter int GAP_CYCLES = 12
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] channel,
    input  logic       channel_enable,
    input  logic       test_request,
    input  logic       cont_request,
    output logic [3:0] sel,
    output logic       test,
    output logic       cont
);

  localparam int COUNT_BITS = $clog2(GAP_CYCLES);

  // reset: asserted at once, released on the clock
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // state
  logic [1:0]            current;
  logic [COUNT_BITS-1:0] quiet;
  logic                  settled;
  logic                  selected;
  logic                  leaving;

  // the count saturates one short, so the next edge ends exactly GAP_CYCLES clocks
  assign settled  = quiet == COUNT_BITS'(GAP_CYCLES - 1);
  assign selected = |sel;
  assign leaving  = selected && (!channel_enable || channel != current);

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      sel     <= 4'b0000;
      test    <= 1'b0;
      cont    <= 1'b0;
      current <= 2'd0;
      quiet   <= '0;
    end else if (leaving) begin
      if (test || cont) begin
        test <= 1'b0;
        cont <= 1'b0;
      end else begin
        sel   <= 4'b0000;
        quiet <= '0;
      end
    end else if (!selected) begin
      if (!settled) begin
        quiet <= quiet + 1'b1;
      end else if (channel_enable) begin
        sel     <= 4'b0001 << channel;
        current <= channel;
        quiet   <= '0;
      end
    end else begin
      if (!settled) quiet <= quiet + 1'b1;
      test <= settled && test_request;
      cont <= settled && test_request && cont_request;
    end
  end

endmodule
