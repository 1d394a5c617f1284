// Slitone model sweep
`timescale 1ns / 1fs

module sweep;
  localparam real IREF = 100e-6;
  localparam real TUNE_LOW = 0.2;
  localparam real TUNE_STEP = 0.05;
  localparam int TUNE_POINTS = 29;
  localparam real MID_TUNE = 0.9;
  localparam int OFFSET_POINTS = 41;

  real  vdd, vtune, iref, frequency;
  logic band1, band0, clkp, clkn, div8;

  slitone_model model (.*);

  initial begin
    real offset;

    if (!$value$plusargs("vdd=%f", vdd))
      $fatal(1, "sweep: give +vdd=V");
    iref = IREF;

    // Sweep every band code over the tuning range
    for (int code = 0; code < 4; code++) begin
      {band1, band0} = code[1:0];
      for (int point = 0; point < TUNE_POINTS; point++) begin
        vtune = TUNE_LOW + point * TUNE_STEP;
        #1;
        $display("sweep: code %0d vtune %.3f frequency %.9e", code, vtune, frequency);
      end
    end

    // Sweep the offset at code 1 and mid-tune, ten points a decade from 10 kHz
    {band1, band0} = 2'b01;
    vtune = MID_TUNE;
    #1;
    for (int point = 0; point < OFFSET_POINTS; point++) begin
      offset = 10.0 ** (4.0 + point / 10.0);
      $display("sweep: offset %.6e phase_noise %.4f", offset, model.phase_noise(offset));
    end
    $finish;
  end
endmodule
