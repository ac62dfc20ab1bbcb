Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked concrete cases
through it at the worst corner and reported only faults they could show. A second reading of the plan later
added cases S1 and S2. The table keeps each finding, how bad it was, what was done about it, and which bench
or run covers it now.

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
     - Pump capacitors sized for ripple, bottom plates carried as wire loads, 85 fF budget on the whole input,
       one inductor tuned at tt.
     - ``harvest`` prints ``rfp_amplitude_v`` and ``input_ff`` at every corner.
   * - R2
     - The AC-coupled switch conducted on every negative peak while open, and rppd bias resistors cost about
       1.4 uW.
     - major
     - Minimum-size MOS leakers hold the switch's coupled nodes, coupling capacitors of 0.3 pF or more.
     - ``harvest`` and ``backscatter`` print ``switch_drain_min_v`` and ``branch_uw``.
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
   * - R22
     - The run counter read one more than the high samples at the decision, and one clock phase was checked.
     - major
     - The counter counts high samples only; a 1 is 7 samples or more. The logic bench sweeps eight clock
       phases with the slicer's delays at both ends of their budgets (0 and 0.5 us falling, 0 and 0.3 us
       rising).
     - ``make logic-bench``. The ``gap`` bench does not yet print the analog delays that these budgets bound
       (carrier edge to envelope crossing); its ``fall_delay_ns`` runs to the RX edge.
   * - S1
     - After a strong field drops to -12 dBm, the envelope falls below the held reference, RX stays low, and
       the reference is never updated again.
     - major
     - The reference is no longer frozen while RX is low: a sampled rppd divider refreshes it every clock, so
       it follows a falling envelope by itself. The transfer timer of the plan is not needed.
     - ``gap_step`` (row ``gap_step_recovery``). Its step does not yet drive RX low, so the recovery is not
       exercised; this stays on the open list.
   * - S2
     - The controller matched at the fifth interrupt and replied while the carrier was still off, so the first
       subcarrier burst was never reflected.
     - major
     - After a match the controller waits for RX to rise before it sets INHIBIT and starts the reply.
     - ``frame`` counts the reflection bursts at the antenna port while the carrier is on.
