Abaxo datasheet
===============

Abaxo is a wideband noise-canceling low-noise amplifier for 0.4 to 1.6 GHz, built from SKY130 1.8 V devices for
the receive path of a sub-GHz and L-band radio. It carries the signal-suppression feed-forward LNA of "A
Power-Efficient Noise Canceling Technique Using Signal-Suppression Feed-forward for Wideband LNAs" from a 90 nm
process onto SKY130, and drives the input of a passive mixer (250 fF). The IP is the cell ``abaxo_lna``, which
contains the drawn signal path ``abaxo_core`` and its bias block ``lna_bias``. ``lna_bias`` has no layout yet.

Block diagram
-------------

::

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

CB marks an AC coupling with its gate-bias network, RC a filtered mirror gate, and DNW a device in its own
p-well over deep n-well with its body at its source.

The inverter (Mn, Mp) matches the 50 ohm source through shunt feedback that is split at the tap into Rf2 and
Rf1. The tap carries a suppressed copy of the input into M2, a common-source stage cascoded by M2c. M3 follows
the inverter output y, and M2 and M3 add the two paths at node s with the weight Avc = gM2/gM3. The inverter's
channel noise reaches the tap and y in phase while the signal reaches them in opposite phase, so its noise is
partly canceled at s while the signal adds. M4 supplies most of M2's current at s, so that M3 can run at a low
transconductance. A source follower buffers s into the load. A constant-gm beta multiplier with a start-up
circuit sets every current through mirrors, and every gate that is driven by another stage is AC-coupled through
a MIM capacitor and biased through a ``res_high_po`` resistor from a replica level.

Ports
-----

.. list-table:: Ports of ``abaxo_lna``
   :header-rows: 1
   :widths: 8 10 40 42

   * - Port
     - Direction
     - Level
     - Source or load
   * - in
     - input
     - DC 0.81 to 0.84 V, set by the inverter's self-bias
     - 50 ohm source through an off-chip DC block, with 200 fF of pad capacitance at the pin. The input must be
       AC-coupled.
   * - out
     - output
     - DC 0.52 to 0.60 V
     - 250 fF, the passive mixer's input. No resistive load at out has been simulated.
   * - vdd
     - supply
     - 1.62 to 1.98 V, 1.8 V nominal
     - 10.73 mA at tt, 7.52 to 10.73 mA over the four corners
   * - vss
     - ground
     - 0 V
     -

The DC levels are the ranges over the four corners of ``signoff sim signoff/abaxo.toml op --corner C
--schematic`` (run D below). The supply currents are from the tone bench of run A. The six bias inputs of
``abaxo_core`` (``ib_inv``, ``ib_m2``, ``ib_m3``, ``ib_pu``, ``ib_cas``, ``ib_buf``) are fed by ``lna_bias``
inside ``abaxo_lna`` and are not ports of the IP.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 10

   * - Condition
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - Supply voltage
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 105
     - C
   * - Band
     - 0.4
     -
     - 1.6
     - GHz

The rows are judged at the four corners below.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 16 22

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8
     - 27
     - typical
   * - ss_cold
     - ss
     - 1.62
     - -40
     - high
   * - ss_hot
     - ss
     - 1.62
     - 105
     - high
   * - ff_cold
     - ff
     - 1.98
     - -40
     - low

``make crossings`` runs the bias, ac, start-up and op benches once at the six crossings of these ranges that the
corners leave out. The gain, S11 and start-up rows are met at every crossing. The supply current rises to
14.0 mA at 105 C with low resistors, because the beta multiplier's current rises as its resistor falls. M3's
gate level sits 209 mV under the rail at ss_hot and at least 161 mV under it at the 1.62 V, 105 C crossings,
where the pfet source of ``ib_m3`` stays saturated and feeds within 3.3 % of the bias bench. These figures are
recorded in ``doc/design_notes.rst``.

Sources of the figures
----------------------

Each figure below is marked extracted, schematic or model, and names its run by letter. Extracted means that
``abaxo_core``, drawn by ``layout/core.py``, was extracted by Magic with capacitance only and simulated with
``lna_bias`` as its schematic. signoff labels such figures "schematic" in its own table, because ``lna_bias``
has no layout.

.. list-table::
   :header-rows: 1
   :widths: 5 95

   * - Run
     - Command
   * - A
     - ``signoff run signoff/abaxo.toml``, made by ``.ci/run`` on a clean clone of the present cells and model
       (signoff 1.6c, report.json of 2026-12-23 22:03, verdict SIGNOFF OPEN). Every bench of the run simulated
       the extracted core from its merged netlist, and the model bench fitted the model to it.
   * - B
     - ``signoff run signoff/abaxo_core.toml`` in the same CI run (verdict SIGNOFF PASS)
   * - C
     - ``make rc``: the ac and noise benches at tt and ss_hot on the core extracted with wire, contact and gate
       resistance, as recorded in ``doc/design_notes.rst``
   * - D
     - ``signoff sim signoff/abaxo.toml op --corner C --schematic`` at each corner, and
       ``python3 -m abaxo.sizing`` at tt
   * - E
     - ``make gds``: resistances computed by ``layout/core.py`` from the drawn geometry and the kit's sheet
       values
   * - F
     - ``make drive``: the drive bench at the four corners on the extracted core, outside CI, as recorded in
       ``doc/design_notes.rst``

Electrical characteristics
--------------------------

Minimum and maximum are taken over the four corners, and for the gain spread over 20 mismatch samples at each
corner. Typical is the tt corner. A row stated at tt alone gives its typical value only. Stretch rows are the
specification's goals beyond its requirements and gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 22 20 8 8 8 10 6 10 12

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Source
     - Status
   * - Gain, pad to output
     - lowest from 0.4 to 1.6 GHz
     - 17.66
     - 18.90
     - 19.11
     - at least 12
     - dB
     - extracted, A
     - met
   * - S11
     - highest from 0.4 to 1.6 GHz
     - -10.72
     - -10.72
     - -9.08
     - at most -8
     - dB
     - extracted, A
     - met
   * - Noise figure
     - highest from 0.4 to 1.6 GHz, 290 K source
     - 2.80
     - 3.61
     - 4.75
     - at most 4.5
     - dB
     - extracted, A
     - **missed**, 4.75 dB at ss_hot
   * - IIP3
     - two tones at 850 and 900 MHz, -45 and -35 dBm each, lower of the two levels
     - -6.97
     - -4.14
     - -1.28
     - at least -10
     - dBm
     - extracted, A
     - met
   * - Gain spread
     - gain at 1 GHz less the nominal gain at tt and 1 GHz, 20 mismatch samples a corner
     - -0.81
     -
     - 0.32
     - within 1.5
     - dB
     - extracted, A
     - met
   * - Supply current
     - tt, averaged over a transient
     -
     - 10.73
     -
     - at most 11
     - mA
     - extracted, A
     - met
   * - Stability factor mu
     - lowest from 10 MHz to 10 GHz
     - 1.39
     - 1.49
     - 1.58
     - above 1
     -
     - extracted, A
     - met
   * - Gain of a 1 GHz tone, transient
     - tt
     -
     - 20.73
     -
     - at least 12
     - dB
     - extracted, A
     - met
   * - Gain of a 1 GHz tone, transient
     - every corner
     - 20.27
     - 20.73
     - 20.73
     - at least 12
     - dB
     - extracted, A
     - met
   * - Settled supply current after start-up
     - supply ramps from 0 V over 10 us and 1 ms
     - 7.52
     - 10.73
     - 10.73
     - at least 2
     - mA
     - extracted, A
     - met
   * - Model's gain at 1 GHz less the transistors'
     - every corner
     - -0.07
     - -0.03
     - -0.01
     - within 0.5
     - dB
     - model, A
     - met
   * - Noise figure at 1 GHz (stretch)
     - tt
     -
     - 3.10
     -
     - at most 3.0
     - dB
     - extracted, A
     - **missed**, 3.10 dB at tt
   * - IIP3 (stretch)
     - tt
     -
     - -4.14
     -
     - at least -5
     - dBm
     - extracted, A
     - met
   * - Model's IIP3 (stretch)
     - lowest of two-tone records from 0.4 to 1.6 GHz
     - -7.00
     - -4.16
     - -1.34
     - at least -10
     - dBm
     - model, A
     - met
   * - Input 1 dB compression point
     - 1 GHz, available power
     - -17.74
     - -15.66
     - -14.06
     -
     - dBm
     - extracted, F
     - no row
   * - Largest input with every gate within 1.98 V
     - 1 GHz, available power
     - 3.83
     - 4.79
     - 5.25
     -
     - dBm
     - extracted, F
     - no row

The noise figure misses its row at ss_hot and 1.6 GHz by 0.25 dB on the extracted core. The schematic of the
same cells gives 4.12 dB there. The wiring and plate capacitance at g2, in and s turns the canceling phase and
lowers the gain to s at the band edge. The noise figure at 1 GHz misses its stretch goal at tt
by 0.10 dB. Both stand in ``signoff/pending``, with their causes in ``doc/design_notes.rst``. The power drawn at
tt is 19.3 mW.

The same run gives the figures below at single frequencies. They have no row of their own.

.. list-table:: Spot figures of run A (extracted)
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Gain at 1 GHz (dB)
     - 20.75
     - 20.45
     - 20.41
     - 20.28
   * - S11 at 1 GHz (dB)
     - -15.27
     - -15.32
     - -13.99
     - -13.89
   * - Noise figure at 0.4 GHz (dB)
     - 2.93
     - 2.44
     - 3.68
     - 2.36
   * - Noise figure at 1 GHz (dB)
     - 3.10
     - 2.65
     - 3.99
     - 2.43
   * - Lowest mu from 10 to 20 GHz
     - 1.14
     - 1.13
     - 1.11
     - 1.17

Large-signal limits
-------------------

Both figures come from the drive bench of run F, which drives one 1 GHz tone from the ac bench's fixture from
-40 to +8 dBm of available power and settles each level for 200 ns before its record. The gate limit counts
the voltage from every transistor's gate to its own drain, source and body.

.. list-table:: Large-signal figures at 1 GHz (extracted, run F)
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Input 1 dB compression point (dBm)
     - -15.66
     - -16.52
     - -17.74
     - -14.06
   * - Largest input with every gate within 1.98 V (dBm)
     - 4.79
     - 3.83
     - 5.25
     - 4.75

Mp's gate sets the limit at every corner, because its coupling carries the pad's swing to gp, which falls below
ground against vdd on Mp's source and body. The coupled gates of M3 and the buffer rise to about 2.4 V above
ground at 0 dBm (``doc/design_review.rst``, finding 21), but their sources follow them, so they stay within
1.3 V of their own terminals. An input above +3.8 dBm of available power is outside the ratings of the
1.8 V devices at the worst corner.

Behavioural model
-----------------

``model/abaxo_lna.va`` holds an input resistance and capacitance, a gain with two real poles, a third-order term
and white noise at the input (``doc/model.rst``). The model bench of run A fits it at each corner to the
extracted core and lists the fitted parameters in its log. Its gain at 1 GHz lies within 0.06 dB of the
transistors' at every corner. The third-order term is set from the transistors' IIP3 at 850 and 900 MHz, so the
model's IIP3 across the band follows the input match and the poles and is not an independent prediction of the
transistors' away from those tones. The model's noise figure agrees with the transistors' near 1 GHz only,
because its two noise sources are uncorrelated while the canceling path correlates the transistors' noise.

.. list-table:: Model bench of run A
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Gain error at 1 GHz (dB)
     - -0.030
     - -0.043
     - -0.062
     - -0.012
   * - Lowest model IIP3, 0.4 to 1.6 GHz (dBm)
     - -3.34
     - -6.12
     - -6.16
     - -1.31

Typical characteristics
-----------------------

The plots are made by ``make plots`` (``doc/plots.py``) from the raw files of run A. The band is shaded and the
specification's limit is dashed, and each legend gives the figure that run A judged at that corner.

.. figure:: gain_s11.png

   Gain from the pad to the output and S11 against frequency at the four corners, from the ac bench of run A
   (extracted).

.. figure:: noise_figure.png

   Noise figure against frequency at the four corners, from the noise bench of run A (extracted).

.. figure:: model_iip3.png

   The model's IIP3 across the band at the four corners beside the transistors' IIP3 at 850 and 900 MHz, from the
   model bench of run A (model, fitted to the extracted core).

Drawn core
----------

``abaxo_core`` is drawn by ``layout/core.py`` with ``klayout.db`` (``make gds``). Run B found it free of DRC
errors under the kit's KLayout deck and Magic's rules, matched it in LVS (45 devices after parallel merging, and 10 ports), caught the
planted layout fault (``pocket_body_tap``) and met the core's own gain row at tt, ss_hot and ff_cold.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Figure
     - Value
     - Source
   * - Area (``abaxo_core.area_um2``)
     - 111454 um2
     - run B
   * - Bounding box
     - 674.9 by 165.2 um
     - ``make gds``
   * - Extracted wiring capacitance (``abaxo_core.wiring_fF``)
     - 3577 fF
     - run B
   * - Lowest gain in the band, core configuration
     - 17.66 dB at ss_hot
     - extracted, run B

.. figure:: abaxo_core.png

   The drawn ``abaxo_core``, rendered by ``make picture``.

Sign-off extracts capacitance only. The series resistance of the wiring, the contacts and the gates is counted
once, outside CI, by ``make rc`` (run C). With it the noise figure misses its row at both corners that were run,
and the case stays open in ``signoff/pending`` (``abaxo_core_rc_extraction``).

.. list-table:: Capacitance only (run A) against resistance counted (run C)
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt, C
     - tt, RC
     - ss_hot, C
     - ss_hot, RC
   * - Highest noise figure in the band (dB)
     - 3.61
     - 4.64
     - 4.75
     - 5.89
   * - Noise figure at 1 GHz (dB)
     - 3.10
     - 3.97
     - 3.99
     - 4.90
   * - Highest S11 in the band (dB)
     - -10.72
     - -10.61
     - -9.08
     - -8.60
   * - Lowest gain in the band (dB)
     - 18.90
     - 17.35
     - 17.66
     - 16.04

In the resistance-extracted netlist of run C, the mesh from the MIM units' bottom plate to M2's gate contacts
(g2) holds 7.3 ohm, and that of Mp's gate (gp) 8.8 ohm. The noise of the resistance on g2, the tap, in, vss and
g4, and signal loss in the wiring of vss, M2's drain and in, account for the rise (``doc/design_notes.rst``).
The resistances that ``layout/core.py`` computes from the drawing (run E) are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Device
     - Resistance
     - Budget
   * - Contacts of Rf2
     - 0.43 ohm an end (352 contacts), 9.0 % of the body
     - 10 % of the body, both ends together
   * - Contacts of Rf1
     - 15.2 ohm an end (10 contacts), 5.0 % of the body
     - 10 % of the body, both ends together
   * - Gate of M2, and of M2c
     - 0.71 ohm each
     - 1.20 ohm, a tenth of 1/gm
   * - Gate of Mn
     - 1.92 ohm
     - 4.00 ohm
   * - Gate of Mp
     - 1.68 ohm
     - 8.62 ohm

Port from 90 nm
---------------

The reference circuit was simulated in a 90 nm process with ideal resistors and capacitors (section 4 of the
reference). Abaxo keeps its topology and its signal suppression, and changes the supply, the bias, the resistor
values and Avc as listed below. Built values are from the cells and run D at tt.

.. list-table::
   :header-rows: 1
   :widths: 13 28 30 29

   * - Item
     - Reference (section)
     - Abaxo
     - Reason
   * - Devices
     - 90 nm MOS devices with ideal resistors and capacitors (4)
     - SKY130 ``nfet_01v8``, ``pfet_01v8`` and ``nfet_01v8_lvt``, with the kit's ``res_generic_po``,
       ``res_high_po`` and ``cap_mim_m3_1``
     - The IP uses the kit's devices wherever the kit has them.
   * - Supply
     - Not stated. Power is 8.23 to 9.87 mW as Avc goes from 4.83 to 6.00 (4, Table 1).
     - 1.8 V nominal, 1.62 to 1.98 V. 10.73 mA and 19.3 mW at tt.
     - The specification sets SKY130's 1.8 V devices and a supply current of at most 11 mA.
   * - Matching stage
     - Inverter Mia and Mib, matched at gMi = 1/Rs (3 (i), 4)
     - Mn 150 by 0.2 um and Mp 150 by 0.25 um, 60 fingers each, 2.40 mA, gmi 38.4 mS, go 1.18 mS, input
       resistance 48 ohm
     - Longer channels lower go, which would otherwise cut the main gain. The input resistance is
       (1 + go Rf)/(gmi + go), not 1/gmi.
   * - Rf1
     - 350 ohm (3 (i), 4)
     - 769 ohm, ``res_generic_po`` 2 by 31 um (768.6 ohm in the kit's model at tt)
     - At 350 and 20 ohm NF stayed near 4.0 dB at 1 GHz, because M2 (77 mS at 5.5 mA) could not reach the
       cancel gains without its own noise dominating. A larger Rf1 raises the main gain, which divides the noise
       of every later stage. Rf1 went to 744 ohm first and was then shortened to 620 ohm, which lowers both
       cancel gains toward the built Avc. It was lengthened again to 769 ohm for NF at ss_hot, with a narrower
       M2 and a wider M3 that keep IIP3 (``doc/design_notes.rst``, "NF margin at ss_hot on the schematic").
   * - Rf2
     - 20 ohm (3 (i), 4)
     - 8.0 ohm, ``res_generic_po`` 36 by 6 um (8.05 ohm in the model at tt)
     - The canceling path multiplies Rf2's noise by Avc - 1, so a smaller Rf2 lowers the noise figure.
   * - Signal at the tap
     - 1 - gMi Rf2, which suppresses the signal while 0 < gMi Rf2 < 2 (3 (iii)). It is 0.6 at the match.
     - 0.834 of the input, with go counted
     - With go counted the tap divides the swing between in and y, 1 + (A - 1) Rf2/(Rf1 + Rf2) of the input,
       where A is the main gain (-15.0, ``python3 -m abaxo.sizing``).
   * - Avc
     - 4.83 to 6.00 (4, Table 1). NF is lowest at 4.83 and IIP3 best at 6.00, although the text of section 4
       names the two conditions the other way round.
     - gM2/gM3 = 6.63 at tt (71.8 mS over 10.82 mS), 5.35 to 7.15 over the corners, below the window of 12.00
       (noise-cancel gain) to 14.80 (distortion-cancel gain)
     - The window scales with 1 + Rf1/(Rs + Rf2). The transistor circuit's own NF optimum lies below the
       noise-cancel gain, and the cells kept for NF at ss_hot lowered Avc from 7.43, which M4's reference, trimmed
       for IIP3 at the hot fast crossings, raised again to 6.63. The attempts are recorded
       in ``doc/design_notes.rst``, and the placement stays open in ``signoff/pending`` (``avc_window``).
   * - Bias of M2 and M3
     - An ideal current source sets M2's gm, and the gates of M2 and M3 are biased from bias sources through
       their own resistors and capacitors (4).
     - A constant-gm beta multiplier with start-up. M2 carries 6.13 mA, mirrored from 100 uA through a
       cascoded reference, M4 supplies 5.20 mA of it at s, and M3 carries the remaining 0.93 mA. Each coupled
       gate is biased through 21.7 kohm from a reference or replica level.
     - No ideal source may stand in the IP. The constant-gm bias holds gm Rf over supply, temperature and
       the resistor corner.
   * - Cascode of M2
     - Not described in the text
     - M2c, 400 by 0.15 um, between M2's drain and s
     - Without it M2's gate-drain capacitance is multiplied by the swing ratio of s to the tap (about 14) and
       loads the tap with picofarads.
   * - M3
     - Source follower from y, with Avc = gM2/gM3 (3 (i), Fig. 4)
     - ``nfet_01v8_lvt``, 50 by 0.2 um, in its own p-well with its body at its source
     - No body transconductance enters Avc, and the gate level keeps its headroom at 1.62 V.
   * - Output
     - Taken where M2 and M3 meet (3 (i), Fig. 4)
     - ``nfet_01v8_lvt`` source follower with a mirrored sink, 1.96 mA, into 250 fF
     - The specification asks for a source-follower buffer into the mixer's input.
   * - Noise-factor terms
     - Each term is referred through the main amplifier's gain alone (3 (i), equation 10).
     - Each term is referred through the whole gain to s, which includes the canceling path
       (``abaxo.sizing``).
     - The canceling path carries signal as well as noise, so the whole gain sets each term.

The reference's results at Avc = 4.83 (Table 1, at Rf2 = 20 ohm as its caption gives) are set beside Abaxo's at
tt below. The reference gives S21, while Abaxo's gain is the voltage gain from the pad into 250 fF, so the two
gains differ in definition as well as in circuit.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Reference (schematic, 90 nm)
     - Abaxo (extracted, run A)
   * - S11 at 1 GHz
     - -17.22 dB
     - -15.27 dB
   * - Gain at 1 GHz
     - 14.96 dB (S21)
     - 20.75 dB
   * - Noise figure at 1 GHz
     - 3.25 dB
     - 3.10 dB
   * - IIP3
     - -1.99 dBm (850 MHz)
     - -4.14 dBm (850 and 900 MHz)
   * - Power
     - 8.23 mW
     - 19.3 mW
