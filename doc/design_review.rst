Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and again later from the
requirements and the plan alone. Each finding below was worked through on the plan's own numbers, and the plan
was changed where it failed. The last column names the row, bench or test that covers the finding now.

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
     - row ``iip3`` at every corner; ``im3_slope`` printed by the ``iip3`` bench and I3 by the ``tone`` bench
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
