// Real-number model of the macro: four pad cores on shared rails, the channels and test switches
// into AOUT, FORCE and SENSE, and the select path driving them. Node voltages live in
// nodal::voltage. A bench sets the Norton drives on the pins (nodal::drive_conductance and
// drive_current) and calls advance(dt) once a time step: a backward-Euler step solved by Newton
// iteration, after which every block commits its own state (clamp gates and timers).
`timescale 1ns / 1ps

module budpadguard_model import nodal::*; import budpadguard_params::*; (
    input real        vddl,
    input logic [3:0] sel,
    input logic       test,
    input logic       cont
);

  localparam real STEP_LIMIT = 1.0;
  localparam real TOLERANCE  = 1e-6;
  localparam integer ITERATION_LIMIT = 100;

  // steps that ran out of iterations, and the iterations taken, for the bench to report
  integer nonconverged = 0;
  integer iterations = 0;

  // select path
  logic       vddl_present, continuity, aout_force_on, aout_hold, test_vdd, cont_vdd;
  logic [3:0] sel_vdd, channel_on, sense_on, force_tap_on;

  select_path select (
      .vddl(vddl), .sel(sel), .test(test), .cont(cont),
      .vddl_present(vddl_present), .sel_vdd(sel_vdd), .test_vdd(test_vdd), .cont_vdd(cont_vdd),
      .continuity(continuity), .channel_on(channel_on), .sense_on(sense_on),
      .force_tap_on(force_tap_on), .aout_force_on(aout_force_on), .aout_hold(aout_hold));

  // pad cells, abutted west to east
  pad_core_model #(.CELL(0)) pad0 ();
  pad_core_model #(.CELL(1)) pad1 ();
  pad_core_model #(.CELL(2)) pad2 ();
  pad_core_model #(.CELL(3)) pad3 ();

  // rails: the pins land at the west end, half a cell from the first cell's centre
  resistor #(.A(VDD_PIN), .B(cell_vdd(0)), .R(R_RAIL_VDD / 2.0)) vdd_pin_rail ();
  resistor #(.A(cell_vdd(0)), .B(cell_vdd(1)), .R(R_RAIL_VDD)) vdd_rail01 ();
  resistor #(.A(cell_vdd(1)), .B(cell_vdd(2)), .R(R_RAIL_VDD)) vdd_rail12 ();
  resistor #(.A(cell_vdd(2)), .B(cell_vdd(3)), .R(R_RAIL_VDD)) vdd_rail23 ();
  resistor #(.A(VSS_PIN), .B(cell_vss(0)), .R(R_RAIL_VSS / 2.0)) vss_pin_rail ();
  resistor #(.A(cell_vss(0)), .B(cell_vss(1)), .R(R_RAIL_VSS)) vss_rail01 ();
  resistor #(.A(cell_vss(1)), .B(cell_vss(2)), .R(R_RAIL_VSS)) vss_rail12 ();
  resistor #(.A(cell_vss(2)), .B(cell_vss(3)), .R(R_RAIL_VSS)) vss_rail23 ();

  // channels into AOUT
  analog_switch #(.A(cell_int(0)), .B(AOUT), .REFERENCE(VSS_PIN)) channel0 (.on(channel_on[0]));
  analog_switch #(.A(cell_int(1)), .B(AOUT), .REFERENCE(VSS_PIN)) channel1 (.on(channel_on[1]));
  analog_switch #(.A(cell_int(2)), .B(AOUT), .REFERENCE(VSS_PIN)) channel2 (.on(channel_on[2]));
  analog_switch #(.A(cell_int(3)), .B(AOUT), .REFERENCE(VSS_PIN)) channel3 (.on(channel_on[3]));

  // sense switches
  analog_switch #(.A(cell_tap(0)), .B(SENSE), .REFERENCE(VSS_PIN), .TEST_SWITCH(1)) sense0 (.on(sense_on[0]));
  analog_switch #(.A(cell_tap(1)), .B(SENSE), .REFERENCE(VSS_PIN), .TEST_SWITCH(1)) sense1 (.on(sense_on[1]));
  analog_switch #(.A(cell_tap(2)), .B(SENSE), .REFERENCE(VSS_PIN), .TEST_SWITCH(1)) sense2 (.on(sense_on[2]));
  analog_switch #(.A(cell_tap(3)), .B(SENSE), .REFERENCE(VSS_PIN), .TEST_SWITCH(1)) sense3 (.on(sense_on[3]));

  // force at each pad's own tap, and at AOUT
  analog_switch #(.A(FORCE), .B(cell_ftap(0)), .REFERENCE(VSS_PIN), .TEST_SWITCH(1)) force_tap0 (.on(force_tap_on[0]));
  analog_switch #(.A(FORCE), .B(cell_ftap(1)), .REFERENCE(VSS_PIN), .TEST_SWITCH(1)) force_tap1 (.on(force_tap_on[1]));
  analog_switch #(.A(FORCE), .B(cell_ftap(2)), .REFERENCE(VSS_PIN), .TEST_SWITCH(1)) force_tap2 (.on(force_tap_on[2]));
  analog_switch #(.A(FORCE), .B(cell_ftap(3)), .REFERENCE(VSS_PIN), .TEST_SWITCH(1)) force_tap3 (.on(force_tap_on[3]));
  analog_switch #(.A(AOUT), .B(FORCE), .REFERENCE(VSS_PIN), .TEST_SWITCH(1)) aout_force (.on(aout_force_on));

  // estimated wire loads of the shared lines
  capacitor #(.A(AOUT), .B(VSS_PIN), .C(C_WIRE_AOUT)) aout_wiring ();
  capacitor #(.A(SENSE), .B(VSS_PIN), .C(C_WIRE_SENSE)) sense_wiring ();
  capacitor #(.A(FORCE), .B(VSS_PIN), .C(C_WIRE_FORCE)) force_wiring ();

  task automatic evaluate(input real dt);
    clear_system();
    stamp_drives();
    pad0.evaluate(dt);
    pad1.evaluate(dt);
    pad2.evaluate(dt);
    pad3.evaluate(dt);
    vdd_pin_rail.evaluate();
    vdd_rail01.evaluate();
    vdd_rail12.evaluate();
    vdd_rail23.evaluate();
    vss_pin_rail.evaluate();
    vss_rail01.evaluate();
    vss_rail12.evaluate();
    vss_rail23.evaluate();
    channel0.evaluate();
    channel1.evaluate();
    channel2.evaluate();
    channel3.evaluate();
    sense0.evaluate();
    sense1.evaluate();
    sense2.evaluate();
    sense3.evaluate();
    force_tap0.evaluate();
    force_tap1.evaluate();
    force_tap2.evaluate();
    force_tap3.evaluate();
    aout_force.evaluate();
    aout_wiring.evaluate(dt);
    sense_wiring.evaluate(dt);
    force_wiring.evaluate(dt);
  endtask

  // one backward-Euler step of dt seconds
  task automatic advance(input real dt);
    real largest_step;
    int iteration;
    predict(dt);
    for (iteration = 1; iteration <= ITERATION_LIMIT; iteration++) begin
      evaluate(dt);
      solve_system(STEP_LIMIT, largest_step);
      if (largest_step < TOLERANCE) break;
    end
    iterations += iteration;
    if (iteration > ITERATION_LIMIT) nonconverged++;

    pad0.commit(dt);
    pad1.commit(dt);
    pad2.commit(dt);
    pad3.commit(dt);
    accept_time_point(dt);
  endtask

  initial reset_voltages();

endmodule
