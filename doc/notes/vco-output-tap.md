# Output tap on its own ring node

ck_out was first given its own inverter on r3, with ck's inverter on r0 and a
dummy inverter on each of r1, r2 and r4 to keep the ring's load equal. The
whole loop then ran far slower than the first loop's deck: at tt, 150 ns from
cold start took 144 s, and none of the four loop corners had finished 4.6 us
when the bench's 130-minute limit ended them (`signoff sim
signoff/krespur.toml loop -j 4`, run beside other benches at a load of 10 to 12
on eight cores).

The VCO alone, free-running for 60 ns at tt in band 1 with 0.5 V on vctrl and
its loads, was then run in four versions at once (gear, reltol 1e-4). The time
points, which do not depend on the machine's load, were:

| VCO | Time points |
|---|---|
| first loop's, ck_out buffered from ck | 7,080 |
| ck_out from a tap on r3, dummy inverters | 7,853 |
| the same with gate-only dummies | 7,797 |
| the same without dummies | 7,916 |
| tap on r0 without dummies | 6,980 |
| tap on r0 with gate-only dummies (kept) | 6,729 |

The tap on r3 switches at other times than ck, so the transient takes small
steps at ten edges a period in place of five. Both taps now read r0, so their
edges coincide, and the other four ring nodes each carry a gate-only load of
4 um PMOS and 2 um NMOS, equal to the two tap inverters, with no switching node
of its own. The output still has its own inverter, away from the prescaler's
load on ck.
