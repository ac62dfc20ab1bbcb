Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked concrete cases
through it at the worst corner and reported only faults they could show. Later readings of the plan and the
results added cases S1 to S5. The table keeps each finding, how bad it was, what was done about it, and which
bench or run covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Item
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The pad, the pump capacitors' bottom plates and the switch branch used up the input capacitance before
       any diode was counted, so the series inductor could step RFP up only 1.6 times.
     - blocking
     - Pump capacitors sized for ripple, 85 fF budget on the whole input, one inductor tuned at tt, tuned again
       (56 nH) on the extracted core once it was drawn.
     - ``harvest`` prints ``rfp_amplitude_v`` and ``input_ff`` at every corner on the extracted core;
       ``core_dc`` in ``signoff/rectifier_core.toml``.
   * - R2
     - The AC-coupled switch conducted on every negative peak while open, and rppd bias resistors cost about
       1.4 uW.
     - major
     - Minimum-size MOS leakers hold the switch's coupled nodes, coupling capacitors of 0.3 pF or more.
     - ``harvest`` and ``backscatter`` print ``switch_drain_min_v``. The branch's RF power was measured on the
       schematic core (0.02 uW); on the extracted core its capacitors lose their names and it is not printed.
   * - R3
     - The storage capacitor was sized for one interrupt, and a 50% reply left the supply inside the reset's
       release band.
     - major
     - 150 pF storage, a reply of 2 clocks in 8 for 2 subcarrier periods, then idle. The frame bench loads
       the supply with kit cells that stand for the controller's clock load.
     - ``frame`` prints ``vdd_min_v`` at every corner, held to 0.9 V by the project row ``frame_supply``.
   * - R4
     - A plain three-device sense string trips near 0.83 V at ff 70 C, so the limiter would eat the harvest.
     - blocking
     - Two long-L sense devices near their zero-TC point into a current-comparing gain stage.
     - ``limit`` at every corner, ``harvest`` prints ``limiter_na``.
   * - R5
     - An RC in the sense path lets the supply overshoot past the device rating at a +5 dBm start.
     - blocking
     - No RC in the sense path, the storage capacitor is the dominant pole, the carrier switches on within
       10 ns in the bench.
     - ``limit`` prints ``vdd_max_v`` and ``ring_peaks``.
   * - R6
     - A diode-divider reference that holds through 3 us at fast settles in up to 300 us at slow, so the first
       interrupt after power-up is missed.
     - major
     - A sampled divider shares a small charge packet onto the reference each clock, so it settles in a few
       clocks at every corner. The divider is two rppd resistors, whose ratio does not spread with the corner.
       The specification names a diode divider, so this stays on the open list.
     - ``gap`` at every corner and in six mismatch samples, reference from 0 V, ``gap_fall_delay`` row.
   * - R7
     - A reset released inside another tag's frame parses a false 101, and a mis-framed tag stays deaf.
     - major
     - Arm after 16 samples of RX high, abort after 16 samples high inside a frame, compare at the fifth
       interrupt only, return to idle on a mismatch.
     - ``make logic-bench`` (the ``logic`` bench) releases reset at every clock across frames of all eight IDs,
       and ``measure/frame.py`` fails a ``frame`` run whose first interrupt comes fewer than 16 samples after
       reset release.
   * - R8
     - One MOS threshold plus ramp delay spreads wider than the 0.70 to 0.95 V release window.
     - major
     - PTAT offset that cancels the threshold's drift, centred at 0.82 V, small delay current.
     - ``por_ramp`` and ``por_fast`` at every corner.
   * - R9
     - The frame and start-up runs exceed a 30-minute run limit and CI's aim.
     - major
     - CPU budget per bench, short benches, ``minutes = 60`` on ``frame`` and ``startup``.
     - ``doc/runtime.rst``.
   * - R10
     - The frame run never finished and could not have matched: ngspice lowers ``trtol`` to 1 with any XSPICE
       device, the first protocol made a 78 us run, and the supply started at 0 V (``uic`` left the storage
       cells' inner plates empty), then at 0.43 V (the limiter's shunt gate started at 0 V).
     - blocking
     - ``set xtrtol=7``; the frame starts from an operating point with the supply held at 1.0 V and the
       reset's delay node empty; the compact protocol (16 samples to arm, 1.5 and 5.0 us symbols, two reply
       periods); the run stops once the last reply edge can have come, 51.6 us in.
     - ``frame`` at every corner in CI (rows ``frame_tt``, ``frame`` and ``frame_supply``), run times in
       ``doc/runtime.rst``.
   * - R11
     - The limiter's shunt is a PMOS on a sum of four thresholds: 100 uA of sink at 0.79 V at ff 70 C and at
       1.57 V at ss 0 C, so at fast it sinks 6 mA at the held 1.0 V.
     - blocking
     - Fixed in part. The limiter now trips where VDD exceeds a PTAT ladder reference by two PMOS drops and
       drives an NMOS shunt: in DC it takes 10 uA at 1.103 V (fast) to 1.230 V (slow) and idles at 45 nA at tt
       and 362 nA at fast, so ``harvest``, ``efficiency`` and ``gap_supply`` are met at fast. At +5 dBm from
       cold the supply still reaches 1.375 V at slow, because the reference follows a fast supply rise only
       through a capacitive divider. Four earlier limiters are recorded in ``doc/design_notes.rst``.
     - ``limit``, ``harvest`` and ``gap`` at every corner, the crossings in ``doc/corners.rst``; row
       ``limiter`` stays in ``signoff/pending``.
   * - R12
     - At +5 dBm the devices on RFP see more than the kit allows: 2.6 V gate to drain on the open switch.
     - blocking
     - The overload NMOS is drawn in the core across the switch's coupled nodes and driven by the limiter's
       CLAMP. CLAMP settles at only 0.55 to 0.6 V, because the shunt takes the excess first, so the input stays
       nearly matched and the stress stays.
     - ``limit`` prints ``gate_stress_v``, ``drain_stress_v`` and ``junction_forward_v`` over the settled clamp,
       and the same over the cold start, held by the rows ``gate_stress``, ``drain_stress`` and
       ``junction_forward`` (open: 2.46, 2.46 and 0.56 V at tt).
   * - R13
     - The reset releases on a PMOS plus an NMOS threshold, from 0.545 V (ff 70 C) to 0.934 V (ss 0 C).
     - major
     - The reset releases on one PMOS threshold above a three-stage PTAT offset: 0.799 to 0.849 V at tt, slow
       and fast and 0.759 to 0.893 V over the crossings, 37.9 nW at tt once settled.
     - ``por_ramp`` and ``por_fast`` at every corner (row ``por_release``), the crossings in
       ``doc/corners.rst``.
   * - R14
     - The slicer's reference is an rppd divider that ends about 30 mV above the envelope, and the comparator
       has about 24 mV of built-in offset and 33 mV of mismatch sigma.
     - major
     - Two diode-divider slicers with a held and force-refreshed reference were built and are not in this
       version: the first gave 124 to 131 mV of margin but drew 408 nA and missed one of six mismatch samples,
       the second drew 51.7 nA but gave no edge at slow at -12 dBm (``doc/design_notes.rst``).
       ``gap`` now prints ``margin_mv`` and the analog delays, held by ``gap_fall_delay`` (500 ns) and
       ``gap_rise_delay`` (300 ns).
     - ``gap`` at every corner and in six mismatch samples at -12 and +5 dBm, ``gap_step``; rows
       ``gap_falling_mismatch``, ``gap_rising_mismatch``, ``gap_step_recovery`` and the part ``slicer_divider``
       in ``signoff/pending``.
   * - R15
     - Measurements that could print a wrong figure: ``gap.vdd_min_v`` was the starting value, fixed RX levels
       missed a dip to mid-supply at 1.32 V, a missing edge raised an error, and a factor of 2 in several
       thresholds passed the tests.
     - major
     - The supply's lowest point is taken from the carrier stop on; RX edges are counted at 0.6 and 0.8 of the
       supply; a missing edge prints 0; ``gap_step`` asks RX to drop and come back. Tests use unequal counts
       in both orders, a dip to mid-supply at 1.32 V, and a factor of 2 either way in the burst threshold, the
       release fraction, the limit bench's step and settling windows and the gap thresholds.
     - ``make measure-test``.
   * - R16
     - At a 50 ps step the harvest current read 6% low, and the notes claimed 2% with a ``reltol`` the
       configuration does not set.
     - major
     - ``harvest`` and ``backscatter`` step at 12.5 ps (within 0.5% of 6.25 ps on the tuned extracted core),
       ``core_dc`` at 6.25 ps; the notes now say what was measured.
     - The step check in ``doc/runtime.rst``: ``gap``, ``gap_step``, ``limit``, ``startup`` and ``frame`` were
       also run at 25 ps at tt; events are unchanged, and supply levels read 1 to 3% low at 50 ps.
   * - R17
     - The logic bench could not fail CI, and the reset test could not see an output that reset leaves unknown.
     - major
     - The bench starts with every input and register unknown, counts unknown outputs at any time after reset
       is first asserted, and exits non-zero when ``failures`` or ``unknowns`` is above 0.
     - ``make logic-bench`` (rows ``logic_bench`` and ``logic_reset``).
   * - R18
     - The controller deck stated its clock load as 25 nA, where 338 fF at 1.92 MHz draws 0.65 uA.
     - minor
     - The comment now gives the measured 0.70 uA at 1.0 V, and the load stays in the frame bench's supply.
     - ``make controller-deck`` prints ``clock_load_nw``; ``frame.vdd_min_v``.
   * - R19
     - The frame's supply budget of 3 uA at the worst corner missed the five interrupts, which leave the load on
       the storage capacitor for half the frame.
     - blocking
     - Delivered current budgeted at 6 uA at the worst corner. The extracted core delivers 9.9 uA at tt; at fast
       the limiter, not the harvest, sets the supply.
     - ``frame.vdd_min_v`` at every corner (row ``frame_supply``, open at fast).
   * - R20
     - A zero-TC string at the trip passes about 0.43 uA at 1.0 V, against a 50 nA idle budget, and a string
       small enough for 50 nA is too slow to move the overload gate.
     - major
     - The limiter's sense runs on a ladder at about 1.7 nA a unit: 45 nA at 1.0 V at tt and 369 nA at fast in
       ``harvest``. Its release is slow: the shunt current falls to 10% 0.35 to 0.41 us after the supply drops
       below the trip, against the plan's 50 ns (block deck).
     - ``harvest`` prints ``limiter_na``; row ``blocks_power``.
   * - R21
     - The overload path acts only once VDD reaches the trip, so a +5 dBm cold start sees the full swing.
     - major
     - Stated, not bounded: ``limit`` prints the cold-start figures (2.54 V gate and 2.55 V drain at tt) and
       the datasheet gives them.
     - ``limit``'s ``startup_gate_stress_v``, ``startup_drain_stress_v`` and ``startup_junction_forward_v``.
   * - R22
     - The run counter read one more than the high samples at the decision, and one clock phase was checked.
     - major
     - The counter counts high samples only; a 1 is 7 samples or more. The logic bench sweeps eight clock
       phases with the slicer's delays at both ends of their budgets (0 and 0.5 us falling, 0 and 0.3 us
       rising).
     - ``make logic-bench``; ``gap`` prints the analog delays (rows ``gap_fall_delay`` and
       ``gap_rise_delay``).
   * - R23
     - The 1% step rule for RF figures was argued, not shown.
     - minor
     - ``harvest`` and ``backscatter`` were run at 25, 12.5 and 6.25 ps on the tuned extracted core, and
       ``core_dc`` at 6.25 and 3.125 ps.
     - The step check in ``doc/runtime.rst``.
   * - S1
     - After a strong field drops to -12 dBm, the envelope falls below the held reference, RX stays low, and
       the reference is never updated again.
     - major
     - The reference is no longer frozen while RX is low: a sampled rppd divider refreshes it every clock, so
       it follows a falling envelope by itself. The transfer timer of the plan is not needed.
     - ``gap_step`` (row ``gap_step_recovery``), which now asks RX to drop and come back. The step never drives
       RX low with this reference, so the row reads 0 and stays in ``signoff/pending``.
   * - S2
     - The controller matched at the fifth interrupt and replied while the carrier was still off, so the first
       subcarrier burst was never reflected.
     - major
     - After a match the controller waits for RX to rise before it sets INHIBIT and starts the reply.
     - ``frame`` counts the reflection bursts at the antenna port while the carrier is on.
   * - S3
     - A 10 us drop to 0.4 V with 1 or 10 us edges did not re-arm the reset.
     - major
     - A brown-out comparator on the trickle-biased offset clears the delay node.
     - ``por_drop``, row ``por_rearm_edges``.
   * - S4
     - Results tables came partly from an earlier run; the +5 dBm supply row was stated for cold starts only.
     - minor
     - Tables generated from the CI report of the commit they name; the carrier's return stated.
     - ``measure.results``; ``signoff/pending``.
   * - S5
     - At slow the reset missed a drop within 20 us of release: its brown-out bias came from nodes driven to
       -3 V.
     - major
     - One master bias, stepped down at release; the load gate held on a capacitor.
     - ``por_early_drop``, row ``por_rearm_early``.
