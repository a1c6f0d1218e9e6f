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

    // The window launches on the first edge after cal_go rises and samples the
    // replica on the second, delayed by a copy of its launch path. Its sampling
    // flop keeps sampling every period, so the result is read on the fifth edge,
    // when the synchroniser holds exactly that first sample.
    localparam int unsigned TRIAL_CYCLES   = 5;
    localparam int unsigned RECOVER_CYCLES = 2;

    localparam logic [2:0] FIRST_CODE = 3'd1;
    localparam logic [2:0] LAST_CODE  = 3'd7;

    typedef enum logic [2:0] {
        PREPARE,
        TRIAL,
        RECOVER,
        COMMIT,
        FINISHED
    } state_t;

    state_t     state;
    logic [2:0] count;
    logic       found;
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
    logic [1:0] fired_stages;

    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) reset_stages <= 2'b00;
        else        reset_stages <= {reset_stages[0], 1'b1};
    end

    assign rst_sync_n = reset_stages[1];

    always_ff @(posedge gated_clk or negedge rst_sync_n) begin
        if (!rst_sync_n) fired_stages <= 2'b00;
        else             fired_stages <= {fired_stages[0], cal_fired};
    end

    assign fired_sync = fired_stages[1];

    // ------------------------------------------------------------------------
    // Search sequence
    // ------------------------------------------------------------------------

    // The reset code is the first trial code, so code 0 is never driven.
    always_ff @(posedge gated_clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            state    <= PREPARE;
            count    <= '0;
            found    <= 1'b0;
            code     <= FIRST_CODE;
            cal_go   <= 1'b0;
            cal_done <= 1'b0;
        end else begin
            case (state)
                PREPARE: begin
                    state  <= TRIAL;
                    count  <= '0;
                    cal_go <= 1'b1;
                end

                TRIAL: begin
                    if (count == 3'(TRIAL_CYCLES - 1)) begin
                        state  <= RECOVER;
                        count  <= '0;
                        found  <= fired_sync;
                        cal_go <= 1'b0;
                    end else begin
                        count <= count + 3'd1;
                    end
                end

                RECOVER: begin
                    if (count == 3'(RECOVER_CYCLES - 1)) begin
                        count <= '0;
                        if (found || code == LAST_CODE) begin
                            state <= COMMIT;
                        end else begin
                            state <= PREPARE;
                            code  <= code + 3'd1;
                        end
                    end else begin
                        count <= count + 3'd1;
                    end
                end

                // guard step on the first code that fired, 7 when none did
                COMMIT: begin
                    state <= FINISHED;
                    if (found && code != LAST_CODE) code <= code + 3'd1;
                    else                            code <= LAST_CODE;
                end

                FINISHED: begin
                    cal_done <= 1'b1;
                end

                default: begin
                    state <= PREPARE;
                end
            endcase
        end
    end

endmodule
