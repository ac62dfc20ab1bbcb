# Tag front end

This is the transistor-level front end of a battery-free, skin-worn sensor patch chip in IHP SG13G2. It
harvests a 2.45 GHz reader carrier into a 1.0 V supply, recovers the downlink from short carrier interrupts,
and answers by switching the reflection of the antenna port. Its main figure is 2 uA delivered at 1.0 V from
-12 dBm of available power, which the specification puts at a read range of about 1.7 m at 4 W EIRP (the
rectifier model that will compute it is not built yet). The circuits use sg13_lv MOS, cap_cmim, rppd and
rhigh only, cover 0 to 70 C with the supply between 0.9 and 1.32 V, and are never trimmed.

```
 antenna 300 ohm   off-chip series L (Q 30)
   (+)--------------^^^^----------- RFP --+----------------+-------------+
   (-)----------------------------- RFN --+ rectifier_core | slicer      |--RX------> controller
                                          | 2-stage        | envelope,   |<-INHIBIT-- (tag_logic.sv)
                                          | Greinacher     | sampled ref,|<-CLK 1.92 MHz
                                          | + switch <-MOD-+ comparator  |
                                          +--- VDD --------+-------------+
                                               |      |        |
                                         storage_cap limiter  por --RST_N--> controller, chip
                                          (150 pF)    |
                                                      +--CLAMP--> overload NMOS in rectifier_core
```

The series inductor resonates with the chip's own input capacitance, so the rectifier sees a stepped-up
carrier instead of at most the antenna's open-circuit amplitude. The rectifier is designed to an input
capacitance budget rather than to a 300 ohm real part.

| `harvest`, -12 dBm, tt, supply held at 1.0 V, 56 nH, extracted core | Figure |
|---|---|
| Antenna open-circuit amplitude | 0.389 V |
| RF amplitude across RFP-RFN | 0.862 V (2.21 times) |
| Input capacitance presented by the chip (budget 85 fF) | 74.2 fF |

These come from a single-bench run at a 12.5 ps step. The rectifier core is drawn in Magic
(`layout/rectifier_core.tcl`) and every bench simulates its extraction.

## Results

Results of the CI run of `signoff run signoff/frontend.toml` on this version, the worst figure of each row over
the corners it names and where it fell. The benches simulate the rectifier core's extraction and the other
blocks' schematics; signoff labels such mixed runs "on the schematic". Rows not met stand in `signoff/pending`
with their reasons. `signoff run signoff/rectifier_core.toml` ends SIGNOFF PASS: the drawn core alone has no
DRC error, matches its schematic, and its extraction delivers 8.5 (slow) to 13.1 uA (fast) at 1.0 V from -12 dBm.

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

## Getting started

The tools come with the machine image (ngspice with d_cosim, Verilator, Icarus Verilog, Yosys, the IHP SG13G2
kit under `$PDK_ROOT`), together with `signoff`, the project's sign-off tool, which the project needs. Only the
last line of `signoff run`, SIGNOFF PASS, is signed off. On a fresh machine, run the main job, the frame bench at
the typical corner, which writes `build/frame/frame.png`:

    bash .ci/run --setup-only && make frame

The frame run takes about 30 minutes of one core (`doc/runtime.rst`). It prints whether the frame
matched, the reply's MOD edges and reflection bursts, and the lowest supply after the frame starts.

Pass the tests, the same command that CI runs:

    bash .ci/run

`.ci/run` installs the system and Python packages it uses, then calls `make ci`: it builds the controller's
Verilator model and the rectifier core's GDS, runs the measurement tests and the controller's self-checking
bench, runs `signoff run signoff/frontend.toml` and `signoff run signoff/rectifier_core.toml` whole, and prints
`signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a block, and the top level `frontend.spice` |
| `benches/` | ngspice decks, the antenna and matching network, the controller for d_cosim |
| `measure/` | Python measurements that the benches' post scripts call, and their tests |
| `rtl/` | the controller and its self-checking bench |
| `layout/` | the rectifier core's Magic script and the script that renders its picture |
| `tests/` | test inputs the project writes (`cases/`) and planted faults (`faults/`) |
| `signoff/` | the configuration, the locked limits and the open items |
| `doc/` | datasheet, design review, design notes, corners and crossings, run times |
