// Reset of select_control from unknown inputs with the clock running
`timescale 1ns / 1ps

module logic_reset;

  localparam real CLOCK_NS = 20.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic [1:0] channel = 2'bxx;
  logic       channel_enable = 1'bx;
  logic       test_request = 1'bx;
  logic       cont_request = 1'bx;
  logic [3:0] sel;
  logic       test;
  logic       cont;

  always #(CLOCK_NS / 2) clk = ~clk;

  select_control dut (.*);

  logic [5:0] outputs;
  logic [5:0] unknown = '0;
  int         samples = 0;

  assign outputs = {sel, test, cont};

  task automatic sample();
    samples++;
    for (int bit_index = 0; bit_index < 6; bit_index++) begin
      if ($isunknown(outputs[bit_index]) && !unknown[bit_index]) begin
        unknown[bit_index] = 1'b1;
        $display("unknown output bit %0d (%b) at %0.3f ns", bit_index, outputs, $realtime);
      end
    end
  endtask

  initial begin
    // unknown everything for a few clocks, then reset with the inputs still unknown
    repeat (4) @(posedge clk);
    #3 rst_n = 1'b0;
    #0.001 sample();
    repeat (8) begin
      @(posedge clk);
      #0.001 sample();
      @(negedge clk);
      sample();
    end

    // released with no channel requested, the other inputs still unknown
    channel_enable = 1'b0;
    #3 rst_n = 1'b1;
    repeat (40) begin
      @(posedge clk);
      #0.001 sample();
      @(negedge clk);
      sample();
    end

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
