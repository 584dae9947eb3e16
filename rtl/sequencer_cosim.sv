// d_cosim wrapper: ngspice's Verilator interface reorders ports, so it sees one input and one output vector.

module sequencer_cosim (
    input  logic [7:0]  din,
    output logic [17:0] dout
);

    sequencer core (
        .clk          (din[0]),
        .enable       (din[1]),
        .gray_in      (din[7:2]),
        .track        (dout[0]),
        .test_sel     (dout[1]),
        .coarse_strobe(dout[2]),
        .fine_az      (dout[3]),
        .fine_held    (dout[4]),
        .fine_strobe  (dout[5]),
        .seg_clear    (dout[6]),
        .seg_capture  (dout[7]),
        .code         (dout[13:8]),
        .valid        (dout[14]),
        .ready        (dout[15]),
        .fault        (dout[16]),
        .coarse_az    (dout[17])
    );


endmodule
