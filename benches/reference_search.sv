// ============================================================================
// reference_search.sv      Slow reference search of the nulling code
// ============================================================================

`timescale 1ns / 1ps

module reference_search #(
    parameter int SETTLE_CYCLES = 8
) (
    input  logic       clk,
    input  logic       run,
    input  logic       comp,
    output logic [6:0] code,
    output logic       done
);

    // Each trial settles SETTLE_CYCLES and is judged on one late sample, so the
    // result is that of a DC search. A bit is kept while comp is high.

    logic [2:0] bit_index;
    logic [3:0] wait_count;
    logic [6:0] decided;

    always_comb
        decided = comp ? code : code & ~(7'd1 << bit_index);

    always_ff @(posedge clk or negedge run)
        if (!run) begin
            bit_index  <= 3'd6;
            wait_count <= '0;
            code       <= 7'd64;
            done       <= 1'b0;
        end else if (!done) begin
            if (wait_count != SETTLE_CYCLES - 1) begin
                wait_count <= wait_count + 1'b1;
            end else begin
                wait_count <= '0;
                if (bit_index == 3'd0) begin
                    code <= decided;
                    done <= 1'b1;
                end else begin
                    code      <= decided | (7'd1 << (bit_index - 1'b1));
                    bit_index <= bit_index - 1'b1;
                end
            end
        end

endmodule
