// cedwake qualifier bench with the model

`timescale 1ns / 1ps

module cedwake_qual_corner #(
    parameter string CORNER = "tt",
    parameter real VDD = 1.8,
    parameter real TEMPERATURE = 25.0,

    // Model parameters
    parameter real SUPPLY_REF = 1.8,
    parameter real TEMP_REF = 25.0,
    parameter real SLOPE_HIGH = 0.14,
    parameter real SLOPE_LOW = 0.0175,
    parameter real DECISION_HIGH = 0.5,
    parameter real DECISION_LOW = 0.45,
    parameter real DELAY_HIGH = 50.0,
    parameter real DELAY_LOW = 50.0,
    parameter real SLOPE_HIGH_PER_V = 0.0,
    parameter real SLOPE_HIGH_PER_C = 0.0,
    parameter real SLOPE_LOW_PER_V = 0.0,
    parameter real SLOPE_LOW_PER_C = 0.0,
    parameter real DECISION_HIGH_PER_V = 0.0,
    parameter real DECISION_HIGH_PER_C = 0.0,
    parameter real DECISION_LOW_PER_V = 0.0,
    parameter real DECISION_LOW_PER_C = 0.0,
    parameter real DELAY_HIGH_PER_V = 0.0,
    parameter real DELAY_HIGH_PER_C = 0.0,
    parameter real DELAY_LOW_PER_V = 0.0,
    parameter real DELAY_LOW_PER_C = 0.0,
    parameter real REFERENCE_DELAY = 2.0,
    parameter real REFERENCE_TAU = 2.0
) (
    output int failures,
    output int late_held_high,
    output logic done
);

    localparam int CLEAN_CYCLES = 16;
    localparam real CLEAN_TOLERANCE = 0.05;

    // Allow 1 ns below half a period for the rounding of the model's delays
    localparam real PULSE_SLACK = 1.0;

    logic en_req;
    logic en;
    logic por_n;
    logic range_req;
    real supply;
    real temperature;
    logic osc;
    logic osc_seen;
    logic holding;
    logic held_level;
    logic range;
    logic clk_out;
    logic ready;

    cedwake_osc #(
        .SUPPLY_REF(SUPPLY_REF),
        .TEMP_REF(TEMP_REF),
        .SLOPE_HIGH(SLOPE_HIGH),
        .SLOPE_LOW(SLOPE_LOW),
        .DECISION_HIGH(DECISION_HIGH),
        .DECISION_LOW(DECISION_LOW),
        .DELAY_HIGH(DELAY_HIGH),
        .DELAY_LOW(DELAY_LOW),
        .SLOPE_HIGH_PER_V(SLOPE_HIGH_PER_V),
        .SLOPE_HIGH_PER_C(SLOPE_HIGH_PER_C),
        .SLOPE_LOW_PER_V(SLOPE_LOW_PER_V),
        .SLOPE_LOW_PER_C(SLOPE_LOW_PER_C),
        .DECISION_HIGH_PER_V(DECISION_HIGH_PER_V),
        .DECISION_HIGH_PER_C(DECISION_HIGH_PER_C),
        .DECISION_LOW_PER_V(DECISION_LOW_PER_V),
        .DECISION_LOW_PER_C(DECISION_LOW_PER_C),
        .DELAY_HIGH_PER_V(DELAY_HIGH_PER_V),
        .DELAY_HIGH_PER_C(DELAY_HIGH_PER_C),
        .DELAY_LOW_PER_V(DELAY_LOW_PER_V),
        .DELAY_LOW_PER_C(DELAY_LOW_PER_C),
        .REFERENCE_DELAY(REFERENCE_DELAY),
        .REFERENCE_TAU(REFERENCE_TAU)
    ) oscillator (
        .en(en),
        .range(range),
        .trim(6'd26),
        .supply(supply),
        .temperature(temperature),
        .osc(osc)
    );

    // Let the bench hold the qualifier's osc still, as a stopped oscillator would
    assign osc_seen = holding ? held_level : osc;

    cedwake_qual qualifier (
        .osc(osc_seen),
        .en_req(en_req),
        .por_n(por_n),
        .range_req(range_req),
        .en(en),
        .range(range),
        .clk_out(clk_out),
        .ready(ready)
    );

    // Compute the settled period of each range at the corner
    function automatic real at_corner(input real value, input real per_volt, input real per_degree);
        return value * (1.0 + per_volt * (VDD - SUPPLY_REF) + per_degree * (TEMPERATURE - TEMP_REF));
    endfunction

    function automatic real settled(input logic low);
        real slope;
        real level;
        real delay;
        slope = low ? at_corner(SLOPE_LOW, SLOPE_LOW_PER_V, SLOPE_LOW_PER_C)
                    : at_corner(SLOPE_HIGH, SLOPE_HIGH_PER_V, SLOPE_HIGH_PER_C);
        level = low ? at_corner(DECISION_LOW, DECISION_LOW_PER_V, DECISION_LOW_PER_C)
                    : at_corner(DECISION_HIGH, DECISION_HIGH_PER_V, DECISION_HIGH_PER_C);
        delay = low ? at_corner(DELAY_LOW, DELAY_LOW_PER_V, DELAY_LOW_PER_C)
                    : at_corner(DELAY_HIGH, DELAY_HIGH_PER_V, DELAY_HIGH_PER_C);
        return 2.0 * (level / slope * 1000.0 + delay);
    endfunction

    function automatic string at_time();
        return $sformatf("%0.3f us", $realtime / 1000.0);
    endfunction

    // Reduce with XOR, because $isunknown of a concatenation always returns 1 in Icarus 13
    function automatic bit unknown(input logic [2:0] bits);
        return (^bits) === 1'bx;
    endfunction

    task automatic fail(input string what);
        failures = failures + 1;
        $display("FAIL %s at %s: %s", CORNER, at_time(), what);
    endtask

    // Track the release and the clean cycles
    wire released = en === 1'b1 && por_n === 1'b1;
    int edges;
    int clean;
    bit timed;
    real last_rise;
    real period;
    real target;
    logic period_range;

    initial begin
        failures = 0;
        edges = 0;
        clean = 0;
        timed = 0;
        period_range = 1'b0;
    end

    always @(released)
        if (!released) begin
            edges = 0;
            clean = 0;
            timed = 0;
        end

    always @(osc)
        if (released) edges = edges + 1;

    // Time each osc period against the range it ran in
    always @(posedge osc)
        if (released) begin
            if (timed) begin
                period = $realtime - last_rise;
                target = settled(period_range);
                if (period >= target * (1.0 - CLEAN_TOLERANCE) && period <= target * (1.0 + CLEAN_TOLERANCE))
                    clean = clean + 1;
                else
                    clean = 0;
            end
            last_rise = $realtime;
            timed = 1;
        end

    // Restart the clean count on a range change
    always @(range) begin
        if (released && clk_out !== 1'b0)
            fail($sformatf("range moved to %b while clk_out is %b", range, clk_out));
        clean = 0;
        period_range = range;
    end

    // Check that outputs are known two osc edges after the release
    always @(osc, clk_out, ready, range)
        if (edges >= 2 && unknown({clk_out, ready, range}))
            fail($sformatf("unknown output, clk_out %b, ready %b, range %b", clk_out, ready, range));

    // Check that clk_out follows osc exactly while ready
    always @(osc_seen, clk_out, ready) begin
        #0;
        if (!unknown({osc_seen, clk_out, ready})) begin
            if (ready && clk_out !== osc_seen)
                fail($sformatf("ready is high but clk_out is %b with osc %b", clk_out, osc_seen));
            if (!ready && clk_out !== 1'b0)
                fail("clk_out is high while ready is low");
        end
    end

    // Check pulse widths and qualification
    real rise_time;
    real fall_time;
    bit high_timed = 0;
    bit low_timed = 0;
    int first_clean = 0;

    always @(posedge clk_out) begin
        // Wait for the posedge osc process, so the period ending now is counted
        #0;
        if (clean < CLEAN_CYCLES)
            fail($sformatf("clk_out pulses after %0d clean osc cycles", clean));
        if (low_timed && ready === 1'b1 && $realtime - fall_time < settled(range) / 2.0 - PULSE_SLACK)
            fail($sformatf("clk_out low for %0.1f ns between pulses, half a period is %0.1f ns",
                           $realtime - fall_time, settled(range) / 2.0));
        if (!low_timed) first_clean = clean;
        rise_time = $realtime;
        high_timed = 1;
    end

    // A falling por_n clears the gate at once and may cut a pulse
    always @(negedge clk_out) begin
        if (high_timed && por_n === 1'b1 && $realtime - rise_time < settled(range) / 2.0 - PULSE_SLACK)
            fail($sformatf("clk_out high for %0.1f ns, half a period is %0.1f ns",
                           $realtime - rise_time, settled(range) / 2.0));
        high_timed = 0;
        fall_time = $realtime;
        low_timed = ready === 1'b1;
    end

    always @(ready)
        if (ready !== 1'b1) low_timed = 0;

    // Check that en never falls under a clk_out pulse, which the macro would cut
    always @(negedge en) begin
        #0;
        if (clk_out !== 1'b0)
            fail($sformatf("en fell while clk_out is %b", clk_out));
    end

    // Scenario steps
    task automatic expect_running(input int limit, input string what);
        int seen;
        seen = 0;
        while (!(ready === 1'b1 && range === range_req) && seen < limit) begin
            @(posedge osc);
            seen = seen + 1;
        end
        if (ready !== 1'b1 || range !== range_req) begin
            fail($sformatf("%s, clk_out not running in range %b after %0d osc cycles", what, range_req, limit));
            return;
        end

        // Let it run a few pulses
        repeat (6) @(posedge osc);
        if (ready === 1'b1 && range === range_req)
            $display("%s: %s, clk_out runs in range %b, first pulse after %0d clean osc cycles",
                     CORNER, what, range, first_clean);
        else
            fail($sformatf("%s, clk_out stopped again within 6 osc cycles", what));
    endtask

    task automatic pause_after_pulse();
        @(negedge clk_out);
        #(settled(range) / 8.0);
    endtask

    // Wait up to one settled period for en to fall, and report the delay
    task automatic wait_stop(input string what, output bit stopped);
        real asked;
        real limit;
        asked = $realtime;
        limit = settled(range);
        while (en !== 1'b0 && $realtime - asked < limit) #1.0;
        stopped = en === 1'b0;
        if (stopped)
            $display("%s: %s, en fell %0.3f us after the request", CORNER, what, ($realtime - asked) / 1000.0);
    endtask

    // Request a stop and check that it gets through
    task automatic stop(input string what);
        bit stopped;
        en_req = 1'b0;
        wait_stop(what, stopped);
        if (!stopped) fail($sformatf("%s, en still high one period after the request", what));
        else if (clk_out !== 1'b0 || ready !== 1'b0)
            fail($sformatf("%s, clk_out %b and ready %b after en fell", what, clk_out, ready));
    endtask

    // Pulse por_n low and check that the qualifier clears at once, with en following en_req
    task automatic reset_pulse(input string what);
        por_n = 1'b0;
        #1.0;
        if (clk_out !== 1'b0 || ready !== 1'b0 || en !== en_req)
            fail($sformatf("%s, clk_out %b, ready %b, en %b with en_req %b", what, clk_out, ready, en, en_req));
        #20000.0;
        por_n = 1'b1;
    endtask

    // Start again after a stop
    task automatic restart(input string what);
        #(settled(1'b0));
        en_req = 1'b1;
        expect_running(40, what);
    endtask

    task automatic wait_edges(input int count);
        repeat (count) @(posedge osc);
    endtask

    task automatic wait_range(input logic value, input int limit, input string what);
        int seen;
        seen = 0;
        // Look just after each edge, because range moves on the edge itself
        while (range !== value && seen < limit) begin
            @(posedge osc);
            #0.001;
            seen = seen + 1;
        end
        if (range !== value) fail($sformatf("%s, range still %b after %0d osc cycles", what, range, limit));
    endtask

    // Request a range and take it back a fraction of a period later
    task automatic request_and_return(input real periods);
        logic original;
        real length;
        original = range_req;
        length = settled(range);
        @(posedge osc);
        #(length / 4.0);
        range_req = !original;
        #(periods * length);
        range_req = original;
    endtask

    initial begin
        bit stopped;
        done = 0;
        late_held_high = 0;
        holding = 1'b0;
        held_level = 1'b0;
        en_req = 1'b1;
        por_n = 1'b0;
        range_req = 1'b0;
        supply = 0.0;
        temperature = TEMPERATURE;
        $display("%s: settled periods %0.1f ns (high range) and %0.1f ns (low range) at %0.2f V, %0.1f C",
                 CORNER, settled(1'b0), settled(1'b1), VDD, TEMPERATURE);

        // Ramp the supply over 1 ms with en high and por_n low
        for (int step = 1; step < 1000; step++) begin
            #1000.0;
            supply = VDD * step / 1000.0;
        end
        #1000.0;
        supply = VDD;
        #200000.0;
        por_n = 1'b1;
        expect_running(40, "power-up from a 1 ms supply ramp");

        // Start from en with por_n high
        pause_after_pulse();
        en_req = 1'b0;
        #50000.0;
        en_req = 1'b1;
        expect_running(40, "start-up from en_req");

        // Drop en in the middle of the count
        pause_after_pulse();
        en_req = 1'b0;
        #20000.0;
        en_req = 1'b1;
        wait_edges(14);
        #(settled(1'b0) / 3.0);
        en_req = 1'b0;
        #30000.0;
        en_req = 1'b1;
        expect_running(40, "en_req dropped mid-count and raised again");

        // Change to the low range
        pause_after_pulse();
        range_req = 1'b1;
        wait_edges(4);
        expect_running(40, "range change 0 to 1");

        // Take a low-range request back after the gate closed
        request_and_return(2.5);
        wait_edges(4);
        expect_running(40, "low-range request taken back after the gate closed");

        // Change the request again during the count, from the low range
        pause_after_pulse();
        range_req = 1'b0;
        wait_range(1'b0, 6, "change to high range");
        wait_edges(8);
        #(settled(1'b0) / 4.0);
        range_req = 1'b1;
        wait_edges(4);
        expect_running(40, "second change during the count, 1 to 0 to 1");

        // Change back to the high range
        pause_after_pulse();
        range_req = 1'b0;
        wait_edges(4);
        expect_running(40, "range change 1 to 0");

        // Take a request back before an osc edge samples it
        begin : short_request
            bit dropped;
            dropped = 0;
            fork
                request_and_return(0.25);
                begin
                    repeat (8) begin
                        @(posedge osc);
                        if (ready !== 1'b1) dropped = 1;
                    end
                end
            join
            if (dropped) fail("a request shorter than an osc period closed the gate");
            else $display("%s: request shorter than an osc period ignored", CORNER);
        end

        // Take a request back before the range is applied
        request_and_return(1.0);
        wait_edges(4);
        expect_running(40, "request taken back after one osc edge");
        request_and_return(2.0);
        wait_edges(4);
        expect_running(40, "request taken back before the gate closed");
        request_and_return(2.5);
        wait_edges(4);
        expect_running(40, "request taken back after the gate closed");

        // Change the request again during the discard and the count
        pause_after_pulse();
        range_req = 1'b1;
        wait_range(1'b1, 6, "change to low range");
        #(settled(1'b1) / 4.0);
        range_req = 1'b0;
        wait_edges(4);
        expect_running(40, "second change during the discard, 0 to 1 to 0");
        pause_after_pulse();
        range_req = 1'b1;
        wait_range(1'b1, 6, "change to low range");
        wait_edges(8);
        #(settled(1'b1) / 4.0);
        range_req = 1'b0;
        wait_edges(4);
        expect_running(40, "second change during the count, 0 to 1 to 0");

        // Stop while osc is high, just after a rising edge
        @(posedge clk_out);
        #(settled(range) / 20.0);
        stop("stop while osc is high");
        restart("start after a stop while osc was high");

        // Stop while osc is low
        pause_after_pulse();
        stop("stop while osc is low");
        restart("start after a stop while osc was low");

        // Take a stop back before the gate closes
        begin : taken_back
            bit dropped;
            dropped = 0;
            @(posedge clk_out);
            #(settled(range) / 20.0);
            en_req = 1'b0;
            #(settled(range) / 8.0);
            en_req = 1'b1;
            repeat (8) begin
                @(posedge osc);
                if (ready !== 1'b1 || en !== 1'b1) dropped = 1;
            end
            if (dropped) fail("a stop taken back before the gate closed stopped the clock");
            else $display("%s: stop taken back before the gate closed ignored", CORNER);
        end

        // Stop during start-up and during a range change, both with the gate closed
        pause_after_pulse();
        en_req = 1'b0;
        #20000.0;
        en_req = 1'b1;
        wait_edges(5);
        stop("stop during start-up");
        restart("start after a stop during start-up");
        pause_after_pulse();
        range_req = 1'b1;
        wait (ready === 1'b0);
        #(settled(1'b0) / 4.0);
        stop("stop during a range change");
        restart("start with a range change pending after a stop");
        pause_after_pulse();
        range_req = 1'b0;
        wait_edges(4);
        expect_running(40, "range change 1 to 0 after the restart");

        // Stop with osc held low while the gate is open
        pause_after_pulse();
        held_level = 1'b0;
        holding = 1'b1;
        #(settled(range));
        stop("stop with osc held low");
        holding = 1'b0;
        restart("start after a stop with osc held low");

        // Stop with osc held high while the gate is open. Nothing in the qualifier can time a pulse, so en
        // waits for the falling edge, and a late en is counted apart from the failures.
        @(posedge clk_out);
        held_level = 1'b1;
        holding = 1'b1;
        #(settled(range));
        en_req = 1'b0;
        wait_stop("stop with osc held high", stopped);
        if (!stopped) begin
            late_held_high = late_held_high + 1;
            $display("MISS %s at %s: stop with osc held high, en still high one period after the request",
                     CORNER, at_time());
        end
        holding = 1'b0;
        wait_stop("stop with osc released after the hold", stopped);
        if (!stopped)
            fail("stop with osc released after the hold, en still high one period after the release");
        #(2.0 * settled(range));
        restart("start after a stop with osc held high");

        // Drop por_n while running, and while a stop waits for the falling edge
        pause_after_pulse();
        reset_pulse("por_n low while running");
        expect_running(40, "start after por_n low while running");
        @(posedge clk_out);
        #(settled(range) / 20.0);
        en_req = 1'b0;
        #(settled(range) / 20.0);
        reset_pulse("por_n low during a stop");
        restart("start after por_n low during a stop");

        $display("%s: finished with %0d failed checks", CORNER, failures);
        done = 1;
    end

endmodule

module cedwake_qual_tb;

    int failures_tt;
    int failures_ss_cold;
    int failures_ff_hot;
    int late_tt;
    int late_ss_cold;
    int late_ff_hot;
    logic done_tt;
    logic done_ss_cold;
    logic done_ff_hot;

    // tt: model_parameters.txt of the model bench at tt (signoff sim signoff/cedwake.toml model --corner tt,
    // extracted core, 1.8 V, 25 C)
    cedwake_qual_corner #(
        .CORNER("tt"), .VDD(1.8), .TEMPERATURE(25.0),
        .SUPPLY_REF(1.8), .TEMP_REF(25.0),
        .SLOPE_HIGH(0.135469979), .SLOPE_LOW(0.0137785142),
        .DECISION_HIGH(0.477550129), .DECISION_LOW(0.394917719),
        .DELAY_HIGH(13.7480589), .DELAY_LOW(13.7309351),
        .REFERENCE_DELAY(-1.08310212), .REFERENCE_TAU(12.7947416),
        .SLOPE_HIGH_PER_V(0.00474647997), .SLOPE_HIGH_PER_C(-0.00353364926),
        .SLOPE_LOW_PER_V(0.00199132489), .SLOPE_LOW_PER_C(-0.0033179994),
        .DECISION_HIGH_PER_V(0.0202855919), .DECISION_HIGH_PER_C(-0.00292913138),
        .DECISION_LOW_PER_V(0.00999417894), .DECISION_LOW_PER_C(-0.00416198627),
        .DELAY_HIGH_PER_V(-1.3099274), .DELAY_HIGH_PER_C(0.000647342315),
        .DELAY_LOW_PER_V(-1.31149165), .DELAY_LOW_PER_C(0.000493709913)
    ) tt (.failures(failures_tt), .late_held_high(late_tt), .done(done_tt));

    // ss_cold: model_parameters.txt of the model bench at ss_cold (signoff sim signoff/cedwake.toml model --corner ss_cold,
    // extracted core, 1.6 V, 0 C)
    cedwake_qual_corner #(
        .CORNER("ss_cold"), .VDD(1.6), .TEMPERATURE(0.0),
        .SUPPLY_REF(1.6), .TEMP_REF(0.0),
        .SLOPE_HIGH(0.121889432), .SLOPE_LOW(0.0122290788),
        .DECISION_HIGH(0.52018147), .DECISION_LOW(0.443695316),
        .DELAY_HIGH(22.9917913), .DELAY_LOW(23.0546498),
        .REFERENCE_DELAY(5.82675221), .REFERENCE_TAU(0.0),
        .SLOPE_HIGH_PER_V(-0.00492727128), .SLOPE_HIGH_PER_C(-0.00298077077),
        .SLOPE_LOW_PER_V(-0.000535229978), .SLOPE_LOW_PER_C(-0.00301007702),
        .DECISION_HIGH_PER_V(0.00779489389), .DECISION_HIGH_PER_C(-0.00249587227),
        .DECISION_LOW_PER_V(0.0208394858), .DECISION_LOW_PER_C(-0.00365979533),
        .DELAY_HIGH_PER_V(-1.25990644), .DELAY_HIGH_PER_C(-3.09541567e-05),
        .DELAY_LOW_PER_V(-1.25447979), .DELAY_LOW_PER_C(-4.97455437e-05)
    ) ss_cold (.failures(failures_ss_cold), .late_held_high(late_ss_cold), .done(done_ss_cold));

    // ff_hot: model_parameters.txt of the model bench at ff_hot (signoff sim signoff/cedwake.toml model --corner ff_hot,
    // extracted core, 2.0 V, 70 C)
    cedwake_qual_corner #(
        .CORNER("ff_hot"), .VDD(2.0), .TEMPERATURE(70.0),
        .SUPPLY_REF(2.0), .TEMP_REF(70.0),
        .SLOPE_HIGH(0.142889511), .SLOPE_LOW(0.0147649523),
        .DECISION_HIGH(0.41002911), .DECISION_LOW(0.310471518),
        .DELAY_HIGH(9.0365352), .DELAY_LOW(9.01446077),
        .REFERENCE_DELAY(-0.200052255), .REFERENCE_TAU(18.751888),
        .SLOPE_HIGH_PER_V(-0.00386251607), .SLOPE_HIGH_PER_C(-0.00386000291),
        .SLOPE_LOW_PER_V(0.000248215256), .SLOPE_LOW_PER_C(-0.00395979545),
        .DECISION_HIGH_PER_V(0.0148359493), .DECISION_HIGH_PER_C(-0.00300794999),
        .DECISION_LOW_PER_V(0.00966260681), .DECISION_LOW_PER_C(-0.00520215805),
        .DELAY_HIGH_PER_V(-2.01757379), .DELAY_HIGH_PER_C(0.00114300771),
        .DELAY_LOW_PER_V(-2.02764871), .DELAY_LOW_PER_C(0.0011362722)
    ) ff_hot (.failures(failures_ff_hot), .late_held_high(late_ff_hot), .done(done_ff_hot));

    // Report once every corner has finished
    initial begin
        wait (done_tt === 1'b1 && done_ss_cold === 1'b1 && done_ff_hot === 1'b1);
        $display("failures = %0d", failures_tt + failures_ss_cold + failures_ff_hot);
        $display("late_stops_osc_held_high = %0d", late_tt + late_ss_cold + late_ff_hot);
        $finish;
    end

    // Stop a corner that hangs, and count it as a failure
    initial begin
        #30_000_000.0;
        $display("FAIL bench stopped at %0.3f us, finished: tt %b, ss_cold %b, ff_hot %b",
                 $realtime / 1000.0, done_tt, done_ss_cold, done_ff_hot);
        $display("failures = %0d", failures_tt + failures_ss_cold + failures_ff_hot + 1);
        $display("late_stops_osc_held_high = %0d", late_tt + late_ss_cold + late_ff_hot);
        $finish;
    end

endmodule
