# Tag front end

This is the transistor-level front end of a battery-free, skin-worn sensor patch chip in IHP SG13G2. It
harvests a 2.45 GHz reader carrier into a 1.0 V supply, recovers the downlink from short carrier interrupts,
and answers by switching the reflection of the antenna port. Its main figure is 2 uA delivered at 1.0 V from
-12 dBm of available power, a read range of about 1.7 m at 4 W EIRP. The circuits use sg13_lv MOS, cap_cmim and
rppd only, cover 0 to 70 C with the supply between 0.9 and 1.32 V, and are never trimmed.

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
                                          (150 pF)
```

The series inductor resonates with the chip's own input capacitance, so the rectifier sees a stepped-up
carrier instead of at most the antenna's open-circuit amplitude. The rectifier is designed to an input
capacitance budget rather than to a 300 ohm real part.

| -12 dBm, typical corner | Amplitude |
|---|---|
| Antenna open-circuit amplitude | STEPUP_SOURCE |
| RF amplitude across RFP-RFN | STEPUP_RFP |
| Input capacitance presented by the chip (budget 85 fF) | STEPUP_CI |

RESULTS

## Getting started

The tools come with the machine image (ngspice with d_cosim, Verilator, Icarus Verilog, Yosys, the IHP SG13G2
kit under `$PDK_ROOT`), together with `signoff`, the project's sign-off tool, which the project needs. Only the
last line of `signoff run`, SIGNOFF PASS, is signed off. On a fresh machine, run the main job, the frame bench at
the typical corner, which writes `build/frame/frame.png`:

    bash .ci/run --setup-only && PATH=$PWD/build/venv/bin:$PATH make frame

Pass the tests, the same command that CI runs:

    bash .ci/run

`.ci/run` installs the system and Python packages it uses, then calls `make ci`: it builds the controller's
Verilator model, runs the measurement tests and the controller's self-checking bench, runs
`signoff run signoff/frontend.toml` whole, and prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a block, and the top level `frontend.spice` |
| `benches/` | ngspice decks, the antenna and matching network, the controller for d_cosim |
| `measure/` | Python measurements that the benches' post scripts call, and their tests |
| `rtl/` | the controller and its self-checking bench |
| `signoff/` | the configuration, the locked limits and the open items |
| `doc/` | datasheet, design review, design notes, run times |
