// oro_sar searching the real-number model, against the model's own 32-code sweep.

`timescale 1ns / 1ps

module search_tb #(
    parameter PARAMETERS = "model.params",
    parameter real MEASURE_NS = 5000.0  // synchronous detection of one trial
);

    localparam real PERIOD = 20.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       valid = 1'b0;
    logic       sign = 1'b0;
    logic       request;
    logic       done;
    logic [4:0] code;
    logic [4:0] trim;
    real        beat_re, beat_im;

    oro_sar dut (.*);
    oro_tia_model #(.PARAMETERS(PARAMETERS)) model (.trim(code), .beat_re, .beat_im);

    always #(PERIOD / 2) clk = !clk;

    // TESTER
    // The trim's own direction comes from the beat at the two end codes. The sign is the beat's
    // projection on it, taken after the trim has settled.
    real direction_re, direction_im;

    function automatic logic projected_sign(input real re, input real im);
        return (re * direction_re + im * direction_im) >= 0.0;
    endfunction

    initial forever begin
        wait (request === 1'b1);
        #(MEASURE_NS);
        sign = projected_sign(beat_re, beat_im);
        #(PERIOD);
        valid = 1'b1;
        wait (request === 1'b0);
        #(PERIOD);
        valid = 1'b0;
    end

    // SEARCH AND SWEEP
    initial begin
        real low_re, low_im, high_re, high_im, re, im, least;
        int best;
        #1;
        model.beat(0, low_re, low_im);
        model.beat(31, high_re, high_im);
        direction_re = high_re - low_re;
        direction_im = high_im - low_im;

        least = 1.0e9;
        best = 0;
        for (int trial = 0; trial < 32; trial++) begin
            model.beat(trial, re, im);
            $display("sweep %0d %.6e %.6e", trial, re, im);
            if (re * re + im * im < least) begin
                least = re * re + im * im;
                best = trial;
            end
        end

        #(PERIOD * 3.4);
        rst_n = 1'b1;
        #(PERIOD * 5.3);
        start = 1'b1;
        #(PERIOD * 3);
        start = 1'b0;
        fork
            wait (done === 1'b1);
            #(1.0e6);
        join_any
        if (done !== 1'b1) $fatal(1, "search did not finish");
        $display("searched_code = %0d", trim);
        $display("best_code = %0d", best);
        $display("code_error = %0d", trim > best ? trim - best : best - trim);
        $finish;
    end

endmodule
