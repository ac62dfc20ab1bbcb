Tag front end datasheet
=======================

The front end harvests a 2.45 GHz carrier into the chip supply through a two-stage modified-Greinacher
rectifier, whose input is stepped up by an off-chip series inductor that resonates with the chip's own input
capacitance. A limiter clamps the supply, a power-on reset releases the chip, a clocked slicer recovers the
downlink from carrier interrupts, and an AC-coupled NMOS switch across the rectifier input changes the
reflection for the reply. Every figure below is from the schematic (transistors with estimated junction areas
and wire loads); nothing is drawn or extracted yet, and no figure comes from a model.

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

You match the antenna with one 66 nH inductor of Q 30 in series with RFP. It is tuned once at the typical
corner against the 61 fF that the chip presents at -12 dBm (``harvest``, tt). The corners are tt (1.0 V bench
clock, 27 C), slow (ss, 0.9 V, 0 C) and fast (ff, 1.32 V, 70 C).

Results
-------

The table gives the worst figure of each row over the corners it is judged at, from the CI run of
``signoff run signoff/frontend.toml`` on this version. ``doc/runtime.rst`` lists that run's benches.

::

    | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
    |---|---|---|---|---|---|---|---|
    | Current delivered at 1.0 V from -12 dBm (extracted core) | at least 2 | -6021.7 | uA | fast pin_dbm=-12 | -6021.7 | 12.755 | missed on the schematic |
    | DC output over available power at -10 dBm, output held at 1.0 V (extracted core) | at least 6 | -6061.5 | % | fast pin_dbm=-10 | -6061.5 | 23.268 | missed on the schematic |
    | Highest supply at +5 dBm, no external load, from a cold start | at most 1.32 | 1.577 | V | slow pin_dbm=5 | 0.80323 | 1.577 | missed on the schematic |
    | Supply at reset release on a 100 us ramp to 1.0 V | at least 0.7, at most 0.95 | 0.54538 | V | fast | 0.54538 | 0.93416 | missed on the schematic |
    | Reset asserted again after a 10 us drop to 0.4 V (1 = yes) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
    | Reset release after the supply reaches 1.0 V on a 1 us ramp | at most 5 | 4.1492 | us | slow | 1.549 | 4.1492 | met on the schematic |
    | Falling slicer edges for one 3 us carrier interrupt, at -12 and +5 dBm | at least 1, at most 1 | 1 |  | tt pin_dbm=-12 | 1 | 1 | met on the schematic |
    | Rising slicer edges for one 3 us carrier interrupt, at -12 and +5 dBm | at least 1, at most 1 | 1 |  | tt pin_dbm=-12 | 1 | 1 | met on the schematic |
    | Falling slicer edges for one 3 us interrupt, fixed-seed mismatch samples | at least 1, at most 1 |  |  |  |  |  | not measured |
    | Rising slicer edges for one 3 us interrupt, fixed-seed mismatch samples | at least 1, at most 1 |  |  |  |  |  | not measured |
    | Reflection change \|G1-G0\| referred to 300 ohm at -10 dBm (extracted core) | at least 0.6 | 0.85618 |  | fast pin_dbm=-10 | 0.85618 | 0.95503 | met on the schematic |
    | Limiter, reset and slicer power at 1.0 V with the clock running | at most 250 | 160.03 | nW | tt pin_dbm=-12 | 160.03 | 160.03 | met on the schematic |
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
    | Current delivered at 1.0 V from -15 dBm (stretch) | at least 2 | 3.6413 | uA | tt pin_dbm=-15 | 3.6413 | 3.6413 | met on the schematic (stretch) |
    | Efficiency at -10 dBm, output held at 1.0 V (stretch) | at least 12 | 23.268 | % | tt pin_dbm=-10 | 23.268 | 23.268 | met on the schematic (stretch) |
    | Lowest supply over a 101 frame and the reply with the 2 uA load | at least 0.9 | 0.66129 | V | fast | 0.66129 | 1.3057 | missed on the schematic |
    | Lowest supply over one 3 us interrupt with the 2 uA load | at least 0.9 | 0.51023 | V | fast pin_dbm=-12 | 0.51023 | 0.99991 | missed on the schematic |
    | RX high again after the carrier steps from +5 to -12 dBm (1 = yes) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
    | Slicer falling edge after the carrier stops | at most 1400 | 465.01 | ns | slow pin_dbm=5 | 453.9 | 465.01 | met on the schematic |

Known limits of this version
----------------------------

The limiter and the reset set their thresholds with sums of MOS thresholds, which spread by about +0.3 V at
slow and -0.4 V at fast. At fast the limiter clamps the supply near 0.8 V, which breaks every row that needs
1.0 V there. The whole circuit still decodes a matching frame and replies at every corner, but at fast it does
so on a supply that falls to 0.66 V. The slicer's reference ends only about 30 mV above the envelope after a 3
us interrupt, which is not enough against comparator offset in three of six mismatch samples at -12 dBm. These
rows stand on ``signoff/pending`` with their figures.
