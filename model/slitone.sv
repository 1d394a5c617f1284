// Slitone stand-in model

`timescale 1ps / 1fs

// This is a straight-line stand-in with the real model's ports and parameter file, so
// the logic benches run before the fitted model is in place.
module slitone_model (
  input  real  vdd,
  input  real  vtune,
  input  real  iref,
  input  logic band1,
  input  logic band0,
  output logic clkp,
  output logic clkn,
  output logic div8,
  output real  frequency
);

  real center_hz;
  real tuning_hz_per_v;
  real band_step_hz;
  real pushing_hz_per_v;
  real start_current;
  bit  loaded = 1'b0;

  // Read the parameters named by +params
  initial begin
    string path;
    string line;
    string name;
    real   value;
    int    file;
    int    found;

    if (!$value$plusargs("params=%s", path)) begin
      $fatal(1, "slitone_model: no +params=FILE given");
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $fatal(1, "slitone_model: cannot open %s", path);
    end

    found = 0;
    while ($fgets(line, file) > 0) begin
      if ($sscanf(line, "%s %f", name, value) != 2 || name.substr(0, 0) == "#") continue;
      if (name == "center_hz") center_hz = value;
      else if (name == "tuning_hz_per_v") tuning_hz_per_v = value;
      else if (name == "band_step_hz") band_step_hz = value;
      else if (name == "pushing_hz_per_v") pushing_hz_per_v = value;
      else if (name == "start_current") start_current = value;
      else $fatal(1, "slitone_model: unknown parameter %s in %s", name, path);
      found++;
    end
    $fclose(file);
    if (found != 5) begin
      $fatal(1, "slitone_model: %s holds %0d of the 5 parameters", path, found);
    end
    $display("slitone_model: read %0d parameters from %s", found, path);
    loaded = 1'b1;
  end

  // Set the tank frequency, code 1 at 0.9 V and 1.8 V being the centre
  always @* begin
    if (!loaded || iref < start_current || (^{band1, band0}) === 1'bx) begin
      frequency = 0.0;
    end else begin
      frequency = center_hz
                + tuning_hz_per_v * (vtune - 0.9)
                - band_step_hz * (int'({band1, band0}) - 1)
                + pushing_hz_per_v * (vdd - 1.8);
    end
  end

  // Toggle the tank clock, holding it while the tank is dead
  initial begin
    clkp = 1'b0;
    forever begin
      if (frequency > 0.0) #(0.5e12 / frequency) clkp = ~clkp;
      else @(frequency);
    end
  end

  assign clkn = ~clkp;

  divide_by_8 divider (
    .clock (clkp),
    .div8  (div8)
  );

endmodule

module divide_by_8 (
  input  logic clock,
  output logic div8
);

  logic [2:0] state = 3'd0;

  always_ff @(posedge clock) state <= state + 1'b1;

  assign div8 = state[2];

endmodule
