`timescale 1ns / 1ps

// d_cosim wrapper of hibmon_ctrl with one input vector and one output vector.
module hibmon_ctrl_cosim (
    input  logic [3:0]  inputs,             // clk test sel dout
    output logic [14:0] outputs             // tm_short tm_cal tm_pol rstb done pol word[8:0]
);

    hibmon_ctrl ctrl (
        .clk      (inputs[3]),
        .test     (inputs[2]),
        .sel      (inputs[1]),
        .dout     (inputs[0]),
        .tm_short (outputs[14]),
        .tm_cal   (outputs[13]),
        .tm_pol   (outputs[12]),
        .rstb     (outputs[11]),
        .done     (outputs[10]),
        .pol      (outputs[9]),
        .word     (outputs[8:0])
    );

endmodule
