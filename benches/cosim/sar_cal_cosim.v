// sar_cal on one input vector and one output vector, whose bit order d_cosim keeps.
module sar_cal_cosim (
  input  wire [2:0] inputs,   // clk, rst_n, above
  output wire [6:0] outputs   // code[4:0], done, cmp_clk
);

  sar_cal calibration (
    .clk(inputs[2]),
    .rst_n(inputs[1]),
    .above(inputs[0]),
    .code(outputs[6:2]),
    .done(outputs[1]),
    .cmp_clk(outputs[0])
  );

endmodule
