// ----------------------------------------------------------------------------
// canmatch_model_tb.sv : one calibrated search of the canmatch model
// ----------------------------------------------------------------------------

`timescale 1ns / 1fs

module canmatch_model_tb;

    localparam int  WORDS          = 16;
    localparam real HALF_PERIOD_NS = 1.0;

    // se is held longer than any search, so the delay is read even where it
    // passes the least se high time of the datasheet
    localparam real SE_HIGH_NS     = 10.0;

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
    // Clock, 500 MHz
    // ------------------------------------------------------------------------

    initial begin
        clk = 1'b0;
        #1.0;
        forever #(HALF_PERIOD_NS) clk = !clk;
    end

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

    // ------------------------------------------------------------------------
    // Output edges
    // ------------------------------------------------------------------------

    realtime output_edge;

    initial forever begin
        @(hit or addr);
        output_edge = $realtime;
    end

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    task automatic write_word(int address, logic [15:0] data);
        wa = 4'(address);
        wd = data;
        #0.35;
        we = 1'b1;
        #0.5;
        we = 1'b0;
        #0.45;
    endtask

    task automatic search(logic [15:0] probe, real high_ns);
        key = probe;
        #0.5;
        se = 1'b1;
        #(high_ns);
        se = 1'b0;
        #2.5;
    endtask

    initial begin : run
        string       words_path;
        logic [15:0] search_key;
        logic [15:0] trial_key;
        logic [15:0] expected_match;
        logic [3:0]  expected_address;
        int          frozen;
        bit          freeze;
        realtime     released;
        realtime     done;
        realtime     start;

        if (!$value$plusargs("words=%s", words_path))
            $fatal(1, "model testbench: no words file, give +words=FILE");
        foreach (words[word]) words[word] = 'x;
        $readmemh(words_path, words);
        foreach (words[word])
            if ($isunknown(words[word])) $fatal(1, "model testbench: %s holds no word %0d", words_path, word);
        if (!$value$plusargs("key=%h", search_key))
            $fatal(1, "model testbench: no key, give +key=HHHH");
        freeze = $value$plusargs("code=%d", frozen);

        expected_match   = reference_match(search_key);
        expected_address = reference_address(expected_match);

        // The last trial searches the key on the pins, so the trial key is
        // one whose result differs from the search's, and the search then
        // moves hit or addr.
        if (expected_match == '0) begin
            trial_key = words[0];
        end else begin
            trial_key = search_key;
            while (reference_match(trial_key) != '0) trial_key += 16'd1;
        end

        key   = trial_key;
        wa    = '0;
        wd    = '0;
        we    = 1'b0;
        se    = 1'b0;
        rst_n = 1'b1;
        #0.5;
        rst_n = 1'b0;

        // clock for 40 ns before release, then the words during calibration
        #44.0;
        @(posedge clk);
        #(0.6 * HALF_PERIOD_NS);
        rst_n    = 1'b1;
        released = $realtime;
        foreach (words[word]) write_word(word, words[word]);

        wait (cal_done === 1'b1);
        done = $realtime;
        #4.0;

        if (freeze) begin
            $display("code frozen at %0d for the search, calibration kept code %0d", frozen, code);
            dut.freeze_code(frozen);
        end

        if (match === expected_match && hit === (expected_match != '0) && addr === expected_address) begin
            $display("the last trial left the search's result on the pins, so key %h is searched first", trial_key);
            search(trial_key, SE_HIGH_NS);
        end

        key = search_key;
        #0.5;
        se    = 1'b1;
        start = $realtime;
        #(SE_HIGH_NS);
        se = 1'b0;
        #2.5;

        if (output_edge <= start)
            $fatal(1, "model testbench: the search moved neither hit nor addr");
        if (match !== expected_match || hit !== (expected_match != '0) || addr !== expected_address)
            $fatal(1, "model testbench: key %h gave match %h hit %b addr %0d, expected match %h addr %0d",
                   search_key, match, hit, addr, expected_match, expected_address);

        $display("model_code = %0d", code);
        $display("model_t_search_ns = %0.4f", output_edge - start);
        for (int k = 1; k <= 7; k++)
            $display("model_fire_rep_ns_%0d = %0.4f", k, dut.fire_rep_ns[k]);
        $display("model_energy_fj = %0.2f", dut.search_energy_fj);
        $display("model_ml_ratio = %0.4f", dut.energy_ratio);
        $display("model_i_standby_ua = %0.3f", dut.standby_ua);
        $display("model_cal_done_ns = %0.3f", done - released);
        $finish;
    end

    initial begin
        #2000;
        $fatal(1, "model testbench timed out");
    end

endmodule
