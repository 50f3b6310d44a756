// -----------------------------------------------------------------------------
// test_access_reset_tb.sv   Reset of the test-access register from power-up
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module test_access_reset_tb;

    localparam real HALF_PERIOD = 10.0;
    localparam int  WATCHDOG_NS = 100_000;

    real temperature = 27.0;
    real vdd         = 1.8;

    // -------------------------------------------------------------------------
    // Copy with the clock running
    // -------------------------------------------------------------------------

    logic       running_clk = 1'b0;
    logic       running_rst_n;
    logic       running_shift;
    logic       running_update;
    logic       running_sdi;
    logic       running_sdo;
    logic [4:0] running_fuse_trim;
    logic [4:0] running_trim;
    logic       running_test_en;
    logic       running_test_sel;
    real        running_vref, running_test;

    test_access running (
        .clk       (running_clk),
        .rst_n     (running_rst_n),
        .shift     (running_shift),
        .update    (running_update),
        .sdi       (running_sdi),
        .sdo       (running_sdo),
        .fuse_trim (running_fuse_trim),
        .trim      (running_trim),
        .test_en   (running_test_en),
        .test_sel  (running_test_sel)
    );

    bandgap_model running_macro (
        .temperature, .vdd,
        .trim     (running_trim),
        .test_en  (running_test_en),
        .test_sel (running_test_sel),
        .vref     (running_vref),
        .test     (running_test)
    );

    always #(HALF_PERIOD) running_clk = ~running_clk;

    // -------------------------------------------------------------------------
    // Copy whose clock is stopped during reset
    // -------------------------------------------------------------------------

    logic       stopped_clk = 1'b0;
    logic       stopped_clock_on = 1'b0;
    logic       stopped_rst_n;
    logic       stopped_shift;
    logic       stopped_update;
    logic       stopped_sdi;
    logic       stopped_sdo;
    logic [4:0] stopped_fuse_trim;
    logic [4:0] stopped_trim;
    logic       stopped_test_en;
    logic       stopped_test_sel;
    real        stopped_vref, stopped_test;

    test_access stopped (
        .clk       (stopped_clk),
        .rst_n     (stopped_rst_n),
        .shift     (stopped_shift),
        .update    (stopped_update),
        .sdi       (stopped_sdi),
        .sdo       (stopped_sdo),
        .fuse_trim (stopped_fuse_trim),
        .trim      (stopped_trim),
        .test_en   (stopped_test_en),
        .test_sel  (stopped_test_sel)
    );

    bandgap_model stopped_macro (
        .temperature, .vdd,
        .trim     (stopped_trim),
        .test_en  (stopped_test_en),
        .test_sel (stopped_test_sel),
        .vref     (stopped_vref),
        .test     (stopped_test)
    );

    always #(HALF_PERIOD) if (stopped_clock_on) stopped_clk = ~stopped_clk;

    initial begin
        #(WATCHDOG_NS);
        $fatal(1, "test_access_reset_tb: no end after %0d ns", WATCHDOG_NS);
    end

    // -------------------------------------------------------------------------
    // Unknown counting
    // -------------------------------------------------------------------------

    integer unknown_outputs = 0;
    integer checked         = 0;
    integer powerup_unknown = 0;

    function automatic bit unknown_bit(input logic value);
        return value !== 1'b0 && value !== 1'b1;
    endfunction

    // a real x is NaN when x != x
    function automatic bit unknown_real(input real value);
        return value != value;
    endfunction

    task automatic count(input string step, input string name, input bit unknown);
        checked = checked + 1;
        if (unknown) begin
            unknown_outputs = unknown_outputs + 1;
            $display("UNKNOWN at %0t ps: %s: %s", $time, step, name);
        end
    endtask

    task automatic check(input string step, input logic [4:0] trim, input logic test_en,
                         input logic test_sel, input logic sdo, input real vref,
                         input real test);
        for (int index = 0; index < 5; index++)
            count(step, $sformatf("trim[%0d]", index), unknown_bit(trim[index]));
        count(step, "test_en", unknown_bit(test_en));
        count(step, "test_sel", unknown_bit(test_sel));
        count(step, "sdo", unknown_bit(sdo));
        count(step, "vref", unknown_real(vref));
        count(step, "test", unknown_real(test));
    endtask

    task automatic check_running(input string step);
        check({"clock running, ", step}, running_trim, running_test_en,
              running_test_sel, running_sdo, running_vref, running_test);
    endtask

    task automatic check_stopped(input string step);
        check({"clock stopped, ", step}, stopped_trim, stopped_test_en,
              stopped_test_sel, stopped_sdo, stopped_vref, stopped_test);
    endtask

    // The power-up state is not counted, but it must look unknown, otherwise
    // the bench could not see an unknown output at all.
    task automatic require_powerup_unknown(input string name, input logic [4:0] trim,
                                           input logic test_en, input real vref);
        powerup_unknown = 0;
        for (int index = 0; index < 5; index++)
            powerup_unknown = powerup_unknown + unknown_bit(trim[index]);
        powerup_unknown = powerup_unknown + unknown_bit(test_en) + unknown_real(vref);
        if (powerup_unknown != 7)
            $fatal(1, "test_access_reset_tb: %s copy is not unknown at power-up", name);
    endtask

    // -------------------------------------------------------------------------
    // Clock running
    // -------------------------------------------------------------------------

    task automatic reset_with_clock_running();
        running_rst_n     = 1'b1;
        running_fuse_trim = 5'b00000;
        #25 require_powerup_unknown("running", running_trim, running_test_en, running_vref);

        // assert with every control unknown
        #8 running_rst_n = 1'b0;
        #1 check_running("asserted");
        #5 check_running("asserted, after 6 ns");

        // controls toggling, sdi unknown on every other cycle
        for (int cycle = 0; cycle < 6; cycle++) begin
            @(negedge running_clk);
            running_shift  = cycle[0];
            running_update = cycle[1];
            running_sdi    = cycle[0] ? 1'bx : cycle[1];
            #1 check_running($sformatf("held, cycle %0d", cycle));
            @(posedge running_clk);
            #1 check_running($sformatf("held, cycle %0d, after the edge", cycle));
        end

        // release with sdi still unknown
        @(negedge running_clk);
        running_shift  = 1'b0;
        running_update = 1'b0;
        running_sdi    = 1'bx;
        #3 running_rst_n = 1'b1;
        #1 check_running("released");
        for (int cycle = 0; cycle < 5; cycle++) begin
            @(posedge running_clk);
            #1 check_running($sformatf("released, edge %0d", cycle + 1));
            @(negedge running_clk);
            #1 check_running($sformatf("released, cycle %0d", cycle + 1));
        end

        // again in the middle of a shift, with update toggling
        for (int cycle = 0; cycle < 4; cycle++) begin
            @(negedge running_clk);
            running_shift = 1'b1;
            running_sdi   = ~cycle[0];
        end
        #4 running_rst_n = 1'b0;
        #1 check_running("asserted mid-shift");
        for (int cycle = 0; cycle < 4; cycle++) begin
            @(negedge running_clk);
            running_update = ~running_update;
            running_sdi    = cycle[0] ? 1'bx : 1'b1;
            #1 check_running($sformatf("held mid-shift, cycle %0d", cycle));
        end
        @(negedge running_clk);
        running_shift  = 1'b0;
        running_update = 1'b0;
        #3 running_rst_n = 1'b1;
        #1 check_running("released after the shift");
        repeat (4) @(negedge running_clk);
        #1 check_running("released after the shift, 4 cycles on");
    endtask

    // -------------------------------------------------------------------------
    // Clock stopped
    // -------------------------------------------------------------------------

    task automatic reset_with_clock_stopped();
        stopped_rst_n     = 1'b1;
        stopped_fuse_trim = 5'b10110;
        #25 require_powerup_unknown("stopped", stopped_trim, stopped_test_en, stopped_vref);

        // assert with the clock low and every control unknown
        #20 stopped_rst_n = 1'b0;
        #1  check_stopped("asserted, clock low");
        #20 check_stopped("asserted, clock low, 21 ns on");
        stopped_shift  = 1'b1;
        stopped_update = 1'b1;
        stopped_sdi    = 1'b1;
        #15 stopped_shift  = 1'b0;
        stopped_sdi    = 1'bx;
        #15 check_stopped("asserted, clock low, controls toggled");
        stopped_shift  = 1'b0;
        stopped_update = 1'b0;

        // release before the clock starts, which leaves the reset held inside
        #10 stopped_rst_n = 1'b1;
        #1  check_stopped("released, clock low");
        #40 check_stopped("released, clock low, 41 ns on");

        stopped_clock_on = 1'b1;
        for (int cycle = 0; cycle < 4; cycle++) begin
            @(posedge stopped_clk);
            #1 check_stopped($sformatf("clock started, edge %0d", cycle + 1));
        end

        // stop the clock high, then assert with the controls unknown
        @(posedge stopped_clk);
        stopped_clock_on = 1'b0;
        #5 stopped_shift  = 1'bx;
        stopped_update = 1'bx;
        stopped_sdi    = 1'bx;
        #5  stopped_rst_n = 1'b0;
        #1  check_stopped("asserted, clock high");
        #30 check_stopped("asserted, clock high, 31 ns on");
        stopped_shift  = 1'b0;
        stopped_update = 1'b0;
        #10 stopped_rst_n = 1'b1;
        #1  check_stopped("released, clock high");
        #30 check_stopped("released, clock high, 31 ns on");

        stopped_clock_on = 1'b1;
        for (int cycle = 0; cycle < 4; cycle++) begin
            @(negedge stopped_clk);
            #1 check_stopped($sformatf("clock restarted, cycle %0d", cycle + 1));
        end
    endtask

    initial begin : stimulus
        fork
            reset_with_clock_running();
            reset_with_clock_stopped();
        join

        $display("%0d outputs checked", checked);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
