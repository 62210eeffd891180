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

    // ========================================================================
    // Checks
    // ========================================================================

    task automatic compare(input string name, input logic [7:0] value, input logic [7:0] expected);
        checks++;
        if (value !== expected) begin
            failures++;
            $display("FAIL code %0d, en %b: %s is %b, expected %b", code, en, name, value, expected);
        end
    endtask

    task automatic apply_and_check(input logic [2:0] next_code, input logic next_en);
        code = next_code;
        en   = next_en;
        #SETTLE;
        compare("sel",    {sel},           sel_reference(next_code));
        compare("sel_n",  {sel_n},         ~sel_reference(next_code));
        compare("bank",   {5'b0, bank},    {5'b0, bank_reference(next_code)});
        compare("bank_n", {5'b0, bank_n},  {5'b0, ~bank_reference(next_code)});
        compare("en_buf", {7'b0, en_buf},  {7'b0, next_en});
    endtask

    // ========================================================================
    // Stimulus
    // ========================================================================

    // Every input vector is entered from every other one, so that the gate
    // netlist sees each transition as well as each static value.
    initial begin
        checks   = 0;
        failures = 0;

        for (int from = 0; from < 16; from++)
            for (int to = 0; to < 16; to++) begin
                apply_and_check(from[2:0], from[3]);
                apply_and_check(to[2:0], to[3]);
            end

        $display("RESULT checks %0d failures %0d", checks, failures);
        $finish;
    end

endmodule
