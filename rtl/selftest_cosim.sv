// Self-test top for d_cosim

// vlnggen reorders scalar ports, so every pin travels in one input and one
// output vector. d_cosim maps the first node of an instance vector to the
// most significant bit, so the instance lists the nodes in this order:
//
//   inputs  [ref_clk rst_n test_en div8 count_min7 .. count_min0 count_max7 .. count_max0]
//   outputs [count7 .. count0 done pass fail window]
//
// window is the counter's synchronised window, probed so that a bench can
// measure the tank over exactly the span that is counted.
module selftest_cosim (
  input  logic [19:0] digital_in,
  output logic [11:0] digital_out
);

  logic       ref_clk;
  logic       rst_n;
  logic       test_en;
  logic       div8;
  logic [7:0] count_min;
  logic [7:0] count_max;
  logic [7:0] count;
  logic       done;
  logic       pass;
  logic       fail;

  assign {ref_clk, rst_n, test_en, div8, count_min, count_max} = digital_in;
  assign digital_out = {count, done, pass, fail, logic_core.window_sync};

  selftest logic_core (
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

endmodule
