Design review
=============

The plan of gmc_lpf was reviewed before any circuit was drawn, by working concrete cases through it
at the worst corner and recomputing its budgets. Each finding below changed the plan. The table keeps
the failing case, how serious it was, what we did about it and the test or run that now covers it.
The model figures named here come from the CI run of commit 82cf084, every block extracted
(model_fc -0.06% at tt, -1.15% at ss_1v62_m40c, where the model froze half a code below the
transistors while the continuous codes agree within 0.007 code, and -0.03% at ff_1v98_85c).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss, 1.62 V, -40 C neither regular-Vt device of a transmission gate conducts at 0.9 V,
       so the replica is never reset and the polarity swap never reaches it.
     - serious
     - Every switch is built on lvt devices, with R_on C_rep of at most 2 ns at its own levels.
     - ``switches`` bench at every corner; ``whole`` at ss_1v62_m40c (fc_cal, cal_time)
   * - 2
     - A step applied during reset drives gm x 25 mV through the reset switch and the level's
       source, so each ramp starts early by I R in its own direction and the mean keeps it.
     - serious
     - Both replica inputs sit at vcm during reset. The step is applied on the release edge, and the
       threshold levels have a 100 Ohm source.
     - ``whole``; ``tracking`` (ramp from one trial)
   * - 3
     - Each search returns the floor of its crossing, and a plain mean of two floors keeps the
       bias, so the frozen code reads up to one LSB low.
     - serious
     - A half-unit DAC cell. The mean is kept in half units with one half unit added.
     - ``logic_test`` (crossings at c + 0.05 and c + 0.95); ``logic_tb`` (crossings at c + 0.05,
       0.5 and 0.95 around the model); ``model`` (model_fc at every corner); ``whole``
   * - 4
     - Averaging codes that are linear in current leaves a second-order offset term of 1.2 to 2.2%.
     - serious
     - Corrected mean F = s + 1 - round(4k d^2 / (2B + s)) with k = 7/32.
     - ``logic_test`` (every code pair in both orders); ``logic_tb`` (offsets of each sign around
       the model); ``model_mc`` (fc_cal_mismatch, 30 samples at tt); ``range_end`` (both
       extreme crossings, offsets of each sign)
   * - 5
     - Mirrors large enough for a 1 mV whole-transconductor offset put the mirror pole near 2 to 4 fc,
       so Q rises above 1.
     - serious
     - Input pair sized for 1 mV sigma, whole transconductor 2 mV, mirror pole at least 20 fc, and
       the damping ratio taken from a typical transistor run.
     - ``ota_loop`` (stability, mirror pole) and ``whole`` (q_cal) at every corner; input-pair
       area and arithmetic beside the devices in the ota schematic
   * - 6
     - Unbiased dummies and a ramp from one reset level change the replica node's capacitance
       by about 3% over the ramp, the same way in both searches.
     - serious
     - Dummies are biased from the shared tail line. Each search starts from the other threshold, so
       both ramps cross the same 250 mV centred on vcm.
     - ``tracking`` at every corner; ``whole`` (fc_cal)
   * - 7
     - The ramp keeps moving after the strobe and a slow comparator decides late, which moves the
       mean by -0.6 to -1.3%.
     - serious
     - The step is removed on the 8th edge after release so that the ramp holds while the
       comparator, on an lvt pair, decides.
     - ``comparator`` (offset at both common modes, decision time); ``whole``
   * - 8
     - The DAC covered the mean target only. With 3-sigma offsets a search clips at code 0 or 63 and
       done still rises with the cutoff 5 to 6% off.
     - serious
     - Span sized for each search's own target, and cal_err raised when a search ends on a rail.
     - ``logic_test`` (rail cases); ``dac_sweep``; ``range_end`` (both extreme crossings, offsets
       of each sign)
   * - 9
     - A tail settled only to 1% at the first trial gives a gm error that the search cannot undo.
     - minor
     - Start-up is bounded at 0.2% within the 1.5 us wait.
     - ``startup`` (startup row)
   * - 10
     - The ramp at target is 251.3 mV, not 250 mV, and droop was taken at vcm rather than over the
       ramp.
     - minor
     - Thresholds from 251.3 mV less the typical droop. The gain is taken as the least over the
       ramp's range.
     - ``ota_gain``; ``whole``
   * - 11
     - Eight trials of a shorter, larger step would reach the resolution.
     - minor
     - Not taken, because the step and its eight periods are fixed. The half-unit mean gives the
       resolution instead.
     - none needed

Second review
-------------

A second reading of the plan found three more cases. Each was checked with the shortest run that
shows it. All three held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - Random gm mismatch between the replica and the filter transconductors had no line in the
       cutoff budget. Both searches time the same replica, so averaging removes none of it.
     - serious
     - Measured rather than estimated. The tracking error has a sigma of 1.36% over 30 mismatch
       samples at tt (schematic), so 3 sigma is about 4%, which the budget cannot carry. It stays
       open until the mirrors are resized together with the mirror pole. The mismatch model must
       take separate gm values for ota1, ota2, ota3 and the replica from each sample.
     - ``tracking`` row tracking_mismatch (open, on the pending list); ``model_mc`` row
       fc_cal_mismatch, which takes the four gm values of each sample
   * - 13
     - With a base of 20 units the codes 2 to 61 span only 3.7x in current, against the 4.4x that
       each search's own target needs at the corners with 3-sigma offsets.
     - serious
     - Base of 15 units. Codes 2 to 61 give 17 to 76 units, which is 0.45x to 2.0x of the typical
       37.5 units. The half-unit mean keeps the quantization at a quarter unit.
     - ``dac_sweep`` at every corner; ``whole`` at every corner; ``range_end`` (both extreme
       crossings, offsets of each sign)
   * - 14
     - A comparator offset that changes between the two decision levels does not cancel between
       the searches, and a model with one offset per sample hides it.
     - serious
     - The comparator bench reads the trip point at both decision levels. A weak clocked tail keeps
       the kickback, and with it the level dependence, small. The mismatch model must take both
       trip points of each comparator sample.
     - ``comparator`` row comparator_offset_cm (sigma 0.056 mV over 30 samples at tt); ``model_mc``
       row fc_cal_mismatch, which takes both trip points of each sample

Third review
------------

After the first build calibrated at every locked corner, the measured spread of the cutoff, the
tracking error over mismatch and the DAC's span were reviewed against the budget by reading and
hand calculation with the kit's mismatch slopes. These cases changed the second-round plan. The
steps taken on them and their figures are in *Matching of the transconductors*.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The random budget asked for 0.58% of gm error a transconductor, but the NMOS mirror and the
       tails alone gave 0.575%. Four times the PMOS mirror area gives 0.76% and drops the mirror
       pole to about 4.4 MHz, where Q moves four times as much with the pole's spread. The worst of
       30 samples had been taken at 2.5 sigma, which almost a third of sample sets exceed.
     - serious
     - The budget is split by device group and the random line is taken at 2.9 sigma. The PMOS
       mirrors copy at 3:1, both turn-around copies have cascodes and the NMOS mirror runs at low
       gm/Id. The cutoff against the replica reads 1.94% sigma on the extracted core against the
       project's 1.4%, so the case stays open with its analysis.
     - ``tracking`` row cutoff_tracking_mismatch (30 samples at tt, on the open list); ``model_mc``
       row fc_cal_mismatch (30 samples at tt)
   * - 16
     - A larger DAC unit fits only the top of the range. Codes 2 to 61 on a base of 15 span 4.47x
       in current, against 5.05x at a 1.5 mV offset sigma and 5.9x to 6.9x with the systematic
       offset. At ff, 1.98 V, -40 C with +4.5 mV the low search lands on code 0.5.
     - serious
     - The systematic offset is cut to within 0.3 mV, the input pair is widened so that gm still
       rises with current at ss, 1.62 V, 85 C, and the DAC has a base of 6 units. Each search is run
       at both extreme crossings with three-sigma offsets of each sign.
     - ``range_end`` rows range_end_high and range_end_low; ``dac_sweep``
   * - 17
     - At ss, 1.62 V, -40 C the PMOS diode takes 1.32 V, which leaves no drain headroom to raise the
       mirrors' overdrive, and a PMOS-input transconductor would need vcm near 0.2 V, below the
       threshold of the comparator's lvt pair.
     - serious
     - The polarity flip is dropped. Every lever was checked with an .op at that corner before it
       was kept.
     - ``thd`` and ``whole`` at ss_1v62_m40c
   * - 18
     - The budget left out quantization (half an LSB of current after the corrected mean, about
       1.1% of cutoff at the lowest current), the mean shift of the cutoff under mismatch (-0.6%)
       and the error of k = 7/32 when gm rises as I^0.57 (-0.46% at a 4.5 mV offset).
     - serious
     - Quantization and the mean shift have their own budget lines. k = (1 + n)/8 follows the
       exponent, and the kept transconductor's n of about 0.74 near the calibrated current keeps
       k at 7/32.
     - ``logic_test`` (every code pair against the formula); ``tracking`` (mean over 30 samples);
       ``range_end``
   * - 19
     - The Q term was stated as -2.2% to +2.1%, but Q from 0.686 to 0.722 moves the -3 dB point
       from -3.1% to +2.1%. The spread of the mirror pole was also said to scale the mismatch
       inversely, where it scales it directly.
     - minor
     - The budget text is corrected. The systematic Q spread must shrink at least 1.3x, which the
       kept design does not do (0.691 to 0.723 on the extracted core), so the case stays open.
     - ``whole`` (q_cal) at the locked corners and rows fc_cal_slow_hot and fc_cal_fast_cold;
       the other crossings outside CI (``make crossings``)

Fourth review
-------------

The third-round plan (a part at every corner with its own mismatch, a cutoff budget for it and a
list of levers) was reviewed by reading and hand calculation. These cases changed it. The
figures below come from ``make systematic`` on commit f0261d7 (*Systematic cutoff error*) and the
runs that the rows name.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - At ss, 1.62 V, -40 C both searches ended on code 19. Searches of seven trials resolved to a
       half unit would ask the mean for a quarter unit that the DAC cannot make, and spend 2.0 us
       of the 2.4 us left inside the 16 us row.
     - serious
     - Quantization is cut by the DAC base instead: 16 units of 3 iref/23 in place of 6 units of
       3 iref/16. A whole code now moves gm by about 2.05% at tt (against about 3% before), so an
       offset-free part is within +/-1.0% of its continuous cutoff, against the plan's +/-0.8%.
       That line stays open. The quarter-unit cell, the only way finer, would need an 8-bit frozen
       code and 156 clock periods, and was not taken. The logic cases with equal searches that
       the review named belong to that option, so ``logic_tb`` keeps its crossings at 0.05, 0.5
       and 0.95 of a code against the reference mean.
     - ``dac_sweep`` (monotonic in half units); quantization column of *Systematic cutoff error*
       (+1.5% at most, at the range-end case that freezes on 11.5); ``whole`` at ss_1v62_m40c
   * - 21
     - Freed current was counted as a matching lever, but Gm = (gm/Id)_in x Io fixes the branch
       current. The base of 20 was sized on today's span with 7% spare, and offsets 13% above the
       estimates need a span of 3.8.
     - serious
     - Freed current counts as supply margin only. The base is sized from the searches that the
       range_end bench measures with the offsets at 1.15 times three sigma (codes 45 and 8 on the
       old DAC, 14.5 and 51.5 old units): (16 + 61)/(16 + 2) = 4.28 against the 4.1 that the
       measured span needs with 20% spare.
     - ``range_end`` rows range_end_high and range_end_low with the offsets at 1.15 times three
       sigma (every search at least 4 codes from a rail); ``make code-sweep``
   * - 22
     - The systematic line, the trim and the nominal cutoffs were read from quantized figures, so a
       corner's error was partly one quantization draw (ss_1v62_m40c at -4.3%).
     - serious
     - The whole and range_end benches print the continuous crossing of each search, the
       continuous frozen code and the cutoff there, and ``make systematic`` tabulates them for
       the locked corners, the six crossings and the four offset cases. The line spans 1.934 to
       2.069 MHz and its centre is 2.0017 MHz, so the trim of 124.9 mV stays. Its half spread of
       3.37% is over the plan's 1.5%, mostly the MIM corner acting through the mirror pole (see
       *Matching of the transconductors*), so the line stays open.
     - ``whole`` and ``range_end`` (code_cont, fc_cont_mhz); *Systematic cutoff error*
   * - 23
     - Model mismatch rows at ss_1v62_m40c and ff_1v98_85c would stand for the transistors while
       the model reads about 1% high and its sigma at tt is lower than theirs.
     - serious
     - The model's block runs now place the whole part first, exactly as the whole bench does, so
       sample n of the model is sample n of the whole circuit. They take the input feedthrough,
       ota1's transconductance from its vout side, the replica's output current at the step
       through the multiplexer and the comparator's trip points behind the multiplexer, which
       removed the model's 1% (*Design failures*, The model read high at equal codes). Two
       transistor trials in a row each way, at the code near each search's crossing, give the
       ramp's start offsets, and the filter's nodes are held where its own loop puts them
       (*Design failures*, The model's searches sat a third of a code from the transistors', and
       The model's filter read 0.9% high on one mismatch sample). Sample by sample the two runs
       are compared by ``make model-agreement``. The model's corner rows are not added to the
       sign-off, because each corner's 31 runs would add about 20 minutes of eight cores to CI;
       that item is on the open list, and ``make model-agreement`` at each corner stands in.
     - ``model`` (model_fc and its split into searches and filter, every corner); ``make
       model-agreement`` at tt, ss_1v62_m40c and ff_1v98_85c (*Model against the whole circuit
       over mismatch*)
   * - 24
     - Dummy pairs at a fraction of the tail current would no longer load rep_out like a filter
       node, and the replica, both dummy pairs and the DAC's dump idle after done.
     - serious
     - The dummies keep their size. The replica's tail, its cascode-bias sink and both dummy tails
       hang on rep_tail, which follows itail through an lvt transmission gate in cal_dac and is
       pulled to vss once done is high, and the dump switches open at done. At done the filter
       tail is back within 0.2% in 0.34 us, and after reset both tail lines are back in 0.30 us,
       inside the 16-cycle wait. The DAC's steering switches went to L 0.25 um so that the
       floating unused units do not leak into itail.
     - ``power_edges`` rows done_settle, reset_settle and power_ramp_change at every corner;
       ``whole`` (idd at tt)

Found after the third round
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - Q read at the -90 degree point hid a pole pair at Q 0.59.
     - serious
     - Q from a pole fit; ota3 at four thirds, C1 5.30 pF, C2 3.80 pF.
     - ``whole`` (q_cal), ``model_mc`` (model_q), ``make crossings``
   * - 26
     - Mismatch spread left one of 30 samples at tt at 2.103 MHz.
     - minor
     - Open: two-unit transconductors put 30 of 30 inside, but their whole-part runs, and
       those of a two-unit replica alone, exceed the 30-minute limits.
     - ``model_mc`` (fc_cal_mismatch), ``tracking``
