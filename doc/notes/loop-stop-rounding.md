# Loop bench stopped on its own window

The first CI run with the loop's stop at 3.6 us simulated every corner and then
stopped before any figure was printed: the spur window's end lay outside the
data. The stop had been passed through the command line in ns, and 3.6e-6 s
read back as 3600.0000000000005 ns gave a window ending at
3.6000000000000003e-06 s, 0.3 fs past the last time point of the run. At 4.6 us
the same round trip happens to be exact, so it never showed before.

The bench now takes its stop from the constant unless one is given, checks that
the run ended within 1 ps of it, and ends the window on the run's last time
point. The waveforms of that CI run at tt, ss_hot and ss_cold were analysed
afterwards with the fixed code, and their figures are in the README.
