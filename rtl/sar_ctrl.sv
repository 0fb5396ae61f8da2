// SAR conversion control

`timescale 1ns / 1ps

module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic       smp,
    output logic       cen,
    output logic [8:0] sp,
    output logic [8:0] sn,
    output logic [9:0] dout,
    output logic       dvalid
);

  localparam logic [3:0] LastClock = 4'd13;

  logic [3:0] count;
  logic [9:0] result;
  logic [8:0] moved;
  logic       dac_reset;

  // clock count, one conversion every 14 clocks
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) count <= LastClock - 4'd1;
    else if (count == LastClock) count <= 4'd0;
    else count <= count + 4'd1;
  end

  // Strobe the result for the clock after the last decision. moved[0] is set
  // only by a conversion, so no strobe follows reset.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) dvalid <= 1'b0;
    else dvalid <= (count == LastClock - 4'd1) && moved[0];
  end

  // sampling window and decision window, both moved on the falling edge
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      smp <= 1'b0;
      cen <= 1'b0;
    end else begin
      if (count == LastClock) smp <= 1'b1;
      else if (count == 4'd2) smp <= 1'b0;
      if (count == 4'd2) cen <= 1'b1;
      else if (count == 4'd12) cen <= 1'b0;
    end
  end

  // Each result bit is written only at the fall after its own decision, so a
  // synthesised netlist gates its clock there; bit 9 is decided at the rise of 3.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) result <= '0;
    else
      for (int bit_index = 0; bit_index < 10; bit_index++)
        if (count == 4'(12 - bit_index)) result[bit_index] <= cmp;
  end

  // bit k's halves move after decision k+1; cleared once the switches have opened
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) moved <= '0;
    else if (count == LastClock) moved <= '0;
    else
      for (int bit_index = 0; bit_index < 9; bit_index++)
        if (count == 4'(11 - bit_index)) moved[bit_index] <= 1'b1;
  end

  // The DAC returns to its reset pattern at the rise of 13, half a clock before
  // the moved flags clear, so the reset is decoded from the count.
  assign dac_reset = (count == LastClock);
  assign sp = moved & result[9:1] & {9{~dac_reset}};
  assign sn = moved & ~result[9:1] & {9{~dac_reset}};
  assign dout = result;

endmodule
