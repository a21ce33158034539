`timescale 1ns / 1ps

module reset_tb;

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    wire        start;                  // undriven
    wire        valid;                  // undriven
    wire        sign;                   // undriven
    logic       request;
    logic       done;
    logic [4:0] code;
    logic [4:0] trim;

    oro_sar dut (.*);

    function automatic int unknown_bits(input logic [11:0] bits);
        int count = 0;
        foreach (bits[i])
            if (bits[i] === 1'bx || bits[i] === 1'bz)
                count++;
        return count;
    endfunction

    initial begin
        #5 rst_n = 1'b0;
        #20 rst_n = 1'b1;
        #5;
        $display("unknown_outputs = %0d", unknown_bits({request, done, code, trim}));
        $finish;
    end

endmodule
