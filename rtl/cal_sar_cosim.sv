// Vector ports around cal_sar for ngspice's d_cosim, which keeps one input and one output vector in order.
`timescale 1ns / 1ps

module cal_sar_cosim (
    input  logic [2:0]  inputs,   // clk, rst_n, cmp
    output logic [12:0] outputs   // code[5:0], cal_en, done, settle, sel_p, sel_n, chop, strobe
);

  cal_sar sar (
      .clk   (inputs[2]),
      .rst_n (inputs[1]),
      .cmp   (inputs[0]),
      .code  (outputs[12:7]),
      .cal_en(outputs[6]),
      .done  (outputs[5]),
      .settle(outputs[4]),
      .sel_p (outputs[3]),
      .sel_n (outputs[2]),
      .chop  (outputs[1]),
      .strobe(outputs[0])
  );

endmodule
