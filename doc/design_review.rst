Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and again later from the
requirements and the plan alone. Each finding below was worked through on the plan's own numbers, and the plan
was changed where it failed. Findings 13 to 22 come from the review of the first transistor cut, which read its
netlists, benches and measurement code and simulated an ideal small-signal model of the canceling path. The last
column names the row, bench or test that covers the finding now. A covering run marked as planned has not been
run yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - M2's gate-drain capacitance is multiplied by the swing ratio between s and the tap (about 14), so a gate
       wide enough for gM2 loads the tap with 1.2 to 3.4 pF and costs gain and NF at ss_hot and 1.6 GHz.
     - blocks
     - M2 is cascoded by M2c, which brings the factor near 2. The tap is budgeted at 1.2 pF.
     - rows ``gain`` and ``nf`` at ss_hot; ``make sizing`` puts the tap term beside ``.noise`` at 1.6 GHz
   * - 2
     - M2's output conductance at s and the drain-level mismatch with its reference diode move 0.4 to 0.8 mA
       into M3 and shift Avc by 10 to 25 %.
     - blocks
     - M2c holds M2's drain. M2's reference is cascoded by a replica of M2c from the same gate, so the mirror
       sees the same drain level. Avc and the gain are written with Gs.
     - rows ``gain`` and ``gain_spread``; I2, I3 and I4 printed by the ``tone`` bench
   * - 3
     - M3's gate level with body effect reaches 1.6 to 1.8 V and the buffer's 1.65 to 1.9 V, so at ss_cold the
       output falls and the sink leaves saturation.
     - blocks
     - M3 and the buffer follower are ``nfet_01v8_lvt`` with body at source (deep n-well in the layout).
     - rows ``function`` and ``gain`` at ss_cold; node levels and saturation margins printed by the ``op`` bench
   * - 4
     - Bare mirrors of ratio 15 to 70 on M4 and the buffer sink pass their reference's noise, multiplied by the
       ratio, into s and out below their gate poles.
     - blocks
     - Every mirror gate that feeds s or out is filtered by an ``lna_gatebias`` network with a corner below
       5 MHz.
     - row ``nf`` (worst over the band); NF at 0.4 GHz printed by the ``noise`` bench
   * - 5
     - M3 carries the canceling path's signal current, and with 2 mA and the constant-gm currents falling at
       ss_cold, IIP3 drops near -12 dBm there.
     - blocks
     - The plan held I3 at 3 mA or more. The first cut showed s's swing, not M3's current, as the limit at
       1.62 V, so M3 was made wider and longer, M4 takes most of M2's current, and s gained 150 to 240 mV of
       headroom. I3 is about 1.2 mA. The ``iip3`` bench runs two levels and prints the IM3 slope.
     - row ``iip3`` at every corner; ``im3_slope`` printed and judged by the ``iip3`` bench, I3 printed by the
       ``tone`` bench
   * - 6
     - ngspice sets a resistor's noise temperature through the circuit's nominal temperature, so a "290 K"
       source sat at 317 K and NF read 0.13 to 0.25 dB wrong.
     - costs margin
     - The source resistor is noiseless and F = 1 + inoise^2 / (4 k 290 K Rs).
     - ``tests/test_noise.py``: ngspice runs a matched 3 dB pad that reads 3.0 dB at 290 K and
       10 log10(1 + (L - 1) T / 290 K) at 400 K
   * - 7
     - The buffer loses 2.7 to 3 dB (coupling divider, body effect, 350 fF) and its noise term is 0.13 to 0.22.
     - costs margin
     - Deep n-well ``nfet_01v8_lvt`` follower at about 2 mA behind a 2.5 pF coupling MIM.
     - rows ``gain`` and ``nf``; gain to s printed by the ``ac`` bench beside the gain to out
   * - 8
     - A 10 degree phase limit at y cannot hold, because y sees about 170 ohm.
     - costs margin
     - The phase rule is dropped and y's droop is carried in the gain budget.
     - row ``gain`` at 1.6 GHz; ``gain_1p6g_db`` printed by the ``ac`` bench
   * - 9
     - The current table summed to 9.7 mA, not the 9.5 mA stated.
     - minor
     - Re-budgeted at 9.8 mA, leaving 1.2 mA to the row.
     - row ``supply_current``
   * - 10
     - A 1 ms start-up ramp at an RF time step would take 20 minutes a corner.
     - minor
     - The start-up deck holds no RF source and steps at most 1 us.
     - row ``startup``; the CI run's time is recorded in the README
   * - 11
     - The locked configuration is of kind models, so nothing requires the drawn core's DRC, LVS or extracted
       netlist. A layout with an LVS mismatch or 500 fF more at the tap would still pass every row.
     - blocks
     - The drawn core gets its own configuration of kind analog, holding the gain, S11, NF, spread, current,
       stability and model rows on the extracted netlist.
     - not built yet: ``abaxo_core_layout`` in ``signoff/pending``
   * - 12
     - Capacitance-only extraction misses series resistance. Near the cancel point each ohm in series with Rf2
       adds about 0.025 to F - 1 at ss_hot, so contact, wire and poly-gate resistance can push NF from 4.45 to
       4.7 dB while the extracted row still passes.
     - blocks
     - The extracted core must carry wire, contact and poly-gate resistance on in, tap, y, M2's gate and
       source and the supplies.
     - not built yet: ``abaxo_core_rc_extraction`` in ``signoff/pending``
   * - 13
     - Rf2 (9.7 ohm on an 8 um wide body) takes about 22 poly contacts a row. At 152 ohm a contact, each end
       adds about 7 ohm, so the drawn Rf2 comes to about 23 ohm, and its noise term, the tap gain and the window
       of Avc move with it. Rf1 is 2 um wide and gains about 110 ohm (15 %) the same way. Neither the model of
       ``res_generic_po`` nor a capacitance extraction sees the contacts.
     - blocks
     - Each feedback resistor is drawn so that its contacts add at most 10 % of its value (about 300 contacts
       an end for 9.7 ohm, in rows across a wide body), or its body is sized so that body and contacts give the
       value. The layout script prints each feedback resistor's contact count and contact resistance.
     - the extracted rows of ``signoff run signoff/abaxo.toml``; the head resistances that ``make gds`` prints
       with every cut counted (Rf1 2.4 %, Rf2 3.5 % of the body); ``make rc``
   * - 14
     - M2's 5 um fingers at L = 0.15 um hold 33 squares of 48 ohm gate poly, about 530 ohm a finger from one
       end and 5 ohm for the device. That is close to 1/gM2 (12 ohm) and adds a quarter or more to M2's noise
       term. The kit's MOS models carry no gate resistance, and Mn and Mp are drawn alike.
     - costs margin
     - The gates of M2, M2c, Mn and Mp are contacted at both ends, or the fingers shortened, so that each
       gate's resistance stays below a tenth of 1/gm. The layout script prints it.
     - the gate resistances that ``make gds`` prints (M2 1.37 ohm against 1.39, Mn 1.92 against 4.00, Mp 1.68
       against 8.62); ``make rc``
   * - 15
     - The two-tone record began at 20 ns, while the gate couplings at g3, gb, vc and s (50 to 90 ns) moved for
       about 150 ns after the tones started, and the -30 dBm level lay past the region of slope 3. IIP3 read 1.1
       to 1.9 dB low at ss_hot. A linear amplifier read +58 dBm and passed, because the slope was printed and
       never judged.
     - costs margin
     - The ``iip3`` bench runs 200 ns of tones before a record of two 20 ns periods and drives -45 and -35 dBm
       per tone. The bench (``abaxo.twotone``) fails on a record that starts before 200 ns, an IM3 less than
       20 dB above the spectrum's empty bins, a slope more than 0.3 from 3, or two levels whose IIP3 differ by
       more than 1 dB.
     - row ``iip3`` at every corner, with ``im3_slope`` and ``im3_above_empty_bins_db`` printed;
       ``tests/test_post.py``, where a linear amplifier, two levels that disagree and an early record must fail;
       ``tests/test_iip3.py``
   * - 16
     - A noise density of zero read as 0 dB NF, and a test asserted it, so an empty or wrong vector would pass.
     - minor
     - ``noise_figure_db`` raises on a density of zero or below, on an empty vector and on a non-finite value.
     - ``tests/test_noise.py``: zero, negative, empty and non-finite densities must fail
   * - 17
     - Three test circuits could not tell right from wrong. The cubic had no frequency dependence, so IM3 read
       at the sum frequencies passed. The 1 uF DC block made v(port) equal v(in), so gain or S11 taken from the
       wrong node passed. The stability network's minimum lay mid-band, so the band limits went untested.
     - minor
     - The cubic sits between two 1 GHz poles, the DC block is 5 pF, and the stability network's mu is least
       at the row's 10 GHz edge and lower still below 10 MHz and above 10 GHz. Each test also shows that the
       wrong reading misses by far more than its tolerance.
     - ``tests/test_post.py`` with ``iip3_cubic.sp``, ``iip3_linear.sp``, ``ac_network.sp`` and
       ``stab_network.sp`` in ``tests/cases/``
   * - 18
     - The lowest mu fell on the sweep's top edge at 10 GHz, so the true minimum could lie above it.
     - minor
     - The ``stab`` bench sweeps from 2 MHz to 20 GHz. ``abaxo.post stab`` prints ``mu_min_above_10g`` (10 to
       20 GHz) beside ``mu_min``, which still covers 10 MHz to 10 GHz.
     - the ``stab`` bench; ``tests/test_post.py``, where a sweep that stops short of 20 GHz must fail
   * - 19
     - The canceling weight lies below its window. As built, gM2/gM3 is 7.1 against a noise-cancel gain of
       11.1 and a distortion-cancel gain of 14.2 (both as gM2/gM3, with Rf1 = 744 ohm), so the inverter's
       channel noise and distortion are only partly canceled, and the 22 dB of gain sets IIP3 by the swing at s
       and out. The window moves down with Rf1, since 1 + Rf1/(Rs + Rf2) is 9.4 at 500 ohm.
     - blocks
     - Two more recorded attempts, each by a different approach, to place Avc between the cancel gains with
       every row kept. Otherwise the row stays pending with its best figure.
     - the recorded Avc attempts in ``doc/design_notes.rst`` and the ``avc_window`` row of
       ``signoff/pending`` until the window is reached; the placement of the built cells is printed by
       ``python3 -m abaxo.sizing``
   * - 20
     - ``python -m abaxo.sizing`` printed the plan's 350 and 20 ohm point, not the built one.
     - minor
     - By default the script reads the cells' operating point at tt in ngspice and prints their widths,
       lengths, currents and small-signal values. ``--plan`` gives the plan's point.
     - ``tests/test_sizing.py``, where the default must show M2 at 550 um and Rf1 near 744 ohm; ``make sizing``
   * - 21
     - At 0 dBm of input the AC-coupled gates g3 and gb rise to 2.4 V, above the rating of the 1.8 V devices.
     - minor
     - No row. The datasheet gives the largest input at which every gate stays within 1.98 V.
     - the ``drive`` bench (``make drive``, outside CI), which gives the limit against each device's own
       terminals at the four corners (see ``doc/design_notes.rst``); the datasheet's large-signal limits
   * - 22
     - The sizing script took the noise-cancel gain where the output noise of Mi and Rf2 is least, not where F
       is least, although the signal's gain to s grows with Avc as well. At the first reference's point (Rs 50,
       Rf1 350, Rf2 20 ohm, gMi 20.6 mS, ro 10 kohm, gamma 1) it gave 3.70, while an ideal model in ngspice puts
       the NF optimum at gM2/gM3 = 4.67 without M2's and M3's noise and 4.50 with it. Mi's noise and distortion
       both cancel at exactly 6.00. The built design was also placed in mixed units, with gM2/Gs set against
       cancel gains that hold for gM2/gM3.
     - blocks
     - The noise-cancel gain is the weight at which F from the inverter, Rf1 and Rf2 is least (closed form),
       and the NF optimum with every device is found by a search on the nodal solution. The placement is
       printed as gM2/gM3 beside the weight g2/g3, which carries the gate couplings and M2c.
     - ``tests/test_ideal_model.py``: ``tests/cases/canceling_ideal.sp`` in ngspice against the script's cancel
       gains and F - 1 terms at the reference's point and at the built point; ``make sizing``

The third Avc attempt (Rf1 620 ohm, Mp's reference for 2.23 mA, M3 at 40 um) raised the inverter's current and so
changed the current budget. It was reviewed by a reviewer who read only the specification and the changed plan
and worked its cases by hand and with single-device ngspice checks. The findings join the table here.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - M3 alone, 40 um at 0.84 mA with an ideal drive and 1 pF at s, carries M2's whole signal current at
       -30 dBm per tone (0.54 mA per tone against I3) and gives IIP3 of -15.5 dBm at ss_cold.
     - blocks
     - No change. In the circuit the two-tone run, in the region of slope 3, meets the row at every corner on
       the extracted core (-4.6 dBm at ss_cold).
     - row ``iip3`` at ss_cold, with its slope check
   * - 24
     - At -30 dBm per tone s swings 0.29 V at the two-tone peak at ss_cold and takes M2c out of saturation.
     - blocks
     - No change to the circuit. The ``iip3`` bench drives -45 and -35 dBm, inside the region of slope 3, and
       fails when the slope is off 3. M2c keeps 270 mV above saturation at ss_cold at rest.
     - row ``iip3``; M2c's margin printed by the ``op`` bench
   * - 25
     - With the plan's node budget (tap 1.2 pF, in 600 fF) S11 at 1.6 GHz reads -6.4 dB at ss_hot.
     - blocks
     - The built tap node is 835 fF (``python3 -m abaxo.sizing``), and the schematic meets the row (-11.0 dB at
       ss_hot). The drawn core's wiring at the pad misses it (-7.71 dB extracted), so the layout is reworked.
     - row ``s11`` on the extracted core; ``abaxo:spec:s11`` in ``signoff/pending`` while it misses
   * - 26
     - Mp's 3.1 um reference matches to 5.7 % (sigma), about 0.13 mA of the inverter's 2.23 mA, against the
       margin left under the 11 mA row.
     - costs margin
     - No change. The row holds at the typical corner without mismatch, and M2's and M4's references were
       trimmed to leave 0.22 mA (10.78 mA extracted).
     - row ``supply_current``
   * - 27
     - Mp's reference node falls to about 0.30 V at ss_cold, which leaves a cascoded sink in ``lna_bias`` little
       headroom for ib_inv.
     - costs margin
     - No change needed. The op bench reads 0.35 V at ss_cold, and the ``bias`` bench, loaded at 0.35 V,
       delivers 35.05 uA there, 0.05 % under its mid-range current (``signoff sim signoff/abaxo.toml bias
       --corner ss_cold``).
     - rows at ss_cold; ``ib_inv_0p35v_ua`` and ``ib_inv_0p35v_drop_pct`` printed by the ``bias`` bench;
       ``v_ib_inv`` and ``i_inverter_ma`` printed by the ``op`` bench
   * - 28
     - M3's gate level at ss_cold holds under 1.42 V only for s up to 0.61 V.
     - costs margin
     - M3's gate-level replica is one finger of M3 at its current density over a resistor, with an lvt diode
       across the resistor that takes over when hot. g3 sits 209 mV under the rail at ss_hot and 237 mV at
       ss_cold; at the hot crossings ib_m3's source stays saturated and within 5 % of the ``bias`` bench
       (design notes, "M3's gate level at 105 C").
     - ``make crossings``; the ``op`` bench
   * - 29
     - The lower input resistance raises every later stage's term by about 18 % at 0.4 GHz at ss_hot.
     - costs margin
     - None needed. NF at 0.4 GHz stays well inside the row.
     - row ``nf``; ``nf_0p4g_db`` printed by the ``noise`` bench
   * - 30
     - Avc quoted as gM2/gM3 reads 7.60 where gM2/Gs reads 7.37.
     - minor
     - No change. The specification defines Avc = gM2/gM3, and ``python3 -m abaxo.sizing`` prints gM2, gM3 and
       Gs beside the placement.
     - ``python3 -m abaxo.sizing``
   * - 31
     - 150 um over 3.1 um is 48.4, not the ratio of 48 in the cell's comment.
     - minor
     - The comment reads 1/48.4. The current is set by the drawn ratio.
     - the ``op`` bench's inverter current

The review of the drawn core read the layout script, both extractions, the configurations and the benches'
waveforms, and ran a per-device noise breakdown and what-if runs on the extracted netlists. A second review of
the plan that followed it added findings 42 to 46. The covering runs of the compact redraw of ``abaxo_core`` were
run on the final drawing.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - The drawn core is a 665 by 165 um strip in which devices take 16 % of the area, and every net runs a
       full-length met4 track (s 1,098 um, d2 1,349 um, vss 4,113 um). With the wires' resistance extracted NF
       is 4.60 dB at tt and 5.85 dB at ss_hot, so the drawn core misses the 4.5 dB row at tt once its wires are
       real. Shorting every extracted resistor gives back the capacitance-only figure.
     - blocks
     - A compact 2-D floorplan around the signal path with no full-length channel, at most 40,000 um2.
     - ``make rc`` at tt and ss_hot on the compact drawing: NF 3.69 and 4.85 dB (at ss_hot it stays in
       ``signoff/pending``); row ``nf`` on the extracted core, met at every corner (4.34 dB at ss_hot)
   * - 33
     - On the extracted core at ss_hot and 1.6 GHz F - 1 grows from 1.57 to 1.96, all of it after the input:
       capacitance at s, d2 and out lowers the gain there, so every later source counts more. Without any
       routing capacitance NF is still 4.46 dB, the drawn devices' own share.
     - blocks
     - M2 and M2c as one stacked array with d2 in shared diffusion; s and out short; NF margin on the
       schematic (finding 34).
     - row ``nf`` on the extracted compact core (4.34 dB at ss_hot); the what-if tables by net in
       ``doc/design_notes.rst`` ("Mirror references on the compact drawing"); ``make sizing``
   * - 34
     - The schematic's NF at ss_hot (4.10 dB) leaves 0.4 dB for the layout while the drawn devices alone cost
       0.36 dB. F - 1 at ss_hot: M2 0.51, Mn 0.34, Rf1 0.17, buffer 0.13, Rf2 0.11, M4 0.11, Mp 0.09, M3 0.08.
     - costs margin
     - Two or more recorded circuit attempts that bring the schematic's NF at ss_hot to 4.0 dB or less within
       11 mA, with every other row kept.
     - the attempts in ``doc/design_notes.rst`` ("NF margin at ss_hot on the schematic"); row ``nf``; ``make sizing``
   * - 35
     - Supply resistance trims the mirrors by accident. With resistance extracted at ss_hot M4's sources sit
       12.5 mV below its reference's supply, the supply current falls from 9.97 to 9.41 mA, and shorting vdd's
       resistance alone changes NF by 0.26 dB.
     - costs margin
     - Each reference's source on its device's own local strap.
     - ``make rc``: the tone bench's supply current with resistance is within 0.2 % of the capacitance-only
       figure at tt and ss_hot
   * - 36
     - Rf1's heads carry about 40 ohm each in the resistance extraction (one via2 and ten contacts an end),
       13 % of Rf1, against 15.2 ohm an end in the budget that ``make gds`` prints, which leaves out the vias.
     - costs margin
     - Contacts and vias at each head for 5 % of the value, the printed budget counting every cut.
     - ``make gds``'s budget, which counts every cut (Rf1 8.90 ohm an end, 2.4 % of its body; Rf2 3.5 %);
       ``make rc`` on the compact drawing, whose netlist was not read out head by head
   * - 37
     - ``signoff`` labels every figure of ``abaxo.toml`` "schematic" because ``lna_bias`` has no layout, so no
       extracted row is signed off as extracted although the core is simulated extracted.
     - blocks
     - ``lna_bias`` is drawn once the core's rows hold, with a configuration of kind analog of its own.
     - not built yet: ``lna_bias_layout`` in ``signoff/pending``; the netlist column of ``values.csv``
   * - 38
     - ``make typical`` took about 20 minutes on a fresh clone and CI 18.5 minutes, most of it the two-tone
       bench on Magic's netlist of 740 MOS instances.
     - costs margin
     - A merged netlist of the extracted core (fingers on the same nets summed into one instance) signed off
       through the cell's ``extracted`` key and compared with Magic's; the two-tone levels run at once.
     - the comparison in ``doc/design_notes.rst`` ("Merged netlist of the extracted core"); the times in
       ``README.md``; ``tests/test_merge.py``
   * - 39
     - ngspice exits 0 after an error in a control block (an ``alterparam`` of a missing parameter) and runs
       on at the old value, so a command bench can print figures of the wrong circuit. No test held the check
       in ``abaxo.ngspice.run``.
     - costs margin
     - The check stays, and a case holds it.
     - ``tests/test_ngspice.py`` with ``tests/cases/alterparam_missing.sp``
   * - 40
     - 12 of 44 planted slips in the measurement code survived the tests: the spread bench's sign and its
       reference header, the model bench's gain-error sign, the noise fit's weights, the drive bench's
       one-sided small-signal check and its gain node, a two-plot raw file, and four terms of the sizing report.
     - minor
     - A case for each, each shown to fail with its slip in place.
     - ``tests/test_spread.py``, ``tests/test_model_fit.py``, ``tests/test_drive.py``, ``tests/test_raw.py``,
       ``tests/test_sizing.py``, ``tests/test_operating_point.py``
   * - 41
     - ``benches/ac.sp`` included ``lna_bias``, a listed cell, while the other decks did not, and
       ``abaxo/sizing.py`` and ``abaxo/compare.py`` imported each other.
     - minor
     - The decks include only ``abaxo_lna``, the level above the listed cells. ``signoff/abaxo_core.toml``,
       which lists the core alone, brings ``lna_bias`` in as a schematic through ``[spice] include``. The
       operating-point deck and the design point are in ``abaxo/operating_point.py``, which both import.
     - reading; ``make sizing`` prints the same before and after
   * - 42
     - M2 and M2c stacked with no contact on d2 leave 220 separate d2 islands. LVS merges parallel devices
       but never series ones, so the drawing extracts as 220 pairs and LVS fails.
     - blocks
     - Join the islands with a short li strap and count its capacitance, or write ``lna_cancel`` as the drawn
       pairs.
     - LVS of the compact ``abaxo_core`` in ``signoff run signoff/abaxo_core.toml``; the merged netlist folds
       M2 and M2c into one instance each
   * - 43
     - Equal finger widths for every mirror would undo the trims that hold I3 (M2's reference as 2.5 um
       fingers gives I3 about 0.62 mA, M4's one 5 um finger about 3.9 mA).
     - blocks
     - Each reference's fingers in its device's model bin with the widths as trimmed; any change re-trimmed
       on the op bench at every corner.
     - rows ``supply_current`` and ``gain_spread``; the ``op`` bench at every corner after each trim
   * - 44
     - A higher-overdrive M4 has no headroom (1.37 V of source-gate voltage at tt already), and the buffer sink
       at twice its overdrive moves vbg to about 194 mV under the rail at ss_cold.
     - blocks
     - No higher-overdrive M4. The sink's gate-source voltage may rise at most 80 mV at ss_cold.
     - the ``op`` bench at ss_cold
   * - 45
     - The NF budgets did not close: the drawn devices' own floor (0.36 dB) exceeds a 0.25 dB layout share,
       and 4.0 dB on the schematic plus 0.5 dB for resistance leaves no margin against a 0.7 dB estimate.
     - costs margin
     - The drawing's share is 0.35 dB with capacitance and 0.75 dB with resistance, the schematic at or under
       4.0 dB at ss_hot; NF with resistance at ss_hot needs the schematic near 3.75 dB and may stay pending.
     - row ``nf``; ``make rc`` on the compact drawing: the drawing adds 0.60 dB at ss_hot with capacitance and
       1.11 dB with resistance to the schematic's 3.74 dB, over both shares, and NF with resistance stays
       pending there
   * - 46
     - Two-tone levels in separate benches could not be judged against each other, because benches share no
       results, so the slope and agreement checks that fail a linear amplifier would be lost.
     - blocks
     - One ``iip3`` command bench runs both levels at once, one ngspice thread each, and judges them
       together. The time goal is met by the merged netlist.
     - the ``iip3`` bench's checks and ``tests/test_twotone.py``; the times in ``README.md``

Review of the changed current budget
------------------------------------

The cells resized for NF margin at ss_hot (design notes, "NF margin at ss_hot on the schematic", attempts 1 to 6)
moved the current budget: the inverter from 2.20 to 2.40 mA, M2 from 6.00 to 6.12 mA with M2 and M2c narrowed
from 550 to 400 um, the buffer from 2.18 to 1.96 mA. The changed plan was given with the specification to one
reviewer who had no part in it. The reviewer ran the cells' schematic with the project's benches at the four
locked corners and the six crossings (op, ac, noise, stab, startup, tone, iip3, spread with 20 samples, model
at five corners, drive at two) and compared each figure with the cells before the resize. Gain, S11, NF, mu,
start-up, the tone's gain, the model's gain and the gain spread held at all ten corners. No requirement was
eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 47
     - IIP3 at the crossing ff_hot_lv (ff, 1.62 V, 105 C, low passives) fell to -10.35 dBm on the schematic,
       under the row's -10 dBm (-8.65 dBm before the resize). At ff_hot_high the iip3 bench refused its record,
       its two levels 1.27 dB apart.
     - blocks
     - Attempt 7: M4's reference narrowed from 1.9 to 1.78 um moves 0.33 mA from M3 to M4, which raises Avc
       and gives -8.95 dBm at ff_hot_lv. At ff_hot_high the two levels stay 1.35 dB apart, since the level
       dependence starts at the pad, and that crossing is listed.
     - ``signoff sim crossings/abaxo_crossings.toml iip3 --corner ff_hot_lv --schematic``, recorded in the
       design notes; ``iip3_ff_hot_high`` in ``signoff/pending``
   * - 48
     - Avc = gM2/gM3 fell from 7.43 to 5.68 at tt, against a window of 11.98 to 14.81, so the inverter's
       distortion is canceled less, which IIP3 at the hot crossings shows.
     - blocks
     - Attempt 7 raises Avc to 6.63 at tt. A reference at 1.70 um gives 7.87 but misses the IIP3 stretch row
       at tt, and the whole circuit's NF at ss_hot is least below the window.
     - ``avc_window`` in ``signoff/pending``; ``python3 -m abaxo.sizing``
   * - 49
     - NF with the wires' resistance was 5.29 dB at ss_hot on the first drawing with the resized cells
       (``make rc``), against the 4.5 dB row, which sign-off does not see because it extracts capacitance only.
     - blocks
     - The compact drawing. NF with resistance stays pending at ss_hot while it misses.
     - ``make rc`` on the compact drawing; ``abaxo_core_rc_extraction`` in ``signoff/pending``
   * - 50
     - The cascodes of the bias sinks that feed Mp's and M4's references (``xoinvc``, ``xopuc`` in
       ``lna_bias``) run under the 100 mV headroom rule: ``xopuc`` 2 mV at tt and -170 mV at ss_hot,
       ``xoinvc`` 34 mV at ss_cold. Narrowing Mp's reference lowered ib_inv's level by 12 to 24 mV. The
       delivered current moves little (35.05 against 35.26 uA from 1.62 to 1.98 V at ss_cold).
     - costs margin
     - Not changed here: the two sinks need a cascode gate of their own, lower than the shared one, and the op
       bench has to print their margins. ``lna_bias`` is redrawn next.
     - ``lna_bias_sink_headroom`` in ``signoff/pending``
   * - 51
     - M3's gate feed keeps 97.9 mV above saturation at ss_hot and 36 mV at the crossing ss_hot_low (``op``
       bench, ``margin_m3_feed_mv``), and g3 sits 161 mV under the rail there.
     - costs margin
     - None in this change. The 200 mV gate-level rule is held at ss_cold (239 mV), and the feed delivers its
       current within 3.3 % at the hot crossings.
     - the ``op`` bench at every corner and crossing (design notes, "M3's gate level at 105 C")
   * - 52
     - IIP3 lost margin at every locked corner with the higher main gain (ss_hot -7.31 to -8.24 dBm on the
       schematic).
     - costs margin
     - Attempt 7 gives -8.05 dBm at ss_hot on the schematic.
     - row ``iip3``
   * - 53
     - The gain spread at ff_hot_lv reaches -1.27 dB in 20 samples on the schematic (-1.11 before), inside
       the 1.5 dB row by 0.23 dB.
     - costs margin
     - None. With attempt 7 it reads -1.31 to -0.89 dB.
     - ``signoff sim crossings/abaxo_crossings.toml spread --corner ff_hot_lv --schematic``, recorded in the
       design notes
   * - 54
     - The iip3 bench gives no figure where IIP3 nears -10 dBm, because the -35 dBm level then lies past the
       region of slope 3 (ff_hot_high; tt at 1.62 V and 105 C).
     - minor
     - The levels are kept, since the bench's checks rest on them. The crossing is listed.
     - ``iip3_ff_hot_high`` in ``signoff/pending``
   * - 55
     - The supply current reaches 12.5 to 12.7 mA at 1.8 V and 27 C with fast or low-resistance corners,
       while the row is locked at tt.
     - minor
     - The datasheet states the corner of the row and gives the crossing figures.
     - the datasheet
   * - 56
     - The input-referred 1 dB compression point fell from -16.6 to -18.0 dBm at ss_cold with the higher gain.
     - minor
     - No row. The datasheet gives it.
     - ``make drive``; the datasheet

Review of M4's servo
--------------------

M4's gate servo was reviewed from the specification and the changed plan. Its findings and their fixes are in the
design notes ("Gain spread in the mismatch tail").

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 57
     - I3 was I2 less I4, so the small references' mismatch starved M3 in 1 of 60 samples at ss_hot (-1.77 dB).
     - blocks
     - A servo sets M4's gate, holding s at M3's replica level.
     - rows ``gain_spread_tail``, ``servo_loop_gain``, ``servo_phase_margin``, ``servo_error``
