# Design notes

Failures met while building the converter, each with its cause and fix. Figures come from the schematic unless a note says otherwise.

## Sequencer

**Outputs scrambled in d_cosim.** In the first co-simulation only test_sel, seg_clear and fine_held ever rose, at 35 ps, and no phase followed the clock. ngspice packs a Verilator port vector MSB first across the bridge's node list, so clk had gone to code_in[5]. The node lists in subranging_adc now run from the top bit down, and a phase check (sequencer, bridges and phase drivers at tt) shows every edge at its planned time.

**Self-test one conversion late.** The first version skipped the result of the first self-test conversion, on the reasoning that nothing had been converted before it. The code register at the end of that conversion already holds its result, so ready came at 0.63 us instead of 0.59 us. The skip flag was removed.

**vlnggen names its library after a .v file.** Given only SystemVerilog sources, ngspice's vlnggen script writes a library called `.so`. The Makefile renames it to build/cosim/sequencer_cosim.so.

## Tables

**Binned models refused outside signoff.** The first gm/ID sweep stopped at L = 1 um with "Dsub is negative". The kit's binned nfet models need ngspice's HSPICE compatibility mode, which signoff's start-up file sets. tools/gmid_tables.py now writes the same setting beside its deck.
