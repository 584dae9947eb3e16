# Design notes

Failures met while building the converter, each with its cause and fix. Figures come from the schematic unless a note says otherwise.

## Sequencer

**Outputs scrambled in d_cosim.** In the first co-simulation only test_sel, seg_clear and fine_held ever rose, at 35 ps, and no phase followed the clock. ngspice packs a Verilator port vector MSB first across the bridge's node list, so clk had gone to code_in[5]. The node lists in subranging_adc now run from the top bit down, and a phase check (sequencer, bridges and phase drivers at tt) shows every edge at its planned time.

**Self-test one conversion late.** The first version skipped the result of the first self-test conversion, on the reasoning that nothing had been converted before it. The code register at the end of that conversion already holds its result, so ready came at 0.63 us instead of 0.59 us. The skip flag was removed.

**vlnggen names its library after a .v file.** Given only SystemVerilog sources, ngspice's vlnggen script writes a library called `.so`. The Makefile renames it to build/cosim/sequencer_cosim.so.

## Tables

**Binned models refused outside signoff.** The first gm/ID sweep stopped at L = 1 um with "Dsub is negative". The kit's binned nfet models need ngspice's HSPICE compatibility mode, which signoff's start-up file sets. tools/gmid_tables.py now writes the same setting beside its deck.

## Comparator

**Auto-zero common mode above the plan's 0.65 V.** The pair's Vgs (0.72 to 0.76 V at 28 uA) plus the tail's headroom puts the gates at 0.95 V or more in auto-zero, so the plan's limit of 0.65 V cannot be met with an nfet_01v8 pair. At ss, -10 C both switch types are nearly off from 0.8 to 1.0 V (an NMOS of W = 1 um is 85 kOhm at 0.85 V). The loop now sits at 1.07 V (ss) to 1.34 V (ff), where PMOS feedback switches of W = 2 um conduct well, and an NMOS-input StrongARM follows.

**Latch kickback flipped decisions.** The signal plate sits behind the held switch while the reference plate was tied to vss, so the common-mode kick on the gates turned into about 3 mV differential. A cascode on the pair and a second stage outside the loop now keep the kick off the gates.

**SR latch pulled the StrongARM towards its last state.** The SR latch's gates loaded the two StrongARM outputs unequally depending on its state, and a 3 mV decision fell towards the previous one. An inverter on each output now gives both sides the same load.

**Systematic offset from the feedback switches at ff.** With the reference plate tied to vss the feedback switches' charge split unevenly and left 0.3 to 1.1 mV of offset. The reference plate now reaches vss through a copy of the tap switch and about 1.4 kOhm, and the PMOS feedback switches went from 4 to 2 um. The systematic offset is 0.16 mV or less (comparator_offset, schematic, tt, ss and ff).

**Offset sigma of 1.9 mV with one stage.** The StrongARM's own offset (about 5 mV sigma, made worse by kickback) was divided only by the first stage's gain of about 7. A second stage of one bias unit (10 uA) outside the auto-zero loop brought the residual sigma to 0.44 mV (30 samples at ss, schematic).

**Idle current read 100 uA high.** In the operating point the SR latch sits metastable. Current is taken from a transient.

**Junction areas were zero with nf alone.** The kit's wrapper leaves ad, as, pd and ps at zero when only nf is given, so every device now has them written out.
