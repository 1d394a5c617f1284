// Self-test logic reset test

`timescale 1ps / 1ps

module reset_test;

  localparam int RefHalfPs = 4000;
  localparam int PollPs    = 1000;
  localparam int ShownMax  = 10;

  typedef enum int {Unknown, Low, High, Toggling} drive_t;

  logic       ref_clk   = 1'bx;
  logic       rst_n     = 1'bx;
  logic       test_en   = 1'bx;
  logic       div8      = 1'bx;
  logic [7:0] count_min = 'x;
  logic [7:0] count_max = 'x;
  logic [7:0] count;
  logic       done;
  logic       pass;
  logic       fail;

  drive_t clock_drive  = Unknown;
  drive_t enable_drive = Unknown;
  drive_t div8_drive   = Unknown;
  drive_t limit_drive  = Unknown;

  int    seed = 20261224;
  bit    armed;
  int    unknown_outputs;
  int    phase_unknowns;
  int    results;
  string phase = "power-up";

  selftest dut (.*);

  function automatic int draw(input int low, input int high);
    return low + {$random(seed)} % (high - low + 1);
  endfunction

  function automatic logic flip(input logic level);
    return level === 1'b1 ? 1'b0 : 1'b1;
  endfunction

  // Drive ref_clk
  always begin
    case (clock_drive)
      Toggling: #RefHalfPs ref_clk = flip(ref_clk);
      Unknown: begin
        ref_clk = 1'bx;
        #RefHalfPs;
      end
      default: #RefHalfPs;
    endcase
  end

  // Drive test_en, holding each level for 1 ns to 70 ref_clk cycles
  always begin
    case (enable_drive)
      Toggling: #(draw(1000, 560_000)) test_en = flip(test_en);
      Unknown: begin
        test_en = 1'bx;
        #PollPs;
      end
      Low: begin
        test_en = 1'b0;
        #PollPs;
      end
      High: begin
        test_en = 1'b1;
        #PollPs;
      end
    endcase
  end

  // Drive div8 between 2.2 and 3.0 GHz over 8, with an occasional stop
  always begin
    case (div8_drive)
      Toggling: begin
        #(draw(1333, 1818)) div8 = flip(div8);
        if (draw(1, 200) == 1) #(draw(1, 100_000));
      end
      Unknown: begin
        div8 = 1'bx;
        #PollPs;
      end
      Low: begin
        div8 = 1'b0;
        #PollPs;
      end
      High: begin
        div8 = 1'b1;
        #PollPs;
      end
    endcase
  end

  // Drive the limits with new values every 1 to 100 ns
  always begin
    case (limit_drive)
      Toggling: begin
        count_min = 8'(draw(0, 255));
        count_max = 8'(draw(0, 255));
        #(draw(1000, 100_000));
      end
      Unknown: begin
        count_min = 'x;
        count_max = 'x;
        #PollPs;
      end
      default: #PollPs;
    endcase
  end

  // Check the outputs on every change, clock edge and poll once reset has been applied
  // Icarus 13 returns 1 from $isunknown on any concatenation, so the outputs
  // are reduced with XOR, which gives x when any bit is x or z.
  task automatic check_outputs();
    if (armed && (^{count, done, pass, fail}) === 1'bx) begin
      unknown_outputs++;
      phase_unknowns++;
      if (unknown_outputs <= ShownMax) begin
        $display("unknown at %0t ps in '%s': count %b, done %b, pass %b, fail %b",
                 $time, phase, count, done, pass, fail);
      end
    end
  endtask

  always @(count or done or pass or fail or ref_clk) check_outputs();

  always #PollPs check_outputs();

  always @(posedge done) results++;

  task automatic drive(input drive_t enable, input drive_t divided, input drive_t limits);
    enable_drive = enable;
    div8_drive   = divided;
    limit_drive  = limits;
  endtask

  // Lower test_en, then raise it and run into the window with known limits
  task automatic start_measurement();
    drive(Low, Toggling, Toggling);
    #(4 * 2 * RefHalfPs);
    drive(High, Toggling, Toggling);
    run_phase("test_en high, div8 and limits toggling into the window", 20);
  endtask

  // Run one phase and report its unknowns
  task automatic run_phase(input string name, input int cycles);
    phase = name;
    phase_unknowns = 0;
    $display("phase: %s, %0d ref_clk cycles", name, cycles);
    #(cycles * 2 * RefHalfPs);
    $display("       %0d unknown output samples, %0d results so far", phase_unknowns, results);
  endtask

  initial begin
    $display("reset_test: starting, seed %0d", seed);

    // Power up with every input unknown
    run_phase("power-up, every input unknown", 2);
    $display("       outputs before reset: count %b, done %b, pass %b, fail %b", count, done, pass, fail);

    // Assert reset before ref_clk runs
    rst_n = 1'b0;
    #1 armed = 1'b1;
    run_phase("rst_n low, ref_clk and every input unknown", 3);
    clock_drive = Toggling;
    run_phase("rst_n low, ref_clk running, every input unknown", 10);
    drive(Toggling, Toggling, Toggling);
    run_phase("rst_n low, every input toggling", 20);
    clock_drive = Low;
    run_phase("rst_n low, ref_clk stopped, every input toggling", 5);
    clock_drive = Toggling;
    drive(Unknown, Unknown, Unknown);
    run_phase("rst_n low, every input unknown again", 5);

    // Release reset between ref_clk edges
    #1700 rst_n = 1'b1;
    drive(Low, Unknown, Unknown);
    run_phase("released, test_en low, div8 and limits unknown", 20);
    drive(Low, Toggling, Toggling);
    run_phase("released, test_en low, div8 and limits toggling", 20);

    // Leave test_en unknown where the limits are known
    drive(Unknown, Toggling, Toggling);
    run_phase("test_en unknown, div8 and limits toggling", 60);

    // Toggle every input through many measurements
    drive(Toggling, Toggling, Toggling);
    run_phase("test_en, div8 and limits toggling", 2000);

    // Make div8 unknown inside a window
    start_measurement();
    div8_drive = Unknown;
    run_phase("test_en high, div8 unknown inside the window", 5);
    div8_drive = Toggling;
    run_phase("test_en high, div8 toggling to the result", 30);

    // Pulse rst_n shorter than a ref_clk cycle inside a window
    start_measurement();
    #900 rst_n = 1'b0;
    #3000 rst_n = 1'b1;
    drive(Toggling, Toggling, Toggling);
    run_phase("after a 3 ns rst_n pulse, every input toggling", 200);

    // Reset inside a window with every input unknown
    start_measurement();
    #2300 rst_n = 1'b0;
    drive(Unknown, Unknown, Unknown);
    run_phase("rst_n low inside a window, every input unknown", 10);
    drive(Low, Unknown, Unknown);
    #2100 rst_n = 1'b1;
    run_phase("released again, test_en low, div8 and limits unknown", 10);
    drive(Toggling, Toggling, Toggling);
    run_phase("every input toggling after the last reset", 500);

    $display("reset_test: %0d results seen, %0d unknown output samples", results, unknown_outputs);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
