Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the specification and the
plan and worked concrete cases through it by hand. Each accepted finding is listed below with the fix that
the plan now carries and the run that covers it. The last column says whether that run has been made and
what it gave. A second set of cases (S1, S2) was found later by reading the plan and the specification.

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
     - Fine-bank run (``make fine_bank_run``): tap-side error of each fine capacitor at 30 ns for codes
       0, 24, 31, 32, 39, 60 and 63, after a rising step and after alternating codes 0 and 63, at ss and
       tt. Not run yet. The staircase rows cover it at the converter level.
   * - R2
     - The fine auto-zero time constant left out the ladder. The nine capacitors sit on adjacent taps, so
       their common charge flows through the ladder's Thevenin resistance (0.94 kOhm at mid-scale,
       1.05 kOhm with high resistors), which gives tau_cm = tau_branch + 9 R_th C_c, about 1.5 ns. With a
       3.5 ns window a segment-edge code kept about 3.3 mV of its 33 mV mean step.
     - serious (codes 16, 23, 24, 31, 32, 39, 40, 47 at ss)
     - The hold edge moves to 15 ns and C_H to about 0.5 pF, so the fine auto-zero runs from 22.8 to
       30 ns and leaves about 0.27 mV. If the fine-bank run shows more than 0.3 mV, the ladder current
       rises towards 0.6 mA, which stays inside the power limit.
     - Fine-bank run at ss and tt, at most 0.3 mV. Not run yet. Transitions T31 and T32 in the model's
       agreement bench, which is not built yet.
   * - R3
     - The self-test needs the code-32 centre to land in code 32. The hold buffer's offset is not
       auto-zeroed, so with 1.5 mV comparator sigma and up to 3.7 mV of static error, 3% to 25% of
       otherwise good dies would read 31 or 33 on every try and raise fault.
     - serious (good dies never become ready)
     - Design to a residual offset sigma of 1.0 mV and a buffer offset sigma of 0.8 mV, with at most 1 mV
       systematic at T32 and T33. The model runs the self-test on every die and counts a die that faults
       as a failed die.
     - Model at ss: fraction of 1,000 dies that fault, and the missing-code yield. The model is not built
       yet. The comparator's offset bench runs in CI (offset_sigma).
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
     - held_settling and the staircase at ss, 1.7 V, 70 C and at ff, 1.7 V, as make targets. Not run yet.
   * - R6
     - The SNDR budget used the average die, but the row takes the lowest of 100. The fine offsets repeat
       in every segment, so the 99th-percentile die's offset pattern is 2.33 mV rms at 1.5 mV sigma, which
       leaves 34.4 dB.
     - serious (no margin on the SNDR row)
     - Design to 1.0 mV sigma (35.9 dB on the worst die), budget on the 99th-percentile die and include
       code-dependent static error.
     - The model prints every die's SNDR and offset rms, and a model test forces sigma to 1.5 mV. Not built
       yet.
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
   * - S1
     - Every term of the model is a fixed shift of a transition level or Gaussian noise, so it gives the
       same SNDR at 11.9 MHz as near DC. A sampling switch of 0.3 kOhm at 0.1 V and 2 kOhm at 0.7 V on
       0.6 pF moves the tracking lag by 1 ns over the range, which gives a second harmonic near 4 mV rms
       at 11.9 MHz and about 32 dB, while a full-scale step still settles.
     - serious (SNDR row reads high)
     - The model gets an error term fitted from a transistor track-and-hold run at ss with the 11.9 MHz
       sine (held error against input value, slope and previous sample), applied to each sample.
     - Not built yet: the model and its track-and-hold sine run stand in signoff/pending.
   * - S2
     - valid was not defined. When the second self-test result is registered, ready rises while code still
       holds the test tap's 32, so a user who stores every code after ready takes that 32 as the first
       pixel and shifts the image by one. A level valid would also hide which clock holds the hold edge.
     - serious (image shifted by one pixel)
     - valid is high for one clock with each new code that comes from a column sample, and low during the
       self-test. The next hold edge comes three clocks after the code updates.
     - The staircase reads every code only where valid is high, so a shifted first pixel fails
       codes_tt. The sequencer's own self-checking bench is not built yet.

Results of the review runs
--------------------------

Ladder run (R4), ``make ladder_run``, schematic. At tt, ss and ff, each at -10 C, 27 C and 70 C, unit 32
equals the mean of the other units and C32 lies at the midpoint of T32 and T33 to within the bench's
0.1 uV resolution, because every unit and both halves of unit 32 are made of the same resistor. The
ladder current is 0.158 to 0.161 mA at tt, 0.140 to 0.143 mA at ss and 0.183 to 0.186 mA at ff.

Fine-bank run (R1, R2), ``make fine_bank_run``, schematic, with two resistors a ladder unit (0.16 mA).
Largest tap-side error of the nine fine capacitors at 30 ns, in mV:

.. list-table::
   :header-rows: 1

   * - Code
     - tt, rising step
     - tt, after 0 and 63 alternating
     - ss, rising step
     - ss, after 0 and 63 alternating
   * - 0
     - 0.095
     - 0.101
     - 0.192
     - 0.181
   * - 24
     - 0.158
     - 0.166
     - 0.345
     - 0.322
   * - 31
     - 0.152
     - 0.145
     - 0.261
     - 0.281
   * - 32
     - 0.174
     - 0.183
     - 0.424
     - 0.395
   * - 39
     - 0.176
     - 0.169
     - 0.305
     - 0.329
   * - 60
     - 0.156
     - 0.146
     - 0.658
     - 0.588
   * - 63
     - 0.240
     - 0.232
     - 0.541
     - 0.584

The tt run meets 0.3 mV and the ss run does not (0.66 mV at code 60). As R2 provides, the ladder current
was raised for a second ss run, with three resistors a unit (2.5 kOhm, 0.21 mA at ss). It gave 0.658 mV
at code 60 and at most 0.39 mV below code 56, hardly better, so the ladder's Thevenin resistance is not
what limits the residue. The largest errors sit at the top of the range, where the NMOS of the
multiplexer and of the comparator's tap switch are weakest, and the comparator's own bench shows the
preamplifier's gates relaxing in common mode through its 21 kOhm loads with a time constant near 2.6 ns.
The ladder went back to two resistors a unit, and the ss miss stands in signoff/pending until the tap
path is resized with the corners.
