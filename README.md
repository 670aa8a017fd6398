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
| `lna_gatebias` | in gate vb vss | MIM from in to gate, `res_high_po` from vb to gate, sizes as parameters |
| `lna_buffer` | g gs out vbg vbs vdd vss | follower, sink, and the replica stack that sets both gate levels |
| `lna_bias` | ib_inv ib_m2 ib_m3 ib_pu ib_cas ib_buf vdd vss | beta multiplier, start-up, output mirrors |
| `abaxo_core` | in out ib_inv ib_m2 ib_m3 ib_pu ib_cas ib_buf vdd vss | the signal path and six gate-bias networks |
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

Figures are from ngspice on the transistor schematic with estimated wire loads (no layout is drawn yet), read
from `build/signoff/abaxo/spec/values.csv` after one run of `signoff run signoff/abaxo.toml` on this commit
(verdict SIGNOFF OPEN). Corners: tt (1.8 V, 27 C), ss_cold (1.62 V,
-40 C, resistors and capacitors high), ss_hot (1.62 V, 105 C, high), ff_cold (1.98 V, -40 C, low).

| Row (bench) | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Gain, lowest from 0.4 to 1.6 GHz (ac) | at least 12 dB | 21.09 | 20.59 | 20.35 | 20.35 |
| Gain at 1 GHz (ac) | | 22.32 | 22.16 | 22.25 | 21.29 |
| S11, highest in band (ac) | at most -8 dB | -11.48 | -10.20 | -9.24 | -12.34 |
| NF, highest in band (noise) | at most 4.5 dB | 3.13 | 2.76 | 4.06 | 2.55 |
| NF at 1 GHz (noise) | at most 3.0 dB at tt (stretch) | 2.75 | 2.37 | 3.54 | 2.28 |
| IIP3, 850 and 900 MHz (iip3) | at least -10 dBm, -5 dBm at tt (stretch) | -3.79 | -6.68 | -7.34 | -2.08 |
| IM3 slope between -45 and -35 dBm (iip3) | within 0.3 of 3 (the bench's own check) | 3.07 | 3.10 | 3.08 | 3.06 |
| Gain at 1 GHz less typical nominal, 20 mismatch samples (spread) | within 1.5 dB | -0.06 to 0.20 | -0.29 to 0.08 | -0.13 to 0.05 | -1.14 to -0.78 |
| Supply current (tone) | at most 11 mA at tt | 10.33 | | | |
| Stability factor mu, lowest from 10 MHz to 10 GHz (stab) | above 1 | 1.78 | 1.71 | 1.63 | 1.90 |
| mu, lowest from 10 to 20 GHz (stab), at 20 GHz | | 1.25 | 1.23 | 1.20 | 1.29 |
| Gain of a 1 GHz tone, transient (tone) | at least 12 dB | 22.30 | 22.14 | 22.21 | 21.28 |
| Settled current after supply ramps of 10 us and 1 ms (startup) | at least 2 mA | 10.32 | 7.27 | 9.56 | 9.82 |
| Model's gain error at 1 GHz (model) | within 0.5 dB | not built | | | |

The iip3 and stab rows come from `signoff sim signoff/abaxo.toml iip3` (and `stab`) `--corner X` at each corner,
run after the two-tone bench moved to a settled record at -45 and -35 dBm and the stability sweep to 20 GHz.
The iip3 bench fails when the slope or the agreement of its two levels is off (`doc/design_notes.rst`).
Every figure is schematic. Every binding row is met on the schematic except the model row, whose model is not
built yet; both stretch rows are met at tt.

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
| `make check` | the test command: pytest on the measurement code, then `signoff run signoff/abaxo.toml` whole, then `signoff/pending` |

`make sizing` prints the sizing script's noise-factor terms beside the `.noise` contributions of the schematic.
`python3 -m abaxo.sizing` reads the cells' operating point at tt in ngspice and prints the sizing script's view of
the built design: each device's size and bias, the cancel gains beside Avc = gM2/gM3, and the F - 1 terms.
`--plan` prints the plan's point instead.
CI (`.ci/run`) installs what it uses and runs `make check`. On a clean clone with an empty HOME on 8 cores the whole CI run took 50 s, of which `make check` took 23 s (pytest 4 s, `signoff run` 18 s for its spec check).
That run predates the two-tone bench's 200 ns of settling (about 45 s of one thread a corner, against 16 s before)
and the ideal-model and sizing tests (pytest now takes about 17 s); CI has not been timed since.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one ngspice subcircuit a block (`lna_match`, `lna_cancel`, `lna_gatebias`, `lna_buffer`, `lna_bias`), the estimated wire loads, and the levels `abaxo_core` and `abaxo_lna` |
| `benches/` | the ngspice decks of the sign-off benches |
| `abaxo/` | the measurement code (raw files, S-parameters, noise figure, IIP3 by FFT), the spread bench and the sizing script |
| `signoff/` | the locked limits, the configuration and the pending list |
| `tests/` | pytest cases, with their inputs in `tests/cases/` |
| `doc/` | design review and design notes |

The measurement code uses spicelib's raw-file reader, scikit-rf and NumPy.
