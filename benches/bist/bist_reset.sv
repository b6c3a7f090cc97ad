`timescale 1ns / 1ps

module bist_reset;

    logic        clock = 1'b0;
    logic        reset_n = 1'b1;
    logic        start = 1'b0;
    logic        test_mode = 1'b1;
    logic [7:0]  first_word = 8'd0;
    logic [8:0]  word_count = 9'd256;
    logic        q = 1'b0;
    logic        ce, we, d, lptest, done, fail;
    logic [7:0]  address, first_fail_address;
    logic [2:0]  first_fail_element;
    logic [10:0] error_count;

    mbist dut (
        .clock, .reset_n, .start, .test_mode, .first_word, .word_count, .q,
        .ce, .we, .address, .d, .lptest, .done, .fail, .error_count, .first_fail_address, .first_fail_element
    );

    always #5 clock = ~clock;

    localparam int output_bits = 36;
    localparam int samples = 6;

    // Icarus 13 gives a wrong $isunknown on wide concatenations, so each bit is tested on its own
    function automatic int unknown_bits(input logic [output_bits-1:0] bits);
        int count;
        count = 0;
        for (int i = 0; i < output_bits; i++)
            count += bits[i] !== 1'b0 && bits[i] !== 1'b1;
        return count;
    endfunction

    function automatic logic [output_bits-1:0] outputs();
        return {ce, we, address, d, lptest, done, fail, error_count, first_fail_address, first_fail_element};
    endfunction

    int reset_unknowns = 0;

    initial begin
        // the count itself, on one x and one z bit, then on the outputs before any reset
        if (unknown_bits({34'h2_5a5a_5a5a, 1'bx, 1'bz}) != 2) begin
            $display("bist_reset: the unknown-bit count misses x or z");
            $fatal(1);
        end
        #1;
        if (unknown_bits(outputs()) != output_bits) begin
            $display("bist_reset: %0d of %0d outputs unknown before reset, all expected",
                     unknown_bits(outputs()), output_bits);
            $fatal(1);
        end

        // reset held across three edges with every input driven
        reset_n = 1'b0;
        repeat (3) @(posedge clock);
        @(negedge clock);
        reset_n = 1'b1;

        // a count just after each of several edges, start still low
        repeat (samples) begin
            @(posedge clock);
            #1;
            reset_unknowns += unknown_bits(outputs());
        end
        $display("bist_reset: %0d output bits checked at each of %0d edges after reset", output_bits, samples);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

    // a run that hangs fails without a count
    initial begin
        repeat (100) @(posedge clock);
        $display("bist_reset: time-out after 100 clock edges");
        $fatal(1);
    end

endmodule
