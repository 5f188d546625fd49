`timescale 1ns/1ps

// d_cosim wrapper: one input vector and one output vector, because vlnggen reorders ports
module umara_seq_cosim (
    input  logic [1:0] din,   // {pd, clk}
    output logic [2:0] dout   // {ready, core_en, bias_en}
);

    umara_seq sequencer (
        .clk(din[0]),
        .pd(din[1]),
        .bias_en(dout[0]),
        .core_en(dout[1]),
        .ready(dout[2])
    );

endmodule
