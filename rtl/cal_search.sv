// ----------------------------------------------------------------------------
// cal_search.sv : segment code search run after reset
// ----------------------------------------------------------------------------

module cal_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_fired,
    output logic       cal_go,
    output logic [2:0] code,
    output logic       cal_done
);

    // Edges are counted from the edge that raises cal_go. The window launches
    // cal_se on the next edge and samples the replica on the one after, so
    // cal_go must still be high when that second edge reaches the launch flop.
    localparam int unsigned GO_CYCLES    = 2;

    // The window's sampling flip-flop is the first synchroniser stage. Its
    // result settles about one nanosecond after the sampling edge (edge 2) and
    // passes the second stage on edge 3, so edge 4 is the first that can use
    // it. cal_se has then been low for two periods, more than the two
    // nanoseconds that a search of the array needs to restore.
    localparam int unsigned TRIAL_CYCLES = 4;

    localparam logic [2:0] FIRST_CODE = 3'd4;
    localparam logic [2:0] LAST_CODE  = 3'd7;

    typedef enum logic [1:0] {
        START,
        TRIAL,
        FINISHED
    } state_t;

    state_t     state;
    logic [2:0] count;
    logic [2:0] step;
    logic [2:0] below;
    logic [2:0] kept;
    logic       gated_clk;
    logic       rst_sync_n;
    logic       fired_sync;

    // ------------------------------------------------------------------------
    // Clock gate
    // ------------------------------------------------------------------------

    // Latch is transparent while clk is low, so the enable cannot glitch the
    // gated clock. Reset clears cal_done and so reopens the gate.
    logic clock_enable;
    logic enable_latched;

    assign clock_enable = !cal_done;

    always_latch begin
        if (!clk) enable_latched = clock_enable;
    end

    assign gated_clk = clk & enable_latched;

    // ------------------------------------------------------------------------
    // Synchronisers
    // ------------------------------------------------------------------------

    logic [1:0] reset_stages;
    logic       fired_stage;

    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) reset_stages <= 2'b00;
        else        reset_stages <= {reset_stages[0], 1'b1};
    end

    assign rst_sync_n = reset_stages[1];

    always_ff @(posedge gated_clk or negedge rst_sync_n) begin
        if (!rst_sync_n) fired_stage <= 1'b0;
        else             fired_stage <= cal_fired;
    end

    assign fired_sync = fired_stage;

    // ------------------------------------------------------------------------
    // Successive approximation
    // ------------------------------------------------------------------------

    // below holds the largest code known not to fire, 0 while none is known.
    // A trial tries below plus the step bit, so code 0 is never driven, and a
    // code that does not fire moves below up to it. The smallest code that
    // fires is below + 1 after the last step, and one step of guard is added.
    assign kept = fired_sync ? below : below | step;

    always_ff @(posedge gated_clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            state    <= START;
            count    <= '0;
            step     <= FIRST_CODE;
            below    <= '0;
            code     <= FIRST_CODE;
            cal_go   <= 1'b0;
            cal_done <= 1'b0;
        end else begin
            case (state)
                START: begin
                    state  <= TRIAL;
                    count  <= '0;
                    cal_go <= 1'b1;
                end

                TRIAL: begin
                    count <= count + 3'd1;
                    if (count == 3'(GO_CYCLES - 1)) cal_go <= 1'b0;

                    // the final code is written one period before cal_done
                    if (count == 3'(TRIAL_CYCLES - 1)) begin
                        count <= '0;
                        below <= kept;
                        step  <= step >> 1;
                        if (step == 3'd1) begin
                            state <= FINISHED;
                            code  <= (kept >= LAST_CODE - 3'd1) ? LAST_CODE : kept + 3'd2;
                        end else begin
                            code   <= kept | (step >> 1);
                            cal_go <= 1'b1;
                        end
                    end
                end

                FINISHED: begin
                    cal_done <= 1'b1;
                end

                default: begin
                    state <= START;
                end
            endcase
        end
    end

endmodule
