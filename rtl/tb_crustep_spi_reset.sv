// ---------------------------------------------------------------------------
// tb_crustep_spi_reset.sv
// Reset test of the converter from an unknown state
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_crustep_spi_reset;

    // Converters held at SCLK and LE low, high and unknown through reset
    localparam int UNITS = 3;

    logic [UNITS-1:0] sclk  = 'x;
    logic [UNITS-1:0] le    = 'x;
    logic [UNITS-1:0] sdi   = 'x;
    logic             rst_n = 1'bx;

    wire  [4*UNITS-1:0] q, q_n;
    wire  [UNITS-1:0]   sdo;

    for (genvar k = 0; k < UNITS; k++) begin : unit
        crustep_spi converter (
            .sclk  (sclk[k]),
            .sdi   (sdi[k]),
            .le    (le[k]),
            .rst_n (rst_n),
            .q     (q[4*k +: 4]),
            .q_n   (q_n[4*k +: 4]),
            .sdo   (sdo[k])
        );
    end

    // -----------------------------------------------------------------------
    // Unknown outputs
    // -----------------------------------------------------------------------

    function automatic int unknown_bits();
        int count = 0;
        for (int i = 0; i < 4 * UNITS; i++) begin
            if ($isunknown(q[i]))   count++;
            if ($isunknown(q_n[i])) count++;
        end
        for (int k = 0; k < UNITS; k++)
            if ($isunknown(sdo[k])) count++;
        return count;
    endfunction

    int reset_unknowns = 0;

    task automatic count_unknowns(input string label);
        int count;
        count = unknown_bits();
        if (count > 0)
            $display("UNKNOWN %t, %s: q %b q_n %b sdo %b", $realtime, label, q, q_n, sdo);
        reset_unknowns += count;
    endtask

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------

    initial begin
        $timeformat(-9, 1, " ns", 0);
        #2;
        sclk[0] = 1'b0;
        le[0]   = 1'b0;
        sclk[1] = 1'b1;
        le[1]   = 1'b1;

        // Every output must start unknown, or the test proves nothing
        #3;
        if (unknown_bits() != 9 * UNITS)
            $fatal(1, "tb_crustep_spi_reset: outputs known before reset: q %b q_n %b sdo %b",
                   q, q_n, sdo);

        #5;
        rst_n = 1'b0;
        #5;
        count_unknowns("in reset");

        #5;
        rst_n = 1'b1;
        #5;
        count_unknowns("after release");

        // Unknown SCLK and LE settle low
        sclk[2] = 1'b0;
        le[2]   = 1'b0;
        #5;
        count_unknowns("after SCLK and LE settle");

        // One word shifted and loaded, SCLK at 50 MHz
        for (int i = 0; i < 4; i++) begin
            sdi = {UNITS{i[0]}};
            #5 sclk = '1;
            #10 sclk = '0;
            #5;
        end
        le = '0;
        #5 le = '1;
        #5 le = '0;
        #5;
        count_unknowns("after a word");

        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
