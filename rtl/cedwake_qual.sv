// cedwake clock qualifier

module cedwake_qual #(
    // Twice the largest settle_edges of the startup bench at any corner, and at least 4
    parameter int DISCARD_EDGES = 4,
    parameter int COUNT_CYCLES = 16
) (
    input  logic osc,
    input  logic en_req,
    input  logic por_n,
    input  logic range_req,
    output logic en,
    output logic range,
    output logic clk_out,
    output logic ready
);

    localparam int DISCARD_BITS = $clog2(DISCARD_EDGES + 1);
    localparam int COUNT_BITS = $clog2(COUNT_CYCLES + 1);

    logic clear_n;
    logic [1:0] release_q;
    logic run_n;
    logic [1:0] request_q;
    logic pending;
    logic [DISCARD_BITS-1:0] discard;
    logic [COUNT_BITS-1:0] count;
    logic qualified;
    logic gate;
    logic gate_clear_n;

    // Clear while the oscillator is stopped or the rails are not valid
    assign clear_n = en & por_n;

    // Release the clear through two osc flops
    always_ff @(posedge osc or negedge clear_n)
        if (!clear_n) release_q <= 2'b00;
        else release_q <= {release_q[0], 1'b1};

    assign run_n = release_q[1];

    // Synchronise the range request
    always_ff @(posedge osc or negedge run_n)
        if (!run_n) request_q <= 2'b00;
        else request_q <= {request_q[0], range_req};

    assign pending = request_q[1] != range;

    // Discard, count and apply range changes
    always_ff @(posedge osc or negedge run_n)
        if (!run_n) begin
            range <= 1'b0;
            discard <= DISCARD_BITS'(DISCARD_EDGES);
            count <= '0;
            qualified <= 1'b0;
        end else if (pending) begin
            // The range moves only once the gate has closed on a falling edge
            qualified <= 1'b0;
            count <= '0;
            if (!gate) begin
                range <= request_q[1];
                if (discard == '0) discard <= DISCARD_BITS'(1);
            end
        end else if (discard != '0) begin
            discard <= discard - 1'b1;
        end else if (!qualified) begin
            count <= count + 1'b1;
            if (count == COUNT_BITS'(COUNT_CYCLES - 1)) qualified <= 1'b1;
        end

    // Close the gate at once on a stop request while osc is low. A request while osc is high therefore
    // waits for the falling edge, so the last clk_out pulse is whole, and a request with osc stopped low
    // still gets through. The clear leaves out run_n, which follows en, to keep en out of its own clear.
    assign gate_clear_n = por_n & (en_req | osc);

    // Open and close the gate only while osc is low
    always_ff @(negedge osc or negedge gate_clear_n)
        if (!gate_clear_n) gate <= 1'b0;
        else gate <= qualified & !pending;

    // Hold the macro on until the gate has closed
    assign en = en_req | gate;

    assign clk_out = osc & gate;
    assign ready = gate;

endmodule
