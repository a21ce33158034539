`timescale 1ns / 1ps

module sar_tb;

    localparam real PERIOD = 20.0;      // ns, 50 MHz
    localparam int  TIMEOUT = 20000;    // clocks for one search

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       valid = 1'b0;
    logic       sign = 1'b0;
    logic       request;
    logic       done;
    logic [4:0] code;
    logic [4:0] trim;

    oro_sar dut (.*);

    always #(PERIOD / 2) clk = !clk;

    int failures = 0;
    int cases = 0;

    task automatic fail(input string text);
        failures++;
        $display("FAIL %s", text);
    endtask

    // NULL_LINE STAND-IN
    // The beat is slope * (C(code) - C(null)) plus a residue at right angles to the slope.
    // The sign is that of its projection on the slope, the trim's own direction.
    real null_code = 16.0;
    real slope_re = 0.6;                // nV/fF
    real slope_im = -0.8;
    real residue = 5.0;                 // nV, in quadrature

    function automatic real capacitance(input real position);
        return 13.2 + 0.29 * position + 0.0006 * position * position;  // fF, bowed like the drawn array
    endfunction

    function automatic logic null_line(input logic [4:0] trial);
        real delta;
        real beat_re;
        real beat_im;
        delta = capacitance(trial) - capacitance(null_code);
        beat_re = slope_re * delta - slope_im * residue;
        beat_im = slope_im * delta + slope_re * residue;
        return (beat_re * slope_re + beat_im * slope_im) > 0.0;
    endfunction

    // REFERENCE SEARCH
    logic [4:0] expected_trials [5];
    logic [4:0] expected_code;

    task automatic reference_search;
        logic [4:0] decided;
        logic [4:0] trial;
        decided = 5'b0;
        for (int b = 4; b >= 0; b--) begin
            trial = decided | (5'b1 << b);
            expected_trials[4 - b] = trial;
            if (!null_line(trial))
                decided = trial;
        end
        expected_code = decided;
    endtask

    // TESTER
    // SLOW holds sign for hundreds of clocks on each side of valid and start across the first trial.
    // FAST answers within a clock and turns sign to the wrong answer as soon as valid falls.
    // GLITCH first pulses valid for less than a clock with the wrong sign, then answers as FAST.
    typedef enum {SLOW, FAST, GLITCH} pace_t;
    pace_t pace = FAST;

    initial forever begin
        logic answer;
        wait (request === 1'b1);
        answer = null_line(code);
        case (pace)
            SLOW: begin
                #(300 * PERIOD + 3.7);
                sign = answer;
                #(200 * PERIOD);
                valid = 1'b1;
                wait (request === 1'b0);
                #(300 * PERIOD + 1.3);
                valid = 1'b0;
                #(200 * PERIOD);
                sign = !answer;
            end
            FAST, GLITCH: begin
                if (pace == GLITCH) begin
                    sign = !answer;
                    #(PERIOD - 2.0) valid = 1'b1;  // straddles a clock edge
                    #4.0 valid = 1'b0;
                    #(20 * PERIOD);
                end
                #(PERIOD * 0.65);
                sign = answer;
                valid = 1'b1;
                wait (request === 1'b0);
                #(PERIOD * 0.35);
                valid = 1'b0;
                sign = !answer;
            end
        endcase
    end

    // PROTOCOL MONITORS
    logic [4:0] trials [$];

    always @(posedge request) begin
        trials.push_back(code);
        if (valid !== 1'b0)
            fail($sformatf("request rose at %0t ns while valid was high", $time));
    end

    always @(code)
        if (request === 1'b1)
            fail($sformatf("code changed to %0d at %0t ns while request was high", code, $time));

    always @(posedge clk)
        if (rst_n && request === 1'b1 && done === 1'b1)
            fail($sformatf("request and done both high at %0t ns", $time));

    // ONE SEARCH
    task automatic pulse_start(input int clocks);
        #(PERIOD * 0.3);
        start = 1'b1;
        #(PERIOD * clocks);
        start = 1'b0;
    endtask

    task automatic run_search(input string name, input real null_position);
        int clocks;
        logic [4:0] previous;
        cases++;
        null_code = null_position;
        reference_search();
        previous = trim;
        trials.delete();

        fork
            pulse_start(pace == SLOW ? 500 : 3);
        join_none
        repeat (6) @(posedge clk);
        if (done !== 1'b0)
            fail($sformatf("%s: done still high after start", name));

        clocks = 0;
        while (done !== 1'b1 && clocks < TIMEOUT) begin
            @(posedge clk);
            clocks++;
            if (request === 1'b1 && trim !== previous)
                fail($sformatf("%s: trim changed to %0d during the search", name, trim));
        end
        wait fork;

        if (done !== 1'b1) begin
            fail($sformatf("%s: no done within %0d clocks", name, TIMEOUT));
            return;
        end
        if (trials.size() != 5)
            fail($sformatf("%s: %0d requests, expected 5", name, trials.size()));
        for (int i = 0; i < 5 && i < trials.size(); i++)
            if (trials[i] !== expected_trials[i])
                fail($sformatf("%s: trial %0d was code %0d, expected %0d", name, i, trials[i], expected_trials[i]));
        if (trim !== expected_code || code !== trim)
            fail($sformatf("%s: search ended on code %0d (pins %0d), expected %0d", name, trim, code, expected_code));
        if (trim > null_position + 1.0 || trim < null_position - 1.0)
            fail($sformatf("%s: search ended on code %0d, more than a code from the null at %0.2f", name, trim, null_position));
        $display("case %-24s null %5.2f  code %2d  %0d clocks", name, null_position, trim, clocks);
    endtask

    task automatic check_reset_values(input string name);
        if (request !== 1'b0 || done !== 1'b0 || code !== 5'b10000 || trim !== 5'b10000)
            fail($sformatf("%s: request %b done %b code %b trim %b in reset", name, request, done, code, trim));
    endtask

    // CASES
    real nulls [10] = '{0.0, 1.0, 7.0, 15.0, 16.0, 25.0, 30.0, 31.0, 12.5, 19.2};

    initial begin
        #(PERIOD * 3.4);
        rst_n = 1'b1;
        #(PERIOD * 5);

        pace = SLOW;
        foreach (nulls[i])
            run_search($sformatf("slow null %0.1f", nulls[i]), nulls[i]);

        pace = FAST;
        foreach (nulls[i])
            run_search($sformatf("fast null %0.1f", nulls[i]), nulls[i]);

        // restart after done
        run_search("fast before restart", 6.0);
        run_search("fast restart", 24.6);

        pace = GLITCH;
        run_search("glitch null 21.0", 21.0);

        // reset in the middle of a slow search
        pace = SLOW;
        cases++;
        null_code = 9.0;
        trials.delete();
        fork
            pulse_start(500);
        join_none
        while (trials.size() < 3)
            @(posedge clk);
        #(PERIOD * 57.3);
        if (request !== 1'b1)
            fail("reset during a search: no request pending");
        rst_n = 1'b0;
        #1;
        check_reset_values("reset during a search");
        #(PERIOD * 5.1);
        rst_n = 1'b1;
        wait fork;
        wait (valid === 1'b0);
        #(PERIOD * 250);
        check_reset_values("after reset");
        run_search("slow after reset", 9.0);

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
