// ============================================================================
// loupe_ctrl.sv            Threshold offset calibration controller
// ============================================================================

`timescale 1ns / 1ps

module loupe_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       hit,
    output logic [6:0] code,
    output logic       cal,
    output logic       done,
    output logic       hiten
);

    // ------------------------------------------------------------------------
    // Sequence constants
    // ------------------------------------------------------------------------

    localparam int SYNC_STAGES    = 2;
    localparam int START_CYCLES   = 16;
    localparam int SETTLE_CYCLES  = 4;
    localparam int SAMPLE_CYCLES  = 8;
    localparam int KEEP_VOTES     = 5;
    localparam int RECOVER_CYCLES = 20;

    localparam logic [6:0] MID_CODE = 7'd64;

    typedef enum logic [2:0] {
        START,
        SEARCH,
        LATCH,
        RECOVER,
        RUN
    } phase_t;

    // ------------------------------------------------------------------------
    // Reset release synchroniser
    // ------------------------------------------------------------------------

    logic [SYNC_STAGES-1:0] reset_pipe;
    logic                   sync_rst_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_pipe <= '0;
        else
            reset_pipe <= {reset_pipe[SYNC_STAGES-2:0], 1'b1};

    assign sync_rst_n = reset_pipe[SYNC_STAGES-1];

    // ------------------------------------------------------------------------
    // Hit synchroniser
    // ------------------------------------------------------------------------

    logic [1:0] hit_pipe;
    logic       hit_sync;

    always_ff @(posedge clk or negedge sync_rst_n)
        if (!sync_rst_n)
            hit_pipe <= '0;
        else
            hit_pipe <= {hit_pipe[0], hit};

    assign hit_sync = hit_pipe[1];

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    // The search starts from code 0 with bit 6 on trial, so the first trial
    // is code 64 and the outputs do not move when the start phase ends. Each
    // trial bit is kept on 5 or more hits out of 8 and cleared otherwise
    // (a 4-4 tie clears), and the next lower bit is set on the same edge.

    phase_t     phase;
    logic [4:0] count;
    logic [6:0] trial_bit;
    logic [3:0] votes;
    logic [3:0] votes_next;
    logic [6:0] kept_code;

    assign votes_next = votes + {3'b0, hit_sync};
    assign kept_code  = (votes_next >= KEEP_VOTES) ? code : (code & ~trial_bit);

    always_ff @(posedge clk or negedge sync_rst_n) begin
        if (!sync_rst_n) begin
            phase     <= START;
            count     <= '0;
            trial_bit <= 7'b100_0000;
            votes     <= '0;
            code      <= MID_CODE;
            cal       <= 1'b1;
            done      <= 1'b0;
            hiten     <= 1'b0;
        end else begin
            case (phase)

                // Synchroniser cycles count toward the start phase
                START: begin
                    count <= count + 5'd1;
                    if (count == START_CYCLES - SYNC_STAGES - 1) begin
                        phase <= SEARCH;
                        count <= '0;
                        code  <= trial_bit;
                    end
                end

                SEARCH: begin
                    count <= count + 5'd1;
                    if (count >= SETTLE_CYCLES)
                        votes <= votes_next;

                    if (count == SETTLE_CYCLES + SAMPLE_CYCLES - 1) begin
                        count     <= '0;
                        votes     <= '0;
                        code      <= kept_code | (trial_bit >> 1);
                        trial_bit <= trial_bit >> 1;
                        if (trial_bit[0])
                            phase <= LATCH;
                    end
                end

                LATCH: begin
                    cal   <= 1'b0;
                    phase <= RECOVER;
                end

                // Hits stay disabled for 10 us after cal falls, while the
                // CSA settles from its reset and the shaper2 inputs are
                // still held on the threshold lines
                RECOVER: begin
                    count <= count + 5'd1;
                    if (count == RECOVER_CYCLES - 1) begin
                        done  <= 1'b1;
                        hiten <= 1'b1;
                        phase <= RUN;
                    end
                end

                default: ;

            endcase
        end
    end

endmodule
