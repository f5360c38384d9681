`timescale 1ns / 1ps

// d_cosim wrapper with one input and one output vector
module column_fsm_cosim (
    input  logic [12:0] inputs,
    output logic [8:0]  outputs
);

    // The internal arm is brought out for the benches alone, which measure
    // the arming margin against it. It is no port of column_fsm.
    assign outputs[8] = fsm.arm;

    // d_cosim lists the nodes of a vector from its most significant bit down.
    column_fsm fsm (
        .clk       (inputs[12]),
        .rst_n     (inputs[11]),
        .pd        (inputs[10]),
        .strobe    (inputs[9]),
        .out       (inputs[8]),
        .a         (inputs[7:4]),
        .ab        (inputs[3:0]),
        .nrech     (outputs[7]),
        .addr      (outputs[6:3]),
        .event_o   (outputs[2]),
        .collision (outputs[1]),
        .ready     (outputs[0])
    );

endmodule
