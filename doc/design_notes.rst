Design notes
============

Each note records a failure met while designing Abaxo, its cause and the fix. Figures are from ngspice at the
typical corner unless a corner is named. Figures of the present cells come from ``signoff run signoff/abaxo.toml``
and ``make sizing``. Figures of earlier states come from ``signoff sim`` runs of the same benches on the cells of
that time, or from sweeps in design decks built on the ac and noise benches' fixture, which are not kept in the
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
(1 + go Rf) / (gmi + go) there. The cost is that Avc = gM2/Gs of about 6 now sits below the noise-cancel
gain of this circuit, so the inverter's noise and distortion are only partly canceled.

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
the better IIP3 at every corner, and the mismatch runs show that the difference of two mirrored currents still
keeps the gain spread inside the row.

Avc lies below the noise-cancel gain
------------------------------------

With Rf1 = 744 ohm and Rf2 = 9.7 ohm, the noise-cancel gain of this circuit is 8.6 and the distortion-cancel
gain 13.5 at the typical corner (``make sizing``). Avc = gM2/Gs is 5.7, below both. Raising Avc by M3's width or
current alone moved noise from Mn into M2 and left NF flat, because M2's share of F - 1 grows as Avc^2/gM2.
Reaching the window needs more gM2, which means more current than the 0.9 mA left under the supply-current row,
or a smaller Rf1 with the gain and NF that it costs (Rf1 = 372 ohm gave 5.4 dB NF at ss_hot). The inverter's
noise is therefore partly canceled, Mn and Mp keep 0.26 of F - 1 at 1 GHz, and the placement is listed as open
in ``signoff/pending``.

Feedback resistor contacts outweighed Rf2
-----------------------------------------

At 8 um by 1.6 um, Rf2 fits about 22 poly contacts a row, and at 152 ohm each its contacts would add about
7 ohm at each end to a 9.7 ohm body. Rf2 is now 30 um by 6 um, the same 0.2 squares, with four rows of contacts
across each head. ``make gds`` prints 352 contacts an end, 0.43 ohm an end, 9.0 % of the body in all. Rf1 (2 um
by 30 um) has two rows of five, 15.2 ohm an end, 4.2 % of its 723 ohm body.

Gate resistance of the wide fingers
-----------------------------------

With 5 um fingers at L = 0.15 um, M2's poly alone came to 1.22 ohm with both ends contacted, above the budget
of a tenth of 1/gm (1.2 ohm at 83 mS) before any contact resistance. Mn, Mp, M2 and M2c now have
2.5 um fingers (60, 60, 220 and 220 of them, total widths unchanged), contacted on poly bars at both ends and
strapped in met2. ``make gds`` gives 0.58 ohm for M2 and M2c, 1.74 ohm for Mn (limit 4.0) and 1.49 ohm for Mp
(limit 8.6), counting the fingers, the poly contacts and the straps. These figures are computed from the drawn
geometry and the kit's sheet values, since sign-off extracts capacitance only.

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

Layout: via enclosure on the narrow reference fingers
-----------------------------------------------------

The first core drawing failed the kit's m2.5 and Magic's met2.5 on M4's reference, whose 1 um fingers left the
first via1 55 nm from the end of its met2 band and 75 nm from the band's lower edge, so two adjacent edges had
less than 0.085 um. The met2 bands now run 0.1 um past the ends of every array.

Layout: a MIM's bottom plate shorted to its top plate
-----------------------------------------------------

In the single-device trial, the MIM's top-plate line ran down in met3 across the bottom plate, which shorted the
two plates (LVS: "the ports ca and cb are shorted"). Every line of the MIM row now leaves a unit's upper edge,
and the top plate reaches met3 through an island 2 um clear of the capacitor.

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

Where the reference's formulas differ from this circuit
-------------------------------------------------------

The sizing script (``abaxo.sizing``) uses terms derived for Abaxo rather than those of "A Power-Efficient Noise
Canceling Technique Using Signal-Suppression Feed-forward for Wideband LNAs". Four differences matter.

- Section 3 (i) divides every noise-factor term by the main amplifier's gain alone. Abaxo's gain to s includes
  the canceling path, 1 - gmi (Rf1 + Rf2) - Avc (1 - gmi Rf2), so each term is referred through the whole gain.
- The output-noise sum of section 3 (i) leaves the factor (1 + gmi Rs)^2 off Rf2's noise. With that factor the
  noise-cancel gain falls to about 3.2, where the paper gives 4.83 for 350 and 20 ohm.
- The canceling weight is Avc = gM2 / Gs, where Gs counts gM3 and every conductance at s. Distortion cancels
  where gM2 / gM3, not gM2 / Gs, equals 1 + Rf1 / (Rs + Rf2).
- The inverter's output conductance go enters the input resistance (1 + go Rf) / (gmi + go), the main gain
  (1 - gmi Rf) / (1 + go Rf) and the tap gain. At L = 0.15 um go is near 3 mS, so the 22 to 25 mS of gmi that
  the plan assumed gives about 75 ohm, not 50 ohm.

The reference's Table 1 lists the noise-cancel and distortion-cancel gains the other way round from its text.
The values (NF lowest at 4.83, IIP3 best at 6.00) agree with the formulas above.

Simulator traps
---------------

``meas`` is refused after a ``.noise`` analysis, so noise figures are read from the written spectrum by the
``abaxo`` package. A deck parameter named ``ln`` clashes with ngspice's natural logarithm and stops the parse
with a formula error. spicelib's ``RawRead`` returns no plot at all for an empty or garbled file instead of
raising, so ``abaxo.raw`` checks the plot count and every vector's length.
