// Gate-level reset test of opal_ctrl: every output known after EN low, and after
`timescale 1ns/1ps

module opal_ctrl_reset_tb;

  logic clk = 1'b0;
  logic en = 1'bx;
  logic pre_ok = 1'b0;
  logic pg = 1'b0;
  logic led_on = 1'b0;
  wire bias_en, pump_en, pre, clkp, soft_start, led_en, ready;
  int unknown = 0;

  opal_ctrl dut (.*);

  always #250 clk = ~clk;

  task automatic sample();
    logic [6:0] outputs;
    outputs = {bias_en, pump_en, pre, clkp, soft_start, led_en, ready};
    foreach (outputs[bit_index])
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown++;
  endtask

  initial begin
    // power-up: registers unknown, EN unknown, then EN held low
    repeat (2) @(posedge clk);
    #100 en = 1'b0;
    repeat (2) @(posedge clk);
    #200 sample();

    // run through start-up with the comparators rising
    en = 1'b1;
    repeat (40) @(negedge clk) sample();
    pre_ok = 1'b1;
    repeat (40) @(negedge clk) sample();
    pg = 1'b1;
    repeat (120) @(negedge clk) sample();
    led_on = 1'b1;
    repeat (10) @(negedge clk) sample();

    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
