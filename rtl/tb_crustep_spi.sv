// ---------------------------------------------------------------------------
// tb_crustep_spi.sv
// Self-checking bench of two chained converters
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_crustep_spi;

    // SCLK at 50 MHz, in quarter periods
    localparam int QUARTER = 5;
    localparam int PERIOD  = 4 * QUARTER;

    localparam int RANDOM_STEPS = 4000;
    localparam int SHOWN        = 20;

    // -----------------------------------------------------------------------
    // Converters
    // -----------------------------------------------------------------------

    logic       sclk  = 1'b0;
    logic       sdi   = 1'b0;
    logic       le    = 1'b0;
    logic       rst_n = 1'b1;

    wire  [3:0] q_first, q_n_first, q_second, q_n_second;
    wire        sdo_first, sdo_second;

    crustep_spi first (
        .sclk  (sclk),
        .sdi   (sdi),
        .le    (le),
        .rst_n (rst_n),
        .q     (q_first),
        .q_n   (q_n_first),
        .sdo   (sdo_first)
    );

    crustep_spi second (
        .sclk  (sclk),
        .sdi   (sdo_first),
        .le    (le),
        .rst_n (rst_n),
        .q     (q_second),
        .q_n   (q_n_second),
        .sdo   (sdo_second)
    );

    // -----------------------------------------------------------------------
    // Reference model
    // -----------------------------------------------------------------------

    logic [3:0] model_shift [2];
    logic [3:0] model_q     [2];
    logic       model_sdo   [2];

    task automatic model_reset();
        for (int k = 0; k < 2; k++) begin
            model_shift[k] = 4'b0000;
            model_q[k]     = 4'b0000;
            model_sdo[k]   = 1'b0;
        end
    endtask

    // The second converter takes the SDO that the first launched on the
    // previous falling edge.
    task automatic model_rise();
        model_shift[1] = {model_shift[1][2:0], model_sdo[0]};
        model_shift[0] = {model_shift[0][2:0], sdi};
    endtask

    task automatic model_fall();
        for (int k = 0; k < 2; k++)
            model_sdo[k] = model_shift[k][3];
    endtask

    task automatic model_load();
        for (int k = 0; k < 2; k++)
            model_q[k] = model_shift[k];
    endtask

    // -----------------------------------------------------------------------
    // Checks
    // -----------------------------------------------------------------------

    int checks   = 0;
    int failures = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= SHOWN)
            $display("FAIL %t: %s", $realtime, what);
    endtask

    task automatic compare(input string label);
        checks++;
        if (q_first !== model_q[0] || q_n_first !== ~model_q[0] || sdo_first !== model_sdo[0])
            fail($sformatf("%s: first q %b q_n %b sdo %b, model q %b sdo %b", label,
                           q_first, q_n_first, sdo_first, model_q[0], model_sdo[0]));
        checks++;
        if (q_second !== model_q[1] || q_n_second !== ~model_q[1] || sdo_second !== model_sdo[1])
            fail($sformatf("%s: second q %b q_n %b sdo %b, model q %b sdo %b", label,
                           q_second, q_n_second, sdo_second, model_q[1], model_sdo[1]));
    endtask

    // A word loaded into the chain, against its expected split rather than
    // the model: the last four bits sent stay in the first converter.
    task automatic expect_word(input logic [7:0] word, input string label);
        checks++;
        if (q_second !== word[7:4] || q_first !== word[3:0])
            fail($sformatf("%s: word %b loaded as second %b first %b", label,
                           word, q_second, q_first));
    endtask

    // SDO must move only on a falling SCLK edge, so that it has been stable
    // for half a period at the rising edge where the next converter samples.
    realtime sdo_moved = 0;

    always @(sdo_first or sdo_second) begin
        if (rst_n === 1'b1) begin
            if (sclk !== 1'b0)
                fail("SDO moved while SCLK was high");
            sdo_moved = $realtime;
        end
    end

    always @(posedge sclk) begin
        if (rst_n === 1'b1 && $realtime - sdo_moved < PERIOD / 2)
            fail($sformatf("SDO moved %0.1f ns before rising SCLK", $realtime - sdo_moved));
    end

    // -----------------------------------------------------------------------
    // Bus actions
    // -----------------------------------------------------------------------

    task automatic sclk_rise();
        sclk = 1'b1;
        if (rst_n) model_rise();
    endtask

    task automatic sclk_fall();
        sclk = 1'b0;
        if (rst_n) model_fall();
    endtask

    task automatic le_rise();
        le = 1'b1;
        if (rst_n) model_load();
    endtask

    task automatic reset_assert();
        rst_n = 1'b0;
        model_reset();
    endtask

    task automatic reset_release();
        rst_n = 1'b1;
    endtask

    // One SCLK period from a falling edge. SDI moves a quarter period after
    // the falling edge, as a bus controller that launches on that edge would
    // drive it. LE can rise in the low phase, before this bit is taken, or in
    // the high phase, after it.
    task automatic shift_bit(input logic value, input bit load_low, input bit load_high);
        #QUARTER;
        compare("low");
        sdi = value;
        if (load_low)
            le_rise();
        #QUARTER;
        sclk_rise();
        #QUARTER;
        compare("high");
        le = 1'b0;
        if (load_high)
            le_rise();
        #QUARTER;
        sclk_fall();
        le = 1'b0;
    endtask

    task automatic shift_bits(input logic [15:0] bits, input int count);
        for (int i = count - 1; i >= 0; i--)
            shift_bit(bits[i], 1'b0, 1'b0);
    endtask

    // A load with SCLK idle low
    task automatic load_idle();
        #QUARTER;
        compare("before load");
        le_rise();
        #QUARTER;
        compare("load");
        le = 1'b0;
        #QUARTER;
        compare("after load");
    endtask

    task automatic idle(input int periods);
        repeat (periods) begin
            #(PERIOD / 2);
            compare("idle");
            #(PERIOD / 2);
        end
    endtask

    task automatic send_word(input logic [7:0] word, input string label);
        shift_bits({8'h00, word}, 8);
        load_idle();
        expect_word(word, label);
    endtask

    // -----------------------------------------------------------------------
    // Sequences
    // -----------------------------------------------------------------------

    int         seed = 32'h2c3a_51f7;
    logic [7:0] word;
    logic [7:0] next_word;
    int         choice;

    initial begin
        $timeformat(-9, 1, " ns", 0);
        if ($value$plusargs("seed=%d", seed))
            $display("seed %0d from the command line", seed);

        // Power-up reset, then LE with nothing shifted
        #QUARTER;
        reset_assert();
        #PERIOD;
        compare("in reset");
        reset_release();
        idle(1);
        load_idle();
        expect_word(8'h00, "load after reset");

        // Every code into each converter
        for (int code = 0; code < 16; code++) begin
            send_word({code[3:0], 4'(15 - code)}, "code");
            send_word({4'(code * 7 + 3), code[3:0]}, "code");
        end

        // Walking one and walking zero across the chain
        for (int i = 0; i < 8; i++) begin
            send_word(8'h01 << i, "walking one");
            send_word(~(8'h01 << i), "walking zero");
        end

        // LE twice with no new bits
        send_word(8'b1101_0010, "word");
        load_idle();
        expect_word(8'b1101_0010, "second load, no new bits");
        idle(2);
        load_idle();
        expect_word(8'b1101_0010, "third load, no new bits");

        // LE before a shift: the old word is loaded again
        send_word(8'b0110_1001, "word");
        load_idle();
        shift_bit(1'b1, 1'b1, 1'b0);
        expect_word(8'b0110_1001, "load before the first bit");
        shift_bits(16'h0000, 7);
        load_idle();

        // LE during a shift, after each count of bits, in both SCLK phases
        for (int count = 1; count < 8; count++) begin
            send_word(8'b1001_0110, "word");
            shift_bits(16'h00a5, count - 1);
            shift_bit(1'b1, 1'b0, 1'b1);
            shift_bits(16'h0000, 8 - count);
            #QUARTER compare("after a load in the high phase");
            send_word(8'b0101_1100, "word");
            shift_bits(16'h005a, count);
            shift_bit(1'b0, 1'b1, 1'b0);
            shift_bits(16'h0000, 7 - count);
            #QUARTER compare("after a load in the low phase");
        end

        // LE in the high phase of the last bit loads that bit
        shift_bits(16'h00c3, 7);
        shift_bit(1'b1, 1'b0, 1'b1);
        expect_word(8'b1000_0111, "load in the last high phase");
        idle(1);

        // Back-to-back words at 50 MHz, each loaded in the low phase ahead of
        // the first bit of the next
        word = 8'b1010_0011;
        shift_bits({8'h00, word}, 8);
        for (int n = 0; n < 12; n++) begin
            next_word = word * 8'd29 + 8'd71;
            shift_bit(next_word[7], 1'b1, 1'b0);
            expect_word(word, "back-to-back");
            shift_bits({8'h00, next_word}, 7);
            word = next_word;
        end
        load_idle();
        expect_word(word, "last back-to-back word");

        // Reset during a shift, with SCLK low and with SCLK high
        send_word(8'b1111_0000, "word");
        shift_bits(16'h0005, 3);
        reset_assert();
        #QUARTER;
        compare("reset during a shift, SCLK low");
        #QUARTER;
        reset_release();
        shift_bits(16'h0009, 4);
        load_idle();
        expect_word(8'b0000_1001, "bits after a reset during a shift");

        shift_bits(16'h0006, 3);
        #QUARTER;
        sdi = 1'b1;
        #QUARTER;
        sclk_rise();
        #QUARTER;
        reset_assert();
        #1;
        compare("reset during a shift, SCLK high");
        #(QUARTER - 1);
        sclk_fall();
        #QUARTER;
        compare("SCLK falls in reset");
        reset_release();
        shift_bits(16'h000c, 4);
        load_idle();
        expect_word(8'b0000_1100, "bits after a reset in the high phase");

        // Reset before LE: the shifted word is lost
        send_word(8'b0011_1010, "word");
        shift_bits(16'h00e7, 8);
        reset_assert();
        #PERIOD;
        reset_release();
        load_idle();
        expect_word(8'h00, "reset before load");

        // Reset after LE: the outputs clear and the register is empty
        shift_bits(16'h00e7, 8);
        load_idle();
        expect_word(8'he7, "word");
        reset_assert();
        #QUARTER;
        compare("reset after load");
        #QUARTER;
        reset_release();
        load_idle();
        expect_word(8'h00, "load after a reset");

        // LE and SCLK during reset change nothing
        shift_bits(16'h003c, 8);
        reset_assert();
        shift_bits(16'h00ff, 8);
        load_idle();
        compare("load in reset");
        expect_word(8'h00, "load in reset");
        reset_release();
        idle(1);
        load_idle();
        expect_word(8'h00, "load after clocks in reset");

        // Random actions with a fixed seed
        for (int step = 0; step < RANDOM_STEPS; step++) begin
            choice = $unsigned($random(seed)) % 64;
            if (choice < 48)
                shift_bit($random(seed), 1'b0, 1'b0);
            else if (choice < 52)
                shift_bit($random(seed), 1'b1, 1'b0);
            else if (choice < 56)
                shift_bit($random(seed), 1'b0, 1'b1);
            else if (choice < 60)
                load_idle();
            else if (choice < 62)
                idle(1);
            else begin
                reset_assert();
                #QUARTER;
                compare("random reset");
                #QUARTER;
                reset_release();
            end
        end
        idle(1);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // Bound on simulated time, in case a sequence never ends
    initial begin
        #1ms;
        $fatal(1, "tb_crustep_spi: no end after 1 ms of simulated time");
    end

endmodule
