// ============================================================================
// boglpf_ctrl_dut.svh  signals and instance shared by both testbenches
// ============================================================================

    localparam time SETTLE = 5ns;

    logic [2:0] code;
    logic       en;
    logic [4:0] trim;
    wire  [7:0] sel;
    wire  [7:0] sel_n;
    wire  [2:0] bank;
    wire  [2:0] bank_n;
    wire  [1:0] trim_bank;
    wire  [1:0] trim_bank_n;
    wire  [6:0] trim_seg;
    wire  [6:0] trim_seg_n;
    wire        en_buf;

    int checks;
    int failures;

    boglpf_ctrl dut (
        .code        (code),
        .en          (en),
        .trim        (trim),
        .sel         (sel),
        .sel_n       (sel_n),
        .bank        (bank),
        .bank_n      (bank_n),
        .trim_bank   (trim_bank),
        .trim_bank_n (trim_bank_n),
        .trim_seg    (trim_seg),
        .trim_seg_n  (trim_seg_n),
        .en_buf      (en_buf)
    );
