`timescale 1ps / 1ps

module march_tester #(
    parameter logic        test_mode = 1'b0,
    parameter logic [7:0]  first_word = 8'd12,
    parameter logic [8:0]  word_count = 9'd8,
    parameter logic [63:0] background = "checker"
) (
    input  logic [1:0]  pins_in,
    output logic [13:0] pins_out
);

    logic clk, q;
    assign {clk, q} = pins_in;

    // reset before edge 0, so the first access leaves on edge 0 and is captured at edge 1
    logic reset_n = 1'b1;
    logic start = 1'b0;
    initial begin
        #100 reset_n = 1'b0;
        #900 reset_n = 1'b1;
        start = 1'b1;
    end

    logic        bist_ce, bist_we, bist_d, bist_lptest, done, fail;
    logic [7:0]  bist_address, first_fail_address;
    logic [2:0]  first_fail_element;
    logic [10:0] error_count;

    mbist bist (
        .clock(clk), .reset_n, .start, .test_mode, .first_word, .word_count, .q,
        .ce(bist_ce), .we(bist_we), .address(bist_address), .d(bist_d), .lptest(bist_lptest),
        .done, .fail, .error_count, .first_fail_address, .first_fail_element
    );

    // {ce, we, address, d, lptest} as the macro pins see it and as it leaves the tester
    logic [11:0] bist_access, launched, emitted;
    assign bist_access = {bist_ce, bist_we, bist_address, bist_d, bist_lptest};
    initial begin
        launched = '0;
        emitted = '0;
    end

    // the BIST flip-flops and their wire
    always @(bist_access) begin
        launched <= #(tester_timing::late) bist_access;
        emitted <= #(tester_timing::late - tester_timing::ahead) bist_access;
    end

    logic check, expected;
    int   reads, read_errors;
    assign pins_out = {emitted, check, expected};

    shadow_checker #(.background(background)) shadow (
        .clk, .q, .ce(launched[11]), .we(launched[10]), .address(launched[9:2]), .d(launched[1]),
        .check, .expected, .reads, .read_errors
    );

    always @(posedge done)
        $display("march_tester: mbist done at %0d ps, %0d failing reads, the first at address %0d",
                 $time, error_count, fail ? int'(first_fail_address) : -1);

endmodule
