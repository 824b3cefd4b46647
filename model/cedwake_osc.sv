// cedwake real-number model

`timescale 1ns / 1ps

module cedwake_osc #(
    // Block-run operating point
    parameter real SUPPLY_REF = 1.8,
    parameter real TEMP_REF = 25.0,

    // Ramp slope I/C on vck (V/us)
    parameter real SLOPE_HIGH = 0.14,
    parameter real SLOPE_LOW = 0.0175,

    // Decision level Vtrig + dV at the slew of each range (V)
    parameter real DECISION_HIGH = 0.5,
    parameter real DECISION_LOW = 0.45,

    // Control delay from firing to the release of the other phase (ns)
    parameter real DELAY_HIGH = 50.0,
    parameter real DELAY_LOW = 50.0,

    // Relative change per volt of supply and per degree C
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

    // Reference start-up: I(t) = I * (1 - exp(-(t - delay) / tau)) after en, a step where tau is 0 (us).
    // A negative delay is a start that has a share of its current at once.
    parameter real REFERENCE_DELAY = 2.0,
    parameter real REFERENCE_TAU = 2.0,

    // The model holds osc low below the operating range (V)
    parameter real SUPPLY_MIN = 1.6,

    // Integration step (ns)
    parameter real STEP = 5.0
) (
    input logic en,
    input logic range,
    input real supply,
    input real temperature,
    output logic osc
);

    real start;
    real level;
    real slope;
    logic ramp_range;

    function automatic real at_point(input real value, input real per_volt, input real per_degree);
        return value * (1.0 + per_volt * (supply - SUPPLY_REF) + per_degree * (temperature - TEMP_REF));
    endfunction

    function automatic real ramp_slope(input logic low);
        return low ? at_point(SLOPE_LOW, SLOPE_LOW_PER_V, SLOPE_LOW_PER_C)
                   : at_point(SLOPE_HIGH, SLOPE_HIGH_PER_V, SLOPE_HIGH_PER_C);
    endfunction

    function automatic real decision(input logic low);
        return low ? at_point(DECISION_LOW, DECISION_LOW_PER_V, DECISION_LOW_PER_C)
                   : at_point(DECISION_HIGH, DECISION_HIGH_PER_V, DECISION_HIGH_PER_C);
    endfunction

    function automatic real control_delay(input logic low);
        return low ? at_point(DELAY_LOW, DELAY_LOW_PER_V, DELAY_LOW_PER_C)
                   : at_point(DELAY_HIGH, DELAY_HIGH_PER_V, DELAY_HIGH_PER_C);
    endfunction

    // Share of the settled reference current at a time after start (ns)
    function automatic real current_share(input real elapsed);
        real late;
        late = elapsed / 1000.0 - REFERENCE_DELAY;
        if (late <= 0.0) return 0.0;
        if (REFERENCE_TAU <= 0.0) return 1.0;
        return 1.0 - $exp(-late / REFERENCE_TAU);
    endfunction

    initial osc = 1'b0;

    always begin
        osc = 1'b0;
        wait (en === 1'b1 && supply >= SUPPLY_MIN);
        start = $realtime;

        // Alternate the phases while enabled, phase 0 first with osc low
        while (en === 1'b1) begin
            level = 0.0;
            ramp_range = range;

            // Integrate the ramp until it reaches the decision level
            while (en === 1'b1 && level < decision(ramp_range)) begin
                slope = ramp_slope(ramp_range) * current_share($realtime - start + STEP / 2.0);
                if (slope > 0.0 && decision(ramp_range) - level <= slope * STEP / 1000.0) begin
                    #((decision(ramp_range) - level) * 1000.0 / slope);
                    level = decision(ramp_range);
                end else begin
                    #(STEP);
                    level = level + slope * STEP / 1000.0;
                end

                // A range change shares the charge with the range capacitor, which is taken as empty
                if (range !== ramp_range) begin
                    if (range === 1'b1) level = level * ramp_slope(1'b1) / ramp_slope(1'b0);
                    ramp_range = range;
                end
            end

            if (en === 1'b1) #(control_delay(ramp_range));
            if (en === 1'b1) osc = ~osc;
        end
    end

endmodule
