// LMS logic in ngspice's d_cosim

`timescale 1ps / 1ps

// d_cosim takes one input and one output vector, the first listed node as the top bit
module lms_cosim #(
    parameter int PRE_START = 0,
    parameter int POST_START = 0,
    parameter int LEVEL_START = 0
) (
    input  logic [3:0]  pins_in,     // clk, rst_n, d, e
    output logic [18:0] pins_out     // captured d, dLev code, post code, pre code
);

    logic signed [5:0] code_pre, code_post;
    logic [5:0] code_dlev;

    lms_logic #(
        .PRE_START(PRE_START), .POST_START(POST_START), .LEVEL_START(LEVEL_START)
    ) logic_block (
        .clk(pins_in[3]), .rst_n(pins_in[2]), .d(pins_in[1]), .e(pins_in[0]),
        .code_pre(code_pre), .code_post(code_post), .code_dlev(code_dlev)
    );

    // Bring out the decision as the capture flop took it from the d pin
    assign pins_out = {logic_block.decisions[0], code_dlev, code_post, code_pre};

endmodule
