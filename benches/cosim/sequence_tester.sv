`timescale 1ps / 1ps

module sequence_tester (
    input  logic [1:0]  pins_in,
    output logic [13:0] pins_out
);

    `include "sequence_steps.svh"

    logic clk, q;
    assign {clk, q} = pins_in;

    // {ce, we, address, d, lptest} of a step, and CE low with the last address after the sequence
    function automatic logic [11:0] access_of(input int index);
        step_t step;
        step = step_at(index < step_count ? index : step_count - 1);
        if (index >= step_count)
            return {2'b00, step.row, step.column, step.operation == write1, 1'b0};
        return {step.operation != nop, step.operation == write0 || step.operation == write1,
                step.row, step.column, step.operation == write1, low_power(index)};
    endfunction

    function automatic int launch_time(input int index);
        step_t step;
        if (index >= step_count)
            return tester_timing::late;
        step = step_at(index);
        case (step.launch)
            setup:   return tester_timing::setup;
            hold:    return tester_timing::hold;
            default: return tester_timing::late;
        endcase
    endfunction

    // step n leaves after edge n-1, or after edge n-2 when it must leave before edge n-1
    logic [11:0] launched, emitted;
    int          edge_number = 0;
    int          reads, read_errors;
    initial begin
        launched = '0;
        emitted = '0;
    end

    always @(posedge clk) begin
        if (edge_number == step_count + 2)
            $display("sequence_tester: %0d steps, %0d reads, %0d wrong on q at the digital threshold",
                     step_count, reads, read_errors);

        launched <= #(launch_time(edge_number)) access_of(edge_number);
        if (launch_time(edge_number) >= tester_timing::ahead)
            emitted <= #(launch_time(edge_number) - tester_timing::ahead) access_of(edge_number);
        if (launch_time(edge_number + 1) < tester_timing::ahead)
            emitted <= #(tester_timing::period + launch_time(edge_number + 1) - tester_timing::ahead)
                       access_of(edge_number + 1);
        edge_number++;
    end

    logic check, expected;
    assign pins_out = {emitted, check, expected};

    shadow_checker #(.background(background)) shadow (
        .clk, .q, .ce(launched[11]), .we(launched[10]), .address(launched[9:2]), .d(launched[1]),
        .check, .expected, .reads, .read_errors
    );

endmodule
