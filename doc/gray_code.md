# The code in Gray between the encoder and the code register

The encoder turns the registered segment s (one-hot, seg[7:0]) and the nine fine outputs (a thermometer, fine[8:0]) into the code 8s - 1 + f, where f is the number of fine outputs that are high, clamped to 0..63. The sequencer takes that code into its register on the rising clock edge at 40 ns, 2.5 ns after the fine strobe rises at 37.5 ns. The fine outputs come from each comparator's SR latch and hold until the next fine strobe, and the segment lines are taken at 25 ns and held until the register clears them at 40 ns.

## Why the code changes

A fine comparator whose input sits a fraction of a millivolt from its trip point regenerates slowly. At the slow corner its output can still be moving when the code is taken, and the encoder's six outputs then change one after another. With a binary code the register can take any mix of the two codes. Across a segment edge they differ in up to six bits, and a run of the agreement bench at ss read 63 for an input between 47 and 48 (doc/design_review.rst, R21). A code that far off shows as a bright or dark pixel.

We want a late decision to give either of its two codes. So the encoder gives the code in reflected binary Gray, G(n) = n xor (n >> 1), in which two adjacent codes differ in exactly one bit. The sequencer registers the Gray code as it is, each bit in its own flip-flop, and turns it into binary after the register.

## Each fine output in one bit

Fine j of segment s decides the transition into code 8s + j (j = 0..8), and in Gray code only bit b = ctz(8s + j) changes there, ctz being the number of trailing zeros.

| Fine | Transition | Gray bit |
|---|---|---|
| 1, 3, 5, 7 | 8s + j | 0 |
| 2, 6 | 8s + j | 1 |
| 4 | 8s + 4 | 2 |
| 0 | 8s | 3 + ctz(s) (s = 1..7) |
| 8 | 8s + 8 | 3 + ctz(s + 1) (s = 0..6) |

So the encoder is written so that each fine output enters the logic of that one output bit only, for each segment, and the other five bits do not depend on it at all. Then a fine output at any level between the rails moves one bit, and the register takes n - 1 or n. Given the thermometer, a Gray bit is the parity of the fine outputs that flip it, for example bit 0 = (fine1 and not fine3) or (fine5 and not fine7), which uses each of its inputs once. Bit 2 also takes the segment's parity, and bits 3 to 5 take the segment's own level, with fine 0 and fine 8 at its edges. The clamps stay: fine 0 low in segment 0 gives 0, and fine 8 high in segment 7 gives 63, each by holding the bits that would change.

Coarse decisions are not affected. The segment register takes the coarse thermometer 2.5 ns after the coarse strobe and has 15 ns to settle before the code is taken, and a wrong segment is corrected by the overrange as before.

## Sequencer

| Register | Taken | Holds |
|---|---|---|
| gray[5:0] | rising edge at 40 ns (end of the conversion) | the encoder's Gray code, each bit in its own flip-flop |
| code[5:0] | next rising edge, 45 ns | the binary of gray |
| valid | next rising edge, 45 ns | high for one clock when code is a new column code |

The self-test compares the encoder's Gray code with G(32) = 6'b110000 at the 40 ns edge, as before, so ready and fault keep their timing. The binary code is registered rather than decoded on the way to the pins. Decoded, it would reach the pins through up to five XORs after valid had risen, and a late Gray bit 5 would move all six binary bits while a reader samples them. The code and valid therefore come one clock later than before, and the benches read them in the middle of the second clock of the next conversion. The hold edge now comes two clocks after code and valid update.

## Checks

| Check | What it catches |
|---|---|
| logic_decode (decode_errors) | a wrong Gray code for any segment and fine count, 88 vectors |
| encoder_sweep (encoder_one_bit) | a fine output that moves more than its own bit: each fine output is swept from 0 V to the supply in 20 mV steps in each segment, the other outputs at their rails, and every other bit must stay within a tenth of the supply of its rail while the moving bit crosses half the supply once |
| sequencer bench | the Gray register, the self-test's G(32) and the binary code and valid one clock later, against a reference model of every output |
| staircases, agreement walk | the converter's codes and transitions on transistors |

The sweep is static. It fails the binary encoder that this one replaces (221 bits, encoder_sweep at tt on that netlist), but a logically redundant path whose thresholds differ by less than a step, such as an XOR of a fine output with its own buffered copy, passes it. Such a path would be a design error that the netlist's one-term-per-input form rules out by reading.

A single wrong fine output, as a stuck comparator makes, can now move the code by more than one code, where a bubble before moved it by one. A wrong decision needs more than one LSB of overdrive, so only a faulty comparator makes one, and the self-test is the place to catch it. With the one-level self-test of today this costs coverage: on the model at ss it raises fault for 12 of the 32 single stuck comparator outputs, against 15 with the binary encoder.
