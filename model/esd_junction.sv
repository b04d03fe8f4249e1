// Junction with its forward model: exponential current behind a series resistance, and depletion charge
`timescale 1ns / 1ps

module esd_junction import nodal::*; #(
    parameter integer ANODE   = GROUND,
    parameter integer CATHODE = GROUND,
    parameter real TEMP_C = 27.0,
    parameter real IS     = 1e-15,
    parameter real N      = 1.0,
    parameter real RS     = 1.0,
    parameter real C0     = 0.0,
    parameter real CJ     = 0.0,
    parameter real VJ     = 0.7,
    parameter real M      = 0.5
) ();

  localparam real VT = 8.617333e-5 * (TEMP_C + 273.15);
  localparam real SLOPE = N * VT;
  localparam real FC = 0.5;

  // junction voltage behind RS, kept as the next solve's start
  real junction = 0.0;

  // I = IS (exp(Vj / n VT) - 1) and V = Vj + RS I, solved for Vj from above, where
  // Newton converges without overshoot because V(Vj) is convex
  task automatic conduction(input real v, output real current, output real conductance);
    real start, exponential, error, derivative;
    if (v <= 0.0) begin
      exponential = $exp(v / SLOPE);
      current = IS * (exponential - 1.0);
      conductance = IS * exponential / SLOPE;
      junction = v;
      return;
    end

    start = SLOPE * $ln(v / (RS * IS) + 1.0);
    if (v < start) start = v;
    if (junction < start && junction > 0.0
        && junction + RS * IS * ($exp(junction / SLOPE) - 1.0) >= v) start = junction;
    junction = start;

    for (int iteration = 0; iteration < 60; iteration++) begin
      exponential = $exp(junction / SLOPE);
      error = junction + RS * IS * (exponential - 1.0) - v;
      derivative = 1.0 + RS * IS * exponential / SLOPE;
      junction -= error / derivative;
      if (error < 1e-10 && error > -1e-10) break;
    end

    exponential = $exp(junction / SLOPE);
    current = IS * (exponential - 1.0);
    conductance = 1.0 / (RS + SLOPE / (IS * exponential));
  endtask

  // depletion charge, continued linearly in capacitance above FC * VJ as SPICE does
  function automatic real charge(input real v);
    real limit;
    limit = FC * VJ;
    if (v < limit)
      return C0 * v + CJ * VJ * (1.0 - (1.0 - v / VJ) ** (1.0 - M)) / (1.0 - M);
    return C0 * v + CJ * VJ * (1.0 - (1.0 - FC) ** (1.0 - M)) / (1.0 - M)
         + CJ * (1.0 - FC) ** (-1.0 - M)
           * ((1.0 - FC * (1.0 + M)) * (v - limit) + M / (2.0 * VJ) * (v * v - limit * limit));
  endfunction

  function automatic real capacitance(input real v);
    if (v < FC * VJ) return C0 + CJ * (1.0 - v / VJ) ** (-M);
    return C0 + CJ * (1.0 - FC) ** (-1.0 - M) * (1.0 - FC * (1.0 + M) + M * v / VJ);
  endfunction

  task automatic evaluate(input real dt);
    real v, current, conductance;
    v = across(ANODE, CATHODE);
    conduction(v, current, conductance);
    current += (charge(v) - charge(across_previous(ANODE, CATHODE))) / dt;
    conductance += capacitance(v) / dt;
    stamp(ANODE, CATHODE, current, conductance);
  endtask

endmodule
