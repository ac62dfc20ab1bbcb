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

The supply column sets only what a bench takes from the corner's ``vdd``: the bench clock's level and the
held supply of the source-fed benches. Harvested supplies follow the circuit. The runs used a scratch copy of
``signoff/frontend.toml`` with these corners added, through ``signoff sim``; their figures are schematic
figures unless a row says otherwise.

Power-on reset
--------------

``por_ramp`` (100 us ramp to 1.0 V, then a 10 us drop to 0.4 V) and ``por_fast`` (1 us ramp), reset alone with
its kit buffer load, on the reset of this version (a PMOS and an NMOS diode in series).

.. list-table::
   :header-rows: 1
   :widths: 12 14 12 14 14

   * - Corner
     - Release on the ramp (V)
     - Asserted again after the drop
     - Release after 1.0 V on the fast ramp (us)
     - Power at 1.0 V once released (nW)
   * - tt
     - 0.777
     - yes
     - 2.30
     - 14.7
   * - slow
     - 0.934
     - yes
     - 4.15
     - 8.2
   * - fast
     - 0.545
     - yes
     - 1.55
     - 29.6
   * - ss70
     - 0.832
     - yes
     - 3.69
     - 9.2
   * - ff0
     - 0.676
     - yes
     - 1.36
     - 25.0
   * - ff70low
     - 0.545
     - yes
     - 1.55
     - 29.6
   * - ssbcs
     - 0.932
     - yes
     - 4.01
     - 8.2
   * - ffwcs
     - not measured
     - not measured
     - 1.63
     - not measured

At ffwcs ngspice stopped ``por_ramp`` with "timestep too small" at 160.5 us, as the supply came back from the
drop. The release misses the specification's 0.70 V at fast, ff0 and ff70low, because the detector is a sum
of two thresholds; that row stays in ``signoff/pending``.

A reset on one threshold and a PTAT offset (``doc/design_notes.rst``) was built and run at the same eight
conditions: it released at 0.760 to 0.893 V (tt 0.828, slow 0.849, fast 0.800 V), 0.37 to 1.20 us after 1.0 V
on the fast ramp, asserted again after the drop everywhere and drew 1.7 to 38 nW once released. It is not in
this version, because at fast the limiter holds the supply at 0.51 to 0.7 V for the first microseconds at
-12 dBm, where that reset never releases (a 2 us ``frame`` run at fast).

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

Limiter and slicer
------------------

``limit`` was run at ss70 and ff0 on a limiter redesign that is not in this version (1.284 and 1.067 V at
+5 dBm). On this version's limiter and slicer the crossings were not run, and the item stays in
``signoff/pending``.
