`timescale 1ps / 1ps

// d_cosim binds ports by vector, so the block sees one input and one output bus
module dabra_ctrl_cosim (
  input  wire [2:0] inputs,
  output wire [8:0] outputs
);

  dabra_ctrl core (
    .spike (inputs[0]),
    .clk   (inputs[1]),
    .rst_n (inputs[2]),
    .code  (outputs[7:0]),
    .valid (outputs[8])
  );

endmodule
