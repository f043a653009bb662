# Relock at tt

Written by `make relock` (benches/relock.py) from schematic transients at tt, N = 32.

Band 1, run on 2026-12-20, with the loop deck's trap integration.

| Case | Relock (us) | Limit (us) | Other | Result |
|---|---|---|---|---|
| enable low for 500 ns | 2.61 | 4 | vctrl before enable 0.1 mV (limit 50 mV) | met |
| reference stopped for 1 us | 3.19 | 4 |  | met |

These transients ran on the tree of commit "PFD on true single-phase flip-flops
with keepers", whose loop deck used the trapezoidal rule. The deck has returned
to gear since, and the relock transients have not been run again.
