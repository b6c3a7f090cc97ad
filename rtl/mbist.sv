`timescale 1ns / 1ps

module mbist (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        start,
    input  logic        test_mode,
    input  logic [7:0]  first_word = 8'd0,
    input  logic [8:0]  word_count = 9'd256,
    input  logic        q,
    output logic        ce,
    output logic        we,
    output logic [7:0]  address,
    output logic        d,
    output logic        lptest,
    output logic        done,
    output logic        fail,
    output logic [10:0] error_count,
    output logic [7:0]  first_fail_address,
    output logic [2:0]  first_fail_element
);

    // March C- elements: 0 up(w0), 1 up(r0,w1), 2 up(r1,w0), 3 down(r0,w1), 4 down(r1,w0), 5 up(r0)
    localparam logic [2:0] last_element = 3'd5;

    typedef struct packed {
        logic       valid;
        logic [2:0] element;
        logic       phase;
        logic [7:0] offset;
    } step_t;

    localparam step_t first_step = {1'b1, 3'd0, 1'b0, 8'd0};

    function automatic logic two_operations(input logic [2:0] element);
        return element >= 3'd1 && element <= 3'd4;
    endfunction

    function automatic logic descending(input logic [2:0] element);
        return element == 3'd3 || element == 3'd4;
    endfunction

    function automatic logic is_read(input step_t step);
        return step.element == 3'd5 || (two_operations(step.element) && !step.phase);
    endfunction

    // odd elements read 0 and write 1, even ones read 1 and write 0
    function automatic logic data_of(input step_t step);
        if (!two_operations(step.element))
            return 1'b0;
        return step.phase ? step.element[0] : ~step.element[0];
    endfunction

    function automatic step_t next_of(input step_t step, input logic [7:0] last_offset);
        step_t next;
        next = step;
        if (!step.valid) begin
            next.valid = 1'b0;
        end else if (two_operations(step.element) && !step.phase) begin
            next.phase = 1'b1;
        end else if (descending(step.element) ? step.offset != 8'd0 : step.offset != last_offset) begin
            next.phase = 1'b0;
            next.offset = descending(step.element) ? step.offset - 8'd1 : step.offset + 8'd1;
        end else if (step.element == last_element) begin
            next.valid = 1'b0;
        end else begin
            next.element = step.element + 3'd1;
            next.phase = 1'b0;
            next.offset = descending(step.element + 3'd1) ? last_offset : 8'd0;
        end
        return next;
    endfunction

    // latched test window
    logic [7:0] base;
    logic [7:0] last_offset_held;
    logic       mode_held;
    logic       busy;
    logic       start_seen;
    step_t      pending;

    // compare pipeline: stage one is on the pins, stage two is in the macro, q is checked after it
    logic       stage1_valid, stage1_read, stage1_expect;
    logic [7:0] stage1_address;
    logic [2:0] stage1_element;
    logic       stage2_valid, stage2_read, stage2_expect;
    logic [7:0] stage2_address;
    logic [2:0] stage2_element;

    // window taken from the ports on the starting edge
    logic [8:0] count_clamped;
    logic       begin_test;
    logic [7:0] base_now, last_offset_now;
    logic       mode_now;

    assign count_clamped   = word_count > 9'd256 ? 9'd256 : word_count;
    assign begin_test      = start && !start_seen && !busy && count_clamped != 9'd0;
    assign base_now        = begin_test ? first_word : base;
    assign last_offset_now = begin_test ? 8'(count_clamped - 9'd1) : last_offset_held;
    assign mode_now        = begin_test ? test_mode : mode_held;

    // look ahead one access for LPTEST
    step_t      issued, following;
    logic       issue;
    logic [7:0] issued_address, following_address;
    logic [4:0] column_step;
    logic       stay_low_power;

    assign issue             = begin_test || (busy && pending.valid);
    assign issued            = begin_test ? first_step : pending;
    assign following         = next_of(issued, last_offset_now);
    assign issued_address    = base_now + issued.offset;
    assign following_address = base_now + following.offset;

    assign column_step    = {1'b0, following_address[3:0]} - {1'b0, issued_address[3:0]};
    assign stay_low_power = mode_now && following.valid
                            && following.element == issued.element
                            && following_address[7:4] == issued_address[7:4]
                            && (column_step == 5'd0 || column_step == 5'd1 || column_step == 5'h1f);

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            base <= 8'd0;
            last_offset_held <= 8'd0;
            mode_held <= 1'b0;
            busy <= 1'b0;
            start_seen <= 1'b0;
            pending <= '0;
            ce <= 1'b0;
            we <= 1'b0;
            address <= 8'd0;
            d <= 1'b0;
            lptest <= 1'b0;
            stage1_valid <= 1'b0;
            stage1_read <= 1'b0;
            stage1_expect <= 1'b0;
            stage1_address <= 8'd0;
            stage1_element <= 3'd0;
            stage2_valid <= 1'b0;
            stage2_read <= 1'b0;
            stage2_expect <= 1'b0;
            stage2_address <= 8'd0;
            stage2_element <= 3'd0;
            done <= 1'b0;
            fail <= 1'b0;
            error_count <= 11'd0;
            first_fail_address <= 8'd0;
            first_fail_element <= 3'd0;
        end else begin
            start_seen <= start;

            // start of a test
            if (begin_test) begin
                base <= first_word;
                last_offset_held <= 8'(count_clamped - 9'd1);
                mode_held <= test_mode;
                busy <= 1'b1;
                done <= 1'b0;
                fail <= 1'b0;
                error_count <= 11'd0;
                first_fail_address <= 8'd0;
                first_fail_element <= 3'd0;
            end else if (start && !start_seen && !busy) begin
                done <= 1'b1;
                fail <= 1'b0;
                error_count <= 11'd0;
                first_fail_address <= 8'd0;
                first_fail_element <= 3'd0;
            end

            // drive the next access
            if (issue) begin
                ce <= 1'b1;
                we <= !is_read(issued);
                address <= issued_address;
                d <= data_of(issued);
                lptest <= stay_low_power;
                pending <= following;
            end else begin
                ce <= 1'b0;
                we <= 1'b0;
                lptest <= 1'b0;
            end
            stage1_valid <= issue;
            stage1_read <= issue && is_read(issued);
            stage1_expect <= data_of(issued);
            stage1_address <= issued_address;
            stage1_element <= issued.element;

            // compare one cycle after the macro captured the read
            stage2_valid <= stage1_valid;
            stage2_read <= stage1_read;
            stage2_expect <= stage1_expect;
            stage2_address <= stage1_address;
            stage2_element <= stage1_element;
            if (stage2_read && q !== stage2_expect) begin
                error_count <= error_count + 11'd1;
                if (!fail) begin
                    fail <= 1'b1;
                    first_fail_address <= stage2_address;
                    first_fail_element <= stage2_element;
                end
            end

            // end after the last compare
            if (busy && !pending.valid && !stage1_valid && stage2_valid) begin
                busy <= 1'b0;
                done <= 1'b1;
            end
        end
    end

endmodule
