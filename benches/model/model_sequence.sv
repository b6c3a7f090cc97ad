`timescale 1ns / 1ps

module model_sequence #(
    parameter real access_ns = 1.683,
    parameter real vdd = 1.2,
    parameter real read_fj = 546.1,
    parameter real write_fj = 560.3,
    parameter real nop_fj = 50.3,
    parameter real toggle_fj = 4.615,
    parameter real switch_fj = 4.764,
    parameter real line_ff = 16.66,
    parameter real pulse_drop_v = 1.225,
    parameter real selected_drop_v = 0.879,
    parameter real opposite_drop_v = 0.105
);

    `include "sequence_steps.svh"

    logic       clk = 1'b0;
    logic       ce = 1'b0, we = 1'b0, d = 1'b0, lptest = 1'b0;
    logic [7:0] address = 8'd0;
    logic       q;

    sram256x1_model #(
        .access_ns(access_ns), .vdd(vdd), .read_fj(read_fj), .write_fj(write_fj), .nop_fj(nop_fj),
        .toggle_fj(toggle_fj), .switch_fj(switch_fj), .line_ff(line_ff), .pulse_drop_v(pulse_drop_v),
        .selected_drop_v(selected_drop_v), .opposite_drop_v(opposite_drop_v)
    ) dut (
        .CLK(clk), .CE(ce), .WE(we), .A(address), .D(d), .LPTEST(lptest), .Q(q)
    );

    function automatic real launch_ns(input step_t step);
        case (step.launch)
            setup:   return 9.7;
            hold:    return 0.2;
            default: return 1.0;
        endcase
    endfunction

    // background
    initial begin
        for (int a = 0; a < 256; a++) begin
            case (background)
                "zero":    dut.memory[a] = 1'b0;
                "one":     dut.memory[a] = 1'b1;
                "checker": dut.memory[a] = a[4] ^ a[0];
                "rows":    dut.memory[a] = a[4];
                default:   dut.memory[a] = 1'bx;
            endcase
        end
    end

    // clock: first rising edge at 5 ns, 10 ns period
    always #5 clk = ~clk;

    // step n is launched after edge n-1 and captured at edge n, the first edge at 5 ns
    real  mode_energy [2] = '{0.0, 0.0};
    int   mode_operations [2] = '{0, 0};
    int   reads = 0, read_errors = 0;
    logic expected;

    initial begin
        step_t step;
        real   edge_ns, launch_at, energy_before;

        for (int n = 0; n < step_count; n++) begin
            step = step_at(n);
            edge_ns = 5.0 + 10.0 * n;
            launch_at = edge_ns - 10.0 + launch_ns(step);
            if (launch_at > $realtime)
                #(launch_at - $realtime);
            ce = step.operation != nop;
            we = step.operation == write0 || step.operation == write1;
            address = {step.row, step.column};
            d = step.operation == write1;
            lptest = low_power(n);
            expected = dut.memory[{step.row, step.column}];

            // energy of the access, which the model adds at its edge
            #(edge_ns - 0.01 - $realtime);
            energy_before = dut.energy_fj;
            #(0.02);
            mode_energy[step.test] += dut.energy_fj - energy_before;
            mode_operations[step.test]++;

            // q just ahead of the next edge
            if (step.operation == read) begin
                #(9.5);
                reads++;
                read_errors += q !== expected;
            end
        end

        for (int mode = 0; mode < 2; mode++)
            if (mode_operations[mode] > 0)
                $display("%s_fj = %0.6g", mode ? "test" : "func", mode_energy[mode] / mode_operations[mode]);
        $display("reads = %0d", reads);
        $display("errors = %0d", read_errors);
        $display("violations = %0d", dut.violations);
        $finish;
    end

endmodule
