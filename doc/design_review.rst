Design review
=============

The plan was reviewed before any circuit was drawn, and reviewed again from the
specification alone. Each finding below names the case that failed on paper,
the change made and the test or run that covers it. Findings R1 to R11 come from
the first review, C1 and C2 from the second.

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
     - Loop of 100 pF, 7.5 kohm, 30 uA and Cn 0.75 pF, with a preset of the filter at enable.
     - Pending: the model (pm_n24, pm_n36 and the sampling-delay test) is not built yet. lock_time runs at every corner.
   * - R7
     - The filter's discharge could not be built from the filter's ports, and relock was never simulated.
     - medium
     - The pump holds the filter capacitor at 0 V while en is low and presets it while preset is high.
     - ``make relock`` at tt, which writes the page "Relock at tt". Both cases were met in its run with the trapezoidal deck: relock 2.61 us after 500 ns of en low (vctrl 0.1 mV before en rose) and 3.19 us after the reference stopped for 1 us.
   * - R8
     - The jitter budget does not close at ss_hot.
     - high
     - Budget at ss_hot with a ring of -99 dBc/Hz at 1 MHz from 800 MHz.
     - Pending: the model is not built yet.
   * - R9
     - A ripple of 49 uV sits at the numerical floor of a transient at reltol 1e-3, and the loop run is long.
     - high
     - reltol 1e-4 to 4.6 us, and a 12.5 MHz floor figure that must lie 10 dB under the tone. Where it does not, the spur is reported as the bound that the floor sets.
     - The project row spur_floor on the loop bench, a unit test recovering a 50 uV tone on 0.5 V, and the slice timing in the note "Loop bench run time". With the 7474-style PFD the ripple at tt lay only 2.8 dB above the floor. With the single-phase PFD and gear integration it lies 20.4 dB above it at tt (note "Spur below the numerical floor at tt").
   * - R10
     - 100 aF from a 25 MHz net into vctrl or a notch midpoint alone gives -57 dBc, and the notch does not act on it.
     - high
     - At most 100 aF in all into those three nodes, the twin-T and vctrl shielded.
     - Pending: the drawn core is not built yet.
   * - R11
     - A plain counter misses 1.0 ns at the slow corner.
     - high
     - The divider has at most two gates between flip-flops.
     - Pending: the divider's flow is not built yet. The first RTL already has a registered terminal count.
   * - C1
     - Coupling between separately extracted pfd, cp and lf is in no netlist, so 0.5 fF from refb to vctrl passes the spur row on a failing core.
     - high
     - The drawn core is placed and routed as one cell with its ref_in, refb, fb and vctrl routes, and is extracted whole with coupling capacitance.
     - Pending: the drawn core is not built yet. The rule stands in the pending list (core_coupling) until the core is drawn.
   * - C2
     - With the ring current falling with frequency, jitter at N = 24 rises to 8.1 ps at tt against 8 ps.
     - high
     - The band word switches the ring's load capacitance, so the ring current at 600 MHz stays near its 800 MHz value, and jitter is budgeted at N = 24.
     - The tune bench at tt: 600 MHz falls in band 0 and 800 MHz in band 1, both near vctrl = 0.50 V, where the VCO draws 1.66 mA in either band. Pending: the model's jitter at N = 24 is not built yet.
