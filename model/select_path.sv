// Select path of the macro for the real-number model: VDDL detector, five level shifters, mode decode
`timescale 1ns / 1ps

module select_path #(
    // detector thresholds on VDDL in V, falling and rising (tt; 0.42 to 0.64 V and 0.73 to 0.87 V over the corners)
    parameter real VDDL_TRIP       = 0.57,
    parameter real VDDL_RELEASE    = 0.82,
    // from the trip to every shifter held in reset
    parameter real DETECT_DELAY_NS = 1.0,
    // level shifter, select input to VDD-domain output (3.6 ns worst, ss at VDD 3.6 V)
    parameter real SHIFT_RISE_NS   = 3.6,
    parameter real SHIFT_FALL_NS   = 3.6
) (
    input  real        vddl,
    input  logic [3:0] sel,
    input  logic       test,
    input  logic       cont,
    output logic       vddl_present,
    output logic [3:0] sel_vdd,
    output logic       test_vdd,
    output logic       cont_vdd,
    output logic       continuity,
    output logic [3:0] channel_on,
    output logic [3:0] sense_on,
    output logic [3:0] force_tap_on,
    output logic       aout_force_on,
    output logic       aout_hold
);

  // detector
  // It starts in the absent state, as the transistor detector does under a VDD step.
  logic present_now = 1'b0;

  always @(vddl) begin
    if (vddl >= VDDL_RELEASE)   present_now = 1'b1;
    else if (vddl < VDDL_TRIP)  present_now = 1'b0;
  end

  initial vddl_present = 1'b0;

  always @(present_now) vddl_present <= #(DETECT_DELAY_NS) present_now;

  // level shifters
  // The latch takes the input after the shifter delay, while the reset clears the output at once.
  logic [5:0] latched;

  assign #(SHIFT_RISE_NS, SHIFT_FALL_NS) latched[0] = sel[0] & vddl_present;
  assign #(SHIFT_RISE_NS, SHIFT_FALL_NS) latched[1] = sel[1] & vddl_present;
  assign #(SHIFT_RISE_NS, SHIFT_FALL_NS) latched[2] = sel[2] & vddl_present;
  assign #(SHIFT_RISE_NS, SHIFT_FALL_NS) latched[3] = sel[3] & vddl_present;
  assign #(SHIFT_RISE_NS, SHIFT_FALL_NS) latched[4] = test & vddl_present;
  assign #(SHIFT_RISE_NS, SHIFT_FALL_NS) latched[5] = cont & vddl_present;

  assign sel_vdd  = latched[3:0] & {4{vddl_present}};
  assign test_vdd = latched[4] & vddl_present;
  assign cont_vdd = latched[5] & vddl_present;

  // mode decode
  assign continuity    = test_vdd & cont_vdd;
  assign channel_on    = sel_vdd & {4{~continuity}};
  assign sense_on      = sel_vdd & {4{test_vdd}};
  assign force_tap_on  = sel_vdd & {4{continuity}};
  assign aout_force_on = test_vdd & ~cont_vdd;
  assign aout_hold     = continuity;

endmodule
