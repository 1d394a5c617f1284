// Slitone model at mid-tune
`timescale 1ns / 1fs

module compare;
  localparam realtime WINDOW = 1000.0;
  localparam real IREF = 100e-6;
  localparam real OFFSET = 1e6;

  real  vdd, vtune, iref, frequency;
  logic band1, band0, clkp, clkn, div8;
  int   edges;
  realtime first_edge, last_edge;

  slitone_model model (.*);

  always @(posedge div8) begin
    if (edges == 0)
      first_edge = $realtime;
    last_edge = $realtime;
    edges++;
  end

  // Count div8 over one window
  task automatic count_edges;
    edges = 0;
    #(WINDOW);
  endtask

  initial begin
    real divided;

    if (!$value$plusargs("vdd=%f", vdd) || !$value$plusargs("vtune=%f", vtune))
      $fatal(1, "compare: give +vdd=V and +vtune=V");
    iref = IREF;

    // Run each band code
    for (int code = 0; code < 4; code++) begin
      {band1, band0} = code[1:0];
      count_edges();
      if (edges < 3)
        $fatal(1, "compare: div8 rose %0d times at code %0d", edges, code);
      divided = (edges - 1) / (last_edge - first_edge) * 1e9;
      $display("compare: code %0d frequency %.9e Hz div8 %.9e Hz", code, frequency, divided);
    end

    // Read the estimates at code 1
    {band1, band0} = 2'b01;
    #1;
    $display("compare: kvco %.6e Hz/V phase noise %.4f dBc/Hz", model.tuning_sensitivity(),
             model.phase_noise(OFFSET));

    // Stop the tank
    iref = 0.0;
    #1;
    count_edges();
    $display("compare: dead frequency %.3e Hz div8 edges %0d", frequency, edges);
    $finish;
  end
endmodule
