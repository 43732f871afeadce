// Data-weighted averaging of the seven feedback DAC units.
`timescale 1ns/1ps

module dwa (
  input  logic       clk,   // high in phase 1
  input  logic       rst,   // active high, asynchronous
  input  logic [6:0] q,     // comparator decisions, thermometer
  output logic [6:0] sel    // DAC unit selects
);

  localparam int UNITS = 7;

  logic [2:0] pointer;
  logic [2:0] count;
  logic [3:0] sum;

  // CODE
  // A bubble in q still counts as its number of ones.
  always_comb begin
    count = '0;
    for (int k = 0; k < UNITS; k++) count = count + 3'(q[k]);
  end

  // POINTER
  // Advances on the falling edge, which ends phase 1. q then still holds the last decision,
  // so the units of that decision are skipped and sel moves only here and when q resolves.
  assign sum = {1'b0, pointer} + {1'b0, count};

  always_ff @(negedge clk or posedge rst) begin
    if (rst) pointer <= '0;
    else     pointer <= (sum >= UNITS) ? 3'(sum - UNITS) : sum[2:0];
  end

  // ROTATED THERMOMETER
  // Unit k is selected when it lies fewer than count places after the pointer.
  always_comb begin
    for (int k = 0; k < UNITS; k++)
      sel[k] = ((k >= pointer) ? 4'(k - pointer) : 4'(k + UNITS - pointer)) < {1'b0, count};
  end

endmodule
