// cedwake qualifier reset test

`timescale 1ns / 1ps

module cedwake_qual_reset_tb;

    // Every case has its own qualifier, so that each one starts unassigned at time zero
    localparam int CASES = 10;
    localparam int JUDGED = 6;
    localparam real HALF = 25.0;

    logic [CASES-1:0] osc;
    logic [CASES-1:0] en_req;
    logic [CASES-1:0] por_n;
    logic [CASES-1:0] range_req;
    wire [CASES-1:0] en;
    wire [CASES-1:0] range;
    wire [CASES-1:0] clk_out;
    wire [CASES-1:0] ready;

    int unknowns [CASES];
    bit [CASES-1:0] done;

    for (genvar index = 0; index < CASES; index++) begin : cases
        cedwake_qual qualifier (
            .osc(osc[index]),
            .en_req(en_req[index]),
            .por_n(por_n[index]),
            .range_req(range_req[index]),
            .en(en[index]),
            .range(range[index]),
            .clk_out(clk_out[index]),
            .ready(ready[index])
        );
    end

    function automatic bit known(input logic value);
        return value === 1'b0 || value === 1'b1;
    endfunction

    // Count each output that is X or Z
    task automatic check(input int index, input string where);
        string level;
        level = osc[index] === 1'b1 ? "high" : "low";
        if (!known(clk_out[index])) report(index, where, level, "clk_out", clk_out[index]);
        if (!known(ready[index])) report(index, where, level, "ready", ready[index]);
        if (!known(range[index])) report(index, where, level, "range", range[index]);
        if (!known(en[index])) report(index, where, level, "en", en[index]);
    endtask

    task automatic report(input int index, input string where, input string level, input string name, input logic value);
        unknowns[index] = unknowns[index] + 1;
        $display("UNKNOWN %s, osc %s, at %0.3f ns: %s is %b", where, level, $realtime, name, value);
    endtask

    // Toggle osc and check it at both levels
    task automatic toggle(input int index, input int cycles, input string where);
        repeat (2 * cycles) begin
            #(HALF / 2.0);
            osc[index] = !osc[index];
            #(HALF / 2.0);
            check(index, where);
        end
    endtask

    // Case (a): osc stopped with en_req low under the power-on reset, then with por_n released
    for (genvar level = 0; level < 2; level++) begin : stopped
        initial begin
            unknowns[level] = 0;
            osc[level] = level;
            en_req[level] = 1'b0;
            por_n[level] = 1'b0;
            range_req[level] = 1'b0;
            #HALF;
            check(level, "(a) en_req and por_n low");
            por_n[level] = 1'b1;
            #HALF;
            check(level, "(a) en_req low, por_n released");
            done[level] = 1;
        end
    end

    // Outside the interface: en_req low and por_n high from time zero, then por_n low. A stop request leaves
    // the gate alone while osc is high, so with osc held high the gate and en stay unknown until por_n falls.
    // In silicon a gate that wakes open raises en, and the next falling osc edge closes it.
    for (genvar level = 0; level < 2; level++) begin : unreset_stopped
        initial begin
            unknowns[8 + level] = 0;
            osc[8 + level] = level;
            en_req[8 + level] = 1'b0;
            por_n[8 + level] = 1'b1;
            range_req[8 + level] = 1'b0;
            #HALF;
            check(8 + level, "(e) en_req low, por_n high from time zero");
            por_n[8 + level] = 1'b0;
            #HALF;
            check(8 + level, "(e) en_req and por_n low");
            done[8 + level] = 1;
        end
    end

    // Case (b): en_req high from time zero under the power-on reset, osc stopped and then toggling
    for (genvar level = 0; level < 2; level++) begin : enabled
        initial begin
            unknowns[2 + level] = 0;
            osc[2 + level] = level;
            en_req[2 + level] = 1'b1;
            por_n[2 + level] = 1'b0;
            range_req[2 + level] = 1'b0;
            #HALF;
            check(2 + level, "(b) en_req high from time zero, por_n low, osc stopped");
            por_n[2 + level] = 1'b1;
            #HALF;
            check(2 + level, "(b) en_req high from time zero, por_n released, osc stopped");
            toggle(2 + level, 8, "(b) en_req high from time zero, osc toggling");
            done[2 + level] = 1;
        end
    end

    // Outside the interface: por_n high from time zero, so nothing is ever cleared. The outputs stay
    // unknown, as they would in any design whose only clear is asynchronous, and they are counted apart.
    for (genvar level = 0; level < 2; level++) begin : unreset
        initial begin
            unknowns[6 + level] = 0;
            osc[6 + level] = level;
            en_req[6 + level] = 1'b1;
            por_n[6 + level] = 1'b1;
            range_req[6 + level] = 1'b0;
            #HALF;
            check(6 + level, "(d) por_n high from time zero, osc stopped");
            toggle(6 + level, 8, "(d) por_n high from time zero, osc toggling");
            done[6 + level] = 1;
        end
    end

    // Case (c): por_n low with en_req high while osc toggles, then por_n released
    for (genvar level = 0; level < 2; level++) begin : powering
        initial begin
            unknowns[4 + level] = 0;
            osc[4 + level] = level;
            en_req[4 + level] = 1'b1;
            por_n[4 + level] = 1'b0;
            range_req[4 + level] = 1'b0;
            #(HALF / 2.0);
            check(4 + level, "(c) por_n low, osc toggling");
            toggle(4 + level, 8, "(c) por_n low, osc toggling");
            por_n[4 + level] = 1'b1;
            toggle(4 + level, 30, "(c) after por_n rises");
            done[4 + level] = 1;
        end
    end

    // Report once every case has finished
    initial begin
        int total;
        int outside;
        string name;
        string start;
        wait (&done);
        total = 0;
        outside = 0;
        for (int index = 0; index < CASES; index++) begin
            name = index < 2 ? "(a)" : index < 4 ? "(b)" : index < 6 ? "(c)" : index < 8 ? "(d)" : "(e)";
            start = index % 2 ? "high" : "low";
            $display("case %s, osc starting %s: %0d unknown outputs", name, start, unknowns[index]);
            if (index < JUDGED) total = total + unknowns[index];
            else outside = outside + unknowns[index];
        end
        $display("unknown_outputs = %0d", total);
        $display("unknown_outputs_without_reset = %0d", outside);
        $finish;
    end

endmodule
