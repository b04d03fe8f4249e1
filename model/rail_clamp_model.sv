// RC-triggered rail clamp: timer, gate lag and the clamp's on-resistance against its gate
`timescale 1ns / 1ps

module rail_clamp_model import nodal::*; #(
    parameter integer VDD = GROUND,
    parameter integer VSS = GROUND,
    // metal from each rail to the clamp's terminals, in series
    parameter real RM        = 0.0,
    // on-current with the gate at the drain: K x^2 / (1 + THETA x), x a smoothed gate overdrive
    parameter real K         = 0.5,
    parameter real VTH       = 0.8,
    parameter real SMOOTH    = 0.1,
    parameter real THETA     = 1.0,
    parameter real TAU_GATE  = 0.5e-9,
    parameter real TAU_TIMER = 4.4e-6,
    // timer voltage, as a share of the rail, at which the drivers turn the clamp off
    parameter real TRIP      = 0.54,
    // rail on which the drivers start to take the gate to the rail, and the width of that
    // change; below it they hold the gate near VSS
    parameter real DRIVE       = 0.6,
    parameter real DRIVE_WIDTH = 0.05,
    parameter real C         = 0.0
) ();

  real gate = 0.0;
  real timer = 0.0;
  bit  tripped = 1'b0;
  // set once the rail has passed DRIVE; from then the drivers hold the gate at the rail however
  // low it falls, as the transistors' drivers do on a decaying rail
  bit  driven = 1'b0;
  // channel voltage, between the metal drops
  real channel = 0.0;

  // overdrive that rises smoothly through VTH and is zero with the gate at VSS
  function automatic real overdrive(input real g);
    return SMOOTH * ($ln(1.0 + $exp((g - VTH) / SMOOTH)) - $ln(1.0 + $exp(-VTH / SMOOTH)));
  endfunction

  function automatic real overdrive_slope(input real g);
    return 1.0 / (1.0 + $exp(-(g - VTH) / SMOOTH));
  endfunction

  // on-current at gate g with the drain at g, which is where the drivers hold it
  function automatic real on_current(input real g);
    real x;
    x = overdrive(g);
    return K * x * x / (1.0 + THETA * x);
  endfunction

  function automatic real on_current_slope(input real g);
    real x;
    x = overdrive(g);
    return K * x * (2.0 + THETA * x) / ((1.0 + THETA * x) ** 2) * overdrive_slope(g);
  endfunction

  // channel conductance against gate: on-current over the gate voltage, taken linearly to
  // zero in the last millivolt, where the quotient is numerically poor
  function automatic real on_conductance(input real g);
    if (g <= 0.0) return 0.0;
    if (g < 1e-3) return on_current(1e-3) / 1e-3 * g / 1e-3;
    return on_current(g) / g;
  endfunction

  function automatic real on_conductance_slope(input real g);
    if (g <= 0.0) return 0.0;
    if (g < 1e-3) return on_current(1e-3) / 1e-6;
    return (on_current_slope(g) * g - on_current(g)) / (g * g);
  endfunction

  // share of the rail that the drivers put on the gate on a rising rail, taken linearly through
  // DRIVE so that Newton sees no step
  function automatic real drive_share(input real vch);
    real share;
    if (driven) return vch < 0.0 ? 0.0 : 1.0;
    share = (vch - DRIVE) / DRIVE_WIDTH + 0.5;
    return share < 0.0 ? 0.0 : share > 1.0 ? 1.0 : share;
  endfunction

  function automatic real drive_share_slope(input real vch);
    real share;
    if (driven) return 0.0;
    share = (vch - DRIVE) / DRIVE_WIDTH + 0.5;
    return (share <= 0.0 || share >= 1.0) ? 0.0 : 1.0 / DRIVE_WIDTH;
  endfunction

  // The gate lags its target (the driven share of the channel voltage, or VSS once the timer
  // has tripped) with TAU_GATE, implicitly over the step, so the clamp's current depends on the
  // channel voltage both directly and through the gate.
  function automatic real gate_after(input real vch, input real dt);
    real share, target;
    share = (dt / TAU_GATE) / (1.0 + dt / TAU_GATE);
    target = tripped ? 0.0 : drive_share(vch) * vch;
    return gate + share * (target - gate);
  endfunction

  task automatic channel_current(input real vch, input real dt, output real current, output real slope);
    real g, share;
    share = tripped ? 0.0 : (dt / TAU_GATE) / (1.0 + dt / TAU_GATE)
          * (drive_share(vch) + vch * drive_share_slope(vch));
    g = gate_after(vch, dt);
    current = vch * on_conductance(g);
    slope = on_conductance(g) + vch * on_conductance_slope(g) * share;
  endtask

  task automatic evaluate(input real dt);
    real v, current, slope, error, conductance;
    v = across(VDD, VSS);

    // channel voltage behind the metal
    for (int iteration = 0; iteration < 40; iteration++) begin
      channel_current(channel, dt, current, slope);
      error = channel + RM * current - v;
      channel -= error / (1.0 + RM * slope);
      if (error < 1e-10 && error > -1e-10) break;
    end
    channel_current(channel, dt, current, slope);
    conductance = slope / (1.0 + RM * slope);

    current += C * (v - across_previous(VDD, VSS)) / dt;
    conductance += C / dt;
    stamp(VDD, VSS, current, conductance);
  endtask

  // Timer and gate at the accepted time point. The first inverter only switches with the rail above DRIVE, so a rail that never came up (the
  // floating rail of a PD or NS discharge), or has decayed below DRIVE, does not trip the clamp.
  task automatic commit(input real dt);
    gate = gate_after(channel, dt);
    timer = (timer + dt / TAU_TIMER * channel) / (1.0 + dt / TAU_TIMER);
    if (channel > DRIVE + DRIVE_WIDTH / 2.0) driven = 1'b1;
    if (channel > DRIVE && timer > TRIP * channel) tripped = 1'b1;
  endtask

endmodule
