// 2 kV human-body discharge of the unpowered macro model
// +zap=PAD3 +ground=VSS|VDD|PADn +vzap=-2000 +stop_ns=1000 [+wave=FILE]
`timescale 1ns / 1ps

module hbm_model;
  import nodal::*;

  // time grid: fine through the relay edge and the current peak, then coarser
  localparam real FINE_STEP   = 10e-12;
  localparam real FINE_END    = 30e-9;
  localparam real MEDIUM_STEP = 100e-12;
  localparam real MEDIUM_END  = 100e-9;
  localparam real SLOW_STEP   = 500e-12;
  localparam real SLOW_END    = 1e-6;
  localparam real COARSE_STEP = 2e-9;
  // the peak figure's window, as the transistor benches' peak_v
  localparam real WINDOW_START = 2e-9;
  localparam real WINDOW_END   = 1e-6;
  // a grounded pin: 1 MS to the model's ground, a microvolt at 1.3 A
  localparam real GROUND_CONDUCTANCE = 1e6;
  localparam integer WAVE_EVERY = 10;

  real vddl = 0.0;
  logic [3:0] sel = 4'b0000;
  logic test = 1'b0;
  logic cont = 1'b0;

  budpadguard_model dut (.vddl(vddl), .sel(sel), .test(test), .cont(cont));
  hbm_tester tester ();

  string zap_name, ground_name, wave_name;
  integer zap_node, ground_node, wave, steps;
  real vzap, stop, now, dt, pad, peak, early, current_peak, peak_time, pad_at_window_end;
  real last_trip;
  integer tripped;

  function automatic integer pin_node(input string name);
    for (int index = 0; index < 4; index++)
      if (name == $sformatf("PAD%0d", index)) return cell_pad(index);
    if (name == "VDD") return VDD_PIN;
    if (name == "VSS") return VSS_PIN;
    return GROUND;
  endfunction

  initial begin
    real stop_ns;
    if (!$value$plusargs("zap=%s", zap_name)) zap_name = "PAD3";
    if (!$value$plusargs("ground=%s", ground_name)) ground_name = "VDD";
    if (!$value$plusargs("vzap=%f", vzap)) vzap = -2000.0;
    if (!$value$plusargs("stop_ns=%f", stop_ns)) stop_ns = 1000.0;
    stop = stop_ns * 1e-9;
    zap_node = pin_node(zap_name);
    ground_node = pin_node(ground_name);
    if (zap_node == GROUND || ground_node == GROUND || zap_node == ground_node) begin
      $display("error: zap %s against %s is no discharge of this macro", zap_name, ground_name);
      $finish_and_return(1);
    end
    wave = 0;
    if ($value$plusargs("wave=%s", wave_name)) begin
      wave = $fopen(wave_name, "w");
      $fdisplay(wave, "time_s,pad_v,current_a,vdd_v,vss_v,gate3_v,timer3_v");
    end
    tester.connect(zap_node, vzap);
    now = 0.0;
    peak = 0.0;
    early = 0.0;
    current_peak = 0.0;
    peak_time = 0.0;
    pad_at_window_end = 0.0;
    last_trip = 0.0;
    tripped = 0;
    steps = 0;
  end

  // integration on the time grid, with $time following the model's time
  always begin
    #0;
    if (now >= stop * (1.0 - 1e-9)) begin
      report();
      $finish;
    end
    dt = (now < FINE_END) ? FINE_STEP : (now < MEDIUM_END) ? MEDIUM_STEP
       : (now < SLOW_END) ? SLOW_STEP : COARSE_STEP;

    clear_drives();
    drive_conductance[ground_node] = GROUND_CONDUCTANCE;
    tester.drive(now + dt, dt);
    dut.advance(dt);
    tester.commit(dt);
    now += dt;
    steps++;

    // pad voltage against the grounded pin, as the transistor benches' v(ZAP)
    pad = voltage[zap_node] - voltage[ground_node];
    if (pad < 0.0) pad = -pad;
    if (now <= WINDOW_START && pad > early) early = pad;
    if (now >= WINDOW_START && now <= WINDOW_END && pad > peak) begin
      peak = pad;
      peak_time = now;
    end
    if (now <= WINDOW_END) pad_at_window_end = pad;
    if (dut.pad0.clamp.tripped + dut.pad1.clamp.tripped + dut.pad2.clamp.tripped
        + dut.pad3.clamp.tripped > tripped) begin
      tripped = dut.pad0.clamp.tripped + dut.pad1.clamp.tripped + dut.pad2.clamp.tripped
              + dut.pad3.clamp.tripped;
      last_trip = now;
    end
    if ((tester.current < 0.0 ? -tester.current : tester.current) > current_peak)
      current_peak = tester.current < 0.0 ? -tester.current : tester.current;
    if (wave != 0 && steps % WAVE_EVERY == 0)
      $fdisplay(wave, "%.6e,%.6f,%.6e,%.6f,%.6f,%.6f,%.6f", now, voltage[zap_node],
                tester.current, voltage[VDD_PIN], voltage[VSS_PIN], dut.pad3.clamp.gate,
                dut.pad3.clamp.timer);
    #(dt * 1e9);
  end

  task automatic report();
    $display("mode = %s %s against %s", vzap < 0.0 ? "negative" : "positive", zap_name, ground_name);
    $display("peak_v = %.6f", peak);
    $display("peak_time_ns = %.4f", peak_time * 1e9);
    $display("early_v = %.6f", early);
    $display("zap_peak_a = %.6f", current_peak);
    $display("window_end_v = %.6f", pad_at_window_end);
    $display("final_v = %.6f", pad);
    $display("clamps_tripped = %0d", tripped);
    $display("last_trip_ns = %.1f", last_trip * 1e9);
    $display("steps = %0d", steps);
    $display("iterations = %0d", dut.iterations);
    $display("nonconverged_steps = %0d", dut.nonconverged);
    if (wave != 0) $fclose(wave);
    if (dut.nonconverged != 0) $finish_and_return(1);
  endtask

endmodule
