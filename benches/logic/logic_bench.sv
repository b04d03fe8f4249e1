// Self-checking bench of select_control driving the select path's model
`timescale 1ns / 1ps

module logic_bench;

  localparam real CLOCK_NS        = 20.0;
  localparam real SHIFT_BUDGET_NS = 100.0;
  localparam real VDDL_NOMINAL    = 1.2;
  localparam int  SEED            = 1;
  localparam int  RANDOM_CHANGES  = 5000;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [1:0] channel = 2'd0;
  logic       channel_enable = 1'b0;
  logic       test_request = 1'b0;
  logic       cont_request = 1'b0;
  real        vddl = 0.0;

  always #(CLOCK_NS / 2) clk = ~clk;

  // logic under test
  logic [3:0] sel;
  logic       test;
  logic       cont;

  select_control dut (.*);

  // a steady request is served within this, which covers leaving continuity mode, the gap,
  // the new select's settling and the reset synchroniser for a gap of up to 27 clocks
  localparam int SERVE_CYCLES = 64;

  // the select path twice: the model's defaults, and fast rising against slow falling edges
  `define PATH(NAME, RISE, FALL) \
    logic [3:0] NAME``_sel_vdd, NAME``_channel_on, NAME``_sense_on, NAME``_force_tap_on; \
    logic NAME``_present, NAME``_test_vdd, NAME``_cont_vdd, NAME``_continuity; \
    logic NAME``_aout_force_on, NAME``_aout_hold; \
    select_path #(.SHIFT_RISE_NS(RISE), .SHIFT_FALL_NS(FALL)) NAME ( \
        .vddl(vddl), .sel(sel), .test(test), .cont(cont), .vddl_present(NAME``_present), \
        .sel_vdd(NAME``_sel_vdd), .test_vdd(NAME``_test_vdd), .cont_vdd(NAME``_cont_vdd), \
        .continuity(NAME``_continuity), .channel_on(NAME``_channel_on), \
        .sense_on(NAME``_sense_on), .force_tap_on(NAME``_force_tap_on), \
        .aout_force_on(NAME``_aout_force_on), .aout_hold(NAME``_aout_hold)); \
    path_checker #(.GAP_MIN_NS(2 * SHIFT_BUDGET_NS), .SHIFT_FALL_NS(FALL), \
                   .SERVE_CYCLES(SERVE_CYCLES)) NAME``_check ( \
        .clk(clk), .rst_n(rst_n), .vddl(vddl), .channel(channel), \
        .channel_enable(channel_enable), .test_request(test_request), \
        .cont_request(cont_request), .sel_vdd(NAME``_sel_vdd), .test_vdd(NAME``_test_vdd), \
        .cont_vdd(NAME``_cont_vdd), .continuity(NAME``_continuity), \
        .channel_on(NAME``_channel_on), .sense_on(NAME``_sense_on), \
        .force_tap_on(NAME``_force_tap_on), .aout_force_on(NAME``_aout_force_on), \
        .aout_hold(NAME``_aout_hold));

  `PATH(nominal, 3.6, 3.6)
  `PATH(skewed, 2.35, 3.6)

  // stimulus helpers, every request change half a clock after the rising edge
  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #(CLOCK_NS / 2);
  endtask

  task automatic request(input int chan, input logic enable, input logic test_on, input logic cont_on);
    channel        = 2'(chan);
    channel_enable = enable;
    test_request   = test_on;
    cont_request   = cont_on;
  endtask

  task automatic ramp_vddl(input real target, input real duration_ns);
    real start;
    int  steps;
    start = vddl;
    steps = int'(duration_ns / 10.0);
    for (int step = 1; step <= steps; step++) begin
      #10;
      vddl = start + (target - start) * step / steps;
    end
  endtask

  // VDDL lost for at least 1 us, with the core's own reset or with the pin alone
  task automatic lose_vddl(input real floor, input int hold_cycles, input logic core_reset);
    ramp_vddl(floor, 1000.0);
    if (core_reset) rst_n = 1'b0;
    cycles(hold_cycles);
    ramp_vddl(VDDL_NOMINAL, 1000.0);
    if (core_reset) begin
      cycles(3);
      rst_n = 1'b1;
    end
    cycles(1);
  endtask

  int random_state = SEED;

  function automatic int pick(input int range);
    return int'($unsigned($random(random_state)) % range);
  endfunction

  int failures;

  initial begin
    // power-up
    ramp_vddl(VDDL_NOMINAL, 1000.0);
    cycles(5);
    rst_n = 1'b1;
    cycles(5);

    // directed: each channel, test mode and continuity, and changes out of both
    for (int chan = 0; chan < 4; chan++) begin
      request(chan, 1, 0, 0);
      cycles(SERVE_CYCLES + 2);
      request(chan, 1, 1, 0);
      cycles(SERVE_CYCLES + 2);
      request(chan, 1, 1, 1);
      cycles(SERVE_CYCLES + 2);
    end
    request(1, 1, 1, 1);
    cycles(SERVE_CYCLES + 2);
    request(0, 0, 1, 1);
    cycles(SERVE_CYCLES + 2);

    // directed: requests to hold off
    request(2, 0, 1, 0);
    cycles(SERVE_CYCLES + 2);
    request(2, 1, 0, 1);
    cycles(SERVE_CYCLES + 2);
    request(3, 1, 1, 1);
    cycles(2);
    request(1, 1, 1, 1);
    cycles(SERVE_CYCLES + 2);

    // directed: a new channel every few clocks, and back before the gap has passed
    for (int change = 0; change < 40; change++) begin
      request(change % 4, 1, change % 3 == 0, change % 5 == 0);
      cycles(1 + change % 7);
    end
    request(0, 1, 0, 0);
    cycles(SERVE_CYCLES + 2);
    request(2, 1, 0, 0);
    cycles(dut.GAP_CYCLES / 2);
    request(0, 1, 0, 0);
    cycles(SERVE_CYCLES + 2);

    // directed: reset and VDDL loss in continuity mode
    request(3, 1, 1, 1);
    cycles(SERVE_CYCLES + 2);
    rst_n = 1'b0;
    cycles(4);
    rst_n = 1'b1;
    cycles(SERVE_CYCLES + 2);
    lose_vddl(0.0, 50, 1);
    cycles(SERVE_CYCLES + 2);
    lose_vddl(0.3, 50, 0);
    cycles(SERVE_CYCLES + 2);
    lose_vddl(0.7, 50, 0);
    cycles(SERVE_CYCLES + 2);

    // seeded random requests, resets and VDDL losses
    for (int change = 0; change < RANDOM_CHANGES; change++) begin
      request(pick(4), pick(5) != 0, pick(2), pick(2));
      if (pick(200) == 0) begin
        rst_n = 1'b0;
        cycles(1 + pick(5));
        rst_n = 1'b1;
      end
      if (pick(400) == 0) lose_vddl(0.1 * pick(9), 10 + pick(100), pick(2));
      if (pick(4) == 0) cycles(SERVE_CYCLES + pick(40));
      else cycles(1 + pick(3 * dut.GAP_CYCLES));
    end
    request(0, 0, 0, 0);
    cycles(SERVE_CYCLES + 2);

    // coverage: every kind of event must have been seen
    failures = nominal_check.failures + skewed_check.failures;
    for (int chan = 0; chan < 4; chan++) begin
      if (nominal_check.channel_starts[chan] == 0) begin
        failures++;
        $display("FAIL: channel %0d was never selected", chan);
      end
    end
    if (nominal_check.test_starts == 0 || nominal_check.continuity_starts == 0) begin
      failures++;
      $display("FAIL: test mode entered %0d times, continuity %0d times",
               nominal_check.test_starts, nominal_check.continuity_starts);
    end
    $display("gap_cycles = %0d", dut.GAP_CYCLES);
    $display("selections = %0d", nominal_check.channel_starts[0] + nominal_check.channel_starts[1]
             + nominal_check.channel_starts[2] + nominal_check.channel_starts[3]);
    $display("test_entries = %0d", nominal_check.test_starts);
    $display("continuity_entries = %0d", nominal_check.continuity_starts);
    $display("served_requests = %0d", nominal_check.served + skewed_check.served);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
