`timescale 1ps / 1ps

// d_cosim maps each node list onto one vector, first node in the most significant bit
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
