// ---------------------------------------------------------------------------
// crustep_spi.sv
// Serial-to-parallel converter for the attenuator control word
// ---------------------------------------------------------------------------

module crustep_spi (
    input  logic       sclk,
    input  logic       sdi,
    input  logic       le,
    input  logic       rst_n,
    output logic [3:0] q,
    output logic [3:0] q_n,
    output logic       sdo
);

    logic [3:0] shift;

    // Shift register, MSB first
    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n)
            shift <= '0;
        else
            shift <= {shift[2:0], sdi};
    end

    // Output latch
    always_ff @(posedge le or negedge rst_n) begin
        if (!rst_n)
            q <= '0;
        else
            q <= shift;
    end

    assign q_n = ~q;

    // SDO is launched on the falling edge so that a chained converter,
    // which samples it on the rising edge, has half a period of hold.
    always_ff @(negedge sclk or negedge rst_n) begin
        if (!rst_n)
            sdo <= 1'b0;
        else
            sdo <= shift[3];
    end

endmodule
