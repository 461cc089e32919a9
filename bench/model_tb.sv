// Prints the model's read timing and its write result at every PW and AS code.
`timescale 1ns / 1ps

module model_tb;

  logic CLK = 0;
  logic CE = 0;
  logic WE = 0;
  logic [3:0] A = 0;
  logic [15:0] D = 0;
  logic [15:0] Q;
  logic [2:0] PW = 0;
  logic [1:0] AS = 0;
  real VDD;

  ram16x16_model dut (.*);

  always #100 CLK = ~CLK;

  // CE changes at the CLK fall, 100 ns ahead of the rise (its setup), and the other inputs
  // 50 ns after the fall, so a write issued at the last rise has run when they change
  task automatic cycle(input logic enable, input logic write, input logic [3:0] address,
                       input logic [15:0] data);
    @(negedge CLK);
    CE = enable;
    #50;
    WE = write;
    A = address;
    D = data;
    @(posedge CLK);
  endtask

  int cases;
  bit took_one, took_zero;

  initial begin
    if (!$value$plusargs("vdd=%f", VDD)) $fatal(1, "model_tb: no +vdd=VOLTS");
    #1;
    $display("t_wl_so_ns = %.4f", dut.t_wl_so * 1e9);
    $display("t_clk_so_ns = %.4f", dut.t_clk_so * 1e9);
    if (dut.t_wl_so <= 0) $fatal(1, "model_tb: the model's SO never rises");

    // WRITE GRID
    // Word 0 takes 1s and then 0s with the other words storing 0, as in the column write
    // testbench.
    cycle(0, 0, 0, 0);
    cycle(1, 0, 0, 0);
    cases = 0;
    for (int pw = 0; pw < 8; pw++)
      for (int code = 0; code < 4; code++) begin
        for (int word = 0; word < 16; word++) dut.memory[word] = 16'h0000;
        PW = pw;
        AS = code;
        cycle(1, 1, 0, 16'hffff);
        cycle(1, 1, 0, 16'h0000);
        took_one = dut.memory[0] === 16'hffff;
        cycle(1, 0, 0, 16'h0000);
        took_zero = dut.memory[0] === 16'h0000;
        $display("grid pw %0d as %0d %s", pw, code, (took_one && took_zero) ? "pass" : "fail");
        cases++;
      end
    $display("grid_cases = %0d", cases);
    $finish;
  end

endmodule
