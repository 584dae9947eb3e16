* Two-finger pair, a turned finger, a dummy and wiring, in the form that Magic's extraction writes
.subckt cell a b g vss
X0 a g s vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=1 l=0.15
X1 s g a vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=3 as=0.4 ps=4 w=1 l=0.15
X2 b g s vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X3 a b s vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X4 a g s vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=2 l=0.15
X5 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X6 a b vss sky130_fd_pr__res_high_po_0p35 l=12
C0 a vss 1.5e-15
C1 a b 2e-16
.ends cell
