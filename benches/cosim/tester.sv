`timescale 1ps / 1ps

package tester_timing;

    // launch of the inputs captured at edge n, at the macro pins, measured from edge n-1
    localparam int period = 10_000;
    localparam int late = 1_000;
    localparam int setup = period - 300;
    localparam int hold = 200;

    // d_cosim hands each output on after the delay of its model, which must equal bridge_delay.
    // pin_path is the bridge ramp to mid-rail plus a kit buffer driving 3 fF at typical, so each
    // output leaves this much ahead of its time at the macro pin.
    localparam int bridge_delay = 500;
    localparam int pin_path = 90;
    localparam int ahead = bridge_delay + pin_path;

endpackage

module shadow_checker #(
    parameter logic [63:0] background = "zero"
) (
    input  logic       clk,
    input  logic       q,
    input  logic       ce,
    input  logic       we,
    input  logic [7:0] address,
    input  logic       d,
    output logic       check,
    output logic       expected,
    output int         reads,
    output int         read_errors
);

    logic [255:0] shadow;

    initial begin
        for (int a = 0; a < 256; a++) begin
            case (background)
                "zero":    shadow[a] = 1'b0;
                "one":     shadow[a] = 1'b1;
                "checker": shadow[a] = a[4] ^ a[0];
                "rows":    shadow[a] = a[4];
                default:   shadow[a] = 1'bx;
            endcase
        end
        check = 1'b0;
        expected = 1'b0;
        reads = 0;
        read_errors = 0;
    end

    // ce, we, address and d are the access that this edge captures
    always @(posedge clk) begin
        if (check) begin
            reads++;
            read_errors += q !== expected;
        end
        check = ce && !we;
        if (ce && we)
            shadow[address] = d;
        else if (ce)
            expected = shadow[address];
    end

endmodule
