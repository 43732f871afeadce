// DWA with one input and one output vector, for d_cosim in the channel bench.
`timescale 1ns/1ps

module dwa_cosim (
  input  wire [8:0] inputs,  // {rst, clk, q[6:0]}
  output wire [6:0] sel
);

  dwa logic_core (
    .clk (inputs[7]),
    .rst (inputs[8]),
    .q   (inputs[6:0]),
    .sel (sel)
  );

endmodule
