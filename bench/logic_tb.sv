`timescale 1ns / 1ps

module logic_tb #(
    parameter PARAMETERS = "model.params",
    parameter OTHER_PARAMETERS = "model.params",  // model of the restart case
    parameter LABEL = "tt"
);

    localparam real PERIOD = 20.0;      // ns, 50 MHz
    localparam int  TIMEOUT = 20000;    // clocks for one search

    // The fast tester reads its answer 13 ns after request rises, so its models settle in 15 ns.
    // A code set on request's own edge is then read unsettled, and one set a clock earlier is not.
    localparam real QUICK_NS = 15.0;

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

    // MODELS
    real settled_re, settled_im;
    real quick_re, quick_im;
    real other_re, other_im;

    oro_tia_model #(.PARAMETERS(PARAMETERS)) model (
        .trim(code), .beat_re(settled_re), .beat_im(settled_im));
    oro_tia_model #(.PARAMETERS(PARAMETERS), .SETTLE_NS(QUICK_NS)) quick (
        .trim(code), .beat_re(quick_re), .beat_im(quick_im));
    oro_tia_model #(.PARAMETERS(OTHER_PARAMETERS), .SETTLE_NS(QUICK_NS)) other (
        .trim(code), .beat_re(other_re), .beat_im(other_im));

    int failures = 0;
    int cases = 0;

    task automatic fail(input string text);
        failures++;
        $display("FAIL %s %s", LABEL, text);
    endtask

    // PROJECTED SIGN
    // The trim's own direction is the beat at code 31 less the beat at code 0, and sign is 1
    // when the beat's projection on it is not negative.
    real direction_re, direction_im;
    real other_direction_re, other_direction_im;
    logic on_other = 1'b0;              // the tester and the reference use the other file

    function automatic logic projected(input real re, input real im, input logic from_other);
        if (from_other)
            return (re * other_direction_re + im * other_direction_im) >= 0.0;
        return (re * direction_re + im * direction_im) >= 0.0;
    endfunction

    task automatic exact_beat(input int trial, input logic from_other, output real re, output real im);
        if (from_other)
            other.beat(trial, re, im);
        else
            model.beat(trial, re, im);
    endtask

    // REFERENCE SEARCH AND SWEEP
    logic [4:0] expected_trials [5];
    logic [4:0] expected_code;
    int best_code;
    int other_best_code;

    task automatic reference_search;
        logic [4:0] decided;
        logic [4:0] trial;
        real re, im;
        decided = 5'b0;
        for (int b = 4; b >= 0; b--) begin
            trial = decided | (5'b1 << b);
            expected_trials[4 - b] = trial;
            exact_beat(int'(trial), on_other, re, im);
            if (!projected(re, im, on_other))
                decided = trial;
        end
        expected_code = decided;
    endtask

    task automatic sweep(input logic from_other, output int best, output real low_re, output real low_im,
                         output real high_re, output real high_im);
        real re, im, least;
        least = 1.0e9;
        best = 0;
        for (int trial = 0; trial < 32; trial++) begin
            exact_beat(trial, from_other, re, im);
            if (trial == 0) begin
                low_re = re;
                low_im = im;
            end
            if (trial == 31) begin
                high_re = re;
                high_im = im;
            end
            if (re * re + im * im < least) begin
                least = re * re + im * im;
                best = trial;
            end
        end
    endtask

    // TESTER
    // SLOW holds sign for hundreds of clocks on each side of valid and start across the first trial.
    // FAST answers within a clock and turns sign to the wrong answer as soon as valid falls.
    // GLITCH first pulses valid for less than a clock with the wrong sign, then answers as FAST.
    // SLOW reads the model with its own trim settling, FAST and GLITCH the quick models.
    typedef enum {SLOW, FAST, GLITCH} pace_t;
    pace_t pace = FAST;

    task automatic measure(output logic answer);
        real re, im, exact_re, exact_im;
        if (pace == SLOW) begin
            re = settled_re;
            im = settled_im;
        end else if (on_other) begin
            re = other_re;
            im = other_im;
        end else begin
            re = quick_re;
            im = quick_im;
        end
        exact_beat(int'(code), on_other, exact_re, exact_im);
        if (re != exact_re || im != exact_im)
            fail($sformatf("beat at code %0d had not settled when the tester read it at %0t", code, $time));
        answer = projected(re, im, on_other);
    endtask

    initial forever begin
        logic answer;
        wait (request === 1'b1);
        case (pace)
            SLOW: begin
                #(300 * PERIOD + 3.7);
                measure(answer);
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
                #(PERIOD * 0.65);
                measure(answer);
                if (pace == GLITCH) begin
                    sign = !answer;
                    #(PERIOD * 0.35 - 2.0) valid = 1'b1;  // straddles a clock edge
                    #4.0 valid = 1'b0;
                    #(20 * PERIOD);
                end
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
            fail($sformatf("request rose at %0t while valid was high", $time));
    end

    always @(code)
        if (request === 1'b1)
            fail($sformatf("code changed to %0d at %0t while request was high", code, $time));

    always @(posedge clk)
        if (rst_n && request === 1'b1 && done === 1'b1)
            fail($sformatf("request and done both high at %0t", $time));

    // ONE SEARCH
    task automatic pulse_start(input int clocks);
        #(PERIOD * 0.3);
        start = 1'b1;
        #(PERIOD * clocks);
        start = 1'b0;
    endtask

    task automatic run_search(input string name);
        int clocks;
        int best;
        logic [4:0] previous;
        cases++;
        best = on_other ? other_best_code : best_code;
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
        if (int'(trim) > best + 1 || int'(trim) < best - 1)
            fail($sformatf("%s: search ended on code %0d, more than a code from the sweep's best %0d", name, trim, best));
        $display("case %-10s %-24s code %2d  best %2d  %0d clocks", LABEL, name, trim, best, clocks);
    endtask

    task automatic check_reset_values(input string name);
        if (request !== 1'b0 || done !== 1'b0 || code !== 5'b10000 || trim !== 5'b10000)
            fail($sformatf("%s: request %b done %b code %b trim %b in reset", name, request, done, code, trim));
    endtask

    // WATCHDOG
    // A search that hangs elsewhere than in run_search ends the run, and its case count falls short.
    initial begin
        #(PERIOD * 10 * TIMEOUT);
        fail("watchdog: the run did not finish");
        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

    // CASES
    initial begin
        real low_re, low_im, high_re, high_im;

        $timeformat(-9, 1, " ns", 0);
        #1;
        sweep(1'b0, best_code, low_re, low_im, high_re, high_im);
        direction_re = high_re - low_re;
        direction_im = high_im - low_im;
        sweep(1'b1, other_best_code, low_re, low_im, high_re, high_im);
        other_direction_re = high_re - low_re;
        other_direction_im = high_im - low_im;
        $display("model %s: best code %0d of the sweep, restart model's %0d", LABEL, best_code, other_best_code);

        #(PERIOD * 3.4);
        rst_n = 1'b1;
        #(PERIOD * 5);

        pace = SLOW;
        run_search("slow");

        pace = FAST;
        run_search("fast");

        // restart after done on another file's model
        on_other = 1'b1;
        run_search("restart, other model");
        on_other = 1'b0;

        pace = GLITCH;
        run_search("glitch");

        // reset in the middle of a slow search
        pace = SLOW;
        cases++;
        trials.delete();
        fork
            pulse_start(500);
        join_none
        for (int clocks = 0; trials.size() < 3 && clocks < TIMEOUT; clocks++)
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
        $display("case %-10s %-24s code %2d", LABEL, "reset during a search", code);
        run_search("slow after reset");

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
