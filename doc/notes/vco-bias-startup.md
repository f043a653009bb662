# Bias start-up time from a cold start

From a cold start (all nodes at 0 V, en rising in 1 ns) the V-to-I needs about
15 ns at tt and 20 ns at ss_cold to settle. The reference node n0 charges
through the 26 kohm of xrpt into 0.5 pF of mirror gates, then pb falls from
vdd and nb rises into the starver gates. A frequency counted from 15 ns
therefore reads about 2% low at ss_cold, and band 0 at 0.3 V gives only
8 rising edges of clk between 15 and 40 ns.

The tune and vtoi benches start from an operating point with the ring held
by .ic, so their bias is settled at t = 0. A band table taken from a cold
start should count edges after 25 ns or later.

## With the quieter V-to-I

i0 now runs at four times its former current through a quarter of the
resistance, and its mirrors carry about twice the gate area, so n0 should
settle faster than before. The start-up time has not been measured again.
