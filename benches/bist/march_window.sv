`timescale 1ns / 1ps

module march_window;

    logic        clock = 1'b0;
    logic        reset_n = 1'b1;
    logic        start = 1'b0;
    logic        test_mode = 1'b0;
    logic        q;
    logic        ce, we, d, lptest, done, fail;
    logic [7:0]  address, first_fail_address;
    logic [2:0]  first_fail_element;
    logic [10:0] error_count;

    // the window of the March benches, words 12 to 19
    mbist bist (
        .clock, .reset_n, .start, .test_mode, .first_word(8'd12), .word_count(9'd8), .q,
        .ce, .we, .address, .d, .lptest, .done, .fail, .error_count, .first_fail_address, .first_fail_element
    );

    // launch 1.0 ns after the edge, as the BIST's flip-flops reach the macro in the transistor benches
    logic       pin_ce, pin_we, pin_d, pin_lptest;
    logic [7:0] pin_address;
    assign #1.0 {pin_ce, pin_we, pin_address, pin_d, pin_lptest} = {ce, we, address, d, lptest};

    sram256x1_model model (
        .CLK(clock), .CE(pin_ce), .WE(pin_we), .A(pin_address), .D(pin_d), .LPTEST(pin_lptest), .Q(q)
    );

    always #5 clock = ~clock;

    localparam int accesses_expected = 80;
    localparam int case_limit = 200;

    int failures = 0;

    // Energy of the 80 accesses alone, as the transistor benches count it. The model adds an
    // access's energy at its edge, so each half cycle's change is read at the falling edge.
    int   accesses;
    real  energy, last_total = 0.0;
    logic captured = 1'b0;
    always @(posedge clock)
        captured <= pin_ce;
    always @(negedge clock) begin
        if (captured === 1'b1) begin
            accesses++;
            energy += model.energy_fj - last_total;
        end
        last_total = model.energy_fj;
    end

    task automatic run_mode(input bit mode, input string name);
        int waited;

        // the March benches' checker background, loaded again for each mode
        @(negedge clock);
        for (int a = 0; a < 256; a++)
            model.memory[a] = a[4] ^ a[0];
        test_mode = mode;
        accesses = 0;
        energy = 0.0;
        start = 1'b1;
        @(negedge clock);
        start = 1'b0;
        waited = 0;
        while (done !== 1'b1 && waited < case_limit) begin
            @(negedge clock);
            waited++;
        end
        repeat (2) @(negedge clock);

        if (done !== 1'b1 || fail !== 1'b0 || accesses != accesses_expected || model.violations != 0) begin
            failures++;
            $display("FAIL: %s: done %b, fail %b, %0d accesses, %0d violations", name, done, fail,
                     accesses, model.violations);
        end
        $display("%s_fj = %.1f", name, energy / accesses_expected);
    endtask

    initial begin
        #1 reset_n = 1'b0;
        repeat (3) @(posedge clock);
        @(negedge clock);
        reset_n = 1'b1;

        run_mode(1'b0, "func");
        run_mode(1'b1, "test");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
