// Sign-sign LMS logic of the equalizer

module lms_logic #(
    parameter int BITS = 6,            // signed code of the pre and post tap DACs
    parameter int FRACTION = 3,        // accumulator bits under the tap code
    parameter int DIVIDER_LOG2 = 5,    // update rate is the bit rate over 2^DIVIDER_LOG2
    parameter int LEVEL_BITS = 6,      // unsigned code of the dLev DAC
    parameter int LEVEL_FRACTION = 2,  // accumulator bits under the dLev code
    parameter int LEVEL_START = 0,     // dLev code at reset
    parameter int PRE_START = 0,       // pre tap code at reset
    parameter int POST_START = 0       // post tap code at reset
) (
    input  logic                         clk,
    input  logic                         rst_n,
    input  logic                         d,
    input  logic                         e,
    output logic signed [BITS-1:0]       code_pre,
    output logic signed [BITS-1:0]       code_post,
    output logic        [LEVEL_BITS-1:0] code_dlev
);

    localparam int DIVIDER = 1 << DIVIDER_LOG2;
    localparam int TAP_WIDTH = BITS + FRACTION;
    localparam int LEVEL_WIDTH = LEVEL_BITS + LEVEL_FRACTION;
    localparam int CODE_MAX = (1 << (BITS - 1)) - 1;
    localparam logic signed [TAP_WIDTH:0] TAP_LOW = -(CODE_MAX <<< FRACTION);
    localparam logic signed [TAP_WIDTH:0] TAP_HIGH = ((CODE_MAX + 1) <<< FRACTION) - 1;
    localparam logic [LEVEL_WIDTH-1:0] LEVEL_RESET = LEVEL_START << LEVEL_FRACTION;
    localparam logic signed [TAP_WIDTH-1:0] PRE_RESET = PRE_START <<< FRACTION;
    localparam logic signed [TAP_WIDTH-1:0] POST_RESET = POST_START <<< FRACTION;

    // Release the reset on a rising edge, two flops after rst_n
    logic [1:0] release_sync;
    logic reset_n;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            release_sync <= '0;
        else
            release_sync <= {release_sync[0], 1'b1};
    assign reset_n = release_sync[1];

    // Capture decisions and errors at the bit rate, flop to flop
    logic [2:0] decisions;
    logic [1:0] errors;
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            decisions <= '0;
            errors <= '0;
        end else begin
            decisions <= {decisions[1:0], d};
            errors <= {errors[0], e};
        end

    // Divide the bit clock with a Johnson counter on the falling edge
    // The update clock then rises half a bit after the capture register shifts, so the
    // snapshot below reads a register that is settled in silicon and in simulation alike.
    logic [DIVIDER/2-1:0] johnson;
    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n)
            johnson <= '0;
        else
            johnson <= {johnson[DIVIDER/2-2:0], ~johnson[DIVIDER/2-1]};

    // Hold the update clock low while the logic is in reset
    // The gate also keeps the counter's feedback off the update clock tree, whose root is the gate's output.
    logic update_clock;
    assign update_clock = johnson[DIVIDER/2-1] & reset_n;

    // Take d(n+1), d(n), d(n-1) and e(n) once an update period
    // The newest bit enters the shift registers at index 0, so d(n+1) is decisions[0].
    logic later, current, earlier, error;
    always_ff @(posedge update_clock or negedge reset_n)
        if (!reset_n)
            {later, current, earlier, error} <= '0;
        else
            {later, current, earlier, error} <= {decisions[0], decisions[1], decisions[2], errors[1]};

    // Step the accumulators on bits whose decision is +1, half an update period after the snapshot
    logic signed [TAP_WIDTH-1:0] pre, post;
    logic        [LEVEL_WIDTH-1:0] level;
    function automatic logic signed [TAP_WIDTH-1:0] step_tap(logic signed [TAP_WIDTH-1:0] value, logic down);
        logic signed [TAP_WIDTH:0] next;
        next = down ? value - 1 : value + 1;
        if (next < TAP_LOW) next = TAP_LOW;
        if (next > TAP_HIGH) next = TAP_HIGH;
        return next[TAP_WIDTH-1:0];
    endfunction

    always_ff @(negedge update_clock or negedge reset_n)
        if (!reset_n) begin
            pre <= PRE_RESET;
            post <= POST_RESET;
            level <= LEVEL_RESET;
        end else if (current) begin
            // The taps descend the error, pre -= sign(e) d(n+1), post -= sign(e) d(n-1)
            pre <= step_tap(pre, error == later);
            post <= step_tap(post, error == earlier);

            // dLev follows the main cursor, saturating at both ends
            if (error && level != '1)
                level <= level + 1'b1;
            else if (!error && level != '0)
                level <= level - 1'b1;
        end

    assign code_pre = pre[TAP_WIDTH-1:FRACTION];
    assign code_post = post[TAP_WIDTH-1:FRACTION];
    assign code_dlev = level[LEVEL_WIDTH-1:LEVEL_FRACTION];

endmodule
