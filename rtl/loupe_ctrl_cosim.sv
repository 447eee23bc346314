// ============================================================================
// loupe_ctrl_cosim.sv      Controller wrapper for ngspice d_cosim
// ============================================================================

`timescale 1ns / 1ps

// d_cosim maps the first bit of each XSPICE vector to the MSB of the port,
// so the instance lists [hit rst_n clk] and [hiten done cal code6 .. code0].

module loupe_ctrl_cosim (
    input  wire [2:0] inputs,
    output wire [9:0] outputs
);

    loupe_ctrl core (
        .clk   (inputs[0]),
        .rst_n (inputs[1]),
        .hit   (inputs[2]),
        .code  (outputs[6:0]),
        .cal   (outputs[7]),
        .done  (outputs[8]),
        .hiten (outputs[9])
    );

endmodule
