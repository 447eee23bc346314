// ============================================================================
// loupe_ctrl_tb.sv         Self-checking testbench for loupe_ctrl
// ============================================================================

`timescale 1ns / 1ps

module loupe_ctrl_tb;

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------

    localparam real PERIOD        = 500.0;
    localparam real CHANNEL_DELAY = 1000.0;
    localparam int  DONE_CYCLES   = 121;
    localparam int  START_CYCLES  = 16;
    localparam int  CAL_CYCLES    = 101;
    localparam int  TIMEOUT       = 200;
    localparam int  SEED          = 20;

    // ------------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------------

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       hit;
    logic [6:0] code;
    logic       cal;
    logic       done;
    logic       hiten;

    loupe_ctrl dut (
        .clk   (clk),
        .rst_n (rst_n),
        .hit   (hit),
        .code  (code),
        .cal   (cal),
        .done  (done),
        .hiten (hiten)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Model channel
    // ------------------------------------------------------------------------

    // The comparison follows the code after CHANNEL_DELAY. A pattern of
    // period 8 with a set number of ones then inverts the hit, so every
    // window of 8 samples holds exactly that many wrong answers.

    int         offset_code;
    logic [7:0] flip_pattern;
    int         flip_phase;
    logic [6:0] seen_code;
    logic       ideal_hit;

    always @(code) seen_code <= #(CHANNEL_DELAY) code;

    assign ideal_hit = (int'(seen_code) <= offset_code);

    always @(negedge clk) flip_phase <= (flip_phase + 1) % 8;

    assign hit = ideal_hit ^ flip_pattern[flip_phase];

    // ------------------------------------------------------------------------
    // Reference search
    // ------------------------------------------------------------------------

    function automatic int expected_code(int offset, int wrong);
        int result = 0;
        for (int b = 6; b >= 0; b--) begin
            int trial = result | (1 << b);
            int votes = (trial <= offset) ? 8 - wrong : wrong;
            if (votes >= 5)
                result = trial;
        end
        return result;
    endfunction

    function automatic logic [7:0] pattern_of(int ones);
        logic [7:0] pattern = '0;
        for (int i = 0; i < ones; i++)
            pattern[(3 * i) % 8] = 1'b1;
        return pattern;
    endfunction

    // ------------------------------------------------------------------------
    // Unknown output monitor
    // ------------------------------------------------------------------------

    int   failures        = 0;
    int   unknown_outputs = 0;
    logic watching        = 1'b0;

    always @(posedge clk or negedge clk)
        if (watching && (^{code, cal, done, hiten}) === 1'bx) begin
            unknown_outputs++;
            if (unknown_outputs <= 5)
                $display("%t unknown output code=%b cal=%b done=%b hiten=%b",
                         $realtime, code, cal, done, hiten);
        end

    // ------------------------------------------------------------------------
    // One calibration
    // ------------------------------------------------------------------------

    task automatic calibrate(input int offset, input int wrong, input real release_at);
        int cycles;
        int want;

        offset_code  = offset;
        flip_pattern = pattern_of(wrong);

        rst_n = 1'b0;
        #(3 * PERIOD);
        watching = 1'b1;
        if (code !== 7'd64 || cal !== 1'b1 || done !== 1'b0 || hiten !== 1'b0) begin
            failures++;
            $display("offset %0d: wrong reset state", offset);
        end

        // release between edges
        @(negedge clk);
        #(release_at);
        rst_n  = 1'b1;
        cycles = 0;

        while (done !== 1'b1 && cycles < TIMEOUT) begin
            @(posedge clk);
            cycles++;
            #1;
            if (cycles < START_CYCLES && (code !== 7'd64 || cal !== 1'b1)) begin
                failures++;
                $display("offset %0d: start state lost at cycle %0d", offset, cycles);
            end
            if (cycles < CAL_CYCLES && cal !== 1'b1) begin
                failures++;
                $display("offset %0d: cal fell early at cycle %0d", offset, cycles);
            end
            if (cycles >= CAL_CYCLES && cal !== 1'b0) begin
                failures++;
                $display("offset %0d: cal still high at cycle %0d", offset, cycles);
            end
            if (hiten !== done) begin
                failures++;
                $display("offset %0d: hiten differs from done at cycle %0d", offset, cycles);
            end
        end

        want = expected_code(offset, wrong);
        if (cycles != DONE_CYCLES) begin
            failures++;
            $display("offset %0d flips %0d: done after %0d cycles", offset, wrong, cycles);
        end
        if (code !== want[6:0]) begin
            failures++;
            $display("offset %0d flips %0d: code %0d, expected %0d", offset, wrong, code, want);
        end

        // Outputs must hold after done
        repeat (10) @(posedge clk);
        #1;
        if (code !== want[6:0] || cal !== 1'b0 || done !== 1'b1 || hiten !== 1'b1) begin
            failures++;
            $display("offset %0d: outputs moved after done", offset);
        end
    endtask

    // ------------------------------------------------------------------------
    // Sweep
    // ------------------------------------------------------------------------

    int seed = SEED;
    int runs = 0;

    initial begin

        offset_code  = 0;
        flip_pattern = '0;
        flip_phase   = 0;
        seen_code    = 7'd64;

        for (int wrong = 0; wrong <= 4; wrong++)
            for (int offset = -1; offset <= 128; offset++) begin
                flip_phase = $unsigned($random(seed)) % 8;
                calibrate(offset, wrong, 1.0 + ($unsigned($random(seed)) % 240));
                runs++;
            end

        // Reset in the middle of a search
        offset_code = 83;
        rst_n = 1'b0;
        #(3 * PERIOD);
        rst_n = 1'b1;
        repeat (50) @(posedge clk);
        #(PERIOD / 4);
        rst_n = 1'b0;
        #1;
        if (code !== 7'd64 || cal !== 1'b1 || done !== 1'b0 || hiten !== 1'b0) begin
            failures++;
            $display("reset during search did not restore the start state");
        end
        calibrate(83, 0, 100.0);
        runs++;

        $display("runs = %0d", runs);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
