# Loop bench run time

A 300 ns slice of the whole loop from cold start was timed at tt before the
bench's time limit was set (`python3 benches/loop.py --slice 300`, gear,
reltol 1e-4, print step 20 ps). The slice ran with a draft of the VCO of 47
devices and the first-cut pump and PFD, about 250 MOS devices in all. It took
212 s of one core for 35,131 output points, about 6 ms a time point, which puts
the full 4.6 us run at about 54 minutes.

The first whole run at tt took longer than the slice predicts, because the
machine ran four loop corners and the block benches side by side. The bench's
limit is therefore set to 110 minutes, and CI runs the four corners in
parallel. The PFD's two flip-flops (about 110 devices) and the pump (about 90)
cost more than the ring itself per time point, so a leaner PFD is the first
place to save time.

Later runs on this machine were slower: a 300 ns slice took 447 s, and four
corners run side by side did not finish within 110 minutes. The note on the
loop bench over its time limit gives the cause (trtol lowered to 1 by the
XSPICE devices) and the fix, which brings the slice to 229 s.
