// ----------------------------------------------------------------------------
// canmatch_logic_tb.sv : self-checking calibration and search bench
// ----------------------------------------------------------------------------

`timescale 1ns / 1fs

module canmatch_logic_tb;

    localparam int  SEED            = 16180;
    localparam int  WORDS           = 16;
    localparam int  RESETS          = 40;
    localparam int  SEARCHES        = 256;
    localparam int  DONE_EDGE       = 16;
    localparam real PERIOD_NS       = 2.0;
    localparam real NS              = 1.0e-9;

    // edge after release on which cal_se of the last trial falls
    localparam int  LAST_TRIAL_EDGE = 14;

    // outputs may settle up to 1 ps after the model's own search delay
    localparam real SLACK_NS        = 0.001;

    // se high and low times of the pattern bench
    localparam real SE_HIGH_NS      = 2.5;
    localparam real SE_LOW_NS       = 2.5;

    logic [15:0] key;
    logic [3:0]  wa;
    logic [15:0] wd;
    logic        we;
    logic        se;
    logic        clk;
    logic        rst_n;
    logic [15:0] match;
    logic        hit;
    logic [3:0]  addr;
    logic [2:0]  code;
    logic        cal_done;

    canmatch_model dut (
        .key      (key),
        .wa       (wa),
        .wd       (wd),
        .we       (we),
        .se       (se),
        .clk      (clk),
        .rst_n    (rst_n),
        .match    (match),
        .hit      (hit),
        .addr     (addr),
        .code     (code),
        .cal_done (cal_done)
    );

    // ------------------------------------------------------------------------
    // Clock
    // ------------------------------------------------------------------------

    initial begin
        clk = 1'b0;
        #1.0;
        forever #(PERIOD_NS / 2) clk = !clk;
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    int failures;
    int checks;

    task automatic check(bit passed, string what);
        checks += 1;
        if (!passed) begin
            failures += 1;
            $display("FAIL %0.3f ns: %s", $realtime, what);
        end
    endtask

    // ------------------------------------------------------------------------
    // Reference
    // ------------------------------------------------------------------------

    logic [15:0] words [WORDS];

    function automatic logic [15:0] reference_match(logic [15:0] probe);
        logic [15:0] bits;
        for (int word = 0; word < WORDS; word++) bits[word] = words[word] == probe;
        return bits;
    endfunction

    function automatic logic [3:0] reference_address(logic [15:0] bits);
        for (int word = 0; word < WORDS; word++) if (bits[word]) return 4'(word);
        return 4'd0;
    endfunction

    // A key that no stored word holds, so its search hits nothing.
    function automatic logic [15:0] missing_key(logic [15:0] start);
        logic [15:0] probe;
        probe = start;
        while (reference_match(probe) != '0) probe += 16'd1;
        return probe;
    endfunction

    // The rule itself, not the successive approximation: the smallest code
    // whose trial fires within the window, plus one, and 7 when none fires.
    // Fire times are the model's own.
    function automatic int rule_code(real window_ns);
        for (int k = 1; k <= 7; k++)
            if (dut.trial_fire_ns[k] <= window_ns) return k == 7 ? 7 : k + 1;
        return 7;
    endfunction

    function automatic string result_text(logic [15:0] bits, logic found, logic [3:0] address);
        return $sformatf("match %h hit %b addr %0d", bits, found, address);
    endfunction

    // ------------------------------------------------------------------------
    // Output monitors
    // ------------------------------------------------------------------------

    int      edges;
    int      done_edge;
    realtime done_time;
    realtime match_edge;
    realtime hit_edge;
    realtime addr_edge;
    bit      watching;
    int      unknown_reads;

    always @(posedge clk) edges += 1;

    always @(posedge cal_done) begin
        done_edge = edges;
        done_time = $realtime;
    end

    // Edge times are kept by waiting processes, because Verilator takes an
    // always block that reads nothing but its trigger as combinational and
    // never runs it.
    initial forever begin @(match); match_edge = $realtime; end
    initial forever begin @(hit);   hit_edge   = $realtime; end
    initial forever begin @(addr);  addr_edge  = $realtime; end

    // Unknowns are seen only by a four-state simulator, because Verilator
    // runs in two states, so code 0 is counted as well. The reduction is
    // used because Icarus 13 misreads $isunknown of a concatenation in a
    // condition.
    always @(negedge clk) if (watching) begin
        if ((^{match, hit, addr, code, cal_done}) === 1'bx) unknown_reads += 1;
        if (code == 3'd0)                                   unknown_reads += 1;
    end

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    function automatic real random_phase();
        return ($urandom_range(999) + 0.5) / 1000.0;
    endfunction

    task automatic write_word(int address, logic [15:0] data);
        wa = 4'(address);
        wd = data;
        #0.35;
        we = 1'b1;
        #0.6;
        we = 1'b0;
        words[address] = data;
        #0.45;
    endtask

    task automatic release_reset(real phase);
        @(posedge clk);
        #(phase * PERIOD_NS);
        rst_n = 1'b1;
        edges = 0;
    endtask

    task automatic assert_reset(real phase);
        @(posedge clk);
        #(phase * PERIOD_NS);
        rst_n = 1'b0;
    endtask

    // se driven high from one edge after release to another, to try it
    // against the calibration
    task automatic drive_se(int rise_edge, int fall_edge);
        wait (edges == rise_edge);
        #0.3;
        se = 1'b1;
        wait (edges == fall_edge);
        #0.3;
        se = 1'b0;
    endtask

    // se raised with a new key once the last trial has compared its own,
    // so a search that se started before cal_done would show on the pins
    task automatic se_after_last_trial(logic [15:0] probe, int fall_edge);
        wait (edges == LAST_TRIAL_EDGE);
        #0.1;
        key = probe;
        #0.2;
        se = 1'b1;
        wait (edges == fall_edge);
        #0.3;
        se = 1'b0;
    endtask

    // Reset at a random phase and calibrate with the window set to
    // window_ns. interrupt_edge > 0 asserts reset again that many edges
    // after a first release. writes > 0 writes that many random words right
    // after the last release, ahead of the last trial.
    task automatic calibrate(string label, real window_ns, int interrupt_edge, int writes);
        int      expected;
        int      unknowns;
        realtime released;

        dut.set_window_offset((window_ns - PERIOD_NS) * NS);
        expected = rule_code(window_ns);

        assert_reset(random_phase());
        #0.01;
        check(cal_done === 1'b0, {label, ": cal_done still high in reset"});
        #(2 * PERIOD_NS);

        if (interrupt_edge > 0) begin
            release_reset(random_phase());
            wait (edges == interrupt_edge);
            #(random_phase() * PERIOD_NS);
            rst_n = 1'b0;
            #0.01;
            check(cal_done === 1'b0, {label, ": cal_done high after reset mid-calibration"});
            #(PERIOD_NS + random_phase() * PERIOD_NS);
        end

        unknown_reads = 0;
        release_reset(random_phase());
        released = $realtime;
        watching = 1'b1;
        for (int write = 0; write < writes; write++)
            write_word($urandom_range(WORDS - 1), 16'($urandom));
        wait (edges == DONE_EDGE + 2);
        watching = 1'b0;
        unknowns = unknown_reads;

        check(cal_done === 1'b1 && done_time > released && done_edge == DONE_EDGE,
              $sformatf("%s: cal_done rose on edge %0d after release, expected %0d",
                        label, done_time > released ? done_edge : -1, DONE_EDGE));
        check(int'(code) == expected,
              $sformatf("%s: window %0.4f ns gave code %0d, the rule gives %0d",
                        label, window_ns, code, expected));
        check(unknowns == 0, $sformatf("%s: %0d unknown output reads after release", label, unknowns));
    endtask

    // One search with the pattern bench's se times, checked against the
    // reference and against the model's own search delay.
    task automatic search_and_check(string label, logic [15:0] probe);
        logic [15:0] expected_match;
        logic [3:0]  expected_address;
        realtime     start;
        real         delay_ns;
        int          searches_before;

        expected_match   = reference_match(probe);
        expected_address = reference_address(expected_match);
        searches_before  = dut.searches;

        key = probe;
        #0.1;
        se    = 1'b1;
        start = $realtime;
        #(SE_HIGH_NS);
        se = 1'b0;
        #(SE_LOW_NS - 0.1);

        delay_ns = dut.search_delay_ns;
        check(dut.searches == searches_before + 1, {label, ": no search started"});
        check(match === expected_match && hit === (expected_match != '0) && addr === expected_address,
              $sformatf("%s: key %h gave %s, expected %s", label, probe,
                        result_text(match, hit, addr),
                        result_text(expected_match, expected_match != '0, expected_address)));
        if (match_edge > start)
            check(match_edge - start <= delay_ns + SLACK_NS,
                  $sformatf("%s: match settled %0.4f ns after se, model delay %0.4f ns",
                            label, match_edge - start, delay_ns));
        if (hit_edge > start)
            check(hit_edge - start <= delay_ns + SLACK_NS,
                  $sformatf("%s: hit settled %0.4f ns after se, model delay %0.4f ns",
                            label, hit_edge - start, delay_ns));
        if (addr_edge > start)
            check(addr_edge - start <= delay_ns + SLACK_NS,
                  $sformatf("%s: addr settled %0.4f ns after se, model delay %0.4f ns",
                            label, addr_edge - start, delay_ns));

        // the last output edge is the model's delay, not earlier
        if (hit_edge > start || addr_edge > start)
            check((hit_edge > addr_edge ? hit_edge : addr_edge) - start >= delay_ns - SLACK_NS,
                  $sformatf("%s: last edge of hit or addr %0.4f ns before the model delay %0.4f ns",
                            label, delay_ns - ((hit_edge > addr_edge ? hit_edge : addr_edge) - start),
                            delay_ns));
    endtask

    task automatic check_held(string label, logic [15:0] bits, logic found, logic [3:0] address);
        check(match === bits && hit === found && addr === address,
              $sformatf("%s: outputs %s, expected %s", label, result_text(match, hit, addr),
                        result_text(bits, found, address)));
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin : sequence_run
        real         nominal_ns;
        real         saved_offset;
        real         saved_unit;
        real         lower_ns;
        real         upper_ns;
        real         laen_ns;
        logic [15:0] held_match;
        logic [15:0] probe;
        logic [15:0] other;
        int          searches_before;
        int          boundary_code [1:7];
        int          seed;

        boundary_code = '{2, 3, 4, 5, 6, 7, 7};

        seed = SEED;
        void'($urandom(seed));
        key   = '0;
        wa    = '0;
        wd    = '0;
        we    = 1'b0;
        se    = 1'b0;
        rst_n = 1'b1;
        foreach (words[word]) words[word] = '0;

        wait (dut.loaded);
        saved_offset = dut.window_offset;
        saved_unit   = dut.i_unit;
        nominal_ns   = PERIOD_NS + saved_offset / NS;

        #0.5;
        rst_n = 1'b0;
        #(10 * PERIOD_NS);

        // reset released at random phases, every fourth one also asserted
        // again mid-calibration
        for (int run = 0; run < RESETS; run++) begin
            key = words[$urandom_range(WORDS - 1)];
            calibrate($sformatf("reset %0d", run), nominal_ns,
                      run % 4 == 3 ? int'($urandom_range(DONE_EDGE - 1, 1)) : 0, 4);
            held_match = reference_match(key);
            check_held($sformatf("reset %0d, last trial", run), held_match,
                       held_match != '0, reference_address(held_match));
        end

        // Every code boundary, moved through window_offset with the clock
        // at 500 MHz: the middle of each interval between trial fire times,
        // and 1 ps either side of each fire time.
        $display("code boundaries are set through the model's window_offset, clk at 500 MHz");
        for (int k = 1; k <= 7; k++) begin
            lower_ns = dut.trial_fire_ns[k];
            upper_ns = k == 1 ? lower_ns + 0.5 : dut.trial_fire_ns[k - 1];
            calibrate($sformatf("boundary %0d", k), (lower_ns + upper_ns) / 2, 0, 0);
            check(int'(code) == boundary_code[k],
                  $sformatf("boundary %0d: code %0d kept, expected %0d", k, code, boundary_code[k]));
            calibrate($sformatf("boundary %0d, 1 ps after", k), lower_ns + 0.001, 0, 0);
            calibrate($sformatf("boundary %0d, 1 ps before", k), lower_ns - 0.001, 0, 0);
        end

        // no code fires within the window, then no code carries current
        calibrate("no code fires", dut.trial_fire_ns[7] - 0.1, 0, 0);
        check(code == 3'd7, $sformatf("no code fires: code %0d, expected 7", code));
        if (code == 3'd7 && cal_done === 1'b1)
            $display("no code fired within the window: code 7 kept and cal_done raised, the defined result");

        dut.set_i_unit(0.0);
        calibrate("no segment current", nominal_ns, 0, 0);
        check(code == 3'd7, $sformatf("no segment current: code %0d, expected 7", code));
        dut.set_i_unit(saved_unit);

        // se raised before cal_done
        probe = 16'($urandom);
        key   = probe;
        searches_before = dut.searches;
        fork
            drive_se(6, 10);
        join_none
        calibrate("se before cal_done", nominal_ns, 0, 0);
        check(dut.searches == searches_before, "se before cal_done started a search");
        held_match = reference_match(probe);
        check_held("se before cal_done", held_match, held_match != '0, reference_address(held_match));

        // se raised after the last trial and held high across the rise of
        // cal_done, with a key that would change the outputs
        for (int word = 0; word < WORDS; word++) write_word(word, 16'($urandom));
        probe = missing_key(16'($urandom));
        other = words[$urandom_range(WORDS - 1)];
        key   = probe;
        searches_before = dut.searches;
        fork
            se_after_last_trial(other, DONE_EDGE + 8);
        join_none
        calibrate("se across cal_done", nominal_ns, 0, 0);
        wait (edges == DONE_EDGE + 7);
        check(dut.searches == searches_before, "se held across cal_done started a search");
        check_held("se held across cal_done", '0, 1'b0, 4'd0);
        wait (se === 1'b0);
        #(SE_LOW_NS);
        search_and_check("first search after se seen low", other);

        // se raised while we is high
        probe = missing_key(16'($urandom));
        search_and_check("search before the write", probe);
        other = missing_key(16'($urandom));
        searches_before = dut.searches;
        wa = 4'($urandom_range(WORDS - 1));
        wd = other;
        #0.35;
        we = 1'b1;
        #0.3;
        key = other;
        se  = 1'b1;
        #1.0;
        we = 1'b0;
        words[wa] = other;
        #(SE_HIGH_NS + 2.0);
        check(dut.searches == searches_before, "se raised while we is high started a search");
        check_held("se raised while we is high", '0, 1'b0, 4'd0);
        se = 1'b0;
        #(SE_LOW_NS);
        search_and_check("first search after the write", other);

        // se falling 0.2 ns before laen would rise
        probe      = missing_key(16'($urandom));
        held_match = match;
        laen_ns    = (dut.t_en + dut.t_laen) / NS + dut.fire_rep_ns[code];
        key = probe;
        #0.1;
        se = 1'b1;
        #(laen_ns - 0.2);
        se = 1'b0;
        #(SE_HIGH_NS + SE_LOW_NS);
        check_held("se falling before laen", held_match, held_match != '0, reference_address(held_match));
        search_and_check("first search after the short se", probe);

        // random words and keys
        for (int word = 0; word < WORDS; word++) write_word(word, 16'($urandom));
        for (int search = 0; search < SEARCHES; search++) begin
            other = $urandom_range(3) == 0 ? words[$urandom_range(WORDS - 1)] : 16'($urandom);
            write_word($urandom_range(WORDS - 1), other);
            case ($urandom_range(3))
                0, 1:    probe = words[$urandom_range(WORDS - 1)];
                2:       probe = words[$urandom_range(WORDS - 1)] ^ (16'd1 << $urandom_range(15));
                default: probe = 16'($urandom);
            endcase
            search_and_check($sformatf("search %0d", search), probe);
        end

        dut.set_window_offset(saved_offset);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #100000;
        $display("logic bench timed out");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
