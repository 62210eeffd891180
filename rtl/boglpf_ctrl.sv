// ============================================================================
// boglpf_ctrl.sv  cutoff code decoder and bank select
// ============================================================================

module boglpf_ctrl (
    input  logic [2:0] code,
    input  logic       en,
    output logic [7:0] sel,
    output logic [7:0] sel_n,
    output logic [2:0] bank,
    output logic [2:0] bank_n,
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

    // complements and enable
    assign sel_n  = ~sel;
    assign bank_n = ~bank;
    assign en_buf = en;

endmodule
