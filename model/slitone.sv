// Slitone real-number model
`timescale 1ns / 1fs

// Divide-by-8, a CML /2 and two TSPC /2 stages in the transistors
module divide_by_8 (
  input  logic clock,
  output logic div8
);
  logic [2:0] count = 3'd0;

  always @(posedge clock)
    count <= count + 3'd1;

  assign div8 = count[2];
endmodule

// Tank, buffer and divider of one corner.
//
// The tank is L in parallel with a capacitance that the band bits and the varactors add to:
//   C(vtune, code) = base_capacitance + band_step (2 band1 + band0)
//                    + varactor_span / 2 (1 + tanh((vtune - varactor_centre) / varactor_width))
//   f = (1 + supply_pushing (vdd - supply_reference)) / (2 pi sqrt(inductance C))
// The band law assumes binary weighting, band1 switching in twice the capacitance of band0.
//
// The model bench (slitone/model_bench.py, with its fit in slitone/tank.py) writes every
// parameter at its corner into the file named by +params=FILE, from these runs on the
// extracted core and bank:
//   inductance          the tank coil model, both halves in series, not fitted
//   base_capacitance,   the capacitance 1/(inductance (2 pi f)^2) at code 1 and the corner's
//   varactor_span,      supply, fitted over Vtune 0.2, 0.5, 0.7, 1.1, 1.3 and 1.6 V,
//   varactor_centre,    less one band step
//   varactor_width
//   band_step           code 1 against code 0 at Vtune 0.5 V
//   supply_reference,   code 0 at Vtune 0.5 V at 1.71 and 1.89 V, as a share of the frequency
//   supply_pushing      per volt about the corner's supply
//   divide_ratio        tank cycles per div8 cycle at code 1 and Vtune 0.9 V, which must be 8
//   swing               differential peak to peak in the same run
//   tank_resistance,    an .ac sweep of the tank at code 1 and Vtune 0.9 V with the pair held off
//   loaded_q
//   noise_factor,       .noise at code 1 and Vtune 0.9 V, read as the phase_noise bench reads it
//   flicker_corner
//   temperature         the corner's temperature, in kelvin
//   iref_start          not simulated, see below
//
// The start threshold iref_start is an estimate. It is the nominal 100 uA over the small-signal
// loop gain that the core sizing prints for the corner with the pair's gds and its loading. It
// takes gm in proportion to current, so the true threshold lies at or below it. Start-up time
// is not modelled, and the tank runs as soon as iref reaches the threshold.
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
  localparam real PI = 3.14159265358979;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real DIVIDE_TOLERANCE = 0.01;

  real inductance;
  real base_capacitance;
  real band_step;
  real varactor_span;
  real varactor_centre;
  real varactor_width;
  real supply_reference;
  real supply_pushing;
  real iref_start;
  real divide_ratio;
  real swing;
  real tank_resistance;
  real loaded_q;
  real noise_factor;
  real flicker_corner;
  real temperature;
  bit  loaded = 1'b0;

  // Parameter file
  string path;
  string names [$];
  real   values [$];
  bit    used [$];

  // Compare with codes, because Icarus reads the literal "\r" as "r"
  function automatic bit is_space(input byte character);
    return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
  endfunction

  // Return one whitespace-separated word of a line, or "" past the last
  function automatic string word(input string line, input int index);
    int start, count;
    count = 0;
    start = -1;
    for (int i = 0; i <= line.len(); i++)
      if (i == line.len() || is_space(line[i])) begin
        if (start >= 0) begin
          if (count == index)
            return line.substr(start, i - 1);
          count++;
          start = -1;
        end
      end else if (start < 0)
        start = i;
    return "";
  endfunction

  function automatic bit is_number(input string text);
    byte character;
    bit digit;
    digit = 1'b0;
    for (int i = 0; i < text.len(); i++) begin
      character = text[i];
      if (character >= "0" && character <= "9")
        digit = 1'b1;
      else if (!(character == "+" || character == "-" || character == "." || character == "e"
                 || character == "E"))
        return 1'b0;
    end
    return digit;
  endfunction

  function automatic real lookup(input string name);
    foreach (names[i])
      if (names[i] == name) begin
        used[i] = 1'b1;
        return values[i];
      end
    $fatal(1, "slitone_model: %s gives no %s", path, name);
    return 0.0;
  endfunction

  task automatic read_parameters;
    string line, first, number;
    int file, count;

    // Read plain name and value lines
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "slitone_model: no parameter file, so give +params=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "slitone_model: cannot open the parameter file %s", path);
    count = 0;
    while ($fgets(line, file) != 0) begin
      count++;

      // Skip comment lines
      first = word(line, 0);
      if (first.len() > 0 && first.substr(0, 0) == "#") continue;
      number = word(line, 1);
      if (word(line, 0) == "" || !is_number(number) || word(line, 2) != "")
        $fatal(1, "slitone_model: %s line %0d is not a name and a number: %s", path, count, line);
      names.push_back(word(line, 0));
      values.push_back(number.atoreal());
      used.push_back(1'b0);
    end
    $fclose(file);

    // Take each parameter by name
    inductance       = lookup("inductance");
    base_capacitance = lookup("base_capacitance");
    band_step        = lookup("band_step");
    varactor_span    = lookup("varactor_span");
    varactor_centre  = lookup("varactor_centre");
    varactor_width   = lookup("varactor_width");
    supply_reference = lookup("supply_reference");
    supply_pushing   = lookup("supply_pushing");
    iref_start       = lookup("iref_start");
    divide_ratio     = lookup("divide_ratio");
    swing            = lookup("swing");
    tank_resistance  = lookup("tank_resistance");
    loaded_q         = lookup("loaded_q");
    noise_factor     = lookup("noise_factor");
    flicker_corner   = lookup("flicker_corner");
    temperature      = lookup("temperature");

    // Refuse names the model does not know, and values it cannot use
    foreach (used[i])
      if (!used[i])
        $fatal(1, "slitone_model: %s names %s, which is no parameter or is given twice", path, names[i]);
    if (!(inductance > 0.0 && base_capacitance > 0.0 && varactor_width > 0.0 && tank_resistance > 0.0
          && loaded_q > 0.0 && swing > 0.0 && noise_factor > 0.0 && temperature > 0.0))
      $fatal(1, "slitone_model: %s holds a value that must be positive and is not", path);
    if (divide_ratio < 8.0 - DIVIDE_TOLERANCE || divide_ratio > 8.0 + DIVIDE_TOLERANCE)
      $fatal(1, "slitone_model: the transistor divider divided by %f, not by 8", divide_ratio);
    $display("slitone_model: read %0d parameters from %s", names.size(), path);
  endtask

  initial begin
    read_parameters();
    loaded = 1'b1;
  end

  // Tank
  function automatic real capacitance(input real tune, input logic high, input logic low);
    real band, varactor;
    band = band_step * (2.0 * high + low);
    varactor = varactor_span / 2.0 * (1.0 + $tanh((tune - varactor_centre) / varactor_width));
    return base_capacitance + band + varactor;
  endfunction

  function automatic real tank_frequency(input real supply, input real tune, input logic high, input logic low);
    real pushing;
    pushing = 1.0 + supply_pushing * (supply - supply_reference);
    return pushing / (2.0 * PI * $sqrt(inductance * capacitance(tune, high, low)));
  endfunction

  always @(vdd, vtune, iref, band1, band0, loaded)
    if (!loaded || iref < iref_start)
      frequency = 0.0;
    else
      frequency = tank_frequency(vdd, vtune, band1, band0);

  // Tuning sensitivity df/dVtune, in Hz/V
  function automatic real tuning_sensitivity();
    real slope;
    slope = varactor_span / (2.0 * varactor_width) / $cosh((vtune - varactor_centre) / varactor_width) ** 2;
    return -frequency / 2.0 * slope / capacitance(vtune, band1, band0);
  endfunction

  // Leeson estimate at an offset, in dBc/Hz
  function automatic real phase_noise(input real offset);
    real power, thermal, resonator, flicker;
    power = (swing / 2.0) ** 2 / (2.0 * tank_resistance);
    thermal = 2.0 * noise_factor * BOLTZMANN * temperature / power;
    resonator = 1.0 + (frequency / (2.0 * loaded_q * offset)) ** 2;
    flicker = 1.0 + flicker_corner / offset;
    return 10.0 * $log10(thermal * resonator * flicker);
  endfunction

  // Clocks
  real next_edge;

  initial begin
    clkp = 1'b0;
    clkn = 1'b1;
    wait (loaded);
    forever begin
      wait (frequency > 0.0);

      // Schedule each edge in absolute time, so that rounding to 1 fs never accumulates
      next_edge = $realtime + 0.5e9 / frequency;
      while (frequency > 0.0) begin
        #(next_edge - $realtime);
        if (frequency > 0.0) begin
          clkp = ~clkp;
          clkn = ~clkn;
          next_edge = next_edge + 0.5e9 / frequency;
        end
      end
    end
  end

  divide_by_8 divider (
    .clock(clkp),
    .div8 (div8)
  );
endmodule
