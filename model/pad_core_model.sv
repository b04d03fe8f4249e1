// Protection core of one pad: primaries, secondary, sense and force taps, rail clamp, wiring
`timescale 1ns / 1ps

module pad_core_model import nodal::*; import budpadguard_params::*; #(
    parameter integer CELL = 0
) ();

  localparam integer PAD  = cell_pad(CELL);
  localparam integer INT  = cell_int(CELL);
  localparam integer TAP  = cell_tap(CELL);
  localparam integer FTAP = cell_ftap(CELL);
  localparam integer VDD  = cell_vdd(CELL);
  localparam integer VSS  = cell_vss(CELL);

  // primaries, each with its path metal in series
  esd_junction #(.ANODE(PAD), .CATHODE(VDD), .TEMP_C(TEMP_C),
                 .IS(UP_IS), .N(UP_N), .RS(UP_RS + R_PAD_UP + R_UP_RAIL),
                 .C0(UP_C0), .CJ(UP_CJ), .VJ(UP_VJ), .M(UP_M)) up ();
  esd_junction #(.ANODE(VSS), .CATHODE(PAD), .TEMP_C(TEMP_C),
                 .IS(DOWN_IS), .N(DOWN_N), .RS(DOWN_RS + R_PAD_DOWN + R_DOWN_RAIL),
                 .C0(DOWN_C0), .CJ(DOWN_CJ), .VJ(DOWN_VJ), .M(DOWN_M)) down ();

  // secondary behind its series rppd
  resistor #(.A(PAD), .B(INT), .R(R_SECONDARY)) secondary_series ();
  esd_junction #(.ANODE(INT), .CATHODE(VDD), .TEMP_C(TEMP_C),
                 .IS(SECONDARY_UP_IS), .N(SECONDARY_UP_N), .RS(SECONDARY_UP_RS),
                 .C0(SECONDARY_UP_C0), .CJ(SECONDARY_UP_CJ), .VJ(SECONDARY_UP_VJ),
                 .M(SECONDARY_UP_M)) secondary_up ();
  esd_junction #(.ANODE(VSS), .CATHODE(INT), .TEMP_C(TEMP_C),
                 .IS(SECONDARY_DOWN_IS), .N(SECONDARY_DOWN_N), .RS(SECONDARY_DOWN_RS),
                 .C0(SECONDARY_DOWN_C0), .CJ(SECONDARY_DOWN_CJ), .VJ(SECONDARY_DOWN_VJ),
                 .M(SECONDARY_DOWN_M)) secondary_down ();

  // sense tap
  resistor #(.A(PAD), .B(TAP), .R(R_SENSE)) sense_series ();
  esd_junction #(.ANODE(TAP), .CATHODE(VDD), .TEMP_C(TEMP_C),
                 .IS(SENSE_UP_IS), .N(SENSE_UP_N), .RS(SENSE_UP_RS),
                 .C0(SENSE_UP_C0), .CJ(SENSE_UP_CJ), .VJ(SENSE_UP_VJ), .M(SENSE_UP_M)) sense_up ();
  esd_junction #(.ANODE(VSS), .CATHODE(TAP), .TEMP_C(TEMP_C),
                 .IS(SENSE_DOWN_IS), .N(SENSE_DOWN_N), .RS(SENSE_DOWN_RS),
                 .C0(SENSE_DOWN_C0), .CJ(SENSE_DOWN_CJ), .VJ(SENSE_DOWN_VJ),
                 .M(SENSE_DOWN_M)) sense_down ();

  // force tap
  resistor #(.A(PAD), .B(FTAP), .R(R_FORCE)) force_series ();
  esd_junction #(.ANODE(FTAP), .CATHODE(VDD), .TEMP_C(TEMP_C),
                 .IS(FORCE_UP_IS), .N(FORCE_UP_N), .RS(FORCE_UP_RS),
                 .C0(FORCE_UP_C0), .CJ(FORCE_UP_CJ), .VJ(FORCE_UP_VJ), .M(FORCE_UP_M)) force_up ();
  esd_junction #(.ANODE(VSS), .CATHODE(FTAP), .TEMP_C(TEMP_C),
                 .IS(FORCE_DOWN_IS), .N(FORCE_DOWN_N), .RS(FORCE_DOWN_RS),
                 .C0(FORCE_DOWN_C0), .CJ(FORCE_DOWN_CJ), .VJ(FORCE_DOWN_VJ),
                 .M(FORCE_DOWN_M)) force_down ();

  rail_clamp_model #(.VDD(VDD), .VSS(VSS), .RM(R_CLAMP_VDD + R_CLAMP_VSS),
                     .K(CLAMP_K), .VTH(CLAMP_VTH), .SMOOTH(CLAMP_SMOOTH), .THETA(CLAMP_THETA),
                     .TAU_GATE(CLAMP_TAU_GATE), .TAU_TIMER(CLAMP_TAU_TIMER), .TRIP(CLAMP_TRIP),
                     .DRIVE(CLAMP_DRIVE), .DRIVE_WIDTH(CLAMP_DRIVE_WIDTH), .C(CLAMP_C)) clamp ();

  // the assembly's straps on PAD and the estimated wire load on INT
  capacitor #(.A(PAD), .B(VSS), .C(C_PAD_WIRING)) pad_wiring ();
  capacitor #(.A(INT), .B(VSS), .C(C_WIRE_INT)) int_wiring ();

  task automatic evaluate(input real dt);
    up.evaluate(dt);
    down.evaluate(dt);
    secondary_series.evaluate();
    secondary_up.evaluate(dt);
    secondary_down.evaluate(dt);
    sense_series.evaluate();
    sense_up.evaluate(dt);
    sense_down.evaluate(dt);
    force_series.evaluate();
    force_up.evaluate(dt);
    force_down.evaluate(dt);
    clamp.evaluate(dt);
    pad_wiring.evaluate(dt);
    int_wiring.evaluate(dt);
  endtask

  task automatic commit(input real dt);
    clamp.commit(dt);
  endtask

endmodule
