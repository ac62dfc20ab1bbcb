Tag front end datasheet
=======================

The front end harvests a 2.45 GHz carrier into the chip supply through a two-stage modified-Greinacher
rectifier, whose input is stepped up by an off-chip series inductor that resonates with the chip's own input
capacitance. A limiter clamps the supply, a power-on reset releases the chip and asserts again when the supply
sags, a clocked slicer recovers the downlink from carrier interrupts, and an AC-coupled NMOS switch across the
rectifier input changes the reflection for the reply. The rectifier core is drawn (below) and every bench
simulates its extraction (capacitance only); the other blocks are schematics with estimated junction areas and
wire loads. No figure comes from a model.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - RFP, RFN
     - inout
     - Antenna terminals through the series inductor; RFN is the rectifier's RF return
   * - VDD, VSS
     - supply
     - Harvested supply, 0.9 to 1.32 V, and ground
   * - CLK
     - in
     - 1.92 MHz clock
   * - RST_N
     - out
     - Active-low power-on reset
   * - RX
     - out
     - Slicer data, 1 while the carrier is present
   * - INHIBIT, MOD
     - in
     - Freeze RX at 1, and close the backscatter switch

Operating conditions
--------------------

You match the antenna with one 56 nH inductor of Q 30 in series with RFP. It is tuned once at the typical
corner on the extracted core, which presents 74.2 fF at -12 dBm with the 30 fF pad estimates; the carrier at
RFP-RFN is then 0.862 V against the antenna's 0.389 V open-circuit amplitude, a step-up of 2.21
(``harvest``, tt, -12 dBm, 12.5 ps step, single-bench run). The corners are tt (1.0 V bench clock, 27 C),
slow (ss, 0.9 V, 0 C) and fast (ff, 1.32 V, 70 C).

Drawn core
----------

.. image:: rectifier_core_layout.png
   :width: 600

The core is 128.0 by 60.4 um (7731 um2). The two pump capacitors sit either side of RFP and share one bottom
plate with the switch's RFP-side coupling capacitor, each stage's diode pair stands between its pump capacitor
and its reservoir, and the lower stage mirrors the upper one. ``make layout`` draws it and ``make
layout-picture`` renders this picture (generated, not edited). ``signoff run signoff/rectifier_core.toml``
finds no DRC error, an LVS match, and the core alone delivers 10.6 uA at 1.0 V from -12 dBm at tt
(``core_dc``). The overload device is drawn beside the switch, with its gate on the port CLAMP, which the
limiter drives.

Results
-------

The table gives the worst figure of each row over the corners it is judged at, from the CI run of
``signoff run signoff/frontend.toml`` on this version; ``doc/runtime.rst`` lists that run's benches. The
rectifier core in these runs is its extraction and every other block a schematic, which signoff labels "on the
schematic".

::

    | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
    |---|---|---|---|---|---|---|---|
    | Current delivered at 1.0 V from -12 dBm (extracted core) | at least 2 | -6024.1 | uA | fast pin_dbm=-12 | -6024.1 | 9.8555 | missed on the schematic |
    | DC output over available power at -10 dBm, output held at 1.0 V (extracted core) | at least 6 | -6013.9 | % | fast pin_dbm=-10 | -6013.9 | 19.915 | missed on the schematic |
    | Highest supply at +5 dBm, no external load, from a cold start | at most 1.32 | 1.5776 | V | slow pin_dbm=5 | 0.8073 | 1.5776 | missed on the schematic |
    | Supply at reset release on a 100 us ramp to 1.0 V | at least 0.7, at most 0.95 | 0.54546 | V | fast | 0.54546 | 0.93416 | missed on the schematic |
    | Reset asserted again after a 10 us drop to 0.4 V (1 = yes) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
    | Reset release after the supply reaches 1.0 V on a 1 us ramp | at most 5 | 4.1492 | us | slow | 1.549 | 4.1492 | met on the schematic |
    | Falling slicer edges for one 3 us carrier interrupt, at -12 and +5 dBm | at least 1, at most 1 | 1 |  | tt pin_dbm=-12 | 1 | 1 | met on the schematic |
    | Rising slicer edges for one 3 us carrier interrupt, at -12 and +5 dBm | at least 1, at most 1 | 1 |  | tt pin_dbm=-12 | 1 | 1 | met on the schematic |
    | Falling slicer edges for one 3 us interrupt, fixed-seed mismatch samples | at least 1, at most 1 | 0 |  | tt pin_dbm=-12 sample 5 | 0 | 1 | missed on the schematic |
    | Rising slicer edges for one 3 us interrupt, fixed-seed mismatch samples | at least 1, at most 1 | 0 |  | tt pin_dbm=-12 sample 5 | 0 | 1 | missed on the schematic |
    | Reflection change \|G1-G0\| referred to 300 ohm at -10 dBm (extracted core) | at least 0.6 | 0.97615 |  | fast pin_dbm=-10 | 0.97615 | 1.0776 | met on the schematic |
    | Limiter, reset and slicer power at 1.0 V with the clock running | at most 250 | 160.61 | nW | tt pin_dbm=-12 | 160.61 | 160.61 | met on the schematic |
    | Whole circuit decodes a matching frame and backscatters (1 = yes), typical corner | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
    | Whole circuit decodes a matching frame and backscatters (1 = yes), every corner | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
    | Supply peaks above the settled level after a load step at +5 dBm (ringing) | at most 1 | 0 |  | tt pin_dbm=5 | 0 | 0 | met on the schematic |
    | Cold start at -12 dBm with the 2 uA load: supply rises and reset releases (1 = yes) | at least 1 | 1 |  | tt pin_dbm=-12 | 1 | 1 | met on the schematic |
    | Model DC output against extracted transistors at -12 dBm and 2 uA | at most 5 |  | % |  |  |  | not measured |
    | Friis read range from the model at 4 W EIRP, 0.12 m wavelength, -3 dBi | at least 1.7 |  | m |  |  |  | not measured |
    | Failures of the self-checking logic bench | at most 0 | 0 |  | tt | 0 | 0 | met |
    | Unknown outputs after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
    | Routing, DRC and antenna violations of the routed controller | at most 0 |  |  |  |  |  | not measured |
    | Worst setup slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
    | Worst hold slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
    | Current delivered at 1.0 V from -15 dBm (stretch) | at least 2 | 1.4783 | uA | tt pin_dbm=-15 | 1.4783 | 1.4783 | missed on the schematic (stretch) |
    | Efficiency at -10 dBm, output held at 1.0 V (stretch) | at least 12 | 19.915 | % | tt pin_dbm=-10 | 19.915 | 19.915 | met on the schematic (stretch) |
    | Lowest supply over a 101 frame and the reply with the 2 uA load | at least 0.9 | 0.65775 | V | fast | 0.65775 | 1.0959 | missed on the schematic |
    | Lowest supply over one 3 us interrupt with the 2 uA load | at least 0.9 | 0.66931 | V | fast pin_dbm=-12 | 0.66931 | 1.4137 | missed on the schematic |
    | RX high again after the carrier steps from +5 to -12 dBm (1 = yes) | at least 1 | 0 |  | tt | 0 | 0 | missed on the schematic |
    | Analog delay from the carrier stop to the envelope falling below the reference | at most 500 | 215.97 | ns | slow pin_dbm=5 | 159.5 | 215.97 | met on the schematic |
    | Analog delay from the carrier return to the envelope rising above the reference | at most 300 | 8.2565 | ns | slow pin_dbm=-12 | 2.1292 | 8.2565 | met on the schematic |
    | Largest gate-to-source or gate-to-drain voltage of the input devices at +5 dBm, settled clamp | at most 1.65 | 2.8065 | V | slow pin_dbm=5 | 2.3109 | 2.8065 | missed on the schematic |
    | Largest drain-to-source voltage of the input devices at +5 dBm, settled clamp | at most 2 | 2.8065 | V | slow pin_dbm=5 | 2.3109 | 2.8065 | missed on the schematic |
    | Largest forward bias of a junction against its own diode's direction at +5 dBm, settled clamp | at most 0.3 | 0.6375 | V | slow pin_dbm=5 | 0.49143 | 0.6375 | missed on the schematic |

The drawn core alone (``core_dc`` in ``signoff/rectifier_core.toml``, extracted, held at 1.0 V, -12 dBm)
delivers 10.57 uA at tt, 8.49 uA at slow and 13.09 uA at fast, in the same CI run.

Frame at the typical corner
---------------------------

.. image:: frame_tt.png
   :width: 700

The whole circuit decodes a 101 frame at -12 dBm with the 2 uA load and replies: two reflection bursts at the
antenna port, with MOD closed for 2 clocks in 8. The reset releases 0.48 us into the run, the decoder arms 24
samples later, and the supply stays between 1.10 and 1.22 V. The picture is generated by ``python3 -m
measure.plot_frame`` from the CI run's ``frame`` at tt (``make frame`` makes the same from a fresh run).

Protocol
--------

The carrier idles on. The controller arms after 16 samples of RX high at 1.92 MHz. Every symbol starts with a
3 us interrupt; the carrier then stays on for 1.5 us for a 0 and 5.0 us for a 1, and a 1 is read at 7 high
samples or more. A frame is a start bit, a 3-bit address (most significant first) and a closing interrupt; the
address is compared at the closing interrupt only, and 16 high samples inside a frame abort it. On a match the
controller waits for the carrier, sets INHIBIT and closes the switch for 2 clocks in 8 for 2 subcarrier periods
at 240 kHz.

Power
-----

.. list-table::
   :header-rows: 1

   * - Load at 1.0 V, tt
     - Figure
     - Run
   * - Limiter, reset and slicer together
     - 179.8 nW (row 250 nW)
     - ``harvest``, tt, -12 dBm, single-bench run
   * - Limiter alone
     - 44.9 nA
     - same run
   * - Reset alone, once released
     - 28.3 nW (55.5 nW at fast)
     - ``por_ramp``, tt and fast, single-bench runs
   * - Controller clock load (kit cells standing for the synthesised controller)
     - 0.70 uA
     - ``make controller-deck``

Overload and start-up stress
----------------------------

At +5 dBm the devices on RFP see more than the kit's process specification allows (section 2: 1.65 V on a
thin gate, 2.0 V the least drain breakdown). In ``limit`` the largest gate-to-drain voltage is 2.46 V at tt,
2.52 V at slow and 2.16 V at fast over the settled clamp (the switch), drain to source 2.46, 2.52 and 2.17 V,
and 2.54, 2.67 and 2.28 V over the cold start; junctions are forward-biased by up to 0.63 V settled and 0.96 V
at the start. The limiter drives the overload device in the core through CLAMP, but CLAMP settles at about
0.55 to 0.6 V, because the shunt on VDD takes the excess first, so the input stays nearly matched. These
figures are from the front end's sign-off run on this version; they are stated here and the rows stay open.

Known limits of this version
----------------------------

The limiter trips where the supply exceeds a PTAT reference by two PMOS drops, which holds its DC trip within
about 0.13 V over process and temperature. Its reference follows a fast supply rise only through a capacitive
divider, so from a +5 dBm cold start the supply overshoots to 1.375 V at slow, and at fast it stays under
0.9 V for about 4 us before it settles near 0.97 V. The shunt releases in about 0.4 us, not the plan's 50 ns.
The slicer's reference ends only about 25 mV above the envelope after a 3 us interrupt at -12 dBm, which is
not enough against comparator offset in two of six mismatch samples, and a step from +5 to -12 dBm never
drives RX low. Redesigns of the limiter and the slicer are recorded in ``doc/design_notes.rst``; the rows
stand in ``signoff/pending`` with their figures.
