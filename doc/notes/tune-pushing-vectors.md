# Supply pushing lost between tune runs

Seen: the first tune bench with the supply-pushing runs (`signoff sim
signoff/krespur.toml tune --corner tt`) failed at every corner with "&f_high:
no such variable", and with it reach_580 and reach_920 went unmeasured.

Cause: each frequency was stored with a plain `let` after its transient, so it
lived in that transient's plot, and the `destroy all` before the next run
removed it.

Fix: f_high and f_low are declared in the const plot at the start, with the
band table, and each run writes `const.f_high` or `const.f_low`. The rerun
printed 342 MHz/V at tt in band 2.
