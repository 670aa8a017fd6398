Behavioural model
=================

``model/abaxo_lna.va`` describes Abaxo between its ``in`` and ``out`` pins for OpenVAF, and ``make model``
compiles it into ``build/model/abaxo_lna.osdi``, which ``signoff/abaxo.toml`` loads in every ngspice run.
signoff refuses every bench of that configuration while the file is missing, so each make target that runs
signoff builds it first. The model is used where a record would take too long on the transistors, such as
two-tone records across the band.

Equations
---------

The input is a resistance and a capacitance to ground with a noise current in parallel. A noise voltage is
added to the input voltage, the sum passes through a cubic, and two real poles follow. The output is an ideal
voltage source, so the 250 fF load does not change the gain.

.. code-block:: text

   I(in)  = V(in) / rin + cin dV(in)/dt + i_n
   v_x    = V(in) + e_n
   drive  = gain (v_x - 4 v_x^3 / (3 vip3^2))
   V(out) = drive / ((1 + s / (2 pi pole1)) (1 + s / (2 pi pole2)))

``i_n`` and ``e_n`` are white, with the densities ``noise_current`` and ``noise_voltage``, and uncorrelated.
The cubic's slope turns over at ``vip3 / 2`` at ``in``, so the model holds only for inputs well below that
(about -11 dBm of available power in one tone at tt, with the fitted ``vip3`` of 186.9 mV below). The model has no supply pin, and both pins sit at 0 V
DC.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Parameter
     - Unit
     - Meaning
   * - ``gain``
     - V/V
     - gain from ``in`` to ``out`` at low frequency, negative for an inverting amplifier
   * - ``pole1``, ``pole2``
     - Hz
     - the two real poles
   * - ``vip3``
     - V
     - third-order intercept as a peak voltage at ``in``
   * - ``rin``, ``cin``
     - ohm, F
     - parallel input resistance and capacitance, without the 200 fF pad
   * - ``noise_voltage``
     - V/rtHz
     - noise voltage in series with the input
   * - ``noise_current``
     - A/rtHz
     - noise current from ``in`` to ground

Model bench
-----------

The command bench ``model`` (``python3 -m abaxo.model``) fits the model at the corner that signoff gives it and
compares the model with the transistors. It simulates ``abaxo_core`` extracted and ``lna_bias`` as its schematic
in the ac bench's fixture (50 ohm source, 10 nF block, 200 fF pad, 250 fF load). The transistors get three
analyses:

- ``.ac`` from 0.4 to 1.6 GHz in 25 steps of 50 MHz, for the gain v(out)/v(in) and the admittance at ``in``,
- ``.noise`` over the same points, referred to the noiseless 50 ohm source,
- one two-tone transient at 850 and 900 MHz and -35 dBm of available power per tone, recorded from 200 to
  240 ns at 10 ps, as the iip3 bench records it.

``abaxo.fit`` then fits the parameters.

- ``rin`` and ``cin`` come from a least-squares fit of a constant conductance and capacitance to the amplifier's
  admittance, which is the source current over v(in) less the pad.
- ``gain``, ``pole1`` and ``pole2`` come from a least-squares fit to the complex gain, by Levenberg-Marquardt
  from a linearized start.
- ``vip3`` is set so that the model's two-tone IIP3 at 850 and 900 MHz, read as the iip3 bench reads it,
  equals the transistors'. The fitted gain and input transfer enter the calculation.
- ``noise_voltage`` and ``noise_current`` come from a least-squares fit of the source-referred noise density,
  relative to each point and with neither density below zero.

The model is then simulated in the same fixture at the corner's temperature: ``.ac`` and ``.noise`` over the
band, a two-tone record at 850 and 900 MHz, and records with tones at f and f + 50 MHz for f from 0.4 to 1.6 GHz
in steps of 200 MHz, each from 200 to 240 ns at 2 ps. Every record must hold its IM3 at least 20 dB over the
empty bins. The bench fails when a run, a read or a fit fails, or when a figure is not finite.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - ``gain_err_db``
     - model's gain at 1 GHz less the transistors', judged by the row model_gain (within 0.5 dB)
   * - ``iip3_band_min_dbm``, ``iip3_band_min_ghz``
     - lowest IIP3 of the model's band records and its lower tone, judged by the stretch row model_iip3_band
   * - ``iip3_0p4g_dbm`` to ``iip3_1p6g_dbm``
     - the model's IIP3 of each band record, named by its lower tone in GHz (p for the point)
   * - ``iip3_dbm``, ``iip3_model_dbm``
     - IIP3 at 850 and 900 MHz of the transistors and of the model
   * - ``im3_above_empty_bins_db``
     - the transistors' IM3 over the strongest empty bin near the tones
   * - ``gain_1g_db``, ``gain_model_1g_db``
     - gain at 1 GHz of the transistors and of the model
   * - ``fit_error_max_db``
     - largest difference in magnitude between the fitted two-pole gain and the transistors' across the band
   * - ``fit_*``
     - the fitted parameters, with the poles in GHz, ``cin`` in fF, ``vip3`` in mV and the noise densities in
       nV/rtHz and pA/rtHz
   * - ``nf_1g_db``, ``nf_model_1g_db``
     - NF at 1 GHz of the transistors and of the model

The transistors' two-tone record, at a 10 ps step, takes most of the run.

Results
-------

The model bench prints its fit and figures at every corner of the sign-off run. The table gives them at tt and
ss_hot from the run that the datasheet names run A, ``signoff run signoff/abaxo.toml`` on the delivered design
(report.json of 2026-12-24 09:27 UTC, verdict SIGNOFF PASS), with ``abaxo_core`` drawn and extracted with
capacitance only. The same run gives gain errors of -0.015 dB at ss_cold and -0.006 dB at ff_cold, and the
lowest model IIP3 in the band at -7.01 and -2.51 dBm there. To load the model at a corner, take the ``fit_*``
figures of that corner's log (``build/signoff/abaxo/spec/model/CORNER/command.log``).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - tt
     - ss_hot
   * - Gain error at 1 GHz (dB)
     - -0.014
     - -0.024
   * - Lowest model IIP3, 0.4 to 1.6 GHz (dBm)
     - -4.77 (0.4 GHz)
     - -7.52 (0.6 GHz)
   * - Transistors' IIP3, 850 and 900 MHz (dBm)
     - -4.731
     - -7.485
   * - Model's IIP3, 850 and 900 MHz (dBm)
     - -4.743
     - -7.507
   * - Transistors' gain at 1 GHz (dB)
     - 22.09
     - 21.69
   * - Largest fit error in magnitude (dB)
     - 0.13
     - 0.17
   * - gain (V/V)
     - -14.84
     - -15.64
   * - pole1, pole2 (GHz)
     - 2.433, 2.433
     - 1.852, 1.852
   * - vip3 (mV)
     - 186.9
     - 152.4
   * - rin (ohm)
     - 51.84
     - 65.26
   * - cin (fF)
     - 944.4
     - 871.5
   * - noise_voltage (nV/rtHz)
     - 0.426
     - 0.574
   * - noise_current (pA/rtHz)
     - 0
     - 0
   * - NF at 1 GHz, transistors and model (dB)
     - 2.77, 2.80
     - 3.65, 3.67

Limits of the fit
-----------------

The transistors' gain has more phase lag across the band than two real poles give with its fall in magnitude,
so the best fit puts both poles at the same frequency, where a complex pair would fit better. The fitted
magnitude then stands up to 0.13 dB off the transistors' across the band at tt and 0.17 dB at ss_hot, while the
error at 1 GHz stays under 0.03 dB.

The transistors' noise is correlated, because the canceling path subtracts at the output the inverter noise
that also reaches ``in``. Uncorrelated sources behind a 50 ohm source are nearly interchangeable, and the
transistors' NF rises from 2.65 dB at 0.4 GHz to 3.22 dB at 1.6 GHz at tt (the noise bench of run A), faster than
either source can follow, so the fit leaves the noise current at zero. The model's NF is therefore nearly flat
and agrees with the transistors' near 1 GHz only. The noise at ``in`` itself is not modelled.

``vip3`` places the whole third-order term ahead of the poles. The model's IIP3 across the band therefore
changes only through the input match and the poles, and is not an independent prediction of the transistors'
IIP3 away from 850 and 900 MHz.
