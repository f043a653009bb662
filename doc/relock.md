# Relock at tt

`make relock` (benches/relock.py) runs two schematic transients at tt, N = 32,
and rewrites this page with their results: enable low for 500 ns after lock
(vctrl must fall under 50 mV) followed by relock within 4 us, and the reference
stopped for 1 us and restarted, followed by relock within 4 us.

It has not been run yet. Each transient covers about 7.5 us of the whole loop,
roughly 1.5 to 2 hours of one core.
