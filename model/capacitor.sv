// Linear capacitor: wiring and the rail clamp's own capacitance
`timescale 1ns / 1ps

module capacitor import nodal::*; #(
    parameter integer A = GROUND,
    parameter integer B = GROUND,
    parameter real C = 0.0
) ();

  task automatic evaluate(input real dt);
    stamp(A, B, C * (across(A, B) - across_previous(A, B)) / dt, C / dt);
  endtask

endmodule
