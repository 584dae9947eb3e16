* Segment register and one-hot decoder for the tap multiplexer

.subckt segment_decoder therm0 therm1 therm2 therm3 therm4 therm5 therm6 capture clear
+ seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 vddd vss

* Reset
* inv_2 because it drives the reset pins of all eight registers
Xclear clear vss vss vddd vddd clear_b sky130_fd_sc_hd__inv_2

* Coarse thermometer registers
Xlevel1 capture therm0 clear_b vss vss vddd vddd level1 sky130_fd_sc_hd__dfrtp_1
Xlevel2 capture therm1 clear_b vss vss vddd vddd level2 sky130_fd_sc_hd__dfrtp_1
Xlevel3 capture therm2 clear_b vss vss vddd vddd level3 sky130_fd_sc_hd__dfrtp_1
Xlevel4 capture therm3 clear_b vss vss vddd vddd level4 sky130_fd_sc_hd__dfrtp_1
Xlevel5 capture therm4 clear_b vss vss vddd vddd level5 sky130_fd_sc_hd__dfrtp_1
Xlevel6 capture therm5 clear_b vss vss vddd vddd level6 sky130_fd_sc_hd__dfrtp_1
Xlevel7 capture therm6 clear_b vss vss vddd vddd level7 sky130_fd_sc_hd__dfrtp_1

* Captured flag
* It stands for the thermometer's constant bottom rung, so segment 0 stays low while cleared.
Xvalid capture vddd clear_b vss vss vddd vddd valid sky130_fd_sc_hd__dfrtp_1

* One-hot segment
Xseg0 level1 valid vss vss vddd vddd seg0 sky130_fd_sc_hd__and2b_1
Xseg1 level2 level1 vss vss vddd vddd seg1 sky130_fd_sc_hd__and2b_1
Xseg2 level3 level2 vss vss vddd vddd seg2 sky130_fd_sc_hd__and2b_1
Xseg3 level4 level3 vss vss vddd vddd seg3 sky130_fd_sc_hd__and2b_1
Xseg4 level5 level4 vss vss vddd vddd seg4 sky130_fd_sc_hd__and2b_1
Xseg5 level6 level5 vss vss vddd vddd seg5 sky130_fd_sc_hd__and2b_1
Xseg6 level7 level6 vss vss vddd vddd seg6 sky130_fd_sc_hd__and2b_1
Xseg7 level7 valid vss vss vddd vddd seg7 sky130_fd_sc_hd__and2_1

* Wire estimates
Ccapture capture vss 5f
Cclear clear_b vss 5f
Cseg0 seg0 vss 10f
Cseg1 seg1 vss 10f
Cseg2 seg2 vss 10f
Cseg3 seg3 vss 10f
Cseg4 seg4 vss 10f
Cseg5 seg5 vss 10f
Cseg6 seg6 vss 10f
Cseg7 seg7 vss 10f

.ends segment_decoder
