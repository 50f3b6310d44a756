// -----------------------------------------------------------------------------
// test_access_cosim.sv   Test-access register packed for d_cosim
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

// d_cosim maps the first pin of each bracket to the vector's MSB.
module test_access_cosim (
    input  logic [9:0] pins_in,     // clk rst_n shift update sdi fuse_trim[4:0]
    output logic [7:0] pins_out     // sdo trim4 ~trim[3:0] test_en test_sel
);

    logic       clk;
    logic       rst_n;
    logic       shift;
    logic       update;
    logic       sdi;
    logic [4:0] fuse_trim;
    logic       sdo;
    logic [4:0] trim;
    logic       test_en;
    logic       test_sel;

    assign {clk, rst_n, shift, update, sdi, fuse_trim} = pins_in;

    // d_cosim holds every output at 0 through the operating point. Bits 3:0
    // of the code leave inverted and the bench inverts them back, so the
    // operating point sees the reset code 15.
    assign pins_out = {sdo, trim ^ 5'b01111, test_en, test_sel};

    test_access access (.*);

endmodule
