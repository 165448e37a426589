// ---------------------------------------------------------------------------
// crustep_spi_cosim.sv
// Vector wrapper of crustep_spi for d_cosim
// ---------------------------------------------------------------------------

// vlnggen reorders the ports of the top module, so the converter is seen
// through one input vector and one output vector.
module crustep_spi_cosim (
    input  logic [3:0] din,
    output logic [8:0] dout
);

    crustep_spi converter (
        .sclk  (din[0]),
        .sdi   (din[1]),
        .le    (din[2]),
        .rst_n (din[3]),
        .q     (dout[3:0]),
        .q_n   (dout[7:4]),
        .sdo   (dout[8])
    );

endmodule
