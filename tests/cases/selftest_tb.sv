// Self-test logic testbench

`timescale 1ps / 1ps

module selftest_tb;

  localparam int RefHalfPs     = 4000;
  localparam int NominalHalfPs = 1600;
  localparam int LatencyMin    = 42;
  localparam int LatencyMax    = 46;

  logic       ref_clk   = 1'b0;
  logic       rst_n     = 1'b1;
  logic       test_en   = 1'b0;
  logic       div8      = 1'b0;
  logic [7:0] count_min = 8'd78;
  logic [7:0] count_max = 8'd82;
  logic [7:0] count;
  logic       done;
  logic       pass;
  logic       fail;

  int  div8_half_ps = NominalHalfPs;
  bit  ref_running  = 1'b1;
  bit  reset_seen   = 1'b0;
  int  unknown_events;
  int  passed;
  int  failed;
  int  latency;
  int  nominal;

  selftest dut (
    .ref_clk   (ref_clk),
    .rst_n     (rst_n),
    .test_en   (test_en),
    .div8      (div8),
    .count_min (count_min),
    .count_max (count_max),
    .count     (count),
    .done      (done),
    .pass      (pass),
    .fail      (fail)
  );

  // Generate the 125 MHz reference
  always begin
    #RefHalfPs;
    if (ref_running) ref_clk = ~ref_clk;
  end

  // Generate div8, held low while its half period is zero
  initial begin
    #370;
    forever begin
      if (div8_half_ps > 0) begin
        #(div8_half_ps) div8 = ~div8;
      end else begin
        div8 = 1'b0;
        #1000;
      end
    end
  end

  // Watch for unknown outputs once reset has been applied
  // Icarus 13 returns 1 from $isunknown on any concatenation, so the outputs
  // are reduced with XOR, which gives x when any bit is x or z.
  always @(count or done or pass or fail or posedge ref_clk or negedge ref_clk) begin
    if (reset_seen && (^{count, done, pass, fail}) === 1'bx) begin
      unknown_events++;
    end
  end

  // Record one case
  task automatic check(input string name, input bit ok);
    if (ok) passed++;
    else failed++;
    $display("%-6s %s (count %0d, done %b, pass %b, fail %b, latency %0d cycles)",
             ok ? "ok" : "FAILED", name, count, done, pass, fail, latency);
    latency = 0;
  endtask

  // Run one measurement and wait for done
  task automatic measure(input int half_ps, input int minimum, input int maximum);
    div8_half_ps = half_ps;
    count_min    = 8'(minimum);
    count_max    = 8'(maximum);
    if (test_en) begin
      test_en = 1'b0;
      repeat (4) @(posedge ref_clk);
    end
    #1300 test_en = 1'b1;
    latency = 0;
    while (!done && latency < 80) begin
      @(posedge ref_clk);
      latency++;
    end
    #100;
  endtask

  `include "benches/result_checks.svh"

  initial begin
    $display("selftest_tb: starting");

    // Reset before any clock edge
    #1000 rst_n = 1'b0;
    #500 reset_seen = 1'b1;
    check("reset clears outputs without a clock", cleared());
    repeat (3) @(posedge ref_clk);
    #1000 rst_n = 1'b1;
    repeat (3) @(posedge ref_clk);
    check("outputs idle after reset", cleared());

    // Count the nominal 312.5 MHz div8
    measure(NominalHalfPs, 78, 82);
    nominal = count;
    check("nominal 80 counts pass", flags_are(1'b1) && count >= 79 && count <= 81 && timely());

    // Hold the result while test_en stays high
    repeat (20) @(posedge ref_clk);
    check("result held while test_en is high", flags_are(1'b1) && count == nominal);

    // Clear on test_en falling
    test_en = 1'b0;
    repeat (4) @(posedge ref_clk);
    #100;
    check("test_en falling clears outputs", cleared());

    // Limits are inclusive
    measure(NominalHalfPs, nominal, nominal + 4);
    check("count at count_min passes", flags_are(1'b1) && count == nominal);
    measure(NominalHalfPs, nominal - 4, nominal);
    check("count at count_max passes", flags_are(1'b1) && count == nominal);
    measure(NominalHalfPs, nominal, nominal);
    check("count_min equal to count_max passes", flags_are(1'b1) && count == nominal);
    measure(NominalHalfPs, nominal + 1, nominal + 4);
    check("count one below count_min fails", flags_are(1'b0) && count == nominal);
    measure(NominalHalfPs, nominal - 4, nominal - 1);
    check("count one above count_max fails", flags_are(1'b0) && count == nominal);

    // Frequencies outside the limits
    measure(1800, 78, 82);
    check("slow div8 (71 counts) fails", flags_are(1'b0) && count >= 70 && count <= 72);
    measure(1450, 78, 82);
    check("fast div8 (88 counts) fails", flags_are(1'b0) && count >= 87 && count <= 89);
    measure(1379, 91, 94);
    check("2.9 GHz over 8 (92.8 counts) passes", flags_are(1'b1) && count >= 92 && count <= 93);

    // Saturate at 255
    measure(450, 0, 255);
    check("counter saturates at 255 and fails", flags_are(1'b0) && count == 255);

    // Stop div8 after a pass
    measure(NominalHalfPs, 78, 82);
    check("pass before div8 stops", flags_are(1'b1) && count == nominal);
    measure(0, 78, 82);
    check("stopped div8 counts 0 and fails", flags_are(1'b0) && count == 0 && timely());
    measure(NominalHalfPs, 78, 82);
    check("div8 restarted passes again", flags_are(1'b1) && count == nominal);

    // Abort inside the window
    test_en = 1'b0;
    repeat (4) @(posedge ref_clk);
    #1300 test_en = 1'b1;
    repeat (20) @(posedge ref_clk);
    test_en = 1'b0;
    repeat (40) @(posedge ref_clk);
    check("test_en falling mid-window aborts", cleared());
    measure(NominalHalfPs, 78, 82);
    check("measurement after abort passes", flags_are(1'b1) && count == nominal);

    // Reset with ref_clk stopped
    ref_running = 1'b0;
    #2000 rst_n = 1'b0;
    #100;
    check("rst_n clears outputs with ref_clk stopped", cleared());
    ref_running = 1'b1;
    repeat (3) @(posedge ref_clk);
    #1000 rst_n = 1'b1;
    test_en = 1'b0;
    repeat (4) @(posedge ref_clk);
    measure(NominalHalfPs, 78, 82);
    check("measurement after reset passes", flags_are(1'b1) && count == nominal);

    // Unknown outputs anywhere after reset
    check("no unknown output after reset", unknown_events == 0);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
