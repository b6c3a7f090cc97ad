`timescale 1ns / 1ps

module bist_bench;

    logic        clock = 1'b0;
    logic        reset_n = 1'b1;
    logic        start = 1'b0;
    logic        test_mode = 1'b0;
    logic [7:0]  first_word = 8'd0;
    logic [8:0]  word_count = 9'd256;
    logic        q;
    logic        ce, we, d, lptest, done, fail;
    logic [7:0]  address, first_fail_address;
    logic [2:0]  first_fail_element;
    logic [10:0] error_count;

    mbist bist (
        .clock, .reset_n, .start, .test_mode, .first_word, .word_count, .q,
        .ce, .we, .address, .d, .lptest, .done, .fail, .error_count, .first_fail_address, .first_fail_element
    );

    // The BIST's outputs reach the model 1.0 ns after the edge, the launch time of the transistor
    // benches, well clear of the model's setup and hold windows.
    logic       pin_ce, pin_we, pin_d, pin_lptest;
    logic [7:0] pin_address;
    assign #1.0 {pin_ce, pin_we, pin_address, pin_d, pin_lptest} = {ce, we, address, d, lptest};

    sram256x1_model model (
        .CLK(clock), .CE(pin_ce), .WE(pin_we), .A(pin_address), .D(pin_d), .LPTEST(pin_lptest), .Q(q)
    );

    always #5 clock = ~clock;

    // whole array, ten accesses a word; a run takes 2562 edges with its two idle ones
    localparam int accesses_expected = 2560;
    localparam int reads_expected = 1280;
    localparam int writes_expected = 1280;
    localparam int case_limit = 3000;
    localparam int case_count = 6;
    localparam int bench_limit = case_count * (case_limit + 10) + 100;

    // In test mode every access but the last of each row in each element keeps LPTEST high: 15 of
    // the 16 accesses of a row in w0 and r0, 31 of the 32 in each two-operation element.
    localparam int lptest_expected = 15 * 16 * 2 + 31 * 16 * 4;

    int  failures = 0;
    bit  finished = 0;

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL: %s", what);
        end
    endtask

    // stuck-at cell: the model has no fault of its own, so the bench restores the stuck value just
    // after every edge, after the model has taken that edge's access
    bit         stuck_active = 0;
    logic [7:0] stuck_address;
    logic       stuck_value;

    always @(posedge clock)
        if (stuck_active)
            model.memory[stuck_address] <= #0.1 stuck_value;

    // access monitor on the model's pins
    bit monitoring = 0;
    bit read_captured = 0;
    int edges = 0;
    int accesses, lptest_high, unknown_reads;

    always @(posedge clock) begin
        edges++;
        if (monitoring) begin
            // Q of the read that the model took at the previous edge, as the BIST compares it now
            if (read_captured && q !== 1'b0 && q !== 1'b1)
                unknown_reads++;
            read_captured = pin_ce === 1'b1 && pin_we === 1'b0;
            accesses += pin_ce === 1'b1;
            lptest_high += pin_ce === 1'b1 && pin_lptest === 1'b1;
        end
    end

    // a case that never ends is caught by its own limit, anything else by this one
    always @(posedge clock)
        if (edges > bench_limit) begin
            $display("FAIL: the bench ran past %0d clock edges", bench_limit);
            $fatal(1);
        end

    final
        if (!finished) begin
            $display("FAIL: the bench stopped at clock edge %0d before its last case", edges);
            $display("failures = %0d", failures + 1);
        end

    // figures of the good-model cases, by mode, for the table
    int  table_errors [2], table_lptest [2], table_float [2], table_timing [2];
    int  table_reads [2], table_writes [2], table_nops [2];
    real table_energy [2], table_read_energy [2], table_write_energy [2];

    task automatic run_case(input string name, input bit mode, input int stuck, input logic value,
                            input int errors_expected, input int element_expected);
        int    failures_before, waited;
        int    reads_before, writes_before, nops_before;
        int    violations_before, lptest_before, float_before, timing_before;
        int    reads, writes, nops;
        int    violations, lptest_violations, float_violations, timing_violations;
        real   energy_before, energy_per_operation;
        real   read_energy_before, write_energy_before;
        string fail_text;

        @(negedge clock);
        failures_before = failures;
        test_mode = mode;
        if (stuck >= 0) begin
            stuck_address = 8'(stuck);
            stuck_value = value;
            model.memory[stuck_address] = value;
            stuck_active = 1;
        end

        // counters of the model since time 0, taken before and after the run
        reads_before = model.reads;
        writes_before = model.writes;
        nops_before = model.nops;
        violations_before = model.violations;
        lptest_before = model.lptest_violations;
        float_before = model.float_violations;
        timing_before = model.timing_violations;
        energy_before = model.energy_fj;
        read_energy_before = model.read_energy_fj;
        write_energy_before = model.write_energy_fj;
        accesses = 0;
        lptest_high = 0;
        unknown_reads = 0;
        read_captured = 0;
        monitoring = 1;

        start = 1'b1;
        @(negedge clock);
        start = 1'b0;
        waited = 0;
        while (done !== 1'b1 && waited < case_limit) begin
            @(negedge clock);
            waited++;
        end
        monitoring = 0;
        stuck_active = 0;

        reads = model.reads - reads_before;
        writes = model.writes - writes_before;
        nops = model.nops - nops_before;
        violations = model.violations - violations_before;
        lptest_violations = model.lptest_violations - lptest_before;
        float_violations = model.float_violations - float_before;
        timing_violations = model.timing_violations - timing_before;
        energy_per_operation = reads + writes + nops > 0
                               ? (model.energy_fj - energy_before) / (reads + writes + nops) : 0.0;

        // outcome of the test
        check(done === 1'b1, $sformatf("%s: done did not rise within %0d cycles", name, case_limit));
        check(fail === (errors_expected != 0), $sformatf("%s: fail is %b", name, fail));
        check(error_count === 11'(errors_expected),
              $sformatf("%s: %0d errors, expected %0d", name, error_count, errors_expected));
        if (errors_expected != 0) begin
            check(first_fail_address === 8'(stuck),
                  $sformatf("%s: first failing address %0d, expected %0d", name, first_fail_address, stuck));
            check(first_fail_element === 3'(element_expected),
                  $sformatf("%s: first failing element %0d, expected %0d", name, first_fail_element,
                            element_expected));
        end

        // what the model saw
        check(accesses == accesses_expected,
              $sformatf("%s: %0d accesses, expected %0d", name, accesses, accesses_expected));
        check(reads == reads_expected && writes == writes_expected,
              $sformatf("%s: the model counted %0d reads and %0d writes, expected %0d and %0d", name,
                        reads, writes, reads_expected, writes_expected));
        check(lptest_high == (mode ? lptest_expected : 0),
              $sformatf("%s: %0d accesses with LPTEST high, expected %0d", name, lptest_high,
                        mode ? lptest_expected : 0));
        check(lptest_violations == 0,
              $sformatf("%s: the model counted %0d LPTEST violations", name, lptest_violations));
        check(float_violations == 0 && timing_violations == 0,
              $sformatf("%s: the model counted %0d floating-line and %0d timing violations", name,
                        float_violations, timing_violations));
        check(violations == lptest_violations + float_violations + timing_violations,
              $sformatf("%s: the model's %0d violations are not the sum of its three counts", name,
                        violations));
        check(unknown_reads == 0, $sformatf("%s: %0d reads returned an unknown Q", name, unknown_reads));
        check(energy_per_operation > 0.0,
              $sformatf("%s: energy per operation %.1f fJ", name, energy_per_operation));

        fail_text = "";
        if (fail === 1'b1)
            fail_text = $sformatf(", first fail %0d in element %0d", first_fail_address, first_fail_element);
        $display("%s: %s, done %b, fail %b, errors %0d%s, accesses %0d, with LPTEST %0d, reads %0d, writes %0d, no-ops %0d, violations %0d (LPTEST %0d, floating %0d, timing %0d), unknown reads %0d, %.1f fJ an operation",
                 name, failures == failures_before ? "pass" : "FAIL", done, fail, error_count, fail_text,
                 accesses, lptest_high, reads, writes, nops, violations, lptest_violations,
                 float_violations, timing_violations, unknown_reads, energy_per_operation);

        if (stuck < 0) begin
            table_errors[mode] = error_count;
            table_lptest[mode] = lptest_violations;
            table_float[mode] = float_violations;
            table_timing[mode] = timing_violations;
            table_reads[mode] = reads;
            table_writes[mode] = writes;
            table_nops[mode] = nops;
            table_energy[mode] = energy_per_operation;
            table_read_energy[mode] = (model.read_energy_fj - read_energy_before) / reads;
            table_write_energy[mode] = (model.write_energy_fj - write_energy_before) / writes;
        end
    endtask

    task automatic print_table();
        string mode_name [2];
        mode_name[0] = "Functional";
        mode_name[1] = "Test";
        $display("| Mode | Read errors | LPTEST violations | Floating-line violations | Timing violations | Reads | Writes | No-ops | Energy per operation | Per read | Per write |");
        $display("|---|---|---|---|---|---|---|---|---|---|---|");
        for (int mode = 0; mode < 2; mode++)
            $display("| %s | %0d | %0d | %0d | %0d | %0d | %0d | %0d | %.1f fJ | %.1f fJ | %.1f fJ |",
                     mode_name[mode], table_errors[mode], table_lptest[mode], table_float[mode],
                     table_timing[mode], table_reads[mode], table_writes[mode], table_nops[mode],
                     table_energy[mode], table_read_energy[mode], table_write_energy[mode]);
        if (table_energy[0] > 0.0)
            $display("\nTest mode draws %.1f%% of the functional energy per operation.",
                     100.0 * table_energy[1] / table_energy[0]);
    endtask

    initial begin
        // Both modes start from the zeros that a March C- run leaves, rather than the model's
        // unknown power-up state, so that their energies compare. The model sets its power-up
        // state at time 0, so the zeros follow 1 ns later.
        #1;
        for (int a = 0; a < 256; a++)
            model.memory[a] = 1'b0;

        #1 reset_n = 1'b0;
        repeat (3) @(posedge clock);
        @(negedge clock);
        reset_n = 1'b1;

        run_case("good model, functional mode", 0, -1, 1'b0, 0, 0);
        run_case("good model, test mode", 1, -1, 1'b0, 0, 0);

        // A stuck-at-0 cell first fails the r1 of up(r1,w0), element 2, since up(r0,w1) could not
        // set it, and fails again in element 4. A stuck-at-1 cell fails the r0 of elements 1, 3 and 5.
        if ($test$plusargs("table")) begin
            print_table();
        end else begin
            run_case("stuck-at-0 at address 55, functional mode", 0, 55, 1'b0, 2, 2);
            run_case("stuck-at-0 at address 55, test mode", 1, 55, 1'b0, 2, 2);
            run_case("stuck-at-1 at address 192, functional mode", 0, 192, 1'b1, 3, 1);
            run_case("stuck-at-1 at address 192, test mode", 1, 192, 1'b1, 3, 1);
        end

        $display("failures = %0d", failures);
        finished = 1;
        $finish;
    end

endmodule
