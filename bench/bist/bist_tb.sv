`timescale 1ns / 1ps

module bist_tb;

    localparam real HALF_PERIOD = 100.0;
    localparam int  RUN_LIMIT   = 1000;  // cycles from start to done
    localparam int  MAX_FAULTS  = 4;
    localparam real Q_SETTLE    = 55.0;  // ns, slow-corner Q settling after the rise, with margin

    typedef enum logic [2:0] {
        STUCK0, STUCK1,              // victim cell stuck
        INVERT_UP, INVERT_DOWN,      // aggressor transition inverts the victim
        FORCE_UP0, FORCE_UP1,        // aggressor rise forces the victim
        FORCE_DOWN0, FORCE_DOWN1     // aggressor fall forces the victim
    } kind_t;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        start = 1'b0;
    logic        done, fail;
    logic [3:0]  fail_addr, fail_bit;
    logic        ram_ce, ram_we;
    logic [3:0]  ram_a;
    logic [15:0] ram_d, ram_q;
    real         vdd = 0.8;

    // Macro pins, 1 ns behind the controller's registers as a clock-to-output delay.
    // Q is unknown from 1 ns after each change of the model's Q until it settles.
    wire        ce_pin, we_pin;
    wire [3:0]  a_pin;
    wire [15:0] d_pin, q_pin;
    assign #1 ce_pin = ram_ce;
    assign #1 we_pin = ram_we;
    assign #1 a_pin  = ram_a;
    assign #1 d_pin  = ram_d;

    always @(q_pin) begin
        ram_q <= #1 'x;
        ram_q <= #(Q_SETTLE) q_pin;
    end

    bist controller (
        .clk(clk), .rst_n(rst_n), .start(start),
        .done(done), .fail(fail), .fail_addr(fail_addr), .fail_bit(fail_bit),
        .ram_ce(ram_ce), .ram_we(ram_we), .ram_a(ram_a), .ram_d(ram_d), .ram_q(ram_q)
    );

    // Default trim codes, held by the tester
    ram16x16_model dut (
        .CLK(clk), .CE(ce_pin), .WE(we_pin), .A(a_pin), .D(d_pin), .Q(q_pin),
        .PW(3'd4), .AS(2'd2), .VDD(vdd)
    );

    always #(HALF_PERIOD) clk = ~clk;

    // FAULT INJECTION
    kind_t      kinds [MAX_FAULTS];
    int         victim_word [MAX_FAULTS], victim_bit [MAX_FAULTS];
    int         aggressor_word [MAX_FAULTS], aggressor_bit [MAX_FAULTS];
    logic       aggressor_last [MAX_FAULTS];
    int         fault_count = 0;
    bit         faults_on = 1'b0;

    task automatic set_victim(input int index, input logic value);
        if (dut.memory[victim_word[index]][victim_bit[index]] !== value)
            dut.memory[victim_word[index]][victim_bit[index]] = value;
    endtask

    task automatic apply_faults();
        logic now, rising, falling;
        for (int i = 0; i < fault_count; i++) begin
            case (kinds[i])
                STUCK0: set_victim(i, 1'b0);
                STUCK1: set_victim(i, 1'b1);
                default: begin
                    now = dut.memory[aggressor_word[i]][aggressor_bit[i]];
                    rising  = aggressor_last[i] === 1'b0 && now === 1'b1;
                    falling = aggressor_last[i] === 1'b1 && now === 1'b0;
                    aggressor_last[i] = now;
                    case (kinds[i])
                        INVERT_UP:   if (rising)  set_victim(i, ~dut.memory[victim_word[i]][victim_bit[i]]);
                        INVERT_DOWN: if (falling) set_victim(i, ~dut.memory[victim_word[i]][victim_bit[i]]);
                        FORCE_UP0:   if (rising)  set_victim(i, 1'b0);
                        FORCE_UP1:   if (rising)  set_victim(i, 1'b1);
                        FORCE_DOWN0: if (falling) set_victim(i, 1'b0);
                        FORCE_DOWN1: if (falling) set_victim(i, 1'b1);
                        default: ;
                    endcase
                end
            endcase
        end
    endtask

    for (genvar word = 0; word < 16; word++) begin : watch
        always @(dut.memory[word]) if (faults_on) apply_faults();
    end

    task automatic add_fault(input kind_t kind, input int word, input int bit_index,
                             input int from_word = 0, input int from_bit = 0);
        if (fault_count == MAX_FAULTS) $fatal(1, "more than %0d faults in one case", MAX_FAULTS);
        kinds[fault_count]          = kind;
        victim_word[fault_count]    = word;
        victim_bit[fault_count]     = bit_index;
        aggressor_word[fault_count] = from_word;
        aggressor_bit[fault_count]  = from_bit;
        fault_count++;
    endtask

    // PIN MONITORS
    int  protocol_errors = 0;
    int  unknown_reads = 0;
    logic ce_last = 1'b0, ce_before = 1'b0, we_last = 1'b0;
    bit  read_ended = 1'b0;

    // CE must stay low in reset, and the access state is taken from the pins as the macro sees them.
    always @(posedge clk) begin
        if (!rst_n && ce_pin !== 1'b0) protocol_errors++;
        if (done === 1'b1 && ce_pin !== 1'b0) protocol_errors++;
        read_ended = ce_before && ce_last && !we_last;
        ce_before  = ce_last;
        ce_last    = ce_pin;
        we_last    = we_pin;
    end

    // Q must be known at the fall after a rise that ends a read
    always @(negedge clk)
        if (read_ended && $isunknown(ram_q)) unknown_reads++;

    // CASES
    int cases = 0;
    int failures = 0;
    int seed = 20240611;
    int run_cycles = 0;                  // start to done, first clean run

    task automatic wait_done(output bit finished, output int cycles);
        finished = 1'b0;
        for (cycles = 0; cycles < RUN_LIMIT; cycles++) begin
            @(posedge clk);
            #2;
            if (done === 1'b1) begin
                finished = 1'b1;
                break;
            end
        end
    endtask

    task automatic check_result(input string name, input bit finished, input logic expect_fail,
                                input int expect_addr, input int expect_bit);
        bit good;
        good = finished && fail === expect_fail &&
               (!expect_fail || (fail_addr === 4'(expect_addr) && fail_bit === 4'(expect_bit)));
        if (!expect_fail && fail === 1'b0 && (fail_addr !== 4'd0 || fail_bit !== 4'd0)) good = 1'b0;
        $write("case %0d %s: done %b fail %b address %0d bit %0d, expected fail %b address %0d bit %0d, ",
               cases, name, done, fail, fail_addr, fail_bit, expect_fail, expect_addr, expect_bit);
        if (good) begin
            $display("ok");
        end else begin
            $display("WRONG");
            failures++;
        end
    endtask

    // Each run starts from reset with random data in the array, so a lost first write shows.
    task automatic run_case(input string name, input logic expect_fail, input int expect_addr = 0,
                            input int expect_bit = 0, input bit hold_start = 1'b0);
        bit finished;
        int cycles;
        int errors_before;
        cases++;
        errors_before = protocol_errors + unknown_reads;
        start = 1'b0;
        rst_n = 1'b0;
        faults_on = 1'b0;
        repeat (2) @(negedge clk);
        for (int word = 0; word < 16; word++) dut.memory[word] = 16'($random(seed));
        for (int i = 0; i < fault_count; i++)
            aggressor_last[i] = dut.memory[aggressor_word[i]][aggressor_bit[i]];
        faults_on = 1'b1;
        apply_faults();
        @(negedge clk) rst_n = 1'b1;
        repeat (3) @(negedge clk);
        start = 1'b1;
        if (!hold_start) begin
            @(negedge clk);
            start = 1'b0;
        end
        wait_done(finished, cycles);
        if (run_cycles == 0) run_cycles = cycles + 1;
        check_result(name, finished, expect_fail, expect_addr, expect_bit);

        // A held start must not begin another run
        if (hold_start) begin
            repeat (20) @(posedge clk);
            #2;
            if (done !== 1'b1) begin
                $display("case %0d %s: held start began another run", cases, name);
                failures++;
            end
            start = 1'b0;
        end
        if (protocol_errors + unknown_reads != errors_before) begin
            $display("case %0d %s: %0d pin errors", cases, name,
                     protocol_errors + unknown_reads - errors_before);
            failures++;
        end
        faults_on = 1'b0;
        fault_count = 0;
    endtask

    // A second run from done, without reset, must clear the results of the first
    task automatic rerun_case(input string name);
        bit finished;
        int cycles;
        cases++;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        finished = 1'b0;
        for (cycles = 0; cycles < 10; cycles++) begin
            @(posedge clk);
            #2;
            if (done === 1'b0) finished = 1'b1;
        end
        if (!finished) begin
            $display("case %0d %s: done did not clear", cases, name);
            failures++;
        end
        wait_done(finished, cycles);
        check_result(name, finished, 1'b0, 0, 0);
    endtask

    initial begin
        real supply;
        // Reset falls from unknown, so the controller's asynchronous reset sees an edge
        #5 rst_n = 1'b0;
        if ($value$plusargs("vdd=%f", supply)) vdd = supply;

        // Clean macro
        run_case("clean", 1'b0);
        rerun_case("clean_rerun");
        vdd = 0.75;
        run_case("clean_held_start_0v75", 1'b0, 0, 0, 1'b1);
        vdd = 0.85;
        run_case("clean_0v85", 1'b0);
        if ($value$plusargs("vdd=%f", supply)) vdd = supply;
        else vdd = 0.8;

        // Stuck-at cells, found at their own address
        add_fault(STUCK0, 0, 0);
        run_case("stuck0_w0_b0", 1'b1, 0, 0);
        add_fault(STUCK1, 15, 15);
        run_case("stuck1_w15_b15", 1'b1, 15, 15);
        add_fault(STUCK0, 7, 9);
        run_case("stuck0_w7_b9", 1'b1, 7, 9);
        add_fault(STUCK1, 10, 3);
        run_case("stuck1_w10_b3", 1'b1, 10, 3, 1'b1);

        // Two cells in one word: the lower bit is reported, in either order of injection
        add_fault(STUCK0, 6, 11);
        add_fault(STUCK0, 6, 4);
        run_case("stuck0_w6_b11_b4", 1'b1, 6, 4);
        add_fault(STUCK0, 6, 4);
        add_fault(STUCK0, 6, 11);
        run_case("stuck0_w6_b4_b11", 1'b1, 6, 4);

        // Two words: a stuck 1 is read in M1, ahead of a stuck 0 at a lower address in M2
        add_fault(STUCK1, 9, 2);
        add_fault(STUCK0, 2, 13);
        run_case("stuck1_w9_stuck0_w2", 1'b1, 9, 2);
        add_fault(STUCK0, 2, 13);
        add_fault(STUCK1, 9, 2);
        run_case("stuck0_w2_stuck1_w9", 1'b1, 9, 2);
        add_fault(STUCK0, 12, 1);
        add_fault(STUCK0, 5, 8);
        run_case("stuck0_w12_w5", 1'b1, 5, 8);

        // Coupling across words, found at the victim, in the element named
        add_fault(INVERT_UP, 11, 12, 3, 5);        // M1
        run_case("invert_up_a3_v11", 1'b1, 11, 12);
        add_fault(INVERT_UP, 3, 5, 11, 12);        // M2
        run_case("invert_up_a11_v3", 1'b1, 3, 5);
        add_fault(INVERT_DOWN, 0, 10, 8, 1);       // M3, or M1 when the random data held a 1
        run_case("invert_down_a8_v0", 1'b1, 0, 10);
        add_fault(FORCE_UP0, 5, 1, 2, 14);         // M4
        run_case("force_up0_a2_v5", 1'b1, 5, 1);
        add_fault(FORCE_UP1, 4, 7, 13, 0);         // M3
        run_case("force_up1_a13_v4", 1'b1, 4, 7);
        add_fault(FORCE_DOWN0, 14, 6, 1, 15);      // M2
        run_case("force_down0_a1_v14", 1'b1, 14, 6);
        add_fault(FORCE_DOWN1, 15, 3, 4, 9);       // M5 only, at the last address
        run_case("force_down1_a4_v15", 1'b1, 15, 3);
        add_fault(FORCE_DOWN1, 0, 15, 12, 0);      // M3, or M1 when the random data held a 1
        run_case("force_down1_a12_v0", 1'b1, 0, 15);

        // Coupling ahead of a stuck cell at a higher address, both in M1
        add_fault(STUCK1, 15, 0);
        add_fault(INVERT_UP, 11, 12, 3, 5);
        run_case("stuck1_w15_invert_up_v11", 1'b1, 11, 12);

        $display("unknown_reads = %0d", unknown_reads);
        $display("protocol_errors = %0d", protocol_errors);
        $display("run_cycles = %0d", run_cycles);
        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

    // A hung run cannot pass
    initial begin
        #(HALF_PERIOD * 2 * RUN_LIMIT * 40);
        $fatal(1, "bench did not finish");
    end

endmodule
