// ----------------------------------------------------------------------------
// cal_search_reset_tb.sv : unknown outputs of cal_search around reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module cal_search_reset_tb;

    // cal_fired settled 1.18 ns after the sampling edge in the margin bench at
    // ss, so the stand-in answers 1.2 ns after it, still ahead of the next edge
    // at 525 MHz.
    localparam realtime SETTLE_NS = 1.2;
    localparam int      DONE_EDGE = 16;

    logic       clk;
    logic       rst_n;
    logic       cal_fired;
    logic       cal_go;
    logic [2:0] code;
    logic       cal_done;

    cal_search dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .cal_fired (cal_fired),
        .cal_go    (cal_go),
        .code      (code),
        .cal_done  (cal_done)
    );

    // ------------------------------------------------------------------------
    // Clock
    // ------------------------------------------------------------------------

    realtime half_period = 1.0;
    bit      clock_running;

    initial begin
        clk = 1'bx;
        forever begin
            wait (clock_running);
            clk = 1'b0;
            #(half_period);
            clk = 1'b1;
            #(half_period);
        end
    end

    // ------------------------------------------------------------------------
    // Window stand-in
    // ------------------------------------------------------------------------

    // Launch and copy flip-flops of cal_window, unreset as in the kit netlist,
    // so cal_fired stays unknown until the first trial is sampled.
    int   threshold;
    logic launch_q;
    logic copy_q;

    always @(posedge clk) begin
        launch_q <= cal_go;
        copy_q   <= launch_q;
    end

    always @(posedge copy_q) cal_fired <= #(SETTLE_NS) (int'(code) >= threshold);

    // ------------------------------------------------------------------------
    // Output checks
    // ------------------------------------------------------------------------

    int unknown_outputs;
    int checks;
    int sequence_errors;
    bit checking;

    task automatic check_outputs();
        checks += 1;
        if ($isunknown(cal_go)) begin
            unknown_outputs += 1;
            $display("%0.3f ns: cal_go is %b", $realtime, cal_go);
        end
        if ($isunknown(code)) begin
            unknown_outputs += 1;
            $display("%0.3f ns: code is %b", $realtime, code);
        end
        if ($isunknown(cal_done)) begin
            unknown_outputs += 1;
            $display("%0.3f ns: cal_done is %b", $realtime, cal_done);
        end
    endtask

    // Outputs are read a quarter period after each edge, once the flip-flops
    // have taken their new values, and every nanosecond while the clock is
    // unknown or stopped.
    always @(clk) if (checking && clock_running) begin
        #(half_period / 2);
        check_outputs();
    end

    initial begin
        #0.5;
        forever begin
            if (checking && !clock_running) check_outputs();
            #1.0;
        end
    end

    // ------------------------------------------------------------------------
    // Calibration runs
    // ------------------------------------------------------------------------

    int edges_since_release;

    always @(posedge clk) edges_since_release += 1;

    function automatic logic [2:0] expected_code(int first_fired);
        if (first_fired >= 7) return 3'd7;
        return 3'(first_fired + 1);
    endfunction

    task automatic release_reset();
        @(posedge clk);
        #(half_period * 0.6);
        rst_n = 1'b1;
        edges_since_release = 0;
    endtask

    task automatic run_to_done(int fired_from);
        logic [2:0] final_code;
        threshold = fired_from;
        release_reset();
        wait (edges_since_release == DONE_EDGE - 1);
        #(half_period);
        final_code = code;
        wait (cal_done === 1'b1 || edges_since_release > DONE_EDGE + 4);
        if (edges_since_release != DONE_EDGE || cal_done !== 1'b1) begin
            sequence_errors += 1;
            $display("%0.3f ns: cal_done after %0d edges, expected %0d",
                     $realtime, edges_since_release, DONE_EDGE);
        end
        if (final_code !== expected_code(fired_from) || code !== final_code) begin
            sequence_errors += 1;
            $display("%0.3f ns: fired from code %0d gave code %0d, expected %0d",
                     $realtime, fired_from, code, expected_code(fired_from));
        end
    endtask

    // reset asserted lead edges after the last calibration, released, and
    // asserted again after edges clock edges, in the middle of a calibration,
    // then a whole calibration
    task automatic interrupt_after(int lead, int edges, int fired_from, int next_fired_from);
        repeat (lead) @(posedge clk);
        assert_reset(2.0);
        threshold = fired_from;
        release_reset();
        wait (edges_since_release == edges);
        assert_reset(2.0);
        run_to_done(next_fired_from);
    endtask

    task automatic assert_reset(realtime hold_ns);
        #(half_period * 0.3);
        rst_n = 1'b0;
        #(hold_ns);
    endtask

    initial begin
        rst_n     = 1'bx;
        cal_fired = 1'bx;
        threshold = 8;

        // power-up, clock and inputs unknown
        #1.0;
        rst_n    = 1'b0;
        checking = 1'b1;
        #20.0;
        clock_running = 1'b1;
        #45.0;
        run_to_done(3);

        // reset after cal_done, with the clock gate closed
        repeat (6) @(posedge clk);
        assert_reset(2.0);
        run_to_done(1);

        // reset during the trials and during the synchroniser
        interrupt_after(4, 8, 5, 5);
        interrupt_after(3, 1, 2, 8);

        // clock stopped during a long reset
        repeat (3) @(posedge clk);
        assert_reset(2.0);
        clock_running = 1'b0;
        #30.0;
        clock_running = 1'b1;
        #40.0;
        run_to_done(7);

        // upper clock limit, 525 MHz
        half_period = 0.952;
        for (int fired_from = 2; fired_from <= 8; fired_from += 2) begin
            repeat (5) @(posedge clk);
            assert_reset(2.0);
            run_to_done(fired_from);
        end

        repeat (8) @(posedge clk);
        #(half_period);
        checking = 1'b0;

        $display("reset test: %0d checks, %0d sequence errors", checks, sequence_errors);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (sequence_errors != 0) $fatal(1, "calibration sequence failed");
        $finish;
    end

    initial begin
        #5000;
        $fatal(1, "reset test timed out");
    end

endmodule
