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
transconductance. A servo sets M4's gate so that s sits at the level of M3's gate-level replica, and M3 then
copies its replica's current while M4 takes up the rest of M2's. A source follower buffers s into the load. A constant-gm beta multiplier with a start-up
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
     - DC 0.82 to 0.85 V, set by the inverter's self-bias
     - 50 ohm source through an off-chip DC block, with 200 fF of pad capacitance at the pin. The input must be
       AC-coupled.
   * - out
     - output
     - DC 0.56 to 0.62 V
     - 250 fF, the passive mixer's input. No resistive load at out has been simulated.
   * - vdd
     - supply
     - 1.62 to 1.98 V, 1.8 V nominal
     - 10.87 mA at tt, 7.56 to 11.01 mA over the four corners
   * - vss
     - ground
     - 0 V
     -

The DC levels are the ranges over the four corners of the op bench on the schematic (run D below). The supply
currents are from the tone bench of run A. The six bias inputs of ``abaxo_core`` (``ib_inv``, ``ib_m2``,
``ib_m3``, ``ib_pu``, ``ib_cas``, ``ib_buf``) are fed by ``lna_bias`` inside ``abaxo_lna`` and are not ports of
the IP.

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

The rows are judged at the four corners below, except the supply-current row, which is judged at tt alone
(1.8 V, 27 C).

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

``make crossings`` runs the bias, ac, start-up and op benches once, outside CI, at the six crossings of these
ranges that the corners leave out (``doc/design_notes.rst``, "Crossings"). In its run on the final design the
gain, S11 and start-up rows are met at every crossing (lowest gain 19.56 dB at ss_hot_low, highest S11 -8.91 dB at
ff_hot_high), and the settled current reaches 14.3 mA at ff_hot_lv, where the beta multiplier's low resistor raises
every bias current. At 1.8 V and 27 C with fast
transistors or low-resistance passives the supply current reaches 12.5 to 12.7 mA on the schematic, above the
11 mA that the row allows at tt (``doc/design_review.rst``, "Review of the changed current budget", finding 55).
At the crossing ss_hot_low (ss, 1.62 V, 105 C, low passives), M3's gate sits 161 mV under the rail on the
schematic, and the pfet source of ``ib_m3`` still feeds it within 3.3 % of the bias bench (finding 51 of the
same review). At the crossing ff_hot_high (ff, 1.62 V, 105 C, high passives) the iip3 bench, run there on its
own, gives no figure, because its two drive levels disagree by more than its 1 dB check. That case stays open in
``signoff/pending`` (``iip3_ff_hot_high``).

Sources of the figures
----------------------

Each figure below is marked extracted, schematic or model, and names its run by letter. Extracted means that
``abaxo_core``, drawn by ``layout/core.py``, was extracted by Magic with capacitance only, its MOS fingers
merged into instances (``abaxo.merge``), and simulated with ``lna_bias`` as its schematic. signoff labels such
figures "schematic" in its own table, because ``lna_bias`` has no layout. Extracted with resistance (run C)
means Magic's netlist of the same drawing with wire, contact and gate resistance.

.. list-table::
   :header-rows: 1
   :widths: 5 95

   * - Run
     - Command
   * - A
     - ``signoff run signoff/abaxo.toml`` on the final design, made in the project's tree before the clean-clone
       CI run of the same commit (signoff 1.6c, report.json of 2026-12-24 09:27 UTC, verdict SIGNOFF PASS).
       Every bench simulated the extracted core from its merged netlist, and the model bench fitted the model
       to it.
   * - B
     - ``signoff run signoff/abaxo_core.toml`` on the same drawing (report.json of 2026-12-24 09:27 UTC, verdict
       SIGNOFF PASS)
   * - C
     - The ac, noise and tone benches of ``make rc`` at tt and ss_hot, run one at a time as ``signoff sim
       signoff/abaxo.toml BENCH --corner C -D parasitics=rc -D extracted=`` on the same drawing extracted with
       resistance
   * - D
     - ``signoff sim signoff/abaxo.toml op --corner tt,ss_cold,ss_hot,ff_cold --schematic``, ``signoff sim
       signoff/abaxo.toml sizing --corner tt --schematic``, and ``python3 -m abaxo.sizing`` on the cells'
       operating point at tt
   * - E
     - ``make gds``: resistances computed by ``layout/core.py`` from the drawn geometry and the kit's per-cut and
       sheet values
   * - F
     - ``make drive``: the drive bench at the four corners on the extracted core (merged netlist), outside CI

Electrical characteristics
--------------------------

Minimum and maximum are taken over the four corners, and for the gain spread over 20 mismatch samples at each
corner, or 60 at the slow corners in the project's own row. Typical is the tt corner. A row stated at tt alone gives its typical value only. Stretch rows are the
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
     - 19.22
     - 20.44
     - 20.80
     - at least 12
     - dB
     - extracted, A
     - met
   * - S11
     - highest from 0.4 to 1.6 GHz
     - -10.68
     - -10.68
     - -8.95
     - at most -8
     - dB
     - extracted, A
     - met
   * - Noise figure
     - highest from 0.4 to 1.6 GHz, 290 K source
     - 2.43
     - 3.22
     - 4.32
     - at most 4.5
     - dB
     - extracted, A
     - met
   * - IIP3
     - two tones at 850 and 900 MHz, -45 and -35 dBm each, lower of the two levels
     - -7.48
     - -4.73
     - -2.43
     - at least -10
     - dBm
     - extracted, A
     - met
   * - Gain spread
     - gain at 1 GHz less the nominal gain at tt and 1 GHz, 20 mismatch samples a corner
     - -0.57
     -
     - 0.23
     - within 1.5
     - dB
     - extracted, A
     - met
   * - Gain spread, slow corners
     - the same, 60 mismatch samples at ss_cold and ss_hot (project row)
     - -0.61
     -
     - 0.23
     - within 1.5
     - dB
     - extracted, A
     - met
   * - Supply current
     - tt (1.8 V, 27 C), averaged over a transient
     -
     - 10.87
     -
     - at most 11
     - mA
     - extracted, A
     - met
   * - Stability factor mu
     - lowest from 10 MHz to 10 GHz
     - 1.49
     - 1.62
     - 1.74
     - above 1
     -
     - extracted, A
     - met
   * - Gain of a 1 GHz tone, transient
     - tt
     -
     - 22.07
     -
     - at least 12
     - dB
     - extracted, A
     - met
   * - Gain of a 1 GHz tone, transient
     - every corner
     - 21.65
     - 22.07
     - 22.07
     - at least 12
     - dB
     - extracted, A
     - met
   * - Settled supply current after start-up
     - supply ramps from 0 V over 10 us and 1 ms
     - 7.56
     - 10.87
     - 11.01
     - at least 2
     - mA
     - extracted, A
     - met
   * - Model's gain at 1 GHz less the transistors'
     - every corner
     - -0.024
     - -0.014
     - -0.006
     - within 0.5
     - dB
     - model, A
     - met
   * - Servo loop gain
     - M4's gate servo at 1 kHz (project row)
     - 34.5
     - 36.0
     - 36.1
     - at least 20
     - dB
     - extracted, A
     - met
   * - Servo phase margin
     - at the servo's unity-gain frequency, 5.3 to 8.3 MHz (project row)
     - 67.5
     - 67.6
     - 69.9
     - at least 45
     - degrees
     - extracted, A
     - met
   * - Noise figure at 1 GHz (stretch)
     - tt
     -
     - 2.77
     -
     - at most 3.0
     - dB
     - extracted, A
     - met
   * - IIP3 (stretch)
     - tt
     -
     - -4.73
     -
     - at least -5
     - dBm
     - extracted, A
     - met
   * - Model's IIP3 (stretch)
     - lowest of two-tone records from 0.4 to 1.6 GHz
     - -7.52
     - -4.77
     - -2.51
     - at least -10
     - dBm
     - model, A
     - met
   * - Input 1 dB compression point
     - 1 GHz, available power
     - -19.09
     - -17.20
     - -15.73
     -
     - dBm
     - extracted, F
     - no row
   * - Largest input with every gate within 1.98 V
     - 1 GHz, available power
     - 3.26
     - 4.28
     - 4.78
     -
     - dBm
     - extracted, F
     - no row

The noise figure meets its row at every corner, with 0.18 dB to spare at ss_hot and 1.6 GHz. On the schematic
the sizing bench's noise run gives 2.83 dB at tt and 1.6 GHz (run D), against 3.22 dB extracted, so the
drawing's capacitance adds 0.38 dB there. Both stretch rows are met at tt, the noise figure at 1 GHz by 0.23 dB
and IIP3 by 0.27 dB. The power drawn at tt is 19.6 mW.

The cases still open are listed in ``signoff/pending``. They are the noise figure with wire resistance (see
"Drawn core"), the layout of ``lna_bias`` and the headroom of the cascode in one of its current sinks, the place of
Avc below its window (see "Port from 90 nm"), and IIP3 at the crossing ff_hot_high.

Run A also gives the figures below at single frequencies. They have no row of their own.

.. list-table:: Spot figures of run A (extracted)
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Gain at 1 GHz (dB)
     - 22.09
     - 22.01
     - 21.69
     - 21.84
   * - S11 at 1 GHz (dB)
     - -14.96
     - -15.18
     - -13.11
     - -14.05
   * - Noise figure at 0.4 GHz (dB)
     - 2.65
     - 2.28
     - 3.38
     - 2.12
   * - Noise figure at 1 GHz (dB)
     - 2.77
     - 2.41
     - 3.65
     - 2.13
   * - Lowest mu from 10 to 20 GHz
     - 1.18
     - 1.16
     - 1.14
     - 1.22

Large-signal limits
-------------------

Both figures come from the drive bench of run F, which drives one 1 GHz tone from the ac bench's fixture from
-40 to +8 dBm of available power and settles each level for 200 ns before its record. The compression point is
taken against the gain at -40 dBm. The gate limit counts the voltage from every transistor's gate to its own
drain, source and body.

.. list-table:: Large-signal figures at 1 GHz (extracted, run F)
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Gain at -40 dBm (dB)
     - 22.08
     - 22.00
     - 21.68
     - 21.84
   * - Input 1 dB compression point (dBm)
     - -17.20
     - -17.94
     - -19.09
     - -15.73
   * - Largest input with every gate within 1.98 V (dBm)
     - 4.28
     - 3.26
     - 4.78
     - 4.08

Mp's gate sets the limit at every corner, because its coupling carries the pad's swing to gp, which falls below
ground against vdd on Mp's source and body. The coupled gates of M3 and the buffer rise above the rail under a
large input, but their sources follow them (``doc/design_notes.rst``, "Gate voltages under a large input"), so
neither sets the limit. An input above +3.2 dBm of available power is outside the ratings of the 1.8 V devices
at the worst corner (ss_cold).

Behavioural model
-----------------

``model/abaxo_lna.va`` holds an input resistance and capacitance, a gain with two real poles, a third-order term
and white noise at the input (``doc/model.rst``). The model bench of run A fits it at each corner to the
extracted core and lists the fitted parameters in its log. Its gain at 1 GHz lies within 0.03 dB of the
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
     - -0.014
     - -0.015
     - -0.024
     - -0.006
   * - Lowest model IIP3, 0.4 to 1.6 GHz (dBm)
     - -4.77
     - -7.01
     - -7.52
     - -2.51
   * - Model's noise figure at 1 GHz (dB)
     - 2.80
     - 2.44
     - 3.67
     - 2.17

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

``abaxo_core`` is drawn by ``layout/core.py`` with ``klayout.db`` (``make gds``) as one compact block, with the
inverter at the lower left, M2 and its cascode M2c as one stacked array (``layout/stack.py``) over M3 and M4,
the buffer, its coupling and the mirror filters on the right, and M4's gate servo at the upper left over M3's
gate-level replica, whose level it reads. The array's top g2 strap carries the bottom
plate of M2's coupling, which keeps the tap short, and every mirror reference is tied where its device's
sources sit, so that both see the same drop in the source wiring. Run B found the drawing free of DRC errors under the kit's KLayout deck and Magic's rules, matched it
in LVS (53 devices and 10 ports), caught the planted layout fault (``pocket_body_tap``) and met the core's own
gain row at tt, ss_hot and ff_cold.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Figure
     - Value
     - Source
   * - Area (``abaxo_core.area_um2``)
     - 36776 um2
     - run B
   * - Bounding box
     - 211.5 by 173.9 um
     - GDS of run E
   * - Extracted wiring capacitance (``abaxo_core.wiring_fF``)
     - 2970 fF
     - run B
   * - Lowest gain in the band, core configuration
     - 19.22 dB at ss_hot
     - extracted, run B

.. figure:: abaxo_core.png

   The drawn ``abaxo_core``, rendered by ``make picture``.

Sign-off extracts capacitance only. The series resistance of the wiring, the contacts and the gates is counted
once, outside CI, by run C. With it the noise figure meets its row at tt and misses it at ss_hot by 0.36 dB, and
the case stays open in ``signoff/pending`` (``abaxo_core_rc_extraction``). The noise figure at 1 GHz and tt
also misses its stretch goal with resistance.

.. list-table:: Capacitance only (run A) against resistance counted (run C)
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt, C
     - tt, RC
     - ss_hot, C
     - ss_hot, RC
   * - Highest noise figure in the band (dB)
     - 3.22
     - 3.70
     - 4.32
     - 4.86
   * - Noise figure at 1 GHz (dB)
     - 2.77
     - 3.18
     - 3.65
     - 4.09
   * - Highest S11 in the band (dB)
     - -10.68
     - -10.36
     - -8.95
     - -8.24
   * - Lowest gain in the band (dB)
     - 20.44
     - 19.29
     - 19.22
     - 18.03
   * - Supply current, tone bench (mA)
     - 10.87
     - 10.90
     - 9.98
     - 10.00

The resistance of vss inside the stacked array, of in (Mn's gate poly) and of the tap and g2 accounts for most
of the rise in noise (``doc/design_notes.rst``, "Mirror references on the compact drawing"). The supply
current moves by 0.2 % at tt and at ss_hot with resistance, because each mirror reference sees the
source drop of its device.

The resistances that ``layout/core.py`` computes from the drawing (run E) are listed below. A feedback
resistor's contacts, both ends together, are held to 10 % of its body, and a gate to a tenth of its device's
1/gm. M2c's gate has no budget. The drawn bodies of Rf1 and Rf2 come to 747.1 and 8.03 ohm at the kit's sheet
values.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Device
     - Resistance
     - Budget
   * - Contacts of Rf2
     - 0.14 ohm an end (1260 poly contacts), 3.5 % of the body in all
     - 10 %
   * - Contacts of Rf1
     - 8.90 ohm an end (20 poly contacts), 2.4 % of the body in all
     - 10 %
   * - Gate of M2
     - 1.37 ohm
     - 1.39 ohm
   * - Gate of M2c
     - 5.96 ohm
     - none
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
     - 1.8 V nominal, 1.62 to 1.98 V. 10.87 mA and 19.6 mW at tt (run A).
     - The specification sets SKY130's 1.8 V devices and a supply current of at most 11 mA.
   * - Matching stage
     - Inverter Mia and Mib, matched at gMi = 1/Rs (3 (i), 4)
     - Mn 150 by 0.2 um and Mp 150 by 0.25 um, 60 fingers each, 2.44 mA, gmi 38.7 mS, go 1.19 mS, input
       resistance 48 ohm
     - Longer channels lower go, which would otherwise cut the main gain. The input resistance is
       (1 + go Rf)/(gmi + go), not 1/gmi.
   * - Rf1
     - 350 ohm (3 (i), 4)
     - 769 ohm, ``res_generic_po`` 2 by 31 um (768.6 ohm in the kit's model at tt)
     - At 350 and 20 ohm NF stayed near 4.0 dB at 1 GHz, because M2 could not reach the cancel gains without
       its own noise dominating (``doc/design_notes.rst``, "Feedback resistors moved away from the reference's
       350 and 20 ohm"). A larger Rf1 raises the main gain, which divides the noise of every later stage. Rf1
       was lengthened last for NF at ss_hot, with a narrower M2 and a wider M3 that keep IIP3
       (``doc/design_notes.rst``, "NF margin at ss_hot on the schematic").
   * - Rf2
     - 20 ohm (3 (i), 4)
     - 8.0 ohm, ``res_generic_po`` 36 by 6 um (8.05 ohm in the kit's model at tt)
     - The canceling path multiplies Rf2's noise by Avc - 1, so a smaller Rf2 lowers the noise figure. The body
       is drawn 36 by 6 um, so that its contacts stay within 10 % of it.
   * - Signal at the tap
     - 1 - gMi Rf2, which suppresses the signal while 0 < gMi Rf2 < 2 (3 (iii)). It is 0.6 at the match.
     - 0.833 of the input, with go counted
     - With go counted the tap divides the swing between in and y, 1 + (A - 1) Rf2/(Rf1 + Rf2) of the input,
       where A is the main gain (-15.1).
   * - Avc
     - 4.83 to 6.00 (4, Table 1). NF is lowest at 4.83 and IIP3 best at 6.00, although the text of section 4
       names the two conditions the other way round.
     - gM2/gM3 = 6.57 at tt (71.8 mS over 10.92 mS), 6.01 to 7.03 over the corners, below the window of 11.98
       (noise-cancel gain) to 14.81 (distortion-cancel gain)
     - The window scales with 1 + Rf1/(Rs + Rf2). The transistor circuit's own NF optimum lies below the
       noise-cancel gain. M2 was narrowed for NF at ss_hot, and M3's current was then set for IIP3 at tt and at
       the hot fast crossings, since a lower I3 raises Avc but costs IIP3 (``doc/design_notes.rst``, "NF margin at
       ss_hot on the schematic" and "Gain spread in the mismatch tail"). The placement stays open in
       ``signoff/pending`` (``avc_window``).
   * - Bias of M2 and M3
     - An ideal current source sets M2's gm, and the gates of M2 and M3 are biased from bias sources through
       their own resistors and capacitors (4).
     - A constant-gm beta multiplier with start-up. M2 carries 6.13 mA, mirrored from 100 uA through a
       cascoded reference. M3 carries 0.94 mA, copied from 78 uA in its two-finger gate-level replica, because a
       servo holds s at the replica's source level through M4's gate, and M4 supplies the remaining 5.19 mA.
       Each coupled gate is biased through 21.7 kohm from a reference or replica level.
     - No ideal source may stand in the IP. The constant-gm bias holds gm Rf over supply, temperature and
       the resistor corner.
   * - Mirror references
     - Not described in the text
     - The references of M2, Mp and the sink have their fingers in their devices' model bins (M2's as three
       fingers of 2.2 um). M4 has no reference, and M3's replica is two of M3's own fingers.
     - The kit's models bin the 1.8 V devices by finger width, so a copy across bins is not exact. With M3's
       current the difference of two mirrored copies, the references' mismatch could starve M3, so M4 is set by
       the servo instead.
   * - Cascode of M2
     - Not described in the text
     - M2c, 400 by 0.15 um in 160 fingers as M2, between M2's drain and s
     - Without it M2's gate-drain capacitance is multiplied by the gain from the tap to s and loads the tap with
       picofarads.
   * - M3
     - Source follower from y, with Avc = gM2/gM3 (3 (i), Fig. 4)
     - ``nfet_01v8_lvt``, 50 by 0.2 um in 20 fingers, in its own p-well with its body at its source
     - No body transconductance enters Avc, and the gate level keeps its headroom at 1.62 V.
   * - Output
     - Taken where M2 and M3 meet (3 (i), Fig. 4)
     - ``nfet_01v8_lvt`` source follower, 144 by 0.18 um, with a mirrored sink of 120 by 0.3 um, 1.97 mA, into
       250 fF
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
     - -14.96 dB
   * - Gain at 1 GHz
     - 14.96 dB (S21)
     - 22.09 dB
   * - Noise figure at 1 GHz
     - 3.25 dB
     - 2.77 dB
   * - IIP3
     - -1.99 dBm (850 MHz)
     - -4.73 dBm (850 and 900 MHz)
   * - Power
     - 8.23 mW
     - 19.6 mW
