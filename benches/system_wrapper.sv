// cedwake_qual for d_cosim

`timescale 1ns / 1ps

module cedwake_qual_cosim (
    input  logic [3:0] pins_in,
    output logic [3:0] pins_out
);

    // Use one vector each way, so that the deck's node order follows the bit order alone
    cedwake_qual qual (
        .osc(pins_in[0]),
        .en_req(pins_in[1]),
        .por_n(pins_in[2]),
        .range_req(pins_in[3]),
        .en(pins_out[3]),
        .range(pins_out[2]),
        .ready(pins_out[1]),
        .clk_out(pins_out[0])
    );

endmodule
