// ============================================================================
// boglpf_ctrl_tb.sv  self-checking testbench of the control logic
// ============================================================================

`timescale 1ns/10ps

module boglpf_ctrl_tb;

    `include "boglpf_ctrl_dut.svh"

    // ========================================================================
    // Reference
    // ========================================================================

    // Banks switched on for each pair of codes: none, one, two, all three.
    function automatic logic [2:0] bank_reference(input logic [2:0] value);
        case (value)
            3'd0, 3'd1: return 3'b000;
            3'd2, 3'd3: return 3'b001;
            3'd4, 3'd5: return 3'b011;
            default:    return 3'b111;
        endcase
    endfunction

    function automatic logic [7:0] sel_reference(input logic [2:0] value);
        logic [7:0] onehot;
        onehot = '0;
        for (int tap = 0; tap < 8; tap++)
            if (tap == value)
                onehot[tap] = 1'b1;
        return onehot;
    endfunction

    // The bank of 2 is in the replica while TRIM[0] is low, the bank of 4
    // while TRIM[1] is low.
    function automatic logic [1:0] trim_bank_reference(input logic [4:0] value);
        return {value[1] == 1'b0, value[0] == 1'b0};
    endfunction

    // TRIM[4:2] counts the segments taken out, from segment 6 downwards.
    function automatic logic [6:0] trim_seg_reference(input logic [4:0] value);
        int segments_in;
        logic [6:0] thermometer;
        segments_in = 7 - value[4:2];
        thermometer = '0;
        for (int segment = 0; segment < segments_in; segment++)
            thermometer[segment] = 1'b1;
        return thermometer;
    endfunction

    // Replica sub-units that the trim lines leave switched in, which must be
    // 158 - 2 x TRIM.
    function automatic int replica_count(input logic [1:0] banks, input logic [6:0] segments);
        int count;
        count = 96 + 2 * banks[0] + 4 * banks[1];
        for (int segment = 0; segment < 7; segment++)
            count += 8 * segments[segment];
        return count;
    endfunction

    // ========================================================================
    // Checks
    // ========================================================================

    task automatic compare(input string name, input logic [7:0] value, input logic [7:0] expected);
        checks++;
        if (value !== expected) begin
            failures++;
            $display("FAIL code %0d, en %b, trim %0d: %s is %b, expected %b",
                     code, en, trim, name, value, expected);
        end
    endtask

    task automatic check_count(input logic [4:0] value);
        int count;
        int expected;
        checks++;
        count    = replica_count(trim_bank, trim_seg);
        expected = 158 - 2 * int'(value);

        // Icarus takes $isunknown of a concatenation of nets as unknown even
        // when every bit is known, so the reduction XOR is used instead.
        if ((^{trim_bank, trim_seg}) === 1'bx || count != expected) begin
            failures++;
            $display("FAIL code %0d, en %b, trim %0d: replica count is %0d, expected %0d",
                     code, en, trim, count, expected);
        end
    endtask

    task automatic apply_and_check(input logic [2:0] next_code, input logic next_en,
                                   input logic [4:0] next_trim);
        code = next_code;
        en   = next_en;
        trim = next_trim;
        #SETTLE;
        compare("sel",         {sel},               sel_reference(next_code));
        compare("sel_n",       {sel_n},             ~sel_reference(next_code));
        compare("bank",        {5'b0, bank},        {5'b0, bank_reference(next_code)});
        compare("bank_n",      {5'b0, bank_n},      {5'b0, ~bank_reference(next_code)});
        compare("en_buf",      {7'b0, en_buf},      {7'b0, next_en});
        compare("trim_bank",   {6'b0, trim_bank},   {6'b0, trim_bank_reference(next_trim)});
        compare("trim_bank_n", {6'b0, trim_bank_n}, {6'b0, ~trim_bank_reference(next_trim)});
        compare("trim_seg",    {1'b0, trim_seg},    {1'b0, trim_seg_reference(next_trim)});
        compare("trim_seg_n",  {1'b0, trim_seg_n},  {1'b0, ~trim_seg_reference(next_trim)});
        check_count(next_trim);
    endtask

    // ========================================================================
    // Stimulus
    // ========================================================================

    // At every TRIM code, every CODE and EN vector is entered from every
    // other one, so that the gate netlist sees each transition as well as
    // each static value. Then every TRIM code is entered from every other
    // one with CODE and EN held.
    initial begin
        checks   = 0;
        failures = 0;

        for (int trim_value = 0; trim_value < 32; trim_value++)
            for (int from = 0; from < 16; from++)
                for (int to = 0; to < 16; to++) begin
                    apply_and_check(from[2:0], from[3], trim_value[4:0]);
                    apply_and_check(to[2:0], to[3], trim_value[4:0]);
                end

        for (int from = 0; from < 32; from++)
            for (int to = 0; to < 32; to++) begin
                apply_and_check(3'((from + to) % 8), 1'((from + to) / 8 % 2), from[4:0]);
                apply_and_check(3'((from + to) % 8), 1'((from + to) / 8 % 2), to[4:0]);
            end

        $display("RESULT checks %0d failures %0d", checks, failures);
        $finish;
    end

endmodule
