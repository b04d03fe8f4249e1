// Human-body discharge tester: CESD charged to VZAP, a relay, RESD with Cs across it, Ls,
// and Ct from the pin to the tester's ground, which is the model's ground
`timescale 1ns / 1ps

module hbm_tester import nodal::*; import budpadguard_params::*; ();

  // pin node and CESD's charge, set by the bench before the first step
  integer pin = GROUND;

  real charged = 0.0;    // CESD voltage
  real across_resd = 0.0;
  real current = 0.0;    // through Ls, into the pin

  // this step's series network, reduced to E - Z i = v(pin)
  real source, impedance;

  task automatic connect(input integer node, input real vzap);
    pin = node;
    charged = vzap;
    across_resd = 0.0;
    current = 0.0;
  endtask

  // relay conductance sweeps 10^TESTER_OPEN_EXPONENT to 10^(open + span) S, log-linear over the edge
  function automatic real relay_conductance(input real time_s);
    real share;
    share = time_s / TESTER_EDGE;
    if (share < 0.0) share = 0.0;
    if (share > 1.0) share = 1.0;
    return 10.0 ** (TESTER_OPEN_EXPONENT + TESTER_SPAN_EXPONENT * share);
  endfunction

  // Backward Euler on each element of the series chain: CESD, relay, RESD with Cs, Ls.
  // The chain is linear, so over one step it is a source behind an impedance at the pin.
  task automatic drive(input real time_s, input real dt);
    real admittance;
    admittance = 1.0 / TESTER_RESD + TESTER_CS / dt;
    impedance = dt / TESTER_CESD + 1.0 / relay_conductance(time_s) + 1.0 / admittance
              + TESTER_LS / dt;
    source = charged - TESTER_CS * across_resd / dt / admittance + TESTER_LS * current / dt;
    drive_conductance[pin] += 1.0 / impedance + TESTER_CT / dt;
    drive_current[pin] += source / impedance + TESTER_CT / dt * previous[pin];
  endtask

  task automatic commit(input real dt);
    current = (source - voltage[pin]) / impedance;
    charged -= dt / TESTER_CESD * current;
    across_resd = (current + TESTER_CS * across_resd / dt) / (1.0 / TESTER_RESD + TESTER_CS / dt);
  endtask

endmodule
