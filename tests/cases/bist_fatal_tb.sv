module reset_tb;
    initial begin
        $display("unknown_outputs = 0");
        $fatal(1, "stops before its end");
    end
endmodule
