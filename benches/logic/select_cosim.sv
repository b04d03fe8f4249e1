// select_control inside ngspice's d_cosim, with its own 50 MHz clock
`timescale 1ns / 1ps

// One input and one output vector, since d_cosim maps ports by position.
// requests: rst_n, channel[1:0], channel_enable, test_request, cont_request (first XSPICE bit is the MSB)
// pins: SEL3, SEL2, SEL1, SEL0, TEST, CONT
module select_cosim (
    input  wire [5:0] requests,
    output wire [5:0] pins
);

  reg clk = 1'b0;

  always #10 clk = ~clk;

  wire [3:0] sel;
  wire       test;
  wire       cont;

  select_control control (
      .clk           (clk),
      .rst_n         (requests[5]),
      .channel       (requests[4:3]),
      .channel_enable(requests[2]),
      .test_request  (requests[1]),
      .cont_request  (requests[0]),
      .sel           (sel),
      .test          (test),
      .cont          (cont)
  );

  assign pins = {sel, test, cont};

endmodule
