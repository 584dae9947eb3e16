* Hold amplifier: PMOS-input folded cascode, NMOS common-source output, Miller-compensated

* The track-and-hold closes it around its hold capacitor, so inn is the only
* input that moves and inp sits on a fixed reference near 0.4 V. Its offset is
* stored on the hold capacitor and cancelled, which is why the pair is small.

.subckt hold_buffer inp inn out pbias en vdda vss

* tail, 12.5 units of the 20 uA bias diode (250 uA)
* It lowers the crossing, because the track loop at ss with low passives
* had 57.9 deg with 300 uA (buffer_loop). The sinks, not the tail, set the
* slew rate and the first stage's current.
XMtail tail pbias vdda vdda sky130_fd_pr__pfet_01v8 w=312.5 l=0.5 nf=8 ad=45.3 as=50.8 pd=338 ps=380

* source degeneration, about 0.33 kOhm
* It lowers gm by about a third for the same tail current, so the slew rate
* after the 0.3 V hold step rises for the same bandwidth.
XRdeg_a tail source_a vss sky130_fd_pr__res_high_po w=4 l=2
XRdeg_b tail source_b vss sky130_fd_pr__res_high_po w=4 l=2

* input pair, 2.5 uA/um at L=0.15
* Its gates are the only load on the summing node besides the hold capacitor,
* so W=60 keeps the feedback factor near 0.85 (about 45 fF). The source sits
* 0.3 V below vdda at ss, 1.7 V, -10 C (operating point, schematic).
XMin_n fold_a inn source_a vdda sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=2 ad=8.7 as=17.4 pd=61.16 ps=122.32
XMin_p fold_b inp source_b vdda sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=2 ad=8.7 as=17.4 pd=61.16 ps=122.32

* folding sinks, 225 uA each, L=1 for output resistance (100 uA a cascode branch)
XMsink_a fold_a nsink vss vss sky130_fd_pr__nfet_01v8 w=225 l=1 nf=5 ad=39.15 as=52.2 pd=270.3 ps=360.4
XMsink_b fold_b nsink vss vss sky130_fd_pr__nfet_01v8 w=225 l=1 nf=5 ad=39.15 as=52.2 pd=270.3 ps=360.4

* NMOS cascodes
XMncas_a mirror ncas fold_a vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=2 ad=7.25 as=14.5 pd=51.16 ps=102.32
XMncas_b stage1 ncas fold_b vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=2 ad=7.25 as=14.5 pd=51.16 ps=102.32

* PMOS mirror
* L=0.25 rather than 0.5 moves the mirror pole from about 300 MHz to above
* 1 GHz; its mismatch is cancelled with the pair's. The cascodes keep L=0.5
* for the gain at 0.1 V output.
XMtop_a top_a mirror vdda vdda sky130_fd_pr__pfet_01v8 w=60 l=0.25 nf=2 ad=8.7 as=17.4 pd=61.16 ps=122.32
XMtop_b top_b mirror vdda vdda sky130_fd_pr__pfet_01v8 w=60 l=0.25 nf=2 ad=8.7 as=17.4 pd=61.16 ps=122.32
XMpcas_a mirror pcas top_a vdda sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=2 ad=8.7 as=17.4 pd=61.16 ps=122.32
XMpcas_b stage1 pcas top_b vdda sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=2 ad=8.7 as=17.4 pd=61.16 ps=122.32

* output device, 4 uA/um at L=0.15
* gm near 30 mS puts the output pole near 1 GHz with about 2 pF on held.
* At 0.1 V it is close to triode, and the folded cascode carries the gain
* there (loop gain 61.6 dB at ff, 1.9 V, 70 C, 70.2 dB at ss, 1.7 V, 70 C).
XMout out stage1 vss vss sky130_fd_pr__nfet_01v8 w=450 l=0.15 nf=9 ad=65.25 as=72.5 pd=470.58 ps=522.9

* output load, 90 units of the bias diode (1.8 mA)
* The load alone sources current when a landing pulls held down. At 0.9 mA
* the output gm left held ringing for 5 ns after each landing (kick, ss).
XMload out pbias vdda vdda sky130_fd_pr__pfet_01v8 w=2250 l=0.5 nf=46 ad=326.0 as=340.2 pd=2351.8 ps=2454.0

* Miller capacitor (about 0.53 pF) and zero resistor (about 0.5 kOhm)
* The zero sits near 600 MHz, above the crossing, so the loop gain keeps
* falling past it. With 1 kOhm the zero came at 300 MHz, the loop gain stayed
* near 0 dB up to the -180 deg point at 600 MHz (4 dB gain margin), and held
* rang after every capacitor landing (buffer_loop, kick, ss).
XCc stage1 zero sky130_fd_pr__cap_mim_m3_1 w=18 l=18
XRz zero out vss sky130_fd_pr__res_high_po w=5 l=7

* local bias, one 20 uA unit a branch
XMbias_sink nsink pbias vdda vdda sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMsink_ref nsink nsink vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ncas about 0.25 V above the cascode's own Vgs, set by 12.5 kOhm
XMbias_ncas ncas pbias vdda vdda sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XRncas ncas ncas_ref vss sky130_fd_pr__res_high_po w=0.35 l=11
XMncas_ref ncas_ref ncas_ref vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* pcas leaves the same 0.25 V across the mirror devices
XRpcas vdda pcas_ref vss sky130_fd_pr__res_high_po w=0.35 l=11
XMpcas_ref pcas pcas pcas_ref vdda sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMbias_pcas pcas nsink vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* bias decoupling
* The hold step kicks the bias nets through the cascode and sink gates. The
* capacitors keep them still for the 20 ns between sampling and decision.
XCd_ncas ncas vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCd_nsink nsink vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCd_pcas pcas vdda sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCd_pbias pbias vdda sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* disable: stage1 high turns the output device on, so out rests at vss
XMoff stage1 en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimates
Cw_inn inn vss 5f
Cw_out out vss 10f

.ends hold_buffer
