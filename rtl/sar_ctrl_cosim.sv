// sar_ctrl for d_cosim

`timescale 1ns / 1ps

module sar_ctrl_cosim (
    input  logic [2:0]  inputs,
    output logic [30:0] outputs
);

  logic       smp, cen, dvalid;
  logic [8:0] sp, sn;
  logic [9:0] dout;

  sar_ctrl control (
      .clk(inputs[0]),
      .rst_n(inputs[1]),
      .cmp(inputs[2]),
      .smp, .cen, .sp, .sn, .dout, .dvalid
  );

  // output vector, lowest bit first: smp, cen, sp[8:0], sn[8:0], dout[9:0], dvalid
  assign outputs = {dvalid, dout, sn, sp, cen, smp};

endmodule
