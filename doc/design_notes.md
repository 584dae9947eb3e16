# Design notes

Failures met while building the converter, each with its cause and fix. Figures come from the schematic unless a note says otherwise.

## Sequencer

**Outputs scrambled in d_cosim.** In the first co-simulation only test_sel, seg_clear and fine_held ever rose, at 35 ps, and no phase followed the clock. ngspice packs a Verilator port vector MSB first across the bridge's node list, so clk had gone to code_in[5]. The node lists in subranging_adc now run from the top bit down, and a phase check (sequencer, bridges and phase drivers at tt) shows every edge at its planned time.

**Self-test one conversion late.** The first version skipped the result of the first self-test conversion, on the reasoning that nothing had been converted before it. The code register at the end of that conversion already holds its result, so ready came at 0.63 us instead of 0.59 us. The skip flag was removed.

**vlnggen names its library after a .v file.** Given only SystemVerilog sources, ngspice's vlnggen script writes a library called `.so`. The Makefile renames it to build/cosim/sequencer_cosim.so.

## Tables

**Binned models refused outside signoff.** The first gm/ID sweep stopped at L = 1 um with "Dsub is negative". The kit's binned nfet models need ngspice's HSPICE compatibility mode, which signoff's start-up file sets. tools/gmid_tables.py now writes the same setting beside its deck.

## Comparator

**Auto-zero common mode above the 0.65 V target.** The pair's Vgs (0.72 to 0.76 V at 28 uA) plus the tail's headroom puts the gates at 0.95 V or more in auto-zero, so the 0.65 V target, set for the switches' sake, cannot be met with an nfet_01v8 pair. At ss, -10 C both switch types are nearly off from 0.8 to 1.0 V (an NMOS of W = 1 um is 85 kOhm at 0.85 V). The loop now sits at 1.07 V (ss) to 1.34 V (ff), where PMOS feedback switches of W = 2 um conduct well, and an NMOS-input StrongARM follows.

**Latch kickback flipped decisions.** The signal plate sits behind the held switch while the reference plate was tied to vss, so the common-mode kick on the gates turned into about 3 mV differential. A cascode on the pair and a second stage outside the loop now keep the kick off the gates.

**SR latch pulled the StrongARM towards its last state.** The SR latch's gates loaded the two StrongARM outputs unequally depending on its state, and a 3 mV decision fell towards the previous one. An inverter on each output now gives both sides the same load.

**Systematic offset from the feedback switches at ff.** With the reference plate tied to vss the feedback switches' charge split unevenly and left 0.3 to 1.1 mV of offset. The reference plate now reaches vss through a copy of the tap switch and about 1.4 kOhm, and the PMOS feedback switches went from 4 to 2 um. The systematic offset is 0.16 mV or less (comparator_offset, schematic, tt, ss and ff).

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

**Pedestal of -8 mV at 0.1 V.** With a 2 kOhm source and a fast gate edge about three quarters of the switch charge went onto C_H, where a half-size dummy assumes one half. The switch is now W = 6 um with a linear gate ramp of about 4 ns (5 uA), and the dummies turn on 3.3 to 4.1 ns after track falls. The switch therefore opens 1 to 3 ns after track falls, after the coarse capacitors have moved onto held, which is harmless because the column has settled by then.

**No way to break the buffer's loop.** The hold_buffer port list has no inverting input, so hold_buffer wraps hold_buffer_core, whose feedback leaves through its own port for the loop-gain bench.

## Ladder, multiplexer and logic

**Ladder current off by 1%.** The combined models give a res_high_po of W = 5.73 um, L = 0.78 um 116.9 Ohm, against 115.7 Ohm in the older ngspice models. L = 0.785 um gives 117.2 Ohm and 0.160 mA at tt.

**Lines floating in the multiplexer bench.** The pre-charge switches started off, so the lines had no DC path at the operating point. They now start on.

**Fine lines settle to 0.6 to 0.7 mV at ss, not 0.3 mV.** The nine capacitors' common charge flows through the ladder's Thevenin resistance, and the tap itself moves with a time constant of about 1.7 ns, so switch width does not help (NMOS W of 1, 2 and 4 um gave 0.75, 0.70 and 1.33 mV, the widest injecting most). Three resistors a unit (2.5 kOhm, 0.24 mA) gave 0.12 to 0.15 mV in the multiplexer bench, and four (0.32 mA) 0.03 to 0.04 mV. The fine-bank run decides.

## Benches

**Staircase ran its analysis twice.** ngspice in batch mode runs the control section first and the deck's analysis after it, so a control section with `run` gave two transients, the second with the sequencer's state left over from the first. The staircase's control section now runs the analysis, writes its raw file and quits.

**Code 0 lost at ss.** The first short staircase at ss read 32, with valid low, where code 0 was expected. The hold buffer's bias settles about 0.57 us after enable at ss (0.50 us at tt), because one 10 uA diode charges the gates of 112 tail units, so the first self-test conversion at 0.525 us missed 32 and ready came one conversion later (0.633 us against 0.593 us at tt). The converter behaved as it should, but the staircase assumed exactly two self-test conversions. It now starts after four, and a die that needs more still loses codes.

**Fine-bank measures rejected.** ngspice's `meas ... find` takes a single node, so `v(plate,tap)` found nothing. The plate and its tap are now read apart and subtracted.

**Fine-bank residue at ss not set by the ladder.** The fine-bank run at ss left up to 0.66 mV on the taps at 30 ns (code 60), against 0.3 mV, while tt stayed at 0.24 mV. Three resistors a ladder unit (0.21 mA at ss) gave 0.658 mV, so the ladder went back to two. The residue is largest at the top of the range, where the tap path's NMOS switches are weakest, and the preamplifier's gates also relax in common mode through 21 kOhm with about 2.6 ns. This is still open.
