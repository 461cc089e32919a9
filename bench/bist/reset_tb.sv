`timescale 1ns / 1ps

module reset_tb;

    localparam int OUTPUT_BITS = 32;

    logic        clk, rst_n, start;
    logic [15:0] ram_q;
    logic        done, fail;
    logic [3:0]  fail_addr, fail_bit;
    logic        ram_ce, ram_we;
    logic [3:0]  ram_a;
    logic [15:0] ram_d;

    bist controller (
        .clk(clk), .rst_n(rst_n), .start(start),
        .done(done), .fail(fail), .fail_addr(fail_addr), .fail_bit(fail_bit),
        .ram_ce(ram_ce), .ram_we(ram_we), .ram_a(ram_a), .ram_d(ram_d), .ram_q(ram_q)
    );

    wire [OUTPUT_BITS-1:0] outputs = {done, fail, fail_addr, fail_bit, ram_ce, ram_we, ram_a, ram_d};

    // Each output bit counts once, however often it is seen unknown
    logic [OUTPUT_BITS-1:0] unknown = '0;
    int checks = 0;

    task automatic check(input string when);
        logic [OUTPUT_BITS-1:0] now;
        for (int i = 0; i < OUTPUT_BITS; i++) now[i] = (outputs[i] === 1'bx || outputs[i] === 1'bz);
        if (now != '0) $display("unknown outputs %b %s", now, when);
        unknown |= now;
        checks++;
    endtask

    task automatic clock_cycles(input int count, input string when);
        repeat (count) begin
            #100 clk = 1'b1;
            #5 check(when);
            #95 clk = 1'b0;
            #5 check(when);
        end
    endtask

    initial begin
        // Reset from power-up, with the clock and every other input unknown
        clk   = 1'bx;
        start = 1'bx;
        ram_q = 'x;
        rst_n = 1'bx;
        #10 rst_n = 1'b0;
        #10 check("in reset, clock unknown");
        clk = 1'b0;
        clock_cycles(3, "in reset");

        // Leave reset with start and Q unknown
        #50 rst_n = 1'b1;
        #5 check("after reset");
        clock_cycles(20, "after reset");

        // Reset in the middle of a run, then unknown inputs again
        start = 1'b0;
        ram_q = 16'h0000;
        clock_cycles(3, "start low");
        start = 1'b1;
        clock_cycles(40, "running");
        if (ram_ce !== 1'b1) $fatal(1, "the run did not start, so reset in a run is not tested");
        #50 rst_n = 1'b0;
        start = 1'bx;
        ram_q = 'x;
        #5 check("reset in a run");
        clock_cycles(3, "reset in a run");
        #50 rst_n = 1'b1;
        clock_cycles(20, "after reset in a run");

        $display("checks = %0d", checks);
        $display("output_bits = %0d", OUTPUT_BITS);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
