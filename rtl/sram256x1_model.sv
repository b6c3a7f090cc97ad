`timescale 1ns / 1ps

// The defaults are the model bench's parameters at tt_1p20V_25C. A model for another corner takes
// that corner's parameters from the same bench. The floating-line settling (settle_ns, settled_low,
// settled_high, as shares of vdd) is that of test_pause at ff_1p32V_105C at every corner, although
// ff is not the worst corner for a pause: at fs_1p08V_105C both floating lines fall towards VSS.
// float_limit_ns is the 10 ns test-mode period of the datasheet, the longest float between two
// accesses that the macro benches show clean at every corner.
module sram256x1_model #(
    parameter real access_ns = 1.683,
    parameter real setup_ns = 0.3,
    parameter real hold_ns = 0.2,
    parameter real vdd = 1.2,
    parameter real read_fj = 546.1,
    parameter real write_fj = 560.3,
    parameter real nop_fj = 50.3,
    parameter real toggle_fj = 4.615,
    parameter real switch_fj = 4.764,
    parameter real line_ff = 16.66,
    parameter real pulse_drop_v = 1.225,
    parameter real selected_drop_v = 0.879,
    parameter real opposite_drop_v = 0.105,
    parameter real restore_margin_v = 0.05,
    parameter real settle_ns = 2000.0,
    parameter real settled_low = 0.35,
    parameter real settled_high = 0.98,
    parameter real float_limit_ns = 10.0
) (
    input  logic       CLK,
    input  logic       CE,
    input  logic       WE,
    input  logic [7:0] A,
    input  logic       D,
    input  logic       LPTEST,
    output logic       Q
);

    // cells, A[7:4] row and A[3:0] column; a cell that a violation may have changed is x
    logic memory [256];

    // bit lines of each column
    real     bl [16];
    real     blb [16];
    real     left_bl [16];
    real     left_blb [16];
    bit      floating [16];
    bit      own_gate [16];
    realtime floating_since [16];
    int      discharged_row [16];

    // counters for benches
    int  reads, writes, nops;
    int  lptest_violations, float_violations, timing_violations;
    int  violations;
    real energy_fj;
    real read_energy_fj, write_energy_fj, nop_energy_fj;

    assign violations = lptest_violations + float_violations + timing_violations;

    initial begin
        for (int a = 0; a < 256; a++)
            memory[a] = 1'bx;
        for (int c = 0; c < 16; c++) begin
            bl[c] = vdd;
            blb[c] = vdd;
            left_bl[c] = vdd;
            left_blb[c] = vdd;
            floating[c] = 1'b0;
            own_gate[c] = 1'b0;
            floating_since[c] = 0;
            discharged_row[c] = -1;
        end
        reads = 0;
        writes = 0;
        nops = 0;
        lptest_violations = 0;
        float_violations = 0;
        timing_violations = 0;
        energy_fj = 0.0;
        read_energy_fj = 0.0;
        write_energy_fj = 0.0;
        nop_energy_fj = 0.0;
        Q = 1'bx;
    end

    // setup and hold of the input registers
    realtime    last_input_change = -1.0e9;
    realtime    last_edge = -1.0e9;
    logic       last_enable = 1'b0, last_write = 1'b0;
    logic [7:0] last_address = 8'd0;

    // An input that changes in the same time step as the edge is taken as launched by that edge, as
    // zero-delay logic drives it, so only a change strictly inside the hold window breaks hold. The
    // access that the edge captured is then lost.
    always @(CE or WE or A or D or LPTEST) begin
        last_input_change = $realtime;
        if ($realtime > last_edge && $realtime - last_edge < hold_ns) begin
            timing_violations++;
            if (last_enable && last_write)
                memory[last_address] = 1'bx;
            else if (last_enable)
                Q <= #(access_ns - ($realtime - last_edge)) 1'bx;
        end
    end

    function automatic real lowered(input real level, input real drop);
        return level - drop > 0.0 ? level - drop : 0.0;
    endfunction

    function automatic bit restored(input int column);
        return bl[column] >= vdd - restore_margin_v && blb[column] >= vdd - restore_margin_v;
    endfunction

    // Through a pause the cells of a column pull the line on their majority's 0 side down and the
    // other line up, to levels reached after settle_ns.
    task automatic settle(input int column, input realtime floating_for);
        int   ones, zeros;
        real  share, low, high;
        logic value;
        ones = 0;
        zeros = 0;
        for (int r = 0; r < 16; r++) begin
            value = memory[{4'(r), 4'(column)}];
            ones += value === 1'b1;
            zeros += value === 1'b0;
        end
        share = floating_for >= settle_ns ? 1.0 : floating_for / settle_ns;
        low = settled_low * vdd;
        high = settled_high * vdd;
        bl[column] = left_bl[column] + share * ((zeros >= ones ? low : high) - left_bl[column]);
        blb[column] = left_blb[column] + share * ((zeros >= ones ? high : low) - left_blb[column]);
    endtask

    // one access: its window, then its precharge phase
    task automatic access(input logic enable, input logic write, input logic [7:0] address,
                          input logic data, input logic low_power, input bit timing_broken);
        int  row, selected;
        bit  precharged [16];
        bit  row_change_broken, float_broken, own;
        int  gates_risen, gates_switched;
        real precharge_fj;
        logic value;

        row = address[7:4];
        selected = address[3:0];

        // floating lines settle through the time since their last pulse
        for (int c = 0; c < 16; c++)
            if (floating[c])
                settle(c, $realtime - floating_since[c]);

        // inputs lost to a setup or hold violation
        if (timing_broken && enable) begin
            if (write)
                memory[address] = 1'bx;
            else
                Q <= #(access_ns) 1'bx;
        end

        // word line onto unrestored or long-floating lines
        row_change_broken = 1'b0;
        float_broken = 1'b0;
        if (enable) begin
            for (int c = 0; c < 16; c++) begin
                if (discharged_row[c] >= 0 && discharged_row[c] != row && !restored(c)) begin
                    row_change_broken = 1'b1;
                    memory[{4'(row), 4'(c)}] = 1'bx;
                end
                if (floating[c] && $realtime - floating_since[c] > float_limit_ns) begin
                    float_broken = 1'b1;
                    memory[{4'(row), 4'(c)}] = 1'bx;
                end
            end
        end
        lptest_violations += row_change_broken;
        float_violations += float_broken;

        // window: a read pulls the line on each cell's 0 side, a write drives the selected pair
        if (enable) begin
            for (int c = 0; c < 16; c++) begin
                value = memory[{4'(row), 4'(c)}];
                if (c == selected && write && !timing_broken) begin
                    memory[address] = data;
                    if (data)
                        blb[c] = 0.0;
                    else
                        bl[c] = 0.0;
                end else if (c == selected && !write) begin
                    if (value === 1'b1)
                        blb[c] = lowered(blb[c], selected_drop_v);
                    else if (value === 1'b0)
                        bl[c] = lowered(bl[c], selected_drop_v);
                end else if (value === 1'b1) begin
                    blb[c] = lowered(blb[c], pulse_drop_v);
                    bl[c] = lowered(bl[c], opposite_drop_v);
                end else if (value === 1'b0) begin
                    bl[c] = lowered(bl[c], pulse_drop_v);
                    blb[c] = lowered(blb[c], opposite_drop_v);
                end
                if (!restored(c))
                    discharged_row[c] = row;
            end
        end

        // read data after the access time
        if (enable && !write && !timing_broken) begin
            value = memory[address];
            Q <= #(access_ns) value;
        end

        // An access raises the PCHB gate of every column whose precharge was on, whichever of PRB
        // and the column's own gate drives it. A column's gate changes source when LPR or the
        // selection moves it between the two.
        gates_risen = 0;
        gates_switched = 0;
        for (int c = 0; c < 16; c++) begin
            gates_risen += enable && !floating[c];
            own = enable && low_power && c != selected;
            gates_switched += own != own_gate[c];
            own_gate[c] = own;
        end
        precharge_fj = toggle_fj * gates_risen + switch_fj * gates_switched;

        // precharge phase: every column, or in test mode the selected column and its neighbours
        for (int c = 0; c < 16; c++) begin
            precharged[c] = !(enable && low_power) || c == selected || c == selected - 1
                            || c == selected + 1;
            if (precharged[c]) begin
                precharge_fj += vdd * line_ff * ((vdd - bl[c]) + (vdd - blb[c]));
                bl[c] = vdd;
                blb[c] = vdd;
                floating[c] = 1'b0;
                discharged_row[c] = -1;
            end else begin
                floating[c] = 1'b1;
                floating_since[c] = $realtime;
                left_bl[c] = bl[c];
                left_blb[c] = blb[c];
            end
        end

        // energy of the operation
        if (!enable) begin
            nops++;
            nop_energy_fj += nop_fj + precharge_fj;
        end else if (write) begin
            writes++;
            write_energy_fj += write_fj + precharge_fj;
        end else begin
            reads++;
            read_energy_fj += read_fj + precharge_fj;
        end
        energy_fj = read_energy_fj + write_energy_fj + nop_energy_fj;
    endtask

    // input registers
    always @(posedge CLK) begin
        bit setup_broken;
        setup_broken = $realtime > last_input_change && $realtime - last_input_change < setup_ns;
        timing_violations += setup_broken;
        last_edge = $realtime;
        last_enable = CE;
        last_write = WE;
        last_address = A;
        access(CE, WE, A, D, LPTEST && CE, setup_broken);
    end

endmodule
