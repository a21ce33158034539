# Trim search logic

oro_sar (rtl/oro_sar.sv) finds the trim code by successive approximation, one tester decision a bit. For each bit from the MSB down, it puts a trial code on the trim pins (the bits decided so far, the bit under test set and the lower bits clear), raises `request` and waits for the tester's answer. The tester applies the two tones, detects the IM2 beat and returns `sign`, the sign of the beat's projection on the trim's own direction. The bit is kept when sign is 0 (trial code below the null) and cleared when sign is 1 (trial code at or above the null). After the LSB, the code is latched into `trim` and `done` is asserted.

| Port | Direction | Function |
|---|---|---|
| clk | input | 50 MHz (20 ns) from the tester |
| rst_n | input | asynchronous reset, active low |
| start | input | asynchronous, a search begins on its rising edge |
| valid | input | asynchronous, the tester's answer is on `sign` |
| sign | input | 1 when the trial code is at or above the null |
| request | output | the trial code is on the pins and can be measured |
| done | output | the search has finished and `trim` holds its result |
| code[4:0] | output | drives trim4..trim0 |
| trim[4:0] | output | result of the last finished search |

We keep one pin bus. `code` drives trim4..trim0 and carries the trial code while a search runs and the result once it has finished, when it equals `trim`. `trim` holds the previous result through a new search until the next `done`.

| Register | Bits | Reset |
|---|---|---|
| state | 2 | IDLE |
| bit_under_test (one-hot) | 5 | 10000 |
| code | 5 | 10000 |
| trim | 5 | 10000 |
| request, done | 2 | 0 |
| valid_sync, start_sync | 6 | 0 |

The pins reset to mid code (16), which is the first trial of every search and the code with the least worst-case error before any search has run. Yosys maps the block to 27 flip-flops.

## State machine

| State | Waits for | Then |
|---|---|---|
| IDLE | rising edge of synchronised start | code to 10000, done low, to ARM |
| ARM | synchronised valid low | request high, to WAIT_VALID |
| WAIT_VALID | synchronised valid high on two successive samples | clear the bit if sign is 1, request low, to RELEASE |
| RELEASE | synchronised valid low | after the LSB, trim from code, done high, to IDLE; otherwise set the next bit in code, to ARM |

A start while a search runs is ignored. A start that is high when reset is released is seen as a rising edge and begins a search, because the synchroniser resets to 0.

## Handshake

The handshake is four-phase. valid and start pass through two flip-flops each, and a third holds the previous synchronised sample of valid.

1. The trial code is set, and `request` rises one clock later at the earliest, so the pins have settled when the tester sees it.
2. The tester measures, puts its answer on `sign`, then raises `valid`. sign must be stable when valid rises and held until request falls.
3. Three to four clocks after valid rises, sign is taken, the bit is kept or cleared, and `request` falls.
4. The tester lowers `valid`. Three to four clocks later the next trial code is set, and request rises one clock after that.

valid must stay high until request falls and be low before the next request. A valid pulse shorter than a clock is never taken. With a tester that answers within a clock, a search takes about 44 clocks from start to done (0.88 us at 20 ns), so the search time is set by the tester's two-tone measurements.

## Clock

We use a 20 ns clock (50 MHz), which any tester can supply. The routed block closes with 15 ns of setup slack at the slow corner and its shortest period there is 4.93 ns (6_finish.rpt), so a slower clock only lengthens the handshake latencies above.

Every input is asynchronous and the SDC puts a false path on each. sign is taken at least two clocks after it settled. rst_n is released in IDLE, where every register but the synchronisers' first stages loads its reset value again on the first clock, so recovery and removal need no check.

## Verification

The logic testbench (bench/logic_tb.sv) drives oro_sar with a behavioural tester around the real-number model (model/oro_tia_model.sv), whose trim input is the pin code. The tester's sign is the projection of the model's beat on the trim's own direction, the beat at code 31 less the beat at code 0, as in the search bench. bench/logic.py runs the testbench once for each parameter file below and prints the totals. It is the `logic` bench of signoff/oro_tia.toml (row logic_bench), and `make logic` runs it on the committed files alone.

| Parameter file | Source | Best code of the sweep | Searched code |
|---|---|---|---|
| tt | measured by bench/logic.py in the same run | 16 | 15 |
| ss_cold | tests/cases/model_ss_cold.params | 23 | 23 |
| ff_hot | tests/cases/model_ff_hot.params | 4 | 3 |
| mismatch_1 | tests/cases/model_mismatch_1.params (3.0 V, -40 C) | 0 | 0 |
| mismatch_2 | tests/cases/model_mismatch_2.params (3.0 V, -40 C) | 31 | 31 |

The committed files are written by `make model_cases` (tests/cases/README.md). The two mismatch samples put the null below code 0 and above code 31, so between them and the corners the tester answers on both sides of the null and every bit is kept and cleared.

| Case, for each file | Tester |
|---|---|
| slow search | sign set 200 clocks before valid, valid held 300 clocks after request falls, sign held 200 clocks more, start held across the first trial |
| fast search | answers within a clock and turns sign wrong as soon as valid falls |
| restart after done | fast, on the model of the next file in the table (the last file's restart uses tt) |
| glitch | a 4 ns valid pulse across a clock edge with the wrong sign, then a fast answer |
| reset during the third trial of a slow search | slow |
| search after that reset | slow |

The slow tester reads the model with its 2 us trim settling. The fast tester reads its answer 13 ns after request rises, so the fast cases read two more model instances that settle in 15 ns. In every case the tester compares the beat it read with the model's beat at the pin code and fails the run when they differ, so a code that moved on the same edge as request would be caught.

Each search is checked against a reference search on the same projected sign of the model's beat: the five trial codes, and the result on `trim` and on the pins. The result must also be within one code of the best code of the model's 32-code sweep. Monitors fail the run when request rises while valid is high, when the pins change while request is high, and when request and done are both high. `trim` must hold the previous result during a search.

The testbench around the straight-line stand-in (tests/logic/sar_tb.sv, run by tests/test_sar.py) is kept as the unit test of oro_sar, because `null_line` can place the null at any code and between codes. Its sign is the projection of a complex slope times the capacitance difference between the trial code and the null, plus a residue in quadrature. It has the same testers and monitors, with nulls at codes 0, 1, 7, 15, 16, 25, 30, 31 and at 12.5 and 19.2 (25 cases).

| Result | Command |
|---|---|
| 30 cases, 0 failures, row logic_bench met | `signoff sim --out build/signoff/logic signoff/oro_tia.toml logic --corner tt` |
| 24 cases, 0 failures | `python3 bench/logic.py --committed` |
| 25 cases, 0 failures | `python3 -m pytest -q tests/test_sar.py` |
| unknown_outputs = 0, row logic_reset met | `signoff sim signoff/oro_tia.toml reset --corner tt` |
| fault sar_bit_on_wrong_sign: 150 failures in 30 cases | bench/logic.py on a patched copy, with the tt file of the run above |
| fault sar_bit_on_wrong_sign: logic_bench failed with 150 | the faulted half of `signoff run --only faults` on a scratch copy of signoff/oro_tia.toml without the miller_to_n1 fault |

The fault sar_bit_on_wrong_sign is aimed at the logic_bench row. The faults check also runs the whole spec check on a clean copy to compare with, and that run stopped without a verdict, so the check itself has no result yet.

The committed parameter files came from the two `signoff sim` commands of `make model_cases`, run one at a time, and then its copy steps.

Note that the model file must carry its own timescale. Without it, Icarus gave the model its default of 1 s with a 1 s precision when the model was compiled ahead of the testbench, and the trim settling was rounded to zero.

The reset test (tests/logic/reset_tb.sv, run by bench/reset.sh) leaves clk at X and start, valid and sign undriven, pulses rst_n and counts the output bits that are X or Z.

## Flow

flow/run.sh runs the stock OpenROAD-flow-scripts (platform ihp-sg13g2) through `finish` with flow/config.mk and flow/oro_sar.sdc, in $SIGNOFF_DIR or build/flow. The flow's `make lvs` fails as installed, so it is not run. The settings below follow the platform's known traps.

| Setting | Value |
|---|---|
| die, core | 120 by 120 um die, 75 by 75 um core, the power ring in the 22.5 um margin |
| clock | 20 ns, derate 0.95 early and 1.05 late in the SDC |
| corners | slow (1.08 V, 125 C) and fast (1.32 V, -40 C), hold margin 0.1 ns |
| clock tree | CTS_CLUSTER_SIZE 8, CTS_BUF_DISTANCE 100 |
| tracks | 0.48 um in x and 0.42 um in y on Metal1 to Metal5, layer adjustment 0.3 |
| fill | sg13g2_fill_1 and sg13g2_fill_2 only |
| OR_SEED, NUM_CORES | 7, 2 |

After the flow, flow/figures.tcl loads 6_final.odb with its RCX parasitics and one corner's Liberty at a time, and reads the SDC with its derate. Violations are the router's final DRC report (5_route_drc.rpt) plus the nets that check_antennas finds.

| Figure | Slow | Fast |
|---|---|---|
| setup slack | 15.073 ns | 15.610 ns |
| hold slack | 0.297 ns | 0.125 ns |

| Figure | Value |
|---|---|
| standard cells | 136 (27 flip-flops) |
| cell area | 2284.3 um2 |
| routing DRC violations | 0 |
| antenna violations | 0 |
| violations | 0, row flow_violations met |
| worst_slack_ns | 0.125, row flow_slack met |

These come from `signoff sim signoff/oro_tia.toml flow --corner tt`, which ran the flow in 53 s of wall time. `bash flow/run.sh` (`make flow`) printed the same figures. The worst slack is the fast corner's hold, between the first two stages of valid's synchroniser.
