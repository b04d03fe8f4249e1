// Node map and Newton system of the macro model
`timescale 1ns / 1ps

package nodal;

  // node map
  // Each pad cell's nodes sit together, so the matrix is banded (BAND) apart from the three
  // shared lines at the end, which every cell's switches reach.
  localparam integer GROUND      = -1;
  localparam integer VDD_PIN     = 0;
  localparam integer VSS_PIN     = 1;
  localparam integer CELL_NODES  = 6;
  localparam integer AOUT        = 2 + 4 * CELL_NODES;
  localparam integer FORCE       = AOUT + 1;
  localparam integer SENSE       = AOUT + 2;
  localparam integer NODES       = AOUT + 3;
  localparam integer SHARED      = AOUT;
  localparam integer BAND        = CELL_NODES;

  function automatic integer cell_vdd(input integer index);  return 2 + index * CELL_NODES;     endfunction
  function automatic integer cell_vss(input integer index);  return 2 + index * CELL_NODES + 1; endfunction
  function automatic integer cell_pad(input integer index);  return 2 + index * CELL_NODES + 2; endfunction
  function automatic integer cell_int(input integer index);  return 2 + index * CELL_NODES + 3; endfunction
  function automatic integer cell_tap(input integer index);  return 2 + index * CELL_NODES + 4; endfunction
  function automatic integer cell_ftap(input integer index); return 2 + index * CELL_NODES + 5; endfunction

  // every node's leak to ground, as the transistor benches' rshunt
  localparam real GMIN = 1e-12;

  real voltage  [0:NODES-1];
  real previous [0:NODES-1];
  real earlier  [0:NODES-1];
  real previous_step = 0.0;
  real jacobian [0:NODES*NODES-1];
  real residual [0:NODES-1];

  // Norton drives from outside the macro (tester, supplies, grounded pin), fixed over a step
  real drive_conductance [0:NODES-1];
  real drive_current     [0:NODES-1];

  // set while any branch joins a cell to the shared lines, so that elimination can skip them
  bit shared_joined = 1'b0;

  function automatic real across(input integer a, input integer b);
    real va, vb;
    va = (a == GROUND) ? 0.0 : voltage[a];
    vb = (b == GROUND) ? 0.0 : voltage[b];
    return va - vb;
  endfunction

  function automatic real across_previous(input integer a, input integer b);
    real va, vb;
    va = (a == GROUND) ? 0.0 : previous[a];
    vb = (b == GROUND) ? 0.0 : previous[b];
    return va - vb;
  endfunction

  // entries that elimination can reach: the band, and the rows and columns of the shared lines
  task automatic clear_system();
    int first, last;
    shared_joined = 1'b0;
    for (int row = 0; row < NODES; row++) begin
      residual[row] = 0.0;
      if (row >= SHARED) begin
        for (int column = 0; column < NODES; column++) jacobian[row * NODES + column] = 0.0;
      end else begin
        first = (row > BAND) ? row - BAND : 0;
        last = (row + BAND < SHARED) ? row + BAND : SHARED - 1;
        for (int column = first; column <= last; column++) jacobian[row * NODES + column] = 0.0;
        for (int column = SHARED; column < NODES; column++) jacobian[row * NODES + column] = 0.0;
      end
    end
  endtask

  task automatic clear_drives();
    for (int node = 0; node < NODES; node++) begin
      drive_conductance[node] = 0.0;
      drive_current[node] = 0.0;
    end
  endtask

  // branch current from a to b at the present voltages, and its derivative
  task automatic stamp(input integer a, input integer b, input real current, input real conductance);
    if (a != GROUND) begin
      residual[a] -= current;
      jacobian[a * NODES + a] += conductance;
    end
    if (b != GROUND) begin
      residual[b] += current;
      jacobian[b * NODES + b] += conductance;
    end
    if (a != GROUND && b != GROUND) begin
      if ((a >= SHARED) != (b >= SHARED)) shared_joined = 1'b1;
      jacobian[a * NODES + b] -= conductance;
      jacobian[b * NODES + a] -= conductance;
    end
  endtask

  task automatic stamp_drives();
    for (int node = 0; node < NODES; node++) begin
      residual[node] += drive_current[node] - (drive_conductance[node] + GMIN) * voltage[node];
      jacobian[node * NODES + node] += drive_conductance[node] + GMIN;
    end
  endtask

  // Gaussian elimination in the band and the shared lines; the Jacobian of these
  // monotonic branches is symmetric and diagonally dominant, so no pivoting
  task automatic solve_system(input real step_limit, output real largest_step);
    real factor, sum, change;
    int last, pivot_row, target;
    for (int pivot = 0; pivot < NODES; pivot++) begin
      last = (pivot + BAND < SHARED) ? pivot + BAND : SHARED - 1;
      pivot_row = pivot * NODES;
      for (int row = pivot + 1; row < NODES; row++) begin
        if (row > last && row < SHARED) begin
          if (!shared_joined) break;
          row = SHARED;
        end
        target = row * NODES;
        factor = jacobian[target + pivot];
        if (factor != 0.0) begin
          factor /= jacobian[pivot_row + pivot];
          for (int column = pivot + 1; column <= last; column++)
            jacobian[target + column] -= factor * jacobian[pivot_row + column];
          if (shared_joined || pivot >= SHARED)
            for (int column = (pivot < SHARED) ? SHARED : pivot + 1; column < NODES; column++)
              jacobian[target + column] -= factor * jacobian[pivot_row + column];
          residual[row] -= factor * residual[pivot];
        end
      end
    end

    largest_step = 0.0;
    for (int row = NODES - 1; row >= 0; row--) begin
      last = (row + BAND < SHARED) ? row + BAND : SHARED - 1;
      target = row * NODES;
      sum = residual[row];
      for (int column = row + 1; column <= last; column++)
        sum -= jacobian[target + column] * residual[column];
      if (shared_joined || row >= SHARED)
        for (int column = (row < SHARED) ? SHARED : row + 1; column < NODES; column++)
          sum -= jacobian[target + column] * residual[column];
      residual[row] = sum / jacobian[target + row];
    end

    for (int node = 0; node < NODES; node++) begin
      change = residual[node];
      if (change > step_limit) change = step_limit;
      if (change < -step_limit) change = -step_limit;
      voltage[node] += change;
      if (change < 0.0) change = -change;
      if (change > largest_step) largest_step = change;
    end
  endtask

  task automatic accept_time_point(input real dt);
    for (int node = 0; node < NODES; node++) begin
      earlier[node] = previous[node];
      previous[node] = voltage[node];
    end
    previous_step = dt;
  endtask

  // Newton's start: the last two time points extrapolated, so that a smooth stretch of the
  // waveform converges in one or two iterations
  task automatic predict(input real dt);
    real share;
    share = (previous_step > 0.0) ? dt / previous_step : 0.0;
    for (int node = 0; node < NODES; node++)
      voltage[node] = previous[node] + share * (previous[node] - earlier[node]);
  endtask

  task automatic reset_voltages();
    for (int node = 0; node < NODES; node++) begin
      voltage[node] = 0.0;
      previous[node] = 0.0;
      earlier[node] = 0.0;
    end
  endtask

endpackage
