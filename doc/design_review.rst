Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the specification and the
plan and worked concrete cases through it by hand. Each accepted finding is listed below with the fix that
the plan now carries and the run that covers it. The last column says whether that run has been made and
what it gave. A second set of cases (S1, S2) was found later by reading the plan and the specification.
The first landing was then read and run in extra transistor cases (R8 to R14), and the flip-around front end
that answers R8 to R10 had a review of its own (F1 to F7) before it was built. Figures name their bench and
say schematic or extracted. Extracted means that the comparator and the fine bank are their
capacitance-only extraction from layout/fine_bank.py and everything else is schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - R1
     - The fine tap switches closed while the coarse latches were still in reset, so the tap selection
       started at segment 0 and then walked up through the segments as the coarse decisions arrived. A
       capacitor pre-charged near 0.65 V (code 56 or 60) was first pulled towards T0..T8 and then had to
       climb 0.45 V in 3.5 ns, shorting taps 8 LSB apart on the way. About 1.3 mV was left at ss, -10 C
       and 3 mV at ss, 70 C.
     - serious (codes rows, self-test)
     - A segment register takes the coarse thermometer on the falling clock edge at 22.5 ns and is cleared
       at the start of each conversion, and the multiplexer is off while it is cleared. The fine lines
       pre-charge on the held output with their capacitors, and the fine held switch opens before the
       multiplexer closes.
     - Fine-bank run (``make fine_bank_run``): tap-side error of each fine capacitor as its auto-zero
       ends, for codes 0, 24, 31, 32, 39, 60 and 63, after a rising step and after alternating codes 0 and
       63, at tt, ss and ff. See the results below. The staircase rows cover it at the converter level.
   * - R2
     - The fine auto-zero time constant left out the ladder. The nine capacitors sit on adjacent taps, so
       their common charge flows through the ladder's Thevenin resistance (0.94 kOhm at mid-scale,
       1.05 kOhm with high resistors), which gives tau_cm = tau_branch + 9 R_th C_c, about 1.5 ns. With a
       3.5 ns window a segment-edge code kept about 3.3 mV of its 33 mV mean step.
     - serious (codes 16, 23, 24, 31, 32, 39, 40, 47 at ss)
     - The hold edge moves to 15 ns and C_H to about 0.5 pF, so the fine auto-zero runs from 22.8 to
       30 ns and leaves about 0.27 mV. If the fine-bank run shows more than 0.3 mV, the ladder current
       rises towards 0.6 mA, which stays inside the power limit.
     - Fine-bank run at tt, ss and ff, at most 0.3 mV: met on the extracted fine bank after the tap path
       was widened, 0.275 mV at ss, 0.105 mV at tt and 0.054 mV at ff with the first ladder, and
       0.299 mV at ss, 0.097 mV at tt and 0.050 mV at ff with the widened ladder (results below). That run reads each plate against its own tap, so it misses the residue that all nine
       comparators sample together. Bisected inside the whole fine bank, that residue moved each fine
       decision by 0.52 mV a place in the bank at ss, and the ladder's units were widened four times
       (0.633 mA at tt), which left 0.10 mV a place (fine_bank_offsets at ss, extracted;
       doc/design_notes.md, Ladder). The model carries each fine comparator's place from that bank run
       and the residue from its own fine_residue run, and the agreement bench judges both on 24
       transitions of the whole converter (R15).
   * - R3
     - The self-test needs the code-32 centre to land in code 32. The hold buffer's offset is not
       auto-zeroed, so with 1.5 mV comparator sigma and up to 3.7 mV of static error, 3% to 25% of
       otherwise good dies would read 31 or 33 on every try and raise fault.
     - serious (good dies never become ready)
     - Design to a residual offset sigma of 1.0 mV and a buffer offset sigma of 0.8 mV, with at most 1 mV
       systematic at T32 and T33. The model runs the self-test on every die and counts a die that faults
       as a failed die.
     - Model at ss (bench model, row missing_code_yield): the self-test runs on every one of 1,000 dies
       and a die that faults counts as failed; the bench prints the fraction that fault (0.0% of 1,000 dies at ss, and 100% with no missing code). The
       comparator's offset bench runs in CI (offset_sigma), and the track-and-hold's error at the code-32
       centre has rows of its own (R9).
   * - R4
     - Unit 32 split into two halves of two resistors each came out at 72.8 Ohm or more instead of
       58.6 Ohm, because the kit lumps 345.8 Ohm um / (W + 0.156 um) of head resistance into each
       resistor. T32 moved by -1.15 mV and T33 by +1.08 mV.
     - serious (codes 31 to 33)
     - Every unit is two equal resistors in parallel, and each half of unit 32 is four of the same
       resistor in parallel.
     - Ladder run (``make ladder_run``) at every corner and at -10 C and 70 C: unit 32 against the
       others, and C32 against the midpoint of T32 and T33. See the results below.
   * - R5
     - Speed was sized at ss, -10 C. At ss, 1.7 V, 70 C the weak-inversion buffer loses 23% of its gm at
       constant current and the switches about 35% of their mobility, so a kick that recovers in three
       time constants at -10 C gets only 2.3 at 70 C.
     - serious (held settling and codes in the crossing run)
     - Speed is sized at ss, 1.7 V, 70 C and headroom at ss, 1.7 V, -10 C. The crossings are run before the
       corners count as closed, and a case that fails there is kept as a row or listed.
     - ``make crossings`` (benches/crossings.toml): every block bench at the four crossings and, at the
       two speed crossings, the staircase. Run; results below. Every block row is met there except
       buffer_stability at ss_passives_low (56.0 deg, track loop) and held_coarse at ss_hot and
       ff_passives_high (4.57 and 4.63 mV). The reworked hold amplifier (R17, R20) meets both there:
       62.7 deg, 2.82 and 3.74 mV (results below). Staircases: 0 code errors at ss_hot and ff_low_supply, ready 0.793 us, 4.45 and 4.59 mW.
       Those first runs used Magic's netlist of the drawn blocks before its fingers were joined and
       before the staircase decks took device bypass (R7). Every crossing bench and both staircases
       were run again on 649f99a (the reworked hold amplifier, the widened ladder, the Gray encoder,
       joined fingers): every row met at every crossing (third table below).
   * - R6
     - The SNDR budget used the average die, but the row takes the lowest of 100. The fine offsets repeat
       in every segment, so the 99th-percentile die's offset pattern is 2.33 mV rms at 1.5 mV sigma, which
       leaves 34.4 dB.
     - serious (no margin on the SNDR row)
     - Design to 1.0 mV sigma (35.9 dB on the worst die), budget on the 99th-percentile die and include
       code-dependent static error.
     - The model bench prints every die's SNDR and offset rms (row sndr, lowest of 100 at ss: 36.96 dB, median 37.31 dB, offset rms of the lowest die printed with it).
       tests/test_model.py forces sigma to 1.5 mV with every other term zero: the lowest of 100 dies gives
       35.4 dB, its offset pattern 2.42 mV rms (the plan's 2.33 mV on the 99th-percentile die), within
       0.5 dB of quantisation and that pattern added in power.
   * - R7
     - A model bench holding both a whole-converter ramp and its own mismatch samples takes about
       48 minutes a corner, past the command's 30-minute default, and the circuit fault that moves a model
       figure reruns it after everything else, so CI came to about 100 of its 120 minutes.
     - serious (CI times out)
     - The agreement ramp gets its own bench, offsets are found by bisection (about eight conversions a
       sample), every bench sets its minutes, and the model fault aims at the SNDR row, which runs at ss
       alone.
     - Wall time of one whole CI run, recorded with each landing. The first whole run of ``.ci/run`` on a
       clean clone took 2,047 s on 8 cores, 2,027 s of it in the staircases and other benches, before the
       model and the planted faults exist.
       For this landing, one ``signoff run signoff/adc.toml -j 6`` (with two crossing staircases beside
       it) took 53 min wall and 241 CPU-minutes: the four staircases 2,950 to 3,180 s each (204 min in
       all, the extracted comparator having twice the schematic's devices once its fingers are split),
       buffer_loop 24 min, logic_decode 14 min, comparator_offset 12 min and the rest 18 min. Runs side by
       side share the memory bandwidth: a schematic staircase took 824 s of CPU alone and 1,858 s among six
       other runs (with a front end that costs about 7% more in a short run). logic_decode's step limit went
       from 10 ps to 0.05 ns (the same codes, a fifth of the CPU time). ``.ci/run`` on a clean clone of
       2ebec6c with two runs at a time (``JOBS=2``, as a 2-core machine runs it): green, 6,293 s wall and
       208.7 CPU-minutes (user 12,472 s, system 49 s), last lines SIGNOFF OPEN for signoff/adc.toml (only
       pending items open) and SIGNOFF PASS for signoff/fine_bank.toml, every figure the same as the run
       above. The time goes to the staircases: 2,457 to 2,617 s each, 169 of the 205 minutes of benches;
       then buffer_loop 10.5, comparator_offset 9.3, track_hold_sine 5.8, held_settling 3.7,
       track_hold_static 2.8, logic_decode 2.2 and autozero_loop 1.6 minutes. This missed the
       160 CPU-minute target. The first 1,305 ns of the tt staircase, run with ngspice's statistics,
       showed where the staircase's time goes: 72% in evaluating devices, at the same 15,400 time points
       and 3.5 Newton iterations a point for the schematic (470 s) and the extraction (640 s), where
       Magic's netlist writes each finger as a transistor (about 470 more in the converter). The benches
       now simulate that extraction with the fingers of each transistor joined (layout/merge_fingers.py,
       every capacitor kept), and the staircase decks use device bypass and a 1 ns step limit: 437 s on
       that window, a third less (doc/design_notes.md, Benches). One ``signoff run signoff/adc.toml -j 8``
       of this tree: spec 1,679 s wall, the four staircases 1,655 to 1,671 s each with four to eight runs
       side by side (2,950 to 3,180 s before, with six). ``.ci/run`` on a clean clone of 185c7a4 with
       two runs at a time (``JOBS=2``): green, 4,752 s wall and 157.4 CPU-minutes (user 9,395 s, system
       47 s), last lines SIGNOFF OPEN for signoff/adc.toml (only pending items open) and SIGNOFF PASS for
       signoff/fine_bank.toml, every figure the same as the run above. The staircases took 1,650 to
       1,831 s each, 116 of the 152 minutes of benches; then comparator_offset 9.6, buffer_loop 8.4,
       track_hold_sine 6.2, track_hold_static 3.3, held_settling 3.2, logic_decode 3.1 and autozero_loop
       2.4 minutes, and about 5 minutes of builds, pytest and signoff/fine_bank.toml. This meets the
       160 CPU-minute target with 2.6 minutes to spare, and a 2-core machine has about 40 of its 120
       minutes left for the model's runs.
       With the model, its agreement bench and the sequencer's testbench and flow, the plan's fixed
       brackets (four inputs around each of nine transitions) would have cost about 58 CPU-minutes for the
       three corners, so the agreement bench walks each transition from the model's level in ngspice's
       pipe mode instead (doc/design_notes.md, Model): 9 to 11 minutes a corner, of which about 1.5
       are its block runs. The model bench at ss takes about 6 minutes and runs again for its planted
       fault; the flow 2 minutes on one thread. ``.ci/run`` on a clean clone of 3b6a43f on 8 cores: wall
       1,464 s, CPU 159.6 minutes (user 9,497 s, system 77 s), every row met (spec 24 of 24), but the
       faults check failed and CI stopped before signoff/fine_bank.toml, because the planted test-switch
       fault squeezed held_settling's top step to 0.51 V and the kick fit refused it; the fit now takes each step's segment from its target, and
       the faulted copy gives 28.15 dB (model bench at ss, run outside CI).
       ``.ci/run`` on a clean clone of f0021e5 on 8 cores: green, wall 2,115 s, CPU 193.9 minutes (user
       11,538 s, system 98 s), spec 24 of 24 and faults 3 of 3, last lines SIGNOFF PASS for
       signoff/adc.toml and for signoff/fine_bank.toml. A second run of the same code (5a9e95d, documents
       only since f0021e5) was green too, with wall 2,338 s and CPU 219.9 minutes (user 13,090 s, system
       108 s), 20 minutes over the 200-minute budget. No run with two at a time (JOBS=2) was made for this
       landing, so whether a 2-core machine stays inside 120 minutes is not shown: at 194 to 220
       CPU-minutes it would need about 100 to 110. The budget stays open (doc/design_notes.md, Benches).
       With the agreement walk over 24 validation transitions, 30 mismatch samples in the model and the
       widened ladder, ``.ci/run`` on a clean clone of 83ddf6a with two runs at a time (``JOBS=2``) took
       6,564 s wall and 212.5 CPU-minutes (user 12,660 s, system 92 s): spec 26 of 26, but faults 1 of 3,
       because the dummy-switch patch no longer applied and the model bench gave no value under the
       test-switch fault (doc/design_notes.md, Benches). Neither of those two faults ran to its end, so a
       whole run costs more, about 225 CPU-minutes by the benches they rerun. The agreement bench took
       26 to 28 CPU-minutes a corner (block runs about 6, start-up 2.5, 55 to 57 conversions of about
       20 s). ``.ci/run`` on a clean clone of 13f01ba, with both faults mended, on 8 cores (one run a
       core, and signoff/fine_bank.toml run beside it for its first minutes): green, 2,750 s wall and
       231.2 CPU-minutes (user 13,757 s, system 114 s), spec 26 of 26 and faults 3 of 3 (the test-switch
       fault now gives 20.01 dB on the sndr row), last lines SIGNOFF PASS for signoff/adc.toml and for
       signoff/fine_bank.toml, every figure as in the run of 83ddf6a but held_coarse (1.768 against
       1.769 mV). Both runs are over the 200-minute budget, and a 2-core machine would need about 115
       of its 120 minutes; the budget stays open. ``.ci/run`` on a clean clone of c1d70a8 (the same
       circuits as 13f01ba; held_settling without the four measures that the selected-segment index
       replaced, and documents) with two runs at a time (``JOBS=2``, nothing else running beside it):
       green, 7,851 s wall and 247.5 CPU-minutes (user 14,737 s, system 113 s), spec 26 of 26 in
       6,889 s and faults 3 of 3 in 834 s, last lines SIGNOFF PASS for signoff/adc.toml and for
       signoff/fine_bank.toml, every figure of spec/values.csv the same as in the run of 13f01ba. The
       agreement walk took 21.2 CPU-seconds a conversion at ss and 21.7 at tt in this run, against 19.0
       and 18.2 in the run of 13f01ba on 8 cores, so the same walk measured 12% and 19% dearer. This is 131 minutes of
       wall time, more than a 2-core machine's 120, and about 48 CPU-minutes over the budget. Solver settings
       gave nothing (doc/design_notes.md, Benches): the time lies in the 421 whole-converter
       conversions of the staircases and the agreement walks and in their seven start-ups. The budget
       and the 2-core wall time stay open.
       The 8-core run of e3190c2 (documents only since c1d70a8) was green in 2,935 s and 240.2
       CPU-minutes (user 14,286 s, system 125 s). With every offset bisection at a 200 ps step limit
       instead of 50 ps (about 10 CPU-minutes less, doc/design_notes.md, Benches) and the Gray encoder
       with its sweep bench (about 4 CPU-minutes more), ``.ci/run`` on a clean clone of d8fd911 with two
       runs at a time (``JOBS=2``), nothing else running beside it: green, 5,612 s wall and 177.8
       CPU-minutes (user 10,576 s, system 90 s), spec 27 of 27 in 4,970 s and faults 3 of 3 in 550 s,
       last lines SIGNOFF PASS for signoff/adc.toml and for signoff/fine_bank.toml. This is inside the
       120 minutes and the 200 CPU-minutes. The agreement walk took 15.1 to 16.2 CPU-seconds a
       conversion (19.7 to 21.7 in the run of c1d70a8), so much of the gain is a quieter machine, and a
       day like that of c1d70a8 would put this tree near 230 CPU-minutes. The budget is met on this run
       without the room that that spread asks for. A JOBS=2 run of e7ae550 was started the same day and
       stopped after 31 minutes, when the Gray encoder replaced it.
       For this landing, ``.ci/run`` on a clean clone of d7e266c (d8fd911's circuits and benches, with the
       read time after a conversion made one constant and the crossings target running encoder_sweep)
       pinned to two cores (``taskset -c 0,1``) with ``JOBS=2``, as a 2-core machine runs it, empty HOME,
       nothing else running: green, 4,262 s wall (71.0 minutes) and 133.4 CPU-minutes (user 7,928 s,
       system 77 s), spec 27 of 27 in 3,708 s and faults 3 of 3 in 471 s, last lines SIGNOFF PASS for
       signoff/adc.toml and for signoff/fine_bank.toml, every figure of the spec's values the same as
       the 8-core run of c44bea1 the same day (1,724 s wall, 147.8 CPU-minutes). It cost less CPU time
       than that run and than the unpinned JOBS=2 run of d8fd911 on another day (177.8); the cause of
       the spread was not run apart.
       ``.ci/run`` on a clean clone of 24418ba (d7e266c's circuits, benches and logic; documents only
       since) run the same way, pinned to two cores with ``JOBS=2``, empty HOME, nothing else running:
       green, but 9,214 s wall (153.6 minutes) and 293.7 CPU-minutes (user 17,499 s, system 121 s), spec
       27 of 27 in 8,332 s and faults 3 of 3 in 699 s, last lines SIGNOFF PASS for signoff/adc.toml and
       for signoff/fine_bank.toml, every figure of the spec's values the same as the run of d7e266c. The
       agreement walk took 26.2, 27.1 and 29.1 CPU-seconds a conversion at tt, ss and ff (15.1 to 16.2
       in the run of d8fd911), so the same tree cost 2.2 times the CPU time of the run of d7e266c, with
       under 0.1% steal time read from /proc/stat. For this landing, the same kind of run of 053e407
       (documents only since 24418ba), right after it: green, 7,776 s wall (129.6 minutes) and 247.8
       CPU-minutes (user 14,759 s, system 108 s), spec 27 of 27 in 7,039 s and faults 3 of 3 in 601 s,
       last lines SIGNOFF PASS for signoff/adc.toml and for signoff/fine_bank.toml, every figure the
       same, the walk at 23.2, 22.6 and 20.0 CPU-seconds a conversion at tt, ss and ff. Both runs are
       past the 120 minutes and the 200 CPU-minutes; the budget stays open.
   * - S1
     - Every term of the model is a fixed shift of a transition level or Gaussian noise, so it gives the
       same SNDR at 11.9 MHz as near DC. A sampling switch of 0.3 kOhm at 0.1 V and 2 kOhm at 0.7 V on
       0.6 pF moves the tracking lag by 1 ns over the range, which gives a second harmonic near 4 mV rms
       at 11.9 MHz and about 32 dB, while a full-scale step still settles.
     - serious (SNDR row reads high)
     - The model gets an error term fitted from a transistor track-and-hold run at ss with the 11.9 MHz
       sine (held error against input value, slope and previous sample), applied to each sample.
     - The model bench runs the first 40 conversions of track_hold_sine at ss and fits the held error at
       the fine decision, against the column source, to the input's slope, slope times distance from
       mid-range, and the previous sample (adc_model/blocks.py); the model applies it to each sample of
       the SNDR run. At ss it carries the column's 1.1 ns lag (a delay, no SNDR) and -45 mV per V and V/ns
       of input-dependent lag, and leaves 0.1 mV rms unexplained.
   * - S2
     - valid was not defined. When the second self-test result is registered, ready rises while code still
       holds the test tap's 32, so a user who stores every code after ready takes that 32 as the first
       pixel and shifts the image by one. A level valid would also hide which clock holds the hold edge.
     - serious (image shifted by one pixel)
     - valid is high for one clock with each new code that comes from a column sample, and low during the
       self-test. The next hold edge comes three clocks after the code updates.
     - The staircase reads every code only where valid is high, so a shifted first pixel fails
       codes_tt. The sequencer's Icarus testbench (sequencer_bench, rows sequencer_bench and
       sequencer_reset) checks valid high for one clock with each column code and low through the
       self-test: 0 failures, 0 unknown outputs; 22 altered copies of the RTL were each caught.

   * - R8
     - The column switch's gate fell on a current ramp, so the switch opened 1 to 3 ns after track fell,
       later at lower inputs. An 11.914 MHz sine of 0.295 V through the 2 kOhm column left a second
       harmonic of 12 mV at ss, and the whole converter gave 27.5 dB of SNDR from its codes.
     - serious (SNDR row)
     - Flip-around track-and-hold (doc/front_end.md): the sampling instant is the opening of one NMOS at
       the summing node, whose both ends sit at the reference, and the input switches open after it.
     - track_hold_sine, own row th_residual (at most 1.0 mV rms after a sine fit), every corner. First
       design 8.54 mV at ss (SINAD 27.7 dB). Now 0.150 mV at ss, 0.053 mV at tt, 0.049 mV at ff
       (schematic). The bench prints each sample's input, previous input and held error for the model.
   * - R9
     - The hold buffer's offset (2.6 mV sigma) was not auto-zeroed, so about one die in twelve would put
       the code-32 centre outside code 32 and fault.
     - serious (missing-code yield row)
     - The flip-around stage stores the amplifier's offset on the hold capacitor.
     - track_hold_static, own rows th_offset_sigma (30 samples at ss, at most 0.8 mV) and th_column_error
       (within 1 mV at every corner). First design 2.56 mV sigma at ss and -0.9 to -2.2 mV. Now
       0.040 mV sigma at ss and 0.06 to 0.11 mV (schematic).
   * - R10
     - C32 drove the test switch from about 0.94 kOhm and the column from 2 kOhm, so the two paths split
       the switch charge differently.
     - serious (self-test bounds another pedestal)
     - The charge that sets the sample is that of the feedback switch, the same on both paths.
     - track_hold_static with the real ladder on c32, own row th_path_match (within 0.3 mV at every
       corner). First design -0.62 to -1.53 mV. Now -0.005 to 0.017 mV (schematic).
   * - R11
     - buffer_loop drove fb from an AC ground, so the output never carried the feedback network or the
       fine lines, and the row read 62.1 deg at ff.
     - serious (stability row read high)
     - buffer_loop breaks the loop in series between the summing node and the amplifier's inverting
       input, with the double injection, and carries the real ladder, multiplexer and both banks.
     - buffer_loop at every corner: track and four hold-phase loads, held put at 0.1047, 0.4047 and
       0.6953 V by a DC servo. The track loop first read 56.9 deg at ff; with a 0.66 pF Miller capacitor
       the worst is 65.9 deg (ff, track), 70.5 deg at tt, 76.0 deg at ss (schematic), and with the banks
       extracted 65.0 deg at ff, 69.6 deg at tt, 76.0 deg at ss (signoff run, R7; 75.7 deg at ss before the
       extracted fingers were joined).
   * - R12
     - autozero_loop ran with its plate half-floating on 3.5 kOhm; a fine comparator on held and a coarse
       comparator on a bare tap about double the gate node's capacitance.
     - serious (stability row read high)
     - autozero_loop runs four loads: fine on the 0.1 V tap through the multiplexer, fine on the top tap,
       fine with its plate on held from the real track-and-hold, coarse straight on T8.
     - autozero_loop at every corner, worst taken: 67.7 deg at ss (fine on the 0.1 V tap), 78.8 deg at
       tt, 83.3 deg at ff (schematic); on the extracted comparator 63.8 deg at ss, 75.1 deg at tt and 80.5 deg at ff with its fingers joined (signoff run of
       signoff/adc.toml, R7), and 64.8 deg at ss on Magic's netlist as it is (signoff run of
       signoff/fine_bank.toml).
   * - R13
     - With every code centre moved 3 mV down, codes near the segment edges read one low at every
       corner (43 codes at ff), because the held value sat low and the fine residue at the segment edges
       was over budget.
     - serious (margin of the codes rows, model agreement)
     - The flip-around stage removes the track-and-hold's static error, and the widened tap path brings
       the fine residue inside 0.3 mV.
     - th_static_error (worst of codes 0, 32 and 63, at most 1.2 mV): 0.29 mV at ss, 0.23 mV at tt,
       0.16 mV at ff (schematic). Fine-bank run: 0.275 mV at ss (extracted). The agreement bench
       walks the segment edges T8 to T56 with T1 and T63 on the whole converter at every corner
       (model_agreement, at most 0.15 LSB).
   * - R14
     - held_settling carried its own ladder, the loop benches their own cores and the offset bench a
       stand-in tap switch, so a drawn block would not reach those rows.
     - serious (extracted rows would simulate the schematic)
     - Every bench instantiates the listed cells and the netlists above them. The comparator and
       track_hold open their loops at their ports, and each instance joins them.
     - The staircase, held_settling, buffer_loop, comparator_offset, autozero_loop and the fine-bank run
       simulate the extracted comparator and fine bank through the layout keys of signoff/adc.toml, and
       signoff prints which cells stay schematic in each run. The extracted bank first failed
       held_settling (2.64 mV at ss, held rail beside held_on); the rails were reordered
       (doc/design_notes.md, Layout).
   * - R15
     - model_agreement judged the nine transitions that the model's kick term had been shaped on. Walked
       the same way at other transitions, the extracted converter put T31 0.225 LSB above the model at ss
       and 0.175 LSB at tt, and T57 0.175 LSB above it at ss. A read of any code at or above n also
       counted as crossing T(n).
     - serious (a specification row met only in-sample)
     - adc_model/agreement.py keeps one table of every level at which a block run puts held (the
       calibration set, codes 0, 7, 17, 22, 24, 27, 28, 31, 32, 41, 46, 56 and 63 and the levels 0.1, 0.4
       and 0.7 V), checks it against the decks themselves, and walks only transitions with neither
       neighbouring code in it: T4, T9 to T16, T20, T26, T30, T36, T40, T44, T48 to T55 and T58. The
       parameters and every predicted level are written to the run folder before the walk starts. A read
       other than n-1 or n fails the bench. Fine 8 decides none of the validation edges, because only
       T16, T40 and T48 pass the rule: on the second attempt's model fine 0 decides all three at tt, fine
       0 decides T16 and the coarse comparator T40 and T48 at ss, and the coarse comparator decides all
       three at ff. The bench prints each position that a half misses and what decides in its place.
     - model_agreement at tt, ss and ff on the 24 validation transitions (signoff sim, extracted
       comparator and fine bank). First attempt, the kick shares by direction with the reworked hold
       amplifier (R16, R17): 0.075 LSB at tt, 0.225 LSB at ss (T30), 0.125 LSB at ff. Second attempt, each
       fine comparator's mean from a bisection inside the whole fine bank (fine_bank_offsets,
       doc/design_notes.md, Model): 0.125 LSB at tt (T15), 0.175 LSB at ss (T9), 0.125 LSB at ff (T26).
       Third attempt, a trim of three terms (offset, slope with the place in the bank, slope with the
       level) fitted on five walks of the converter itself (T18, T23, T28, T42 and T46) before the model
       was frozen: 0.125, 0.225 (T48) and 0.125 LSB at tt, ss and ff; not kept (doc/design_notes.md,
       Model). The rise across a segment came from the ladder (R2, R17), and with the ladder widened the
       model of the second attempt, bank run included, lies within 0.075 LSB of the converter at tt, ss
       and ff over the 24 validation transitions (signoff sim of model_agreement at each corner,
       extracted; the trim on the widened ladder gave 0.125, 0.075 and 0.175 LSB, its level term
       extrapolated to T4). Met; the row has left signoff/pending.
   * - R16
     - The fine capacitors' kick on held seemed to depend on its direction (0.4% of (mean tap - held)
       left with held pushed up, 3.6% pulled down at ss), held_settling measured it only with the two
       full-scale steps, where level and direction go together, and read it against held at 39.9 ns.
     - serious (the model's transitions in half of each segment)
     - held_settling converts the centres of codes 17 and 22 and of 41 and 46, on both sides of the mean
       taps T20 and T44, and the model keeps one table of shares for held pushed up and one for held
       pulled down, read against the input plus track_hold_static's static error. Most of what the first
       shares held was the ring of R17, not a share.
     - held_settling at ss with the reworked hold amplifier (model bench, block runs): pushed up -0.58%
       to -1.22%, pulled down 0.63% to 1.03%, which is about 0.25 mV between held_settling's and
       track_hold_static's levels rather than a kick; with the old amplifier the same steps gave -2.1% to
       4.3% (doc/design_notes.md, Model). The shares are judged by the validation walk of R15.
   * - R17
     - The static error was one-sided at ss: with every code centre 3 mV lower, codes 12 to 15, 18 to
       23, 27 to 31, 37 to 40 and 48 read one low, and T31 was about 3.5 mV late.
     - serious (margin of the codes rows)
     - Held rang at about 700 MHz for 5 ns after each capacitor landing, because the nulling resistor put
       the zero below the output pole and left 4 dB of gain margin. The output stage now carries 1.8 mA
       and the zero sits near 600 MHz (H1 to H5 below): gain margin 8.9 to 15.5 dB at tt, ss and ff.
       Then the ladder's units went to four times the width (0.633 mA at tt), which takes the fine
       auto-zero's common residue off the taps (R2).
     - Own row transition_error (the transistors' worst validation transition against the ideal
       quantiser, at most 1.6 mV, every corner) from the agreement walk: 1.63 mV at tt, 3.17 mV at ss,
       1.54 mV at ff, each at T30 (signoff sim of model_agreement, extracted), after the first attempt,
       the reworked hold amplifier. The largest part was the fine comparators' decision rising with
       their place in the bank, which came from the residue of the fine auto-zero on the ladder's
       Thevenin resistance. Second attempt, the ladder's units four times as wide (0.633 mA at tt):
       1.36 mV at tt, 1.65 mV at ss (T20), 1.25 mV at ff (signoff sim of model_agreement, extracted);
       a walk of the same circuit from other starting levels read 1.43, 1.59 and 1.26 mV, within the
       walk's 0.47 mV step. Every validation transition at ss lay 0.8 to 1.65 mV late, most of it the
       fine comparators' systematic offset after auto-zero (1.03 mV at ss, extracted). Third attempt,
       copies of the tap and held switches on the reference plate switched with the signal plate's
       phases (drawn; DRC, LVS and extraction clean): the lone comparator's offset went from +0.41 to
       +1.03 mV to -0.41 to +0.09 mV on the 0.1, 0.4 and 0.7 V taps at tt, ss and ff (comparator_offset
       deck moved onto each tap, run by hand, extracted), and transition_error to 0.67 mV at tt and
       0.77 mV at ff with model_agreement 0.075 LSB at both (signoff sim of model_agreement, extracted).
       At ss the converter moved only about 0.6 mV (+0.1 to +1.05 mV over the transitions walked), the
       model, which takes the lone comparator's mean, fell about 1 mV below it (T50 more than 0.15 LSB
       off), and the walk stopped on a stray code from a late fine decision (doc/design_notes.md,
       Comparator and Model). Not kept. Missed at ss after three recorded attempts and listed in
       signoff/pending with the second attempt's figures, those of the design as it stands. Own row
       buffer_gain_margin (at least 6 dB, every corner): 8.9 dB at ss, 10.3 dB at tt, 12.1 dB at ff.
   * - R18
     - hold_noise ran its hold phase with Vtrack at 0, where sum has no DC path, so .noise linearised an
       open amplifier and gave 0.031 mV rms at held, below the kT/C of held's own load.
     - moderate (the noise estimate of the model and the datasheet)
     - A 1 GH inductor from held to sum closes the loop at DC only, the deck prints held's operating
       point, and the block run refuses the figure when held is more than 5 mV from the reference.
     - hold_noise at ss with the reworked amplifier: held 0.25 mV from the reference, 0.43 mV rms at
       held in hold and 0.22 mV across C_H in track (estimates from .noise, schematic); 0.59 mV rms in
       hold with the old amplifier.
   * - R19
     - The model's sigmas came from ten samples, the coarse comparators took the fine comparator's sigma
       at fine timing, the coarse run kept the multiplexer in series, and the ladder's mismatch was left
       out.
     - moderate (yield row)
     - 30 fixed-seed samples of one deck that bisects a fine comparator through the multiplexer with the
       fine phases and a coarse comparator straight on T32 with the coarse phases, and reads the ladder's
       taps; the kit's res_high_po mismatch section draws each die's units.
     - model bench at ss (seeds 1001 to 1030): fine 0.345 mV, coarse 0.445 mV, held error 0.070 mV,
       ladder unit 1.02% (T32 0.45 mV sigma); yield 100% of 1,000 dies, lowest SNDR of 100 dies
       37.19 dB (reworked amplifier), and 36.33 dB with each fine comparator's mean from the bank run
       (signoff sim of model at ss). Seeds 2001 to 2030 give 0.567 mV for the fine comparator, which
       keeps the yield at 100% (doc/design_notes.md, Model). With the ladder's units four times as wide
       (same seeds): fine 0.333 mV, coarse 0.463 mV, held error 0.070 mV, ladder unit 0.515%; yield
       100%, lowest SNDR of 100 dies 37.15 dB (signoff sim of model at ss).
   * - R20
     - The hold amplifier missed two crossings after three Miller-capacitor sizings: 56.0 deg at
       ss_passives_low, and held 4.57 and 4.63 mV off at the coarse strobe at ss_hot and
       ff_passives_high.
     - moderate (rows outside the specification's corners)
     - The output stage and zero of R17, the tail at 250 uA to lower the crossing, and S_fb at W = 4 um
       for the track loop's own pole-zero pair (H1 to H5 below).
     - Crossing runs (benches/crossings.toml, schematic hold amplifier, extracted banks): buffer_stability
       62.7 deg at ss_passives_low, 68.3 at ff_low_supply, 76.7 at ss_hot, 82.0 at ff_passives_high;
       held_coarse 2.82, 0.42, 0.34 and 3.74 mV. Both crossing rows are closed (R5). Run again with the
       widened ladder (signoff sim of benches/crossings.toml, buffer_loop and held_settling at the four
       crossings): buffer_stability 62.7, 68.3, 76.7 and 82.0 deg, held_coarse 2.82, 0.42, 0.34 and
       3.74 mV, the same to the digits shown; the other crossing benches and staircases were not run
       again.
   * - R21
     - A fine decision that regenerates slowly is caught mid-change. The code register takes the
       encoder 2.5 ns after the fine strobe. At ss, with the input close to a fine comparator's trip point,
       the agreement walk read 51 while walking T50 (comparator with switched reference-plate copies), and
       with the comparator as drawn read 63 at 0.551231 V while walking T48, where only 47 and 48 belong,
       once the model's bank offsets had moved by one bisection step (62.5 uV).
     - serious (a code far from its input, as a bright or dark pixel; CI green only while the walk's
       inputs miss a slow decision)
     - The encoder gives the code in Gray, each fine output reaching only the bit that changes at its
       own transition, and the sequencer registers the Gray code at 40 ns and the binary code and valid
       one clock later (doc/gray_code.md; review G1 to G8 below).
     - The agreement walk fails on any read other than n-1 or n (tests/test_agreement.py). Own row
       encoder_one_bit (encoder_sweep, every corner): each fine output swept across the supply in each
       segment moves only its own bit, 0 bits at tt, ss and ff; the binary encoder gave 221 at tt.
       signoff sim of model_agreement at ss with the Gray encoder and 200 ps bisections: 61 conversions and
       no stray read (model_agreement 0.125 LSB and transition_error 1.77 mV, both at T58). Its inputs
       differ from those of the run that read 63 (the model's T48 at 550.600 against 550.762 mV), so that
       input was not repeated. With the Gray encoder the crossing runs (R5) were run again on 649f99a:
       encoder_one_bit 0 bits and both crossing staircases 0 code errors.

Review of the flip-around front end
-----------------------------------

A fresh reviewer read the specification, the architecture and doc/front_end.md, worked cases by hand and in
small runs of the kit's devices, and reported the findings below. The plan was changed before the circuit
was built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - F1
     - A reference filtered from C32 (50 kOhm, 1 pF) integrates the fine capacitors' charge when they
       land on T32 to T40 at the tap phase, so the reference moved by 0.29 mV between sampling and
       decision for a repeated code 32 and by 0.7 mV when codes 32 and 39 alternate.
     - serious (static error, self-test margin)
     - The reference is a divider of two res_high_po from vrefl and vrefh with 3.3 pF, on a node that no
       switched capacitor touches.
     - held_settling prints reference_move_mv, own row th_reference_move (at most 0.05 mV, every
       corner): 0.014 mV at ss, 0.025 mV at ff (schematic); 0.017 to 0.029 mV with the banks extracted
       (signoff run, R7). 2 pF gave 0.052 mV at ff (schematic).
   * - F2
     - Moved onto held at 15.3 ns, while held still sits at the reference, the coarse gates jump by
       (0.405 V - T(8c)) x 0.87, up to 0.2 V, and the preamplifiers are still recovering at 20 ns.
     - serious (codes rows near the coarse thresholds)
     - The coarse capacitors stay on their taps until 17.5 ns and move at 17.8 ns. Their own kick on held
       then left 10 to 24 mV at a 20 ns strobe, so the coarse strobe moved to 22.5 ns, the segment
       register to 25 ns and the fine phases by 2.5 ns.
     - held_settling, own row held_coarse (held within 4 mV at the coarse strobe, ss): 2.17 mV on the
       schematic, 2.49 mV with the banks extracted (signoff run, R7). The staircase rows at every
       corner. The model's coarse path takes held at the coarse strobe from
       held_settling's two steps (a constant and a share of the step from mid-range) and the coarse
       comparator's mean offset from a bisection with the coarse phases (adc_model/blocks.py).
   * - F3
     - The output device has a gm/gds of about 4 near 0.1 V, so a 250 MHz amplifier reaches 56 to 61 dB
       of loop gain there, not 70 dB, and the finite-gain error at the code-0 centre is 0.3 to 0.6 mV.
     - serious (static error near code 0)
     - The folded cascode carries the gain at 0.1 V, and the static budget takes the measured term.
     - buffer_loop prints the DC loop gain in hold at 0.1047 V: 62.9 dB at ff, 70.3 dB at tt, 76.3 dB at
       ss. th_static_error at code 0: 0.10 mV or less (schematic).
   * - F4
     - In hold, sum has no DC path, so buffer_loop's operating point would sit at the reference in every
       hold case and report the 0.4 V loop three times.
     - minor (stability row)
     - A DC servo through 1 GH sets held at each target, and the bench reports held's distance from it.
     - buffer_loop, every case within 5 mV of its target (the bench prints servo_error_mv otherwise).
   * - F5
     - With a bench source on c32, the test path's switch charge returning into the ladder after the
       sampling instant is missed, which is most of the 0.3 mV path limit.
     - minor (th_path_match)
     - track_hold_static takes c32 and the reference from the real ladder and divider.
     - th_path_match at every corner, above.
   * - F6
     - The dummy's drive was not specified. A slow fall or a dummy early by 20 ps leaves 0.6 to 1.0 mV.
     - minor (static error)
     - S_fb is driven by its own inv_4, and the dummy from the next inverter, so it turns on after S_fb
       is off. A planted fault (the dummy on S_fb's own gate) gives 5.0 to 8.4 mV and is caught by
       th_column_error.
     - th_column_error and th_static_error at every corner, above; the planted fault
       track_hold_dummy_in_phase in CI.
   * - F7
     - The amplifier's own noise is sampled twice in a flip-around stage, about 0.45 mV rms at held
       against 0.09 mV of kT/C.
     - minor (SNDR and yield budgets)
     - The model takes the held noise from .noise runs of the amplifier in both loops, labelled as an
       estimate.
     - The model bench runs benches/hold_noise.sp (.noise across C_H in track and at held in hold) and
       adds the root sum of squares less the kT/C of C_H, which the model adds itself: 0.22 mV rms at ss,
       an estimate, against the hand estimate of 0.45 mV.

Review of the reworked hold amplifier
-------------------------------------

The hold amplifier's output stage and compensation were changed for R17 and R20: the output load from 0.9 to
1.8 mA, the nulling resistor from about 1 kOhm to about 0.5 kOhm, the tail from 300 to 250 uA, and S_fb
from W = 2 to 4 um (doc/design_notes.md, Track-and-hold and hold buffer). A fresh reviewer read the
specification, the architecture and the proposed change, and nothing else of the project, worked cases by
hand and in small runs of the kit's devices, and reported the findings below before the change was committed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - H1
     - S_fb at W = 4 um buys only 3 to 4 deg in the track loop, because its pole with C_H lies at 330 to
       410 MHz (0.67 to 0.84 kOhm at ss), not at the crossing, while its half-size dummy over-cancels a
       charge that grows with width and gate fall time: by the reviewer's decks about 0.65 mV at ff with a
       50 ps fall and 1.2 mV with a 200 ps fall, against the plan's 1.2 mV track-and-hold line.
     - moderate
     - None in the circuit. S_fb keeps its own inv_4 driver, and the static error is measured with the
       real drive: 3.5 deg gained at ss_passives_low (57.9 against 54.4 deg, buffer_loop), and the
       residue stays well inside the line. The comment in netlist/track_hold.spice no longer claims a pole
       on the crossing.
     - track_hold_static, schematic: th_static_error 0.42 mV at ss (0.29 with W = 2 um), 0.30 mV at ff,
       0.27 to 0.49 mV at the four crossings; th_column_error 0.20 mV at ss, -0.18 mV at ff; th_path_match
       0.02 to 0.08 mV everywhere.
   * - H2
     - At 1.8 mA the output device runs at 4 uA/um, so at held = 0.09 V its Vdsat (95 mV at ss, 70 C)
       leaves saturation and the second stage's gain falls by about 2 dB, which takes the open-loop gain
       at 0.1 V towards the plan's 60 dB.
     - moderate
     - None now: the DC loop gain at 0.1047 V is measured in every hold case. A wider output device (about
       675 um) would restore about 2 dB at the cost of more capacitance on stage1, and is left for a later
       change with its own loop runs.
     - buffer_loop, lowest DC loop gain (hold at 0.1047 V): 60.7 dB at ff, 67.5 dB at tt, 72.7 dB at ss,
       60.3 dB at ff_low_supply (62.9 dB at ff before). The static error at the code-0 centre
       (track_hold_static, nominal) is 0.02 mV at ss and -0.30 mV at ff, inside th_static_error's 1.2 mV.
   * - H3
     - The power sum counted the tail cut as a saving, but the first stage draws the folding sinks'
       2 x 225 uA whatever the tail, so the change adds 0.9 mA (1.62 mW).
     - minor
     - The power figures are the staircase's measured ones.
     - staircase, analog power at tt: 6.40 mW (4.77 mW before), 5.81 mW at ss, 6.99 mW at ff, against 9 mW.
   * - H4
     - The tail (250 uA) still exceeds a folding sink (225 uA), so a full-scale hold step, which moves sum
       by about 0.26 V, steers the whole tail and cuts one cascode off; the sinks, not the tail, set the
       slew rate.
     - minor
     - None: the comment on the tail now says what it does (it lowers the crossing), and the full-scale
       steps in both directions are run.
     - held_settling at ss, -10 C, full-scale steps both ways: 0.086 mV 12 ns after the hold edge (row
       held_settling, 1.5 mV), 1.77 mV at the coarse strobe (held_coarse, 4 mV).
   * - H5
     - The evidence for the kick came from a first cut with the old tail and S_fb, held at the coarse strobe
       was not run at ss, 70 C with high passives, and the track loop was not run on the code-32 path.
     - minor
     - Runs of the final design.
     - held_settling at ss with the kick steps (codes 17, 22, 41, 46) feeds the model's kick shares, and
       the agreement bench checks them on transitions that no run was fitted on (R15). held_coarse at
       ss_hot (ss, 1.7 V, 70 C, high passives): 2.82 mV. The track loop on the test path is not run:
       buffer_loop closes the column path, whose 2 kOhm source is the higher of the two.

Review of the Gray code
-----------------------

For R21 the encoder was changed to give the code in Gray and the sequencer to register it before turning
it into binary (doc/gray_code.md). A fresh reviewer read the specification, the architecture and the first
form of that plan, and nothing else of the project, worked the cases by hand and in a small script, ran no
circuit, and reported the findings below before the change was committed. The first form decoded the Gray
register on the way to the pins; G1 changed that.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - G1
     - Decoded after the register, the code reaches the pins through up to five XORs after valid has
       risen, and a late Gray bit 5 moves all six binary bits while a reader samples them.
     - moderate
     - The binary code is registered one clock after the Gray register, and valid with it.
     - Sequencer bench: code and valid one clock later in the reference model, 0 failures. The flow's
       setup and hold rows time the code register to the pins against the 1 ns output delay on code,
       valid, ready and fault.
   * - G2
     - A segment-0 term built from G(8s - 1) would start from G(63) and read 63 for an input in code 0.
     - moderate
     - Segment 0 has terms of its own, and ignores fine 0.
     - logic_decode reads 0 in segment 0 with no fine output high (decode_errors 0 at tt, ss and ff);
       encoder_sweep moves no bit with fine 0 swept in segment 0 or fine 8 in segment 7.
   * - G3
     - A check at exactly half the supply can pass a build in which a fine output reaches two bits
       through gates of different thresholds.
     - moderate
     - Own row encoder_one_bit: each fine output swept from 0 V to the supply in 20 mV steps in each
       segment, every other bit within a tenth of the supply of its rail and the moving bit crossing half
       the supply once, at every corner.
     - encoder_sweep: 0 bits at tt, ss and ff; the binary encoder 221 bits at tt. An XOR of fine 3 with
       its own buffered copy, ORed into bit 1, passes, its window being narrower than a step; this limit is
       stated in doc/gray_code.md.
   * - G4
     - With the binary decoded in RTL, an x on Gray bit b makes binary bits b to 0 unknown, so a check of
       one unknown bit at the pins cannot pass. The Gray register needs a reset.
     - minor
     - That check was dropped from the plan. gray, code and their pipeline flags are reset with the
       sequencer.
     - Sequencer bench: unknown outputs after reset 0. The testbench drives gray_in to x outside its
       window, so a code taken at a wrong edge would read x; no such mutant was run.
   * - G5
     - The old constant 6'd32 left in place compares with G(63), and every die would fault.
     - minor
     - TEST_GRAY = 6'b110000.
     - Sequencer bench with 6'd32 in place (hand run, not kept): 1,097 failures. With valid at the old
       clock: 90 failures.
   * - G6
     - The agreement walk's transitions never show a late decision on Gray bits 1, 2 and 4.
     - minor
     - None needed: the review read an older list of walked transitions.
     - The 24 validation transitions cover bit 0 (T9, T11, T13, T15, T49 to T55 odd), bit 1 (T10, T14,
       T26, T30, T50, T54, T58), bit 2 (T4, T12, T20, T36, T44, T52), bit 3 (T40) and bit 4 (T16, T48);
       none changes bit 5, since T32 is a calibration level. encoder_sweep covers all 72 pairs of segment
       and fine output.
   * - G7
     - The plan's segment_decoder row takes the coarse thermometer on the falling edge at 22.5 ns, where
       its timing table says 25 ns.
     - minor
     - The sequencer raises seg_capture at 25 ns (slot 5), as the timing table says; the plan's row is
       left as it is.
     - Sequencer bench checks seg_capture in its half periods.
   * - G8
     - One wrong fine output can move the code by up to 17 codes with Gray, where a bubble before moved it
       by one.
     - minor
     - None: a wrong decision needs more than one LSB of overdrive, so only a faulty comparator makes
       one, and the self-test is the place to catch it. Stated in doc/gray_code.md.
     - The model's stuck-output table moved with the encoding (model bench at ss in the CI run of
       d8fd911, datasheet): the code-32 self-test raises fault for 12 of the 32 single stuck outputs and
       passes 20, against 15 and 17 before. Fine 3 stuck at 1, for one, now passes with 16 codes lost.

Results of the review runs
--------------------------

Ladder run (R4), ``make ladder_run``, schematic. At tt, ss and ff, each at -10 C, 27 C and 70 C, unit 32
equals the mean of the other units and C32 lies at the midpoint of T32 and T33 to within the bench's
0.1 uV resolution, because every unit and both halves of unit 32 are made of the same resistor. The
ladder current with the widened units (W = 22.92 um) is 0.626 to 0.639 mA at tt, 0.553 to 0.565 mA at ss
and 0.725 to 0.739 mA at ff (0.158 to 0.186 mA with the first units).

Fine-bank run (R1, R2), ``make fine_bank_run``, extracted comparator and fine bank, with the widened tap path,
the timing of doc/front_end.md and the widened ladder (W = 22.92 um units). Largest tap-side error of the nine
fine capacitors as their auto-zero ends (32.4 ns), in mV, budget 0.3 mV:

.. list-table::
   :header-rows: 1

   * - Code
     - tt, rising step
     - tt, after 0 and 63 alternating
     - ss, rising step
     - ss, after 0 and 63 alternating
     - ff, rising step
     - ff, after 0 and 63 alternating
   * - 0
     - 0.043
     - 0.047
     - 0.089
     - 0.083
     - 0.026
     - 0.029
   * - 24
     - 0.056
     - 0.060
     - 0.139
     - 0.127
     - 0.030
     - 0.034
   * - 31
     - 0.049
     - 0.046
     - 0.070
     - 0.079
     - 0.028
     - 0.024
   * - 32
     - 0.062
     - 0.066
     - 0.171
     - 0.156
     - 0.031
     - 0.035
   * - 39
     - 0.057
     - 0.053
     - 0.077
     - 0.088
     - 0.032
     - 0.029
   * - 60
     - 0.065
     - 0.060
     - 0.299
     - 0.260
     - 0.036
     - 0.031
   * - 63
     - 0.097
     - 0.093
     - 0.133
     - 0.154
     - 0.050
     - 0.046

With the first ladder (W = 5.73 um units) the same run gave at most 0.105 mV at tt, 0.275 mV at ss (code 60)
and 0.054 mV at ff. The widened ladder lowered most entries, but at ss code 60 rose from 0.275 to 0.299 mV
and code 0 from 0.086 to 0.089 mV, inside the budget with 0.001 mV to spare at code 60. Why those two rose
was not looked into.

The first landing's schematic run, with W = 2 um switches in the tap path and the auto-zero ending at 30 ns,
left 0.66 mV at ss (code 60) and 0.24 mV at tt. A third resistor a ladder unit (0.21 mA at ss) gave
0.658 mV, so the ladder's Thevenin resistance was not what limited the residue; the series resistance of
the multiplexer NMOS and the comparator's tap switch at the top of the range was. Widening them to 4 and
6 um brought the schematic to 0.21 mV at ss (doc/design_notes.md, fine-bank residue).

Crossings (R5), ``make -j 4 crossings`` (benches/crossings.toml), run outside CI. ss_hot is ss at 1.7 V and
70 C with high passives, ff_low_supply ff at 1.7 V and 70 C with low passives, ss_passives_low ss at 1.7 V
and -10 C with low passives, ff_passives_high ff at 1.9 V and 70 C with high passives. Each bench runs once
at each crossing, mismatch rows with their 30 samples. held_settling, buffer_loop, autozero_loop,
comparator_offset, fine_bank and the staircase simulate the extracted comparator and fine bank; the
track-and-hold benches, the ladder and the logic are schematic.

.. list-table::
   :header-rows: 1

   * - Figure (row, limit)
     - ss_hot
     - ff_low_supply
     - ss_passives_low
     - ff_passives_high
   * - th_residual (1.0 mV)
     - 0.169
     - 0.107
     - 0.120
     - 0.056
   * - th_offset_sigma (0.8 mV)
     - 0.039
     - 0.050
     - 0.050
     - 0.038
   * - th_column_error (1.0 mV)
     - 0.114
     - 0.118
     - 0.168
     - 0.041
   * - th_path_match (0.3 mV)
     - 0.020
     - 0.016
     - 0.039
     - 0.006
   * - th_static_error (1.2 mV)
     - 0.280
     - 0.214
     - 0.261
     - 0.213
   * - held_settling (1.5 mV)
     - 0.223
     - 0.159
     - 0.172
     - 0.508
   * - held_coarse (4 mV)
     - **4.57, missed**
     - 0.75
     - 0.96
     - **4.63, missed**
   * - th_reference_move (0.05 mV)
     - 0.017
     - 0.029
     - 0.036
     - 0.015
   * - buffer_stability (60 deg), worst case
     - 73.3
     - 63.4
     - **56.0, missed (track)**
     - 81.1
   * - autozero_stability (60 deg), worst case
     - 72.1
     - 77.3
     - 70.6
     - 80.3
   * - offset_sigma (1.5 mV), 30 samples
     - 0.64
     - 0.84
     - 0.79
     - 0.70
   * - fine-bank residue (0.3 mV)
     - 0.240
     - 0.087
     - 0.136
     - 0.104
   * - decode_errors (0)
     - 0
     - 0
     - 0
     - 0
   * - ladder current (mA)
     - 0.140
     - 0.183
     - 0.187
     - 0.139
   * - staircase code errors (0), ready, power
     - 0, 0.793 us, 4.45 mW
     - 0, 0.793 us, 4.59 mW
     - not run
     - not run

The table above is the hold amplifier before its rework. With the reworked amplifier (1.8 mA output
stage, 0.5 kOhm zero resistor, 250 uA tail, S_fb at W = 4 um) the benches that it moves were run again at
the four crossings (signoff sim of benches/crossings.toml, schematic hold amplifier, extracted banks):

.. list-table::
   :header-rows: 1

   * - Figure (row, limit)
     - ss_hot
     - ff_low_supply
     - ss_passives_low
     - ff_passives_high
   * - th_residual (1.0 mV)
     - 0.163
     - not run
     - not run
     - not run
   * - th_column_error (1.0 mV)
     - 0.162
     - 0.075
     - 0.263
     - -0.082
   * - th_path_match (0.3 mV)
     - 0.047
     - 0.076
     - 0.056
     - 0.073
   * - th_static_error (1.2 mV)
     - 0.421
     - 0.310
     - 0.486
     - 0.268
   * - held_settling (1.5 mV)
     - 0.153
     - 0.077
     - 0.111
     - 0.299
   * - held_coarse (4 mV)
     - 2.82
     - 0.42
     - 0.34
     - 3.74
   * - th_reference_move (0.05 mV)
     - 0.004
     - 0.014
     - 0.021
     - 0.008
   * - buffer_stability (60 deg), worst case
     - 76.7
     - 68.3
     - 62.7 (track)
     - 82.0
   * - buffer_gain_margin (6 dB), worst case
     - 9.6
     - 12.2
     - 10.3
     - 10.6
   * - staircase code errors (0), ready, power
     - 0, 0.793 us, 5.99 mW
     - 0, 0.793 us, 6.06 mW
     - not run
     - not run

Every row is met at every crossing. The comparator, the ladder and the logic did not change then, so
autozero_loop, comparator_offset, the fine-bank run, logic_decode and the ladder run were not run again
with that table.

Every crossing bench, encoder_sweep and both crossing staircases were run again on 649f99a, with the
ladder's units four times as wide, the Gray encoder and the sequencer that registers it, and the joined
fingers of the drawn blocks (``make -j 6 -k crossings`` on a clean clone, and ``signoff sim
benches/crossings.toml encoder_sweep`` at each crossing; 2026-12-25). The hold amplifier, the comparator
and the fine bank are those of the tables above. Each bench ran once at each crossing, mismatch rows with
their 30 fixed-seed samples; the comparator and the fine bank are extracted, the rest schematic. All 68
rows that signoff printed were met.

.. list-table::
   :header-rows: 1

   * - Figure (row, limit)
     - ss_hot
     - ff_low_supply
     - ss_passives_low
     - ff_passives_high
   * - th_residual (1.0 mV)
     - 0.162
     - 0.109
     - 0.116
     - 0.056
   * - th_offset_sigma (0.8 mV)
     - 0.047
     - 0.060
     - 0.055
     - 0.047
   * - th_column_error (1.0 mV)
     - 0.162
     - 0.075
     - 0.263
     - -0.083
   * - th_path_match (0.3 mV)
     - 0.066
     - 0.096
     - 0.099
     - 0.043
   * - th_static_error (1.2 mV)
     - 0.421
     - 0.310
     - 0.485
     - 0.261
   * - held_settling (1.5 mV)
     - 0.155
     - 0.079
     - 0.121
     - 0.299
   * - held_coarse (4 mV)
     - 2.82
     - 0.42
     - 0.34
     - 3.74
   * - th_reference_move (0.05 mV)
     - 0.004
     - 0.014
     - 0.021
     - 0.008
   * - buffer_stability (60 deg), worst case
     - 76.7
     - 68.3
     - 62.7 (track)
     - 82.0
   * - buffer_gain_margin (6 dB), worst case
     - 9.6
     - 12.2
     - 10.3
     - 10.6
   * - buffer_servo (5 mV), worst case
     - 0.12
     - 0.63
     - 0.35
     - 1.05
   * - autozero_stability (60 deg), worst case
     - 70.4
     - 77.5
     - 69.2
     - 80.7
   * - offset_sigma (1.5 mV), 30 samples
     - 0.52
     - 0.75
     - 0.68
     - 0.58
   * - fine-bank residue (0.3 mV), largest tap-side error of its 126 readings
     - 0.220
     - 0.081
     - 0.126
     - 0.083
   * - decode_errors (0)
     - 0
     - 0
     - 0
     - 0
   * - encoder_one_bit (0), 72 sweeps
     - 0
     - 0
     - 0
     - 0
   * - ladder current (mA)
     - 0.553
     - 0.725
     - 0.740
     - 0.553
   * - staircase code errors (0), ready, power
     - 0, 0.793 us, 6.26 mW
     - 0, 0.793 us, 6.41 mW
     - not run
     - not run

The whole-converter agreement walk (model_agreement, transition_error) was not run at the crossings.

Before the rework two rows missed at the crossings:

- buffer_stability at ss_passives_low: the track loop has 56.0 deg. Slow devices lower the output
  pole while the low MIM corner shrinks the Miller capacitor, so the loop crosses unity at 219 MHz instead
  of about 190 MHz. Three attempts on buffer_loop at that crossing (doc/design_notes.md): a longer zero
  resistor gave 56.5 deg, a shorter one 52.9 deg, and a Miller capacitor of 20 x 20 um 65.0 deg, but that
  capacitor left held 5.8 mV off at the coarse strobe at ss (own row held_coarse, 4 mV) and 9.5 mV at
  ss_hot, so it was not taken.
- held_coarse at ss_hot and ff_passives_high: held is 4.57 and 4.63 mV off at the coarse strobe after the
  coarse capacitors' kick, against the 4 mV share of the coarse tolerance that the plan gives it. The
  overrange covers one LSB (9.4 mV) less the coarse comparators' offsets, and the staircase at ss_hot lost
  no code. Three attempts on held_settling at both crossings (doc/design_notes.md): a Miller capacitor of
  20 x 20 um gave 9.48 and 9.77 mV, a zero resistor of 5 x 18 um 8.62 and 6.51 mV, and a Miller capacitor
  of 17 x 17 um 2.76 and 2.78 mV, but that capacitor left buffer_stability at 60.7 deg at ff, 0.7 deg from
  the specification's limit, and 51.0 deg at ss_passives_low, so it was not taken.
