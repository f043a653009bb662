# PFD flip-flop node lifted by leakage

The PFD's flip-flops were changed from 7474-style NAND cells (30 devices
each) to true single-phase cells with the data input tied high, to cut the
loop bench's run time. In the first cut of the new cell, the node x of each cell was driven
only while the clock was low (precharge) or while rst was high. A deck of the
PFD alone (10 fF on each output, fb rising 0.5 ns after the first reference
edge and then held high for 3 us, as the divider's fb can be while the ring
starts slowly) was run at three settings of the kit's corner libraries.

| Setting | Highest x over the hold | Result |
|---|---|---|
| tt, 27 C, 1.2 V | -5 mV | held |
| ss, 125 C, 1.08 V | 93 mV at 3 us, still rising | held for 3 us |
| ff, 125 C, 1.08 V | 530 mV at 1.66 us | dn set with no fb edge, up cut short after 785 ns |

After a reset, while fb stays high, x is low and nothing drives it.
The precharge device's leakage lifts it until the set path (ck and x in
series) conducts and pulls qb down, which sets the flip-flop falsely. A slow
feedback clock is normal during start-up, so the cell must hold its state for
as long as the clock stays high.

The fix is two weak keepers on x for the half period in which it floats. A PMOS with
its gate on qb holds x high after a set; an NMOS pair with gates on ck and qb
holds x low after a reset while ck is high. The pair has ck in series so that
it does not fight the precharge while ck is low. With the keepers the same
deck kept x within 1 mV at all three settings.

The deck became the pfdhold bench and its project row pfd_hold (at most 50 mV
of drift over the 3 us hold). At ss_hot a copy of the cell without the x
keepers read 93 mV on that bench and missed the row; the cell with keepers read
0.33 mV (`signoff sim signoff/krespur.toml pfdhold`, run at ss_hot, tt,
ss_cold and ff_cold, all under 0.5 mV). The fast and hot setting at 1.08 V is a
crossing outside the locked corners and is not a row.

The reset delay chain's length went from 0.5 um to 0.56 um so that the reset
pulse stays as before: 1.0 ns at tt and 1.57 ns at ss_hot with 10 fF loads,
against 1.01 ns and 1.57 ns with the 7474-style cells, on the same deck.
The chain was later lengthened to 1.05 um for the source-switched pump, whose
turn-on the reset pulse must exceed three times at ss_cold (design note
"Source-switched pump with clamped nodes").
