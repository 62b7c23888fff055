// PWM generator wrapper for d_cosim
`timescale 1ns/1ps

// vlnggen reorders separate ports, so the inputs travel as one vector
module pwm_gen_cosim (
    input  logic [5:0] in,
    output logic [0:0] out
);

    pwm_gen generator (
        .clk  (in[5]),
        .rst  (in[4]),
        .duty (in[3:0]),
        .pwm  (out[0])
    );

endmodule
