localparam logic [1:0] read = 2'd0, write0 = 2'd1, write1 = 2'd2, nop = 2'd3;
localparam logic [1:0] late = 2'd0, setup = 2'd1, hold = 2'd2;

typedef struct packed {
    logic       test;
    logic [1:0] operation;
    logic [3:0] row;
    logic [3:0] column;
    logic [1:0] launch;
    logic       lptest_high;
} step_t;

// background, step_count and step_at() from the sequence file
`include `SEQUENCE

// LPTEST by the BIST's rule: the next access is in test mode, in the same row and within one column
function automatic logic low_power(input int index);
    step_t here, next;
    int    column_step;
    here = step_at(index);

    // A step marked lptest in its sequence file keeps LPTEST high whatever the rule gives.
    if (index < step_count && here.lptest_high)
        return 1'b1;
    if (index + 1 >= step_count)
        return 1'b0;
    next = step_at(index + 1);
    column_step = int'(next.column) - int'(here.column);
    return here.test && next.test && here.operation != nop && next.operation != nop
           && next.row == here.row && column_step >= -1 && column_step <= 1;
endfunction
