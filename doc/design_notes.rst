Design notes
============

Each note records a failure met while designing Abaxo, its cause and the fix. Figures are from ngspice at the
typical corner unless a corner is named. Figures of the present cells come from ``signoff run signoff/abaxo.toml``,
from ``signoff sim`` runs of single benches, from ``make sizing``, ``make crossings`` and ``python3 -m abaxo.sizing``,
as each note names them. Figures of earlier states come from ``signoff sim`` runs of the same benches on the cells
of that time, or from sweeps in design decks built on the ac and noise benches' fixture, which are not kept in the
repository.

Inverter output conductance cut the main gain
---------------------------------------------

With Mn and Mp at the minimum length of 0.15 um, the inverter's output conductance was 2.3 mS, so y saw
about 430 ohm of its own drain resistance in parallel with the feedback. The main gain
(1 - gmi Rf) / (1 + go Rf) fell to about -5.6, and NF at 1 GHz was 4.7 dB. Mn was lengthened to 0.25 um and Mp
to 0.3 um, with both widened to 150 um to keep gmi near 31 mS, and the output conductance fell to 0.68 mS.

Those lengths put 757 fF on the input node against a budget of 600 fF, which left NF at ss_hot 0.17 dB and S11
at ss_hot 0.42 dB inside their rows at 1.6 GHz. Mn was then shortened to 0.2 um and Mp to 0.25 um, with Mp's
reference at Mp's own length. The input node fell to 678 fF and gmi rose to 36 mS, while go rose to 1.2 mS and
the main gain fell from -14.6 to -13.6. NF at ss_hot improved to 4.06 dB and S11 there to -9.24 dB, at a cost
of 0.06 dB of the gain spread at ff_cold and 0.2 dB of IIP3 at tt. Lengthening M2c to 0.2 um would have
widened the spread margin by about 0.6 dB, but it took IIP3 at tt below -5 dBm and to -9.5 dBm at ss_hot.

Feedback resistors moved away from the reference's 350 and 20 ohm
------------------------------------------------------------------

With Rf1 = 350 ohm and Rf2 = 20 ohm, NF stayed near 4.0 dB at 1 GHz, because M2 (gM2 of 77 mS at 5.5 mA,
against the tens of mS per mA of a 90 nm device) could not reach the cancel gains without its own noise
dominating. A larger Rf1 raises the main gain, which divides every later stage's noise, and a smaller Rf2
lowers Rf2's noise, which the canceling path multiplies by Avc - 1. Rf1 = 744 ohm and Rf2 = 12 ohm gave
3.2 dB at 1 GHz. The input resistance stays near 50 ohm because the lower output conductance holds
(1 + go Rf) / (gmi + go) there. The cost was a canceling weight at the low edge of its window, and Rf1 was
later shortened to 620 ohm (see "Placing Avc between the cancel points").

M2's mirror delivered 3.8 mA instead of 5.5 mA
----------------------------------------------

M2's reference diode sat at 0.76 V while M2's drain, held by M2c, sat at 0.33 V. At L = 0.15 um the output
conductance of M2 (about 5 mS) made the copy 30 % low. The reference is now a low-voltage cascode pair: a
replica of M2c, driven from M2c's gate level, holds the reference's drain at M2's drain level, and the copy
came to 5.45 mA.

M4's reference and the buffer sink's reference ran out of voltage
-----------------------------------------------------------------

The first M4 reference (1 um by 0.5 um) could not carry 50 uA, so its gate node was pulled below ground and M4
went fully on. The buffer sink's reference (1 um by 0.3 um) sat at a gate-source voltage of 1.03 V, so the
follower's gate level was pushed to 1.81 V, above the supply. Both references were widened (M4 to 100 um by
0.3 um with a 2 um reference, the sink to 80 um by 0.3 um with a 2 um reference).

Beta multiplier resistor on the pfet side
-----------------------------------------

The pfet threshold reaches 1.15 V at ss_cold, so with the resistor in the nfet source the ratio-4 device went
into triode at 1.62 V. The resistor sits in the source of the ratio-4 pfet instead, and the nfet mirror is
cascoded to keep its headroom. The reference then runs in moderate to weak inversion, where the current follows
absolute temperature over R more than 1/(mu R^2). The bias outputs fall to about 0.7 of typical at ss_cold, not
the half that the plan assumed, and gm R of a test diode stays within 5.2 to 5.6 over the four corners.

Slow corners at 1.62 V ran out of swing at node s
-------------------------------------------------

In the first cut s sat at 0.52 V at ss_hot, where M2c kept 80 mV above saturation, and the gain from the pad to s
was about 21 dB. A two-tone run showed M2c entering triode at the bottom of the s swing, and IIP3 fell to
-15.6 dBm at ss_hot and -12.2 dBm at ss_cold. NF at ss_hot was 4.70 dB at 1.6 GHz and the ff_cold gain stood
1.8 dB below typical in the worst mismatch sample. At ss_cold the buffer's gate level (1.59 V) and M3's (1.43 V)
left the bias block's pfet feeds in triode.

Five changes fixed all three rows.

- M3 was widened to 45 um and lengthened to 0.2 um, and M4 widened to 210 um, so M4 now carries 4.9 of M2's
  6.1 mA. M3 runs at about 1.2 mA with a lower gate-source voltage, so s rose by 150 to 240 mV while its gate
  level stayed put. M2c now keeps 280 mV or more above saturation at every corner, and IIP3 at the slow
  corners rose to -8.0 and -8.4 dBm. The lower gM3 also raised Avc toward the cancel points.
- M2's reference was narrowed to 9 um, which raises I2 by about 11 %.
- M2's coupling MIM was enlarged to 14.5 pF, so 0.97 of the tap reaches its gate. This is worth about 0.2 dB
  of NF at ss_hot.
- Rf2 was shortened to 9.7 ohm.
- The buffer's sink and its reference became ``nfet_01v8_lvt`` and the follower's replica was widened, which
  lowered the follower's gate level to 1.34 V at ss_cold (280 mV under the rail).

The plan held I3 at 3 mA or more for M3's linearity. With s's swing as the real limit, I3 of about 1.2 mA gives
the better IIP3 at every corner. The 20-sample mismatch runs of that time did not reach the tail that the
difference of two mirrored currents left in I3 (see "Gain spread in the mismatch tail").

Two-tone record began before the couplings settled
--------------------------------------------------

The first ``iip3`` bench recorded from 20 to 60 ns at -40 and -30 dBm per tone. The gate couplings at g3, gb,
vc and s (50 to 90 ns) shift with the tones' rectified swing for about 150 ns, so the record held a drift that
leaked into the IM3 bins, and the -30 dBm level already lay past the region of slope 3. The bench now runs
200 ns of tones, records the last two 20 ns periods and drives -45 and -35 dBm. The bench fails
unless the record starts at 200 ns or later, IM3 stands at least 20 dB above the window's empty bins (those
that no mixing product of 850 and 900 MHz reaches), the slope lies within 0.3 of 3, and the two levels' IIP3
agree within 1 dB. The record is resampled on the simulator's own 2 ps lattice, so a settled record leaves
its empty bins 40 to 50 dB under IM3 at -45 dBm.

.. list-table:: IIP3 in dBm and IM3 slope (present bench: ``signoff sim signoff/abaxo.toml iip3 --corner X``)
   :header-rows: 1

   * - Corner
     - IIP3, first bench
     - IIP3, present bench
     - Slope, first bench
     - Slope, present bench
   * - tt
     - -4.51
     - -3.79
     - 3.05
     - 3.07
   * - ss_cold
     - -8.04
     - -6.68
     - 3.28
     - 3.10
   * - ss_hot
     - -8.46
     - -7.34
     - 3.22
     - 3.08
   * - ff_cold
     - -3.03
     - -2.08
     - 2.91
     - 3.06

The first bench's figures are those of the README before the change, from ``signoff run``. IIP3 rose by 0.7
to 1.4 dB. In copies of the present deck at ff_cold, the settled record alone moved the -30 dBm level from
-3.03 to -2.40 dBm, and the lower levels gave the remaining 0.3 dB. The present drive with the first bench's
20 ns start left IM3 at -45 dBm only 3 dB above the empty bins, with a slope of 2.4, which the bench refuses.
With the step halved to 1 ps and reltol at 1e-6, IIP3 at -45 dBm moved by 0.13 dB at tt, so the bench's step
and tolerances resolve IM3 there. Each corner takes about 45 s of one thread.

The two levels run at once. ``iip3`` is a command bench (``python3 -m abaxo.twotone``) that writes one deck
for each level from the corner's header and netlist, with the fixture, options, settling and step above, and
runs both decks as ngspice processes of one thread each, in the folders ``lo`` and ``hi`` of its run folder.
The two records are judged together, and a failed run of either level fails the bench. The earlier deck, which
ran the levels one after the other, and the command bench were both run with ``signoff sim signoff/abaxo.toml
iip3 --corner tt --schematic``. Their records were identical sample for sample, so every figure agrees.

.. list-table:: iip3 bench on the schematic at tt, levels in turn and at once
   :header-rows: 1

   * - Figure
     - Levels in turn (deck)
     - Levels at once (command)
   * - ``iip3_dbm``
     - -2.68102
     - -2.68102
   * - ``iip3_lo_dbm``
     - -2.44217
     - -2.44217
   * - ``iip3_hi_dbm``
     - -2.68102
     - -2.68102
   * - ``im3_slope``
     - 3.04733
     - 3.04733
   * - ``im3_above_empty_bins_db``
     - 50.3433
     - 50.3433
   * - Wall time (s)
     - 51.1
     - 23.3

Avc stays below the noise-cancel gain
-------------------------------------

The canceling weight is placed by Avc = gM2/gM3, read from the devices' operating points
(``signoff sim signoff/abaxo.toml op --corner C --schematic`` prints ``gm2_gm3``). Its window runs from the
noise-cancel gain, where the F - 1 terms of Mn, Mp, Rf1 and Rf2 add up to the least, to the distortion-cancel
gain 1 + Rf1/(Rs + Rf2), both converted from the weight g2/g3 to gM2/gM3 by ``python3 -m abaxo.sizing``. With
Rf1 = 744 ohm the cells gave Avc = 7.09 against a window of 11.13 to 14.15, so the inverter's noise and
distortion were only partly canceled. An earlier version of the script took the weight at which the output
noise was least (8.6) and set gM2/Gs (5.7) against it.

Three attempts were made to move Avc into the window with every row met. The first is recorded from an
earlier state. The other two were run on the cells of each attempt.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 12 9 10 14 10

   * - #
     - Sizes changed
     - Avc at tt
     - Window at tt
     - NF at ss_hot (dB)
     - IIP3 at ss_hot (dBm)
     - Gain spread at ff_cold (dB)
     - Supply current (mA)
   * -
     - none (Rf1 744 ohm, M3 45 um)
     - 7.09
     - 11.13 to 14.15
     - 4.06
     - -8.46
     - -1.14 to -0.78
     - 10.33
   * - 1
     - Rf1 744 to 372 ohm
     -
     -
     - 5.4
     -
     -
     -
   * - 2
     - M3 45 to 35 um (18 to 14 fingers)
     - 8.25
     - 11.13 to 14.15
     - 4.07
     - -9.34
     - -1.28 to -0.91
     - 10.32
   * - 3
     - Rf1 744 to 620 ohm (``xrf1`` l 30 to 25 um), Mp's reference 3.7 to 3.1 um, M3 45 to 40 um
       (18 to 16 fingers)
     - 7.60
     - 9.49 to 12.05
     - 4.15
     - -7.87
     - -1.27 to -0.92
     - 10.64

NF is the band's highest from ``signoff sim signoff/abaxo.toml noise --corner ss_hot``, IIP3 is from
``signoff sim signoff/abaxo.toml iip3 --corner ss_hot`` with the first two-tone bench (record from 20 to 60 ns,
tones at -40 and -30 dBm), the spread is the range of 20 samples from
``signoff sim signoff/abaxo.toml spread --corner ff_cold --samples 20``, and the supply current is from
``signoff sim signoff/abaxo.toml tone --corner tt``, each on that attempt's cells and before the core was drawn.
The windows of the 744 ohm cells and of attempt 3 are from ``python3 -m abaxo.sizing`` on those cells; the
window of attempt 2 is taken as that of the 744 ohm cells, because M3's width moves neither cancel gain.

Attempt 1 cost NF at ss_hot beyond the row, and its other figures were not recorded.

Attempt 2 narrowed M3, which raises Avc at fixed currents and leaves the window where it is. IIP3 fell at every
corner, to -5.18 dBm at tt, under the stretch row, and to -9.34 dBm at ss_hot, because the larger weight raises
the gain to s, whose swing sets IIP3. At 30 um IIP3 fell to -10.06 dBm at ss_hot and -10.11 dBm at ss_cold,
below the row.

Attempt 3 moves the window instead. A smaller Rf1 lowers both cancel gains and leaves Avc alone. Rf1 was
shortened to 620 ohm, and Mp's reference was narrowed to a ratio of 48, which raises the inverter current from
1.92 to 2.23 mA at tt and gmi from 36 to 39 mS. The higher gmi buys back 0.08 dB of the NF that the shorter Rf1
costs at ss_hot (4.21 dB without it), and S11 at ss_hot improved from -9.24 to -11.0 dB. M3 was narrowed to
40 um at the same time. Against the 744 ohm design NF at 1 GHz at tt rose from 2.75 to 2.93 dB, IIP3 improved at
every corner, and the supply current rose by 0.31 mA, all of it in the inverter.

Attempt 3 is kept, as the one closest to its window (0.74 of the window's width below the noise-cancel gain,
against 1.34 for the 744 ohm cells and 0.95 for attempt 2). The placement stays open in ``signoff/pending``.
Reaching the window needs about 25 % more gM2 at the same gM3, which means more current in M2 than the
0.36 mA left under the supply-current row, or a still smaller Rf1 with the NF at ss_hot that it costs.

The transistor circuit's own NF optimum lies lower. M3's width was swept in 2.5 um fingers with every other size
and every current held, ``op`` and ``noise`` were run at each width, and a parabola through the points around
the least NF at 1 GHz gave the Avc of the optimum (the sweep decks are not kept). Narrowing M3 at a fixed gM2
raises the weight but also the share of M2's, M3's and M4's noise at s, so NF is least at 5.7 to 6.35 for the
present cells, below the noise-cancel gain. The sizing script's optimum with every device counted (10.88) moves
gM2 at a fixed gM3 instead, and lies above it. Avc of the present cells is thus past the optimum of the one
size that can move it within the supply-current row.

.. list-table:: Least NF over M3's width (``noise`` and ``op --schematic`` at each width)
   :header-rows: 1

   * - Cells, corner
     - Avc
     - Avc of the least NF
     - Distortion-cancel gain, 1 + Rf1/(Rs + Rf2)
     - NF at 1 GHz at the optimum (dB)
   * - Rf1 744 ohm, M3 45 um, tt
     - 7.09
     - 6.92
     - 13.5
     - 2.75
   * - Rf1 744 ohm, M3 45 um, ss_cold
     - 6.02
     - 7.49
     - 14.5
     - 2.34
   * - Rf1 744 ohm, M3 45 um, ss_hot
     - 7.78
     - 7.73
     - 16.0
     - 3.54
   * - Rf1 744 ohm, M3 45 um, ff_cold
     - 7.07
     - 5.58
     - 11.5
     - 2.25
   * - present cells, tt
     - 7.60
     - 5.70
     - 11.4
     - 2.85
   * - present cells, ss_cold
     - 6.44
     - 6.30
     - 12.3
     - 2.42
   * - present cells, ss_hot
     - 8.31
     - 6.35
     - 13.5
     - 3.62
   * - present cells, ff_cold
     - 7.52
     - below 4.8
     - 9.7
     - 2.37

At ff_cold the least NF of the present cells lay at the widest M3 swept (110 um, Avc = 4.80), so only a bound is
given. The distortion-cancel gain here is taken with the corner's resistors.

Feedback resistor contacts outweighed Rf2
-----------------------------------------

At 8 um by 1.6 um, Rf2 fits about 22 poly contacts a row, and at 152 ohm each its contacts would add about
7 ohm at each end to a 9.7 ohm body. Rf2 is now 30 um by 6 um, the same 0.2 squares, with four rows of contacts
across each head. ``make gds`` prints 352 contacts an end, 0.43 ohm an end, 9.0 % of the body in all. Rf1 (2 um
by 30 um at first, 2 um by 25 um since the third Avc attempt) has two rows of five, 15.2 ohm an end, which is
5.0 % of its 602.5 ohm body.

Gate resistance of the wide fingers
-----------------------------------

With 5 um fingers at L = 0.15 um, M2's poly alone came to 1.22 ohm with both ends contacted, above the budget
of a tenth of 1/gm (1.2 ohm at 83 mS) before any contact resistance. Mn, Mp, M2 and M2c now have
2.5 um fingers (60, 60, 220 and 220 of them, total widths unchanged), contacted on poly bars at both ends and
strapped in met1 over the bars. ``make gds`` gives 0.71 ohm for M2 and M2c, 1.92 ohm for Mn (limit 4.0) and
1.68 ohm for Mp (limit 8.6), counting the fingers, the poly contacts and the rails. These figures are computed
from the drawn geometry and the kit's sheet values, since sign-off extracts capacitance only.

MIM couplings larger than the kit's unit
----------------------------------------

The kit's MIM is at most 30 by 30 um, and the couplings of m2 (85 by 85 um), mp (45 by 45 um), the buffer
(35 by 35 um) and the two mirror filters (32 by 32 um) were larger. Each is now a set of repeated units of
30 um length whose total, area and perimeter terms counted, is within 0.01 % of the old value: 8 units of
29.86 um for m2, 3 of 22.36 um for mp, 2 of 20.32 um for the buffer and 2 of 16.97 um for each filter. Since the
unit counts differ from use to use, the core uses one fixed gate-bias subcircuit for each use, defined in
``cells/abaxo_core.spice`` after the core itself. They stay out of ``cells/lna_gatebias.spice`` because
``signoff/abaxo.toml`` reads that file as the cell ``lna_gatebias`` and takes that subcircuit alone from it.
The parameterised ``lna_gatebias`` is left in its file and is no longer used by the core.

Shorter M2 fingers moved M2 into another model bin
--------------------------------------------------

The kit's nfet model is binned by finger width. With M2 at 2.5 um fingers (bin 2 to 3 um) and its references
still at 4.5 um (bin 3 to 5 um), the mirror ratio moved, and because M3 carries the difference of M2's and M4's
currents, s rose to 1.59 V at ff_cold. There NF read 8.86 dB, IIP3 -13.8 dBm and the gain spread -8.66 dB
(``signoff run signoff/abaxo.toml``), with every other corner still met. M2's reference and its cascode replica
are now four fingers of 2.25 um (total width 9 um as before), in M2's bin, and s sits at 0.58 V at ff_cold
and 0.71 V at tt (op bench). On the same run every binding row of the model configuration is met again, with
NF 2.40 dB, IIP3 -2.45 dBm and a supply current of 10.61 mA at tt.

Two fingers on M4's reference moved I3
--------------------------------------

M4's reference was split into two fingers so that its dummies tie to its source at both ends. Its 1 um fingers
fall in another pfet bin than M4's 5 um fingers, so M4 copied 4.57 mA instead of 4.87 mA at tt, and I3, the
difference of I2 and I4, rose from 1.21 to 1.62 mA. gM3 rose with it, and Avc fell from 7.60 to 6.60
(``signoff sim signoff/abaxo.toml op --corner tt --schematic``). M2's references in M2's bin had also raised I2
from 6.08 to 6.19 mA, which left the extracted supply current at 10.92 mA, 0.08 mA under its row
(``signoff run signoff/abaxo.toml``). M2's references were widened from 9 to 9.2 um and M4's narrowed to 1.85 um.
I2 is 6.04 mA, I4 4.94 mA and I3 1.10 mA at tt, Avc is 7.60, 6.34, 8.18 and 6.68 at tt, ss_cold, ss_hot and
ff_cold (op bench on the schematic), and the supply current of the extracted core is 10.78 mA
(``signoff sim signoff/abaxo.toml tone --corner tt``).

Layout: via enclosure on the narrow reference fingers
-----------------------------------------------------

The first core drawing failed the kit's m2.5 and Magic's met2.5 on M4's reference, whose 1 um fingers left the
first via1 55 nm from the end of its met2 band and 75 nm from the band's lower edge, so two adjacent edges had
less than 0.085 um. The met2 bands now run 0.1 um past the ends of every array.

Layout: wide diode band beside the gate drops
---------------------------------------------

With the gate rails narrowed to lie over the poly bars, the met2 pads of the gate drops came within 0.18 um of
the met2 bands of the diode-connected references. On the buffer reference's 10 um fingers that band is wider than
3 um, so ``signoff run signoff/abaxo_core.toml`` failed the kit's m2.3ab and Magic's met2.3b (0.28 um beside wide
met2) at (580.45, 4.695). A diode's band now stops 0.13 um inside each end of its fingers.

Layout: a MIM's bottom plate shorted to its top plate
-----------------------------------------------------

In the single-device trial, the MIM's top-plate line ran down in met3 across the bottom plate, which shorted the
two plates (LVS: "the ports ca and cb are shorted"). Every line of a MIM row now leaves the row's edge that
faces the channel, and the top plate reaches met3 through an island 2 um clear of the capacitor.

Extracted gain fell by 4.9 dB at 1.6 GHz
----------------------------------------

The first placement of the drawn core gave a lowest gain of 16.68 dB at tt, against 21.58 dB for the same
cells as a schematic, with the loss growing toward 1.6 GHz. The same extracted netlist without its capacitors
gave 21.74 dB, so the loss came from wiring capacitance, not from the devices. Removing the capacitors of one
net at a time showed y, the inverter's output, as the most sensitive node (2.3 dB), then s (1.0 dB), g3
(0.8 dB) and gb (0.5 dB). The y track ran about 350 um from the inverter to M3's coupling MIM, next to the
tracks of tap and gp, and y had 43 fF to gp, 22 fF to tap and 17 fF to in. Because y swings about 13 times the
input in opposite phase, this coupling acts as a Miller load on the pad.

M3 and its coupling MIM were moved next to the inverter, the y track was placed at the channel's edge beside
g3, which follows y, and each bias resistor was placed beside the MIM that it biases. The lowest gain rose to
17.64 dB at tt and 16.22 dB at ss_hot. With M2's references in M2's bin (see above) it was 17.86 dB at tt,
16.51 dB at ss_hot and 18.25 dB at ff_cold, all above the 12 dB row. What remains
is mostly the coupling of the fingered devices' own strips (s to M2's drain 149 fF, y to the supplies 89 fF),
which the schematic's wire estimates did not hold. These figures come from ``signoff run
signoff/abaxo_core.toml`` and from design decks built on its extracted netlist, which are not kept.

Wiring resistance of the supplies and the input
-----------------------------------------------

Sign-off extracts capacitance only. One run of the core's configuration with ``parasitics = "rc"`` (a scratch
copy of ``signoff/abaxo_core.toml``, not kept) gave a lowest gain of 15.13 dB at tt and 13.72 dB at ss_hot,
2.7 to 2.8 dB below the capacitance-only figures. Shorting the extracted resistors of one net at a time at tt
showed vss (0.9 dB), in (0.65 dB) and s (0.5 dB) as the nets that mattered, while the resistance of the gate nets
g2, gp and gb moved the gain by less than 0.05 dB. The vss track ran 580 um at 3 um width with its port label
at one end. The vss and vdd tracks were widened to 6 um, the tracks of in, tap, y, s, out and M2's drain to
1.5 um, and every port label moved to the middle of its track. The run with resistance then gave 15.59, 14.21
and 16.06 dB at tt, ss_hot and ff_cold. The capacitance-only sign-off gives 17.51, 16.09 and 17.95 dB, which is
0.35 dB below the narrow tracks, and its highest S11 in the band is -8.00 dB at tt, -6.70 dB at ss_hot and
-8.58 dB at ff_cold. The S11 row of -8 dB is therefore not yet met on the extracted core at ss_hot.

Wiring capacitance on the pad, the tap and s
--------------------------------------------

Once both configurations simulated the extracted core, ``signoff run signoff/abaxo.toml`` gave a highest S11 in
the band of -7.71 dB and a highest NF of 5.15 dB (at 1.6 GHz) at ss_hot, against -11.0 and 4.15 dB for the same
cells as a schematic. The capacitors of the extracted core (``signoff extract signoff/abaxo_core.toml
abaxo_core``), summed by pair of nets, held 289 fF from g2 to vss, 87 fF from the tap to vss, 87 fF from in to
vss, 108 fF from gp to the supplies, 16 fF from in to y and 14 fF from gp to y. Because g2 follows the tap through
14.5 pF and the tap follows the pad through Rf2 (9.7 ohm), every capacitor from g2, the tap, in or gp to a supply
loads the pad, and a capacitor from in or gp to y does so about 13 times over. Design decks built on the extracted
netlists of the ac and noise benches, with the capacitors of one pair removed at a time (not kept), ranked g2 to
vss first (0.33 dB of NF and 0.9 dB of S11), then the tap, in and gp to the supplies, while the tap to g2 and in
to gp, which lie in parallel with their couplings, moved nothing.

The floorplan and the wiring were reworked in the order of the table. Each figure is the band's highest at ss_hot
from ``signoff sim signoff/abaxo.toml noise --corner ss_hot`` and ``signoff sim signoff/abaxo.toml ac --corner
ss_hot`` on that drawing. ``signoff run signoff/abaxo_core.toml`` found the drawing DRC clean and LVS matched
after each row from the third on.

.. list-table::
   :header-rows: 1
   :widths: 70 15 15

   * - Drawing
     - NF (dB)
     - S11 (dB)
   * - first drawing
     - 5.15
     - -7.71
   * - met2 source and drain bands 0.5 um wide at the two ends of the fingers, 1.4 um apart on 2.5 um fingers
     - 5.13
     - -7.86
   * - the MIM units of a coupling on one bottom plate, top plates bridged in met4, one island and one plate line
       for each coupling instead of one for each unit
     - 4.96
     - -7.93
   * - M2's coupling under M2 and beside the feedback resistors, the buffer's coupling beside M4, tracks in
       pairs that follow each other (y and g3, in and gp, tap and g2, s and gb) at the top of the channel
     - 4.85
     - -8.19
   * - one gate drop in nine centres, gate drops from the met1 rails, no met2 gate straps
     - 4.73
     - -8.31
   * - met1 of the drain strips of Mn, Mp, M2, M2c and M4 (and of M2c's source strips) only over their own
       band, so the strips face their neighbours in li alone
     - 4.69
     - -8.61
   * - y on the top track, bias tracks 0.4 um wide at 0.4 um spacing, so every line through the channel is
       shorter, M3's drain strips as M2's
     - 4.66
     - -8.81
   * - Rf1 beside the inverter, each island at the end nearer its resistors, M3's coupling above the channel
       between the inverter and the feedback resistors, MIM plates at the kit's least enclosure and spacing
     - 4.63
     - -8.92
   * - the gate resistors of Mp, M3 and M2 above the channel beside their devices, gate heads next to the
       channel
     - 4.60
     - -9.10
   * - met1 gate rails narrowed to lie over the poly bars
     - 4.59
     - -9.13
   * - a column of via3 across the whole track at every drop
     - 4.59
     - -9.12

The drawn core now holds 205 fF from g2 to vss, 45 fF from the tap to vss, 62 fF from in to vss, 75 fF from gp to
the supplies, 10 fF from in to y, 10 fF from gp to y and 99 fF from s to M2's drain. Most of what is left belongs
to the devices themselves. M2's coupling has a bottom plate of 245 by 30 um, which by Magic's area and fringe
terms carries about 115 fF to the substrate, and M2's poly bars, gate rails and the fringe of its fingers to the
source strips give most of the rest. The li strips beside the gate fingers make in to y, gp to y and M2's gate to
its drain (35 fF). A deck with every capacitor on in, gp, the tap, y, s, M2's drain, g2 and g3 scaled to 0.8 gave
NF 4.47 dB at ss_hot, so the NF row of 4.5 dB is not reached by the wiring alone.

The extracted core then gave the figures below (``signoff sim signoff/abaxo.toml ac`` and ``noise`` at each
corner, highest S11 and NF and lowest gain in the band). ``signoff sim signoff/abaxo.toml tone --corner tt`` gave
a supply current of 10.92 mA, ``stab --corner ss_hot`` a lowest mu of 1.40 and ``iip3 --corner tt`` -2.55 dBm. The
S11 row is met at every corner and NF stays 0.09 dB over its row at ss_hot.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - S11 (dB)
     - -10.74
     - -9.88
     - -9.12
     - -10.66
   * - NF (dB)
     - 3.50
     - 3.16
     - 4.59
     - 2.74
   * - NF at 1 GHz (dB)
     - 2.99
     - 2.62
     - 3.85
     - 2.38
   * - Gain (dB)
     - 19.09
     - 18.35
     - 18.00
     - 19.20

With wire resistance counted, ``signoff run signoff/abaxo_core.toml -D parasitics=rc`` gave a lowest gain of
17.65, 16.49 and 17.83 dB at tt, ss_hot and ff_cold, against 15.61, 14.30 and 15.98 dB for the first drawing.
``signoff sim signoff/abaxo.toml noise --corner ss_hot -D parasitics=rc`` gave NF 5.95 dB at 1.6 GHz, 4.99 dB at 1
GHz and 4.56 dB at 0.4 GHz, against 6.28, 4.93 and 4.27 dB for the first drawing. The rise at the low end appeared
with the shared MIM plates (4.58 dB at 0.4 GHz on the drawing of the third row). A shared plate takes the whole
coupling current through one 0.4 um met3 line, in series with the coupling. Restoring a line for every unit of
M2's and Mp's couplings gave 4.51 dB at 0.4 GHz with resistance, but 4.79 dB at 1.6 GHz without it, so the single
lines were kept. Each line ended on one via3 of 3.4 ohm at its track until the last row of the table, whose via3
columns brought the figures with resistance from 6.06, 5.08 and 4.63 dB to the ones above. The rest of the rise is
not yet traced, and it stays open with the resistance extraction in ``signoff/pending``.

Series resistance on M2's gate and the coupling plates
------------------------------------------------------

On the drawing first signed off (M2's and M4's references trimmed), ``make rc`` gave NF of 4.94 dB at tt and
6.18 dB at ss_hot (highest in the band), against 3.55 and 4.68 dB with capacitance only. A design deck built on
the resistance-extracted netlist of ``signoff sim signoff/abaxo.toml noise --corner ss_hot -D parasitics=rc``
(not kept) marked the extracted resistors noiseless, all at once and then one net at a time. Without their
noise, NF at 1.6 GHz fell from 6.18 to 5.27 dB, and the noise of g2 alone added 0.48 dB at 0.4 GHz and 0.28 dB at
1.6 GHz, of the tap 0.26 and 0.14 dB, and of in, vss and g4 about 0.1 dB each. The rest of the rise is signal
loss in the wiring, most of it in vss, M2's drain, in and g2, since shorting one of these nets' resistors at a
time lowered the noiseless figure at 1.6 GHz by 0.2, 0.11, 0.09 and 0.06 dB. The resistance of vdd lowers the
noiseless figure by 0.2 dB.

The resistor mesh of g2 held 17.3 ohm from the MIM units' bottom plate to M2's 220 gate contacts, against the
gate's own 0.71 ohm that ``make gds`` prints. Its largest pieces were the single 0.4 um met3 line from the
plate to the g2 track with one via3 into a 0.4 um met4 track (11.6 ohm), and the eight gate drops, each a via1,
a via2, a 16 um met3 line and one via3 (13.2 ohm each, 1.65 ohm together). That noise sits in series with M2's
gate, which follows the tap and so the input. The g2 and gp tracks were widened to 1.5 um and g4's to 1 um, so
that every line takes three via3 cuts, and every MIM plate and island now leaves by a 1.2 um line with via3
across it where the drops beside it leave room (by a 0.4 um line where they do not). Three 0.4 um lines from
each bottom plate in place of one gave no gain with resistance and cost 0.01 dB without it, so one wide line was
kept. The g2 mesh fell to 7.3 ohm and gp's from 15.8 to 8.8 ohm. The first drawing of the wide lines failed DRC (KLayout m4.3_a, Magic
met4.3), because each m4 track still ended 400 nm past the centre of its outermost line, which left the outer via3
cuts of a wide line at a track's end without met4 around them. Each track now ends 200 nm past the edge of its
outermost line, and ``signoff run signoff/abaxo_core.toml`` finds the drawing DRC clean.

The figures below come from ``make rc`` and from the run of ``signoff run signoff/abaxo.toml`` by ``.ci/run``
on a clean clone (capacitance only), each on the drawing named. With resistance the lowest gain is 17.51 dB at tt
and 16.18 dB at ss_hot. The wider lines cost 0.04 dB of NF at ss_hot with capacitance only, and gain 0.33 dB at
ss_hot and 0.34 dB at tt with resistance. They also raise S11 with resistance by 0.7 to 0.9 dB, which still
meets its row. NF with resistance misses its row at both corners, by 0.10 dB at tt and 1.35 dB at ss_hot, and
``abaxo_core_rc_extraction`` stays in ``signoff/pending`` with these figures.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt, C only
     - tt, RC
     - ss_hot, C only
     - ss_hot, RC
   * - Highest NF in band, first drawing signed off (dB)
     - 3.55
     - 4.94
     - 4.68
     - 6.18
   * - Highest NF in band, wide plate lines (dB)
     - 3.58
     - 4.60
     - 4.72
     - 5.85
   * - NF at 1 GHz, wide plate lines (dB)
     - 3.09
     - 3.95
     - 3.98
     - 4.88
   * - Highest S11 in band, first drawing signed off (dB)
     - -10.85
     - -11.58
     - -9.14
     - -9.34
   * - Highest S11 in band, wide plate lines (dB)
     - -10.71
     - -10.64
     - -9.06
     - -8.64
   * - Highest NF in band, M3's replica reworked (dB)
     - 3.61
     - 4.64
     - 4.75
     - 5.89
   * - NF at 1 GHz, M3's replica reworked (dB)
     - 3.10
     - 3.97
     - 3.99
     - 4.90
   * - Highest S11 in band, M3's replica reworked (dB)
     - -10.72
     - -10.61
     - -9.08
     - -8.60

On the present drawing (M3's gate-level replica reworked, see "M3's gate level at 105 C") ``make rc`` gives a
lowest gain of 17.35 dB at tt and 16.04 dB at ss_hot, and its capacitance-only figures come from the clean-clone
``.ci/run`` of the same commit.

NF at ss_hot misses on the extracted core
-----------------------------------------

With the reworked drawing and M2's and M4's references trimmed, ``signoff run signoff/abaxo.toml`` gave NF of
4.68 dB at ss_hot and 1.6 GHz on the extracted core, against 4.10 dB for the schematic of the same cells
(``signoff sim signoff/abaxo.toml noise --corner ss_hot --schematic``), and 4.72 dB once the plate lines were
widened (previous note). Every other binding row is met on the extracted core, S11 at ss_hot with -9.06 dB. A ``.noise`` run at 1.6 GHz on the extracted netlist at ss_hot puts
about a third of F - 1 in M2 and 29 % in Mn, because the wiring and plate capacitance at g2, in and s turn the
canceling phase and lower the gain to s at the band edge. The trim of the references lowered I2 by 0.16 mA and
cost about 0.09 dB here against the drawing's own run (4.59 dB), and it was kept for the 0.22 mA that it leaves
under the supply-current row. A smaller M4 (140 um) lowered the schematic's NF at ss_hot by 0.08 dB, but the
layout script's placement does not take it yet. The row stayed open in ``signoff/pending`` until the cells
were resized ("NF margin at ss_hot on the schematic").

Where the reference's formulas differ from this circuit
-------------------------------------------------------

The sizing script (``abaxo.sizing``) uses terms derived for Abaxo rather than those of "A Power-Efficient Noise
Canceling Technique Using Signal-Suppression Feed-forward for Wideband LNAs". Its cancel gains and F - 1 terms
agree with an ideal small-signal model of the canceling path in ngspice (next note). Four differences matter.

- Section 3 (i) divides every noise-factor term by the main amplifier's gain alone. Abaxo's gain to s includes
  the canceling path, 1 - gmi (Rf1 + Rf2) - Avc (1 - gmi Rf2), so each term is referred through the whole gain.
- Section 3 (i) takes the noise-cancel gain where the output noise is least. Because the signal's gain to s
  grows with Avc as well, F is least at a higher Avc. The paper's output-noise sum also leaves the factor
  (1 + gmi Rs)^2 off Rf2's noise. At the paper's resistors with ideal devices (Rs 50, Rf1 350, Rf2 20 ohm,
  gMi 20.6 mS, ro 10 kohm, gamma 1) the least output noise with that factor lies at 3.70, while F is least at 4.67 from Mi, Rf1 and
  Rf2 alone and at 4.50 with the noise of M2 and M3 (gM3 of 20 mS), near the paper's 4.83.
- Avc is gM2/gM3, as the specification writes it. Gs, the whole conductance at s, scales the signal and every
  noise at s alike and drops out of both cancel conditions. Mi's channel noise and its distortion enter at the
  same node, so both cancel at exactly 1 + Rf1/(Rs + Rf2) (6.00 at the paper's point).
- The inverter's output conductance go enters the input resistance (1 + go Rf) / (gmi + go), the main gain
  (1 - gmi Rf) / (1 + go Rf) and the tap gain. At L = 0.15 um go is near 3 mS, so the 22 to 25 mS of gmi that
  the plan assumed gives about 75 ohm, not 50 ohm.

The paper's text names the two conditions the other way round (noise canceling at 6 and distortion at 4.83).
Its Table 1 (NF lowest at 4.83, IIP3 best at 6.00) agrees with the ideal model.

Ideal small-signal model of the canceling path
----------------------------------------------

``tests/cases/canceling_ideal.sp`` holds the canceling path as controlled sources: Mi from x to y with its
output conductance, M2 from the tap into s, and M3 following y into s. Each device's channel noise is the noise
current of a resistor of 1/(gamma gm), shorted by a sense source and copied into its drain, so a device's
noise can be read alone or left out. The feedback resistors are ordinary noisy resistors, the source resistor
is noiseless, and ``.noise`` runs at 1 GHz and 290 K with F = 1 + inoise^2 / (4 k 290 K Rs).
``tests/test_ideal_model.py`` runs it at the paper's point and at the built point (the cells' transconductances,
output conductances, channel-noise factors and resistors at tt) and finds each optimum by a golden-section
search on ngspice runs. The script's cancel gains must agree within 0.2 % and its F - 1 terms within 0.1 %,
which a factor of 2 or a wrong sign would miss by far.

.. list-table:: Canceling weights of the ideal model (``python3 tests/test_ideal_model.py``)
   :header-rows: 1

   * - Point
     - Source
     - F least, Mi, Rf1, Rf2
     - F least, with M2 and M3
     - Mi's noise cancels
   * - paper's
     - ngspice
     - 4.666
     - 4.503
     - 6.000
   * -
     - script
     - 4.667
     - 4.501
     - 6.000
   * - built
     - ngspice
     - 10.578
     - 9.960
     - 13.458
   * -
     - script
     - 10.581
     - 9.957
     - 13.458

The built point of the ideal model leaves out the capacitances, M4, the buffer and the gate bias, which is
why its optimum with M2 and M3 lies below the noise-cancel gain while the whole circuit's lies above it.

Simulator traps
---------------

``meas`` is refused after a ``.noise`` analysis, so noise figures are read from the written spectrum by the
``abaxo`` package. A deck parameter named ``ln`` clashes with ngspice's natural logarithm and stops the parse
with a formula error. spicelib's ``RawRead`` returns no plot at all for an empty or garbled file instead of
raising, so ``abaxo.raw`` checks the plot count and every vector's length.

Crossings
---------

The crossings of the specification's ranges that the four locked corners leave out are run once by
``make crossings``, outside CI. Their corners are defined in ``crossings/abaxo_crossings.toml``, which includes
``signoff/abaxo.toml`` and so judges the same rows. Each block runs its shortest bench: ``bias`` for
``lna_bias``, ``ac`` and ``op`` (on the schematic) for the signal path, and ``startup`` for the whole LNA. The
slow and cold crossing at 1.62 V is the locked ss_cold, so the crossings run it at 1.98 V.

.. list-table::
   :header-rows: 1
   :widths: 18 10 10 12 16 34

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
     - Crossing
   * - ss_cold_hv
     - ss
     - 1.98
     - -40
     - high
     - slow and cold at the high supply
   * - ff_hot_lv
     - ff
     - 1.62
     - 105
     - low
     - fast and hot at the low supply
   * - ss_cold_low
     - ss
     - 1.62
     - -40
     - low
     - slow transistors against low passives, cold
   * - ss_hot_low
     - ss
     - 1.62
     - 105
     - low
     - slow transistors against low passives, hot
   * - ff_cold_high
     - ff
     - 1.98
     - -40
     - high
     - fast transistors against high passives, cold
   * - ff_hot_high
     - ff
     - 1.62
     - 105
     - high
     - fast transistors against high passives, hot

Figures are from one run of ``make crossings`` on the final cells (attempt 7) and drawing, in which ``ac`` and
``startup`` simulate the drawn core's merged netlist (capacitance only) and ``op`` the schematic. ``startup`` at
ff_cold_high and ff_hot_high and ``ac`` at ff_hot_high were run again alone (``signoff sim
crossings/abaxo_crossings.toml BENCH --corner C``), because a ``make gds`` started beside them removed the merged
netlist while they ran. The bias columns (ib_inv, load change, start times) are from the run before M3's gate-level
replica was reworked, since ``lna_bias`` did not change, and this run's ``bias`` gives the same ib_inv and load
change to the printed digit. They are from ``bias``: ib_inv at the mid-range load, the largest change of any
output over its load range, and the time to 90 % of ib_m3 after supply ramps of 10 us and 1 ms. The least margin
is the smallest drain-source voltage above saturation of the core's devices from ``op``, and "g3 under the rail"
is the supply less M3's gate level.

.. list-table::
   :header-rows: 1
   :widths: 14 9 9 12 9 9 10 10 9 9

   * - Corner
     - ib_inv (uA)
     - Load change (%)
     - Start, 10 us and 1 ms ramps (us)
     - Lowest gain (dB)
     - Highest S11 (dB)
     - Settled current (mA)
     - Least margin (mV)
     - g3 under the rail (mV)
     - gM2/gM3
   * - ss_cold_hv
     - 35.3
     - 0.8
     - 6.3, 662
     - 20.37
     - -10.78
     - 7.76
     - 118 (M2)
     - 588
     - 5.95
   * - ff_hot_lv
     - 66.3
     - 2.3
     - 7.7, 733
     - 19.91
     - -9.78
     - 14.28
     - 158 (M2c)
     - 305
     - 6.76
   * - ss_cold_low
     - 48.1
     - 1.7
     - 7.7, 825
     - 20.27
     - -11.95
     - 10.29
     - 107 (M2)
     - 202
     - 5.58
   * - ss_hot_low
     - 63.5
     - 2.3
     - 7.9, 743
     - 19.60
     - -10.73
     - 13.60
     - 142 (M2)
     - 161
     - 6.72
   * - ff_cold_high
     - 36.6
     - 0.8
     - 6.3, 653
     - 20.59
     - -9.80
     - 8.04
     - 134 (M2)
     - 679
     - 4.89
   * - ff_hot_high
     - 48.2
     - 2.1
     - 6.5, 703
     - 19.73
     - -8.89
     - 10.45
     - 160 (M2c)
     - 358
     - 6.47

The bias block starts from both ramps at every crossing, settles within 0.01 % of its operating point, and its
start-up pull-up leaks 0.1 uA at most. The gain, S11 and start-up rows are met at every crossing. The supply
current reaches 14.3 mA at the hot corners with low resistors, because the beta multiplier's current rises as
its resistor falls. The supply-current row holds at tt alone, so no row is missed.

Before its rework, M3's gate level missed the plan's headroom. At 105 C and 1.62 V it sat 84 to 140 mV under the rail (96 mV at
the locked ss_hot) against the 200 mV that keeps ib_m3's pfet source saturated. The source then fed M3's
gate-level replica 12 % less than the bias bench measured at ss_hot, 20 % less at ss_hot_low and 10 % less at
ff_hot_lv, because the bias bench loads ib_m3 at 1.0 to 1.42 V while the replica sat at 1.51 to 1.54 V. These
currents came from a probe of the op bench with the bias outputs' operating points added, which is not kept. No
row was missed, because g3 settled where the source can still feed it, but the level of s at those corners then
followed the source's drain resistance. A lower g3 takes s down with it, and the swing at s sets IIP3 at the slow
corners, so the case was listed in ``signoff/pending`` until the replica was reworked (see "M3's gate level at
105 C"). The table above holds the reworked cells. The cascodes of the ib_inv and ib_pu sinks in ``lna_bias`` also run under their model's saturation voltage at the hot crossings and at
ss_cold, yet their currents reach the core within 4 % of the bias bench's.

M3's gate level at 105 C
------------------------

M3's gate level was set by a replica diode (0.6 by 0.15 um, lvt) over an 11.8 kohm ``res_high_po``. The diode ran
at 83 uA/um, far denser than M3, so its gate-source voltage sat 0.15 to 0.2 V above M3's and rose with
temperature, and the resistor's drop followed the bias current, which rises with temperature. g3 rose by 133 mV
from ss_cold to ss_hot and reached 1.52 to 1.54 V at 105 C and 1.62 V, where ib_m3's pfet source left
saturation.

The replica is now one finger of M3 (2.5 by 0.2 um) at about M3's current density, so vr3 is the level of s,
over a 16.7 kohm resistor with a 2.4 um lvt diode across it. The diode carries almost nothing at tt and cold and
takes over from the resistor when hot, because its threshold falls with temperature. M2c's gate-level resistor
was shortened from 26 to 23 um, which lowers M2's drain by 40 mV and returns that headroom to M2c, and M4's
reference was widened from 1.85 to 1.9 um to restore I3 at tt. Two earlier settings were tried on the
schematic. A 6 um diode with a 15.7 kohm resistor held g3 at least 200 mV under the rail at every corner and
crossing at 105 C and 1.62 V, but it lowered s to 0.59 V at tt, IIP3 fell from -2.68 to -5.92 dBm at tt, and
at ss_hot the two drive levels' IIP3 differed by 1.04 dB, so the bench refused the record. The same 2 um diode
without the change at M2c's gate gave -4.44 dBm at tt and -7.88 dBm at ss_hot. The adopted setting keeps g3
209 mV under the rail at ss_hot. At the ss_hot_low crossing it sits 161 mV under the rail, where the source
stays 36 mV above its saturation voltage and feeds 3.3 % less than the bias bench.

The figures below are from ``signoff sim signoff/abaxo.toml op --corner C --schematic`` (and
``crossings/abaxo_crossings.toml`` for the crossings) beside the ``bias`` bench at the same corner. The bias
bench's ib_m3 is its mid-range load of 1.21 V.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 14 14 14 12

   * - Corner
     - s (V)
     - g3 under the rail (mV)
     - Feed above saturation (mV)
     - Feed current (uA)
     - Bias bench ib_m3 (uA)
     - M2c margin (mV)
   * - tt
     - 0.623
     - 414
     - 315
     - 49.31
     - 49.54
     - 277
   * - ss_cold
     - 0.566
     - 239
     - 164
     - 34.09
     - 34.36
     - 307
   * - ss_hot
     - 0.643
     - 209
     - 98
     - 44.94
     - 45.56
     - 246
   * - ff_cold
     - 0.575
     - 643
     - 559
     - 50.06
     - 50.18
     - 299
   * - ss_hot_low
     - 0.642
     - 161
     - 36
     - 60.53
     - 62.58
     - 224
   * - ff_hot_lv
     - 0.566
     - 305
     - 179
     - 65.40
     - 65.72
     - 146
   * - ff_hot_high
     - 0.551
     - 358
     - 246
     - 47.70
     - 47.79
     - 152
   * - ss_cold_low
     - 0.575
     - 202
     - 118
     - 46.59
     - 47.15
     - 302

The lower s costs linearity and a little noise. On the schematic (``signoff sim ... --schematic``) IIP3 moved
from -2.68 to -3.78 dBm at tt, from -6.03 to -7.31 dBm at ss_hot and from -5.00 to -4.57 dBm at ss_cold, and NF
at 1.6 GHz from 3.21 to 3.22 dB at tt and from 4.10 to 4.12 dB at ss_hot. M2 keeps 115 mV above saturation at
ss_cold. The supply current at tt fell from 10.77 to 10.73 mA.

Gate voltages under a large input
---------------------------------

The design review found that at 0 dBm of available input the coupled gates g3 and gb rise to about 2.4 V above
ground (finding 21), above the 1.98 V that the 1.8 V devices take. A gate oxide sees the voltage from the gate to
its own device's drain, source and body, and against those M3 and the buffer stay well inside the rating. At tt
and 0 dBm g3 swings from 0.73 to 2.37 V and gb from 0.50 to 2.16 V, yet M3's gate stays within 1.21 V of s (its
source and body) and the buffer's within 1.30 V of its own terminals, because s and out follow their gates and
both drains sit at vdd. The first gate to pass 1.98 V is Mp's. Its coupling carries the pad's swing to gp, which
falls to -0.10 V at +4 dBm at tt and to -0.37 V at ss_cold, so Mp's gate-source voltage reaches the rating there
first.

The ``drive`` bench (``python3 -m abaxo.drive``) drives a 1 GHz tone from the ac bench's fixture at -40 and
-30 dBm of available power and from -20 to +8 dBm in 2 dB steps. Every level starts from the operating point, runs
200 ns and records the next ten periods, with a step of at most 30 ps. The bench prints the input 1 dB compression
point (``p1db_in_dbm``), where the gain from in to out at 1 GHz has fallen 1 dB below its value at -40 dBm, and
the largest input at which every transistor of ``abaxo_core`` and ``lna_bias`` keeps its gate within 1.98 V of
its drain, source and body over the record (``gate_limit_in_dbm``). Both points are interpolated linearly between
levels, and the device and nets that set the limit are printed beside them. The bench fails when either point
lies outside the sweep, when the two lowest levels differ by more than 0.1 dB, or when a net of its device table
is missing from the netlist. The gain and the largest gate voltage of each level are written to
``drive_levels.csv`` in the corner's run folder.

The device table in ``abaxo/drive.py`` is compared with the cells by ``tests/test_drive.py``. Note that the
extracted core keeps the names of its own nets (s, g3) but names an inner net of a block by the block and the net
joined with an underscore (``xcancel_d2``), where the schematic has ``xcancel.d2``. The bench reads whichever
form the simulated netlist holds.

The figures below are from one run of ``make drive``, which runs the bench at the four locked corners, two at a
time, on the core extracted with capacitance only and ``lna_bias`` as its schematic. The run took 25 minutes,
and each corner's run time is its ngspice run and post step on one thread. Mp's gate against vdd sets the limit
at every corner.

.. list-table:: Large-signal figures at 1 GHz (``make drive``)
   :header-rows: 1

   * - Corner
     - Gain at -40 dBm (dB), first drawing / present
     - Input P1dB (dBm), first drawing / present
     - Gate limit (dBm), first drawing / present
     - Set by
   * - tt
     - 20.82 / 20.74
     - -15.10 / -15.66
     - 4.79 / 4.79
     - Mp, gp to vdd
   * - ss_cold
     - 20.51 / 20.44
     - -16.53 / -16.52
     - 3.83 / 3.83
     - Mp, gp to vdd
   * - ss_hot
     - 20.45 / 20.40
     - -17.73 / -17.74
     - 5.22 / 5.25
     - Mp, gp to vdd
   * - ff_cold
     - 20.36 / 20.28
     - -13.74 / -14.06
     - 4.76 / 4.75
     - Mp, gp to vdd

The first figure of each pair is from the run described above, 675 to 818 s a corner on Magic's netlist. The
second is from ``make drive`` on a fresh clone of the present cells (M3's gate-level replica reworked), on the
merged netlist, which took under two minutes for all four corners. The lower level of s since the rework moves
P1dB down by 0.3 to 0.6 dB at tt and ff_cold.

The gate limit lies 18.5 to 23 dB above the compression point, and at the limit the gain has fallen by 20 to
23 dB. Two checks on single levels bound the error of the settling time and the step. They ran in decks copied
from a run folder of the bench (not kept). At tt and -14 dBm with a 20 ps step, the gain read 19.435 dB after
200 ns and 19.417 dB after 1 us, because s was still rising by about 15 mV, so a longer settling time would put
P1dB up to about 0.05 dB lower. At ss_cold and +4 dBm the largest gate voltage moved by less than 1 mV between
200 ns and 1 us. At tt and +4 dBm it read 1.910 V with a 5 ps step against 1.903 V with 20 and 40 ps steps, about
0.1 dB of the limit.

The core configuration lost its bias
------------------------------------

When ``benches/ac.sp`` stopped including ``cells/lna_bias.spice`` (the decks include only the levels above the
listed cells), ``signoff run signoff/abaxo_core.toml`` in a clean-clone ``.ci/run`` failed its gain row at every
corner with "unknown subckt ... lna_bias". That configuration lists the drawn core alone, so signoff supplies no
``lna_bias`` there, while ``signoff/abaxo.toml`` lists it and needed no include. The core configuration now
brings the bias in as its schematic through ``[spice] include``, and both configurations pass their rows as before.

Merged netlist of the extracted core
------------------------------------

Magic writes the drawn core with one MOS instance a finger, 742 in all against 18 in the schematic, and the
two-tone bench took about 16 minutes a corner on that netlist. ``make gds`` therefore extracts every new drawing
with ``signoff extract signoff/abaxo_core.toml abaxo_core -D extracted=`` and writes
``build/merged/abaxo_core.spice`` from Magic's netlist with ``python3 -m abaxo.merge``. Fingers of one model on
the same gate and body, with the same two nets as drain and source in either order, the same length and the same
finger width (w/nf) become one instance: one finger's width and length, its mean junction areas and perimeters,
and ``m`` and ``mult`` both set to the finger count. ``m`` repeats the finger inside the kit's subcircuit, and
``mult`` divides the kit's threshold mismatch by the square root of the count, as the fingers' independent draws
do together. A finger written source first brings its drain's area and perimeter to the instance's source.
Capacitors, MIMs, resistors and the subcircuit lines pass through unchanged. The script fails on a line that it
cannot read, on an ``m`` already present, on a missing or empty input and on a netlist without a subcircuit, and
it removes its old output first, so a failed merge leaves nothing for a bench to read. The present drawing gives
27 MOS instances.

Both configurations simulate the merged netlist through the cell's ``extracted`` key, which the ``extracted``
entry of ``[vars]`` sets. ``-D extracted=`` empties the key, and signoff then simulates Magic's own netlist.
``make rc`` runs that way, because the merged netlist holds capacitance only. ``signoff extract`` writes no
netlist of a drawing that fails LVS, so ``make gds`` fails there. The build of the planted layout fault sets
``LVS_MAY_FAIL=yes``, which leaves that drawing without a merged netlist and lets the lvs check report the
mismatch.

The first merge summed each group into one instance (w, nf, ad, as, pd and ps added), as the schematic writes its
devices. On the drawing of that time it read the gain 0.09 to 0.18 dB lower, S11 0.16 to 0.22 dB higher, NF 0.06
to 0.08 dB higher and IIP3 up to 0.21 dB higher than Magic's netlist at tt and ss_hot, outside the 0.05 dB that
the merge must hold. Two properties of the kit's model files account for it.

- Body resistance. The kit's MOS models use BSIM4's body resistor network (``rbodymod = 1``), five resistors of
  50 ohm an instance that do not scale with nf. Magic's netlist puts M2's 220 fingers on 220 such networks in
  parallel, while a summed instance has one, as the schematic's instance has. With ``rbodymod = 0`` in a copy of
  the kit's model file, both netlists gave the same ac figures at tt to every printed digit.
- Corner threshold shift. The kit's subcircuits scale a corner's threshold shift and the mismatch of
  ``nfet_01v8`` by factors in 1/w and 1/(w l) of the instance's own w, which is one finger's width in Magic's
  netlist and the whole width in a summed one. At ss_hot M2's shift is about 26 mV on its 2.5 um fingers against
  21 mV summed, and the mismatch of every ``nfet_01v8`` came out at about 0.8 of the fingers'.

A repeated finger keeps both, so the merge writes that form. The schematic writes every device summed, so a
comparison of the schematic with an extracted netlist holds both model effects besides the layout's parasitics.

The merged netlist of the present drawing against Magic's netlist of the same drawing, from ``signoff sim
signoff/abaxo.toml BENCH --corner C``, once as it stands and once with ``-D extracted=``:

.. list-table:: Magic's netlist and the merged netlist at tt and ss_hot
   :header-rows: 1

   * - Figure
     - tt, Magic
     - tt, merged
     - ss_hot, Magic
     - ss_hot, merged
   * - Lowest gain, ``gain_min_db`` (dB)
     - 18.899
     - 18.899
     - 17.658
     - 17.658
   * - Gain at 1 GHz, ``gain_1g_db`` (dB)
     - 20.747
     - 20.747
     - 20.413
     - 20.413
   * - Highest S11, ``s11_max_db`` (dB)
     - -10.720
     - -10.720
     - -9.080
     - -9.080
   * - Highest NF, ``nf_max_db`` (dB)
     - 3.605
     - 3.605
     - 4.746
     - 4.746
   * - IIP3, ``iip3_dbm`` (dBm)
     - -4.136
     - -4.136
     - -6.965
     - -6.965

The spread bench's mismatch samples at ss_hot (``signoff sim signoff/abaxo.toml spread --corner ss_hot
--samples N``, with and without ``-D extracted=``) draw independently in the two netlists, so only their
distributions compare. The first 20 samples give a mean ``gain_dev_db`` of -0.345 dB and a standard deviation of
0.079 dB on Magic's netlist against -0.376 and 0.129 dB merged. With 60 samples the means are -0.380 and -0.374 dB
and the standard deviations 0.143 and 0.117 dB. Magic's 60 include two samples at -1.10 and -0.83 dB, well
outside the rest, while the merged netlist's lowest is -0.59 dB. Without them Magic's spread is narrower than the
merged one's (0.084 against 0.139 dB from the interquartile range). The standard deviations stay within a factor
of two of each other, but the tails differ. The tail came from M3's current, the difference of two mirrored
currents at that time, and it closed once a servo set M3's current (see "Gain spread in the mismatch tail").

On the merged netlist the two-tone bench, with its two levels run at once, took 34 s at tt on the present
drawing. On the drawing before M3's replica changed, the deck bench (two levels one after the other) took 943 s
at tt on Magic's netlist and 57 s on the summed one, and the spread bench's 20 samples 98 s against 26 s.

NF margin at ss_hot on the schematic
------------------------------------

The schematic gave NF of 4.12 dB at ss_hot and 1.6 GHz (``signoff sim signoff/abaxo.toml noise --corner ss_hot
--schematic``), while the drawn core needs the schematic at or under 4.0 dB there, and near 3.75 dB for NF with
wiring resistance to meet the row. Of F - 1 = 1.58 at that point, the ``.noise`` contributions in design decks
built on the noise bench's fixture put 0.50 in M2, 0.45 in Mn and Mp, 0.17 in Rf1, 0.13 in the buffer and its
sink, 0.11 each in Rf2 and M4 and 0.08 in M3. Six attempts were made, in three approaches, and the last is kept.

The first approach raises the main gain, which divides the noise of every stage after the inverter. Rf1 was
lengthened and Mp's reference narrowed for more inverter current, which holds S11, and the buffer's reference
was widened to pay for that current. Attempt 1 reached 3.91 dB, but NF extracted stayed at 4.59 dB, IIP3 at
ss_hot fell by 1.5 dB with the higher gain, and extracted S11 at ss_hot rose to -8.53 dB.

The second approach narrows M2 at about the same current. Less gate and drain capacitance loads the tap and d2 at
1.6 GHz, and Avc falls toward the transistor circuit's own NF optimum (see "Avc stays below the noise-cancel
gain"). M2's reference was narrowed with it, M2c's gate-level resistor lengthened so that M2 keeps 100 mV above
saturation at ss_cold, and the buffer's current again lowered to pay for the larger I2. Attempt 2 reached
4.00 dB on the schematic and 4.57 dB extracted, but s fell from 0.623 to 0.577 V at tt and IIP3 at ss_hot fell to
-9.19 dBm. Attempt 3 joins both approaches. It reached 3.84 and 4.41 dB, but IIP3 at tt fell to -5.67 dBm on the
extracted core, under the stretch row. A first setting of attempt 3 with Rf1 at 30 um and M4 at 200 um gave 3.78
and 4.37 dB at ss_hot, but its two drive levels read -9.44 and -10.66 dBm there, 1.22 dB apart, and the iip3 bench
refused the record.

The third approach recovers the linearity with sizes that cost no noise. Each size was changed alone and IIP3 read
at tt (``signoff sim signoff/abaxo.toml iip3 --corner tt --schematic``, -3.78 dBm for the previous cells). M3
widened from 40 to 50 um lowers its gate-source voltage, so s sits about 20 mV higher, and raised IIP3 by 0.53 dB.
The sink at 120 um instead of 160 um runs at a higher overdrive and gave 0.10 dB. Rf2 shortened to 8 ohm cost 0.16
dB. Against these, Rf1 at 28 um cost 0.60 dB, the narrow M2 0.59 dB and the buffer at 1.72 mA 0.28 dB. All three
linearity sizes also lower NF at ss_hot, by 0.03, 0.02 and 0.07 dB in design decks on the noise bench's fixture.
Attempt 4 reached 3.87 dB without the narrow M2, but only 4.50 dB extracted, and its gain spread at ss_hot reached
-1.09 dB. Attempt 5 adds the narrow M2 at 6.1 mA. Attempt 6 lengthens Rf1 to 31 um and narrows Mp's reference to
2.8 um for 2.40 mA in the inverter, and it is kept. Rf2 is drawn 36 by 6 um rather than 30 by 5 um for the same 8.0
ohm, because the shorter body put its contacts at 10.8 % of the body (``make gds``), over the 10 % that the
feedback resistors are held to. M2's references, narrowed with M2 to 7 um in four fingers of 1.75 um, left M2's
model bin of 2 to 3 um, and the sink's and Mp's references were in other bins than their devices already. The
three references were then put into their devices' bins (below).

.. list-table:: Attempts on NF at ss_hot
   :header-rows: 1
   :widths: 4 36 8 8 7 9 14 8

   * - #
     - Sizes changed from the previous cells
     - NF, schematic (dB)
     - NF, extracted (dB)
     - Avc at tt
     - IIP3 at ss_hot (dBm)
     - Gain spread, worst corner (dB)
     - Supply current (mA)
   * -
     - none
     - 4.12
     - 4.75
     - 7.43
     - -7.31
     - -0.81 to -0.02 (ff_cold)
     - 10.73
   * - 1
     - ``xrf1`` l 25 to 30 um; ``xmpr`` w 3.1 to 2.7 um; ``xmsr`` w 4 to 5 um
     - 3.91
     - 4.59
     - 7.43
     - -8.77
     - -0.80 to -0.22 (ss_hot)
     - 10.54
   * - 2
     - ``xm2`` and ``xm2c`` w 550 to 400 um (160 fingers); ``xm2r`` and ``xm2rc`` w 9.2 to 6.8 um; ``xm4`` w 210
       to 200 um (40 fingers); ``xrcm`` l 23 to 26 um; ``xmsr`` w 4 to 5 um
     - 4.00
     - 4.57
     - 5.86
     - -9.19
     - -0.69 to -0.16 (ff_cold)
     - 10.59
   * - 3
     - attempt 2 with ``xm4`` at 210 um, and ``xrf1`` l 28 um, ``xmpr`` w 2.7 um
     - 3.84
     - 4.41
     - 6.18
     - -9.31
     - -0.63 to -0.21 (ff_cold)
     - 10.88
   * - 4
     - ``xrf1`` l 28 um; ``xrf2`` l 6 to 5 um; ``xmpr`` w 2.7 um; ``xm3`` w 40 to 50 um (20 fingers); ``xms`` w
       160 to 120 um (24 fingers); ``xmsr`` w 4 to 3.4 um
     - 3.87
     - 4.50
     - 6.56
     - -7.51
     - -1.09 to -0.17 (ss_hot)
     - 10.79
   * - 5
     - attempt 4 with ``xmpr`` at 3.1 um, and ``xm2`` and ``xm2c`` w 400 um, ``xm2r`` and ``xm2rc`` w 7 um,
       ``xrcm`` l 26 um
     - 3.86
     - 4.45
     - 5.68
     - -7.41
     - -0.72 to 0.04 (ff_cold)
     - 10.63
   * - 6
     - attempt 5 with ``xrf1`` l 31 um, ``xrf2`` 36 by 6 um, ``xmpr`` w 2.8 um
     - 3.74
     - 4.35
     - 5.68
     - -8.24
     - -0.68 to -0.19 (ff_cold)
     - 10.83
   * - 7
     - the kept cells with their references in their bins (below), and ``xm4r`` w 1.9 to 1.78 um (two fingers)
     - 3.74
     - 4.34 (compact drawing)
     - 6.63
     - -8.05
     - -0.68 to -0.29 (ff_cold)
     - 10.87

Each figure was run on that attempt's cells and, for the extracted ones, on its own drawing from ``make gds`` with
the same sizes in the tables of ``layout/core.py``. Every attempt's drawing passed DRC and LVS (``signoff run
signoff/abaxo_core.toml --only drc,lvs``). NF is ``nf_max_db`` of ``signoff sim signoff/abaxo.toml noise --corner
ss_hot``, with ``--schematic`` and without. Avc is ``gm2_gm3`` of ``op --corner tt --schematic``, IIP3 is from
``iip3 --corner ss_hot --schematic``, the spread is the range of ``gain_dev_db`` from ``spread --corner C`` (20
samples, extracted) at the corner of the widest deviation among the four, and the supply current is ``idd_ma`` of
``tone --corner tt`` on the extracted core. The first row is the previous cells, run the same way. Attempts 1 to 6
were drawn on the first (strip) drawing. Attempt 7 is extracted on the compact drawing ("Compact drawing at the
resized cells"), and its spread and supply current are from the same benches with ``--schematic``. On the compact
drawing, ``signoff run signoff/abaxo.toml`` gives its widest spread at ss_hot (-0.67 to -0.16 dB) and 10.87 mA.

The kept cells meet every row of the specification at every locked corner on the extracted core (capacitance
only, merged netlist), from ``signoff sim signoff/abaxo.toml BENCH --corner C`` for the ac, noise, stab, iip3,
tone, startup, spread and model benches. NF meets its row at ss_hot with 0.15 dB to spare.

.. list-table:: Kept cells on the extracted core
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Lowest gain (dB)
     - 19.74
     - 19.08
     - 18.60
     - 19.93
   * - Highest S11 (dB)
     - -10.46
     - -9.43
     - -8.66
     - -10.85
   * - Highest NF (dB)
     - 3.26
     - 2.96
     - 4.35
     - 2.50
   * - NF at 1 GHz (dB)
     - 2.78
     - 2.50
     - 3.66
     - 2.17
   * - IIP3 (dBm)
     - -4.60
     - -5.56
     - -7.62
     - -1.80
   * - Gain spread (dB)
     - -0.24 to 0.21
     - -0.61 to 0.04
     - -0.52 to -0.16
     - -0.68 to -0.19
   * - Lowest mu
     - 1.51
     - 1.48
     - 1.40
     - 1.62
   * - Supply current, tone bench (mA)
     - 10.83
     - 7.76
     - 10.05
     - 10.74
   * - Settled current after the supply ramps (mA)
     - 10.83
     - 7.76
     - 10.05
     - 10.74
   * - Gain of a 1 GHz tone, transient (dB)
     - 21.50
     - 21.24
     - 21.17
     - 21.11
   * - Model's gain less the transistors' (dB)
     - -0.005
     - 0.018
     - -0.022
     - 0.000

Both stretch rows are met at tt. NF at 1 GHz fell from 3.10 to 2.78 dB, and IIP3 moved from -4.14 to -4.60 dBm.
IIP3 at ss_cold moved from -5.68 to -5.56 dBm and at ss_hot from -6.97 to -7.62 dBm. Extracted S11 at ss_hot
rose from -9.08 to -8.66 dB, 0.66 dB inside its row. The supply current at tt rose by 0.10 mA: the inverter
carries 2.40 instead of 2.20 mA and M2 6.12 instead of 6.00 mA, while the buffer carries 1.96 instead of 2.18 mA.

Headroom holds at ss_cold (``op --corner ss_cold --schematic``). M2 keeps 112 mV above saturation, the least of the
margins that the bench prints, and M2c 299 mV. g3 sits 239 mV and the buffer's gate 253 mV under the rail. The
sink's gate-source voltage at ss_cold rose by 15 mV, from 0.733 to 0.748 V, within the 80 mV that the buffer's gate
level allows (design decks on the op bench, not kept).
``make crossings`` passes on the kept cells, and at the six crossings M2's margin is least at ss_cold_low
(106 mV) and g3 sits at least 161 mV under the rail, as before.

With wire, contact and gate resistance extracted (``make rc``, Magic's netlist of the present drawing), NF is
4.09 dB at tt and 5.29 dB at ss_hot, against 4.64 and 5.89 dB before, so the row is met at tt and still missed at
ss_hot. S11 at ss_hot reads -8.11 dB there, 0.11 dB inside its row, and the lowest gain 17.18 dB.

Avc fell from 7.43 to 5.68 at tt, and the longer Rf1 raised the window to 12.00 (noise-cancel gain) to
14.80 (distortion-cancel gain), by ``python3 -m abaxo.sizing``. The placement stays open in ``signoff/pending``.
Attempts 2, 3 and 5 show that a lower Avc with a narrower M2 lowers NF on the drawn core, in line with the sweep
of M3's width in "Avc stays below the noise-cancel gain", which put the transistor circuit's NF optimum below
the noise-cancel gain.

The kept cells were then given each mirror reference's fingers in its device's bin, as the kit's model files bin the
1.8 V devices by finger width. The sink is now 30 fingers of 4 um instead of 24 of 5 um, so that one reference
finger between 3.01 and 5 um shares its bin. At the same total width the new fingers carry another current per um
(I2 fell by 6.5 %, the inverter current rose by 7.6 % and the sink's fell by 11 % at tt in a design deck on the op
bench, not kept), so each reference's width was trimmed again at tt on the op bench (``signoff sim
signoff/abaxo.toml op --corner C --schematic``, with the sink's current added to its figures). Mp's reference cannot
be wider than 3 um in its bin. It stops at 2.99 um, which leaves the inverter 1.5 % above its previous current.

.. list-table:: References in their devices' bins (op bench on the schematic, currents in mA)
   :header-rows: 1

   * - Reference
     - Fingers before
     - Fingers after
     - Device's fingers and bin
     - Width
     - Branch
     - tt before
     - tt after
     - ss_cold before
     - ss_cold after
   * - ``xm2r``, ``xm2rc``
     - 4 of 1.75 um
     - 3 of 2.20 um
     - 2.5 um, 2 to 3 um
     - 7 to 6.61 um
     - I2 (I3)
     - 6.12 (1.25)
     - 6.12 (1.25)
     - 4.39 (1.21)
     - 4.36 (1.18)
   * - ``xmpr``
     - 2 of 1.40 um
     - 1 of 2.99 um
     - 2.5 um, 2 to 3 um
     - 2.8 to 2.99 um
     - inverter
     - 2.40
     - 2.44
     - 1.58
     - 1.66
   * - ``xmsr``
     - 2 of 1.70 um
     - 1 of 3.08 um
     - 4 um (was 5 um), 3.01 to 5 um
     - 3.4 to 3.08 um
     - sink
     - 1.96
     - 1.97
     - 1.51
     - 1.42
   * - ``xm4r``
     - 2 of 0.95 um
     - unchanged
     - 5 um, 5 to 7 um
     - 1.9 um
     - I4
     - 4.87
     - 4.87
     - 3.18
     - 3.18

M4's reference stays outside M4's bin. One finger of 5 um, the narrowest in that bin, copies 2.13 mA from ib_pu and
leaves M3 3.92 mA at tt (a design deck on the op bench, not kept), which is what the design review found for equal
finger widths.

One width for each reference cannot hold its branch at every corner, because the new fingers track their devices
differently from the old ones. I3 rose by 11 % at ss_hot (0.94 to 1.05 mA) and fell by 6 % at ff_cold (1.65 to 1.54
mA), while I2 moved by at most 2.0 %. The inverter current rose by 7 % at ff_cold (2.32 to 2.49 mA), and the sink's
fell by 6 % at ss_cold (1.51 to 1.42 mA). Every headroom margin of the op bench stays within 2.2 % of its previous
value, except M2c's at ss_hot, which fell from 241 to 230 mV. M2 keeps 112 mV above saturation at ss_cold, the least
margin at that corner, and ib_m3's feed keeps 98 mV at ss_hot as before. Avc at tt is 5.68 as before, and 6.13
instead of 6.42 at ss_hot.

The benches simulate the kit's combined models, which ngspice also bins by finger width (hsa behaviour), but in
coarser steps than the model files: 1 to 3, 3 to 5, 5 to 7 um and wider for each device here. In those models
M2's and Mp's references already shared their devices' bins, and only the sink's pair, sink included, changed
bin. The drawing in ``layout/core.py`` still holds the previous references and sink, so the extracted figures
above are of those.

Every binding row is met on the schematic with the new references (``signoff sim signoff/abaxo.toml BENCH
--corner C --schematic``). The spread is the range of ``gain_dev_db`` over 20 samples at ff_cold, its widest
corner.

.. list-table:: Schematic before and after the references moved into their bins (before / after)
   :header-rows: 1

   * - Figure (bench)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Highest NF, dB (noise)
     - 2.85 / 2.84
     - 2.58 / 2.55
     - 3.74 / 3.75
     - 2.21 / 2.18
   * - Lowest gain, dB (ac)
     - 22.28 / 22.30
     - 21.97 / 22.10
     - 21.82 / 21.78
     - 21.94 / 22.09
   * - Highest S11, dB (ac)
     - -13.27 / -13.26
     - -13.39 / -13.58
     - -12.17 / -12.07
     - -12.35 / -12.24
   * - Lowest mu (stab)
     - 1.98 / 1.98
     - 1.92 / 1.89
     - 1.77 / 1.78
     - 2.16 / 2.15
   * - IIP3, dBm (iip3)
     - -4.39 / -4.38
     -
     - -8.24 / -8.39
     -
   * - Supply current, mA (tone)
     - 10.83 / 10.86
     -
     -
     -
   * - Gain spread, dB (spread)
     -
     -
     -
     - -0.81 to -0.55 / -0.67 to -0.45

Attempt 7 narrows M4's reference for IIP3 at the hot fast crossings. With the references in their bins, IIP3 on the
schematic (``signoff sim crossings/abaxo_crossings.toml iip3 --corner ff_hot_lv --schematic``) was -10.10 dBm at
ff_hot_lv, under its row of -10 dBm (-10.35 dBm before the references moved, and -8.65 dBm before the resize). At
ff_hot_high the iip3 bench refused the record, because its two levels read -10.34 and -11.67 dBm, 1.33 dB apart. The
resize lowered Avc at tt from 7.43 to 5.68, further below the distortion-cancel gain of 14.80, so less of the
inverter's distortion is canceled at s. A narrower reference copies more of I2 into M4, which leaves less current in
M3 and raises Avc.

Four widths were compared on the schematic (``signoff sim signoff/abaxo.toml BENCH --corner C --schematic``, and
the crossings' configuration at ff_hot_lv). Every step down raised IIP3 at ff_hot_lv and lowered it at
ss_cold, while IIP3 at ss_hot stayed near -8.05 dBm from 1.78 um down. Below 1.78 um IIP3 at tt fell, and at
1.72 um it misses its stretch row. Below 1.75 um NF at ss_hot rose. The reference is kept at 1.78 um, which leaves
IIP3 at tt where it was and lowers NF at ss_hot by 0.01 dB.

.. list-table:: Widths of M4's reference (schematic, IIP3 in dBm)
   :header-rows: 1

   * - ``xm4r`` w (um)
     - I4 at tt (mA)
     - I3 at tt (mA)
     - Avc at tt
     - NF at ss_hot (dB)
     - IIP3 at tt
     - IIP3 at ss_cold
     - IIP3 at ss_hot
     - IIP3 at ff_hot_lv
   * - 1.9
     - 4.87
     - 1.25
     - 5.68
     - 3.75
     - -4.38
     - -4.98
     - -8.39
     - -10.10
   * - 1.78
     - 5.20
     - 0.93
     - 6.63
     - 3.74
     - -4.38
     - -5.22
     - -8.05
     - -8.95
   * - 1.75
     - 5.29
     - 0.84
     - 7.01
     - 3.74
     - -4.66
     - -5.45
     - -8.05
     - -8.66
   * - 1.72
     - 5.38
     - 0.75
     - 7.48
     - 3.76
     - -5.17
     - -5.82
     - -8.11
     - -8.37
   * - 1.70
     - 5.44
     - 0.69
     - 7.87
     - 3.78
     -
     -
     -
     - -8.18

At ff_hot_high no width brings the two levels within 1 dB of each other. At 1.78 um they read -9.35 and -10.70 dBm
(1.35 dB apart, read from the bench's raw files), and at 1.70 um -8.81 and -10.05 dBm. The same gap already
appears at the pad (1.05 dB) in a copy of the two-tone deck that also writes the inner nodes (not kept), so it
starts in the inverter, whose swing at y is largest with the high resistors.
Rf1 shortened from 31 to 30 or 29 um closed the gap only to 1.31 and 1.27 dB and raised NF at ss_hot by 0.02 and
0.05 dB, so Rf1 stays at 31 um. The refusal at ff_hot_high remains open.

The kept width moves the schematic's figures as below (before / after, ``signoff sim signoff/abaxo.toml
BENCH --corner C --schematic``). The spread is the range of ``gain_dev_db`` over 20 samples.

.. list-table:: Schematic before and after attempt 7 (before / after)
   :header-rows: 1

   * - Figure (bench)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Highest NF, dB (noise)
     - 2.84 / 2.83
     - 2.55 / 2.49
     - 3.75 / 3.74
     - 2.18 / 2.17
   * - Lowest gain, dB (ac)
     - 22.30 / 22.40
     - 22.10 / 22.17
     - 21.78 / 21.81
     - 22.09 / 22.19
   * - Highest S11, dB (ac)
     - -13.26 / -13.35
     - -13.58 / -13.68
     - -12.07 / -12.16
     - -12.24 / -12.25
   * - Lowest mu (stab)
     -
     -
     - 1.78 / 1.77
     - 2.15 / 2.14
   * - IIP3, dBm (iip3)
     - -4.38 / -4.38
     - -4.98 / -5.22
     - -8.39 / -8.05
     - -1.05 / -1.05
   * - Supply current, mA (tone)
     - 10.86 / 10.87
     -
     -
     -
   * - Gain spread, dB (spread)
     -
     -
     -
     - -0.67 to -0.45 / -0.68 to -0.29
   * - Avc (op)
     - 5.68 / 6.63
     - 4.70 / 5.35
     - 6.13 / 7.15
     - 4.95 / 5.61

.. list-table:: Crossings before and after attempt 7 (before / after)
   :header-rows: 1

   * - Corner
     - IIP3, dBm (iip3)
     - Gain spread, dB (spread)
     - Avc (op)
     - M2c's margin, mV (op)
   * - ff_hot_lv
     - -10.10 / -8.95
     - -1.27 to -0.94 / -1.31 to -0.89
     - 6.10 / 6.76
     - 134 / 158
   * - ff_hot_high
     - refused (-10.34 and -11.67) / refused (-9.35 and -10.70)
     -
     - 5.70 / 6.47
     - 138 / 160

Headroom holds at every locked corner and crossing (``op``). s sits 18 to 28 mV higher, which gives M2c that
margin, and M2 keeps 114 mV above saturation at ss_cold and 107 mV at ss_cold_low. M4 carries more current and
keeps 702 mV above saturation at ss_cold and 397 mV at ss_hot_low, its least. ib_m3's feed keeps 98 mV at ss_hot
and 36 mV at ss_hot_low, as before. The smaller I3 widens the gain spread, because the mismatch of I2 and I4 lands
on it, and the widest sample at ff_hot_lv now sits 0.19 dB inside the row. The table of the crossings in
"Crossings" still holds the cells before attempt 7.

Compact drawing of the core
---------------------------

``layout/core.py`` draws the core as a block of 212 by 175 um (37,072 um2, signoff's ``abaxo_core.area_um2``) in
place of the first drawing's strip of 675 by 165 um (111,454 um2). The inverter sits at the lower left with Mp's
coupling above its in bus, Rf1 and rb3 beside it, and Rf2 over cb3. M3 and M4 lie along the bottom under the
stacked array of M2 and M2c (``layout/stack.py``), whose top g2 strap carries cb2's bottom plate, so the tap strap
runs from the heads of Rf1 and Rf2 into cb2's first unit over about 15 um. cf4, cbb, the buffer and cfs fill the
right side, and the gate levels of M3 and M2c with cvc sit above Mp's coupling. Each group routes its drops in m3
to m4 buses of its own, vss and vdd run along the bottom edge in m4 and up both sides in m5, and no track spans
the block. The drawing primitives moved to ``layout/devices.py`` unchanged where they were DRC-proven.

The failures met while drawing it:

- MIM plates next to other m3. The kit's deck (capm.2b_a) wants 1.2 um from a bottom plate to m3 that does not
  touch it, and Magic 1.34 um from the capacitor (capm.11). Mn's gate lines ended 0.4 um under cbp's plate, rb2's
  ib_m2 line ran 1.1 um from cb2's, and Rf2's in head 0.7 um from cb3's. The plates were moved clear, and the
  script now fails before writing the GDS when any m3 of another net comes within 1.2 um of a plate.
- A notch in a part-filled MIM grid. cbp's three units on a two-by-two grid, with the plate drawn unit by unit,
  left a notch that the deck's capm.2b reads as two plates 0.8 um apart. A grid with an empty place keeps one
  whole plate, which adds about 11 fF of gp to the substrate.
- Overlapping via3. Lines of one net that land side by side on one bus (vbs from the follower's replica and from
  the sink's reference), and patches over buses that lines had already cut, merged their cuts into longer ones
  (via3.1_b, via3.2). A via2, via3 or via4 cut is now left out where another lies within the spacing.
- Short lines and wide metal. A drop inside its own bus left a line of 0.4 by 0.47 um (m3.6), so every line is at
  least 0.7 um long. The g3 patch at cb3 came 0.35 um from cb3's top plate, which is wider than 3 um and needs
  0.4 um (m4.5ab).
- Deep n-well spacing. Pockets side by side need 6.3 um between deep n-wells and 4.5 um to another n-well, so
  pocket rings are placed 4.5 um apart and 3 um from an n-well group's ring.
- Bus pieces that did not meet. Where two routing calls drew one net's bus (vbs under the sink's reference and over
  the replica, ib_inv at rbp, ib_pu at rf4), the pieces spanned their own lines only and left gaps, and LVS
  reported the resistors' ends and msr's drain apart. Each call now extends its bus to the other's end.
- Mn's vss row tied through the substrate alone. The row above Mn reached vss only through Mn's tap ring and the
  substrate, which LVS and Magic's extraction take as one node, so neither reported it. The row now runs to the m5
  riser on the left edge.
- Supply and input resistance. The first ``make rc`` of the compact drawing gave NF 4.42 dB at tt. With the
  resistors of one net set to 1 mohm at a time in copies of that run's netlist, vss gave 4.03 dB, in 4.29 dB and
  g2 4.38 dB. M2's vss strap in the array is now doubled in m3, m4 and m5 over its length, M2c's s strap in m3,
  the in bus in m5, the vss edge along the bottom is 4 um of m4 under 2.8 um of m5, and the vss port sits at M2's
  drop. NF with resistance at tt fell to 4.16 dB, and NF with capacitance only at ss_hot rose from 4.684 to 4.696
  dB, mostly from the m5 over the in bus.
- Contacts of the feedback resistors. With every cut from the body to the strap counted (licon, mcon, via1, via2
  and via3 at the per-cut values of the layout notes), Rf2's four rows of contacts came to 10.6 % of its body.
  Twelve rows give 0.17 ohm an end, 3.5 % in all, and Rf1's four rows 8.90 ohm an end, 3.0 % (``make gds``).
- Gate lines across the drain band. Mn's gate drops on its lower rail ran up across its drain band to the in bus,
  and Mp's upper drops down across its drains to gp. Mn is drawn upside down, so that its drains face the y bus and
  all its gate drops leave on the in side, and Mp's gate drops are all on its lower rail. The in to y capacitance
  fell from 8.1 to 7.0 fF and NF at ss_hot from 4.690 to 4.684 dB.

The figures of this note are of the drawing with the cells before they were resized for NF at ss_hot (M2 and M2c
at 550 um), which is how the floorplan was first drawn and measured. The next two notes draw it at the resized
cells. With the earlier cells, on the merged netlist (``signoff sim signoff/abaxo.toml BENCH --corner C``) and on
Magic's netlist extracted with resistance (``make rc``):

.. list-table:: Compact drawing with capacitance only and with resistance
   :header-rows: 1

   * - Figure (bench)
     - tt
     - ss_hot
     - tt, ``make rc``
     - ss_hot, ``make rc``
   * - Lowest gain, ``gain_min_db`` (ac), dB
     - 19.49
     - 18.30
     - 18.22
     - 17.04
   * - Highest S11, ``s11_max_db`` (ac), dB
     - -10.75
     - -9.54
     - -10.88
     - -8.90
   * - Highest NF, ``nf_max_db`` (noise), dB
     - 3.59
     - 4.70
     - 4.16
     - 5.31
   * - Supply current, ``idd_ma`` (tone), mA
     - 10.73
     - 9.95
     - 10.34
     - 9.64

``signoff run signoff/abaxo_core.toml`` gave SIGNOFF PASS: DRC clean, LVS matched, 2,732 fF of wiring
(``abaxo_core.wiring_fF``, 3,577 fF on the first drawing), a lowest gain of 18.30 dB at ss_hot and the planted
layout fault caught by LVS. ``make gds`` puts M2's gate at 1.17 ohm against its 1.20 ohm limit, Mn's at 1.92 ohm
(4.00) and Mp's at 1.68 ohm (8.62).

The schematic gives NF 4.12 dB at ss_hot (``signoff sim signoff/abaxo.toml noise --corner ss_hot --schematic``), so
the drawing costs 0.57 dB there with capacitance against a budget of 0.35 dB, and 1.19 dB with resistance against
0.75 dB. Both miss. NF with resistance at tt, 4.16 dB, meets its 4.5 dB. The supply current falls with resistance
by 3.6 % at tt and 3.1 % at ss_hot, outside the 1 % of review finding 35. ``make rc`` exits with an error,
because its noise run at ss_hot misses the NF row.

An op run at tt on ``make rc``'s netlist (ngspice on the noise bench's deck, not kept) gives 10.34 mA, 10.64 mA
with vss's resistors shorted and 10.43 mA with vdd's, against 10.73 mA on the merged netlist, so most of the shift
is on vss. M2's sources return along m2 bands in each row of the stacked array to its vss strap, where m2r's
source is tied, so M2's fingers sit above their reference's source, and at M2's 83 mS the 0.3 mA takes about
4 mV. The drawing's own vss, from the strap down to the port, is doubled up to m5.

With capacitance only, copies of the merged netlist with one net's capacitors removed (all but those in parallel
with the net's own coupling MIM), run as ``signoff sim signoff/abaxo.toml noise --corner ss_hot -D
extracted=COPY``, give:

.. list-table:: NF at ss_hot with one net's capacitance removed
   :header-rows: 1

   * - Removed
     - fF
     - NF, dB
     - Change, dB
   * - nothing
     -
     - 4.696
     -
   * - g2, all but to tap
     - 287
     - 4.374
     - -0.32
   * - g2 to vss alone
     - 219
     - 4.467
     - -0.23
   * - g2 to vc alone
     - 48
     - 4.642
     - -0.05
   * - in, all but to gp
     - 95
     - 4.588
     - -0.11
   * - gp, all but to in
     - 92
     - 4.594
     - -0.10
   * - s, all but to gb
     - 207
     - 4.603
     - -0.09
   * - tap, all but to g2
     - 45
     - 4.648
     - -0.05
   * - gb, all but to s
     - 55
     - 4.668
     - -0.03
   * - y, all but to g3
     - 63
     - 4.682
     - -0.01
   * - out
     - 128
     - 4.687
     - -0.01

g2 costs most. About 120 fF of its 219 fF to vss is cb2's plate over bare substrate (7,493 um2 at the layout
notes' 0.016 fF/um2), which any drawing of the 14.5 pF coupling carries, and the rest lies in the stacked array's
gate network, the plate's tab onto the array's strap and rb2's lines. The 48 fF to vc sits inside the array, where
the gates of M2 and M2c run side by side. in and gp are the inverter's own rails and bands for the most part,
with the in bus and the gp line beside Mp's coupling, and s holds the drains of M2c, M3 and M4.

With resistance, copies of ``make rc``'s netlist at ss_hot with one net's resistors set to 1 mohm (ngspice on
that run's deck, not kept) give:

.. list-table:: NF at ss_hot with one net's resistance shorted
   :header-rows: 1

   * - Shorted
     - NF, dB
     - Change, dB
   * - nothing
     - 5.310
     - 
   * - vss
     - 5.109
     - -0.20
   * - in
     - 5.171
     - -0.14
   * - tap
     - 5.239
     - -0.07
   * - g2
     - 5.266
     - -0.04
   * - s
     - 5.281
     - -0.03
   * - gb
     - 5.282
     - -0.03
   * - out
     - 5.284
     - -0.03
   * - gp
     - 5.297
     - -0.01
   * - vc
     - 5.301
     - -0.01
   * - d2
     - 5.308
     - 0.00
   * - y
     - 5.343
     - +0.03
   * - vdd
     - 5.383
     - +0.07

vss and in cost most. in holds Mn's gate poly, which the kit's models leave out and which adds about Rg/Rs of
noise factor (1.9 ohm against 50 ohm), and vss holds the bands, cuts and rows from Mn's and the sink's sources to
the port at M2's drop. vdd's resistance lowers NF, because it degenerates M4, whose reference is tied on M4's own
row, so M4's current holds. tap's resistance runs from the strap into cb2's first unit and on through the units'
m4 bridges to the far ones. Neither budget closes with the drawing alone. The largest steps left are g2's
capacitance, bound by the plate and the array, the vss bands inside the array, Mn's source drops, which carry one
via2 each, and the tap's way into cb2.


Compact drawing at the resized cells
------------------------------------

The floorplan was then drawn at the cells resized for NF at ss_hot and with the references in their devices'
bins (M2 and M2c at 400 um in 160 fingers, M2's references as three 2.2 um fingers, Mp's and the sink's as one
finger each, M3 at 50 um, the sink at 30 fingers of 4 um, Rf1 at 31 um, Rf2 36 by 6 um, rcm at 26 um). The
failures met:

- References of an odd finger count. LVS found an extra pfet on ib_inv and an extra lvt nfet on vbs. The dummy
  beside a one-finger reference sat between its drain and an outer strip on the source, so it was a device of its
  own, and msr's drain strip, at the end of its gate bar, missed the bar's li, so the diode's drain floated. Each
  dummy's outer strip now takes its inner neighbour's net, an m1 bridge joins a drain-side outer strip to the
  drain, and a diode's drain strip reaches the bar's li sideways. The stacked array's rows accept half units, so
  that M2's three-finger reference ends on m2rc's drain strip, with no dummy on that side.
- rpm spacing. rcm, 3 um longer, brought its implant 0.55 um from rvc's, under the 0.84 um of rpm.2. M2c's gate
  level moved 0.4 um left and the vss line beside cvc 0.3 um right.
- M2's gate resistance over its budget. With 160 fingers the gate came to 1.47 ohm against a tenth of 1/gm
  (1.39 ohm at 72 mS). The rails are now fed from the m3 strips at every unit, the strips are 1.3 um wide and the
  right strap 2.1 um, which gives 1.37 ohm (``make gds``). A right strap of 2.8 um reached the via stack of M2's
  vss strap and shorted g2 to vss in LVS.

``signoff run signoff/abaxo_core.toml`` gave SIGNOFF PASS on this drawing, with an area of 36,988 um2. NF at ss_hot
with capacitance only is 4.34 dB (``signoff sim signoff/abaxo.toml noise --corner ss_hot``) against 3.74 dB on the
schematic. The drawing costs 0.60 dB there, against the architecture's 0.35 dB, and the row is met with 0.16 dB
to spare. On the first drawing the cells of attempt 6 gave 4.35 dB, so the compact floorplan gains little with
capacitance alone. The noise that it saves in routing is given back at g2, whose capacitance to vss (cb2's plate over bare
substrate and the array's g2 strips over M2's vss bands) and to vc (M2's and M2c's gates side by side) costs
0.26 dB. The wires' resistance is where the floorplan gains (next note).

Mirror references on the compact drawing
----------------------------------------

Each mirror's reference is tied where its device's sources sit. mpr, m4r and msr have no source drop of their own.
Their m2 source band runs across the gap onto the source band of Mp, M4 or the sink, so that the bus, the drops and
the m3 lines, which carry the device's current, are common to both. Inside every source strip the kit's diffusion
contacts (185 ohm a cut on n+, 585 ohm on p+ in Magic's tech file) still drop a few mV, which the reference sees
only if it carries the device's current per contact. ``SOURCE_LICONS`` in ``layout/core.py`` sets the contacts on
each reference's source strips, and m2r in the stacked array carries one contact in each half of its source
strips, which also covers the drop along M2's vss bands. M4's source band is 2 um high, because its strips fall
between one and two contacts of m4r. The area stays at 36,988 um2, and the wiring capacitance
(``abaxo_core.wiring_fF``) goes from 2,662 to 2,663 fF.

The supply current and the branch currents come from ngspice ``op`` runs on copies of the decks of the noise
runs below (not kept), the whole LNA with ``lna_bias`` as its schematic. The capacitance-only columns are the
same before and after, because the merged netlist holds no resistance.

.. list-table:: Branch currents with capacitance only and with resistance, mA
   :header-rows: 1

   * - Branch
     - tt, C
     - tt, RC before
     - tt, RC after
     - ss_hot, C
     - ss_hot, RC before
     - ss_hot, RC after
   * - M2
     - 6.125
     - 5.951 (-2.8 %)
     - 6.160 (+0.6 %)
     - 5.662
     - 5.525 (-2.4 %)
     - 5.688 (+0.5 %)
   * - Inverter (Mp, Mn)
     - 2.440
     - 2.354 (-3.5 %)
     - 2.427 (-0.5 %)
     - 2.213
     - 2.147 (-3.0 %)
     - 2.204 (-0.4 %)
   * - Buffer sink
     - 1.965
     - 1.899 (-3.4 %)
     - 1.965 (0.0 %)
     - 1.796
     - 1.746 (-2.8 %)
     - 1.795 (-0.1 %)
   * - M4
     - 5.202
     - 4.889 (-6.0 %)
     - 5.170 (-0.6 %)
     - 4.962
     - 4.678 (-5.7 %)
     - 4.895 (-1.4 %)
   * - M3
     - 0.923
     - 1.062 (+15 %)
     - 0.990 (+7.3 %)
     - 0.700
     - 0.847 (+21 %)
     - 0.793 (+13 %)
   * - Supply
     - 10.869
     - 10.543 (-3.0 %)
     - 10.890 (+0.2 %)
     - 9.982
     - 9.730 (-2.5 %)
     - 9.998 (+0.2 %)

The tone bench, which review finding 35 reads, agrees. On the final drawing it gives 10.869 mA at tt and 9.982 mA
at ss_hot with capacitance only (``signoff sim signoff/abaxo.toml tone --corner C``), and 10.889 mA (+0.2 %) and
9.995 mA (+0.1 %) with resistance (the same with ``-D parasitics=rc -D extracted=``, the tone step of ``make rc``).
The supply current now holds within 1 % with resistance at both corners. M3 carries the difference of I2 and I4,
so a fraction of a percent in each of them is several percent in I3. At ss_hot M4's fingers reach the vgs of m4r
within 0.4 mV, and the 1.4 % left comes from ``lna_bias``'s ib_pu, 0.6 % lower with resistance, and from M4's
drain level.

NF with capacitance only (``signoff sim signoff/abaxo.toml noise --corner C``) and with resistance (the same bench
with ``-D parasitics=rc -D extracted=``, the noise step of ``make rc``), in dB:

.. list-table:: NF of the compact drawing before and after the Kelvin ties
   :header-rows: 1

   * - Netlist
     - tt before
     - tt after
     - ss_hot before
     - ss_hot after
   * - Capacitance only
     - 3.216
     - 3.217
     - 4.336
     - 4.336
   * - With resistance
     - 3.717
     - 3.686
     - 4.876
     - 4.850

On the final drawing, the benches of ``make rc`` (ac, noise and tone at tt and ss_hot with ``-D parasitics=rc -D
extracted=``, each run on its own) against the same benches with capacitance only in ``signoff run
signoff/abaxo.toml``:

.. list-table:: Final drawing with capacitance only and with resistance
   :header-rows: 1

   * - Figure (bench)
     - tt
     - tt, ``make rc``
     - ss_hot
     - ss_hot, ``make rc``
   * - Lowest gain, ``gain_min_db`` (ac), dB
     - 20.48
     - 19.36
     - 19.20
     - 18.11
   * - Highest S11, ``s11_max_db`` (ac), dB
     - -10.69
     - -10.38
     - -8.98
     - -8.28
   * - Highest NF, ``nf_max_db`` (noise), dB
     - 3.22
     - 3.69
     - 4.34
     - 4.85
   * - Supply current, ``idd_ma`` (tone), mA
     - 10.87
     - 10.89
     - 9.98
     - 9.99

NF with resistance meets the row at tt and misses it at ss_hot by 0.35 dB, which stays in ``signoff/pending``.
S11 with resistance at ss_hot keeps 0.28 dB inside its row.

The failures met:

- Bridges alone. With the three references on their devices' bands and every contact as before, the supply
  current with resistance at ss_hot only rose from 9.730 to 9.775 mA (-2.1 %), with M4 at -3.9 %, the inverter at
  -2.3 % and M2 at -2.4 %. The references carried a half to three quarters of their devices' current per contact. Their
  source contacts were then cut to the counts of ``SOURCE_LICONS``.
- Two rows of poly contacts on Mn's gate bars. The gate budget's contact term fell from 0.89 to 0.45 ohm, but NF
  with resistance rose to 5.47 dB at ss_hot and 4.31 dB at tt. With in's resistors shorted the same netlist gave
  4.74 dB, and Magic's network of in held 360 resistors in place of 1,336, so the extraction of the wider bars
  went wrong. The cause was not found, and the bars keep one row.
- Lines of one net on a shared bus. With Mn's drops at every other gate, one of its drain lines landed 75 nm from
  one of Mp's on the y bus (m3.2), which ``Drawing.check`` passes because both are y. A fill over the bus cleared
  it, and both went out with the step, which gained too little.

Three changes were drawn, checked clean and left out for too little gain, each against 4.850 dB with resistance
at ss_hot: Mn's drops at every other gate (4.847 dB), MIM top-plate bridges as wide as the plates on top of that
(4.846 dB), and M2's vss bands run across the middle strips to 200 nm from the s band (4.841 dB, with M2's
current at +1.0 % of its capacitance-only value at tt and NF with capacitance at ss_hot 0.002 dB higher).

With resistance at ss_hot, copies of the final noise run's netlist with one net's resistors set to 1 mohm (ngspice
on that run's deck, not kept) give:

.. list-table:: NF at ss_hot with one net's resistance shorted, final drawing
   :header-rows: 1

   * - Shorted
     - NF, dB
     - Change, dB
   * - nothing
     - 4.850
     -
   * - vss
     - 4.691
     - -0.16
   * - in
     - 4.733
     - -0.12
   * - tap
     - 4.804
     - -0.05
   * - g2
     - 4.809
     - -0.04
   * - gb
     - 4.826
     - -0.02
   * - out
     - 4.830
     - -0.02
   * - gp
     - 4.830
     - -0.02
   * - s
     - 4.839
     - -0.01
   * - vdd
     - 4.840
     - -0.01
   * - vc
     - 4.844
     - -0.01
   * - d2
     - 4.848
     - 0.00
   * - y
     - 4.859
     - +0.01

vss was split by the device whose sources each node lies nearest to (in resistor hops): M2's part alone gives
4.755 dB (-0.09), Mn's 4.796 dB (-0.05) and the sink's 4.859 dB (+0.01). M2's part holds its bands, contacts and
strips in the stacked array, and widening the bands by 40 % gave only the 0.009 dB above. vdd's resistance no
longer lowers NF, since M4's current no longer follows the drop on vdd.

With capacitance only, copies of the final merged netlist with one net's capacitors removed (all but those in
parallel with the net's own coupling MIM or, for y, M3's coupling), run as ``signoff sim signoff/abaxo.toml noise
--corner ss_hot -D extracted=COPY``, give:

.. list-table:: NF at ss_hot with one net's capacitance removed, final drawing
   :header-rows: 1

   * - Removed
     - fF
     - NF, dB
     - Change, dB
   * - nothing
     -
     - 4.336
     -
   * - g2, all but to tap
     - 250
     - 4.080
     - -0.26
   * - g2 to vss alone
     - 197
     - 4.144
     - -0.19
   * - g2 to vc alone
     - 37
     - 4.298
     - -0.04
   * - in, all but to gp
     - 100
     - 4.208
     - -0.13
   * - gp, all but to in
     - 92
     - 4.220
     - -0.12
   * - y, all but to g3
     - 63
     - 4.240
     - -0.10
   * - s, all but to gb
     - 181
     - 4.264
     - -0.07
   * - tap, all but to g2
     - 53
     - 4.286
     - -0.05
   * - gb, all but to s
     - 55
     - 4.312
     - -0.02
   * - out
     - 120
     - 4.328
     - -0.01

g2 to vss still costs most, and cb2's plate over bare substrate holds about 120 fF of it. The drawing does not yet
lower g2's capacitance.

Gain spread in the mismatch tail
--------------------------------

The locked spread row draws 20 mismatch samples a corner, and every run of it passed. With 60 samples at the slow
corners (row ``gain_spread_tail`` of ``signoff/abaxo.toml``, ``signoff run signoff/abaxo.toml``) the gain at 1 GHz
less typical reached -1.77 dB at ss_hot (sample 44), against -1.5 dB, while ss_cold read -0.73 to 0.30 dB. The
same bench on Magic's netlist of the core (``signoff sim signoff/abaxo.toml spread --corner ss_hot --samples 60
-D extracted=``) gave -2.25 to -0.30 dB at ss_hot, three samples below -1.5 dB, with a standard deviation of
0.34 dB.

M3's current was the difference of M2's current (6.1 mA, copied about 60 times from three 2.2 um fingers) and
M4's (5.2 mA, copied about 104 times from two 0.89 um fingers), 0.93 mA at tt. The references' threshold
mismatch moves each copy by a few percent. Over 60 samples at tt on the schematic (``op --samples 60
--schematic``) I2 had a standard deviation of 0.36 mA, I4 of 0.16 mA and I3 of 0.29 mA, and I3 ranged from 0.28 to
1.61 mA. The extracted netlists' finger-by-finger mismatch widens this further, and where I3 nears zero s loses the
follower's low impedance. References of the area that would bring I3's spread down by three would need about ten
times their current, which the 11 mA row does not leave.

M4's gate is now set by a servo in ``lna_cancel`` instead of a mirror. A pfet pair compares s, through a
31 kohm sense resistor, with vr3, the source of M3's gate-level replica, and drives M4's gate through the
existing filter. With s held at vr3, M3 runs at its replica's gate-source voltage, so I3 is copied from the
replica's feed (ib_m3) by one pair of matched lvt devices, and M2's mirror error is taken up by M4, where it only
moves M4's gate. The servo's tail reference takes ib_pu, now 12.5 uA instead of 50 uA.

Three steps set the sizes, each judged by ``op``, ``iip3 --corner tt`` and ``noise --corner ss_hot`` on the
schematic:

1. The servo with M3 and its one-finger replica as they were (ratio 20 at 50 uA) ran M3 at 1.19 mA at tt,
   because M3's drain sits 0.4 V higher than the replica's, and Avc fell to 5.81.
2. M3 narrowed to 40 um brought I3 to 0.96 mA, but s then sat at 0.639 V against 0.662 V before, and IIP3 at tt
   fell from -4.38 to -4.95 dBm, which leaves nothing for the drawing against the -5 dBm stretch row. A lower
   ib_m3 (39 uA) with a longer rs gave the same -4.97 dBm at s = 0.629 V. With the servo's output replaced by a
   fixed source at its operating point IIP3 read -4.98 dBm, so the level of s sets it and not the servo's
   response to the tones.
3. M3 stays at 50 um and its replica doubles to two 2.5 um fingers, fed 78 uA (``xom3`` at 12.5 units), with rs
   shortened from 34 to 22 um. s sits at 0.661 V and I3 at 0.94 mA at tt, as before the change, and IIP3 at tt
   reads -4.25 dBm on the schematic.

The pair (pfet_01v8_lvt, 20 by 1 um) keeps the tail at 1.38 V at ss_cold, and the tail mirror (40 by 1 um) runs
at low density, so the tail keeps 164 mV above saturation there. The load (nfet_01v8, 20 by 2 um) runs in weak
inversion, because M4 needs its gate at 0.19 V at ss_cold, and keeps 134 mV above saturation there. Doubling
the servo's devices from their first sizes raised the tail's margin at ss_cold from 106 to 164 mV and the
load's from 120 to 134 mV. The drawn servo sits above M3's gate level, where vr3 lies, and its sense and output
lines run 0.3 um wide under the vss edge with a vss line between them, because their coupling would close a
positive loop round the servo. Three faults of the first drawing of the servo were met and mended. With sn and vb4 side by side
for about 230 um, 25 fF coupled the servo's output onto its input, and sign-off still passed; the vss line now
runs between them. netgen found vr3 split, because the servo's vr3 bus stopped short of the riser from M3's
level; the bus now reaches it. rsn's s contact lies inside the s bus, where a routed line left some via3 of the
bus without m3 under them; a patch over the bus's whole height carries them.

Extracted figures below are from ``signoff run signoff/abaxo.toml`` on each design, the merged netlist's spread
from its row ``gain_spread_tail``, Magic's from ``signoff sim signoff/abaxo.toml spread --corner C --samples 60
-D extracted=``, and currents and Avc from the op bench on the schematic (``--samples 60`` for the ranges).

.. list-table:: Before and after the servo
   :header-rows: 1

   * - Figure
     - Mirrored M4
     - Servo
   * - Gain spread at ss_hot, 60 samples, merged netlist (dB)
     - -1.77 to -0.16 (sigma 0.20)
     - -0.61 to -0.24 (sigma 0.086)
   * - Gain spread at ss_hot, 60 samples, Magic's netlist (dB)
     - -2.25 to -0.30 (sigma 0.34)
     - -0.59 to -0.27 (sigma 0.079)
   * - Gain spread at ss_cold, 60 samples, Magic's netlist (dB)
     -
     - -0.42 to 0.21 (sigma 0.149)
   * - I3 at tt, 60 samples, schematic (mA)
     - 0.28 to 1.61 (sigma 0.29)
     - 0.76 to 1.17 (sigma 0.088)
   * - I3 at ss_hot, 60 samples, schematic (mA)
     -
     - 0.68 to 0.99 (sigma 0.067)
   * - I3 at tt, ss_cold, ss_hot, ff_cold, schematic (mA)
     - 0.93, 0.91, 0.80, 1.18
     - 0.94, 0.72, 0.82, 1.04
   * - Avc at tt, schematic
     - 6.63
     - 6.57
   * - NF at ss_hot, extracted (dB)
     - 4.34
     - 4.32
   * - IIP3 at tt, ss_cold, ss_hot, ff_cold, extracted (dBm)
     - -4.86, -6.52, -7.69, -1.69
     - -4.73, -6.97, -7.48, -2.43
   * - Supply current at tt, extracted (mA)
     - 10.87
     - 10.87

I3 now follows ib_m3, and so the beta multiplier, over the corners. It falls to 0.72 mA at ss_cold, where the
difference of the two copies had stayed at 0.91 mA, and IIP3 at ss_cold drops by 0.84 dB on the schematic and
0.45 dB extracted, 3 dB inside its row. IIP3 at the crossing ff_hot_lv rises from -8.95 to -8.22 dBm on the
schematic (``signoff sim crossings/abaxo_crossings.toml iip3 --corner ff_hot_lv --schematic``), and the spread
there reads -1.18 to -0.96 dB over 20 samples, the offset of the hot fast crossing's gain from typical rather
than its spread. The supply current does not depend on I3, since M2 sets I3 + I4. ``make crossings`` on the servo design met the
gain, S11 and start-up rows at all six crossings (lowest gain 19.56 dB at ss_hot_low, highest S11 -8.91 dB at
ff_hot_high, settled current 7.76 to 14.30 mA), with s within 15 mV of vr3 and I3 between 0.72 and 1.20 mA
(op). ``make drive`` gives an input 1 dB compression point of -17.20 dBm at tt and -19.09 dBm at ss_hot, against
-16.71 and -19.18 dBm before.

The servo is a feedback amplifier of its own, so the ``servo`` bench (``python3 -m abaxo.servo``) puts a 1 V AC
source in series with the sense resistor at its end on s, where the source sees a low impedance on one side and
the pair's gate on the other, and reads the loop gain as -v(s)/v(drive). Its rows hold the loop gain at 1 kHz to
20 dB or more, the phase margin to 45 degrees or more and s within 30 mV of vr3 at every corner. On the extracted
core the loop gain is 34.5 to 36.1 dB, with unity gain at 5.3 to 8.3 MHz and a phase margin of 67.5 to 69.9
degrees (``signoff run signoff/abaxo.toml``). The schematic gives 79.8 degrees at tt, so the drawn lines'
capacitance at the sense and output nodes takes about 12 degrees. In the review, a servo stuck with its load's
output device removed left s 0.3 V low while gain, NF and the supply current stayed inside their rows at tt, and
only the iip3 bench refused its record, so the error row is the one that names the fault.

The change was reviewed from the specification and the changed plan. Besides the missing loop rows above, the
review found the following. The first and third were run again here on the schematic.

- Over 60 samples at ss_cold (``op --samples 60 --schematic``) the servo load keeps 87 to 172 mV above
  saturation, and the tail 123 to 204 mV, so the load's lowest sample sits under the 100 mV rule. The loop still
  holds s within 21 mV of vr3 there. A load with a lower saturation voltage gained only 10 to 14 mV, so the sizes
  stay, and the load's margin is recorded here. At the crossing ss_cold_low M4 needs its gate at 0.12 V and the
  load keeps 60 mV nominally.
- The review put M3's signal current at -30 dBm a tone, from ``.ac`` at 850 MHz, at about 0.4 of I3 at ss_cold
  against the plan's quarter, which the mirrored design already missed (0.33). That figure was not run again
  here. IIP3 at ss_cold is the figure in the table above.
- ib_pu now sits at a pfet diode's level, 0.44 V at ss_cold and 0.72 V at tt (op bench), so the ``bias`` bench
  loads ib_pu from vdd - 1.25 to vdd - 1.0 V, and its current moves 0.46 % over that range at ss_hot.
  ``xopuc``, the cascode of that sink, now keeps 140 mV above saturation at ss_cold and 161 mV at ss_hot.
