// -----------------------------------------------------------------------------
// test_access.sv   Test-access register of the 1.2 V reference
// -----------------------------------------------------------------------------

module test_access (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       shift,
    input  logic       update,
    input  logic       sdi,
    output logic       sdo,
    input  logic [4:0] fuse_trim,
    output logic [4:0] trim,
    output logic       test_en,
    output logic       test_sel
);

    // Mode word fields
    localparam int OVERRIDE = 7;
    localparam int TEST_EN  = 6;
    localparam int TEST_SEL = 5;

    // A blank fuse bank reads 00000 and must select the nominal code 15.
    localparam logic [4:0] FUSE_KEY = 5'b01111;

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [7:0] shift_word;
    logic [7:0] mode_word;

    // ---------------------------------------------------------------------
    // Reset, asserted at once and released through two flip-flops
    // ---------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // ---------------------------------------------------------------------
    // Shift stage and mode word
    // ---------------------------------------------------------------------

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)   shift_word <= '0;
        else if (shift) shift_word <= {shift_word[6:0], sdi};

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)                mode_word <= '0;
        else if (update && !shift)   mode_word <= shift_word;

    assign sdo = shift_word[7];

    // ---------------------------------------------------------------------
    // Outputs to the macro
    // ---------------------------------------------------------------------

    assign trim     = mode_word[OVERRIDE] ? mode_word[4:0] : fuse_trim ^ FUSE_KEY;
    assign test_en  = mode_word[TEST_EN];
    assign test_sel = mode_word[TEST_SEL];

endmodule
