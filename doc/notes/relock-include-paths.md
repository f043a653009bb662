# Relock bench could not find its includes

Seen: the first two runs of `make relock` this session stopped at once; ngspice
could not find build/relock/header.spice, and then
build/relock/enable/krespur.spice.

Cause: benches/relock.py wrote relative paths into its decks, and ngspice reads
an include relative to the deck that names it, not to the working folder.

Fix: the bench resolves its work folder to an absolute path once, before any
deck is written.
