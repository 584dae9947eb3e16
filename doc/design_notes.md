# Design notes

Failures met while building the converter, each with its cause and fix. Figures come from the schematic unless a note says otherwise.

## Sequencer

**Outputs scrambled in d_cosim.** In the first co-simulation only test_sel, seg_clear and fine_held ever rose, at 35 ps, and no phase followed the clock. ngspice packs a Verilator port vector MSB first across the bridge's node list, so clk had gone to code_in[5]. The node lists in subranging_adc now run from the top bit down, and a phase check (sequencer, bridges and phase drivers at tt) shows every edge at its planned time.

**Self-test late at 30 MS/s.** The hold amplifier's cascode biases settle 0.6 to 0.7 us after enable (staircase, tt, extracted comparators), because 20 uA branches charge their 1.3 pF decoupling capacitors. With the plan's 20-cycle bias wait the first self-test conversion came at 0.44 us at 30 MS/s, the self-test needed five conversions, and the staircase lost code 0 (staircase_30msps, tt). The bias wait is now 60 cycles, so the self-test starts at 0.73 us at 25 MS/s and 0.60 us at 30 MS/s, and a fault still shows by 1.7 us. The decoupling stays, since it keeps the bias nets still between sampling and decision.

**Self-test one conversion late.** The first version skipped the result of the first self-test conversion, on the reasoning that nothing had been converted before it. The code register at the end of that conversion already holds its result, so ready came at 0.63 us instead of 0.59 us. The skip flag was removed.

**vlnggen names its library after a .v file.** Given only SystemVerilog sources, ngspice's vlnggen script writes a library called `.so`. The Makefile renames it to build/cosim/sequencer_cosim.so.

## Tables

**Binned models refused outside signoff.** The first gm/ID sweep stopped at L = 1 um with "Dsub is negative". The kit's binned nfet models need ngspice's HSPICE compatibility mode, which signoff's start-up file sets. tools/gmid_tables.py now writes the same setting beside its deck.

## Comparator

**Auto-zero common mode above the 0.65 V target.** The pair's Vgs (0.72 to 0.76 V at 28 uA) plus the tail's headroom puts the gates at 0.95 V or more in auto-zero, so the 0.65 V target, set for the switches' sake, cannot be met with an nfet_01v8 pair. At ss, -10 C both switch types are nearly off from 0.8 to 1.0 V (an NMOS of W = 1 um is 85 kOhm at 0.85 V). The loop now sits at 1.07 V (ss) to 1.34 V (ff), where PMOS feedback switches of W = 2 um conduct well, and an NMOS-input StrongARM follows.

**Latch kickback flipped decisions.** The signal plate sits behind the held switch while the reference plate was tied to vss, so the common-mode kick on the gates turned into about 3 mV differential. A cascode on the pair and a second stage outside the loop now keep the kick off the gates.

**SR latch pulled the StrongARM towards its last state.** The SR latch's gates loaded the two StrongARM outputs unequally depending on its state, and a 3 mV decision fell towards the previous one. An inverter on each output now gives both sides the same load.

**Systematic offset from the feedback switches at ff.** With the reference plate tied to vss the feedback switches' charge split unevenly and left 0.3 to 1.1 mV of offset. The reference plate now reaches vss through a copy of the tap switch and about 1.4 kOhm, and the PMOS feedback switches went from 4 to 2 um. The systematic offset is 0.16 mV or less (comparator_offset, schematic, tt, ss and ff).

**Switched copies on the reference plate, tried and not kept.** The third attempt at transition_error went after the fine comparators' systematic offset. The lone comparator's mean offset was +1.03 mV at ss, and +0.41 to +1.03 mV on the 0.1, 0.4 and 0.7 V taps at tt, ss and ff (the comparator_offset deck moved onto each tap and run by hand, extracted). A transient at the trip point showed why: as the tap switch opened and the held switch closed, the tap switch's channel charge pulled plate A about 120 mV below held for 0.3 ns, while plate B sat still on its always-on copy of the tap switch. The 86 mV that reached gate A overdrove both stages, and at the strobe, 4.8 ns later, the second stage was still recovering: with held 1 mV above the tap its output difference was -5 mV on the extraction, where the schematic already showed +31 mV. Opening the tap 0.5 ns later raised the offset to 1.41 mV and 0.5 ns earlier lowered it to 0.72 mV; a held switch of W = 6 or a tap switch of W = 4 gave 0.78 mV, and a second stage with twice the current and half the load 0.84 mV (ss, T32, extracted netlist edited by hand). Switching plate B's copies with plate A's phases (the tap copy's gate on tap_on, and a new copy of the held switch, W = 2, from plate B to vss on held_on) made the changeover common mode: drawn and extracted (DRC, LVS and extraction clean in signoff/fine_bank.toml), the lone comparator read -0.41 to +0.09 mV over the same taps and corners, without the copy's 1.4 kOhm resistor +0.22 to +0.66 mV. In the converter it did less. The agreement walk gave transition_error 0.67 mV at tt and 0.77 mV at ff (1.36 and 1.25 before), but at ss the validation transitions still lay +0.1 to +1.05 mV above the ideal levels, about 0.6 mV lower than before where the lone comparator had moved 1.06 mV. The model, which takes the lone comparator's mean, now sat about 1 mV below the converter at ss, so the walk needed 0.10 to 0.15 LSB steps at seven transitions and more than 0.15 LSB at T50 (signoff sim of model_agreement at ss, extracted): model_agreement would fail at ss. A likely cause, not run apart, is the kick on held when the nine plates land on it, which the copies do not see and the lone deck's 300 Ohm source does not make. The walk at ss also stopped on a stray code (Model, "A stray code from a late fine decision"). The auto-zero loop with the plate on held lost 3.6 degrees at ss with plate B on a stiff path to vss (64.8 to 61.2 deg, autozero_loop). The change was not kept; the comparator stays as drawn, and transition_error stays in signoff/pending after this third attempt.

**Offset sigma of 1.9 mV with one stage.** The StrongARM's own offset (about 5 mV sigma, made worse by kickback) was divided only by the first stage's gain of about 7. A second stage of one bias unit (10 uA) outside the auto-zero loop brought the residual sigma to 0.44 mV (30 samples at ss, schematic).

**Idle current read 100 uA high.** In the operating point the SR latch sits metastable. Current is taken from a transient.

**Junction areas were zero with nf alone.** The kit's wrapper leaves ad, as, pd and ps at zero when only nf is given, so every device now has them written out.

## Track-and-hold and hold buffer

**Open-loop gain short of 60 dB at 0.1 V.** A plain PMOS pair into an NMOS mirror gave about 50 dB at 0.1 V output, because the output NMOS at a Vds near 0.1 V has gm/gds near 10 and the pair has only 0.1 to 0.2 V across it there. The first stage is now a folded cascode whose pair works into 0.2 V folding nodes, and the gain at 0.1 V is 67 to 77 dB (buffer_loop, schematic, three corners).

**No headroom for a long input pair.** In the combined models the pfet's |Vth| rises steeply with L (Vsg of 0.57 V at L = 0.15 um and 0.93 V at L = 0.5 um, 0.1 uA/um, tt), so at ss, -10 C only L of 0.2 um or less fits the 0.98 V above a 0.72 V input. The pair uses L = 0.15 um.

**Hold node kicked by the pair's wells.** A pair sized for 0.8 mV offset with its n-wells on its source put about 1 pF of gate-to-well capacitance on the tail, and a 0.1 to 0.7 V step left the hold node up to 190 mV off. The pair is now smaller (500 um at L = 0.15 um) with its wells on vdda rather than on its source. The error 12 ns after the hold edge fell from 0.8 to 1.4 mV to about 0.3 mV.

**Slewing at the hold edge.** A weak-inversion pair fixes the ratio of slew rate to bandwidth, and with a 2 pF Miller capacitor held was still slewing at the hold edge at ss, -10 C (10 mV of static error). 0.7 kOhm of source degeneration and a 1.2 pF capacitor doubled the slew rate, at the cost of twice the offset.

**Mirror offset at ff.** The two mirror drains sat 0.35 V apart at ff, for 3.5 mV of systematic offset. PMOS cascodes with a local bias bring it to -0.2 to -0.8 mV.

**Bias nets kicked by full-scale swings.** The swing during tracking kicked the cascode bias and pbias, which took over 20 ns to recover and let held drift 2 mV after the hold edge. MIM decoupling capacitors on those nets removed the drift.

**Sampling instant moved with the input.** The gate ramp below made the column switch open 1 to 3 ns after track fell, later at lower inputs, and an 11.914 MHz sine through the column left 8.5 mV rms after a sine fit at ss (SINAD 27.7 dB, track_hold_sine, schematic). The buffer's offset (2.6 mV sigma, track_hold_static at ss, 30 samples) was not cancelled, and the column and test paths differed by 0.6 to 1.5 mV. The track-and-hold is now a flip-around stage sampled at the amplifier's summing node (doc/front_end.md): 0.16 mV rms residual at ss, 0.04 mV sigma, and the two paths within 0.02 mV.

**Pedestal of -8 mV at 0.1 V.** (first track-and-hold) With a 2 kOhm source and a fast gate edge about three quarters of the switch charge went onto C_H, where a half-size dummy assumes one half. The switch is now W = 6 um with a linear gate ramp of about 4 ns (5 uA), and the dummies turn on 3.3 to 4.1 ns after track falls. The switch therefore opens 1 to 3 ns after track falls, after the coarse capacitors have moved onto held, which is harmless because the column has settled by then.

**No way to break the buffer's loop.** The first hold_buffer had no inverting input, so it wrapped a core whose feedback left through a port of its own, and the loop bench instantiated that core. Now hold_buffer is an amplifier with both inputs, and track_hold brings out the summing node (sum) and the amplifier's inverting input (fb), which every instance joins.

**Open-loop window at the hold edge.** With S_out closed from a delay tap three stages after S_in, the amplifier ran with no feedback for 1.6 ns at ss, -10 C, and held wandered 0.16 V the wrong way before the step. Timed from the tap alone, S_out also closed while S_in was still on at tt, so held drove the column through both switches. S_out now closes once both input switch gates are low.

**Reference drifted after the operating point.** The static bench started from an operating point in hold, where the amplifier sat at a rail, and the first track phase kicked the reference by 1.4 mV through the pair's gate capacitance, which then relaxed with 48 ns. The benches now start in the track state, as the converter does after its first auto-zero. A reference capacitor of 3.3 pF instead of 2 pF halved the kick left between sampling and decision (0.025 mV at ff, held_settling).

**Track loop at 57 deg at ff.** With the Miller capacitor at 0.53 pF the hold loops had 62 to 81 deg, but the track loop, whose feedback runs through S_fb and the hold capacitor towards the 2 kOhm column, had 56.9 deg at ff and 60.9 deg at tt (buffer_loop, schematic). A wider S_fb (3 and 4 um) gave 58.5 and 59.3 deg, and a larger zero resistor cost phase at ss. 0.66 pF (18 x 18 um) gives 65.9 deg at ff, 70.5 deg at tt and 76.0 deg at ss.

**Coarse decision 24 mV off held at 20 ns.** Moved to held at 17.8 ns, the seven coarse capacitors kick held by 40 to 63 mV, and with the coarse strobe at 20 ns held was still 10 to 24 mV off after a full-scale step (held_settling, tt and ss), past the one-LSB reach of the overrange. The coarse strobe now comes at 22.5 ns, the segment register at 25 ns and the fine auto-zero on its taps from 25.3 to 32.5 ns: held is within 2.2 mV at the coarse strobe at ss. Leaving held at 25 ns put the fine held switches' kick at 25 ns, 1.24 mV left at 27 ns, so the fine capacitors still leave held at 22.5 ns and float on their pre-charge until the multiplexer connects them (0.60 mV at 27 ns, ss).

**Track loop at 56 deg at a crossing (closed by the output stage below).** At ss, 1.7 V, -10 C with low resistors and capacitors (ss_passives_low, benches/crossings.toml) the track loop has 56.0 deg (buffer_loop, extracted banks), against 76.0 deg at ss with high passives: the low MIM corner shrinks the Miller capacitor while slow devices lower the output pole. Attempts, each buffer_loop at that crossing: zero resistor 5 x 18 um instead of 5 x 14 um, 56.5 deg; 5 x 10 um, 52.9 deg; Miller capacitor 20 x 20 um instead of 18 x 18 um, 65.0 deg, with every hold case above 73 deg, but held 5.82 mV off at the coarse strobe at ss (held_coarse, 4 mV), 9.48 mV at ss_hot and 9.77 mV at ff_passives_high, because the coarse capacitors' kick then rings slower. The design kept 18 x 18 um, and the crossing stood in signoff/pending until the output stage below closed it.

**Held 4.6 mV off at the coarse strobe at two crossings (closed by the output stage below).** The coarse capacitors' move onto held at 17.8 ns kicks it by 48 to 78 mV, and at ss_hot and ff_passives_high held is 4.57 and 4.63 mV off at 22.5 ns against the 4 mV coarse tolerance (held_settling, extracted banks); at the specification's corners it is 2.5 mV or less. Three attempts, each held_settling at both crossings (signoff sim of benches/crossings.toml, comparator and fine bank extracted by Magic): Miller capacitor 20 x 20 um, 9.48 and 9.77 mV (above); zero resistor 5 x 18 um instead of 5 x 14 um, 8.62 and 6.51 mV; Miller capacitor 17 x 17 um, 2.76 and 2.78 mV, met, but the hold amplifier's phase margin falls to 60.7 deg at ff (buffer_stability, at least 60, 65.0 deg with 18 x 18 um) and 51.0 deg at ss_passives_low, which leaves a specification row 0.7 deg from its limit. The design kept 18 x 18 um, and the crossing stood in signoff/pending with 2.76 mV as the best figure of the three until the output stage below closed it. The staircases at ss_hot and ff_low_supply convert every code, so the overrange still absorbs the miss there.

**Held rang after every capacitor landing.** The fine capacitors' kick on held looked as if it depended on its direction: 0.4% of (mean tap - held) left at the fine strobe with held pushed up, 3.6% with held pulled down (held_settling, ss). Held's waveform after the landing showed a ring at about 700 MHz that lasted 5 ns, and the fine strobe caught it at some phase (0.1 to 0.9 mV at the centres of codes 17, 22, 41 and 46, ss, extracted banks). The loop gain with both banks on held had 70 to 80 deg of phase margin at its 190 MHz crossing, but the zero of the 1 kOhm nulling resistor sat at 300 MHz, below the 0.9 mA output stage's pole, so the loop gain stayed near 0 dB up to the -180 deg point at 600 MHz, with 4 dB of gain margin. Doubling the output current to 1.8 mA alone shortened the ring but kept it. With the zero resistor at 0.5 kOhm as well, the zero sits near 600 MHz and the gain margin is 9 to 15 dB, and held stays within 0.05 mV of its pre-landing level at the fine strobe at those four codes (a first cut with the old tail and S_fb, ss). buffer_loop now prints the gain margin of every case, and a row of our own holds it at 6 dB or more.

**Track loop short of phase at ss with low passives.** The larger output stage and smaller zero resistor first left the track loop 54.4 deg at ss_passives_low (buffer_loop, crossing run). A 2.4 mA output stage gave only 55.7 deg, so the output pole was not what limited it. In track the loop closes through S_fb, whose on-resistance with C_H and the column adds a pole-zero pair below 1 GHz, and only the track case has it. S_fb at W = 4 um (its dummy at 2 um) gave 57.9 deg, and the tail at 250 uA instead of 300 uA, which lowers the crossing, gives 62.7 deg. A 200 uA tail gave 65.9 deg but left held 4.6 mV off at the coarse strobe at ss, and a nulling resistor made as a triode NMOS between stage1 and the Miller capacitor (gate on vdda, so that it tracks the output device) kept 64 to 73 deg at ff for W = 1.2 to 2.6 um but gave a negative phase margin at ss_passives_low, where its gate drive above stage1 is smallest. The wider S_fb raises the static error at the code-63 centre from 0.29 to 0.42 mV at ss (th_static_error, at most 1.2 mV).

## Ladder, multiplexer and logic

**Ladder current off by 1%.** The combined models give a res_high_po of W = 5.73 um, L = 0.78 um 116.9 Ohm, against 115.7 Ohm in the older ngspice models. L = 0.785 um gives 117.2 Ohm and 0.160 mA at tt.

**Ladder widened four times.** The fine comparators' decisions rose with their place in the bank (Model, below) because of the ladder, as the plan's fine auto-zero time constant says: with held on fine j's tap, the nine plates move from held to taps j - 4 to j + 4 LSB away at the start of the auto-zero, a net charge of 9 C_c LSB (4 - j) into the segment's taps, and what is left of it on the ladder's Thevenin resistance when the auto-zero ends is sampled by every comparator of the bank. The fine-bank run does not see it, because it reads each plate against its own tap. Bisected in the whole fine bank at ss, fine 0, 4 and 8 decided at -0.72, +1.41 and +3.47 mV from their taps with units of W = 5.73 um, and at +0.72, +1.09 and +1.53 mV with the same units four times as wide (fine_bank_offsets, extracted fine bank, run by hand on the run folder's netlists with the ladder's W changed). The units are now W = 22.92 um: 0.633 mA at tt (0.565 mA at ss, 0.725 mA at ff; ladder bench, schematic), the plan's remedy of a ladder current towards 0.6 mA, about 0.3 mW more from the references.

**Lines floating in the multiplexer bench.** The pre-charge switches started off, so the lines had no DC path at the operating point. They now start on.

**Fine lines settle to 0.6 to 0.7 mV at ss, not 0.3 mV.** The first multiplexer bench loaded each line with a stand-in for the comparator input (a switch and a capacitor to ground, no preamplifier), and in it wider switches settled worse (NMOS W of 1, 2 and 4 um gave 0.75, 0.70 and 1.33 mV). The real fine bank contradicts that, see the fine-bank residue below, and the bench now instantiates fine_bank.

**Self-test coverage fell with the Gray code.** With the binary encoder, the code-32 self-test raised fault for 15 of the 32 single stuck comparator outputs (model, ss). With the Gray encoder it raises fault for 12 (model bench at ss in the CI run of d8fd911): a stuck fine output now enters only its own Gray bit, and at the test level that bit can ignore it. Fine 3 enters bit 0 as fine 1 and not fine 3, and fine 1 is low at code 32, so with fine 3 stuck at 1 the test still reads 32 and passes, while 16 codes are lost. Two tests pinned the old encoder's answers under a stuck coarse comparator (coarse 4 stuck at 0 lost 28 codes, now 30) and follow the new encoder. Not mended here: a one-level self-test sees few stuck outputs with either encoder.

## Benches

**Staircase ran its analysis twice.** ngspice in batch mode runs the control section first and the deck's analysis after it, so a control section with `run` gave two transients, the second with the sequencer's state left over from the first. The staircase's control section now runs the analysis, writes its raw file and quits.

**Code 0 lost at ss.** The first short staircase at ss read 32, with valid low, where code 0 was expected. The hold buffer's bias settles about 0.57 us after enable at ss (0.50 us at tt), because one 10 uA diode charges the gates of 112 tail units, so the first self-test conversion at 0.525 us missed 32 and ready came one conversion later (0.633 us against 0.593 us at tt). The converter behaved as it should, but the staircase assumed exactly two self-test conversions. It now starts after four, and a die that needs more still loses codes.

**Fine-bank measures rejected.** ngspice's `meas ... find` takes a single node, so `v(plate,tap)` found nothing. The plate and its tap are now read apart and subtracted.

**Fine-bank residue at ss not set by the ladder.** The fine-bank run at ss left up to 0.66 mV on the taps at the end of the auto-zero (code 60), against 0.3 mV, while tt stayed at 0.24 mV. Three resistors a ladder unit (0.21 mA at ss) gave 0.658 mV, so the ladder went back to two. The residue scales with the series resistance of the tap path, the multiplexer NMOS and the comparator's tap switch, each 2.6 kOhm at 0.7 V at ss (W = 2 um), against the preamplifier gates' slow common-mode relaxation. Attempts at ss (fine-bank run, schematic): loads of 15 kOhm instead of 21 kOhm gave 0.55 mV, so the loads went back; multiplexer 4 um with tap switch 2 um 0.44 mV; 2 and 4 um 0.45 mV; 4 and 4 um 0.26 mV, with 0.41 mV of systematic offset; 6 and 6 um 0.17 mV but 0.91 mV of offset, rejected. The multiplexer NMOS is now 4 um and the tap switch and its replica 6 um: 0.21 mV at ss, 0.10 mV at tt and 0.05 mV at ff, with 0.47 mV of systematic offset at ss and the same resolve time.

**Multiplexer 0.07 ns later at ss.** The 4 um switches double the gate load of the segment drivers. The offset bench's segment edge was retimed to match; the drivers keep their size.

**CI over its CPU budget once the comparator was extracted.** With the comparator and fine bank simulated from their extraction, a staircase took 2,457 to 2,617 s of CPU with two runs at a time, and .ci/run came to 208.7 CPU-minutes against 160 (doc/design_review.rst, R7). The first 1,305 ns of the tt staircase, run with ngspice's statistics on this machine (two to eight runs side by side), found the cause: the schematic took 470 s and the extraction 640 s, with the same 15,400 time points and 3.5 Newton iterations a point, and 72% of the time in evaluating devices. Magic writes each gate finger as a transistor of its own, which adds about 470 transistors to the converter. Fixes, each on that window: the fingers of each transistor joined into one device of nf fingers with the summed areas, every capacitor kept (layout/merge_fingers.py, simulated through the extracted key of signoff/adc.toml), 590 s; with device bypass in the staircase decks as well, 462 s; with a step limit of 1 ns, 437 s, a third less than before. Tried and not kept: Gear integration (slower than 800 s), trtol = 10 (no change) and abstol = 100 pA (a further 7%, but it loosens the charge balance on the floating auto-zero plates, which the codes rows depend on). With the fingers joined and bypass on, the rows moved little (signoff run of signoff/adc.toml, 2026-12-24, against the run before): power 4.77 mW at tt (4.81), 5.21 mW at ff (5.29); offset sigma 0.50 mV (0.55, other mismatch draws on fewer devices); autozero_stability 63.8 deg at ss (64.8); held_settling 0.85 mV (0.86); every code, ready and the other stability figures as before. .ci/run on a clean clone with two runs at a time then took 157.4 CPU-minutes and 4,752 s (doc/design_review.rst, R7), against 208.7 CPU-minutes and 6,293 s before.

**CI over its CPU budget again.** With the model bench, its faulted rerun, the agreement bench at three corners and the sequencer's flow, two CI runs of the same code on 8 cores took 193.9 and 219.9 CPU-minutes, against about 200. The agreement walk took the plan's 58 minutes down to about 30, but the staircases still cost about 116 minutes and the new benches about 55. Not mended in this landing; the next cut belongs in the staircases and the agreement's 0.885 us start-up.

**Staircases over the CPU budget with the longer model runs.** The agreement walk over 24 transitions and the model's 30 samples add about 40 CPU-minutes to CI, and the four staircases were already 116 of its minutes. A step limit of 2 ns instead of 1 ns changed nothing (1,402 against 1,381 CPU-seconds at tt, the same codes). A relative tolerance of 2e-3 instead of the default 1e-3 took 1,109 CPU-seconds, a fifth less, with every code the same, ready within 2 ps and the analog power 6.415 against 6.396 mW (staircase, tt, the three runs side by side). Every staircase input sits 4.69 mV from its transitions, so the staircase decks now carry reltol=2e-3. The agreement walk resolves 0.05 LSB (0.47 mV) and keeps the default. ngspice holds trtol at 1 while a d_cosim device is present, and `.options xtrtol=7` (the analog default) with reltol=2e-3 cut the tt staircase to 586 CPU-seconds, but ready never rose in that run, so neither deck uses it.

**Solver settings that do not buy CPU time.** To bring CI under 200 CPU-minutes, the first 1,505 ns of the tt staircase (the start-up and 15 conversions) were run with other ngspice settings, five runs side by side: the deck's own (reltol 2e-3, KLU, bypass) took 430 CPU-seconds and 13,384 time points; Gear integration 500 s and 16,524 points; trtol = 14 the same points as the deck's own; abstol = 1e-10 with vntol = 1e-5 401 s; and the default reltol of 1e-3, run later beside eight other runs, 392 s with 15,694 points. Gear is dearer and the rest lie within the spread that runs side by side give each other, so none was taken. About 500 time points fall in each 40 ns conversion, 10 to 20 at each clock edge, and the 0.7 us of bias wait and first auto-zero costs about 5 points a nanosecond for the clock alone. The CPU time lies in the 421 whole-converter conversions of the staircases and the agreement walks (about 18 CPU-seconds each) and their seven start-ups (about 160 s each), which no setting above changes.

**CI past a 2-core machine's 120 minutes.** .ci/run on a clean clone of c1d70a8 with two runs at a time took 7,851 s and 247.5 CPU-minutes (doc/design_review.rst, R7), against about 6,564 s for a run of 83ddf6a cut short. The same circuits cost about a sixth more CPU time on this day (the agreement walk 21.2 to 21.7 CPU-seconds a conversion against 18.2 to 19.0), and the two lanes leave no slack for it. Not mended: the cut has to come from fewer or cheaper whole-converter conversions and start-ups, since no solver setting helps (above). With every bisection at 200 ps and on a quieter day, .ci/run of d8fd911 with two runs at a time took 5,612 s and 177.8 CPU-minutes, inside both limits, but its walk cost 15.1 to 16.2 CPU-seconds a conversion, so on a day like that of c1d70a8 the same tree would come near 235 CPU-minutes (doc/design_review.rst, R7). On a slower day still, .ci/run of 24418ba (d7e266c's circuits, benches and logic, which took 4,262 s and 133.4 CPU-minutes pinned to two cores) took 9,214 s and 293.7 CPU-minutes the same way, with the walk at 26.2 to 29.1 CPU-seconds a conversion, and 053e407 right after it 7,776 s and 247.8 CPU-minutes at 20.0 to 23.2: past both limits with no change to what runs. Still not mended, for the same reason.

**Bisections at a 50 ps step limit.** The offset bisections ran each 40 ns decision with a 50 ps step limit, about 800 time points a run, although a bisection reads only the latched output at its end. Run by hand on the decks of the CI run of e3190c2 at ss, beside up to five other runs: with 200 ps, fine_bank_offsets took 61 CPU-seconds against 119, with fine 0 and fine 8 one bisection step (62.5 uV) lower and fine 4 the same; the nominal comparator_offsets took 11 s against 22 with both trips the same; the 30 samples of comparator_offset took 8.4 s each against about 15 s, three of them one step off and the sigma 0.450 against 0.456 mV; the model's mismatch samples (seeds 1001 to 1004, 100 ps before) saved 4 to 24%, with one coarse offset one of its 0.125 mV steps off. Every bisection now runs at 200 ps (adc_model/blocks.py, and comparator_offset's bisection; its resolve run keeps 50 ps, since it reads an edge time). signoff sim at ss with the binary encoder: comparator_offset 0.4502 mV sigma in 318 CPU-seconds; the model 100% yield and 37.17 dB (37.15 before) in 536 CPU-seconds, against 10.7 and 10.9 CPU-minutes in two earlier runs (Model, below); model_agreement at tt 0.075 LSB with transition_error 1.18 mV (1.36 mV in CI, the same converter seen from a model level 62.5 uV away, inside the walk's 0.05 LSB grid; 13.5 CPU-seconds a conversion with four runs at a time). At ss that walk stopped on a stray code, 63 at 0.551231 V while walking T48 (Model, "A stray code from a late fine decision"): the model's levels had moved by a bisection step, and with them the walk's inputs. The step limit was kept once the Gray code had mended the stray code: signoff sim of model_agreement at ss with both ran 61 conversions with no stray read, model_agreement 0.125 LSB and transition_error 1.77 mV, both at T58, whose walked level lay about 0.36 mV higher than in CI (a walk resolves 0.47 mV, and its inputs, hence each conversion's previous sample, follow the model's levels). The inputs were not those of the run that read 63.

Tried on the same decks and not kept: device bypass in held_settling, which put held hundreds of millivolts off (0.357 V at the coarse strobe against 0.657 V); step limits of 0.5 and 1 ns in held_settling, which moved held at the fine strobe by up to 0.6 mV (1 ns saved a quarter); and `.options xtrtol=3` in the tt staircase, 774 CPU-seconds against 1,048 with the deck's own trtol of 1, side by side, with the same ready time (0.7933 us) and 6.690 against 6.702 mW, left out because xtrtol = 7 read code 31 at code 32's centre in every self-test conversion up to 1.05 us (valid low, ready never high), an error of more than 4.7 mV, so a looser trtol moves levels by more than the agreement walk resolves. The same tt staircase deck alone took 972 CPU-seconds (139 s to the first column sample at 905 ns, then 13 s a conversion), against about 1,300 s in the CI run of e3190c2 with eight runs at a time, so how busy the machine is moves CI's CPU time by up to a third.

**A sweep in a converter-sized deck.** The first check that each fine output moves one Gray bit swept the fine outputs of a second encoder inside logic_decode. Each point of a DC sweep solves the whole deck, the segment decoder, the first encoder and their drivers as well, and the 72 sweeps took 8.5 CPU-minutes at tt, against about a minute for the rest of the bench. The sweep now has a deck of its own with the encoder alone (encoder_sweep, 72 CPU-seconds at tt). Its first run also stopped on "RHS invalid": the control section's save list named only the first encoder's nodes, so the second encoder's outputs were never kept.

## Layout

**Devices missing from the first drawing.** Magic was given the device list by a relative path while it ran in another folder, so it drew nothing. layout/fine_bank.py passes absolute paths.

**Metal 1 below minimum area at every gate contact.** The kit generator's gate contacts (0.29 x 0.23 um) are under metal 1's 0.083 um2. Every gate contact gets a 0.32 x 0.26 um pad.

**Via pads too close to the MIM plates.** KLayout's capm.2b_a and Magic's capm.11 flagged metal 3 pads within 1.2 and 1.34 um of the coupling capacitors' bottom plates. The capacitors moved up, the gate via islands sit 1.5 um above the plates, and the wide tap and replica switches bring their gates down on metal 2 before going up.

**Notches in metal 2 and metal 3.** Straps of 0.26 um between 0.32 um via pads, and 0.4 um columns between 0.5 um pads, left notches under the spacing rules (m2.2, m3.2). Straps are drawn as wide as the pads they join.

**held shorted to vss, stage 2 open, gate_a shorted to source.** LVS found a guard-ring via stack running up to metal 4 on the held rail, missing riser segments on the second stage, and a gate_a strap on metal 3 crossing the pair's source column on the axis. The stacks now come down on metal 3, the risers are complete, and gate_a crosses on a metal 4 bridge.

**Implant spacing.** psdm.1 (0.38 um) failed between the tap and held switches, between the guard rings of the second stage, its loads and the tail, and between the held switch and the replica resistor. The devices and rings were moved apart.

**Systematic offset of 2.4 mV after extraction.** The first drawing gave the comparator 2.41 mV of offset on its extracted netlist against 0.09 mV on the schematic (comparator_offset, tt). gate_b ran under the az_b rail and took 0.12 fF more from it than gate_a, about 2 mV, and the second stage's A B B A layout gave its two drains 1.16 um2 of unequal junction, about 1.25 mV. Both gates now leave the pair downwards with a vss rail between them and az_b, and the second stage, its loads and the latch are drawn as mirrored halves about the cell's axis. The extracted comparator still reads about 0.5 mV above the schematic at every corner, from the balanced wiring capacitance on the drains and the second stage, which slows their settling before the strobe.

**held rang on the extracted bank.** The first landing of the drawn bank failed held_settling in CI: 2.64 mV at 27 ns at ss against 1.5 mV, where the schematic gives 0.61 mV. The held rail ran next to the held_on rail along the whole bank and took 24 fF from it, so the fine held switches' edge at 22.5 ns kicked held by 21 mV instead of 5 mV, and it was still ringing at 27 ns. The held rail now lies at the cell's edge with the vss rail between it and the phase rails: 0.8 fF from held_on, 0.86 mV at 27 ns (held_settling, ss, extracted).

**Kit cells without rails.** The kit's GDS of inv_1, inv_2 and nor2_1 has no drawn metal 1 rails, only contacts and pin shapes, so the script draws the rails over them.

## Model

**Every mismatch sample the same.** The model bench's first comparator offsets came out identical in all ten samples (sigma 1e-16 mV at ss). The deck set `.param MC_MM_SWITCH=1` after signoff's header, but the header already sets it to 0 ahead of the kit's model files, and the first value stayed in force. adc_model/blocks.py now writes a copy of the header for each sample with the switch rewritten in place and the sample's own seed (10 samples at ss: 0.42 mV sigma of the fine comparator's residual offset, 0.07 mV of the held error).

**A node read as the vector of the same name.** In pipe mode the agreement bench read valid with `meas tran valid find v(valid)`. From the second read on, v(valid) named the scalar vector left by the first meas, and the read failed as "out of interval" at 967.5 ns. Every meas of the bench now has a name that no node has (read_valid, read_bit0 and so on).

**Tracking fitted against the loaded column.** The first tracking fit took the held error against v(vin), the column node behind its 2 kOhm. Under the planted test-switch fault that node itself moved towards mid-range, so the fit found almost no error, absorbed the static table's compression into its previous-sample term, and the model gave 36.8 dB where the block runs showed the range squeezed to a third. The error is now taken against the column source, as the staircase's inputs are, and the same fault gives 28.2 dB and no good die. The nominal fit now carries the column's 1.1 ns lag as its slope term (-1,127 mV per V/ns at ss), which delays the sine and costs no SNDR.

**Coarse lag not a share of the previous sample.** Held at the coarse strobe (22.5 ns) left 4.9 mV rms unexplained when fitted against the step from the previous sample in the sine run. In the flip-around stage held rests at the amplifier's reference in track, so every hold phase steps it from mid-range to the sample, not from the previous sample. The coarse term is now a constant plus a share of the step from mid-range, taken from held_settling's two full-scale steps with both banks switching.

**Fixed brackets too dear.** Four inputs 0.05 LSB apart around nine transitions meant 36 conversions after the 0.885 us start-up, about 19 CPU-minutes a corner at 27 s a conversion (1,285 ns of the converter took 447 CPU-seconds against 178 for the first 885 ns, tt), or 58 minutes for three corners. The agreement bench now drives ngspice in pipe mode: it stops in the hold phase of each conversion, reads the codes already out, and steps each transition's input 0.05 LSB at a time from the model's level until the code flips, two transitions taking turns because a code appears one conversion after its sample. A transition within 0.05 LSB of the model costs two conversions.

**Segment edges off by 0.175 LSB at ss.** The first agreement run at ss put T48 0.175 LSB above the model and T40, T56 and T63 0.075 LSB above, with T24 0.075 LSB below, while tt and ff agreed within 0.075 and 0.025 LSB. The comparator's residual offset hardly moves with the tap (0.91 to 1.03 mV from T8 to T56, bisection at ss), so it was not the offset. held_settling showed held still 1.35 mV short of its final value at the fine strobe after the step to 0.7 V, and 0.14 mV over it after the step to 0.1 V: the nine fine capacitors land on held 4.7 ns before the strobe and kick it towards the mean of their taps, and the hold amplifier pulls back more slowly when it must source current. Near a segment edge at ss the coarse bank, still seeing held short of its value, picks the lower segment, whose mean tap lies 4 LSB below held, so the kick lowers held and the transition rises. The model now has that kick, as a share of (mean tap - held) at each segment's mean tap, interpolated between the two steps of held_settling (3.6% at the top and 0.4% at the bottom at ss), and the coarse terms from the same run. Applied to the same transistor transitions, the largest difference at ss fell to 0.072 LSB.

**Kick share read against a level that still carried the kick.** The share above came from the two full-scale steps, where the direction of the kick and the level go together, and was read against held at 39.9 ns, which still carries the slow part of the kick. held_settling now converts four more inputs after its first 160 ns, the centres of codes 17 and 22 on either side of segment 2's mean tap T20 and of codes 41 and 46 on either side of T44, and reads from the segment register that each conversion selected its own segment alone. The share is taken against the kick-free level, the column input plus the track-and-hold's static error from track_hold_static, for held pushed up (mean tap above held) and pulled down (model bench at ss and tt, extracted banks):

| Mean tap | Pushed up, ss | Pulled down, ss | Pushed up, tt | Pulled down, tt |
|---|---|---|---|---|
| T4 (step to 0.1 V) | 0.32% | | -0.19% | |
| T20 (codes 17 and 22) | 0.26% | 0.14% | -0.24% | -0.68% |
| T44 (codes 41 and 46) | -2.09% | 4.28% | -0.30% | -0.86% |
| T60 (step to 0.7 V) | | 3.71% | | 1.01% |

The share depends on the level at least as much as on the direction. At ss neither direction leaves more than 0.35% below mid-range, above it held pulled down keeps about 4%, and at code 41 held ends 0.49 mV below its kick-free level although the kick pushes it up. At tt every step ends within 0.4 mV of its kick-free level, and held pulled down ends above it below T60. Held read at 32.7, 33.3, 35 and 37.5 ns in a copy of held_settling (ss, extracted banks) shows why: before the landing held is within 0.14 mV of the kick-free level, half a nanosecond after it held is 1.0 to 1.4 mV higher whichever way the taps lie, and then it rings back, so the fine strobe catches the recovery at a phase that moves with the level. One share a direction, fitted to its three steps, would miss code 41 by 0.44 mV and code 22 by 0.69 mV, so the model keeps a table a direction over the mean taps of the steps, interpolated between them and flat beyond, and fits nothing else. Codes 17, 22, 41 and 46 are calibration levels from now on.

**Hold-phase noise taken with the amplifier open.** hold_noise ran its hold phase with Vtrack at 0, where sum has no DC path, so .noise linearised an amplifier with no loop at its operating point and gave 0.031 mV rms at held (ss), below the kT/C of held's own load. A 1 GH inductor from held to sum now closes the loop at DC only, as in buffer_loop, with no shift, so held sits at the reference. The deck prints held's operating point and withholds the hold-phase figure when held is more than 5 mV from v(xth.ref), and the block run refuses it. Held is 0.13 mV above the reference at ss and 0.29 mV below it at tt, and the hold-phase noise at held is 0.59 mV rms at ss and 0.53 mV at tt (hold_noise, schematic). The model's hold amplifier noise rises from 0.22 to 0.63 mV rms at ss. Most of it lies above 100 MHz (0.17 mV rms up to 100 MHz, 0.59 mV up to 1 GHz, ss), beyond the comparators' own band, and the model still freezes all of it with each sample, which is pessimistic.

**Mismatch sigmas from ten samples and a borrowed coarse sigma.** Ten samples left the sigma one draw in four 20% low, the coarse comparators took the fine comparator's sigma at fine timing, and the coarse run kept the tap multiplexer in series although the coarse bank sits straight on T(8c). One deck a sample now bisects a fine comparator on T32 through the multiplexer with the fine phases and a coarse comparator straight on T32 with the coarse phases, and prints the ladder's taps from its operating point. The kit's res_high_po has a mismatch section (2.06% um over the root of the body's area, 6.3% um^0.5 over the root of the head's width), so the ladder's units are drawn from it too. With 30 samples (seeds 1001 to 1030, model bench, ss, extracted comparator) the fine comparator gives 0.345 mV, the coarse one 0.445 mV, the held error 0.062 mV and a ladder unit 1.02% (T32 moves by 0.45 mV sigma). The same seeds through comparator_offset unchanged give 0.331 mV, so the deck reads the fine comparator as the bench does, and the gap to the 0.50 mV of the offset_sigma row comes from the seeds: seeds 2001 to 2030 in the same deck give 0.567 mV for the fine comparator and 0.424 mV for the coarse one. Thirty samples pin a sigma only to about 13%, and these two sets lie at its two ends. With 0.567 mV in the model's parameters of the same run the yield stays at 100% and the lowest SNDR of 100 dies falls from 36.98 to 36.77 dB. To keep the added CPU time small, the samples bisect 6 steps over 4 mV either side of the nominal offsets (0.125 mV bins) with a 100 ps step limit, which moved two samples' offsets by 0.006 mV at most, and the track-and-hold sample stops at 80 ns. The model bench at ss took 10.7 and 10.9 CPU-minutes in two runs (user and system time of signoff sim), against 7.7 with ten samples.

**Self-test without the coarse lag.** The self-test handed held to the coarse bank as it is at the fine strobe, on the reasoning that the test tap does not move. In the flip-around stage held still steps from the reference to the sample in every hold phase, so the coarse strobe sees the same lag as for a column sample. The self-test now adds front_end's coarse settling for C32. At ss the lag there is 0.16 mV, well inside the overlap, so no die's verdict changes (model bench, ss).

**Taps missing from the offsets deck.** The first combined deck read no ladder tap from its operating point, because its `save` came before `op` and kept only the four vectors of the bisection. Its bisection variables, set while the operating point's plot was current, were also unknown once the first transient ran. The deck now saves after the operating point and sets its variables in the constant plot.

**Agreement judged where the model was fitted.** The agreement bench walked T1, T8, T16, T24, T32, T40, T48, T56 and T63, the transitions that the kick term had been shaped on, and took any code at or above n as crossing T(n). Walked the same way at other transitions, T31 came out 0.225 LSB above the model at ss (design review, R15). The bench now keeps a calibration set, every level at which a block run that the model is fitted on puts held or a comparator's input, checks the block runs' decks against it, and walks 24 transitions that lie next to no calibration code (adc_model/agreement.py lists both sets and the fine comparator that decides each transition). The parameters and the predicted levels are written to the run folder before the converter starts, and a code other than n-1 or n while walking T(n) fails the bench. On the model of this tree the worst transition is T30, 0.125 LSB above the model at tt and 0.225 LSB at ss, so the model_agreement row is met at tt and missed at ss (signoff sim of model_agreement, extracted).

**Transitions late towards the top of each segment.** Over the same 24 transitions every level of the converter lies above the ideal quantiser, by 0.21 to 1.90 mV at tt and 0.09 to 3.32 mV at ss, both worst at T30, against the 1.6 mV of the transition_error row (signoff sim of model_agreement, extracted). Against the model, segment 1 at ss reads +0.075 LSB at fine 1 to 5 and +0.125 LSB at fine 6 and 7, T30 (fine 6 of segment 3) +0.225 LSB, while segment 6 stays within 0.025 LSB. The pattern follows the direction of the fine capacitors' kick. Above its segment's mean tap, held is pulled down and recovers through the hold amplifier's PMOS load, which is slow, but the model takes the share at the lower segments mostly from the step to 0.1 V, where held is pushed up (design review, R16). The static error is one-sided for the same reason (R17). The fix is the share by the sign of (mean tap - held), from held_settling's steps either side of a segment's mean tap, and a hold amplifier that sinks the kick as well as it sources it.

**Agreement walk over its CPU share.** With 24 transitions the bench took 1,279 CPU-seconds at tt and 1,583 at ss, against 745 s at tt with nine transitions and about 900 s that CI can give it at each of three corners (signoff sim of model_agreement under /usr/bin/time, two runs side by side on the shared machine). The bench prints where the time goes: at tt 137 s of block runs, 116 s of start-up and 1,016 s of walk over 55 conversions (ss: 129, 124 and 1,320 s over 69). The walk cannot go below two conversions a transition, and one conversion of the whole extracted converter costs 17 to 22 s (ngspice's statistics over 1,345 ns at tt: 10,094 equations, 13,206 time points, two thirds of the time in evaluating devices). The column walk now starts in the conversion after ready rises, two conversions before the staircase's schedule, and once the queue is empty an idle lane takes the next step of a walk still going. Tried and not kept: ngspice sets trtol to 1 whenever the d_cosim device is present, which is why trtol = 10 made no difference on the staircases, and its option xtrtol = 7 took a third off each conversion (12 s against 19 s, side by side) but moved the code read at the model's T1 from 0 to 1, a shift inside the 0.05 LSB step that the walk resolves. Not mended in this change: three corners now cost about 70 CPU-minutes, where nine transitions cost about 37.

**The fine comparators' decision moves with their place in the bank.** With the reworked hold amplifier and the kick shares by direction, the validation walk still put T30 0.225 LSB above the model at ss, and within each segment the walked transitions rose against the model from fine 1 to fine 7 (segment 1: +0.025 to +0.175 LSB; segment 6: -0.125 to +0.075 LSB). Held itself does not carry it: at the fine strobe of held_settling's kick steps, every fine comparator's plate sat within 0.04 mV of held, and held within 0.14 mV of the input (held_settling at ss with the plates saved, extracted). The model took every fine comparator's mean from one comparator alone on T32. Bisected inside the whole fine bank, with the references lowered by j LSB so that fine j's tap lies on T32's level and the other eight taps round it as in the converter, fine 0, 4 and 8 decide at -0.72, +1.41 and +3.47 mV from their taps at ss, against +0.91 mV for the lone comparator (-0.03, +1.09 and +2.22 mV at tt; +0.09, +0.66 and +1.22 mV at ff; block run fine_bank_offsets, extracted). The schematic bank gives the same slope at ss (-1.03, +0.78 and +2.41 mV with held on a 1 Ohm source), so it is not a drawn coupling. It stays when nbias carries 1 uF (-0.59, +1.28, +2.91 mV, extracted) and when the phase lines are driven through 0.1 Ohm instead of 200 Ohm (-0.97, +0.78, +2.41 mV, schematic), so neither the shared bias line nor the phase drivers carry it; the path between the comparators is not found yet. The model now takes each fine comparator's mean from the bank run (adc_model/blocks.py, fine_bank_offsets, interpolated between fine 0, 4 and 8), whose held stays within 8 mV of 0.4 V, inside the calibration set. This overshoots: the walk now falls against the model from fine 1 to fine 7 (segment 1 at ss: +0.175 to -0.075 LSB; segment 6: +0.025 to -0.175 LSB), so the converter rises across a segment about half as much as the bank run, and model_agreement is 0.125 LSB at tt and ff and 0.175 LSB at ss (signoff sim of model_agreement, extracted). Not mended then: the row stood in signoff/pending with that figure until the widened ladder below brought it within its limit. One difference between the bank run and the converter is found and not yet understood: in the converter the previous segment stays on the lines until 20 ns while the fine capacitors' tap and held switches are both on, and a bank run with segment 4 selected from 0 ns put every decision outside its +-8 mV window, both with held on 300 Ohm and on 1 Ohm and with the phase drivers in place of the bench's sources (ss, extracted). The rise across a segment is also the largest part of the transition_error row, which stays in signoff/pending.

**A converter trim that extrapolated.** The third attempt at model_agreement fitted three terms on five transitions of the converter itself (T18, T23, T28, T42 and T46, next to calibration codes and apart from the validation set), walked in the same run before the model was frozen: an offset, a slope with the deciding fine comparator's place in the bank and a slope with the level, least squares, on the model without the bank run. With the 5.73 um ladder it gave 0.125 LSB at tt, 0.225 LSB at ss (T48, decided by coarse 6) and 0.125 LSB at ff; transition_error 1.94, 3.13 and 1.59 mV (signoff sim of model_agreement, extracted, one run a corner). With the widened ladder it gave 0.125 LSB at tt, 0.075 LSB at ss and 0.175 LSB at ff, where T4 (0.1375 V) fell 0.175 LSB below the trimmed model: the level slope, fitted between 0.27 and 0.53 V, moved T4 by 0.12 LSB. Read against the same walks, the untrimmed model lay within 0.105 LSB at every corner and the model with the bank run within 0.108 LSB (estimates from the walked brackets, 0.025 LSB each way). The trim is not kept; the agreement bench judges the model bench's own model, bank run included.

**Looser tolerance moves the walk.** The agreement deck at reltol = 2e-3, which the staircases carry, moved three of the five trim walks at tt by one 0.05 LSB step (T18 from +0.025 to +0.075 LSB, T23 from -0.025 to +0.025, T28 from +0.025 to +0.075; signoff sim of model_agreement, widened ladder). The walk keeps the default.

**Bank run by hand reported a negative Dsub.** Run outside signoff, a block deck stopped in BSIM4's parameter check (Dsub negative) at every bisection. ngspice had read no .spiceinit, so the kit's models ran without `ngbehavior=hsa`; signoff points ngspice at its run folder's init file (SPICE_USERINIT_DIR), and a hand run now does the same.

**Agreement with the widened ladder.** With the ladder's units four times as wide, the model of the second attempt (each fine comparator's mean from the bank run, now +0.72 to +1.53 mV from its tap at ss against 1.03 mV for the lone comparator) lies within 0.075 LSB of the converter over the 24 validation transitions at tt, ss and ff (signoff sim of model_agreement at each corner, extracted, 55 to 57 conversions a corner). Against the ideal quantiser the transitions still lie late at ss, by 0.8 to 1.65 mV, so the transition_error row misses by 0.05 mV there, inside the walk's 0.47 mV step, and stays in signoff/pending; most of it is the fine comparators' systematic offset after auto-zero. The model bench at ss on the widened ladder gave 100% yield of 1,000 dies and 37.15 dB for the lowest SNDR of 100 dies (signoff sim of model, ss).

**A stray code from a late fine decision.** In the third transition_error attempt the agreement walk at ss read code 51 for an input walking T50, where only 49 and 50 belong. The run was repeated with the fine outputs and the encoder saved: fine 2, whose previous decision was 1, took about 1.2 ns after its strobe to fall to 0, as a comparator does with its input close to its trip point, and the code register took 51 about 2 ns after the strobe, while the encoder went from 50 to 49 (signoff sim of model_agreement at ss with the switched copies of the comparator). The code register takes the encoder at the end of the conversion, 2.5 ns after the fine strobe, so a fine decision that regenerates slowly at the slow corner can be caught mid-change; between two codes whose binary forms differ in many bits, as across a segment edge, the stray code can be far off. The walk refuses the read, as it should. The walks of the comparator as drawn read no stray code in CI, but they can: with the model's bank offsets one bisection step lower, the walk at ss read 63 at 0.551231 V while walking T48, where fine 0 of segment 6 decides between 47 and 48 (Benches, "Bisections at a 50 ps step limit"), so CI stays green only while the walk's inputs miss a slow decision. Mended by a Gray code (doc/gray_code.md, doc/design_review.rst, R21): the encoder gives the code in Gray with each fine output reaching only the bit that changes at its own transition, so a late decision gives one of its two codes, and the sequencer registers the Gray code at 40 ns and the binary code one clock later. A later capture edge was the other way, but it would have held the segment register past 40 ns and moved the multiplexer's timing, which every block run of the model depends on.
