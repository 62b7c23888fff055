// PWM test stimulus generator
`timescale 1ns/1ps

module pwm_gen (
    input  logic       clk,
    input  logic       rst,
    input  logic [3:0] duty,
    output logic       pwm
);

    logic [3:0] count;

    // Count the 16-sample period and compare with the duty
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            count <= 4'd0;
            pwm   <= 1'b0;
        end else begin
            count <= count + 4'd1;
            pwm   <= count < duty;
        end
    end

endmodule
