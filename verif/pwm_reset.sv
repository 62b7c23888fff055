// PWM generator reset test
`timescale 1ns/1ps

module pwm_reset;

    localparam real PERIOD = 50.0;

    // Start every input unknown, as at power-up
    logic       clk = 1'bx;
    logic       rst = 1'bx;
    logic [3:0] duty = 4'bxxxx;
    logic       pwm;

    pwm_gen dut (
        .clk  (clk),
        .rst  (rst),
        .duty (duty),
        .pwm  (pwm)
    );

    int samples = 0;
    int unknown_outputs = 0;
    bit checking = 1'b0;

    task automatic check(input string where);
        samples++;
        if ($isunknown(pwm)) begin
            unknown_outputs++;
            if (unknown_outputs <= 20)
                $display("unknown pwm %b at %0t (%s): rst %b, duty %b, clk %b",
                         pwm, $time, where, rst, duty, clk);
        end
    endtask

    // Sample just before and just after every clock edge once reset has been asserted
    always @(clk) begin
        if (checking) begin
            #1 check("after edge");
            #(PERIOD / 2 - 2) check("before edge");
        end
    end

    task automatic clocks(input int count);
        repeat (count) begin
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
        end
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        $display("pwm_reset: power-up with clk, rst and duty unknown");
        #(PERIOD);
        clk = 1'b0;
        #(PERIOD / 2) clk = 1'bx;
        #(PERIOD / 2) clk = 1'b0;

        $display("pwm_reset: reset asserted with the clock stopped and duty unknown");
        #3 rst = 1'b1;
        #1 checking = 1'b1;
        check("reset asserted");
        #(PERIOD) check("reset held, no clock");

        $display("pwm_reset: clocks with reset held and duty unknown");
        clocks(4);

        $display("pwm_reset: clocks with reset held and duty set");
        #5 duty = 4'd9;
        clocks(4);

        $display("pwm_reset: reset released, 40 clocks");
        #5 rst = 1'b0;
        clocks(40);

        $display("pwm_reset: reset asserted again in mid-run, with the clock running");
        #7 rst = 1'b1;
        #1 check("reset asserted in mid-run");
        clocks(3);
        #5 rst = 1'b0;
        clocks(40);

        // Cover the same sequence with every duty held known from power-up
        $display("pwm_reset: every duty from reset");
        for (int value = 0; value < 16; value++) begin
            #5 duty = value[3:0];
            rst = 1'b1;
            #1 check("reset asserted");
            clocks(2);
            #5 rst = 1'b0;
            clocks(17);
        end

        #(PERIOD);
        $display("pwm_reset: %0d samples checked", samples);
        if (samples == 0)
            unknown_outputs++;
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
