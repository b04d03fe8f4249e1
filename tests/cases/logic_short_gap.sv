// A gap of 9 clocks (180 ns), below twice the level shifter budget: the logic bench must fail it
module logic_short_gap;
  defparam logic_bench.dut.GAP_CYCLES = 9;
endmodule
