// Linear resistor: metal, rails and the series rppd
`timescale 1ns / 1ps

module resistor import nodal::*; #(
    parameter integer A = GROUND,
    parameter integer B = GROUND,
    parameter real R = 1.0
) ();

  task automatic evaluate();
    stamp(A, B, across(A, B) / R, 1.0 / R);
  endtask

endmodule
