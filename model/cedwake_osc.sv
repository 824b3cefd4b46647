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

    // Ramp slope, decision level and control delay at trim code 0 (MIN) and code 63 (MAX) over their values at
    // code 26, in the high range and, with _LOW, in the low range. The slope's share is the mirror's copy ratio,
    // and the decision level rises with the slew.
    parameter real TRIM_RATIO_MIN = 0.703,
    parameter real TRIM_RATIO_MAX = 1.391,
    parameter real TRIM_RATIO_LOW_MIN = 0.703,
    parameter real TRIM_RATIO_LOW_MAX = 1.391,
    parameter real TRIM_DECISION_MIN = 1.0,
    parameter real TRIM_DECISION_MAX = 1.0,
    parameter real TRIM_DECISION_LOW_MIN = 1.0,
    parameter real TRIM_DECISION_LOW_MAX = 1.0,
    parameter real TRIM_DELAY_MIN = 1.0,
    parameter real TRIM_DELAY_MAX = 1.0,
    parameter real TRIM_DELAY_LOW_MIN = 1.0,
    parameter real TRIM_DELAY_LOW_MAX = 1.0,

    // The model holds osc low below the operating range (V)
    parameter real SUPPLY_MIN = 1.6,

    // Integration step (ns) while the reference starts
    parameter real STEP = 5.0,

    // Share of the settled reference current above which the ramp is taken as a straight line
    parameter real SETTLED_SHARE = 0.999999
) (
    input logic en,
    input logic range,
    input logic [5:0] trim,
    input real supply,
    input real temperature,
    output logic osc
);

    // Unit PMOS of cw_mirror. The base always conducts and group k conducts while trim[k] is high.
    localparam int UNITS_BASE = 45;
    localparam int UNITS_REFERENCE = 64;
    localparam int UNITS_GROUP0 = 1;
    localparam int UNITS_GROUP1 = 2;
    localparam int UNITS_GROUP2 = 3;
    localparam int UNITS_GROUP3 = 6;
    localparam int UNITS_GROUP4 = 11;
    localparam int UNITS_GROUP5 = 21;
    localparam int UNITS_ALL = UNITS_BASE + UNITS_GROUP0 + UNITS_GROUP1 + UNITS_GROUP2 + UNITS_GROUP3 +
                               UNITS_GROUP4 + UNITS_GROUP5;

    real start;
    real began;
    // A wake-up scheduled at the end of a straight ramp; a later one's count differs, so each is an event
    int wake_count = 0;
    int wake = 0;
    real level;
    real slope;
    logic ramp_range;

    function automatic real at_point(input real value, input real per_volt, input real per_degree);
        return value * (1.0 + per_volt * (supply - SUPPLY_REF) + per_degree * (temperature - TEMP_REF));
    endfunction

    function automatic int conducting_units(input logic [5:0] code);
        return UNITS_BASE + UNITS_GROUP0 * code[0] + UNITS_GROUP1 * code[1] + UNITS_GROUP2 * code[2] +
               UNITS_GROUP3 * code[3] + UNITS_GROUP4 * code[4] + UNITS_GROUP5 * code[5];
    endfunction

    // Scale of a quantity at a code, linear in the units from the base (at_base) to the reference (1.0) and
    // from the reference to all units (at_all)
    function automatic real trim_scale(input logic [5:0] code, input real at_base, input real at_all);
        real units;
        units = conducting_units(code);
        if (units <= UNITS_REFERENCE)
            return at_base + (1.0 - at_base) * (units - UNITS_BASE) / (UNITS_REFERENCE - UNITS_BASE);
        return 1.0 + (at_all - 1.0) * (units - UNITS_REFERENCE) / (UNITS_ALL - UNITS_REFERENCE);
    endfunction

    function automatic real ramp_slope(input logic low);
        return low ? trim_scale(trim, TRIM_RATIO_LOW_MIN, TRIM_RATIO_LOW_MAX) *
                     at_point(SLOPE_LOW, SLOPE_LOW_PER_V, SLOPE_LOW_PER_C)
                   : trim_scale(trim, TRIM_RATIO_MIN, TRIM_RATIO_MAX) *
                     at_point(SLOPE_HIGH, SLOPE_HIGH_PER_V, SLOPE_HIGH_PER_C);
    endfunction

    function automatic real decision(input logic low);
        return low ? trim_scale(trim, TRIM_DECISION_LOW_MIN, TRIM_DECISION_LOW_MAX) *
                     at_point(DECISION_LOW, DECISION_LOW_PER_V, DECISION_LOW_PER_C)
                   : trim_scale(trim, TRIM_DECISION_MIN, TRIM_DECISION_MAX) *
                     at_point(DECISION_HIGH, DECISION_HIGH_PER_V, DECISION_HIGH_PER_C);
    endfunction

    function automatic real control_delay(input logic low);
        return low ? trim_scale(trim, TRIM_DELAY_LOW_MIN, TRIM_DELAY_LOW_MAX) *
                     at_point(DELAY_LOW, DELAY_LOW_PER_V, DELAY_LOW_PER_C)
                   : trim_scale(trim, TRIM_DELAY_MIN, TRIM_DELAY_MAX) *
                     at_point(DELAY_HIGH, DELAY_HIGH_PER_V, DELAY_HIGH_PER_C);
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
        // Hold osc low until every trim bit is known, because an unknown bit leaves the unit count undefined
        osc = 1'b0;
        wait (en === 1'b1 && supply >= SUPPLY_MIN && !$isunknown(trim));
        start = $realtime;

        // Alternate the phases while enabled, phase 0 first with osc low
        while (en === 1'b1) begin
            level = 0.0;
            ramp_range = range;

            // Integrate the ramp until it reaches the decision level
            while (en === 1'b1 && level < decision(ramp_range)) begin
                if (current_share($realtime - start) >= SETTLED_SHARE) begin
                    // The reference has settled, so the ramp is a straight line: wait for the decision level,
                    // or for a change of en, range, the code, the supply or the temperature if one comes first
                    slope = ramp_slope(ramp_range);
                    began = $realtime;
                    wake_count = wake_count + 1;
                    wake <= #((decision(ramp_range) - level) * 1000.0 / slope) wake_count;
                    @(wake or en or range or trim or supply or temperature);
                    if (wake == wake_count) level = decision(ramp_range);
                    else level = level + slope * ($realtime - began) / 1000.0;
                end else begin
                    // The reference is still starting: step, with the slope at the middle of the step
                    slope = ramp_slope(ramp_range) * current_share($realtime - start + STEP / 2.0);
                    if (slope > 0.0 && decision(ramp_range) - level <= slope * STEP / 1000.0) begin
                        #((decision(ramp_range) - level) * 1000.0 / slope);
                        level = decision(ramp_range);
                    end else begin
                        #(STEP);
                        level = level + slope * STEP / 1000.0;
                    end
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
