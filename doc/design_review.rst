Design review
=============

The plan was reviewed twice before design work, and its revision of the varactors once more, by reviewers who had no part in it. When measurements changed the plan again while the core was drawn, the changed plan was reviewed by a reviewer who had no part in the changes. Each finding below is a case that failed on the plan as it then stood, with its fix and the bench or run that covers it in this project. The first two tables give their status as of the schematic first cut, the next two as of the drawn core, and the last two as of the five-corner sign-off; every figure named here is in the run record it cites.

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
     - met on the extracted core: span 2.33 GHz or more at every corner (runs/signoff-6185327.md); every group's step centre at the three corners in runs/varactor.md
   * - 2
     - A fixed fine share cannot meet the fine span and the 450 MHz/V gain limit together.
     - serious
     - Fine groups sized apart from the coarse ones and aimed at 315 to 370 MHz/V average.
     - ``tune_fine`` at every corner
     - met on the extracted core at the searched code after the fine groups were resized to 7 / 1 / 12 fingers: fine span 344 to 356 MHz, largest fine gain 439.4 MHz/V at slow (runs/fine-groups.md, doc/notes/fine-gain-at-slow.md)
   * - 3
     - A band step wider than the window the fine range must hit.
     - serious
     - 32 band taps, one ladder step (VDD/68) apart, over the coarse bus range.
     - ``make bands`` (runs/bands.md), the ``bandcal`` rows
     - band step and reach in runs/bands.md; the ``bandcal`` rows are met at every corner on the extracted core, at codes 17, 24 and 8 (runs/bandcal.md)
   * - 4
     - The model has no band input.
     - serious
     - C = C0 + C_fine(VTUNE) + C_coarse(V_coarse).
     - ``model_agreement``
     - met: 0.100, 0.122 and 0.094% at tt, slow and fast (runs/signoff-ba723ac.md); the fault model_coarse_from_vtune, which feeds VTUNE to C_coarse in the fine range, is caught
   * - 5
     - The start-up bench is too short to judge 20 ns.
     - serious
     - Three EN edges, each 26 ns high and 4 ns low, with a 2% settling test over the last 3 ns.
     - ``startup`` bench
     - met on the extracted core: 8.65 ns at worst, 3 of 3 edges (runs/signoff-6185327.md)
   * - 6
     - Shared offsets give one range the other's bend correction.
     - serious
     - The fine groups have their own offsets (OF1 to OF5).
     - ``wide_linearity`` and ``fine_linearity``
     - met on the extracted core at every corner and sample: 2.18% wide and 2.55% fine at worst (runs/signoff-6185327.md); the groups now share offsets between ranges again (VSS, VOB), and the linearity rows hold with it (doc/notes/linearity-over-corners.md)
   * - 7
     - The tail gate line is recharged by the diode current on every EN edge.
     - serious
     - The gate line stays biased; EN opens series switches in the tails, and in the buffer it grounds the sinks' own gate bias, whose series switch left the follower stack for headroom (doc/notes/buffer-sink-saturation.md).
     - ``startup`` at 1.08 V, both temperatures
     - met (runs/signoff-6185327.md)
   * - 8
     - Frequency points started from noise leave nothing to measure.
     - serious
     - Points start from an initial condition, settle 1 ns and are measured over 2 ns. The initial condition is now the operating point with a 24 GHz kick, since a held open end starts the line with current in it (doc/notes/frequency-point-start.md).
     - ``steady`` and ``tune`` benches; measurement tests on a 2 ns window; ``make settling`` (runs/settling.md)
     - built: within 4.0 MHz of a 20 ns run at every corner
   * - 9
     - CI over its 30 minutes.
     - serious
     - CPU of one point and one start-up run recorded before the bench lengths were fixed.
     - runs/cpu.md; CI time in the README
     - not met: one extracted point takes about 35 CPU-s once its fingers are merged (84 CPU-s before, doc/notes/extracted-core-cpu.md); CI took 34 min at 6185327 with other work on the machine (runs/signoff-6185327.md) and 58 min at 336835d once the model, band search and logic benches were added (runs/signoff-336835d.md)
   * - 10
     - Varactor bias resistors trade line loading against FM noise.
     - serious
     - rppd bias resistors (0.5 um by 80 um); the pnoise bench prints the bias-resistor term.
     - ``pnoise.pn_bias_dbc``
     - built: -97.4 dBc/Hz at tt (runs/signoff-6185327.md)
   * - 11
     - Ladder tap noise in the fine range.
     - minor
     - The offsets come from a pMOS follower (VOB) and its half (VOM), decoupled in the ladder, and the band taps from an IREF-fed string behind the coarse-bus filter; the pnoise bench prints the ladder and coarse-bus terms.
     - ``pnoise.pn_ladder_dbc``, ``pnoise.pn_coarse_dbc``
     - built: -97.4 and -112.5 dBc/Hz at tt, -96.2 and -110.9 at fast (runs/signoff-6185327.md)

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
     - met on the extracted core after the groups were turned round: the project's stress rows hold every peak at 1.65 V, the largest 1.55 V gate-to-channel on a VSS group in the fine range at tt (runs/signoff-6185327.md); the first circuit's 2.18 V is in runs/stress-c94b601.md
   * - 2
     - Calibration started in the wide range or with EN low reports done at code 31.
     - serious
     - The band search must force the fine range and EN while it runs, and report an error instead of done when the count is implausibly low.
     - logic bench (both cases)
     - met: a start in the wide range and one with EN_IN low each end on an accepted code at every corner, a VCO at 0.45 of its frequency ends in CAL_ERROR (runs/signoff-336835d.md, doc/sahwo_bandcal.md)
   * - 3
     - The counter's resolution is undefined, and the trim search bypasses it.
     - serious
     - The search must use a gate of at least 13 us (5 MHz a count) and lower its threshold by the worst count error; the logic bench must check the true fine-range ends.
     - logic bench, ``bandcal`` rows
     - met: a 13.6 us gate (4.706 MHz a count) and a threshold of 23.994 GHz; the logic bench checks the fine range's ends at the final code, and the ``bandcal`` rows are met at codes 17, 24 and 8 (runs/signoff-336835d.md)
   * - 4
     - Fine rows at band code 16 miss the span at the code the search picks, since the span scales with the cube of frequency.
     - serious
     - Run ``tune_fine`` at the code that the search picks at each corner and keep code 16 as a record.
     - ``tune_fine`` at the searched code
     - met: at slow (code 24) the largest fine gain was 469.5 MHz/V against 450 (runs/bandcal.md); with the fine groups resized it is 439.4 MHz/V, and every fine row holds at codes 17, 24 and 8 and in the six mismatch samples (runs/fine-groups.md)
   * - 5
     - No bench or CPU time is planned for the extracted core.
     - serious
     - Once drawn, the binding benches run on the extracted core in place of the schematic, with the bench lengths set from one timed extracted point.
     - the kind-analog configuration of the core; every bench of signoff/sahwo.toml on the extracted core
     - built (doc/notes/extracted-core-cpu.md)

Review of the revised varactor plan
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 20 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 12
     - With a 100 kHz filter corner on the coarse bus, a 13 us count opened at the code change reads low by 12% of a step at tt and 20% at slow, and the search ends one or more codes high, so the fine range's bottom misses 24.0 GHz.
     - serious
     - The search waits until the bus has settled after every BAND or RNG change, and the model carries the bus RC so that the logic bench catches an early count.
     - logic bench around the model; ``bandcal`` rows
     - part: the 450 us wait covers the model's settling at every corner, but at slow the macro's bus, which also carries the core's coarse groups, settles within 1 MHz only after it for steps to tap 0 or 31 (doc/notes/bandcal-settle-macro-bus.md)
   * - 13
     - The varactor gate carried 1.24 times the per-side amplitude at fast, which no coupler divider passes, so a budget from the coupler ratio gives 1.84 V.
     - serious
     - The stress comes from the simulated gate: the tune benches print the peaks of the VSS-offset and highest-offset groups and of the pairs at VTUNE 0.1 and 1.1 V, and project rows hold them at 1.65 V.
     - ``stress_*`` rows in signoff/sahwo.toml at every corner
     - met: 1.55 V at worst (runs/signoff-6185327.md)
   * - 14
     - A corner shift of 0.7 GHz with a 1.9 GHz span fails wide_low at slow and wide_high at fast, and VDD-fraction taps reach only 1.26 GHz at 1.08 V.
     - serious
     - Wide span at least 2.2 GHz with the mid-tune shift within 0.6 GHz at every corner; band step at most 40 MHz with two codes to spare at each end; taps from an IREF-fed string (doc/notes/band-taps.md).
     - wide rows at every corner; ``make bands`` (runs/bands.md)
     - met: span 2.33 GHz or more, mid-tune 23.80 to 24.36 GHz against 24.11 GHz at tt (runs/signoff-6185327.md); band step and reach in runs/bands.md
   * - 15
     - The full sign-off was over 30 minutes before the core was extracted, and the extracted core adds to every point.
     - serious
     - Cut each point's cost first: the extracted core's parallel fingers are merged (404 fingers into 78 instances, the same figures to six digits).
     - CI wall time in the README; doc/notes/extracted-core-cpu.md
     - not met: .ci/run took 49 min in a fresh clone of ba723ac (runs/signoff-ba723ac.md) and 58 min with 388 CPU-minutes in one of 336835d (runs/signoff-336835d.md), against an aim of 30 min and a budget near 220 CPU-minutes; the model bench and its fault take about 50 CPU-minutes and the searched tune_fine about 25 more (doc/notes/ci-time.md)
   * - 16
     - A fine span of 390 MHz with a largest step 1.15 times the average gives 448.5 MHz/V, 0.3% inside the gain limit.
     - minor
     - Fine span aimed at 320 to 370 MHz.
     - ``fine_span`` and ``fine_gain_max`` at every corner
     - met at the searched code: 344 to 356 MHz, 439 MHz/V at worst (runs/signoff-ba723ac.md)
   * - 17
     - Above its corner an RC filter's own noise falls only as sqrt(4kT/R)/(2 pi C f), so a 100 kHz corner with 10 pF leaves the coarse-bus term near -103 dBc/Hz.
     - minor
     - R and C sized for -110 dBc/Hz at every corner: 500 kohm of rhigh and 60 pF of MIM.
     - ``pnoise.pn_coarse_dbc``
     - met: -112.5, -112.9 and -110.9 dBc/Hz at tt, slow and fast (runs/signoff-6185327.md, doc/notes/coarse-filter-noise.md)

Review of the plan as changed while the core was drawn
------------------------------------------------------

Measurements changed the plan: the band taps moved from fractions of VDD to an IREF-fed string, the upper offsets to a pMOS follower and its half, the tails from 1.0 to 1.4 mA, the line from 272 to 183 pH, and a filter went on the coarse bus. The changed plan and the specification were given to a reviewer who had no part in the changes and who worked cases by hand. Its findings, and what was done with each:

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 20 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 18
     - The band string's voltage is IREF times rppd, so the passive corner moves every tap against the transistor corner that sets the search voltage.
     - serious
     - Run the band's ends at the passives' crossings with the transistors.
     - ``make crossings`` (runs/crossings.md), band codes 0 and 31 at ff with wcs and ss with bcs
     - open: at ff with wcs code 0 is already below the search's threshold and at ss with bcs code 31 is still above it (doc/notes/crossings.md); listed in signoff/pending
   * - 19
     - The follower's level moves with VDD (+0.065 and -0.082 V at the supply crossings), which shifts the upper groups against the VSS groups and bends the curve.
     - serious
     - Run the tuning benches at the supply crossings.
     - ``make crossings``
     - open: at ss, 1.32 V and -40 C the wide and fine linearity are 3.31 and 3.35% (doc/notes/crossings.md); listed in signoff/pending
   * - 20
     - A 6 um follower at 100 uA puts 17.6 nV/rtHz of flicker on the offsets, -98 to -92 dBc/Hz at 1 MHz.
     - serious
     - 60 um by 0.3 um at about 1 mA (doc/notes/offset-follower-noise.md).
     - ``pnoise.pn_ladder_dbc``
     - built: -97.4 dBc/Hz at tt (runs/signoff-6185327.md)
   * - 21
     - A point measured from 1 to 3 ns may not have settled once the start changes.
     - serious
     - Compare every range at three VTUNE and three corners with a 20 ns run.
     - ``make settling`` (runs/settling.md)
     - met: within 4.0 MHz
   * - 22
     - The fine span and largest fine gain grew with the larger groups, towards the 450 MHz/V limit.
     - serious
     - Fine weights cut, and a small fine group on VOM.
     - ``fine_gain_max`` at every corner
     - met: 443 MHz/V at slow (runs/signoff-6185327.md)
   * - 23
     - The band string's mirror leaves too little headroom at 1.08 V for the top taps.
     - serious
     - A 40 um by 4 um pMOS mirror.
     - ``make bands`` at slow (1.08 V); ``make crossings`` at 1.08 V
     - met: the taps reach 0.774 V at code 31 at slow, and the largest step is 31 to 35 MHz over the corners (runs/bands.md)
   * - 24
     - The filter's time constant and noise were sized at tt only.
     - minor
     - The filter was enlarged to 500 kohm and 60 pF, and the pnoise bench runs at every corner.
     - ``pnoise`` at tt, slow and fast
     - met: the Leeson estimate is -94.6 to -93.2 dBc/Hz over the corners (runs/signoff-6185327.md)
   * - 25
     - If IREF arrives late, the first counts of a search read a band string that is still rising.
     - serious
     - The logic counts again before it reports done.
     - logic bench around the model
     - met: the logic counts again at the final code and ends in CAL_ERROR when the recount is more than one count above the threshold; the logic bench checks a drift of one count (done) and of three counts (error) at every corner (doc/notes/bandcal-recount-borderline.md)
   * - 26
     - With 1.0 mA tails the small-signal loop gain at the corner with the least is under 3, so start-up margin rests on one figure.
     - serious
     - Tails at 1.4 mA (28 fingers).
     - ``startup`` at 1.08 V and both temperatures, every corner and sample
     - met: 8.65 ns at worst (runs/signoff-6185327.md)

Review of the drawn design and the five-corner plan
---------------------------------------------------

The design signed off at three corners was read again as an analog design review of its netlists, layout script and waveforms, and for the truth of its records and checks. The findings changed the plan: five corners, offsets held still with band taps that follow the lv threshold, a line that can be drawn at the core's pitch with every RF current closed locally, a wire-resistance bench and phase noise over the tuning range. The findings are numbered here as in that review. Those on the line, the redrawn core and the phase noise (18, 19, 23, 27, 29, 31 and part of 32) are the next work and stay open.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 20 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 18
     - The core's line nodes are 48 um apart, a 960 um line, while the line model holds 183 pH; no coplanar stripline on this stack has so little, and the drawn macro would oscillate near 15 to 17 GHz.
     - serious
     - A line written from a cross-section that can be drawn, and the core redrawn at that line's pitch.
     - not built
     - open: the next work; every frequency signed off here still rests on the 183 pH line model
   * - 19
     - Each varactor group's P and N channels meet only through the offset rails, so its differential RF current runs 0.9 to 2 mm around; 58 to 90 ohm per half moved the frequency by +182 and +307 MHz and cut the swing to 696 mVpp.
     - serious
     - Channels joined across the axis next to the devices, and a bench with the wiring's estimated resistance.
     - not built
     - open: the next work, with the redrawn core
   * - 20
     - Offsets that follow VDD and band taps made of IREF times rppd fail at ss, 1.32 V, -40 C (linearity 3.31 and 3.35%) and at the passives' crossings (no code reaches the search's threshold at ss with bcs).
     - serious
     - Five corners in both configurations; sahwo_ref holds VOB and VOM from a bandgap, and the taps sit on an lv replica (doc/notes/ladder-reference.md).
     - every row at the five corners; ``make varactor`` (runs/varactor.md); ``make crossings`` (runs/crossings.md)
     - met except one row: the offsets move at most 6.6 mV over the corners (runs/varactor.md), the searched codes are 6 to 18 with every crossing met (runs/crossings.md), and every row holds at the five corners except the wide linearity at slow_high, 3.51% (runs/signoff-9bafc34.md), on signoff/pending
   * - 21
     - The drawn core's 'tool:' row was not a limit of the tool.
     - serious
     - signoff/sahwo_core.toml lists sahwo_core alone and its steady deck includes the line, the other blocks and the load.
     - ``signoff run signoff/sahwo_core.toml``
     - met: SIGNOFF PASS with no pending row, its layout fault caught (runs/signoff-9bafc34.md)
   * - 22
     - The model was compared at its own fit points.
     - serious
     - Fit points between the compared ones, with a check that holds them apart (doc/notes/model-fit-between-compared-points.md).
     - ``model_agreement``; tests/test_model_fit.py
     - met: 0.162% at worst (fast_low), the fault caught at 5.4 to 6.3% (runs/signoff-9bafc34.md)
   * - 23
     - Phase noise read at one tuning point, with the bias resistors' noise split equally and no tail term.
     - serious
     - Four points, per-group terms and a tail term.
     - not built
     - open: the phase-noise work after the redrawn core; aim_phase_noise_tt stays on the pending list
   * - 24
     - The buffer's sinks sat in triode at slow, and the outputs drove the load with no route.
     - serious
     - Sinks on their own gate bias with EN on that bias, an estimated route to the mixer and the divider (doc/notes/buffer-sink-saturation.md).
     - ``buffer_sink_margin``, ``swing_margin`` and ``swing_margin_divider`` at every corner
     - met: 52.6 mV at rest at slow, -40 C, 536 mVpp at the divider at slow, 85 C (runs/signoff-9bafc34.md)
   * - 25
     - A pending row named the project's own targets while the record held figures over the specification's limits, and the docs cited a record without the per-corner figures.
     - minor
     - Pending rows give the specification's limit, the worst figure and its corner; doc/signoff_record.py writes every row's figure at each corner and sample.
     - signoff/pending; runs/signoff-9bafc34.md
     - met: runs/signoff-9bafc34.md
   * - 26
     - Hand-copied constants (the settle wait, the search threshold), a logic bench that accepted CAL_ERROR from legal starts, and a counter that wrapped silently.
     - minor
     - One source for the threshold with a test on every copy, the model bench reads SETTLE_CYCLES from the RTL, CAL_DONE required from every legal start, overflow ends in CAL_ERROR (doc/notes/bandcal-counter-overflow.md).
     - ``logic_bench``, ``bandcal_settle_margin``; tests/test_bandsearch.py
     - met: 0 failures in 108 checks, settle margin 19.8 us at slow (runs/signoff-9bafc34.md)
   * - 27
     - The pairs' dummies are tied to one RF side, the enable coupling is asymmetric, and the tune block's 60 pF MIM plate exceeds the kit's size rule.
     - minor
     - Symmetric dummies and MIM arrays within the kit's rules.
     - not built
     - open: the redrawn core
   * - 28
     - Offsets that tracked the threshold would double the steps' shift.
     - serious
     - The offsets hold still; only the taps follow the threshold.
     - ``make varactor`` (runs/varactor.md): offsets and every step centre at the five corners, with the move relative to the VSS group on the same bus
     - met: every step centre moves at most 18 mV against the VSS group on its bus (runs/varactor.md)
   * - 29
     - A wire bench at tt reads a figure that series resistance barely moves.
     - serious
     - The wire bench runs at slow and tt on steady, start-up and the wide curve.
     - not built
     - open: the redrawn core
   * - 30
     - Four benches need the searched code and benches share no results.
     - serious
     - tune_fine and bandcal each run the search; pnoise uses code 16 and the model codes 0, 16 and 31.
     - ``tune_fine``, ``bandcal``
     - met (runs/signoff-9bafc34.md)
   * - 31
     - The bias resistors' noise budget ran the wrong way: lower loading means more FM noise for a given gain.
     - serious
     - Resistors sized from the worst point's gain, 0.5 to 0.8 mS of loading in all, tuning-port bandwidth above 10 MHz.
     - not built
     - open: the phase-noise work
   * - 32
     - Five corners add about two thirds to the CPU; the buffer's amplitude did not match the open end; stacked cells feed the line through longer wires.
     - minor
     - Points cut from 3 to 2 ns (doc/notes/point-window.md), CI time recorded with each run; swing taken at the load through the route; feed inductance with the redrawn core.
     - CI wall time in the README; ``swing_margin``
     - part: CI took 68 min and 461 CPU-minutes (runs/signoff-9bafc34.md), over the 60-minute aim on the pending list; the swing at the load is met; the feed inductance is open with the redrawn core

Review of the plan as changed for five corners
----------------------------------------------

The five corners changed the plan: a bandgap reference (sahwo_ref) holds the offsets and sets the band string on an lv replica, the buffer's EN moved from a series switch to the sinks' gate bias with an estimated route on its outputs, frequency points were cut from 3 to 2 ns, and the model's fit points were moved between the compared ones. Measurements then disagreed with the plan: with the offsets held still, the wide linearity at slow_high and the largest fine gain at fast_low still failed. The changed plan and the specification were given to a reviewer who had no part in the changes, who worked each case by hand or with short scratch runs. Its findings, and what was done with each:

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 20 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - The merged design had not been run: the ladder's figures predated the buffer's route and stub, and the committed model curves predated the ladder (their taps up to 0.18 V from the present ones, 0.7 to 1.7% of model error at four corners). On the merged tree the search at fast_low ended on code 4, and neither open row was on the pending list.
     - blocks sign-off
     - The model curves were refitted at the five corners on the final design, the records rerun on it, and the open rows put on the pending list.
     - ``model_curves_current``; runs/varactor.md, runs/bands.md, runs/crossings.md; runs/signoff-9bafc34.md
     - met: curves refitted on 9bafc34, model_curves_current 0.162% at worst, the records rerun, and the one open row on the pending list (runs/signoff-9bafc34.md)
   * - R2
     - The core amplifier's offset reached VOB about 6 times over: over 30 mismatch samples VOB spread 0.654 to 0.709 V at tt (sigma 13.9 mV), one sample below the 30 mV window, and no offset row ran samples.
     - blocks sign-off
     - Emitter ratio 24, a four times wider input pair, four times the area in every device that sets VOB; the offset rows and the tap-step row run six samples at every corner (doc/notes/reference-mismatch-and-start-up.md).
     - ``ref_offset_*`` and ``ref_band_step`` with samples
     - met: VOB sigma 4.7 mV at tt over 30 samples (doc/notes/reference-mismatch-and-start-up.md); the offset rows met on six samples at every corner (runs/signoff-9bafc34.md)
   * - R3
     - The start-up released while both pnps were off, so about -6 mV of amplifier offset at fast_low (4 sigma) held the bandgap in a low state with VOB at 0.38 V.
     - risk
     - The start-up lets go only once Q1 conducts; ref_startup runs copies with +10 and -10 mV at the amplifier input on power-up, brown-out and a 1 ms ramp.
     - ``ref_offset_start`` at every corner
     - met: the lowest VOB with the offsets is 0.635 V at slow against 0.6 V (runs/signoff-9bafc34.md)
   * - R4
     - The sink-margin row read the running mean, which the followers' rectification lifts by 70 to 130 mV, so sinks in triode at rest passed (-10 mV at slow, -47 mV at slow and 85 C).
     - risk
     - The row reads the operating point at -40 and 85 C; sinks at 0.13 um on a replica-follower bias, followers 26 um (doc/notes/buffer-sink-saturation.md).
     - ``buffer_sink_margin`` at every corner and both temperature ends
     - met: 52.6 mV at slow, -40 C, the least margin of the five corners (runs/signoff-9bafc34.md)
   * - R5
     - The fine range shares VOB with the coarse range, and its largest group steps at the top of the range at fast_low, so resizing trades fast_low's fine gain against slow's span.
     - risk
     - The fine groups were resized (VSS coupler 15.4 um, VOB group 10 fingers, VOM group removed) and the range-switch leakage removed (R7); the wide bow at slow_high, which comes from the amplitude rising with VDD, is not fixed.
     - ``fine_gain_max``, ``fine_linearity``, ``wide_linearity`` at every corner (doc/notes/core-groups-five-corners.md)
     - part: the fine rows are met (434 MHz/V and 2.69% at worst); the wide linearity at slow_high is not (3.51%, runs/signoff-9bafc34.md); an offset step between VOM and VOB is the next attempt
   * - R6
     - The 2 ns point was shown against a 20 ns run only at tt and on an old commit.
     - minor
     - ``make settling`` runs the five corners.
     - runs/settling.md
     - open: runs/settling.md was not rerun on this design for lack of time; the review's own run at fast_low drifted -2.3 and -4.4 MHz
   * - R7
     - With VTUNE above VDD the off pMOS of the wide-range switch leaked up to 139 nA into the selected tap, about 40 MHz/V of the last fine step at fast_low.
     - minor
     - The switches' middle node is held on VOM instead of the filter input (doc/notes/range-switch-leakage.md).
     - ``fine_gain_max`` at fast_low
     - met: 393 MHz/V at fast_low (runs/signoff-9bafc34.md)
   * - R8
     - The band string's replica runs in weak inversion, so T0 falls 25 mV more than the threshold from -40 to 85 C, about two codes.
     - minor
     - None in the circuit; the codes keep their window.
     - ``bandcal_code_low`` and ``bandcal_code_high`` at every corner; runs/crossings.md
     - accepted: codes 6 to 18 over the five corners and 6 and 16 at the crossings, each with two or more to spare (runs/signoff-9bafc34.md, runs/crossings.md)
   * - R9
     - The second supply ramp of ref_startup was a warm start.
     - minor
     - It is named a brown-out, and a cold 1 ms ramp was added.
     - ``ref_startup``
     - met: three supply cases at every corner (doc/notes/reference-mismatch-and-start-up.md)
   * - R10
     - The pnoise bench's ladder term multiplies both offsets' noise by the whole wide gain, a loose bound.
     - minor
     - Weight each level by its own groups' gain.
     - not built
     - open: the phase-noise work, which gives every term its own group's gain
   * - R11
     - A knot clearance of 10 mV leaves the compared 0.6 V point 17 to 33 mV from a fit knot at four corners.
     - minor
     - A clearance of a share of the segment.
     - not built
     - open: model_agreement still reads points that are not knots; listed here rather than on the pending list, since no limit depends on it
   * - R12
     - Figures in the notes and the RTL no longer followed the design (the settle wait's margin, three corners in the README).
     - minor
     - Figures brought to the present design, each naming its run.
     - README, datasheet, rtl/sahwo_bandcal.sv
     - met with this record
