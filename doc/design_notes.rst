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
high-Q input resonance. Every bench therefore uses trapezoidal integration (``method=trap reltol=3e-3`` in
``signoff/frontend.toml``). An earlier version of this note said that a 50 ps step reads within 2% of the
converged value. That was not so for the whole circuit: ``harvest`` read 12.76 uA at 50 ps against 13.56 uA
at 10 ps (tt, -12 dBm), because trapezoidal steps warp the frequency that the resonant input sees by about
tan(x)/x with x = pi f h. ``harvest`` and ``backscatter`` now step at 25 ps, where ``harvest`` reads
13.51 uA against 13.56 uA at 12.5 ps. ``doc/runtime.rst`` holds the check for every bench.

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
at fast (``limit`` and ``por_ramp``, 5.5 us and 200 us runs).

Reset on one threshold and a PTAT offset
----------------------------------------

A threshold plus a PTAT term that is flat in temperature lands near 0.55 to 0.6 V in this kit, the threshold
extrapolated to 0 K, so the reset's 0.82 V comes from a PTAT offset of about 0.44 V (three follower stages,
n Ut ln(150) each) under one PMOS threshold, with a net slope of about +0.5 mV/K. DC sweeps of the detector
alone showed what that needs.

- Stage devices must sit in weak inversion at a few nA a square and at 0.5 um or longer, or the corners move
  each stage's step by 10 to 20%. At 1 nA such stages settle in tens of microseconds, so on the 100 us ramp
  the offset lagged and the detector released early or never. The detector now runs at tens of nA a branch,
  only while reset is asserted, and its bias is switched off by RST_N.
- A 0.15/1000 um PMOS reference drove its own drain to -0.64 V on the ramp: at 1 nA its 150 um2 of thin
  oxide leaks as much through the gate as its channel carries. References are now 0.15/50 um.
- A follower drawn as one 300 um finger beside a 2 um diode added a width-dependent threshold shift to its step
  (0.23 against 0.15 V a stage at tt). The followers are now 150 fingers of the diode's width.
- The 150-finger followers with ``as`` and ``ad`` left at 0 stopped ngspice with "timestep too small" at the
  release at every corner. Their junction areas are now given.
- The detector's load, gated from the trigger, coupled 0.2 pF of gate into the detector node as the trigger
  fell, and the release chattered until ngspice stopped at slow. The load's gate is now on VDD and a small
  switch at its source turns it off once released.
- The dip detector's held node emptied into the falling supply through the peak diode's drain junction while
  its well sat on VDD, and a 37 fF hold capacitor emptied through the dip device before the pull-down let go.
  The well is now on the held node, the hold capacitor is 0.2 pF and the pull-down is 100 um long.

That reset released at 0.828, 0.849 and 0.800 V (tt, slow, fast) on ``por_ramp`` and at 0.760 to 0.893 V at
the five crossings, 0.68 to 1.20 us after 1.0 V on ``por_fast``, asserted again after the dip everywhere and
drew 6.2 nW at tt and 38 nW at fast once released (single-bench runs). With the first cut's limiter it never
released in a 2 us ``frame`` run at fast, because that limiter pulled the charged supply from 1.0 V to 0.51 V
within 0.1 us and held it under 0.7 V. Its detector, trigger and delay are in this version, beside the limiter
on a PTAT reference, which keeps the supply near 1.0 V at fast; its dip detector was replaced (below).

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

Limiter with an overload output
-------------------------------

A limiter that also drives the overload device in the core was designed, and is not in this version.

- The plan's two long-L devices near their zero-temperature-coefficient current, compared against a PMOS
  reference current, gave DC trips of 1.10 V (fast) to 1.255 V (slow), but the sense node sat behind about
  1 pF of gate to VDD, jumped to 0.56 V on a +5 dBm cold start and clamped the supply at 0.55 to 0.77 V for
  microseconds (``limit`` at tt read 0.557 V). Its trip also moved 0.2 to 0.4 V for a 1.5 times change of the
  reference current, because a two-device string's current rises only slowly with VDD.
- A start-up-safe fallback (one PMOS diode into a weak sink, an NMOS input against a 1 Mohm pull-up, an
  inverter to CLAMP, a 1 um shunt) tripped at 0.962 V (fast) to 1.356 V (slow), drew 308 nA at 1.0 V at tt,
  and raised ``blocks_nw`` to 419 nW, over the 250 nW row.
- Driving the overload device from the first cut's shunt gate through an inverter left CLAMP between 0 and
  0.5 V at +5 dBm (the shunt takes the excess first), so RFP still swung 2.5 V peak, and the carrier coupled
  into the weakly held CLAMP raised the open switch branch's loss at -12 dBm from 0.02 to 1 uW
  (``harvest``, tt).
- Long NMOS devices are nearly depletion-mode at ff 70 C (1 nA at 25 mV for 0.15/10 um), and thin-oxide gate
  leakage is about 0.27 nA/um2 at 1.2 V, which limits how long an nA sink can be.
- A bandgap sense (branch work-limiter-bandgap): a 1:8 npn13G2 pair with both bases on VDD over 2 and
  10.6 Mohm of rhigh balances where VDD = Vbe + 2 (Rtail/Rdelta) Ut ln 8. Alone on a swept supply it balanced
  at 1.125 to 1.153 V over tt, slow, fast, ss 70 C and ff 0 C, and with a class-AB current chain into an NMOS
  shunt it drew 40 nA at 1.0 V at tt and 306 nA at fast, with 1 uA of shunt at 1.145 to 1.212 V. It failed in
  ``limit`` (scratch runs, tt, slow, fast), for three reasons:

  - The pair's differential current changes by only about 0.5/Rtail, about 50 nA/V at 40 nA of idle, so the
    chain needs a current gain near 1e5. Its nanoampere nodes are slow, and the leakage of each stage is
    multiplied by the ones after it (5.3 uA at 1.0 V at fast in one sizing).
  - Once both collector currents vanish at a low supply, the comparison node keeps its charge. The chain
    then stays on and holds the supply near 0.7 V for microseconds, so the supply relaxed between 0.7 and
    1.4 V (1.38 V at tt, 1.53 V at slow).
  - The resistors' 0.2 pF of plate capacitance holds the emitters back on a fast ramp. The single emitter
    then takes the charging current, and the ramp reads as an overvoltage: clamped at 0.5 V from cold.
    Drawing the resistors over an n-well on VDD overcorrects: the sense goes blind and the supply reached
    2.63 V at tt.

  A sense with more current (a smaller Rtail) or one that compares voltages at a higher gain is the next
  step. An idle budget of 50 nA leaves too little of either.

Limiter on a PTAT reference
---------------------------

The limiter of this version trips where VDD exceeds a PTAT reference by two PMOS source-gate drops. The
reference is a four-stage ladder like the reset's (an NMOS diode and a follower of 150 fingers, n Ut ln 150 a
stage) at about 1.7 nA a unit. Its rise with temperature cancels the drops' fall, and its steps grow at ff
where the drops shrink. In DC, with the limiter alone on a swept supply, it takes 10 uA of shunt at 1.103 V
(fast) to 1.230 V (slow) and 1 mA at 1.232 to 1.291 V over tt, slow, fast, ss 70 C and ff 0 C. It idles at
45 nA at tt and 362 nA at fast. The sense current flows into 2.9 Mohm on CLAMP, which drives both the NMOS
shunt and the core's overload device. Failures met on the way:

- Mirrors 10 um long (about 1 pF of gate) held the ladder off for tens of microseconds after a supply dip;
  they are 0.5/2 um.
- With their wells on VDD the two sense PMOS picked up body effect and the trip rose by about 0.1 V; each sits
  in its own well.
- One 40 um finger carried about a third of the current of the same W/L in 2 um fingers; the sense devices
  are drawn in 2 um fingers.
- The shunt leaked 0.36 uA at 1.0 V at fast with L = 0.25 um and 0.69 uA with 0.5 um; 0.13 um leaks least.
- A 32/1 um input carried the reference up with VDD through its gate capacitance, and the supply overshot to
  1.48 V at tt. A 0.15 pF capacitor from the reference to VSS cured that but left the ladder too slow: VDD
  stayed at 0.84 V for more than 5 us. Coupling capacitors on the stages made the reference ratchet up to
  1.1 V, because the ladder's nodes rise fast and fall at about 1 nA.
- The ladder follows a fast supply step only at nanoamperes, so a capacitive divider (96 fF from VDD, 54 fF to
  VSS) carries the reference about half way with VDD. One ratio fits every corner only roughly, because the
  reference's own level differs by corner: at +5 dBm from cold the supply overshoots to 1.375 V at slow, and
  at fast it stays under 0.9 V for about 4 us, and the run ends at 5.5 us before the supply has settled
  (``limit``, single-bench runs).
- The shunt releases in 0.35 to 0.41 us (the sense current falling to 10% after VDD drops from 1.25 or 1.3 to
  1.1 V), against the plan's 50 ns, and CLAMP settles at 0.55 to 0.6 V at +5 dBm, because the shunt takes the
  excess first; the overload device only partly detunes the input, and the stress rows stay open.
- Boosting the ladder from CLAMP, so that it runs at microamperes only while clamping, held the slow start at
  1.287 V in a crude block test, but latched at fast and ff 0 C in DC: a boosted ladder lowers the reference,
  which raises CLAMP and boosts it more. A bounded boost is the next step.

Reset re-arming at any edge rate
--------------------------------

The dip detector asserted the reset again after a drop to 0.4 V only when the supply fell and returned within
about 100 ns. ``por_drop`` read 0 with 1 us edges at tt and slow and with 10 us edges at all three corners.
Its 0.15/100 um pull-down, gate on VDD, put about 0.1 pF of channel between VDD and the dip node, so the
falling supply dragged the dip node to -0.13 V, and charging it back took the held node from 0.84 to 0.68 V
within 2 us at tt, below what the dip device needed. What asserted the reset in ``por_ramp`` was the fast
return, which met the delay node still low. Attempts, each in scratch decks of the reset alone:

- A short pull-down, cut once the detector sees a low supply, with a 0.9 pF hold capacitor re-armed at tt
  and slow but not at fast with 10 us edges. At ff 70 C the dip device conducts nanoamps once the held node is
  0.2 V above the supply, so the held node followed the falling supply down, and its trip, about half the
  held level, fell with it. With 1.8 pF it re-armed with 10 us edges, but on a 100 us fall it asserted the
  reset only below 0.41 V at fast, ff 0 C and ffwcs. A held node cannot re-arm at a level.
- Keeping the detector itself on trickle bias once released, with its hold device removed, stopped ngspice at
  the release at tt and fast (50 ns steps) and was not pursued further; a separate comparator leaves the
  release path as it was.
- With its load mirrored from the reference, the comparator met the full reset bias at the moment of
  release, which puts its trip near the release itself, and it needed an enable from RST_N. Its own trickle
  mirror needs none.
- One 1000 um trickle device per branch asserted the reset when the supply fell from 1.5 to 0.9 V in 1 us at
  ss 70 C, because its lumped channel charge coupled the step into the bias. Ten 100 um segments did not (tt,
  ss 70 C and ff 0 C at 2 ns steps), but stalled ngspice at 5 ns steps, so each feed is two 500 um halves.
- At 50 ns steps, trapezoidal integration across the trigger's 20 ns flip stopped ngspice in about one run in
  ten, also with the dip detector (ff 0 C, a fall from 1.5 to 0.9 V). The reset benches now step at 5 ns,
  where all 91 scratch runs at seven conditions finished: drops with 0.1 to 100 us edges, 100 us falls, falls
  from 1.5 to 0.9 V in 0.1 to 10 us, and both ramps.

That reset kept the detector's three PTAT stages on trickle feeds once released (2.6 nA a feed at tt, and
about as much again through their thin gates), and a second threshold device above the same offset cleared the
delay node when the supply fell well below the release. In those scratch decks it asserted the reset at 0.59 to
0.65 V on a 100 us fall at the seven conditions, and never on a fall from 1.5 to 0.9 V in 0.1 to 10 us.
``por_drop`` re-armed with 1 and 10 us edges at every corner and crossing, and the reset drew 28.3 nW at tt in
``por_ramp``'s window against 6.2 nW before.

Reset re-arming soon after release
----------------------------------

That reset missed a drop to 0.4 V that came within about 20 us of release at slow and at ss 0 C with
best-case passives (``por_early_drop`` read 0; ``por_drop`` with the fall moved to 105 us also missed). The
brown-out comparator had no bias for about 50 us after release: in ``por_drop``'s timing its load's gate was
below ground from the release at 85 us until about 140 us. The 2.6 nA trickle ran through two 500 um devices a
branch, whose channel charge, lumped at their terminals in the model, drove the node between them to -3 V on
the ramp, so the comparator's readiness rested on that charge rather than on a designed current. Its 28.3 nW
was also read while that bias still moved; held at 1.0 V in a scratch deck, it drew 38.0 nA at tt and 59.7 nA
at fast from 300 to 400 us.

Attempts, each in scratch decks of the reset alone at the eight conditions:

- One 0.15/100 um master into a 20-finger NMOS diode, with short one-finger trickle copies and the
  brown-out load's gate held on a capacitor, met every reset row at 55 nW, but the diode node dipped to
  -0.43 V on the ramp, and with the kit's non-quasi-static model on the master it missed drops within 2 us
  of the ramp at slow: a 100 um channel takes microseconds to charge.
- A 0.15/50 um master alone made the reset draw 103 nA at tt, too much for the 250 nW row.
- A beta multiplier with a triode NMOS as its resistor drove its source node above VDD on the ramp and
  needed a start-up circuit.
- Without the held gate, the brown-out load's current falls with the supply, and at the 0.4 V plateau the
  comparator did not decide.
- A 0.15/50 um master in series with a 0.15/150 um device that a PMOS on RST_N bypasses while the reset is
  asserted met every row, but the node between them reached -4 to -9 V on the ramp before the bypass
  conducts. Splitting both devices into 10 and 15 um segments moved the excursion to the segments' nodes
  (-1.7 V). The non-quasi-static model kept that node within -0.4 and +0.3 V, but stopped ngspice with a
  time step too small in one run with 10 ns edges at slow, so it cannot serve the product netlist.

The reset of this version keeps that series master and ties its middle node to VDD with a 12 x 12 um MIM
capacitor, which takes the channel charge: the node stays inside the supply on every ramp and edge. After
release it falls to its settled level in tens of microseconds (within 20 us at tt), and meanwhile the master
carries more than its settled current, so the comparator is biased from the release on. The master draws
about 68 nA while the reset is asserted and 17 nA once released, and four one-finger copies feed the PTAT
stages at about 2 nA each. The brown-out load's gate follows the bias while the supply is high and is
held on a 4 x 4 um MIM capacitor once it falls. With the non-quasi-static model on both master devices the
early drops were still caught at tt, slow and ss 0 C with best-case passives, with 1 us and 10 ns edges. Every
reset row holds at every corner and crossing (``doc/corners.rst``); the reset draws 37.9 nW at tt once settled.

Slicer with a diode divider
---------------------------

A slicer with the specification's diode divider, a held and force-refreshed reference and a 1/4 um PMOS input
pair was designed (55 transistors) and gave one edge each way at tt, slow and fast at -12 dBm, fall and rise
delays of 8 to 16 ns and 124 to 131 mV of margin. It is not in this version: in ``harvest`` it drew 408 nA at
1.0 V, which raises ``blocks_nw`` over the 250 nW row, one of six mismatch samples at -12 dBm gave no edge,
and the +5 to -12 dBm step still did not drive RX low. The cause of the mismatch miss is kickback: each reset
pulse moved the envelope by -0.15 V and the reference by -0.14 V through the input gates, which carry about
70% of the reference node's capacitance; equal VSS-referenced capacitors of 150 to 200 fF on both nodes are the
next step. Its run cost 54 s a simulated microsecond in ``gap`` against 36 s for the first cut's slicer.

A second diode-divider slicer (branch work-slicer2, 56 transistors) took that step. Its latch has a starved
tail (0.15/3 um) so that 1/1 um inputs stay in weak inversion, both inputs carry an equal 50 fF, the
comparator resets while CLK is low and decides on its rising edge, and the recovery timer snaps to VDD. It
drew 51.7 nA in ``harvest`` at tt (``blocks_nw`` 118.7 nW with the first-cut limiter and reset) and gave one
edge each way at tt at -12 and +5 dBm and in the first three mismatch samples at -12 dBm, with 96 to 110 mV of
margin. It is not in this version, because at slow at -12 dBm it gave no edge at all: the comparator's reset
kicks both inputs about 0.09 V down while the reference is being transferred, so the held reference starts
below VSS, and at ss 0 C the divider lifts it only about 0.5 mV a clock (margin -21.8 mV in a block deck).
Failures met on the way:

- The first diode-divider slicer's 408 nA was mostly a crowbar: the recovery timer ramped slowly to about
  0.4 V on the hold NOR's gates (282 nA). The starved clock inverter took another 32 nA.
- Gear integration at a 0.5 to 2 ns step hid the latch's regeneration: it sat balanced at 0.37 V and drew
  hundreds of nA. Judge clocked latches with trapezoidal integration at about 0.1 ns.
- A 0.5/0.13 um tail put the inputs in strong inversion, and one mismatch draw gave 13 mV of offset; the
  starved tail gave 2.5 mV in two draws (too few for a sigma).
- 4/1 um inputs moved about three times the charge a clock of 1/1 um inputs.
- An NMOS-only sampling switch pumped the divider node below VSS at ss 0 C.
- The sample and transfer switches overlapped at the falling clock edge and dragged the divider node to the
  kicked reference; the transfer gate now also takes the sample signal.

Left for the next attempt: transfer while the comparator holds its decision and reset with a short pulse just
before it, cut the tail once the latch has decided, or give the divider more current at ss. Not run on that
design: slow and fast at +5 dBm, ``gap_step``, mismatch samples 4 to 6 and the +5 dBm samples, the crossings.

Drawn core
----------

- LVS failed while the leakers' sources reached VSS only through the substrate; metal now runs from each source
  to the bypass capacitor's bottom plate.
- The generator's Metal2 gate pads (0.058 um2) broke M2.d, and a 0.15/1 um leaker's gate contact broke M1.b.
  The diodes are drawn with their gates tied in Metal1, the switch and overload gate pads are grown to
  0.4 x 0.4 um, the leakers get their own via, and short Metal1 to Metal3 strips are grown past M1.d and M3.d.
- The Magic cap_cmim generator stops at 30 um by default; the script passes larger limits for the 40 um
  reservoirs, which the MIM rules allow.
- Extraction raised the input from 59 to about 74 fF (the pump nodes and switch_p carry 6 to 8 fF each that
  the estimated wire loads left out), which left the front end off resonance with 66 nH: about 7 uA at tt.
  The inductor was retuned once at tt to 56 nH (9.7 uA, ``harvest`` at 12.5 ps).
- Off resonance the trapezoidal warp grows: ``core_dc`` read 6% low at 25 ps against 12.5 ps, and on the tuned
  front end ``harvest`` read 2.3% low at 25 ps. ``harvest`` and ``backscatter`` step at 12.5 ps, ``core_dc`` at
  6.25 ps (``doc/runtime.rst``).
- The extracted core's devices lose their schematic names, so the benches no longer probe the coupling
  capacitors' currents, and the open switch branch's RF power (0.02 uW on the schematic core) is not measured
  on the drawn core.

