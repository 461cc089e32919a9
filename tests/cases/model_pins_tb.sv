// Test input for tests/test_model_sv.py: pin rules of the model, one check per line.
`timescale 1ns / 1ps

module model_pins_tb;

  logic CLK = 0;
  logic CE = 0;
  logic WE = 0;
  logic [3:0] A = 0;
  logic [15:0] D = 0;
  logic [15:0] Q;
  logic [2:0] PW = 3'd1;
  logic [1:0] AS = 2'd1;
  real VDD = 0.75;

  // a second macro whose CE is high at its first rise
  logic CE_LATE = 1;
  logic [15:0] Q_LATE;

  ram16x16_model dut (.*);
  ram16x16_model late (.CLK(CLK), .CE(CE_LATE), .WE(1'b0), .A(4'd0), .D(16'h0000), .Q(Q_LATE),
                       .PW(PW), .AS(AS), .VDD(VDD));

  always #100 CLK = ~CLK;  // rises at 100, 300, 500 ns ...

  int errors = 0;

  task automatic check(input string name, input bit good);
    $display("check %s %s", name, good ? "pass" : "fail");
    if (!good) errors++;
  endtask

  // CE changes at the CLK fall (100 ns of setup) and the other inputs 50 ns after it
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

  // Q is checked 90 ns after the rise that ends a read
  task automatic settle();
    #90;
  endtask

  // CE high at the first rise leaves the write state unknown, so the contents are lost
  initial begin
    #50;
    late.memory[0] = 16'h0000;
    #100;
    check("ce_high_at_first_rise", late.memory[0] === 16'hxxxx);
  end

  initial begin
    if ($test$plusargs("late_so")) begin
      // a read whose SO comes after the output latch has closed
      cycle(0, 0, 0, 0);
      cycle(1, 0, 0, 0);
      dut.memory[5] = 16'h00ff;
      cycle(1, 0, 5, 0);
      cycle(1, 0, 0, 0);
      settle();
      check("late_so_keeps_ones", Q[7:0] === 8'hff);
      check("late_so_loses_zeros", Q[15:8] === 8'hxx);
    end else if ($test$plusargs("short_pulse")) begin
      // write thresholds above every code's pulse
      cycle(0, 0, 0, 0);
      cycle(1, 0, 0, 0);
      dut.memory[3] = 16'hff00;
      cycle(1, 1, 3, 16'h0ff0);
      cycle(1, 0, 0, 0);
      check("short_pulse_leaves_word", dut.memory[3] === 16'hff00);
    end else begin
      // POWER-UP AND WAKE
      cycle(0, 0, 0, 0);
      check("contents_unknown_at_power_up", $isunknown(dut.memory[1]));
      cycle(1, 1, 1, 16'h1234);
      check("wake_rise_writes_nothing", dut.memory[1] === 16'hxxxx || $isunknown(dut.memory[1]));

      // WRITE AND READ
      cycle(1, 1, 1, 16'h1234);
      cycle(1, 1, 2, 16'hbeef);
      check("write_takes_word", dut.memory[1] === 16'h1234);
      cycle(1, 0, 1, 0);
      cycle(1, 0, 2, 0);
      settle();
      check("read_ends_one_cycle_later", Q === 16'h1234);
      cycle(1, 1, 3, 16'h5a5a);
      settle();
      check("second_read", Q === 16'hbeef);

      // Q HOLDS THROUGH WRITES AND STANDBY
      cycle(0, 0, 0, 0);
      settle();
      check("q_holds_after_write", Q === 16'hbeef);
      cycle(0, 0, 0, 0);
      check("contents_hold_in_standby", dut.memory[3] === 16'h5a5a);
      cycle(1, 0, 0, 0);
      cycle(1, 0, 3, 0);
      settle();
      check("q_holds_through_wake", Q === 16'hbeef);

      // ZERO HOLD: inputs that change exactly at the rise are taken with their old value
      @(negedge CLK);
      #50;
      WE = 0;
      A = 1;
      @(posedge CLK);
      A = 2;
      cycle(1, 0, 2, 0);
      settle();
      check("zero_hold_takes_old_value", Q === 16'h1234);

      // SETUP: an address that changes 10 ns before the rise makes Q unknown
      @(negedge CLK);
      #90;
      A = 3;
      @(posedge CLK);
      cycle(1, 0, 0, 0);
      settle();
      check("setup_violation_unknown_q", Q === 16'hxxxx);

      // a write whose data change 10 ns before the rise makes its word unknown
      @(negedge CLK);
      #50;
      WE = 1;
      A = 4;
      D = 16'h0000;
      #40;
      D = 16'hffff;
      @(posedge CLK);
      cycle(1, 0, 0, 0);
      check("setup_violation_unknown_word", dut.memory[4] === 16'hxxxx);

      // CE SETUP: CE raised 60 ns before the rise that wakes the macro leaves the next access
      // unknown, and raised 100 ns before it wakes the macro
      cycle(0, 0, 0, 0);
      @(negedge CLK);
      #40;
      CE = 1;
      @(posedge CLK);
      cycle(1, 0, 2, 0);
      cycle(1, 0, 2, 0);
      settle();
      check("ce_setup_violation_unknown_q", Q === 16'hxxxx);
      cycle(0, 0, 0, 0);
      cycle(1, 0, 0, 0);
      cycle(1, 0, 2, 0);
      cycle(1, 0, 2, 0);
      settle();
      check("ce_setup_100ns_wakes", Q === 16'hbeef);

      // a read that ends at a rise where CE misses its setup keeps its data
      cycle(1, 0, 1, 0);
      @(negedge CLK);
      #40;
      CE = 0;
      @(posedge CLK);
      settle();
      check("read_kept_at_unknown_access", Q === 16'h1234);

      // the predicted read timing is positive and ordered
      check("timing_ordered", dut.t_wl_so > 0 && dut.t_clk_so > dut.t_wl_so);
    end
    $display("errors = %0d", errors);
    $finish;
  end

endmodule
