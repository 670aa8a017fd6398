# Abaxo

Abaxo is a wideband noise-canceling low-noise amplifier for 0.4 to 1.6 GHz on SKY130 1.8 V devices, for the
receive path of a sub-GHz and L-band radio. It carries the signal-suppression feed-forward noise-canceling LNA,
published in a 90 nm process ("A Power-Efficient Noise Canceling Technique Using Signal-Suppression Feed-forward
for Wideband LNAs"), onto SKY130, and drives a passive mixer input of 250 fF.

```
            off chip        |  abaxo_lna
 vs --50R--||--+-- in ------+---------+------ Rf2 ---- tap ---- Rf1 ------+
               |            |         |                  |                |
             200f pad       |   +-----+------+           | (CB)           y
                            |   | Mn    Mp   |-------- M2 gate            | (CB)
                            |   | (inverter) | (CB)      |             M3 gate (DNW)
                            |   +------------+        M2c cascode         |
                            |                            |                |
                            |                 s = M2c drain = M3 source, M4 pull-up (RC)
                            |                            |
                            |                          (CB) buffer gate (DNW) --> out --> 250f
                            |                                   sink (RC)
                            |   lna_bias: beta multiplier, start-up, reference currents
```

The inverter (Mn, Mp) matches the source with shunt feedback split into Rf2 and Rf1. The tap between them
carries a suppressed copy of the input, (1 - gmi Rf2) times the pad's, into M2, a cascoded common-source stage.
M3, a source follower from y, brings the main path to node s, where M2's current adds with the weight
Avc = gM2/gM3 against it, so the inverter's channel noise, which reaches the tap and y in phase, is partly
canceled at s while the signal adds. CB marks an
AC-coupling gate-bias network and RC a filtered mirror gate; DNW marks a device with its body at its source.
A constant-gm beta multiplier sets every current.

## Blocks

| Cell | Ports | Contents |
|---|---|---|
| `lna_match` | in tap y gp vbp vdd vss | Mn, Mp, Rf2 (in to tap), Rf1 (tap to y), Mp's reference diode, fed at vbp |
| `lna_cancel` | g2 g3 g4 s vb2 vb3 vb4 ibs ibc vdd vss | M2, M2c, M3, M4, M2's cascoded reference, M3's gate-level replica, M2c's gate level fed at ibc, and M4's gate servo, fed at ibs, which drives vb4 |
| `lna_gatebias` | in gate vb vss | one fixed subcircuit for each use (Mp's, M2's, M3's and the buffer's couplings, the mirror filter): MIM units from in to gate, `res_high_po` from vb to gate |
| `lna_buffer` | g gs out vbg vbs vdd vss | follower, sink, and the replica stack that sets both gate levels |
| `lna_bias` | ib_inv ib_m2 ib_m3 ib_pu ib_cas ib_buf vdd vss | beta multiplier, start-up, output mirrors |
| `abaxo_core` | in out ib_inv ib_m2 ib_m3 ib_pu ib_cas ib_buf vdd vss | the signal path and six gate-bias networks |
| `abaxo_lna` | in out vdd vss | `abaxo_core` and `lna_bias` |

Each reference diode is fed directly by its bias current, so a diode's node is both the current's input and
the level that its gate-bias network reads (vbp, vb2, vb3, vbg). M4 has no reference. A servo holds s at vr3, the
source of M3's gate-level replica, by driving M4's gate filter from vb4, so that M3 copies its replica's current
and M4 carries the rest of M2's. `lna_gatebias` has a vss port for the resistor's substrate terminal.

| Bias output | Typical current | Direction | Feeds |
|---|---|---|---|
| ib_inv | 50 uA | sinks | Mp's reference (ratio 50.2) |
| ib_pu | 12.5 uA | sinks | the servo's tail reference (tail 1:1) |
| ib_m2 | 100 uA | sources | M2's cascoded reference (ratio 60.5) |
| ib_cas | 25 uA | sources | M2c's gate-level stack |
| ib_m3 | 78 uA | sources | M3's gate-level replica (two fingers of M3 over a resistor, with a diode across the resistor that takes over when hot), which sets M3's 0.94 mA through the servo |
| ib_buf | 50 uA | sources | the buffer's replica stack (sink ratio 39) |

## Results

Figures are from ngspice with `abaxo_core` drawn (`make gds`), extracted with capacitance only and simulated from its
merged netlist (below), and `lna_bias` as its schematic, read from `build/signoff/abaxo/spec/values.csv` after a run
of `signoff run signoff/abaxo.toml` on this design (verdict SIGNOFF PASS; the clean-clone run of `.ci/run` gives the
same figures). signoff labels these figures "schematic" in its table because one listed cell, `lna_bias`, has no
layout, although the core is simulated extracted. Corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and
capacitors high), ss_hot (1.62 V, 105 C, high), ff_cold (1.98 V, -40 C, low). Every figure in the table is
extracted, except the two model rows, which are the model's, fitted to the extracted core at each corner. The two
columns headed `make rc` are from the same benches on Magic's netlist of the core extracted with its wire, contact
and gate resistance (`make rc`, outside CI, which signoff does not judge).

| Row (bench) | Limit | tt | ss_cold | ss_hot | ff_cold | tt, `make rc` | ss_hot, `make rc` |
|---|---|---|---|---|---|---|---|
| Gain, lowest from 0.4 to 1.6 GHz (ac) | at least 12 dB | 20.44 | 19.85 | 19.22 | 20.80 | 19.29 | 18.03 |
| S11, highest in band (ac) | at most -8 dB | -10.68 | -10.11 | -8.95 | -10.65 | -10.36 | -8.24 |
| NF, highest in band (noise) | at most 4.5 dB | 3.22 | 2.86 | 4.32 | 2.43 | 3.70 | **4.86** |
| NF at 1 GHz (noise) | at most 3.0 dB at tt (stretch) | 2.77 | | | | 3.18 | |
| IIP3, 850 and 900 MHz, -45 and -35 dBm (iip3) | at least -10 dBm, -5 dBm at tt (stretch) | -4.73 | -6.97 | -7.48 | -2.43 | | |
| Gain at 1 GHz less typical nominal, 20 mismatch samples (spread) | within 1.5 dB | -0.19 to 0.17 | -0.41 to 0.23 | -0.57 to -0.24 | -0.48 to -0.04 | | |
| The same, 60 mismatch samples (spread, project row `gain_spread_tail`) | within 1.5 dB | | -0.45 to 0.23 | -0.61 to -0.24 | | | |
| Supply current (tone) | at most 11 mA at tt | 10.87 | | 9.98 | | 10.90 | 10.00 |
| Stability factor mu, lowest from 10 MHz to 10 GHz (stab) | above 1 | 1.62 | 1.55 | 1.49 | 1.74 | | |
| Gain of a 1 GHz tone, transient (tone) | at least 12 dB | 22.07 | 21.98 | 21.65 | 21.83 | | |
| Settled current after supply ramps of 10 us and 1 ms (startup) | at least 2 mA | 10.87 | 7.56 | 9.98 | 11.01 | | |
| Model's gain at 1 GHz less the transistors' (model) | within 0.5 dB | -0.01 | -0.02 | -0.02 | -0.01 | | |
| Model's IIP3, lowest of records from 0.4 to 1.6 GHz (model) | at least -10 dBm (stretch) | -4.77 | -7.01 | -7.52 | -2.51 | | |
| Servo loop gain at 1 kHz (servo, project row) | at least 20 dB | 36.0 | 34.5 | 36.1 | 35.5 | | |
| Servo phase margin (servo, project row) | at least 45 degrees | 67.6 | 69.9 | 67.6 | 67.5 | | |
| s less vr3 (servo, project row) | within 30 mV | -5.0 | -12.1 | -6.8 | -2.1 | | |

Every row of the specification is met on the extracted core at every corner, the stretch rows included, and
`signoff run signoff/abaxo.toml` ends SIGNOFF PASS. NF at ss_hot, the binding row, has 0.18 dB to spare: the cells
were resized for it (design notes, "NF margin at ss_hot on the schematic", seven recorded attempts), which brought
the schematic from 4.12 to 3.74 dB there, and the core was redrawn compact. The project's own rows in
`signoff/abaxo.toml` hold the gain spread over 60 mismatch samples at the slow corners, where 20 samples can miss
its tail, and M4's gate servo, a feedback amplifier of its own, to its loop gain, phase margin and error (design
notes, "Gain spread in the mismatch tail"). With the wires' resistance, NF at tt is 3.70 dB, but at ss_hot it is
4.86 dB, over the row, and it stays in `signoff/pending` (`abaxo_core_rc_extraction`) with the attempts on it in
the design notes. The supply current with resistance stays within 0.3 % of the capacitance-only figure, because
each mirror's reference is tied on its device's own sources. The
supply-current row is judged at tt. At 1.8 V and 27 C with fast or low-resistance corners the schematic draws
12.5 to 12.7 mA (design review, finding 55). The crossings of the ranges are run by `make crossings`; IIP3 at
ff_hot_high has no figure, because the two-tone levels disagree there, and it is listed (`iip3_ff_hot_high`).

The drawn core, from `signoff run signoff/abaxo_core.toml` (SIGNOFF PASS: DRC clean in the kit's KLayout deck and
Magic's rules, LVS matched, the gain row met extracted at tt, ss_hot and ff_cold, and the planted layout fault
caught):

| Figure | Value |
|---|---|
| Area (`abaxo_core.area_um2`) | 36776 um2 |
| Extracted wiring capacitance (`abaxo_core.wiring_fF`) | 2970 fF |
| Lowest gain at ss_hot, core configuration | 19.22 dB |

![abaxo_core](doc/abaxo_core.png)

Magic's netlist of the drawn core holds one MOS instance a finger (654 on the present drawing, which the merge folds into 35 instances). `abaxo.merge` writes each group of
fingers that share their nets, model, length and finger width as one finger repeated by `m`, with the kit's
`mult` set to the same count so that the mismatch scales with the group's area. Both configurations simulate that
netlist through the cell's `extracted` key. On the first drawing it read the same gain, S11, NF and IIP3 as Magic's
netlist at tt and ss_hot. On the present drawing, the ac and noise benches at ss_hot with `-D extracted=` read the
same lowest gain (19.22 dB), S11 (-8.95 dB) and NF (4.32 dB) as the merged netlist. It runs the two-tone bench in about half a minute instead of a quarter of an hour
(`doc/design_notes.rst`, "Merged netlist of the extracted core"). `-D extracted=` on a `signoff` command
simulates Magic's netlist instead.

`make rc` runs the ac, noise and tone benches at tt and ss_hot once on Magic's netlist of the core extracted with
its wire, contact and gate resistance, and `make crossings` runs each block's shortest bench at six crossings of the ranges. Both are
outside CI, and their figures are in `doc/design_notes.rst`.

## Use

The project needs ngspice 45, the sky130A kit under `PDK_ROOT`, Magic and netgen, OpenVAF, a Python with KLayout's `klayout`
module (`PYTHON_EXE`, /opt/eda/bin/python3 by default) and the sign-off command `signoff`, which judges
every row of the specification. Only a run whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that everything that failed is on the pending list.

Each make target that runs Python builds the project's venv in `build/venv` when it is missing (numpy, spicelib,
scikit-rf, matplotlib and pytest from the package index) and puts it first on the PATH of the commands that it runs, so a
fresh clone needs no set-up beyond the tools above.

| Command | What it does |
|---|---|
| `make typical` | runs the ac, noise, stab, iip3, tone, startup and op benches at the typical corner at the same time, each in its own folder under `build/signoff/typical`, prints their figures in that order, and fails when a bench fails or prints none |
| `make check` | the test command: pytest on the measurement code, `make gds`, `make model`, then `signoff run` whole on `signoff/abaxo.toml` and `signoff/abaxo_core.toml`, then `signoff/pending` |
| `make model` | compiles `model/abaxo_lna.va` with OpenVAF into `build/model/abaxo_lna.osdi`, which every bench of `signoff/abaxo.toml` loads |
| `make gds` | draws `abaxo_core` with `layout/core.py` into `build/gds/abaxo_core.gds`, prints the feedback resistors' head resistance with every cut counted and the gate resistances, extracts the drawing with `signoff extract` and writes its merged netlist `build/merged/abaxo_core.spice` with `python3 -m abaxo.merge` |
| `make picture` | renders `doc/abaxo_core.png` from the GDS |
| `make plots` | redraws the datasheet's plots under `doc/` from the sign-off run in `build/signoff/abaxo` and names the run that it read |
| `make rc`, `make crossings`, `make drive` | one-off runs outside CI (resistance extraction; crossings of the ranges; 1 dB compression and the gate-voltage limit at the four corners) |

`make sizing` prints the sizing script's noise-factor terms beside the `.noise` contributions of the schematic.
`python3 -m abaxo.sizing` reads the cells' operating point at tt in ngspice and prints the sizing script's view of
the built design: each device's size and bias, the cancel gains beside Avc = gM2/gM3, and the F - 1 terms.
`--plan` prints the plan's point instead.
CI (`.ci/run`) installs what it uses and runs `make check`.

| Benchmark, 8 cores, on the merged netlist | Time |
|---|---|
| `.ci/run` on a clean clone with an empty HOME, compact drawing with the servo | 255 s (`make check` 208 s, the spec check of `signoff/abaxo.toml` 118 s, with 60 mismatch samples at each slow corner) |
| `make typical` on a fresh clone, the venv's build included, first drawing | 63 s (not measured again on the compact drawing) |

Before the merged netlist and the two-tone command bench, the same CI run took 18.6 minutes and `make typical`
about 20 minutes, most of it the two-tone bench on Magic's netlist.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one ngspice subcircuit a block (`lna_match`, `lna_cancel`, `lna_gatebias`, `lna_buffer`, `lna_bias`) and the levels `abaxo_core` and `abaxo_lna` |
| `layout/` | the floorplan script of `abaxo_core` (`core.py`), its drawing primitives (`devices.py`), the stacked array of M2 and M2c (`stack.py`), the head and gate budgets (`budget.py`) and the picture script |
| `crossings/` | the configuration of the crossings, which includes the project's own |
| `benches/` | the ngspice decks of the sign-off benches |
| `model/` | the Verilog-A model `abaxo_lna.va` |
| `abaxo/` | the measurement code (raw files, S-parameters, noise figure, IIP3 by FFT), the command benches (iip3, spread, servo, model, drive), the model's fitting code and the sizing script |
| `signoff/` | the locked limits, the two configurations and the pending list |
| `tests/` | pytest cases, with their inputs in `tests/cases/` and the planted faults' patches in `tests/faults/` |
| `doc/` | the datasheet, the model's reference page, the design review and design notes, the plots and their script |

The measurement code uses spicelib's raw-file reader, scikit-rf and NumPy, and the plots use matplotlib.
