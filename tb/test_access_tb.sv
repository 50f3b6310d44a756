// -----------------------------------------------------------------------------
// test_access_tb.sv   Self-checking bench of the test-access register
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module test_access_tb;

    localparam real        HALF_PERIOD = 10.0;
    localparam logic [4:0] FUSE_KEY    = 5'b01111;
    localparam logic [4:0] NOMINAL     = 5'd15;
    localparam int         WATCHDOG_NS = 1_000_000;

    // Mode word fields
    localparam int OVERRIDE = 7;
    localparam int TEST_EN  = 6;
    localparam int TEST_SEL = 5;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       shift;
    logic       update;
    logic       sdi;
    logic       sdo;
    logic [4:0] fuse_trim;
    logic [4:0] trim;
    logic       test_en;
    logic       test_sel;

    real temperature = 27.0;
    real vdd         = 1.8;
    real vref, test;
    real reference_vref, reference_test;
    real probe_vref, vbe;

    // -------------------------------------------------------------------------
    // Register, its model and the references
    // -------------------------------------------------------------------------

    test_access access (.*);

    bandgap_model macro (
        .temperature, .vdd, .trim, .test_en, .test_sel, .vref, .test
    );

    // Scoreboard state, which drives the reference model directly
    logic [7:0] expected_shift;
    logic [7:0] expected_mode;
    logic [4:0] expected_trim;

    assign expected_trim = expected_mode[OVERRIDE] ? expected_mode[4:0]
                                                   : fuse_trim ^ FUSE_KEY;

    bandgap_model reference (
        .temperature, .vdd,
        .trim     (expected_trim),
        .test_en  (expected_mode[TEST_EN]),
        .test_sel (expected_mode[TEST_SEL]),
        .vref     (reference_vref),
        .test     (reference_test)
    );

    // VBE does not depend on the code, so this copy holds the value the test
    // pin must show whenever VBE is selected.
    bandgap_model vbe_probe (
        .temperature, .vdd,
        .trim     (NOMINAL),
        .test_en  (1'b1),
        .test_sel (1'b1),
        .vref     (probe_vref),
        .test     (vbe)
    );

    always #(HALF_PERIOD) clk = ~clk;

    initial begin
        #(WATCHDOG_NS);
        $fatal(1, "test_access_tb: no end after %0d ns", WATCHDOG_NS);
    end

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    integer failures = 0;
    integer checks   = 0;

    task automatic fail(input string message);
        failures = failures + 1;
        $display("FAIL at %0t ps: %s", $time, message);
    endtask

    task automatic check(input logic pass, input string message);
        checks = checks + 1;
        if (pass !== 1'b1)
            fail(message);
    endtask

    task automatic check_outputs(input string step);
        check(trim === expected_trim,
              $sformatf("%s: trim %b, expected %b", step, trim, expected_trim));
        check(test_en === expected_mode[TEST_EN],
              $sformatf("%s: test_en %b, expected %b", step, test_en,
                        expected_mode[TEST_EN]));
        check(test_sel === expected_mode[TEST_SEL],
              $sformatf("%s: test_sel %b, expected %b", step, test_sel,
                        expected_mode[TEST_SEL]));
        check(sdo === expected_shift[7],
              $sformatf("%s: sdo %b, expected %b", step, sdo, expected_shift[7]));

        // a NaN compares unequal to everything, itself included
        check(vref == reference_vref,
              $sformatf("%s: vref %.9f V, reference %.9f V at code %0d", step,
                        vref, reference_vref, expected_trim));
        check(test == reference_test,
              $sformatf("%s: test %.9f V, reference %.9f V", step, test,
                        reference_test));
        if (!expected_mode[TEST_EN])
            check(test == 0.0,
                  $sformatf("%s: test %.9f V while disabled, expected 0", step, test));
        else if (expected_mode[TEST_SEL])
            check(test == vbe,
                  $sformatf("%s: test %.9f V, expected VBE %.9f V", step, test, vbe));
        else
            check(test == vref,
                  $sformatf("%s: test %.9f V, expected VREF %.9f V", step, test, vref));
    endtask

    // -------------------------------------------------------------------------
    // Stimulus, every input changed on the falling edge
    // -------------------------------------------------------------------------

    task automatic idle(input int cycles, input string step);
        repeat (cycles) begin
            sdi = ~sdi;
            @(posedge clk);
            @(negedge clk);
            check_outputs(step);
        end
    endtask

    // With hold_update set, update stays high through the shift and must
    // be ignored, because update only acts with shift low.
    task automatic shift_word(input logic [7:0] word, input bit hold_update,
                              input string step);
        for (int index = 7; index >= 0; index--) begin
            check_outputs($sformatf("%s, bit %0d", step, index));
            shift  = 1'b1;
            update = hold_update;
            sdi    = word[index];
            @(posedge clk);
            expected_shift = {expected_shift[6:0], word[index]};
            @(negedge clk);
        end
        shift  = 1'b0;
        update = 1'b0;
        check_outputs($sformatf("%s, shifted", step));
    endtask

    task automatic pulse_update(input string step);
        update = 1'b1;
        @(posedge clk);
        expected_mode = expected_shift;
        @(negedge clk);
        update = 1'b0;
        check_outputs($sformatf("%s, updated", step));
    endtask

    task automatic load_word(input logic [7:0] word, input string step);
        shift_word(word, 1'b0, step);
        pulse_update(step);
        idle(2, $sformatf("%s, idle", step));
    endtask

    function automatic logic [7:0] mode(input logic override, input logic enable,
                                        input logic select, input logic [4:0] code);
        return {override, enable, select, code};
    endfunction

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    int codes [8];
    int fuse_words [6];

    initial begin : stimulus
        string step;

        codes      = '{0, 1, 7, 14, 15, 16, 30, 31};
        fuse_words = '{5'b00000, 5'b01111, 5'b11111, 5'b10000, 5'b10010, 5'b00101};

        rst_n          = 1'b0;
        shift          = 1'b0;
        update         = 1'b0;
        sdi            = 1'b0;
        fuse_trim      = 5'b00000;
        expected_shift = '0;
        expected_mode  = '0;

        // Power-up reset
        repeat (3) @(negedge clk);
        #3 rst_n = 1'b1;
        repeat (3) @(negedge clk);
        check_outputs("after power-up reset");

        // Blank fuse bank
        check(trim === NOMINAL,
              $sformatf("blank fuse bank: trim %b, expected code 15", trim));
        idle(2, "blank fuse bank");

        // Mission mode over every fuse word
        for (int word = 0; word < 32; word++) begin
            fuse_trim = word[4:0];
            @(posedge clk);
            @(negedge clk);
            check_outputs($sformatf("mission mode, fuse %b", fuse_trim));
        end
        fuse_trim = 5'b00000;

        // Override on, every code against all four mux states
        foreach (codes[index])
            for (int state = 0; state < 4; state++) begin
                step = $sformatf("override, code %0d, test_en %0d, test_sel %0d",
                                 codes[index], state[1], state[0]);
                load_word(mode(1'b1, state[1], state[0], codes[index][4:0]), step);
            end

        // The fuses must not move an overriding code
        load_word(mode(1'b1, 1'b1, 1'b0, 5'd22), "override, code 22");
        foreach (fuse_words[index]) begin
            fuse_trim = fuse_words[index][4:0];
            idle(1, $sformatf("override, code 22, fuse %b", fuse_trim));
        end

        // Override off, the code field ignored
        foreach (fuse_words[index]) begin
            fuse_trim = fuse_words[index][4:0];
            for (int state = 0; state < 4; state++) begin
                step = $sformatf("fuse %b, test_en %0d, test_sel %0d",
                                 fuse_trim, state[1], state[0]);
                load_word(mode(1'b0, state[1], state[0], 5'b10101), step);
            end
        end

        // Blank bank again after mode words
        fuse_trim = 5'b00000;
        load_word(mode(1'b0, 1'b0, 1'b0, 5'b00000), "mission word, blank fuse bank");
        check(trim === NOMINAL,
              $sformatf("blank fuse bank after a mission word: trim %b, expected code 15",
                        trim));

        // Shift without update, then update without shift
        load_word(mode(1'b1, 1'b1, 1'b1, 5'd3), "word before a held shift");
        shift_word(mode(1'b1, 1'b0, 1'b1, 5'd28), 1'b0, "shift without update");
        idle(4, "shift without update, idle");
        pulse_update("update without shift");
        pulse_update("second update without shift");
        idle(2, "after update without shift");

        // Update held through a shift
        shift_word(mode(1'b1, 1'b1, 1'b0, 5'd9), 1'b1, "update held through shift");
        idle(2, "update held through shift, idle");
        pulse_update("update after held shift");

        // A shift cut short and left without update
        for (int index = 7; index >= 4; index--) begin
            check_outputs($sformatf("partial shift, bit %0d", index));
            shift = 1'b1;
            sdi   = index[0];
            @(posedge clk);
            expected_shift = {expected_shift[6:0], index[0]};
            @(negedge clk);
        end
        shift = 1'b0;
        idle(3, "partial shift, idle");

        // Reset in the middle of a shift, with test mode and override set
        load_word(mode(1'b1, 1'b1, 1'b1, 5'd31), "word before reset");
        for (int index = 7; index >= 3; index--) begin
            check_outputs($sformatf("shift before reset, bit %0d", index));
            shift = 1'b1;
            sdi   = ~index[0];
            @(posedge clk);
            expected_shift = {expected_shift[6:0], ~index[0]};
            @(negedge clk);
        end
        fuse_trim = 5'b00101;
        #3 rst_n  = 1'b0;
        expected_shift = '0;
        expected_mode  = '0;
        #1 check_outputs("reset asserted mid-shift");

        // shift and update keep toggling while reset is held
        for (int cycle = 0; cycle < 4; cycle++) begin
            @(negedge clk);
            shift  = ~cycle[0];
            update = cycle[0];
            sdi    = 1'b1;
            check_outputs($sformatf("reset held, cycle %0d", cycle));
        end
        @(negedge clk);
        shift  = 1'b0;
        update = 1'b0;
        #3 rst_n = 1'b1;
        #1 check_outputs("reset released");
        @(negedge clk);
        idle(3, "after release");

        // The partly shifted word must be gone
        pulse_update("update after release");
        load_word(mode(1'b1, 1'b0, 1'b1, 5'd0), "full word after release");
        load_word(mode(1'b1, 1'b1, 1'b0, 5'd31), "second word after release");

        // Release through two flip-flops, so shift acts from the third edge
        #3 rst_n = 1'b0;
        expected_shift = '0;
        expected_mode  = '0;
        #1 check_outputs("second reset asserted");
        @(negedge clk);
        shift = 1'b1;
        sdi   = 1'b1;
        #3 rst_n = 1'b1;
        for (int count = 1; count <= 3; count++) begin
            @(posedge clk);
            if (count == 3)
                expected_shift = {expected_shift[6:0], 1'b1};
            @(negedge clk);
            check_outputs($sformatf("shift held through release, edge %0d", count));
        end
        shift = 1'b0;
        load_word(mode(1'b1, 1'b0, 1'b0, 5'd5), "word after the second release");

        // Back to mission mode by a word
        fuse_trim = 5'b00000;
        load_word(mode(1'b0, 1'b0, 1'b0, 5'd0), "mission word at the end");

        $display("%0d checks made", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
