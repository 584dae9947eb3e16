# Front end: flip-around track-and-hold

The track-and-hold samples the column (or, during the self-test, the code-32 tap C32) on one MIM hold capacitor and drives the held output that both comparator banks read. It replaces the first design, in which a CMOS switch charged the hold capacitor and a unity-gain buffer followed it. That design failed three ways: the switch's gate fell on a current ramp, so the sampling instant moved with the input and gave a second harmonic of 12 mV at 11.9 MHz; the buffer's offset (2.6 mV sigma) was not cancelled, so about one die in twelve would fault at self-test; and the column and the test path split the switch charge differently, so the self-test bounded another pedestal than the column's.

We now sample on the summing node of the amplifier and flip the capacitor around it for the hold phase. The sampling instant is set by one small switch at a fixed potential, the amplifier's offset is stored on the hold capacitor and cancelled, and both input paths see the same pedestal.

## Circuit

```
                 S_in (column)                   S_out
 vin  ---------o/o----------+---------------o/o----------+
                             |                            |
 c32  ---------o/o----------+ plate                      |
                 S_test      |                            |
                            === C_H 0.5 pF                |
                             | sum                        |
                             +---o/o---+                  |
                             |   S_fb  |                  |
                             +--|-\    |                  |
                                |  >---+------------------+---- held (out)
 vrefh --R--+------------------|+/
            |                 hold_buffer
 vrefl --R--+
           === C_f
            |
           vss
```

| Device | Size (first cut) | Reason |
|---|---|---|
| C_H | cap_mim_m3_1, 15.6 x 15.6 um, 0.5 pF | kT/C of 0.09 mV rms; upper plate (capm) on sum, the m3 plate with its larger parasitic on the driven plate node |
| S_fb | NMOS W = 2 to 4 um, L = 0.15 um, driven by its own buf_4, with a half-size dummy on sum driven from the next inverter | at a fixed 0.4 V its charge and its switching instant do not depend on the input; a fall under 100 ps and a dummy that turns on only after S_fb is off keep the charge residue under 0.7 mV at every corner |
| S_in, S_test | CMOS, NMOS W = 24 um, PMOS W = 12 um, L = 0.15 um | they open after S_fb, so their charge never reaches sum; width only costs junction capacitance. NMOS Ron about 0.19 kOhm at 0.7 V and 0.08 kOhm at 0.1 V (ss, -10 C, scaled from the W = 6 um switch), so the tracking time constant moves by about 0.06 ns over the range |
| S_out | CMOS, NMOS W = 8 um, PMOS W = 8 um | in the hold loop in series with C_H; charge lands on a driven node |
| R, R, C_f | two res_high_po of about 48 kOhm from vrefl and vrefh, cap_mim_m3_1 of about 3.3 pF | reference of about 0.4 V for the non-inverting input on a node that no switched capacitor touches, so it is the same at the sampling instant and at both decisions; 6 uA from the references |
| hold_buffer | PMOS-input folded cascode and NMOS common-source output, Miller-compensated, 1.5 mA | input common mode fixed at about 0.4 V, output 0.1 to 0.7 V |

In track, S_fb closes the amplifier in unity gain, so sum sits at the reference plus the amplifier's offset, and S_in (or S_test) puts the input on the plate. The hold capacitor then carries vin minus that level. At the hold edge S_fb opens first, which freezes the charge on sum. S_in opens next and S_out closes last, so the amplifier drives the plate until sum is back at the same level, and held equals the sampled vin. The offset, the reference's exact value and the parasitic capacitance on sum drop out. What remains is the charge of S_fb, which is the same for every input, the finite loop gain, and the settling of the plate during track.

The held output is not a copy of the input while tracking. It sits at the reference (about 0.4 V) from 0 to 15.3 ns and then steps to the sample, by at most 0.3 V.

## Timing

All three switch phases are made inside track_hold from th_track with sky130_fd_sc_hd gates, so that their order does not depend on wiring.

| Event | Time (ns) | Order |
|---|---|---|
| S_out opens | 0 | first, as track rises |
| S_fb closes | 0.15 | after S_out is open, so C_H is never shorted |
| S_in or S_test closes | 0.3 | |
| S_fb opens (sampling instant) | 15.0 | as track falls, from its own inv_4 |
| S_in or S_test opens | 15.15 | |
| S_out closes | about 15.4 | once both input switch gates are low |

The step from the reference to the sample loads held with sixteen comparators, and it sets the rest of the conversion's timing. The coarse capacitors stay on their taps with the feedback closed until 17.5 ns and move to held at 17.8 ns. Had they moved at 15.3 ns, as in the architecture, their floating gates would have jumped by (0.405 V - T(8c)) times 0.87, up to 0.2 V, and the preamplifiers would still be recovering at the strobe. Their move kicks held by up to 60 mV (held_settling, ss), so the coarse strobe comes at 22.5 ns, the segment register takes the thermometer at 25 ns, and the fine bank's auto-zero on its taps runs from 25.3 to 32.5 ns, the same 7.2 ns as before. The fine capacitors leave held at 22.5 ns, return at 32.8 ns and are strobed at 37.5 ns, which leaves 2.5 ns for the fine latch and the encoder before the code register at 40 ns.

| Signal | On (ns) | Meaning |
|---|---|---|
| track | 0 to 15 | sampling, hold edge at 15 ns |
| coarse az, coarse tap_on | 0 to 17.5 | coarse capacitors on T(8c), feedback closed |
| coarse held_on | 17.8 to 40 | coarse capacitors on the held output |
| coarse strobe | 22.5 to 40 | StrongARM and SR latch, reset at 0 |
| segment register | cleared 0 to 20, takes the thermometer at 25 | multiplexer off while cleared |
| fine az | 0 to 32.5 | feedback closed |
| fine held_on | 0 to 22.5, 32.8 to 40 | pre-charge on held, then compare |
| fine tap_on | 0 to 32.65 | line pre-charged with the capacitor, then on the selected tap from 25.3 ns |
| fine strobe | 37.5 to 40 | StrongARM and SR latch |
| code register | at 40 (the next 0) | latency of one conversion |

The sequencer makes every edge from its clock. coarse az falls on the falling edge at 17.5 ns, the coarse strobe rises on the falling edge at 22.5 ns, fine az falls at 32.5 ns and the fine strobe rises at 37.5 ns. Each such phase is the AND of a rising-edge and a falling-edge register. The hold-phase budget becomes:

| Hold-phase budget at ss, 1.7 V, -10 C | Time |
|---|---|
| held output starts from the reference, step of at most 0.3 V | 15.4 ns |
| coarse capacitors on held | 17.8 ns |
| held output within 4 mV (coarse tolerance) | by 22.5 ns |
| held output within 1.5 mV (specification row) | by 27 ns |
| fine capacitors on the held output | 32.8 ns |
| held output within 1 mV, fine latch | 37.5 ns |

The load on held during the step is the hold capacitor in series with sum (about 0.45 pF), the seven coarse and nine fine coupling capacitors with their switches (about 1.6 pF) and the nine fine lines (about 0.3 pF). The hold amplifier's loop crosses unity at 160 to 300 MHz in hold (buffer_loop, schematic), against 55 to 65 MHz for the first design's buffer. The first stage keeps source degeneration, which raises the slew rate for a given bandwidth. The output device loses most of its gain near 0.1 V, so the folded cascode carries the gain there. The loop gain in hold at held = 0.1047 V is 63 dB at ff, 1.9 V, 70 C, which leaves 0.2 mV of finite-gain error at the centre of code 0.

## Loops

The amplifier runs in two loops. In track the feedback goes through S_fb, and sum carries C_H towards the source (2 kOhm of column or 0.24 kOhm of ladder) and the amplifier's gate, with the nine fine comparators and their lines on held. In hold the feedback goes through S_out and C_H, with a feedback factor of C_H / (C_H + C_sum) of about 0.85, and the nine fine comparators on held with their feedback closed until 22.5 ns, the seven coarse ones from 17.8 ns, and all sixteen with floating gates from 32.8 ns. buffer_loop breaks the loop in series at the amplifier's inverting input (between sum and the pair's gates, a node that sees only gate capacitance) and runs track and each of the four hold-phase loads, with the real ladder, multiplexer and banks. In hold, sum has no DC path, so the operating point is set by a DC servo through a 1 GH inductor from held to the gates, with a level shift that puts held at 0.1047, 0.4 or 0.6953 V. The bench checks that held is within 5 mV of its target. Track runs at the reference alone, because held is the reference there. The row takes the worst, and the bench prints the DC loop gain of each case.

## Static error

| Static error at a code centre, nominal devices, any corner | mV |
|---|---|
| S_fb charge less its dummy, the same at every input and on both paths | 0.7 |
| finite loop gain (63 dB at 0.1047 V at ff, feedback factor 0.85) | 0.2 |
| reference moved between sampling and decision | 0.05 |
| tracking residue (15 ns against a time constant of about 1.2 ns) | 0.01 |
| amplifier offset | cancelled |
| total, against the 1.2 mV budget of the track-and-hold | 0.96 |

Mismatch now enters only through the charge of S_fb and its dummy, so the residual offset sigma of the front end is far below the 0.8 mV that the self-test needs.

## Distortion at 11.9 MHz

The sampling instant no longer moves with the input, and the amplifier's input never leaves its fixed common mode. What is left is the tracking lag through S_in, (2 kOhm + Ron) C_H, whose change over the range (about 0.06 ns) gives a second harmonic near 0.25 mV rms, and the voltage dependence of the switch junctions on vin and the plate (about 20 fF against 0.5 pF). The estimate is well inside the 1 mV rms share of switch and buffer distortion in the SNDR budget.

The amplifier's own noise is sampled twice, in track onto C_H and in hold onto held, which gives about 0.45 mV rms at held against 0.09 mV of kT/C. The model takes this from .noise runs of the amplifier in both loops, labelled as an estimate.

## Benches and rows

| Row | Bench | Run | Corners |
|---|---|---|---|
| th_residual (own, R8) | track_hold_sine | bias and track_hold with the 2 kOhm and 50 fF column, 1.7 pF on held standing for both banks, 0.4 V + 0.295 V at 11.914 MHz (61 cycles in 128 samples), held read at 37.5 ns; residual after a sine fit at the known frequency at most 1.0 mV rms, and every held error printed | all |
| th_offset_sigma (own, R9) | track_hold_static | column path at the code-32 centre, 30 mismatch samples, error of held at 39.9 ns, sigma at most 0.8 mV | ss |
| th_static (own) | track_hold_static | column path at 0.1, 0.4 and 0.7 V and at the code-32 centre, worst error at most 1.2 mV, code-32 error within 1 mV | all |
| th_path_match (own, R10) | track_hold_static | column path against the test path at the code-32 centre, within 0.3 mV | all |
| held_settling | held_settling | track_hold with the ladder, multiplexer, both banks and their phases, full-scale steps both ways, error 12 ns after the hold edge; also prints how far the reference moves from 15 to 37.5 ns | ss |
| held_coarse (own) | held_settling | the same steps, held at the coarse strobe (22.5 ns) within 4 mV | ss |
| buffer_stability | buffer_loop | the three loops above | all |

Both track-and-hold benches take the reference and C32 from the real ladder, and load held with 1.7 pF, which stands for the two banks' coupling capacitors, switches and lines. Charge on sum is conserved once S_fb opens, so the load changes how fast held settles but not where it settles, and the kick of the banks at 17.8 and 32.8 ns is judged by held_settling, which carries the real banks. This keeps the two benches small (bias and track_hold, about 60 MOSFETs): track_hold_sine simulates 5.2 us, and track_hold_static five conversions a run (0.1, 0.4, 0.7 V and the code-32 centre on the column, the code-32 centre on the test path), a few CPU-seconds a sample.
