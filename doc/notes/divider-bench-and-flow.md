# Divider bench, reset test and flow

The divider logic is checked in two command benches. The divider bench runs a
self-checking testbench on the RTL in Icarus and in Verilator and a reset test
in Icarus. The flow bench takes the same RTL through the kit's stock OpenROAD
flow and times the routed block at the slow and fast corners. Neither bench
takes a transistor corner, so both rows are judged at tt.

## Testbench and reference model

The reference model sits in the testbench itself, in SystemVerilog, so that
both simulators run one source and the model sees exactly the clock edges that
the RTL sees. It is written as counters rather than a ring: refb and ck2 edges
counted since en rose, the clamp computed arithmetically
(M = N/2 rounded down, held to 12..18), a three-stage delay of the word, and
the token's position as an integer that counts down to 0 and reloads at M - 1.
A Python model would have needed a trace of every ck2 cycle written out and
parsed, with no gain in independence.

ck2 runs at 2.48 ns and refb at 40 ns. ck2 rises only on even picoseconds and
refb only on odd ones, and en and the word change on odd picoseconds after a
falling edge, so that no synchroniser ever samples on the same instant as its
data changes and the order of events cannot differ between the RTL and the
model.

| Check | Counted as a failure |
|---|---|
| fb phase | a ck2 cycle at which fb or the model's fb changes and the two differ |
| fb period | a period, begun at least 4 ck2 cycles after the last word change or enable, that is not M cycles long, or whose high time is not M - 8 cycles |
| preset phase | a refb period at which preset or the model's preset changes and the two differ |
| preset length | a preset pulse that is not 8 refb periods long |

The stimulus enables the divider afresh at every word from 0 to 63, running 18
reference periods after each, which gives 65 preset pulses. It then steps the
word while running (32, 24, 36, 25, 63, 0, 33, three reference periods each)
and finally applies 2000 words from a fixed xorshift sequence, each held for 1
to 64 ck2 cycles, so that most changes fall inside one fb period. The bench
prints `failures = K` as the sum of the four counts, or no result line if it
checked no fb edge, no period or no preset. The figure is the sum over Icarus
and Verilator.

## Reset test

Every input starts unknown. en is driven low at 1 ns, and from then on fb and
preset are sampled every 100 ps. refb starts at 20 ns. Each enable sets the
word while en is low and starts ck2 from 0 some time after en rises, as the VCO
would. Between enables en falls with ck2 still running, ck2 is then left at an
unknown level as a stopped VCO leaves it, and the word goes unknown or floating
for part of the time en is low. One short en low pulse keeps ck2 running
throughout. `reset_unknowns` counts the samples at which fb or preset is X or Z.

## Flow settings

The flow is ORFS at $FLOW_HOME, platform ihp-sg13g2, sg13g2_stdcell, run by
benches/flow.py into the bench's own folder under build/ with NUM_CORES = 1.

| Setting | Value |
|---|---|
| ck2 | 1.0 ns |
| refb | 40 ns |
| derate | 0.95 early, 1.05 late, on cells and nets |
| CORNERS | slow fast (sg13g2_stdcell_slow_1p08V_125C, sg13g2_stdcell_fast_1p32V_m40C) |
| HOLD_SLACK_MARGIN | 0.05 ns |
| CORE_UTILIZATION, PLACE_DENSITY | 30%, 0.6 |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 |
| MAKE_TRACKS | 0.48 um in x and 0.42 um in y on Metal1 to Metal5 |
| FASTROUTE_TCL | layer adjustment 0.3 |
| SKIP_CTS_REPAIR_TIMING | 1, with the SDC sourced again and timing repaired in POST_CTS_TCL |
| FILL_CELLS | sg13g2_fill_1 sg13g2_fill_2 |

done enters ck2 through the two-stage synchroniser, so refb to ck2 is bounded
by a maximum delay of 1.0 ns without clock latency and has no hold check. en is
the asynchronous reset of both synchronisers and the word is static, so both
are false paths. After the flow, each corner is timed in its own OpenROAD
session on 6_final.odb, with parasitics extracted in that session from the
platform's RCX rules and clocks propagated. `violations` is the detailed
router's count after its last pass plus the nets that check_antennas reports.

## Results

Synthesis gives 114 cells (3092 um2), placed in a die of 136.5 by 136.5 um.

| Corner | Setup slack | Hold slack | Antenna nets |
|---|---|---|---|
| slow | 0.103 ns | 0.274 ns | 0 |
| fast | 0.630 ns | 0.116 ns | 0 |

The worst setup path at the slow corner runs from start through a buffer and a
mux2 to ring[10] (1.007 ns of arrival against 1.111 ns required). The worst
hold path at the fast corner is start_sync to start. The detailed router ended
with 0 violations, so `violations = 0`.

| Bench | Figures | Time |
|---|---|---|
| divider | failures = 0 (0 in each simulator), reset_unknowns = 0 | 0.5 min |
| flow | setup_slack_ns = 0.1032, hold_slack_ns = 0.1164, violations = 0 | 2.8 min |

Both were run with `signoff sim signoff/krespur.toml BENCH --corner tt`.

## Planted fault

The patch divider_clamp_top drops the half = 19 term from the upper clamp's
decode, so N = 38 and 39 load no token and fb stops. On a copy of the project
with the patch applied, the divider bench gave `failures = 8638` (4319 fb phase
failures in each simulator). A second slip, tried by hand and not kept, parked
the token at M - 2 before start. It gave 3196 failures.

`signoff run --only faults` first runs every row of the configuration on a clean
copy, the loop bench included, which is far too long for a check of one fault.
That run was stopped, and the fault was shown on the copy with `signoff sim`
instead.

## Failures met

Icarus 13.0 returns 1 for $isunknown of a concatenation of known bits. The
reset test first counted every sample as unknown. The two outputs are now
reduced with XOR and the result compared with X.

Verilator 5.046 took int'(n) of the 6-bit word as signed in the comparison
block, so N = 32 gave M = 12 there and the model's periods were flagged in
Verilator only. The word is now widened by assignment.

The flow's 6_final.spef escapes the brackets of the clock nets (clkbuf_0_in\[8\]),
and a separate session that reads it leaves those nets unannotated, which gave
0.059 ns of setup slack. Parasitics are therefore extracted in the timing
session itself.

The KLayout minimal deck (`make drc` of the flow), run once by hand, reported
15 items, all density rules (AFil, GFil, M1 to M5 and TM1, TM2 density and
their fill rules) over the whole die. They are not counted in `violations`,
because the block has no fill of its own and its density is set by the chip's
fill.
