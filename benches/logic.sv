// Self-test logic bench around the model

`timescale 1ps / 1fs

module logic_bench;

  localparam int  RefHalfPs     = 4000;
  localparam real WindowSeconds = 256e-9;
  localparam int  LatencyMin    = 42;
  localparam int  LatencyMax    = 46;
  localparam int  TimeoutCycles = 80;
  localparam int  SettlePs      = 10000;
  localparam int  TuneSteps     = 40;

  real  vdd   = 1.8;
  real  vtune = 0.9;
  real  iref  = 100e-6;
  logic band1 = 1'b0;
  logic band0 = 1'b1;
  logic clkp;
  logic clkn;
  logic model_div8;
  real  frequency;

  real  bench_hz    = 0.0;
  logic bench_clock = 1'b0;
  logic bench_div8;
  bit   use_bench   = 1'b0;

  logic       ref_clk   = 1'b0;
  logic       rst_n     = 1'b1;
  logic       test_en   = 1'b0;
  logic       div8;
  logic [7:0] count_min = 8'd78;
  logic [7:0] count_max = 8'd82;
  logic [7:0] count;
  logic       done;
  logic       pass;
  logic       fail;

  int    failures;
  int    cases;
  int    latency;
  int    nominal;
  real   start_hz;
  real   end_hz;
  string misses[$];

  slitone_model model (
    .vdd       (vdd),
    .vtune     (vtune),
    .iref      (iref),
    .band1     (band1),
    .band0     (band0),
    .clkp      (clkp),
    .clkn      (clkn),
    .div8      (model_div8),
    .frequency (frequency)
  );

  divide_by_8 bench_divider (
    .clock (bench_clock),
    .div8  (bench_div8)
  );

  assign div8 = use_bench ? bench_div8 : model_div8;

  selftest dut (.*);

  // Generate the 125 MHz reference
  always #RefHalfPs ref_clk = ~ref_clk;

  // Generate the bench clock, held while its frequency is zero
  initial begin
    forever begin
      if (bench_hz > 0.0) #(0.5e12 / bench_hz) bench_clock = ~bench_clock;
      else @(bench_hz);
    end
  end

  // Stop the whole bench if it hangs, which leaves no figure
  initial begin
    #200_000_000;
    $fatal(1, "logic_bench: still running after 200 us");
  end

  // Try the nominal band first
  function automatic logic [1:0] band_order(input int step);
    case (step)
      0: return 2'd1;
      1: return 2'd0;
      2: return 2'd2;
      default: return 2'd3;
    endcase
  endfunction

  function automatic real source_hz();
    return use_bench ? bench_hz : frequency;
  endfunction

  function automatic real expected();
    return (start_hz + end_hz) / 2.0 * WindowSeconds / 8.0;
  endfunction

  function automatic bit near_expected();
    real error;
    if ((^count) === 1'bx) return 1'b0;
    error = count - expected();
    return error <= 1.0 && error >= -1.0;
  endfunction

  `include "benches/result_checks.svh"

  // Record one case, keeping every miss
  task automatic record(input string name, input bit ok);
    string line;
    cases++;
    line = $sformatf("%s (f %.4f GHz, expected %.2f, limits %0d to %0d, ", name, end_hz / 1e9,
                     expected(), count_min, count_max);
    line = {line, $sformatf("count %0d, done %b, pass %b, fail %b, latency %0d)", count, done, pass,
                            fail, latency)};
    if (ok) begin
      $display("ok    %s", line);
    end else begin
      failures++;
      misses.push_back(name);
      $display("MISS  %s", line);
    end
    latency = 0;
  endtask

  // Wait up to 1 us for the tank to start
  task automatic wait_for_tank();
    for (int waited = 0; frequency == 0.0 && waited < 100; waited++) #SettlePs;
  endtask

  // Find a band and vtune that put the model at a frequency
  // Frequency only needs to be monotonic in vtune within a band, in either direction.
  task automatic tune(input real target_hz, output bit found);
    real low_v;
    real high_v;
    real low_hz;
    real high_hz;

    use_bench = 1'b0;
    found = 1'b0;
    wait_for_tank();
    for (int step = 0; step < 4 && !found; step++) begin
      {band1, band0} = band_order(step);
      low_v  = 0.2;
      high_v = 1.6;
      vtune  = low_v;
      #SettlePs low_hz = frequency;
      vtune  = high_v;
      #SettlePs high_hz = frequency;
      if (low_hz == 0.0 || high_hz == 0.0) continue;
      if ((low_hz - target_hz) * (high_hz - target_hz) > 0.0) continue;

      found = 1'b1;
      repeat (TuneSteps) begin
        vtune = (low_v + high_v) / 2.0;
        #SettlePs;
        if ((frequency - target_hz) * (low_hz - target_hz) > 0.0) begin
          low_v  = vtune;
          low_hz = frequency;
        end else begin
          high_v  = vtune;
          high_hz = frequency;
        end
      end
    end
    if (found) begin
      $display("tune: %.4f GHz asked, band code %0d, vtune %.6f V, model at %.6f GHz",
               target_hz / 1e9, {band1, band0}, vtune, frequency / 1e9);
    end else begin
      $display("tune: %.4f GHz asked, out of the model's range in every band", target_hz / 1e9);
    end
  endtask

  // Lower test_en if it is high, and raise it between ref_clk edges
  task automatic raise_enable();
    if (test_en) begin
      test_en = 1'b0;
      repeat (4) @(posedge ref_clk);
    end
    #1300 test_en = 1'b1;
    start_hz = source_hz();
    end_hz   = start_hz;
  endtask

  // Run one measurement and wait for done
  task automatic measure(input int minimum, input int maximum);
    count_min = 8'(minimum);
    count_max = 8'(maximum);
    raise_enable();
    wait_done();
  endtask

  task automatic wait_done();
    latency = 0;
    while (done !== 1'b1 && latency < TimeoutCycles) begin
      @(posedge ref_clk);
      latency++;
    end
    #100;
    end_hz = source_hz();
  endtask

  // Drive div8 from the bench clock through its own divide_by_8
  task automatic drive_bench(input real hz);
    test_en   = 1'b0;
    bench_hz  = hz;
    use_bench = 1'b1;
    repeat (4) @(posedge ref_clk);
  endtask

  initial begin
    bit found;

    $display("logic_bench: starting");

    // Reset with the tank running
    #1000 rst_n = 1'b0;
    #500;
    start_hz = 0.0;
    end_hz   = 0.0;
    record("reset clears the outputs", cleared());
    repeat (3) @(posedge ref_clk);
    #1000 rst_n = 1'b1;
    repeat (3) @(posedge ref_clk);

    // Count the nominal 2.5 GHz tank
    tune(2.5e9, found);
    measure(78, 82);
    nominal = count;
    record("2.5 GHz counts within one of the model and passes",
           found && flags_are(1'b1) && near_expected() && timely());

    // Put the limits at the count and one past it
    measure(nominal, nominal + 4);
    record("count equal to count_min passes", flags_are(1'b1) && count == nominal && near_expected());
    measure(nominal - 4, nominal);
    record("count equal to count_max passes", flags_are(1'b1) && count == nominal && near_expected());
    measure(nominal, nominal);
    record("count_min equal to count_max equal to count passes",
           flags_are(1'b1) && count == nominal && near_expected());
    measure(nominal + 1, nominal + 4);
    record("count one below count_min fails", flags_are(1'b0) && count == nominal && near_expected());
    measure(nominal - 4, nominal - 1);
    record("count one above count_max fails", flags_are(1'b0) && count == nominal && near_expected());

    // Count below and above the limits
    tune(2.3e9, found);
    measure(78, 82);
    record("2.3 GHz counts below count_min and fails",
           found && flags_are(1'b0) && near_expected() && count < 78 && timely());
    tune(2.7e9, found);
    measure(78, 82);
    record("2.7 GHz counts above count_max and fails",
           found && flags_are(1'b0) && near_expected() && count > 82 && timely());

    // Count a 2.9 GHz bench clock
    drive_bench(2.9e9);
    measure(91, 94);
    record("2.9 GHz bench clock counts within one of 92.8 and passes",
           flags_are(1'b1) && near_expected() && timely());

    // Saturate past 255
    drive_bench(9.0e9);
    measure(0, 255);
    record("9 GHz bench clock saturates at 255 and fails even with limits 0 to 255",
           flags_are(1'b0) && count == 8'd255 && expected() > 256.0 && timely());

    // Kill the tank
    tune(2.5e9, found);
    iref = 0.0;
    #SettlePs;
    measure(78, 82);
    record("dead tank (iref 0) reads frequency 0, counts 0 and fails",
           frequency == 0.0 && flags_are(1'b0) && count == 8'd0 && near_expected() && timely());

    // Pass, then stop div8 at either level
    iref = 100e-6;
    wait_for_tank();
    measure(78, 82);
    record("tank restarted passes", flags_are(1'b1) && near_expected());
    iref = 0.0;
    #SettlePs;
    measure(78, 82);
    record("pass followed by a dead tank counts 0 and fails",
           flags_are(1'b0) && count == 8'd0 && near_expected() && timely());

    drive_bench(2.5e9);
    measure(78, 82);
    record("2.5 GHz bench clock passes", flags_are(1'b1) && near_expected());
    @(posedge bench_div8);
    bench_hz = 0.0;
    #SettlePs;
    measure(78, 82);
    record("pass followed by div8 stopped high counts 0 and fails",
           div8 === 1'b1 && flags_are(1'b0) && count == 8'd0 && near_expected() && timely());

    // Drop test_en mid-window and raise it again
    iref = 100e-6;
    tune(2.5e9, found);
    raise_enable();
    repeat (20) @(posedge ref_clk);
    #2700 test_en = 1'b0;
    repeat (3) @(posedge ref_clk);
    #100;
    record("test_en dropped mid-window clears the outputs", cleared());
    #1300 test_en = 1'b1;
    start_hz = source_hz();
    wait_done();
    record("test_en raised again counts a whole window and passes",
           flags_are(1'b1) && near_expected() && timely());

    // Assert rst_n mid-window with test_en held high
    raise_enable();
    repeat (20) @(posedge ref_clk);
    #2300 rst_n = 1'b0;
    #10;
    record("rst_n mid-window clears the outputs at once", cleared());
    repeat (3) @(posedge ref_clk);
    #100;
    record("outputs stay clear while rst_n is held", cleared());
    #1700 rst_n = 1'b1;
    start_hz = source_hz();
    wait_done();
    record("after rst_n releases, test_en still high counts a whole window and passes",
           flags_are(1'b1) && near_expected() && latency <= LatencyMax + 2);

    // List the misses
    foreach (misses[i]) $display("miss: %s", misses[i]);
    $display("logic_bench: %0d cases, %0d missed", cases, failures);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
