// Switch with its on-resistance against signal level, open when off
`timescale 1ns / 1ps

module analog_switch import nodal::*; import budpadguard_params::*; #(
    parameter integer A = GROUND,
    parameter integer B = GROUND,
    // signal level is taken against this node (VSS)
    parameter integer REFERENCE = GROUND,
    parameter bit TEST_SWITCH = 1'b0
) (
    input logic on
);

  // fitted knots from SWITCH_LEVEL_LOW in SWITCH_LEVEL_STEP, held flat beyond either end
  function automatic real resistance(input real level);
    real position, share;
    int knot, last;
    last = (TEST_SWITCH ? TEST_SWITCH_KNOTS : CHANNEL_KNOTS) - 1;
    position = (level - SWITCH_LEVEL_LOW) / SWITCH_LEVEL_STEP;
    if (position <= 0.0) return TEST_SWITCH ? test_switch_ohm(0) : channel_ohm(0);
    if (position >= last) return TEST_SWITCH ? test_switch_ohm(last) : channel_ohm(last);
    knot = $floor(position);
    share = position - knot;
    if (TEST_SWITCH)
      return (1.0 - share) * test_switch_ohm(knot) + share * test_switch_ohm(knot + 1);
    return (1.0 - share) * channel_ohm(knot) + share * channel_ohm(knot + 1);
  endfunction

  // The resistance follows the level at each iteration, but its slope against level is left
  // out of the Jacobian; that costs an iteration at most, since it moves by tens of ohms a volt.
  task automatic evaluate();
    real level, r;
    if (on !== 1'b1) return;
    level = (across(A, REFERENCE) + across(B, REFERENCE)) / 2.0;
    r = resistance(level);
    stamp(A, B, across(A, B) / r, 1.0 / r);
  endtask

endmodule
