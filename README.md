# akebi-column: 6-bit 25 MS/s subranging column ADC in SKY130

akebi-column is a 6-bit, 25 MS/s subranging ADC for one column group of the image sensor in a capsule camera. It is built in SKY130 (sky130A) at 1.8 V (1.7 to 1.9 V) for -10 to 70 C, and converts column voltages from 0.1 to 0.7 V, so one LSB is 9.375 mV. Every comparator is a reference-sampling comparator with auto-zero: its coupling capacitor charges to a ladder tap while feedback switches around the preamplifier store its offset, and then moves to the held input. At start-up the converter waits for its bias, auto-zeroes, converts its own code-32 tap until it reads 32 twice in a row, and raises ready.

```
                S_in                          S_out
 vin --[column]--o/o--+------------------------o/o------+
                      |  plate                          |
 ladder C32 ----o/o---+                                 |
                S_test|                                 |
                     === C_H                            |
                      |  sum                            |
                      +--o/o--+                         |
                      |  S_fb |                         |
                      +--|-\  |                         |
                         |  >-+-------------------------+--- held --+--> 7 coarse comparators (T8..T56)
 reference 0.4 V --------|+/  hold amplifier                        |      | thermometer -> segment register (25 ns)
                                                                    |      v
 vrefh 0.7 V -- ladder, 64 units -- vrefl 0.1 V                     +--> 9 fine comparators, fine j on T(8s+j)
   taps T0..T64, C32 --> coarse taps and the tap multiplexer               | fine thermometer + segment
                                                                           v
 clk 200 MHz, enable --> sequencer (SystemVerilog in d_cosim) --> phase drivers   encoder --> sequencer --> code[5:0], valid, ready, fault
```

The track-and-hold is a flip-around stage (doc/front_end.md): in track the hold amplifier is closed in unity gain through S_fb and the input charges C_H against the summing node; at 15 ns S_fb opens, which is the sampling instant, and C_H is flipped around the amplifier, so that held equals the sample with the amplifier's offset cancelled. Each conversion is eight clocks (40 ns): track to 15 ns, coarse capacitors on their taps to 17.5 ns and on held from 17.8 ns, coarse strobe at 22.5 ns, segment register at 25 ns, fine capacitors on their taps until their auto-zero ends at 32.5 ns and back on held at 32.8 ns, fine strobe at 37.5 ns, code register at 40 ns.

## Results

Figures come from `signoff run signoff/adc.toml` and `signoff run signoff/fine_bank.toml` on this tree (both run by `.ci/run` on a clean clone of d8fd911 on 2026-12-25 with two runs at a time; see "Running it" for the verdicts), at the bench and corner named: tt is 1.8 V and 27 C, ss is 1.7 V and -10 C with high resistors and capacitors, ff is 1.9 V and 70 C with low ones. "Extracted" means that the comparator and the fine bank are simulated as their capacitance-only extraction from the drawn layout (layout/fine_bank.py): Magic's netlist, with the parallel fingers of each transistor joined into one device of nf fingers and every wiring capacitor kept (layout/merge_fingers.py, checked by signoff against the schematic and against Magic's capacitance), with every other block as its schematic (transistors with junction areas and estimated wire loads); "schematic" means that the bench holds no drawn block. Where a row covers several corners or cases, the worst is shown with its corner, and the others or their range follow in brackets.

| Row | Limit | Result | Bench, corners, netlist |
|---|---|---|---|
| Codes correct, 64 code centres at 25 MS/s, tt | 0 wrong | 0 wrong | staircase, tt, extracted |
| Codes correct, every corner | 0 wrong | 0 wrong at tt, ss and ff | staircase, extracted |
| Enable to ready | 2 us | 0.793 us at ss (0.793 at tt and ff) | staircase, extracted |
| Analog power at 25 MS/s, tt (vdda and the ladder's references) | 9 mW | 6.70 mW | staircase, tt, extracted |
| Residual fine-comparator offset sigma, 30 samples | 1.5 mV | 0.45 mV | comparator_offset, ss, extracted comparator |
| Held output error 12 ns after the hold edge | 1.5 mV | 0.097 mV | held_settling, ss, extracted banks |
| Hold amplifier phase margin, track and four hold-phase loads | 60 deg | 69.6 deg at ff (30 values, up to 86.3) | buffer_loop, extracted banks |
| Preamplifier phase margin in auto-zero, four loads | 60 deg | 63.6 deg at ss (12 values, up to 81.5) | autozero_loop, extracted comparator |
| Model against transistors, largest transition difference, 24 validation transitions | 0.15 LSB | 0.125 LSB at ss (0.075 at tt and ff) | model_agreement, extracted |
| No missing code and self-test passed, of 1,000 dies, ss | 99% | 100% (no die faults at self-test) | model, ss, block runs on the extracted netlists |
| SNDR after start-up, 11.896 MHz, lowest of 100 dies, ss | 34 dB | 37.17 dB (median 37.32 dB) | model, ss, block runs on the extracted netlists |
| Sequencer testbench failures | 0 | 0 | sequencer_bench, RTL in Icarus |
| Unknown outputs after reset | 0 | 0 | sequencer_bench, RTL in Icarus |
| Routed sequencer violations (DRC, antenna, unrouted nets) | 0 | 0 | sequencer_flow, stock OpenROAD flow on sky130hd |
| Routed sequencer worst setup slack, slow and fast corners, 5% derate | 0 ns | 0.149 ns | sequencer_flow |
| Routed sequencer worst hold slack, slow and fast corners, 5% derate | 0 ns | 0.132 ns | sequencer_flow |
| Stretch: codes correct at 30 MS/s, tt | 0 wrong | 0 wrong (ready 0.692 us) | staircase_30msps, tt, extracted |
| Stretch: residual offset sigma | 1.0 mV | 0.45 mV | comparator_offset, ss, extracted comparator |
| Own: segment decoder and encoder, 88 vectors | 0 wrong | 0 wrong at tt, ss and ff | logic_decode, schematic |
| Own: encoder Gray bits off their rail, or crossing twice, with one fine output swept across the supply, 72 sweeps | 0 | 0 at tt, ss and ff | encoder_sweep, schematic |
| Own: held samples of an 11.914 MHz sine, rms residual after a sine fit | 1.0 mV | 0.153 mV at ss (0.048 to 0.153) | track_hold_sine, schematic |
| Own: track-and-hold error at the code-32 centre, sigma of 30 samples | 0.8 mV | 0.042 mV | track_hold_static, ss, schematic |
| Own: track-and-hold error at the code-32 centre, nominal | within 1 mV | 0.204 mV at ss (-0.177 to 0.204) | track_hold_static, schematic |
| Own: column path against the self-test path | within 0.3 mV | 0.085 mV at ss (0.015 to 0.085) | track_hold_static, schematic |
| Own: worst track-and-hold error at codes 0, 32 and 63 | 1.2 mV | 0.423 mV at ss (0.318 to 0.423) | track_hold_static, schematic |
| Own: held at the coarse strobe after a full-scale step | 4 mV | 1.76 mV | held_settling, ss, extracted banks |
| Own: hold amplifier gain margin, track and nine hold-phase loads | 6 dB | 8.92 dB at ss (30 values, up to 15.5) | buffer_loop, extracted banks |
| Own: held's operating point in the loop bench against its target | 5 mV | 1.12 mV at ff (9 values, from 0.14) | buffer_loop, extracted banks |
| Own: hold amplifier reference moved from sampling to decision | 0.05 mV | 0.015 mV at ff (0.007 to 0.015) | held_settling, extracted banks |
| Own, stretch: worst validation transition against the ideal quantiser | 1.6 mV | 1.77 mV at ss, missed (1.04 to 1.77; signoff/pending) | model_agreement, extracted |
| Own: preamplifier phase margin, drawn comparator alone (signoff/fine_bank.toml) | 60 deg | 64.8 deg at ss (12 values up to 81.2) | autozero_loop, extracted comparator (Magic's netlist as it is, fingers not joined) |

Every row of the specification is met at every corner that it names, on 24 validation transitions for model_agreement, so signoff/adc.toml ends SIGNOFF PASS. signoff/pending holds the project's own transition_error row, a stretch row that gates nothing, with its best figure and reason; the crossing cases of the hold amplifier are closed (doc/design_review.rst, R5 and R20). The datasheet (doc/datasheet.md, `make datasheet`) has the same rows with their margins, the power by block, the model's plots and the self-test's coverage.

The drawn blocks pass DRC in KLayout and Magic, LVS and a capacitance-only extraction (`make layout`, signoff/fine_bank.toml): the comparator is 1,540.5 um2 and the fine bank, nine comparators with a dummy at each end, 16,946 um2 (signoff's area figures).

![Fine bank: nine comparators between two dummies, with the held, bias and phase rails along the bottom and top](doc/fine_bank.png)

Crossings of the ranges (ss and ff at 1.7 V and 70 C, ss with low passives at -10 C, ff with high passives at 1.9 V and 70 C) are run by `make crossings` outside CI; their results are in doc/design_review.rst (R5), where every row is met at every crossing with the reworked hold amplifier.

## Model, sequencer testbench and flow

The behavioural model (adc_model/) follows the circuit: each fine threshold is its die's ladder tap plus the comparator's residual offset and the fine auto-zero residue, compared with held, which carries the track-and-hold's static error, its tracking error for a moving input, the kick of the fine capacitors landing on it (a share of the distance to their mean tap, with its own table for held pushed up and pulled down), kT/C and the hold amplifier's noise; the coarse bank sees held as it stands at the coarse strobe. The segment register, the encoder's gates with their overrange and clamp, and the self-test are modelled gate by gate. Comparator noise (0.50 mV rms at ss) and the hold amplifier's noise (0.63 mV rms at held, most of it above 100 MHz) are estimates from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient (block runs of the model bench at ss, schematic hold amplifier).

Every parameter comes from block runs that the bench itself makes at signoff's corner, on the same extracted comparator and fine bank as the other benches (adc_model/blocks.py): the ladder's operating point, the residual offsets of a fine comparator on T32 through the multiplexer with the fine phases and of a coarse comparator straight on T32 with the coarse phases, bisected in one deck, each fine comparator's mean in its place in the bank (fine 0, 4 and 8 of the whole fine bank bisected with their taps moved onto T32's level, interpolated between), the track-and-hold's static error and a sine run, held_settling, the fine-residue and noise decks. The model bench (row missing_code_yield and sndr, ss) adds 30 fixed-seed mismatch samples of that deck and of the track-and-hold for the sigmas of the fine and the coarse comparators, the held error and the ladder's units (the kit's res_high_po has a mismatch section, and each sample reads its taps from the deck's operating point), then runs 1,000 dies and the SNDR of 100 dies. The agreement bench (model_agreement, every corner) judges the model only where none of its block runs has put held: it writes the parameters and the nominal die's predicted levels to its run folder first, then runs the whole converter from enable in ngspice's pipe mode, stops in the hold phase of each conversion, and walks 24 validation transitions (T4, T9 to T16, T20, T26, T30, T36, T40, T44, T48 to T55 and T58) from the model's level in 0.05 LSB steps until the code flips. One start-up serves every transition, and a transition near the model costs two conversions. The same walk gives the own row transition_error, the worst of those transitions against the ideal quantiser. The calibration set, the validation rule and the fine comparator that decides each transition are described at the top of adc_model/agreement.py.

The sequencer has a self-checking testbench in Icarus (benches/sequencer_tb.sv) with a reference model of every output at each clock edge: start-up through the bias wait, the first auto-zero and the self-test, two 32s in a row against one, fault after 24 conversions, enable falling mid-conversion, valid, and every phase in its half period, with a count of unknown outputs after reset. flow/sequencer_flow.py takes the RTL through the stock OpenROAD flow on sky130hd at 200 MHz with both clock edges, slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners and a 5% derate, and reads DRC, antenna and unrouted-net counts and each corner's slack with the routed parasitics.

Planted faults, each a patch that CI applies to a copy: the hold amplifier's feedback dummy switched with S_fb (caught by th_column_error), the self-test switch's NMOS on the column switch's drive (caught by the model's sndr row), the self-test's conversion limit one late (caught by sequencer_bench), and an open in the drawn fine bank (caught by LVS in signoff/fine_bank.toml).

## Ports

| Pin | Direction | Function |
|---|---|---|
| vdda | supply | analog 1.8 V: hold amplifier, comparators, ladder, phase drivers, bias |
| vddd | supply | logic 1.8 V: sequencer buffers, segment decoder, encoder |
| vss | supply | ground |
| vin | input | column line, 0.1 to 0.7 V |
| vrefl, vrefh | input | ladder references, 0.1 V and 0.7 V |
| ibias | input | 10 uA bias current into the pin |
| clk | input | 200 MHz conversion clock, eight periods a conversion |
| enable | input | low: biases off, sequencer in reset. Hold it low until vdda, vddd, vrefl, vrefh, ibias and clk are up and within range. It is the sequencer's only reset, so it must not be tied to a supply. |
| code0..code5 | output | code, code0 the LSB, one conversion of latency |
| valid | output | high for one clock with each new code from a column sample |
| ready | output | self-test passed |
| fault | output | self-test failed after 24 conversions |

The column is sampled during the first three clocks of each conversion, and the hold edge comes two clocks after the code and valid update. The encoder gives its code in Gray, which the sequencer registers at the end of the conversion and shows in binary one clock later (doc/gray_code.md). During the self-test, code shows the test tap's result and valid stays low. After enable rises the sequencer waits 60 clocks for the bias and auto-zeroes for 80, so the self-test starts 0.73 us after enable at 25 MS/s.

## Layout of the project

| Folder | Contents |
|---|---|
| netlist/ | one block a file, hand-written SPICE subcircuits (the ladder and the tap multiplexer are generated by tools/) |
| rtl/ | the sequencer in SystemVerilog and its d_cosim wrapper |
| layout/ | the gdstk script that draws the comparator, its dummy and the fine bank, the Magic device list it uses, the script that joins the fingers of Magic's extraction for the benches, and the picture's script |
| benches/ | plain ngspice decks, one a bench, the sequencer's Icarus testbench and its script; crossings.toml holds the crossing corners |
| adc_measure/ | Python measurement of the benches (raw files, code counting, sine fit, the converter's deck) |
| adc_model/ | the behavioural model, its block runs and the model and agreement benches |
| flow/ | the sequencer's configuration, constraints and script for the stock OpenROAD flow |
| tools/ | generators of the gm/ID tables, the ladder, the multiplexer, the long decks and the datasheet |
| tables/ | gm/ID tables of nfet_01v8 and pfet_01v8 at tt (generated by tools/gmid_tables.py) |
| signoff/ | the sign-off configurations, the locked limits and the list of open items |
| doc/ | datasheet (generated from its template), front-end design, the Gray code between encoder and sequencer, design review, design notes and the pictures |
| tests/ | pytest cases of the measurement code, the model and its block runs, the finger joining and the sequencer bench's parser, test inputs (tests/cases) and planted faults (tests/faults) |

## Running it

The project needs ngspice with d_cosim, Verilator, g++, Icarus Verilog, Magic, KLayout, the OpenROAD flow scripts (ORFS) in `$FLOW_HOME`, Python 3 with numpy, scipy, pytest, gdstk and matplotlib, the sky130A kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the design machines. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which CI prints.

On a fresh machine these two commands do all the set-up:

    make typical     # the main job: the whole converter's staircase at the typical corner
    make test        # the tests: pytest, then signoff run on every configuration in signoff/

CI runs `.ci/run`, which installs the packages, builds everything from source, calls `make test` and prints its wall and CPU time. On a clean clone of d8fd911 with two runs at a time (`JOBS=2`, as a 2-core machine runs it), nothing else running beside it, it ended SIGNOFF PASS for both configurations (spec 27 of 27, faults 3 of 3) in 5,612 s and 177.8 CPU-minutes, inside the 120 minutes and the 200 CPU-minutes of the budget. Pinned to two cores (`taskset -c 0,1`, `JOBS=2`), `.ci/run` on a clean clone of d7e266c, the same circuits and benches, was green in 4,262 s and 133.4 CPU-minutes with every figure the same. The same kind of pinned runs of 24418ba and 053e407 (documents only since d7e266c) were green with every figure the same but took 9,214 s and 293.7 CPU-minutes, then 7,776 s and 247.8 CPU-minutes, past both limits, on a day when one conversion of the agreement walk cost 20.0 to 29.1 CPU-seconds. The same kind of run of c1d70a8, before the Gray encoder and the coarser bisection step, took 7,851 s and 247.5 CPU-minutes on another day, when one conversion of the whole converter in the agreement walk cost 19.7 to 21.7 CPU-seconds against 15.1 to 16.2 in this run, so the machine's load moves CI's CPU time by up to a third and a busy day can still take it past the budget (doc/design_review.rst, R7). `make test` runs one ngspice run a core; `make test JOBS=2` runs it as a 2-core machine does. Other targets:

| Target | What it does |
|---|---|
| `make tables` | the gm/ID tables |
| `make typical` | the staircase at tt (the main job) |
| `make layout` | draws the comparator and the fine bank, renders doc/fine_bank.png and runs signoff/fine_bank.toml |
| `make model` | the model bench at CORNER (default ss): block runs, 1,000 dies and the SNDR of 100, in build/model/CORNER |
| `make sndr CORNER=ss` | the same run, then every die's SNDR and offset rms and the lowest of 100 |
| `make datasheet` | doc/datasheet.md and its plots, from the last `make test` and the model at ss |
| `make crossings` | the crossing corners (use `make -j 4 crossings`) |
| `make fine_bank_run`, `make ladder_run` | the review runs of doc/design_review.rst |
