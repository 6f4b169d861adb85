// Sign-sign LMS logic testbench

`timescale 1ps / 1ps

module lms_tb #(
    parameter int BITS = 6,
    parameter int FRACTION = 3,
    parameter int DIVIDER_LOG2 = 5,
    parameter int LEVEL_BITS = 6,
    parameter int LEVEL_FRACTION = 2,
    parameter int LEVEL_START = 0,
    parameter int PRE_START = 0,
    parameter int POST_START = 0
);

    localparam int PERIOD = 800;
    localparam int LEAD = 50;
    localparam int DIVIDER = 1 << DIVIDER_LOG2;
    localparam int CODE_MAX = (1 << (BITS - 1)) - 1;
    localparam int LEVEL_MAX = (1 << LEVEL_BITS) - 1;
    localparam int MAX_FIELDS = 8;
    localparam int MAX_REPORTS = 10;

    logic clk = 1'b0;
    logic rst_n;
    logic d, e;
    logic signed [BITS-1:0] code_pre, code_post;
    logic [LEVEL_BITS-1:0] code_dlev;

    lms_logic #(
        .BITS(BITS), .FRACTION(FRACTION), .DIVIDER_LOG2(DIVIDER_LOG2),
        .LEVEL_BITS(LEVEL_BITS), .LEVEL_FRACTION(LEVEL_FRACTION), .LEVEL_START(LEVEL_START),
        .PRE_START(PRE_START), .POST_START(POST_START)
    ) dut (
        .clk(clk), .rst_n(rst_n), .d(d), .e(e),
        .code_pre(code_pre), .code_post(code_post), .code_dlev(code_dlev)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Vectors
    string path;
    int file;
    int line_number;
    int bit_count, update_count;
    bit decisions[], errors[];
    int expected_pre[], expected_post[], expected_level[];
    int fields[MAX_FIELDS];
    int field_count;

    // Results
    int failures = 0;
    int unknown_outputs = 0;
    int reports = 0;
    bit counting = 1'b0;

    function automatic bit blank(byte character);
        return character == " " || character == "\t" || character == "\n" || character == "\r";
    endfunction

    // Split a line into its keyword and decimal integers; 0 if it holds anything else
    function automatic bit split(string text, string keyword);
        int position, length, digits, sign;
        longint number;
        length = text.len();
        position = 0;
        field_count = 0;
        for (int k = 0; k < keyword.len(); k++) begin
            if (k >= length || text[k] != keyword[k])
                return 1'b0;
        end
        position = keyword.len();
        if (keyword.len() > 0 && position < length && !blank(text[position]))
            return 1'b0;
        while (position < length) begin
            if (blank(text[position])) begin
                position++;
            end else begin
                sign = 1;
                if (text[position] == "-") begin
                    sign = -1;
                    position++;
                end
                digits = 0;
                number = 0;
                while (position < length && text[position] >= "0" && text[position] <= "9") begin
                    number = number * 10 + (text[position] - "0");
                    digits++;
                    position++;
                end
                if (digits == 0 || digits > 9 || field_count == MAX_FIELDS)
                    return 1'b0;
                if (position < length && !blank(text[position]))
                    return 1'b0;
                fields[field_count] = sign * number;
                field_count++;
            end
        end
        return 1'b1;
    endfunction

    // Read one line that holds a keyword and a given count of integers
    task automatic read_fields(string keyword, int count, string what);
        string text;
        if ($fgets(text, file) == 0)
            $fatal(1, "%s: the file ends at line %0d, before %s", path, line_number + 1, what);
        line_number++;
        if (!split(text, keyword) || field_count != count)
            $fatal(1, "%s: line %0d is not %s", path, line_number, what);
    endtask

    // Read the vectors file named by +vectors
    task automatic load_vectors();
        int updates_expected;
        string text;
        if (!$value$plusargs("vectors=%s", path))
            $fatal(1, "no vectors file is given (+vectors=PATH)");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "%s: cannot open the vectors file", path);
        line_number = 0;

        // Format and settings
        read_fields("lms-vectors", 1, "the format line 'lms-vectors 2'");
        if (fields[0] != 2)
            $fatal(1, "%s: the format is 'lms-vectors %0d', not 'lms-vectors 2'", path, fields[0]);
        read_fields("settings", 8, "the settings line");
        if (fields[0] != BITS || fields[1] != FRACTION || fields[2] != DIVIDER_LOG2
                || fields[3] != LEVEL_BITS || fields[4] != LEVEL_FRACTION || fields[5] != LEVEL_START
                || fields[6] != PRE_START || fields[7] != POST_START)
            $fatal(1, "%s: the settings %0d %0d %0d %0d %0d %0d %0d %0d differ from the logic's parameters %0d %0d %0d %0d %0d %0d %0d %0d",
                   path, fields[0], fields[1], fields[2], fields[3], fields[4], fields[5], fields[6], fields[7],
                   BITS, FRACTION, DIVIDER_LOG2, LEVEL_BITS, LEVEL_FRACTION, LEVEL_START, PRE_START, POST_START);

        // Decisions and errors
        read_fields("bits", 1, "the bits line");
        bit_count = fields[0];
        if (bit_count < 0)
            $fatal(1, "%s: a count of %0d bits", path, bit_count);
        decisions = new[bit_count];
        errors = new[bit_count];
        for (int n = 0; n < bit_count; n++) begin
            read_fields("", 2, "a line of a decision and an error");
            if ((fields[0] != 0 && fields[0] != 1) || (fields[1] != 0 && fields[1] != 1))
                $fatal(1, "%s: line %0d holds a decision or an error that is not 0 or 1", path, line_number);
            decisions[n] = fields[0];
            errors[n] = fields[1];
        end

        // Expected codes
        read_fields("updates", 1, "the updates line");
        update_count = fields[0];
        updates_expected = 0;
        while (update_bit(updates_expected) + 1 < bit_count)
            updates_expected++;
        if (update_count != updates_expected)
            $fatal(1, "%s: %0d bits hold %0d updates, not %0d", path, bit_count, updates_expected, update_count);
        if (update_count == 0)
            $fatal(1, "%s: the vectors hold no update to check", path);
        expected_pre = new[update_count];
        expected_post = new[update_count];
        expected_level = new[update_count];
        for (int j = 0; j < update_count; j++) begin
            read_fields("", 3, "a line of pre, post and dLev codes");
            if (fields[0] < -CODE_MAX || fields[0] > CODE_MAX || fields[1] < -CODE_MAX || fields[1] > CODE_MAX
                    || fields[2] < 0 || fields[2] > LEVEL_MAX)
                $fatal(1, "%s: line %0d holds a code outside its range", path, line_number);
            expected_pre[j] = fields[0];
            expected_post[j] = fields[1];
            expected_level[j] = fields[2];
        end

        // End line, and nothing after it
        read_fields("end", 2, "the end line");
        if (fields[0] != bit_count || fields[1] != update_count)
            $fatal(1, "%s: the end line does not close %0d bits and %0d updates", path, bit_count, update_count);
        if ($fgets(text, file) != 0)
            $fatal(1, "%s: line %0d follows the end line", path, line_number + 1);
        $fclose(file);
        $display("lms_tb: %s holds %0d bits and %0d updates", path, bit_count, update_count);
    endtask

    function automatic int update_bit(int update);
        return DIVIDER * update + DIVIDER / 2 - 3;
    endfunction

    // Count output bits that are X or Z at every rising edge after a release
    always @(posedge clk)
        if (counting) begin
            for (int k = 0; k < BITS; k++) begin
                if ($isunknown(code_pre[k])) unknown_outputs++;
                if ($isunknown(code_post[k])) unknown_outputs++;
            end
            for (int k = 0; k < LEVEL_BITS; k++)
                if ($isunknown(code_dlev[k])) unknown_outputs++;
        end

    // Compare the codes after update j with the model's
    task automatic check_update(int pass, int j);
        if ($signed(code_pre) !== expected_pre[j] || $signed(code_post) !== expected_post[j]
                || code_dlev !== expected_level[j]) begin
            failures++;
            if (reports < MAX_REPORTS)
                $display("lms_tb: pass %0d, update %0d (bit %0d): pre %0d post %0d dlev %0d, expected %0d %0d %0d",
                         pass, j, update_bit(j), code_pre, code_post, code_dlev,
                         expected_pre[j], expected_post[j], expected_level[j]);
            reports++;
        end
    endtask

    // Run the vectors from a release of rst_n, up to bit stop_bit or to the last check
    // Bit n is driven a quarter period after rising edge n + 2 of the release and captured at
    // edge n + 3, because the release takes two edges. Update j is checked just before the edge
    // that captures bit n_j + divider + 1.
    task automatic run_vectors(int pass, int stop_bit, output int checked);
        int last_bit, next;
        last_bit = update_bit(update_count - 1) + DIVIDER + 1;
        if (stop_bit >= 0 && stop_bit < last_bit)
            last_bit = stop_bit;
        next = 0;
        repeat (2) @(posedge clk);
        for (int n = 0; n <= last_bit; n++) begin
            #(PERIOD / 4);
            d = n < bit_count ? decisions[n] : 1'b0;
            e = n < bit_count ? errors[n] : 1'b0;
            if (n != stop_bit) begin
                #(PERIOD - PERIOD / 4 - LEAD);
                if (next < update_count && n == update_bit(next) + DIVIDER + 1) begin
                    check_update(pass, next);
                    next++;
                end
                @(posedge clk);
            end
        end
        checked = next;
    endtask

    initial begin
        int checked, stop_bit;

        // Hold reset from time zero
        rst_n = 1'b0;
        d = 1'b0;
        e = 1'b0;
        load_vectors();

        // Release between edges and run the vectors up to the middle of an update period
        #(3 * PERIOD + 170);
        rst_n = 1'b1;
        counting = 1'b1;
        stop_bit = update_bit(update_count / 2) + DIVIDER / 4 + 1;
        run_vectors(1, stop_bit, checked);
        $display("lms_tb: pass 1 checked %0d updates before the reset at bit %0d", checked, stop_bit);

        // Reset again at an odd phase, with the update clock high and an update pending
        #(PERIOD / 7);
        rst_n = 1'b0;
        counting = 1'b0;
        #(3 * PERIOD + 330);
        rst_n = 1'b1;
        counting = 1'b1;

        // Run the whole vectors again from reset
        run_vectors(2, -1, checked);
        if (checked != update_count)
            $fatal(1, "pass 2 checked %0d of %0d updates", checked, update_count);
        $display("lms_tb: pass 2 checked %0d updates", checked);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
