`timescale 1ps / 1ps

module sequence_tester (
    input  logic [1:0]  pins_in,
    output logic [13:0] pins_out
);

    localparam logic [1:0] read = 2'd0, write0 = 2'd1, write1 = 2'd2, nop = 2'd3;
    localparam logic [1:0] late = 2'd0, setup = 2'd1, hold = 2'd2;

    typedef struct packed {
        logic       test;
        logic [1:0] operation;
        logic [3:0] row;
        logic [3:0] column;
        logic [1:0] launch;
    } step_t;

    // background, step_count and step_at() from the sequence file
    `include `SEQUENCE

    logic clk, q;
    assign {clk, q} = pins_in;

    // LPTEST by the BIST's rule: the next access is in test mode, in the same row and within one column
    function automatic logic low_power(input int index);
        step_t here, next;
        int    column_step;
        if (index + 1 >= step_count)
            return 1'b0;
        here = step_at(index);
        next = step_at(index + 1);
        column_step = int'(next.column) - int'(here.column);
        return here.test && next.test && here.operation != nop && next.operation != nop
               && next.row == here.row && column_step >= -1 && column_step <= 1;
    endfunction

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
