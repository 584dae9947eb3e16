* Phase drivers: non-overlap and fan-out from the sequencer's slots to the switches
.subckt phase_driver track test_sel coarse_az coarse_strobe fine_az fine_held fine_strobe
+ th_track th_test_sel c_az_b c_tap c_held c_strobe f_az_b f_tap f_held f_strobe vdda vss

* track-and-hold
Xtrack track vss vss vdda vdda th_track sky130_fd_sc_hd__buf_4
Xtest test_sel vss vss vdda vdda th_test_sel sky130_fd_sc_hd__buf_2

* coarse delay taps, about 0.15 ns a step at tt
Xcd1a coarse_az vss vss vdda vdda cd1a sky130_fd_sc_hd__buf_1
Xcd1b cd1a vss vss vdda vdda cd1 sky130_fd_sc_hd__buf_1
Xcd2a cd1 vss vss vdda vdda cd2a sky130_fd_sc_hd__buf_1
Xcd2b cd2a vss vss vdda vdda cd2 sky130_fd_sc_hd__buf_1

* coarse phases: feedback opens as coarse_az falls at 17.5 ns, the tap 0.15 ns later, held closes 0.3 ns later
Xcaz coarse_az vss vss vdda vdda c_az_b sky130_fd_sc_hd__inv_4
Xctap cd1 vss vss vdda vdda c_tap sky130_fd_sc_hd__buf_4
Xcheldn coarse_az cd2 vss vss vdda vdda c_held_n sky130_fd_sc_hd__nor2_1
Xcheld c_held_n vss vss vdda vdda c_held sky130_fd_sc_hd__buf_4
Xcstr coarse_strobe vss vss vdda vdda c_strobe sky130_fd_sc_hd__buf_4

* fine delay taps
Xfd1a fine_az vss vss vdda vdda fd1a sky130_fd_sc_hd__buf_1
Xfd1b fd1a vss vss vdda vdda fd1 sky130_fd_sc_hd__buf_1
Xfh1a fine_held vss vss vdda vdda fh1a sky130_fd_sc_hd__buf_1
Xfh1b fh1a vss vss vdda vdda fh1b sky130_fd_sc_hd__buf_1
Xfh2a fh1b vss vss vdda vdda fh2a sky130_fd_sc_hd__buf_1
Xfh2b fh2a vss vss vdda vdda fh2 sky130_fd_sc_hd__buf_1

* fine phases: held opens at once at 22.5 ns, ahead of the multiplexer, and closes 0.3 ns after the feedback opens
Xfaz fine_az vss vss vdda vdda f_az_b sky130_fd_sc_hd__inv_4
Xftap fd1 vss vss vdda vdda f_tap sky130_fd_sc_hd__buf_4
Xfheldp fine_held fh2 vss vss vdda vdda f_held_p sky130_fd_sc_hd__and2_1
Xfheld f_held_p vss vss vdda vdda f_held sky130_fd_sc_hd__buf_4
Xfstr fine_strobe vss vss vdda vdda f_strobe sky130_fd_sc_hd__buf_4

* wire estimates: each phase runs along the bank, about 200 um of metal 2
Cw1 c_az_b vss 20f
Cw2 c_tap vss 20f
Cw3 c_held vss 20f
Cw4 c_strobe vss 20f
Cw5 f_az_b vss 25f
Cw6 f_tap vss 25f
Cw7 f_held vss 25f
Cw8 f_strobe vss 25f
Cw9 th_track vss 10f
.ends
