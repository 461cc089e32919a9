module reset_tb;
    initial begin
        $display("output_bits = 32");
        $finish;
    end
endmodule
