// ============================================================================
// boglpf_ctrl_dut.svh  signals and instance shared by both testbenches
// ============================================================================

    localparam time SETTLE = 5ns;

    logic [2:0] code;
    logic       en;
    wire  [7:0] sel;
    wire  [7:0] sel_n;
    wire  [2:0] bank;
    wire  [2:0] bank_n;
    wire        en_buf;

    int checks;
    int failures;

    boglpf_ctrl dut (
        .code   (code),
        .en     (en),
        .sel    (sel),
        .sel_n  (sel_n),
        .bank   (bank),
        .bank_n (bank_n),
        .en_buf (en_buf)
    );
