# Logic testbench reset case restarted the search

With the queue wait fixed (sar-bench-wait-on-queue.md), the testbench ended with 6 failures, all in the reset case: after reset the pins read code 0 instead of 16, and the search that followed made 4 requests starting at code 8.

Cause: the trial queue still held the requests of the glitch case, so the reset came 57 clocks after start instead of during the third trial, while the slow tester still held start high. When reset was released, start was high and the synchroniser had been reset to 0, so oro_sar saw a rising edge and began a search, as it is designed to do. The testbench's own search then joined it half way.

Fix: the reset case clears the trial queue before it pulses start, and it now fails when no request is pending at the moment reset is asserted. With that, all 25 cases pass (`python3 -m pytest -q tests/test_sar.py`).
