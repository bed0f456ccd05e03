// Divide-by-four counter that the d_cosim check loads into ngspice.
`timescale 1ns / 1ps

module cosim_divider (
    input  logic [0:0] inputs,   // clock
    output logic [1:0] outputs   // count
);

  initial outputs = 2'b00;

  always_ff @(posedge inputs[0]) outputs <= outputs + 2'd1;

endmodule
