# Divider flow under make's job server

Seen: in the `.ci/run` of commit 30de99b the flow bench failed at once. The
flow's log held "No rule to make target .../2_1_floorplan.sdc, needed by
.../2_floorplan.sdc" and "Waiting for unfinished jobs", although the bench
calls the flow's make without -j. The same bench had passed under `signoff
sim`.

Cause: `make test` runs the five configurations with -j 5, and MAKEFLAGS
carries the job server down through `signoff run` and the bench into the
flow's own make, which then builds its floorplan targets in parallel and races
on them.

Fix: benches/flow.py calls the flow with MAKEFLAGS, MFLAGS and MAKELEVEL taken
out of its environment. `MAKEFLAGS=-j5 signoff sim signoff/krespur.toml flow
--corner tt` then gave setup slack 0.1032 ns, hold slack 0.1164 ns and no
violations, as before.
