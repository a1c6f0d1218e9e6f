// ----------------------------------------------------------------------------
// canmatch_model.sv : real-number model of the canmatch macro
// ----------------------------------------------------------------------------

`timescale 1ns / 1fs

module canmatch_model (
    input  logic [15:0] key,
    input  logic [3:0]  wa,
    input  logic [15:0] wd,
    input  logic        we,
    input  logic        se,
    input  logic        clk,
    input  logic        rst_n,
    output logic [15:0] match,
    output logic        hit,
    output logic [3:0]  addr,
    output logic [2:0]  code,
    output logic        cal_done
);

    localparam int  WORDS     = 16;
    localparam int  CODES     = 7;
    localparam int  MAX_LINES = 512;

    // The parameter file is in seconds and the delays below in nanoseconds.
    localparam real NS        = 1.0e-9;

    // fire time given for a code that carries no current
    localparam real NEVER_NS  = 1.0e9;

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------

    real vdd;
    real t_en;
    real t_cal_en;
    real window_offset;
    real t_fired;
    real t_sense;
    real c_ml_rep;
    real c_ml_row;
    real v_trip;
    real i_unit;
    real t_cut;
    real t_laen;
    real t_latch;
    real t_enc [WORDS];
    real t_enc_none;

    // charge columns hold 0, 1, 2 and 16 mismatching bits
    real q_row    [1:CODES][4];
    real q_rep    [1:CODES];
    real q_ctrl   [1:CODES];
    real q_periph [1:CODES];
    real q_base   [4];
    real i_idle_row;
    real i_idle_rep;
    real i_idle_periph;

    // ------------------------------------------------------------------------
    // Figures read by testbenches
    // ------------------------------------------------------------------------

    // replica fire by code, from en and from cal_se
    real fire_rep_ns   [1:CODES];
    real trial_fire_ns [1:CODES];

    // last search or trial, from the rise of se or cal_se
    real search_delay_ns;
    real search_energy_fj;
    real energy_ratio;

    // last trial, cal_se to the sample with window_offset added
    real trial_window_ns;

    real standby_ua;
    int  searches;
    int  trials;
    bit  loaded;

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------

    string file_names  [MAX_LINES];
    real   file_values [MAX_LINES];
    int    file_lines;
    int    missing;

    // the last line that gives a name wins
    function automatic real param(string name);
        for (int line = file_lines - 1; line >= 0; line--)
            if (file_names[line] == name) return file_values[line];
        $display("canmatch_model: no %s in the parameter file", name);
        missing += 1;
        return 0.0;
    endfunction

    // Blanks are compared by code, because Icarus reads "\r" in a string
    // literal as a plain r.
    function automatic bit is_blank(byte character);
        return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
    endfunction

    // words on a line before its comment, and the first two of them
    task automatic split_line(string text, output int count, output string first, output string second);
        int start;
        int stop;
        count  = 0;
        start  = -1;
        stop   = text.len();
        first  = "";
        second = "";
        for (int i = 0; i < text.len(); i++)
            if (text[i] == "#") begin
                stop = i;
                break;
            end
        for (int i = 0; i <= stop; i++) begin
            if (i == stop || is_blank(text[i])) begin
                if (start >= 0) begin
                    if (count == 0) first  = text.substr(start, i - 1);
                    if (count == 1) second = text.substr(start, i - 1);
                    count += 1;
                    start  = -1;
                end
            end else if (start < 0) begin
                start = i;
            end
        end
    endtask

    function automatic int column_mismatches(int column);
        return column == 3 ? 16 : column;
    endfunction

    initial begin : read_parameters
        string path;
        string text;
        string name;
        string number_text;
        real   value;
        int    handle;
        int    number;
        int    fields;

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "canmatch_model: no parameter file, give +params=PATH");
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "canmatch_model: cannot read %s", path);

        number = 0;
        while ($fgets(text, handle) != 0) begin
            number += 1;
            split_line(text, fields, name, number_text);
            if (fields == 0) continue;
            if (fields != 2 || $sscanf(number_text, "%g", value) != 1)
                $fatal(1, "canmatch_model: line %0d of %s is not a name and a value", number, path);
            if (file_lines == MAX_LINES)
                $fatal(1, "canmatch_model: %s has more than %0d values", path, MAX_LINES);
            file_names[file_lines]  = name;
            file_values[file_lines] = value;
            file_lines += 1;
        end
        $fclose(handle);

        vdd           = param("vdd");
        t_en          = param("t_en");
        t_cal_en      = param("t_cal_en");
        window_offset = param("window_offset");
        t_fired       = param("t_fired");
        t_sense       = param("t_sense");
        c_ml_rep      = param("c_ml_rep");
        c_ml_row      = param("c_ml_row");
        v_trip        = param("v_trip");
        i_unit        = param("i_unit");
        t_cut         = param("t_cut");
        t_laen        = param("t_laen");
        t_latch       = param("t_latch");
        t_enc_none    = param("t_enc_none");
        i_idle_row    = param("i_idle_row");
        i_idle_rep    = param("i_idle_rep");
        i_idle_periph = param("i_idle_periph");

        for (int word = 0; word < WORDS; word++)
            t_enc[word] = param($sformatf("t_enc_%0d", word));

        foreach (q_base[column])
            q_base[column] = param($sformatf("q_base_%0d", column_mismatches(column)));

        for (int k = 1; k <= CODES; k++) begin
            q_rep[k]    = param($sformatf("q_rep_%0d", k));
            q_ctrl[k]   = param($sformatf("q_ctrl_%0d", k));
            q_periph[k] = param($sformatf("q_periph_%0d", k));
            for (int column = 0; column < 4; column++)
                q_row[k][column] = param($sformatf("q_row_%0d_%0d", k, column_mismatches(column)));
        end

        if (missing != 0) $fatal(1, "canmatch_model: %0d names missing from %s", missing, path);

        update_figures();
        loaded = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Model equations
    // ------------------------------------------------------------------------

    // segments of 1, 2 and 4 units, so code k drives k units
    function automatic real segment_current(int k);
        return k * i_unit;
    endfunction

    function automatic bit carries_current(int k);
        return k >= 1 && k <= CODES && segment_current(k) > 0.0;
    endfunction

    // from en rising, in seconds
    function automatic real fire_time(real c_ml, int k);
        return t_sense + c_ml * v_trip / segment_current(k);
    endfunction

    // 3 to 15 mismatching bits lie on the line from 2 to 16
    function automatic real row_charge(int k, int mismatches);
        if (mismatches <= 2) return q_row[k][mismatches];
        return q_row[k][2] + (q_row[k][3] - q_row[k][2]) * (mismatches - 2) / 14.0;
    endfunction

    function automatic real base_charge(int mismatches);
        if (mismatches <= 2) return q_base[mismatches];
        return q_base[2] + (q_base[3] - q_base[2]) * (mismatches - 2) / 14.0;
    endfunction

    // Counted bit by bit, because $countones of an expression gives wrong
    // counts under Icarus 13.
    function automatic int mismatching_bits(logic [15:0] word, logic [15:0] probe);
        int count;
        count = 0;
        for (int bit_index = 0; bit_index < 16; bit_index++)
            if (word[bit_index] !== probe[bit_index]) count += 1;
        return count;
    endfunction

    function automatic int lowest_match(logic [15:0] bits);
        for (int word = 0; word < WORDS; word++)
            if (bits[word] === 1'b1) return word;
        return -1;
    endfunction

    function automatic void update_figures();
        for (int k = 1; k <= CODES; k++) begin
            if (carries_current(k)) begin
                fire_rep_ns[k]   = fire_time(c_ml_rep, k) / NS;
                trial_fire_ns[k] = (t_cal_en + fire_time(c_ml_rep, k)) / NS;
            end else begin
                fire_rep_ns[k]   = NEVER_NS;
                trial_fire_ns[k] = NEVER_NS;
            end
        end
        standby_ua = (WORDS * i_idle_row + i_idle_rep + i_idle_periph) / 1.0e-6;
    endfunction

    // ------------------------------------------------------------------------
    // Overrides for testbenches
    // ------------------------------------------------------------------------

    bit         code_frozen;
    logic [2:0] frozen_code;

    function automatic void set_window_offset(real seconds);
        window_offset = seconds;
    endfunction

    function automatic void set_i_unit(real amperes);
        i_unit = amperes;
        update_figures();
    endfunction

    // searches and trials use this code until release_code
    function automatic void freeze_code(int value);
        if (value < 1 || value > CODES) $fatal(1, "canmatch_model: code %0d is not 1 to %0d", value, CODES);
        frozen_code = 3'(value);
        code_frozen = 1'b1;
    endfunction

    function automatic void release_code();
        code_frozen = 1'b0;
    endfunction

    // ------------------------------------------------------------------------
    // Words and latches
    // ------------------------------------------------------------------------

    logic [15:0] stored [WORDS];

    // Stored words and the match latches start at 0 at time 0, so no output
    // is unknown once reset is released, even before the first write or the
    // first trial. The macro itself powers up with random words.
    initial begin
        foreach (stored[word]) stored[word] = '0;
        match = '0;
        hit   = 1'b0;
        addr  = '0;
    end

    always @(we or wa or wd) if (we === 1'b1) stored[wa] = wd;

    // ------------------------------------------------------------------------
    // Calibration logic
    // ------------------------------------------------------------------------

    logic       cal_go;
    logic       cal_fired;
    logic [2:0] calibrated_code;

    cal_search calibration (
        .clk       (clk),
        .rst_n     (rst_n),
        .cal_fired (cal_fired),
        .cal_go    (cal_go),
        .code      (calibrated_code),
        .cal_done  (cal_done)
    );

    assign code = code_frozen ? frozen_code : calibrated_code;

    // ------------------------------------------------------------------------
    // Calibration window
    // ------------------------------------------------------------------------

    logic    launch_q;
    logic    copy_q;
    logic    cal_se;
    realtime launch_time;
    int      trial_code;

    // The kit flip-flops of the window have no reset, so they start at 0
    // here for the same reason as the latches.
    initial begin
        launch_q  = 1'b0;
        copy_q    = 1'b0;
        cal_fired = 1'b0;
    end

    always @(posedge clk) begin
        launch_q <= cal_go;
        copy_q   <= launch_q;
    end

    assign cal_se = launch_q;

    always @(posedge launch_q) begin
        launch_time = $realtime;
        trial_code  = int'(code);
    end

    // The trial's fire time is known from its code, so the sample compares
    // it with the window even where window_offset ends the window after the
    // sampling edge.
    always @(posedge copy_q) begin : sample
        bit fired;
        trial_window_ns = $realtime - launch_time + window_offset / NS;
        fired = carries_current(trial_code) && trial_fire_ns[trial_code] <= trial_window_ns;
        cal_fired <= #(t_fired / NS) fired;
    end

    // ------------------------------------------------------------------------
    // Search control
    // ------------------------------------------------------------------------

    logic    armed;
    logic    search_enable;
    realtime enable_rise;

    // se arms a search only once it is seen low with cal_done high and we
    // low, so se held high across the rise of cal_done or the fall of we
    // starts nothing.
    initial armed = 1'b0;

    always @(se or we or cal_done) begin
        if (cal_done !== 1'b1 || we !== 1'b0) armed = 1'b0;
        else if (se === 1'b0)                 armed = 1'b1;
    end

    // An unknown cal_done before the first reset selects neither side.
    assign search_enable = cal_done === 1'b1 ? se === 1'b1 && armed : cal_se === 1'b1;

    always @(posedge search_enable) begin
        enable_rise = $realtime;
        if (cal_done === 1'b1) searches += 1;
        else                   trials   += 1;
        fork
            run_search(enable_rise, cal_done !== 1'b1, int'(code));
        join_none
    end

    function automatic bit still_enabled(realtime start);
        return search_enable && enable_rise == start;
    endfunction

    // ------------------------------------------------------------------------
    // Array, sense and latches
    // ------------------------------------------------------------------------

    task automatic run_search(realtime start, bit trial, int k);
        logic [15:0] result;
        real         start_delay;
        real         fire_rep;
        real         row_sum;
        real         base_sum;
        int          mismatches;
        int          lowest;

        start_delay = trial ? t_cal_en : t_en;
        #(start_delay / NS);
        if (!still_enabled(start)) return;

        // en rises
        fire_rep = carries_current(k) ? fire_time(c_ml_rep, k) : NEVER_NS * NS;
        result   = '0;
        row_sum  = 0.0;
        base_sum = 0.0;
        for (int word = 0; word < WORDS; word++) begin
            mismatches = mismatching_bits(stored[word], key);

            // A matching row that has not fired when repf_b falls is cut
            // and is latched as a miss.
            if (mismatches == 0 && carries_current(k))
                result[word] = fire_time(c_ml_row, k) <= fire_rep + t_cut;

            if (k >= 1 && k <= CODES) row_sum += row_charge(k, mismatches);
            base_sum += base_charge(mismatches);
        end

        lowest          = lowest_match(result);
        search_delay_ns = (start_delay + fire_rep + t_laen + t_latch
                           + (lowest < 0 ? t_enc_none : t_enc[lowest])) / NS;
        if (k >= 1 && k <= CODES) begin
            search_energy_fj = vdd * (row_sum + q_rep[k] + q_ctrl[k] + q_periph[k]) / 1.0e-15;
            energy_ratio     = (row_sum + q_rep[k] + q_ctrl[k]) / base_sum;
        end

        if (!carries_current(k)) return;
        #(fire_rep / NS);

        // laen is the replica's fire gated by the search enable, so an
        // enable that falls before laen rises leaves the latches alone.
        #(t_laen / NS);
        if (!still_enabled(start)) return;

        #(t_latch / NS);
        match = result;
    endtask

    // ------------------------------------------------------------------------
    // Encoder
    // ------------------------------------------------------------------------

    always @(match) begin : encoder
        int  lowest;
        real delay;
        lowest = lowest_match(match);
        delay  = lowest < 0 ? t_enc_none : t_enc[lowest];
        hit  <= #(delay / NS) lowest >= 0;
        addr <= #(delay / NS) lowest < 0 ? 4'd0 : 4'(lowest);
    end

endmodule
