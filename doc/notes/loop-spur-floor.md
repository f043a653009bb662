# Spur below the numerical floor at tt

At tt the twin-T attenuates 25 MHz by 78 dB, and the loop run left 1.4 uV of
25 MHz ripple on vctrl (205 uV at cp_out). Over the same window the 12.5 MHz
amplitude, which has no source in the loop, was 1.1 uV, and the spectrum near it
is flat from 11 to 14 MHz, so it is numerical noise of the transient at
reltol 1e-4. Removing a linear trend and integrating the waveform on its own
time points in place of a resampled grid gave the same figures, so the floor is
in the waveform, not in the measurement.

With the ripple within 10 dB of the floor the spur cannot be read from the
ripple. The loop bench then reports the spur for a ripple 10 dB above the floor
(-83 dBc at tt), which bounds it from above, prints spur_resolved = 0, and the
spur_floor row fails and stays open. A tighter transient (trtol or reltol) can
lower the floor at two to three times the run time.

With xtrtol=7 (the note on the loop bench over its time limit), the `.ci/run` of
the commit "Bench time limits for this machine's speed" gave at tt 1.58 uV of
25 MHz ripple over a 1.15 uV floor (2.8 dB, bound -82.5 dBc). At ss_hot, ss_cold
and ff_cold the ripple was 34, 99 and 7.6 uV, 19 to 47 dB above the floor, and
the spur was resolved: -65.9, -56.2 and -74.1 dBc.

With the PFD's new flip-flops and trapezoidal integration (note "Loop bench
over its time limit"), `signoff sim signoff/krespur.toml loop` at each corner
gave at tt 1.34 uV of ripple over a 0.91 uV floor (3.4 dB, bound -84.5 dBc).
At ss_hot, ss_cold and ff_cold the ripple was 35, 98 and 8.7 uV over floors of
0.55, 0.56 and 1.22 uV, 36, 45 and 17 dB above them, and the spur was resolved
at -65.6, -56.3 and -72.9 dBc.

Those runs used the trapezoidal rule. A gear run at tt with the same PFD
(otherwise the loop bench as committed) gave 1.19 uV of ripple over a floor of
0.11 uV, 20.4 dB, and a resolved spur of -92.1 dBc. The earlier gear runs,
with the 7474-style PFD, had a floor of 1.15 uV. Why the floor fell with the
new PFD was not studied; one run of each was compared. The loop deck stays on
gear, and the row is met at tt in that run.

In the `.ci/run` of commit "Loop deck back on gear integration" the ripple
stood 20.4 dB above the floor at tt (1.19 uV over 0.11 uV), 19.7 dB at ss_hot,
30.4 dB at ss_cold and 17.2 dB at ff_cold, and spur_floor was met at every
corner.
