// Frequency self-test counter

module selftest (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       test_en,
  input  logic       div8,
  input  logic [7:0] count_min,
  input  logic [7:0] count_max,
  output logic [7:0] count,
  output logic       done,
  output logic       pass,
  output logic       fail
);

  localparam int ClearCycles  = 3;
  localparam int ArmCycles    = 1;
  localparam int WindowCycles = 32;
  localparam int SettleCycles = 4;

  typedef enum logic [2:0] {
    Idle,
    Clear,
    Arm,
    Open,
    Settle,
    Judge,
    Finished
  } phase_t;

  logic       reset_meta;
  logic       reset_n;
  logic       enable_meta;
  logic       enable_sync;
  phase_t     phase;
  logic [4:0] timer;
  logic       counter_run;
  logic       window;
  logic       window_meta;
  logic       window_sync;
  logic [3:0] counter_low;
  logic       counter_carry;
  logic [3:0] counter_high;
  logic       counter_overflow;
  logic       in_limits;

  // Release reset synchronously to ref_clk
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_meta <= 1'b0;
      reset_n    <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_n    <= reset_meta;
    end
  end

  // Synchronise test_en
  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      enable_meta <= 1'b0;
      enable_sync <= 1'b0;
    end else begin
      enable_meta <= test_en;
      enable_sync <= enable_meta;
    end
  end

  // Judge the captured count
  always_comb begin
    in_limits = (count != 8'hff) && (count >= count_min) && (count <= count_max);
  end

  // Sequence one measurement
  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      phase       <= Idle;
      timer       <= '0;
      counter_run <= 1'b0;
      window      <= 1'b0;
      count       <= '0;
      done        <= 1'b0;
      pass        <= 1'b0;
      fail        <= 1'b0;
    end else if (!enable_sync) begin
      phase       <= Idle;
      timer       <= '0;
      counter_run <= 1'b0;
      window      <= 1'b0;
      count       <= '0;
      done        <= 1'b0;
      pass        <= 1'b0;
      fail        <= 1'b0;
    end else begin
      // Count down the timed phases, each of which reloads the timer as it leaves
      if (timer != '0) timer <= timer - 1'b1;

      case (phase)
        Idle: begin
          phase <= Clear;
          timer <= 5'(ClearCycles - 1);
        end
        Clear: begin
          if (timer == '0) begin
            phase       <= Arm;
            timer       <= 5'(ArmCycles - 1);
            counter_run <= 1'b1;
          end
        end
        Arm: begin
          if (timer == '0) begin
            phase  <= Open;
            timer  <= 5'(WindowCycles - 1);
            window <= 1'b1;
          end
        end
        Open: begin
          if (timer == '0) begin
            phase  <= Settle;
            timer  <= 5'(SettleCycles - 1);
            window <= 1'b0;
          end
        end
        // The counter has been still for several div8 cycles here, so the
        // whole word is taken across at once.
        Settle: begin
          if (timer == '0) begin
            phase <= Judge;
            count <= counter_overflow ? 8'hff : {counter_high, counter_low};
          end
        end
        Judge: begin
          phase <= Finished;
          done  <= 1'b1;
          pass  <= in_limits;
          fail  <= !in_limits;
        end
        default: begin
          phase <= Finished;
        end
      endcase
    end
  end

  // Count div8 edges inside the window
  // counter_run clears this domain without a div8 edge, so a stopped div8
  // still reads zero. Its release is asynchronous to div8, but every flop
  // here then has its reset value on D, so a recovery miss is harmless.
  // The count is split into nibbles joined by a registered carry, so the
  // 2.75 ns div8 path holds only a 4-bit incrementer. The high nibble lags
  // by one edge and overflow marks a wrap past 255. Both settle long before
  // the ref_clk domain takes the word.
  always_ff @(posedge div8 or negedge counter_run) begin
    if (!counter_run) begin
      window_meta      <= 1'b0;
      window_sync      <= 1'b0;
      counter_low      <= '0;
      counter_carry    <= 1'b0;
      counter_high     <= '0;
      counter_overflow <= 1'b0;
    end else begin
      window_meta   <= window;
      window_sync   <= window_meta;
      counter_carry <= window_sync && counter_low == 4'hf;
      if (window_sync) begin
        counter_low <= counter_low + 1'b1;
      end
      if (counter_carry) begin
        counter_high <= counter_high + 1'b1;
      end
      if (counter_carry && counter_high == 4'hf) begin
        counter_overflow <= 1'b1;
      end
    end
  end

endmodule
