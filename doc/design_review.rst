Design review
=============

The plan was reviewed twice before design work by reviewers who had no part in it. Each finding below is a case that failed on the plan as first written, with its fix and the bench or run that covers it in this project. Status is as of the schematic first cut; every figure named here is in the run record it cites.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 20 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - Svaricaps alone change by about a fifth over 1 V, so the wide span falls short of 1.6 GHz.
     - serious
     - Inversion-mode lv nMOS groups carry the steps. The kit's svaricap could not be kept (see the note on svaricaps at 85 C), so every group is lv.
     - ``make varactor`` (runs/varactor.md), ``tune_wide.span_ghz`` at every corner
     - met: span 2.41 GHz or more at every corner; switched capacitance 18.6% at tt, below the plan's 22% (doc/notes/varactor-characterisation.md)
   * - 2
     - A fixed fine share cannot meet the fine span and the 450 MHz/V gain limit together.
     - serious
     - Fine groups sized apart from the coarse ones and aimed at 315 to 370 MHz/V average.
     - ``tune_fine`` at every corner
     - open: fine span met (326 MHz or more), largest fine gain 473 MHz/V at slow
   * - 3
     - A band step wider than the window the fine range must hit.
     - serious
     - 32 band taps, one ladder step (VDD/68) apart, over the coarse bus range.
     - band step over all codes and the ``bandcal`` rows
     - not built (band calibration)
   * - 4
     - The model has no band input.
     - serious
     - C = C0 + C_fine(VTUNE) + C_coarse(V_coarse).
     - ``model_agreement``
     - not built (model)
   * - 5
     - The start-up bench is too short to judge 20 ns.
     - serious
     - Three EN edges, each 26 ns high and 4 ns low, with a 2% settling test over the last 3 ns.
     - ``startup`` bench
     - built
   * - 6
     - Shared offsets give one range the other's bend correction.
     - serious
     - The fine groups have their own offsets (OF1 to OF5).
     - ``wide_linearity`` and ``fine_linearity``
     - built
   * - 7
     - The tail gate line is recharged by the diode current on every EN edge.
     - serious
     - The gate line stays biased; EN opens series switches in the tails and buffer sinks.
     - ``startup`` at 1.08 V, both temperatures
     - built
   * - 8
     - Frequency points started from noise leave nothing to measure.
     - serious
     - Points start from an initial condition, settle 1 ns and are measured over 2 ns.
     - ``steady`` and ``tune`` benches; measurement tests on a 2 ns window
     - built
   * - 9
     - CI over its 30 minutes.
     - serious
     - CPU of one point and one start-up run recorded before the bench lengths were fixed.
     - runs/cpu.md; CI time in the README
     - open: one point takes 37 CPU-s against 15 s, and a full run 207 CPU-minutes against 190
   * - 10
     - Varactor bias resistors trade line loading against FM noise.
     - serious
     - 41 kohm rppd bias resistors; the pnoise bench prints the bias-resistor term.
     - ``pnoise.pn_bias_dbc``
     - built
   * - 11
     - Ladder tap noise in the fine range.
     - minor
     - 800 ohm ladder, at most 200 ohm at any tap at tt; the pnoise bench prints the ladder term.
     - ``pnoise.pn_ladder_dbc``
     - built

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 20 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - At 1.32 V and VTUNE 0.1 V the lv varactor gates would see 1.6 to 1.9 V with one device across the line, and nothing measures it.
     - serious
     - Every group is two lv devices in series with their sources and drains on the tuning bus, so each sees one side's swing. The wide tuning bench prints the peak varactor and pair voltages at its 0.1 V point.
     - ``tune_wide.varactor_vgs_peak_v``, ``pair_vds_peak_v`` at the fast corner
     - open: at VTUNE 0.1 V the gate-to-bus peak is 2.06 V at tt and 2.18 V at fast, and the pair drain-source peak 1.63 V and 1.67 V (runs/stress-c94b601.md), above the 1.2 V lv rating; listed in signoff/pending
   * - 2
     - Calibration started in the wide range or with EN low reports done at code 31.
     - serious
     - The band search must force the fine range and EN while it runs, and report an error instead of done when the count is implausibly low.
     - logic bench (both cases)
     - not built (band calibration)
   * - 3
     - The counter's resolution is undefined, and the trim search bypasses it.
     - serious
     - The search must use a gate of at least 13 us (5 MHz a count) and lower its threshold by the worst count error; the logic bench must check the true fine-range ends.
     - logic bench, ``bandcal`` rows
     - not built (band calibration)
   * - 4
     - Fine rows at band code 16 miss the span at the code the search picks, since the span scales with the cube of frequency.
     - serious
     - Run ``tune_fine`` at the code that the search picks at each corner and keep code 16 as a record.
     - ``tune_fine`` at the searched code
     - not built (needs the band search)
   * - 5
     - No bench or CPU time is planned for the extracted core.
     - serious
     - Once drawn, the binding benches run on the extracted core in place of the schematic, with the bench lengths set from one timed extracted point.
     - the kind-analog configuration of the core
     - not built (layout)
