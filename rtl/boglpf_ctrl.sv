// ============================================================================
// boglpf_ctrl.sv  cutoff code, trim decoder and bank select
// ============================================================================

module boglpf_ctrl (
    input  logic [2:0] code,
    input  logic       en,
    input  logic [4:0] trim,
    output logic [7:0] sel,
    output logic [7:0] sel_n,
    output logic [2:0] bank,
    output logic [2:0] bank_n,
    output logic [1:0] trim_bank,
    output logic [1:0] trim_bank_n,
    output logic [6:0] trim_seg,
    output logic [6:0] trim_seg_n,
    output logic       en_buf
);

    // tap select
    always_comb begin
        sel       = '0;
        sel[code] = 1'b1;
    end

    // bank select
    logic [1:0] banks_on;

    assign banks_on = code[2:1];

    always_comb begin
        for (int i = 0; i < 3; i++)
            bank[i] = banks_on > 2'(i);
    end

    // replica trim
    // A higher TRIM takes sub-units out of the replica, which raises the
    // locked g and the cutoff. TRIM[1:0] removes the binary banks of 2 and 4
    // sub-units, and TRIM[4:2] removes that many of the seven segments of 8.
    assign trim_bank = ~trim[1:0];

    always_comb begin
        for (int i = 0; i < 7; i++)
            trim_seg[i] = 3'(6 - i) >= trim[4:2];
    end

    // complements and enable
    assign sel_n       = ~sel;
    assign bank_n      = ~bank;
    assign trim_bank_n = ~trim_bank;
    assign trim_seg_n  = ~trim_seg;
    assign en_buf      = en;

endmodule
