`timescale 1ps / 1ps

module tester_tb;

    logic        clk = 1'b0;
    logic        q = 1'b0;
    logic [13:0] pins_out;

`ifdef MARCH
    march_tester #(.test_mode(`MARCH)) dut (.pins_in({clk, q}), .pins_out);
`else
    sequence_tester dut (.pins_in({clk, q}), .pins_out);
`endif

    // macro clock, rising at 5 ns + k * 10 ns
    initial begin
        #5000;
        forever begin
            clk = 1'b1;
            #5000 clk = 1'b0;
            #5000;
        end
    end

    // bridges and kit buffers taken as exactly their nominal delay
    logic [11:0] pins;
    logic        check, expected;
    initial begin
        pins = '0;
        check = 1'b0;
        expected = 1'b0;
    end
    always @(pins_out[13:2]) pins <= #(tester_timing::ahead) pins_out[13:2];
    always @(pins_out[1:0]) {check, expected} <= #(tester_timing::bridge_delay) pins_out[1:0];

    // behavioural macro with an optional stuck-at-0 cell
    logic [255:0] memory;
    logic [63:0]  background = "zero";
    int           stuck = -1;
    int           cycles = 100;
    int           mismatches = 0;

    initial begin
        void'($value$plusargs("background=%s", background));
        void'($value$plusargs("stuck=%d", stuck));
        void'($value$plusargs("cycles=%d", cycles));
        for (int a = 0; a < 256; a++) begin
            case (background)
                "one":     memory[a] = 1'b1;
                "checker": memory[a] = a[4] ^ a[0];
                "rows":    memory[a] = a[4];
                default:   memory[a] = 1'b0;
            endcase
        end
    end

    always @(posedge clk) begin
        logic       ce, we, d;
        logic [7:0] address;
        {ce, we, address, d} = pins[11:1];
        if (check && q !== expected)
            mismatches++;
        if (ce && we) begin
            memory[address] = d;
        end else if (ce) begin
            q <= #3000 (address == stuck) ? 1'b0 : memory[address];
        end
    end

    // trace for the checks in Python
    always @(posedge clk) $display("edge %0d", $time);
    always @(pins) $display("pins %0d %b", $time, pins);
    always @(check, expected) $display("strobe %0d %b %b", $time, check, expected);

    initial begin
        #(5000 + cycles * 10000);
        $display("mismatches %0d", mismatches);
`ifdef MARCH
        $display("mbist %b %b %0d %0d", dut.done, dut.fail, dut.error_count, dut.first_fail_address);
`endif
        $finish;
    end

endmodule
