Design notes
============

Each note records a failure met while designing Abaxo, its cause and the fix. Figures are from ngspice at the
typical corner unless a corner is named. Figures of the present cells come from ``signoff run signoff/abaxo.toml``,
``make sizing`` and ``make crossings``. Figures of earlier states come from ``signoff sim`` runs of the same
benches on the cells of that time, or from sweeps in design decks built on the ac and noise benches' fixture, which
are not kept in the repository.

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
the better IIP3 at every corner, and the mismatch runs show that the difference of two mirrored currents still
keeps the gain spread inside the row.

Placing Avc between the cancel points
-------------------------------------

The canceling weight is placed by gM2/gM3, the ratio that the specification calls Avc, read from the devices'
operating points (``signoff sim signoff/abaxo.toml op --corner C --schematic`` prints ``gm2_gm3``). Its window
runs from the noise-cancel gain up to the distortion-cancel gain 1 + Rf1/(Rs + Rf2), taken with the resistors of
the corner. The noise-cancel gain is found on the transistor circuit. M3's width is swept in 2.5 um fingers with
every other size and every current held, ``op`` and ``noise`` are run at each width, and a parabola through the
points around the least NF at 1 GHz gives the gM2/gM3 of the optimum. The sweep decks are not kept. M2's width
can't serve as the swept size, because M2 is the copy of its mirror: a narrower M2 carries less current, which
comes out of M3 (at 300 um M3 was cut off). The sizing script's noise-cancel gain (8.6 for Rf1 = 744 ohm and 7.4
for the present cells, ``make sizing``) is the optimum of the output noise rather than of F, and lies above the
circuit's.

Measured this way, the design with Rf1 = 744 ohm sat at the low edge of its window at tt and ss_hot and below it
at ss_cold. The slow cold corner binds, because I3 is a larger share of I2 there (26 % against 20 % at tt), so
gM3 is high against gM2.

.. list-table::
   :header-rows: 1
   :widths: 30 12 14 14 16 14

   * - Design, corner
     - gM2/gM3
     - Noise-cancel gain
     - Distortion-cancel gain
     - NF at 1 GHz at the optimum (dB)
     - Placement
   * - Rf1 744 ohm, M3 45 um, tt
     - 7.09
     - 6.92
     - 13.5
     - 2.75
     - low edge
   * - Rf1 744 ohm, M3 45 um, ss_cold
     - 6.02
     - 7.49
     - 14.5
     - 2.34
     - below
   * - Rf1 744 ohm, M3 45 um, ss_hot
     - 7.78
     - 7.73
     - 16.0
     - 3.54
     - low edge
   * - Rf1 744 ohm, M3 45 um, ff_cold
     - 7.07
     - 5.58
     - 11.5
     - 2.25
     - inside
   * - present cells, tt
     - 7.60
     - 5.70
     - 11.4
     - 2.85
     - inside
   * - present cells, ss_cold
     - 6.44
     - 6.30
     - 12.3
     - 2.42
     - inside
   * - present cells, ss_hot
     - 8.31
     - 6.35
     - 13.5
     - 3.62
     - inside
   * - present cells, ff_cold
     - 7.52
     - below 4.8
     - 9.7
     - 2.37
     - inside

At ff_cold the least NF of the present cells lay at the widest M3 swept (110 um, gM2/gM3 = 4.80), so only a bound
is given. Three attempts were made to place the weight inside the window with every row met. The first is
recorded from an earlier state. The other two were run on the cells of each attempt.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 12 9 10 14 10

   * - #
     - Sizes changed
     - gM2/gM3 at tt
     - Window at tt
     - NF at ss_hot (dB)
     - IIP3 at ss_hot (dBm)
     - Gain spread at ff_cold (dB)
     - Supply current (mA)
   * -
     - none (Rf1 744 ohm, M3 45 um)
     - 7.09
     - 6.92 to 13.5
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
     - 6.92 to 13.5
     - 4.07
     - -9.34
     - -1.28 to -0.91
     - 10.32
   * - 3
     - Rf1 744 to 620 ohm (``xrf1`` l 30 to 25 um), Mp's reference 3.7 to 3.1 um, M3 45 to 40 um
       (18 to 16 fingers)
     - 7.60
     - 5.70 to 11.4
     - 4.15
     - -7.87
     - -1.27 to -0.92
     - 10.64

NF is the band's highest from ``signoff sim signoff/abaxo.toml noise --corner ss_hot``, IIP3 is from
``signoff sim signoff/abaxo.toml iip3 --corner ss_hot``, the spread is the range of 20 samples from
``signoff sim signoff/abaxo.toml spread --corner ff_cold --samples 20``, and the supply current is from
``signoff sim signoff/abaxo.toml tone --corner tt``, each on that attempt's cells. The present cells (attempt 3)
gave the same figures in ``signoff run signoff/abaxo.toml``. IIP3 comes from the iip3 bench as it stands (record
from 20 to 60 ns, tones at -40 and -30 dBm) and serves to compare the attempts.

Attempt 1 cost NF at ss_hot beyond the row, and its other figures were not recorded.

Attempt 2 narrowed M3, which raises gM2/gM3 at fixed currents and leaves the window where it is. At 35 um the
weight moved inside at tt and ss_hot but stayed below at ss_cold (6.97 against 7.49). IIP3 fell at every corner,
to -5.18 dBm at tt, under the stretch row, and to -9.34 dBm at ss_hot, because the larger weight raises the gain
to s, whose swing sets IIP3. At 30 um, where ss_cold would also be inside (7.67), IIP3 fell to -10.06 dBm at
ss_hot and -10.11 dBm at ss_cold, below the row (``signoff sim signoff/abaxo.toml iip3`` at each corner).

Attempt 3 moves the window instead. A smaller Rf1 lowers both cancel gains and leaves gM2/gM3 alone. Rf1 was
shortened to 620 ohm, and Mp's reference was narrowed to a ratio of 48, which raises the inverter current from
1.92 to 2.23 mA at tt and gmi from 36 to 39 mS. The higher gmi buys back 0.08 dB of the NF that the shorter Rf1
costs at ss_hot (4.21 dB without it), and S11 at ss_hot improved from -9.24 to -11.0 dB with both changes. With
M3 still at 45 um the weight sat just below its window at ss_cold (6.02 against 6.30), so M3 was narrowed to
40 um, which puts it inside at all four corners for 0.02 dB of NF and 0.3 dB of IIP3 at ss_hot.

Attempt 3 is kept. Against the 744 ohm design, NF at 1 GHz at tt rose from 2.75 to 2.93 dB (the stretch row is
still met) and IIP3 improved at every corner (-3.92 dBm at tt). The supply current rose by 0.31 mA, all of it in
the inverter. The gain at ff_cold sits about 1.1 dB under the typical nominal before any mismatch, so the worst
spread sample (-1.27 dB) leaves 0.23 dB of that row for the layout.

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

Figures are from one run of ``make crossings`` on the present cells (schematic with estimated wire loads). The
bias columns are from ``bias``: ib_inv at the mid-range load, the largest change of any output over its load
range, and the time to 90 % of ib_m3 after supply ramps of 10 us and 1 ms. The least margin is the smallest
drain-source voltage above saturation of the core's devices from ``op``, and "g3 under the rail" is the supply
less M3's gate level.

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
     - 21.04
     - -12.76
     - 7.65
     - 149 (M2)
     - 578
     - 6.79
   * - ff_hot_lv
     - 66.3
     - 2.3
     - 7.7, 733
     - 19.18
     - -12.11
     - 13.52
     - 224 (M2)
     - 112
     - 7.63
   * - ss_cold_low
     - 48.1
     - 1.7
     - 7.7, 825
     - 20.75
     - -13.62
     - 10.22
     - 143 (M2)
     - 170
     - 6.90
   * - ss_hot_low
     - 63.5
     - 2.3
     - 7.9, 743
     - 20.53
     - -12.77
     - 13.53
     - 194 (M2)
     - 84
     - 8.66
   * - ff_cold_high
     - 36.6
     - 0.8
     - 6.3, 653
     - 19.99
     - -12.53
     - 7.32
     - 197 (M2)
     - 686
     - 6.75
   * - ff_hot_high
     - 48.2
     - 2.1
     - 6.5, 703
     - 19.27
     - -11.28
     - 9.91
     - 233 (M2)
     - 140
     - 7.16

The bias block starts from both ramps at every crossing, settles within 0.01 % of its operating point, and its
start-up pull-up leaks 0.1 uA at most. The gain, S11 and start-up rows are met at every crossing. The supply
current reaches 13.5 mA at the hot corners with low resistors, because the beta multiplier's current rises as
its resistor falls. The supply-current row holds at tt alone, so no row is missed.

M3's gate level misses the plan's headroom. At 105 C and 1.62 V it sits 84 to 140 mV under the rail (96 mV at
the locked ss_hot) against the 200 mV that keeps ib_m3's pfet source saturated. The source then feeds M3's
gate-level replica 12 % less than the bias bench measures at ss_hot, 20 % less at ss_hot_low and 10 % less at
ff_hot_lv, because the bias bench loads ib_m3 at 1.0 to 1.42 V while the replica sits at 1.51 to 1.54 V. These
currents come from a probe of the op bench with the bias outputs' operating points added, which is not kept. No
row is missed, because g3 settles where the source can still feed it, but the level of s at those corners then
follows the source's drain resistance. A lower g3 takes s down with it, and the swing at s sets IIP3 at the slow
corners, so the case is listed in ``signoff/pending`` until the replica is reworked. The cascodes of the ib_inv
and ib_pu sinks in ``lna_bias`` also run under their model's saturation voltage at the hot crossings and at
ss_cold, yet their currents reach the core within 4 % of the bias bench's.
