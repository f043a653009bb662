# Preset driver slow at ss_cold

Seen: in the loop bench at ss_cold (`.ci/run` of commit 30de99b, extracted
core), vctrl stood at 0.412 V and cp_out at 0.445 V when preset fell at
0.41 us, while the pump's DC sweep with preset high puts the preset level at
0.478 V. At tt the same run had reached 0.522 V against a level of 0.532 V.
The lock model, which drives hold with the preset's DC current, reaches its
level at ss_cold and locks 8.8% later than the transistors (design note
"Lock model").

A scratch transient of cp and lf alone (extracted, ss_cold, preset raised at
90.5 ns, not a project testbench) shows the cause. The preset's tail gate vtp
starts at vdd and comes down only to 0.570 V at 110 ns, 0.529 V at 210 ns and
0.518 V at 410 ns, against ibias at 0.502 V. hold rises by only 31 mV in the
first 45 ns and then at about 170 uA into the filter, where the DC sweep gives
257 to 272 uA from 0.1 to 0.3 V, and it ends preset at 0.468 V. At tt the same deck brought hold to
0.531 V.

Cause: xpre_tail_on, a 1/0.13 um PMOS whose gate is presetb, passes ibias
(about 0.5 V) to the gate of the 12/1 um tail. With 0.5 V from gate to source
it sits near its threshold at -40 C, so the tail's gate, pulled to vdd by
xpre_tail_off while preset is low, takes most of the preset to come down, and
the tail current and the source's 20:1 mirror of it follow.

Fix, not made: keep the tail's gate on ibias at all times and switch the tail
at its source with a PMOS driven by presetb, which then switches a full vdd,
or pass ibias through a transmission gate. The pump is drawn and its rows rest
on its extraction, so the change waits for the pump's next design. The lock
time at ss_cold (1.76 us) is not at risk, but the loop starts there with vctrl
about 65 mV under the preset level.
