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
M3, a source follower from y, adds the main path at node s with the weight Avc = gM2 / Gs, so the inverter's
channel noise, which reaches the tap and y in phase, is partly canceled at s while the signal adds. CB marks an
AC-coupling gate-bias network and RC a filtered mirror gate; DNW marks a device with its body at its source.
A constant-gm beta multiplier sets every current.

## Blocks

| Cell | Ports | Contents |
|---|---|---|
| `lna_match` | in tap y gp vbp vdd vss | Mn, Mp, Rf2 (in to tap), Rf1 (tap to y), Mp's reference diode, fed at vbp |
| `lna_cancel` | g2 g3 g4 s vb2 vb3 vb4 ibc vdd vss | M2, M2c, M3, M4, the references of M2 (cascoded) and M4, M3's gate-level replica, M2c's gate level fed at ibc |
| `lna_gatebias` | in gate vb vss | MIM from in to gate, `res_high_po` from vb to gate, sizes as parameters; read by the model configuration, no longer used by the core |
| `lna_buffer` | g gs out vbg vbs vdd vss | follower, sink, and the replica stack that sets both gate levels |
| `lna_bias` | ib_inv ib_m2 ib_m3 ib_pu ib_cas ib_buf vdd vss | beta multiplier, start-up, output mirrors |
| `abaxo_core` | in out ib_inv ib_m2 ib_m3 ib_pu ib_cas ib_buf vdd vss | the signal path and six gate-bias networks, fixed subcircuits of repeated MIM units in the core's own file |
| `abaxo_lna` | in out vdd vss | `abaxo_core` and `lna_bias` |

Each reference diode is fed directly by its bias current, so a diode's node is both the current's input and
the level that its gate-bias network reads (vbp, vb2, vb3, vb4, vbg). `lna_gatebias` has a vss port for the
resistor's substrate terminal.

| Bias output | Typical current | Direction | Feeds |
|---|---|---|---|
| ib_inv | 50 uA | sinks | Mp's reference (ratio 40.5) |
| ib_pu | 50 uA | sinks | M4's reference (ratio 105) |
| ib_m2 | 100 uA | sources | M2's cascoded reference (ratio 61) |
| ib_cas | 25 uA | sources | M2c's gate-level stack |
| ib_m3 | 50 uA | sources | M3's gate-level replica |
| ib_buf | 50 uA | sources | the buffer's replica stack (sink ratio 40) |

## Results

Figures are from ngspice on the transistor schematic, read from `build/signoff/abaxo/spec/values.csv` and the
benches' printed figures after one run of `signoff run signoff/abaxo.toml` on this commit (verdict SIGNOFF
OPEN). The schematic carries no wire loads since the core is drawn. Corners: tt (1.8 V, 27 C), ss_cold (1.62 V,
-40 C, resistors and capacitors high), ss_hot (1.62 V, 105 C, high), ff_cold (1.98 V, -40 C, low).

| Row (bench) | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Gain, lowest from 0.4 to 1.6 GHz (ac) | at least 12 dB | 21.58 | 21.08 | 20.99 | 21.30 |
| Gain at 1 GHz (ac) | | 22.47 | 22.32 | 22.51 | 21.82 |
| S11, highest in band (ac) | at most -8 dB | -12.02 | -11.72 | -10.87 | -11.31 |
| NF, highest in band (noise) | at most 4.5 dB | 3.08 | 2.83 | 4.02 | 2.39 |
| NF at 1 GHz (noise) | at most 3.0 dB at tt (stretch) | 2.74 | 2.48 | 3.56 | 2.14 |
| IIP3, 850 and 900 MHz (iip3) | at least -10 dBm, -5 dBm at tt (stretch) | -3.66 | -6.68 | -8.05 | -2.45 |
| IM3 slope between -40 and -30 dBm (iip3) | | 3.07 | 3.33 | 3.30 | 3.07 |
| Gain at 1 GHz less typical nominal, 20 mismatch samples (spread) | within 1.5 dB | -0.17 to 0.17 | -0.42 to 0.12 | -0.11 to 0.19 | -0.87 to -0.42 |
| Supply current (tone) | at most 11 mA at tt | 10.61 | | | |
| Stability factor mu, lowest from 10 MHz to 10 GHz (stab) | above 1 | 1.96 | 1.89 | 1.77 | 2.09 |
| Gain of a 1 GHz tone, transient (tone) | at least 12 dB | 22.45 | 22.30 | 22.48 | 21.81 |
| Settled current after supply ramps of 10 us and 1 ms (startup) | at least 2 mA | 10.61 | 7.50 | 9.85 | 10.55 |
| Model's gain error at 1 GHz (model) | within 0.5 dB | not built | | | |

Every figure in this table is schematic. Every binding row is met on the schematic except the model row, whose
model is not built yet; both stretch rows are met at tt.

### Drawn core

`abaxo_core` is drawn by `layout/core.py` with `klayout.db` (`make gds`, picture in `doc/abaxo_core.png` by
`make picture`). The transistors stand in one row over a channel of met4 tracks, one a net, and the MIM units
and bias resistors stand in a row below it. Every transistor group sits in its own tap ring, the four NMOS whose
body is their source in isolated p-wells over deep n-well with n-well rings to vdd, and each mirror pair side by
side with shorted dummy fingers at the array ends. `signoff run signoff/abaxo_core.toml` on this commit gave
SIGNOFF PASS: zero DRC errors in the kit's KLayout deck and Magic's full rules, an LVS match, the planted layout
fault caught, and the following figures from the ac bench on the extracted core (capacitance only, with
`lna_bias` as a schematic).

| Figure (ac bench, extracted core) | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Gain, lowest from 0.4 to 1.6 GHz | at least 12 dB | 17.51 | 16.09 | 17.95 |
| S11, highest in band | at most -8 dB (row not yet in the core's configuration) | -8.00 | -6.70 | -8.58 |

`make gds` also prints the feedback resistors' contact resistance (Rf2 352 contacts an end, 9.0 % of its body;
Rf1 10 contacts an end, 4.2 %) and the gate resistance of M2, M2c, Mn and Mp beside a tenth of their 1/gm
(0.58, 0.58, 1.74 and 1.49 ohm against 1.2, 1.2, 4.0 and 8.6 ohm).

Rows not met, and parts not built yet, are listed in `signoff/pending`, which CI prints.

## Use

The project needs ngspice 45, the sky130A kit under `PDK_ROOT` and the sign-off command `signoff`, which judges
every row of the specification. Only a run whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that everything that failed is on the pending list.

On a fresh machine, after `bash .ci/run` has installed the Python packages into `build/venv`
(`export PATH=$PWD/build/venv/bin:$PATH`):

| Command | What it does |
|---|---|
| `make typical` | runs the ac, noise, stab, iip3, tone, startup and op benches at the typical corner and prints their figures |
| `make gds` | draws `abaxo_core` into `build/gds/abaxo_core.gds` and prints its series-resistance budget |
| `make picture` | draws the core and writes `doc/abaxo_core.png` |
| `make check` | the test command: pytest on the measurement code, then `signoff run signoff/abaxo.toml` whole, then `signoff/pending` |

`make sizing` prints the sizing script's noise-factor terms beside the `.noise` contributions of the schematic.
CI (`.ci/run`) installs what it uses and runs `make check`. On a clean clone with an empty HOME on 8 cores the whole CI run took 50 s, of which `make check` took 23 s (pytest 4 s, `signoff run` 18 s for its spec check).

## Layout of the repository

| Path | Contents |
|---|---|
| `layout/` | the core's drawing script and its picture script |
| `cells/` | one ngspice subcircuit a block (`lna_match`, `lna_cancel`, `lna_gatebias`, `lna_buffer`, `lna_bias`), the estimated wire loads, and the levels `abaxo_core` and `abaxo_lna` |
| `benches/` | the ngspice decks of the sign-off benches |
| `abaxo/` | the measurement code (raw files, S-parameters, noise figure, IIP3 by FFT), the spread bench and the sizing script |
| `signoff/` | the locked limits, the configuration and the pending list |
| `tests/` | pytest cases, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | design review and design notes |

The measurement code uses spicelib's raw-file reader, scikit-rf and NumPy.
