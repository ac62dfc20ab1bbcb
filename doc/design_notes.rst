Design notes
============

Each entry is a failure met while designing, with its cause and the fix taken. Figures name the bench and
corner that showed them.

Simulation cost
---------------

Whole-circuit benches ran at about 200 time points a second, ten times slower than planned, and the first
harvest, gap and limit runs hit their time limits. One PSP evaluation costs about 9 us on this machine, with
about three Newton iterations a step, and every transistor of the chip is evaluated at every RF step. The
blocks were redrawn to device budgets (limiter 10, reset 14, slicer 20 transistors), the controller's 26
flip-flops were replaced by one kit inverter into a 338 fF MIM capacitor with the same switched charge, and its
kit buffers by kit inverters.

Gear integration at a 20 ps step read the harvest current 7% low, because its damping takes energy out of the
high-Q input resonance. Trapezoidal integration at a 50 ps step reads within 2% of the converged value with
2.4 times fewer points, so every RF bench uses ``method=trap reltol=1e-3`` and a 50 ps step limit
(rectifier core alone, tt, -12 dBm, supply held at 1.0 V).

Rectifier and switch
--------------------

The open switch branch absorbed 0.35 to 1 uW. Leakers of 0.13 um length leaked at the 1.4 V crest and the
trough clamp refilled that charge every cycle. Leakers of 1 um length brought the branch to 0.06 uW in a
core-only run.

The carrier coupled into the switch gate and was dissipated in the MOD driver's output resistance, 2.5 uW
through 5 kohm. A 1 pF MIM capacitor from MOD to VSS holds the gate at RF ground and brought the branch to
0.16 uW in ``harvest``.

At 50 nH the inductor was tuned for the plan's 85 fF, but the chip presents 59 fF, so ``harvest`` gave only
6.6 uA at tt. Retuned once at tt to 66 nH, it gives 12.0 uA.

Limiter
-------

Two long-L diodes near their zero-temperature-coefficient point into a current comparison gave a trip spread of
0.4 to 0.6 V between ss 0 C and ff 70 C, because a two-device string's current rises only about 2.4 times from
1.0 to 1.2 V in this kit. A comparator-driven shunt relaxed by 300 to 400 mV on 150 pF because a slow
high-gain node sat inside the loop, so the shunt is driven proportionally. The shunt gate emptied only through
its mirror diode, a 0.8 us tail, and a resistor to VSS now empties it.

Power-on reset
--------------

A mid-rail "supply good" node caused shoot-through in the next inverter and stopped ngspice with "timestep too
small"; hysteresis current and a long-L inverter fixed it. Minimum-width (0.15 um) mirrors gave 1:1 instead of
2:1 in weak inversion and latched the PTAT stack into a wrong state at ff 0 C, so mirrors use 0.5 um units.

Slicer
------

Kickback from a large PMOS input pair pumped the reference above the envelope while the transfer switch was
closed. The transfer now happens while CLK is low, the comparator is clocked later, and the pair is small.
With a 100 mV envelope each divider diode passes about 1 pA at ss 0 C and the divider never settles, so the
detector's coupling capacitor and diodes were sized for an envelope of 240 mV or more at ss 0 C. Wider detector
diodes lowered the envelope because their capacitance divided the RF swing.

Controller
----------

Under Icarus 13, ``$isunknown`` reported known zeros as unknown in the logic bench, which now tests for unknowns
another way.

Lean limiter and reset
----------------------

An NMOS-diode reference fed by a long PMOS held VDD at 0.54 V from a cold start, because the reference starts
at 0 V and its feed needs VDD. The limiter's reference now hangs from VDD with an NMOS input.

A diode stack driving the shunt gate directly could not give both 50 nA at 1.0 V and 0.5 mA at 1.32 V, because
its gain to the gate is below one and the shunt needs about 83 mV a decade. An input NMOS into a 1 Mohm rppd
pull-up adds the gain.

The reset released at its Schmitt trigger's own threshold (0.56 V), because the NMOS sense beat a PMOS load
gated to VSS from 0.15 V in weak inversion. The load is now gated from RST_N, which also gives hysteresis.

The reset did not assert again at slow after the 10 us drop, because a weak charge device let the delay node
fall only to 0.5 V. A shorter charge device and a stronger Schmitt PMOS pair fixed it.

An eight-stage PMOS ladder with temperature compensation gave 0.815, 0.753 and 0.954 V in DC at tt, slow and
fast, but in the 100 us ramp at slow its picoampere taps could not hold against gate coupling and the reset
never released. It was dropped for the two-threshold detector, whose spread is the open item below.

Both lean blocks set their trip with a sum of MOS thresholds, which moves by about +0.3 V at slow and -0.4 V
at fast: the limiter trips at 1.58 V at slow and clamps near 0.8 V at fast, and the reset releases at 0.545 V
at fast (``limit`` and ``por_ramp``, 5.5 us and 200 us runs). These stay open.

Lean slicer
-----------

Switches that shorted the latch nodes together could not overpower the powered latch, so RX stuck in its first
state. Reset switches to ground with weaker input devices replaced them.

The sample switch ran from a slow clock, so sample and share were both closed during the reset pulse and the
reference followed the divider within one clock. A fast inverter now times the sample and share switches, and
the slower reset clock comes from an RC delay.

An RC filter straight on the latch node held the last decision and pushed about 4.5 uA into the next one, so
the latch stuck. An inverter now stands between the latch and the filter.

The freeze and the recovery timer of the plan needed 21 to 22 transistors on their own. The lean slicer
refreshes its reference from a sampled rppd divider every clock instead, so a falling field cannot lock it, at
the cost of a reference that decays through the interrupt (30 mV above the envelope at the end of a 3 us
interrupt, tt, -12 dBm, in ``gap``).

Controller interface
--------------------

XSPICE bridges halved ngspice's time step: with any adc or dac bridge in the deck the whole circuit ran at
about 47,000 points a microsecond against 21,000 without one, at the same step limit. ngspice lowers ``trtol``
to 1 whenever a deck holds an XSPICE device. ``set xtrtol=7`` before ``tran`` restores the usual step control,
and the frame bench now runs at 20,000 points a microsecond (first 6 us at tt, slow and fast).

Frame bench
-----------

The first frame runs never reached their end within 60 minutes, and could not have matched. The 78 us
protocol cost about 30 s of one core a microsecond. ``.ic v(vdd)=1.0`` with ``uic`` left the storage cells'
inner plates at 0 V, so the supply started near 0 V. With ``ic`` on the cells, ``uic`` still started every
other node at 0 V, and the limiter's shunt gate at 0 V pulled the supply down to 0.43 V within 0.5 us. The
bench now starts from an operating point, without ``uic``, in which ``.ic`` holds the supply at 1.0 V and the
reset's delay node at 0 V, so the reset releases from a settled circuit (0.47 us in at tt, 0.70 us at slow).
The protocol was shortened to 16 samples to arm, 1.5 and 5.0 us symbols and two reply periods, and the run
stops once the last reply edge can have come, 51.6 us in. It matched at tt, slow and fast in single-bench
runs of 34 to 39 minutes each.

At slow, RX stays low until 2.9 us into the run, while the slicer's envelope and reference build up from the
operating point, so the decoder arms only about 11.7 us in. The frame starts at 13 us for that reason.

A controller counter sized by a fixed-width cast wrapped a 32-clock reply to 16 clocks without a warning. Its
width now follows the protocol's constants.
