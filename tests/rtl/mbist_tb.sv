`timescale 1ns / 1ps

module mbist_tb;

    logic        clock = 1'b0;
    logic        reset_n = 1'b1;
    logic        start = 1'b0;
    logic        test_mode = 1'b0;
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

    int failures = 0;

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            if (failures <= 20)
                $display("FAIL at %0t: %s", $realtime, what);
        end
    endtask

    // Icarus 13 gives a wrong $isunknown on this 33-bit concatenation, so the reduction XOR is used
    function automatic bit outputs_known();
        return (^{ce, we, address, d, lptest, done, fail, error_count, first_fail_address, first_fail_element}) !== 1'bx;
    endfunction

    // faults of the behavioural macro
    bit         stuck_enable = 0;
    logic [7:0] stuck_address;
    logic       stuck_value;
    bit         coupling_enable = 0;
    logic [7:0] aggressor, victim;

    // stuck-at cells ignore writes, and a rising aggressor sets its victim to 1
    function automatic logic [255:0] faulty_write(input logic [255:0] cells, input logic [7:0] where,
                                                  input logic value);
        logic previous;
        previous = cells[where];
        if (!(stuck_enable && where == stuck_address))
            cells[where] = value;
        if (coupling_enable && where == aggressor && previous === 1'b0 && value === 1'b1)
            cells[victim] = 1'b1;
        return cells;
    endfunction

    function automatic logic faulty_read(input logic [255:0] cells, input logic [7:0] where);
        if (stuck_enable && where == stuck_address)
            return stuck_value;
        return cells[where];
    endfunction

    // behavioural macro: Q is right only from 4 ns after the capturing edge to 1 ns after the next
    // edge and inverted otherwise, so a compare at any other edge fails
    logic [255:0] memory;

    always @(posedge clock) begin
        if (ce === 1'b1) begin
            if (we === 1'b1) begin
                memory = faulty_write(memory, address, d);
            end else begin
                logic value;
                value = faulty_read(memory, address);
                q <= #4 value;
                q <= #11 ~value;
            end
        end
    end

    // reference March C-, written out as nested loops
    typedef struct packed {
        logic       write;
        logic       value;
        logic [7:0] where;
        logic [2:0] element;
    } access_t;

    // Icarus keeps no queue of structs, so the stream is a plain array of packed accesses
    logic [$bits(access_t)-1:0] expected [0:2559];
    int      expected_size;
    int      expected_errors;
    int      expected_first_fail;

    function automatic void build_reference(input logic [7:0] first, input int count, input logic [255:0] start_pattern);
        logic [255:0] cells;
        string        operations;

        cells = start_pattern;
        expected_size = 0;
        expected_errors = 0;
        expected_first_fail = -1;

        for (int element = 0; element < 6; element++) begin
            for (int k = 0; k < count; k++) begin
                logic [7:0] where;
                where = first + ((element == 3 || element == 4) ? count - 1 - k : k);
                case (element)
                    0: operations = "w0";
                    1: operations = "r0w1";
                    2: operations = "r1w0";
                    3: operations = "r0w1";
                    4: operations = "r1w0";
                    default: operations = "r0";
                endcase
                for (int o = 0; o < operations.len(); o += 2) begin
                    access_t a;
                    a.write = operations[o] == "w";
                    a.value = operations[o + 1] == "1";
                    a.where = where;
                    a.element = 3'(element);
                    expected[expected_size++] = a;
                    if (a.write) begin
                        cells = faulty_write(cells, where, a.value);
                    end else if (faulty_read(cells, where) !== a.value) begin
                        expected_errors++;
                        if (expected_first_fail < 0)
                            expected_first_fail = where;
                    end
                end
            end
        end
    endfunction

    // LPTEST from the reference stream: next access in the same element, same row, column within one
    function automatic bit low_power_expected(input int n, input bit mode);
        access_t here, next;
        int      column_step;
        if (!mode || n + 1 >= expected_size)
            return 0;
        here = expected[n];
        next = expected[n + 1];
        column_step = int'(next.where[3:0]) - int'(here.where[3:0]);
        return next.element == here.element && next.where[7:4] == here.where[7:4]
               && column_step >= -1 && column_step <= 1;
    endfunction

    // access monitor
    int  observed;
    int  gaps;
    int  low_power_count;
    int  last_access_edge;
    int  edge_number = 0;
    bit  monitoring = 0;
    bit  mode_under_test;

    always @(posedge clock) begin
        edge_number++;
        if (reset_n === 1'b1)
            check(outputs_known(), "an output is unknown");
        if (monitoring && ce === 1'b1) begin
            if (observed > 0 && edge_number != last_access_edge + 1)
                gaps++;
            last_access_edge = edge_number;
            low_power_count += lptest === 1'b1;
            if (observed < expected_size) begin
                access_t a;
                a = expected[observed];
                check(we === a.write && address === a.where && (!a.write || d === a.value),
                      $sformatf("access %0d is %s%0d at %0d, expected %s%0d at %0d", observed,
                                we ? "w" : "r", d, address, a.write ? "w" : "r", a.value, a.where));
                check(lptest === low_power_expected(observed, mode_under_test),
                      $sformatf("access %0d at %0d carries lptest %b", observed, address, lptest));
            end
            observed++;
        end
    end

    task automatic run_test(input logic [7:0] first, input int count, input bit mode,
                            input logic [255:0] start_pattern, input string name, input int requested = -1);
        int    timeout;
        int    done_edge;
        string first_fail_text;

        memory = start_pattern;
        build_reference(first, count, start_pattern);

        @(negedge clock);
        first_word = first;
        word_count = 9'(requested < 0 ? count : requested);
        test_mode = mode;
        mode_under_test = mode;
        observed = 0;
        gaps = 0;
        low_power_count = 0;
        monitoring = 1;
        start = 1'b1;
        @(negedge clock);
        start = 1'b0;

        timeout = 12 * count + 20;
        while (done !== 1'b1 && timeout > 0) begin
            @(negedge clock);
            timeout--;
        end
        done_edge = edge_number;
        monitoring = 0;

        check(done === 1'b1, {name, ": done never rose"});
        check(observed == 10 * count,
              $sformatf("%s: %0d accesses, expected %0d", name, observed, 10 * count));
        check(gaps == 0, $sformatf("%s: %0d idle cycles inside the test", name, gaps));
        check(done_edge == last_access_edge + 1,
              $sformatf("%s: done at edge %0d, last access at edge %0d", name, done_edge, last_access_edge));
        check(error_count == expected_errors,
              $sformatf("%s: %0d errors counted, expected %0d", name, error_count, expected_errors));
        check(fail === (expected_errors != 0), {name, ": fail flag wrong"});
        if (expected_first_fail >= 0)
            check(first_fail_address == expected_first_fail,
                  $sformatf("%s: first failing address %0d, expected %0d", name, first_fail_address,
                            expected_first_fail));
        first_fail_text = "none";
        if (fail)
            first_fail_text = $sformatf("%0d", first_fail_address);
        $display("%-38s %4d accesses, %4d with lptest, %2d errors, first fail %s", name, observed,
                 low_power_count, error_count, first_fail_text);
    endtask

    logic [255:0] checker_pattern;
    logic [255:0] ones = '1;

    initial begin
        for (int i = 0; i < 256; i++)
            checker_pattern[i] = i[4] ^ i[0];

        $timeformat(-9, 1, " ns", 0);

        // outputs known while reset is held, before any clock edge
        #0.5 reset_n = 1'b0;
        #0.5;
        check(outputs_known(), "an output is unknown in reset");
        #20 reset_n = 1'b1;

        // first accesses of an eight-word window across a row change
        build_reference(8'd12, 8, checker_pattern);
        begin : first_accesses
            string order;
            string wanted;
            wanted = "w0@12 w0@13 w0@14 w0@15 w0@16 w0@17 w0@18 w0@19 r0@12 w1@12 r0@13 w1@13";
            order = "";
            for (int n = 0; n < 12; n++) begin
                access_t a;
                a = expected[n];
                order = {order, n ? " " : "", a.write ? "w" : "r", $sformatf("%0d@%0d", a.value, a.where)};
            end
            check(order == wanted, {"reference order is ", order});
        end

        // healthy macro
        run_test(8'd12, 8, 0, checker_pattern, "window 12+8, functional");
        run_test(8'd12, 8, 1, checker_pattern, "window 12+8, test mode");

        // 14 of the 16 accesses of each two-operation element and 6 of the 8 of each other one
        check(low_power_count == 68, $sformatf("%0d accesses with lptest in window 12+8, expected 68",
                                               low_power_count));
        run_test(8'd0, 256, 0, ones, "whole array, functional");
        run_test(8'd0, 256, 1, ones, "whole array, test mode");
        run_test(8'd250, 8, 1, checker_pattern, "window 250+8 wrapping, test mode");
        run_test(8'd3, 2, 1, ones, "window 3+2 in one row, test mode");
        run_test(8'd7, 1, 1, ones, "single word, test mode");
        run_test(8'd30, 5, 1, ones, "window 30+5 across rows, test mode");
        run_test(8'd0, 256, 1, ones, "count 300 clamped to the array", 300);

        // a count of zero ends at once
        @(negedge clock);
        word_count = 9'd0;
        observed = 0;
        monitoring = 1;
        start = 1'b1;
        @(negedge clock);
        start = 1'b0;
        repeat (3) @(negedge clock);
        monitoring = 0;
        check(done === 1'b1 && observed == 0 && !fail, "count 0 did not end at once without accesses");

        // planted faults
        stuck_enable = 1;
        stuck_address = 8'd14;
        stuck_value = 1'b0;
        run_test(8'd12, 8, 1, checker_pattern, "stuck-at-0 at 14");
        check(error_count == 2 && first_fail_address == 8'd14, "stuck-at-0 at 14 not reported as 2 errors at 14");
        stuck_address = 8'd17;
        stuck_value = 1'b1;
        run_test(8'd12, 8, 0, checker_pattern, "stuck-at-1 at 17");
        check(error_count == 3 && first_fail_address == 8'd17, "stuck-at-1 at 17 not reported as 3 errors at 17");
        stuck_enable = 0;

        coupling_enable = 1;
        aggressor = 8'd13;
        victim = 8'd18;
        run_test(8'd12, 8, 1, checker_pattern, "coupling 13 up sets 18");
        check(error_count == 1 && first_fail_address == 8'd18, "coupling 13 to 18 not reported at 18");
        aggressor = 8'd18;
        victim = 8'd13;
        run_test(8'd12, 8, 0, checker_pattern, "coupling 18 up sets 13");
        check(error_count == 1 && first_fail_address == 8'd13, "coupling 18 to 13 not reported at 13");
        aggressor = 8'd200;
        victim = 8'd37;
        run_test(8'd0, 256, 1, ones, "coupling 200 up sets 37, whole array");
        check(fail && first_fail_address == 8'd37, "coupling 200 to 37 not reported at 37");
        coupling_enable = 0;

        // reset in the middle of a test
        @(negedge clock);
        first_word = 8'd0;
        word_count = 9'd256;
        start = 1'b1;
        repeat (40) @(negedge clock);
        reset_n = 1'b0;
        #1;
        check(outputs_known(), "an output is unknown after a reset during a test");
        check(ce === 1'b0 && done === 1'b0 && busy_cleared(), "reset during a test left it running");
        start = 1'b0;
        #20 reset_n = 1'b1;
        run_test(8'd12, 8, 1, checker_pattern, "window 12+8 after a reset");

        if (failures == 0) begin
            $display("PASS");
            $finish;
        end
        $display("FAIL: %0d failed checks", failures);
        $fatal(1);
    end

    function automatic bit busy_cleared();
        return dut.busy === 1'b0;
    endfunction

    initial begin
        #2_000_000;
        $display("FAIL: time-out");
        $fatal(1);
    end

endmodule
