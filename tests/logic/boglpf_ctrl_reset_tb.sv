// ============================================================================
// boglpf_ctrl_reset_tb.sv  unknown-start test of the control logic
// ============================================================================

`timescale 1ns/10ps

module boglpf_ctrl_reset_tb;

    `include "boglpf_ctrl_dut.svh"

    // ========================================================================
    // Unknown outputs
    // ========================================================================

    function automatic int unknown_bits(input logic [40:0] outputs);
        int count;
        count = 0;
        for (int bit_index = 0; bit_index < 41; bit_index++)
            if ($isunknown(outputs[bit_index]))
                count++;
        return count;
    endfunction

    task automatic check_known(input string step);
        int unknown;
        unknown = unknown_bits({sel, sel_n, bank, bank_n, trim_bank, trim_bank_n,
                                trim_seg, trim_seg_n, en_buf});
        checks++;
        if (unknown != 0) begin
            failures += unknown;
            $display("FAIL %s: %0d outputs unknown, sel %b, sel_n %b, bank %b, bank_n %b, trim_bank %b, trim_bank_n %b, trim_seg %b, trim_seg_n %b, en_buf %b",
                     step, unknown, sel, sel_n, bank, bank_n, trim_bank, trim_bank_n,
                     trim_seg, trim_seg_n, en_buf);
        end
    endtask

    // ========================================================================
    // Sequence
    // ========================================================================

    initial begin
        checks   = 0;
        failures = 0;

        // power-up with every input unknown
        code = 'x;
        en   = 1'bx;
        trim = 'x;
        #SETTLE;
        checks++;
        if (!$isunknown(en_buf)) begin
            failures++;
            $display("FAIL start: en_buf is %b with en unknown", en_buf);
        end

        // enable low, code still unknown
        en = 1'b0;
        #SETTLE;
        checks++;
        if (en_buf !== 1'b0) begin
            failures++;
            $display("FAIL enable low: en_buf is %b", en_buf);
        end

        // default trim, code still unknown
        trim = 5'd15;
        #SETTLE;

        // each code with the enable low
        for (int value = 0; value < 8; value++) begin
            code = value[2:0];
            #SETTLE;
            check_known($sformatf("code %0d, enable low", value));
        end

        // enable high
        en = 1'b1;
        #SETTLE;
        check_known("enable high");

        // each trim code with the enable high
        for (int value = 0; value < 32; value++) begin
            trim = value[4:0];
            #SETTLE;
            check_known($sformatf("trim %0d", value));
        end

        $display("RESULT checks %0d failures %0d", checks, failures);
        $finish;
    end

endmodule
