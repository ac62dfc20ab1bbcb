Corners and crossings
=====================

CI judges every row at the three corners of the specification: tt (27 C), slow (ss, 0 C, 0.9 V, worst-case
passives) and fast (ff, 70 C, 1.32 V, best-case passives). Process and temperature can also fall the other way
round, and the passives need not follow the transistors, so each block's shortest bench was run once more,
outside CI, at the crossings that the specification's ranges allow:

.. list-table::
   :header-rows: 1
   :widths: 14 14 10 10 16

   * - Crossing
     - Process
     - Temperature
     - Supply
     - Passives (res, cap)
   * - ss70
     - ss
     - 70 C
     - 0.9 V
     - worst case
   * - ff0
     - ff
     - 0 C
     - 1.32 V
     - best case
   * - ff70low
     - ff
     - 70 C
     - 0.9 V
     - best case
   * - ssbcs
     - ss
     - 0 C
     - 0.9 V
     - best case
   * - ffwcs
     - ff
     - 70 C
     - 1.32 V
     - worst case

The supply column sets only the bench clock's level. The source-fed benches (``harvest``, ``backscatter`` and
``core_dc``) hold the supply at 1.0 V at every corner, and harvested supplies follow the circuit. The runs used a scratch copy of
``signoff/frontend.toml`` with these corners added, through ``signoff sim``; their figures are schematic
figures unless a row says otherwise.

Power-on reset
--------------

``por_ramp`` (100 us ramp to 1.0 V, then a 10 us drop to 0.4 V whose edges take 100 ns), ``por_drop`` (the same
drop with edges of 1 us and of 10 us), ``por_early_drop`` (a 1 us ramp, and 10 us after the supply reaches
1.0 V the drop with 1 us edges) and ``por_fast`` (1 us ramp), the reset alone with its kit buffer load, on the
reset of this version (one PMOS threshold above a three-stage PTAT offset, and a brown-out comparator on the
same offset whose load gate is held on a capacitor). Single-bench runs at 5 ns steps; the crossings through the
scratch configuration. Power is ``por_ramp``'s mean from 20 to 50 us after the ramp; a scratch run of the reset
alone, held at 1.0 V, read the same within 0.1 nW from 300 to 400 us.

.. list-table::
   :header-rows: 1
   :widths: 11 11 11 11 11 13 13 11

   * - Corner
     - Release on the ramp (V)
     - Asserted again, 100 ns edges
     - Asserted again, 1 us edges
     - Asserted again, 10 us edges
     - Asserted again, drop 10 us after the fast ramp
     - Release after 1.0 V on the fast ramp (us)
     - Power at 1.0 V once settled (nW)
   * - tt
     - 0.828
     - yes
     - yes
     - yes
     - yes
     - 0.62
     - 37.9
   * - slow
     - 0.849
     - yes
     - yes
     - yes
     - yes
     - 0.94
     - 32.1
   * - fast
     - 0.799
     - yes
     - yes
     - yes
     - yes
     - 0.45
     - 77.7
   * - ss70
     - 0.893
     - yes
     - yes
     - yes
     - yes
     - 1.11
     - 27.7
   * - ff0
     - 0.759
     - yes
     - yes
     - yes
     - yes
     - 0.31
     - 51.2
   * - ff70low
     - 0.799
     - yes
     - yes
     - yes
     - yes
     - 0.45
     - 77.7
   * - ssbcs
     - 0.846
     - yes
     - yes
     - yes
     - yes
     - 0.77
     - 32.1
   * - ffwcs
     - 0.801
     - yes
     - yes
     - yes
     - yes
     - 0.57
     - 77.7

The release stays inside the specification's 0.70 to 0.95 V at all eight conditions (0.759 to 0.893 V), and
the reset is asserted again after the drop at every edge rate and condition, also when the drop follows the
fast ramp by 10 us. ff70low equals fast, because the benches ramp the supply to 1.0 V whatever the corner's
supply. The first cut's reset, a PMOS and an NMOS threshold in series, released at 0.545 V at fast and ff70low.

Scratch decks of the reset alone (1 kohm and 10 pF source, 5 ns steps) took the same reset at the eight
conditions further:

- A drop to 0.4 V for 10 us, 5, 10, 20, 40 and 80 us after the 1 us ramp reaches 1.0 V, with edges of 10 ns,
  100 ns, 1 us and 10 us: asserted again in all 160 runs.
- The drop of ``por_ramp`` moved to 105 and 110 us (20 to 30 us after the release, 1 us edges), and at
  150 us with 10 ns, 1 us and 10 us edges: asserted again in all 40 runs.
- Three swings between 0.9 and 1.32 V after the fast ramp, with edges of 0.1, 1 and 10 us: never asserted.
- A fall from 1.0 V to 0 in 200 us after the 100 us ramp: asserted at 0.546 V (ff0) to 0.672 V (fast).
- Every node of the reset stayed between 0.22 V below VSS and 0.57 V above VDD in these runs; the largest
  excursions are the Schmitt trigger's inner node and the delay capacitor, on 10 ns edges.

Rectifier core
--------------

``core_dc`` (the extracted core alone behind the antenna and the series inductor, output held at 1.0 V,
-12 dBm, 6.25 ps step), run with the inductor at 66 nH, before it was retuned to 56 nH on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 14 14

   * - Corner
     - Delivered current (uA)
   * - tt
     - 10.09
   * - slow
     - 8.01
   * - fast
     - 12.54
   * - ss70
     - 8.67
   * - ff0
     - 11.74
   * - ff70low
     - 12.54
   * - ssbcs
     - 8.03
   * - ffwcs
     - 12.52

The specification asks for 2 uA. ff70low equals fast, because the bench holds the supply at 1.0 V.

Limiter
-------

``limit`` (+5 dBm from cold, then a 0 to 200 uA load step, free supply, the extracted core) on the limiter of
this version (a PTAT ladder reference and two PMOS drops, with CLAMP on the overload device). The tt, slow and
fast figures are from the front end's sign-off run on this version, the crossings from single-bench runs of
the scratch configuration.

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 14 14 14

   * - Corner
     - Highest supply (V)
     - Peaks after the step
     - Settled supply (V)
     - Gate stress, settled (V)
     - Forward junction, settled (V)
   * - tt
     - 1.164
     - 1
     - 1.036
     - 2.46
     - 0.56
   * - slow
     - 1.375
     - 1
     - 1.252
     - 2.52
     - 0.63
   * - fast
     - 0.995 (run ended before the supply had settled)
     - 1
     - 0.970 (run ended before the supply had settled)
     - 2.16
     - 0.51
   * - ss70
     - 1.185
     - 1
     - 1.080
     - 2.39
     - 0.59
   * - ff0
     - 1.100
     - 2
     - 0.965
     - 2.47
     - 0.54
   * - ff70low
     - 0.995 (run ended before the supply had settled)
     - 1
     - 0.970 (run ended before the supply had settled)
     - 2.16
     - 0.51
   * - ssbcs
     - 1.504
     - 0
     - 1.279
     - 2.65
     - 0.65
   * - ffwcs
     - 0.826
     - 1
     - 0.799
     - 2.08
     - 0.56

On this cold start the highest supply passes the specification's 1.32 V only at slow (1.375 V) and ssbcs
(1.504 V), where the reference, carried up by its capacitive divider, runs ahead of the supply. The return of
the +5 dBm carrier after an interrupt is not part of ``limit``; the datasheet's known limits give it. At ff0
the supply shows two peaks after the load step, against one allowed. At ffwcs the limiter holds the supply at
0.80 V at +5 dBm. At fast and ff70low the supply stays under 0.9 V for about 4 us after the cold start, and the
run ends at 5.5 us before it has settled, so their highest and settled figures are not final. ``limiter`` and
the stress rows stay in ``signoff/pending``; the ff0 peaks and the ffwcs level are listed there under
``crossings``.

Slicer
------

``gap`` at -12 dBm (one 3 us interrupt, 2 uA load, the whole front end without the reset) on the slicer of
this version, the sampled rppd divider, at the five crossings, with this version's limiter (single-bench runs).

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 12 12 12 12

   * - Corner
     - Falling edges
     - Rising edges
     - Fall delay (ns)
     - Rise delay (ns)
     - Margin (mV)
     - Lowest supply (V)
   * - ss70
     - 1
     - 1
     - 186.2
     - 8.3
     - 28.8
     - 1.067
   * - ff0
     - 1
     - 1
     - 133.6
     - 6.7
     - 22.6
     - 1.082
   * - ff70low
     - 1
     - 1
     - 133.4
     - 6.7
     - 23.8
     - 0.993
   * - ssbcs
     - 1
     - 1
     - 138.5
     - 7.5
     - 15.2
     - 1.059
   * - ffwcs
     - 1
     - 1
     - 185.1
     - 7.5
     - 41.6
     - 0.939

The slicer gives one edge each way, meets both delay rows and keeps the supply above 0.9 V at every crossing.
Its margin is 15 to 42 mV, under the plan's 50 mV; at tt the same small margin lets two of six mismatch
samples miss.
