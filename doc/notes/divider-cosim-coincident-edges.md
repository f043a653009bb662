# Enable on a reference edge in the co-simulation deck

In the first version of tests/cases/divider_cosim.sp the reference pulse rose at
10 ns + k x 40 ns, so one of its edges crossed the bridge threshold at 50 ns,
together with en. The divider took that edge as the first synchroniser clock, and
preset rose at 130 ns instead of the 170 ns that the deck was meant to show. The
reference now starts at 20 ns, which keeps its edges 10 ns away from en's. A
bench must not place an en edge on a refb edge, because the result depends on the
order in which the simulator applies the two events.
