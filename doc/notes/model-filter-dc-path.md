# Model bench lost the filter's operating point

Seen: in the `.ci/run` of commit 8c57fb3, the first with the estimated wire
loads taken out of lf, the model bench stopped at every corner with "operating
point did not converge" on its filter deck, so pm_n24 and pm_n36 had no value.
ngspice reported a singular matrix at xlf.mr and failed gmin and source
stepping.

Cause: the filter deck drives lf's input from a current source alone. At dc
in, cap, mr and out are joined to each other by resistors and to ground only
through capacitors, so the network has no dc path. With the wire-load
capacitors in lf the same deck converged; without them it did not. The same
deck at tt gave no warning with the loads and eight without them.

Fix: the deck ties in to ground through 1 Tohm with noisy=0. At the sweep's
lowest frequency the 90 pF capacitor is 1.8 Mohm, so the resistor moves the
transimpedance by about 2 ppm and adds no noise. The model bench at tt then ran
on the folded extraction of lf (`signoff sim signoff/krespur.toml model
--corner tt`: pm_n24 50.15 deg, pm_n36 51.6 deg, jitter 19.7 ps).
