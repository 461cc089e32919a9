// March C- self-test controller for the ram16x16 macro.
module bist (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    output logic        done,
    output logic        fail,
    output logic [3:0]  fail_addr,
    output logic [3:0]  fail_bit,
    output logic        ram_ce,
    output logic        ram_we,
    output logic [3:0]  ram_a,
    output logic [15:0] ram_d,
    input  logic [15:0] ram_q
);

    typedef enum logic [1:0] {IDLE, RUN, TAIL, DRAIN} phase_t;

    typedef struct packed {
        logic       valid;
        logic       polarity;
        logic       checkered;
        logic [3:0] address;
    } read_t;

    phase_t     phase;
    logic       checkered;      // second pass, checkerboard background
    logic [2:0] element;        // M0 to M5
    logic       second;         // write of a read-write element
    logic [3:0] address;

    logic       start_meta, start_sync, start_last;
    read_t      read0, read1, read2;
    logic [15:0] q_sample;

    // START SYNCHRONIZER
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {start_meta, start_sync, start_last} <= '0;
        else        {start_meta, start_sync, start_last} <= {start, start_meta, start_sync};

    wire start_rise = start_sync & ~start_last;

    // MARCH DECODE
    // M0 up (w0), M1 up (r0,w1), M2 up (r1,w0), M3 down (r0,w1), M4 down (r1,w0), M5 up (r0)
    wire two_ops      = (element != 3'd0) && (element != 3'd5);
    wire reading      = two_ops ? ~second : (element == 3'd5);
    wire polarity     = reading ? ~element[0] : element[0];
    wire descending   = (element == 3'd3) || (element == 3'd4);
    wire next_down    = (element == 3'd2) || (element == 3'd3);
    wire last_op      = !two_ops || second;
    wire last_address = descending ? (address == 4'd0) : (address == 4'd15);
    wire last_element = (element == 3'd5);

    function automatic logic [15:0] pattern(input logic polarity_in, input logic checkered_in,
                                            input logic [3:0] address_in);
        // Checkerboard rows alternate 0x5555 and 0xAAAA, because each word is one row
        pattern = {16{polarity_in}} ^ (checkered_in ? (16'h5555 ^ {16{address_in[0]}}) : 16'h0000);
    endfunction

    function automatic logic [3:0] lowest_bit(input logic [15:0] bits);
        lowest_bit = 4'd0;
        for (int i = 15; i >= 0; i--)
            if (bits[i]) lowest_bit = 4'(i);
    endfunction

    // SEQUENCER AND MACRO PINS
    // Every macro pin comes from a register on the clk rise, so the 0 ns hold of the
    // macro is met by the clock-to-output delay.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase     <= IDLE;
            checkered <= 1'b0;
            element   <= 3'd0;
            second    <= 1'b0;
            address   <= 4'd0;
            ram_ce    <= 1'b0;
            ram_we    <= 1'b0;
            ram_a     <= 4'd0;
            ram_d     <= 16'h0000;
            read0     <= '0;
        end else begin
            read0 <= '0;
            case (phase)
                IDLE: begin
                    ram_ce <= 1'b0;
                    ram_we <= 1'b0;
                    // CE rises one cycle ahead of the first access, which is the macro's wake cycle
                    if (start_rise) begin
                        phase     <= RUN;
                        checkered <= 1'b0;
                        element   <= 3'd0;
                        second    <= 1'b0;
                        address   <= 4'd0;
                        ram_ce    <= 1'b1;
                    end
                end

                RUN: begin
                    ram_ce <= 1'b1;
                    ram_we <= ~reading;
                    ram_a  <= address;
                    ram_d  <= pattern(polarity, checkered, address);
                    read0.valid     <= reading;
                    read0.polarity  <= polarity;
                    read0.checkered <= checkered;
                    read0.address   <= address;

                    if (!last_op) begin
                        second <= 1'b1;
                    end else begin
                        second <= 1'b0;
                        if (!last_address) begin
                            address <= descending ? address - 4'd1 : address + 4'd1;
                        end else if (!last_element) begin
                            element <= element + 3'd1;
                            address <= next_down ? 4'd15 : 4'd0;
                        end else if (!checkered) begin
                            checkered <= 1'b1;
                            element   <= 3'd0;
                            address   <= 4'd0;
                        end else begin
                            phase <= TAIL;
                        end
                    end
                end

                // One more read of the last word, so CE is still high at the rise
                // that takes the last read's data.
                TAIL: begin
                    ram_we <= 1'b0;
                    phase  <= DRAIN;
                end

                DRAIN: begin
                    ram_ce <= 1'b0;
                    ram_we <= 1'b0;
                    if (!read0.valid && !read1.valid && !read2.valid) phase <= IDLE;
                end
            endcase
        end
    end

    // READ DATA CAPTURE
    // Q settles up to 50 ns after the rise that takes it, so it is sampled at the fall.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) q_sample <= 16'h0000;
        else        q_sample <= ram_q;

    // COMPARE AND RESULTS
    // A read issued at one rise is sampled by the macro at the next, its data is taken
    // at the one after and captured at that fall, and it is compared at the rise after.
    wire [15:0] mismatch = q_sample ^ pattern(read2.polarity, read2.checkered, read2.address);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            read1     <= '0;
            read2     <= '0;
            done      <= 1'b0;
            fail      <= 1'b0;
            fail_addr <= 4'd0;
            fail_bit  <= 4'd0;
        end else begin
            read1 <= read0;
            read2 <= read1;
            if (phase == IDLE && start_rise) begin
                done      <= 1'b0;
                fail      <= 1'b0;
                fail_addr <= 4'd0;
                fail_bit  <= 4'd0;
            end else begin
                if (read2.valid && !fail && mismatch != 16'h0000) begin
                    fail      <= 1'b1;
                    fail_addr <= read2.address;
                    fail_bit  <= lowest_bit(mismatch);
                end
                if (phase == DRAIN && !read0.valid && !read1.valid && !read2.valid)
                    done <= 1'b1;
            end
        end
    end

endmodule
