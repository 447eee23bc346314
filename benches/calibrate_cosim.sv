// ============================================================================
// calibrate_cosim.sv       Controller and reference search for d_cosim
// ============================================================================

`timescale 1ns / 1ps

// d_cosim maps the first bit of each XSPICE vector to the MSB of the port, and
// ngspice runs one Icarus image a simulation, so the controller under test
// and the bench's reference search share this one module.

module calibrate_cosim (
    input  wire [4:0]  inputs,
    output wire [17:0] outputs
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

    reference_search reference (
        .clk   (inputs[0]),
        .run   (inputs[3]),
        .comp  (inputs[4]),
        .code  (outputs[16:10]),
        .done  (outputs[17])
    );

endmodule
