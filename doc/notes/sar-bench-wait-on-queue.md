# Logic testbench stuck on a queue's size

The first run of tests/logic/sar_tb.sv passed the slow, fast, restart and glitch cases and then never finished. vvp ran at full CPU for two minutes without printing anything more (`timeout 120 vvp -n build/logic/sar_tb.vvp`).

Cause: the reset case waited for the third request with `wait (trials.size() == 3)`. Icarus did not evaluate the condition again when the queue grew, so the testbench waited while the clock ran on.

Fix: the case polls on the clock instead (`while (trials.size() < 3) @(posedge clk);`).
