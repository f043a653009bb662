Design review
=============

The plan was reviewed before any circuit was drawn, and reviewed again from the
specification alone. Each finding below names the case that failed on paper,
the change made and the test or run that covers it. Findings R1 to R11 come from
the first review, C1 and C2 from the second, and L1 to L19 from the review of
the first loop.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Four bands of x1.35 with 10% overlap leave 580 MHz unreached at ff_cold and 920 MHz at the slow corners.
     - high
     - Each band spans at least x1.40 over 0.3 to 0.75 V, from at most 460 MHz to at least 1240 MHz at tt.
     - The tune bench at every corner (reach_580, reach_920) and its per-band table of f(0.3 V), f(0.75 V) and f(vdd).
   * - R2
     - A band chosen by its mid-range frequency cannot reach 700 MHz at tt, and no band qualifies at -22%.
     - high
     - The band maximises min(f_target / f(0.3 V), f(0.75 V) / f_target), and none is chosen under a 3% margin.
     - Unit tests of the band choice in tests/test_measure.py, and the project row vctrl_locked on the loop bench.
   * - R3
     - At 1.08 V a single-polarity V-to-I stops following over part of 0.3 to 0.75 V.
     - high
     - Complementary V-to-I whose NMOS and PMOS input currents add, with at most 0.2 pF input.
     - The vtoi bench at ss_cold and ff_cold (project row vtoi_monotonic), and tune points at 0.45 and 0.6 V.
   * - R4
     - A plain cascoded pump stack leaves saturation at the ends of the control range at ss_hot.
     - high
     - Replica-bias pump whose amplifier holds a replica stack at vctrl, with its own stability row.
     - The replica bench (replica_stability) and the cp bench without samples (cp_systematic, cp_headroom). The replica loop holds the up current to within 0.7% of the down current at every corner, but cp_headroom is still open (-134 mV at ss_hot).
   * - R5
     - Large switched mirror devices give a dead zone near 1 ns and a 25 MHz tail of about -33 dBc.
     - high
     - Small, equal switched source nodes, matching area in unswitched devices, reset delay at least three times the pump's turn-on at ss_cold.
     - The pumpgain bench at ss_cold and ff_cold (pump_gain_slope, pump_dead_zone), and the 25 MHz amplitudes at cp_out and vctrl printed by the loop bench.
   * - R6
     - Without the PFD's sampling delay and the VCO's input the plan's margin falls to 41 deg at the worst corner.
     - high
     - Loop of 100 pF, 7.5 kohm, 30 uA and Cn 0.75 pF, with a preset of the filter at enable. The filter is now 90 pF and 6.8 kohm (L19).
     - pm_n24 and pm_n36 on the model bench at every corner, the sampling-delay test as L11 corrects it, and lock_time at every corner.
   * - R7
     - The filter's discharge could not be built from the filter's ports, and relock was never simulated.
     - medium
     - The pump holds the filter capacitor at 0 V while en is low and presets it while preset is high.
     - ``make relock`` at tt, which writes the page "Relock at tt". Both cases were met in its run with the trapezoidal deck: relock 2.61 us after 500 ns of en low (vctrl 0.1 mV before en rose) and 3.19 us after the reference stopped for 1 us.
   * - R8
     - The jitter budget does not close at ss_hot.
     - high
     - Budget at ss_hot with a ring of -99 dBc/Hz at 1 MHz from 800 MHz.
     - The model bench's jitter at every corner and the lone-resistor test in tests/test_loopmodel.py. The row is open: the V-to-I's noise sets the estimate (L1).
   * - R9
     - A ripple of 49 uV sits at the numerical floor of a transient at reltol 1e-3, and the loop run is long.
     - high
     - reltol 1e-4 to 4.6 us, and a 12.5 MHz floor figure that must lie 10 dB under the tone. Where it does not, the spur is reported as the bound that the floor sets.
     - The project row spur_floor on the loop bench, a unit test recovering a 50 uV tone on 0.5 V, and the slice timing in the note "Loop bench run time". With the 7474-style PFD the ripple at tt lay only 2.8 dB above the floor. With the single-phase PFD and gear integration it lies 20.4 dB above it at tt (note "Spur below the numerical floor at tt").
   * - R10
     - 100 aF from a 25 MHz net into vctrl or a notch midpoint alone gives -57 dBc, and the notch does not act on it.
     - high
     - At most 100 aF in all into those three nodes, the twin-T and vctrl shielded.
     - The row core_coupling in the core's own configuration (benches/coupling.py on the core's extraction, at every corner), and the planted layout fault refb_beside_vctrl, which routes refb beside vctrl and must fail that row (design note "Core layout").
   * - R11
     - A plain counter misses 1.0 ns at the slow corner.
     - high
     - The divider has at most two gates between flip-flops.
     - The flow bench (benches/flow.py) takes the divider through the PDK's stock OpenROAD flow at 1.0 ns and times the routed block at the slow and fast corners with a 5% derate, in the rows divider_setup, divider_hold and divider_routed (0.103 ns of setup slack, 0.116 ns of hold slack and no violations in `signoff sim` of commit caa14e2; design note "Divider bench, reset test and flow").
   * - C1
     - Coupling between separately extracted pfd, cp and lf is in no netlist, so 0.5 fF from refb to vctrl passes the spur row on a failing core.
     - high
     - The drawn core is placed and routed as one cell with its ref_in, refb, fb and vctrl routes, and is extracted whole with coupling capacitance.
     - The core is drawn as one cell (krespur/layout/core.py) and extracted whole; the loop bench simulates its folded extraction, and the row core_coupling reads its wiring capacitors (design note "Core layout").
   * - C2
     - With the ring current falling with frequency, jitter at N = 24 rises to 8.1 ps at tt against 8 ps.
     - high
     - The band word switches the ring's load capacitance, so the ring current at 600 MHz stays near its 800 MHz value, and jitter is budgeted at N = 24.
     - The tune bench at tt: 600 MHz falls in band 0 and 800 MHz in band 1, both near vctrl = 0.50 V, where the VCO draws 1.66 mA in either band. The model bench prints jitter at N = 24 at every corner (58.7 ps at ss_hot, where the row is open).

Review of the first loop
------------------------

The loop as first built was read block by block against its waveforms at the
four corners, and the revised plan was read again. Findings L1 to L19 come from
those readings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Kvco/N at the locked point is 32.5 MHz/V at tt and 40.5 MHz/V at ff_cold against 22 MHz/V +-30%, so the jitter row has little or no margin on paper.
     - high
     - The loop is settled on the model's figures from measured Icp, Kvco, ring and filter noise before lf is drawn (at most 7 ps and at least 48 deg as design targets).
     - The model bench at every corner (pm_n24, pm_n36, jitter), with every rppd's noise printed. Margin is met (50.2 deg or more). The quieter V-to-I took the estimate from 44 to 59 ps down to 17.3 to 19.9 ps, of which it still gives 71 to 81%, so the jitter row stays open and the filter was chosen for its settling (design notes "V-to-I noise and the band switches" and "Loop filter set by its settling tail").
   * - L2
     - While preset is high the PFD keeps up asserted, so the loop starts 0.25 V above the preset level and overshoots to 1020 MHz at tt.
     - medium
     - The PFD is held in reset while preset is high (its preset input joins en and the reset delay in the reset gate).
     - lock_time at every corner in the loop bench, which prints the peak output frequency after enable (peak_mhz). With the quieter VCO, 800 MHz lies in band 2 at 0.368 V at tt, 0.15 V under the preset level, so the output still peaks at 948 MHz there and locks at 2.49 us (design note "Loop filter set by its settling tail").
   * - L3
     - The pump's down cascode is 134 mV out of saturation at 0.3 V at ss_hot.
     - high
     - Corrected by L15.
     - cp_headroom stays open with its best figure, -122 mV at ss_hot. cp_source_margin, cp_flat and cp_mismatch hold the stack.
   * - L4
     - The loop bench took 67 to 105 minutes a corner, and CI 107 of its 120 minutes.
     - high
     - A shorter loop run with a settled spur window, every planted fault aimed at a short bench, and the loop bench's limit below CI's.
     - The loop bench's shorter run and its time limit, the interval ratio in the note "Loop bench over its time limit", and every bench's minutes in the closing record of the CI run.
   * - L5
     - Relock was shown with a deck that the loop bench no longer uses.
     - medium
     - ``make relock`` is run again on the final circuit and recorded with its commit.
     - Pending: ``make relock`` has not been run on the present circuit. The relock page still names the trapezoidal deck of its run.
   * - L6
     - The VCO's supply pushing is unknown, while the chip's supply carries the converter's ripple.
     - medium
     - None in the rows. The figure belongs in the datasheet.
     - The tune bench prints the pushing in the band that holds 800 MHz with the most margin, at 0.525 V control and vdd +-50 mV (pushing_mhz_per_v). In the CI run of commit 748ee05 it was 342 MHz/V at tt, 697 MHz/V at ss_hot, 1065 MHz/V at ss_cold and -264 MHz/V at ff_cold, for the datasheet.
   * - L7
     - Magic extracts every gate finger as a device, so the drawn pump would take the loop to about 313 instances and past CI's limit.
     - high
     - Devices drawn with as few fingers as the finger-width limit allows, the extracted core's loop timed against the first loop's deck, and a folded project netlist where that is not enough.
     - Every device is drawn with fingers of at most 10 um (design note "Charge pump layout"), and the benches simulate Magic's extraction with the fingers folded back (tools/fold.py). Over 1.5 to 1.8 us the folded core's loop costs 1.01 of the first loop's deck, about 0.82 for a whole run (note "Loop bench over its time limit").
   * - L8
     - Resistor noise taken at 300 K for every corner understates ss_hot by 1.15 times.
     - medium
     - The model takes each corner's own temperature into every 4kT and every .noise run.
     - tests/test_loopmodel.py runs two corners of unequal temperature in both orders. The model bench runs each .noise at the corner's own temperature.
   * - L9
     - At ss_hot 900 MHz falls near the top of band 2, where Kvco/N is about 55% under typical and the built loop reaches about 8.6 ps.
     - high
     - The model runs every pair of N and corner with that N's own band and locked vctrl.
     - The model bench prints band, locked vctrl, Kvco, crossover, margin and jitter for N = 24, 32 and 36 at every corner.
   * - L10
     - A coupling row that sums only ref_in, refb and fb misses the PFD's own 25 MHz nets, which lie nearest the filter.
     - medium
     - Coupling into vctrl and the notch's two midpoints is summed from every core net with a 25 MHz fundamental, weighted by it.
     - The row core_coupling weights every net's coupling into vctrl, xlf_mr and xlf_mc by its 25 MHz amplitude from a transient of the core (benches/coupling.py).
   * - L11
     - The sampling delay's test window of 7 +- 1 deg cannot pass at the loop's own crossover.
     - medium
     - The delay's cost is tested against wc T/2 at the model's own crossover.
     - tests/test_loopmodel.py tests the delay's cost against wc T/2 at the model's own crossover.
   * - L12
     - The output's periods alternate by about 10 ps between even and odd edges, because ck_out was buffered from ck, whose load is the prescaler's state-dependent input.
     - high
     - ck_out has its own tap of the ring, and every ring node carries one equal tap inverter.
     - The project row output_even_odd on the loop bench, at every corner.
   * - L13
     - The spur row reads the 25 MHz fundamental alone, while the DPWM sees the reference's harmonics as edge error too.
     - medium
     - The loop bench reads the spurs at 2 and 3 times fref from the same window and the pump pulses' widths at the window's start and end.
     - The project row spur_harmonics on the loop bench, which also prints the up and down pulse widths at the window's start and end, and the output's periodic edge error over one reference period (edge_error_pp_ps, edge_error_rms_ps) for the datasheet.
   * - L14
     - The pump steered its current at the cascode's drain and was no longer the source-switched pump of the block list.
     - high
     - A source-switched pump with its switched nodes clamped while off and the matching area in unswitched devices.
     - cp_systematic, cp_headroom, cp_mismatch and the pumpgain rows at their corners, with the attempts in the design note "Source-switched pump with clamped nodes", and cp_systematic_crossed at fast transistors, 1.08 V and 125 C, where the preset sink's leakage on hold had unbalanced the pump (design note "Pump balance at fast, hot, low-supply corners"). On the extracted pump the slope error rose to 16.2% at ss_cold through coupling between the up and down control spines, which were drawn apart (design note "Pump gain slope on the extracted pump"). At the same crossing the down reference leaves saturation and pump_gain_slope_crossed stays open.
   * - L15
     - Two saturated devices and a switch do not fit in 0.3 V at ss_hot, so cp_headroom cannot be met by sizing.
     - high
     - 50 mV of margin on the current-setting devices, a wide-swing cascode bias, and the output current held within 2% for out +-40 mV about 0.3 and 0.75 V.
     - The project rows cp_source_margin (at least 50 mV) and cp_flat (at most 2%) at every corner, and cp_headroom, which stays open.
   * - L16
     - A source switch's node held near its on level leaks a fifth of Icp, and one left to drift costs tens of fC at every switching.
     - high
     - The off-state node is clamped to a replica level just past cut-off.
     - The project row pump_q0 (at most 10 fC) at ss_cold, ff_cold and ss_hot.
   * - L17
     - The switched sources' channel charge lands on vbp and vbn at every switching.
     - high
     - Antiphase dummies or capacitance on the bias lines.
     - The pumpgain bench prints the excursions of vbp and vbn, and pump_q0.
   * - L18
     - A timing slice from cold start ends inside the preset and times no pump edge.
     - medium
     - Decks are timed side by side over the same interval after the first fb edge.
     - The interval ratio of the first loop's deck and the present one in the note "Loop bench over its time limit".
   * - L19
     - A shorter run reads a spur window that is still settling, 6 dB high at tt.
     - medium
     - The loop bench prints the 25, 50 and 75 MHz ripple over each half of its window, and a project row holds the halves within 1 dB.
     - The project rows spur_window_settled (at most 1 dB) and spur_window_locked on the loop bench, at every corner. The loop's slowest pole sets the tail, so the filter moved to 90 pF and 6.8 kohm (0.37 us in place of 0.6 us at tt). spur_window_settled stays unmet after three recorded attempts. The tail follows the preset's distance from the locked level, and a preset at each corner's own locked level settles ss_cold (0.38 dB) but leaves 2.36 dB at tt, where hold still ended preset 15 mV high, so the window needs a preset within about 5 mV or about 1.3 us more of the loop bench, which CI's time does not allow (design note "Loop filter set by its settling tail").
