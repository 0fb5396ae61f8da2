// sar_ctrl: one input change a clock edge at the DAC gates

`timescale 1ns / 1ps

module sar_ctrl_edges_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp = 1'b0;
  logic       smp, cen, dvalid;
  logic [8:0] sp, sn;
  logic [9:0] dout;
  logic [9:0] decided;
  int         failures = 0;
  int         results = 0;
  int         seed = 7;

  sar_ctrl control (.*);

  always #17.857 clk = ~clk;

  // draw a new decision shortly after each rise
  always @(posedge clk) #2 cmp = $random(seed);

  // gate inputs just before and just after every edge
  logic [8:0] p_before, n_before;
  logic       reset_before;
  always @(clk) begin
    p_before = control.p_higher;
    n_before = control.n_higher;
    reset_before = control.dac_reset;
    #0.5;
    for (int bit_index = 0; bit_index < 9; bit_index++) begin
      if ((control.p_higher[bit_index] != p_before[bit_index]) && (control.dac_reset != reset_before)) begin
        $display("FAIL: sp%0d has both inputs changing at %0t", bit_index, $time);
        failures++;
      end
      if ((control.n_higher[bit_index] != n_before[bit_index]) && (control.dac_reset != reset_before)) begin
        $display("FAIL: sn%0d has both inputs changing at %0t", bit_index, $time);
        failures++;
      end
    end
    if ((sp & sn) != 0) begin
      $display("FAIL: sp and sn both high at %0t", $time);
      failures++;
    end
    if (smp && (sp | sn) != 0) begin
      $display("FAIL: the DAC moves while the switches track at %0t", $time);
      failures++;
    end
  end

  // the decisions of each conversion, MSB first
  always @(negedge clk) if (cen || control.count == 4'd12) decided = {decided[8:0], cmp};

  // dout must hold the conversion's decisions from dvalid's rise through the next rise
  always @(posedge dvalid) begin
    #1;
    if (dout != decided) begin
      $display("FAIL: dout %b, decisions %b at %0t", dout, decided, $time);
      failures++;
    end
    @(posedge clk) #0.1;
    if (dout != decided) begin
      $display("FAIL: dout changed before the next rise at %0t", $time);
      failures++;
    end
    results++;
  end

  // power-on reset: a falling edge reaches the flops
  initial begin
    #1 rst_n = 1'b1;
    #1 rst_n = 1'b0;
    #3 rst_n = 1'b1;
    repeat (14 * 40) @(posedge clk);
    $display("results = %0d", results);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
