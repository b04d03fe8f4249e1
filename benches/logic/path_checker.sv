// Checks at the select path's VDD-domain outputs, for the logic bench
`timescale 1ns / 1ps

module path_checker #(
    parameter real GAP_MIN_NS      = 200.0,
    parameter real VDDL_TRIP       = 0.57,
    parameter real VDDL_RELEASE    = 0.82,
    parameter real DETECT_DELAY_NS = 1.0,
    parameter real SHIFT_FALL_NS   = 3.6,
    parameter int  SERVE_CYCLES    = 40
) (
    input logic       clk,
    input logic       rst_n,
    input real        vddl,
    input logic [1:0] channel,
    input logic       channel_enable,
    input logic       test_request,
    input logic       cont_request,
    input logic [3:0] sel_vdd,
    input logic       test_vdd,
    input logic       cont_vdd,
    input logic       continuity,
    input logic [3:0] channel_on,
    input logic [3:0] sense_on,
    input logic [3:0] force_tap_on,
    input logic       aout_force_on,
    input logic       aout_hold
);

  int failures = 0;
  int channel_starts[4] = '{0, 0, 0, 0};
  int test_starts = 0;
  int continuity_starts = 0;
  int served = 0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0.3f ns in %m: %s", $realtime, what);
  endtask

  logic [17:0] outputs;
  assign outputs = {sel_vdd, test_vdd, cont_vdd, channel_on, sense_on, force_tap_on,
                    aout_force_on, aout_hold};

  // VDDL and reset states, each taken after the path has had time to respond
  logic lost = 1'b0;
  logic resetting = 1'b0;

  always @(vddl) begin
    if (vddl < VDDL_TRIP && !lost) begin
      #(DETECT_DELAY_NS + 0.01);
      if (vddl < VDDL_TRIP) begin
        lost = 1'b1;
        if (outputs !== '0) fail($sformatf("outputs %b still on after VDDL was lost", outputs));
      end
    end else if (vddl >= VDDL_RELEASE) begin
      lost = 1'b0;
    end
  end

  always @(negedge rst_n) begin
    #(SHIFT_FALL_NS + 0.01);
    if (!rst_n) begin
      resetting = 1'b1;
      if (outputs !== '0) fail($sformatf("outputs %b still on in reset", outputs));
    end
  end

  always @(posedge rst_n) resetting = 1'b0;

  // states of the outputs, judged 1 ps after a change so that equal delays do not race
  always @(outputs) begin
    #0.001;
    if ($isunknown(outputs)) fail($sformatf("unknown output %b", outputs));
    if ($countones(sel_vdd) > 1) fail($sformatf("two selects on: %b", sel_vdd));
    if ($countones(channel_on) > 1) fail($sformatf("two channels on: %b", channel_on));
    if (test_vdd && $countones(sel_vdd) != 1) fail($sformatf("TEST on with selects %b", sel_vdd));
    if (cont_vdd && !test_vdd) fail("CONT on without TEST");
    if (sense_on != '0 && sense_on != sel_vdd) fail($sformatf("sense %b against selects %b", sense_on, sel_vdd));
    if (aout_force_on && channel_on == '0) fail("AOUT force switch on with no channel on");
    if (force_tap_on != '0) begin
      if (force_tap_on != sense_on) fail($sformatf("force tap %b against sense %b", force_tap_on, sense_on));
      if (channel_on != '0 || aout_force_on || !aout_hold)
        fail($sformatf("force tap on with channels %b, AOUT force %b, AOUT hold %b", channel_on,
                       aout_force_on, aout_hold));
    end
    if (lost && outputs !== '0) fail($sformatf("outputs %b on while VDDL is lost", outputs));
    if (resetting && outputs !== '0) fail($sformatf("outputs %b on in reset", outputs));
  end

  // break before make
  realtime last_off = -1.0e9;
  realtime last_on = -1.0e9;
  logic [3:0] sel_before = 4'b0000;

  always @(sel_vdd) begin
    for (int index = 0; index < 4; index++) begin
      if (sel_before[index] === 1'b1 && sel_vdd[index] === 1'b0) last_off = $realtime;
    end
    for (int index = 0; index < 4; index++) begin
      if (sel_before[index] !== 1'b1 && sel_vdd[index] === 1'b1) begin
        channel_starts[index]++;
        last_on = $realtime;
        if ($realtime - last_off < GAP_MIN_NS)
          fail($sformatf("select %0d on %0.3f ns after the last select went off", index,
                         $realtime - last_off));
      end
    end
    sel_before = sel_vdd;
  end

  // TEST waits for the select to settle
  always @(posedge test_vdd) begin
    if ($realtime - last_on < GAP_MIN_NS)
      fail($sformatf("TEST on %0.3f ns after its select", $realtime - last_on));
  end

  always @(posedge aout_force_on) test_starts++;
  always @(posedge continuity) continuity_starts++;

  // a steady request must be served
  logic [4:0] request;
  logic [4:0] request_before = '0;
  int steady = 0;

  assign request = {channel, channel_enable, test_request, cont_request};

  always @(posedge clk) begin
    if (!rst_n || lost || vddl < VDDL_RELEASE || request !== request_before) steady = 0;
    else steady++;
    request_before = request;
    if (steady == SERVE_CYCLES) begin
      logic [3:0] want_sel;
      logic       want_test;
      logic       want_cont;
      want_sel  = channel_enable ? 4'b0001 << channel : 4'b0000;
      want_test = channel_enable && test_request;
      want_cont = want_test && cont_request;
      served++;
      if (sel_vdd !== want_sel || test_vdd !== want_test || cont_vdd !== want_cont)
        fail($sformatf("request %b not served: selects %b TEST %b CONT %b", request, sel_vdd,
                       test_vdd, cont_vdd));
    end
  end

endmodule
