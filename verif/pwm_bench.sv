// PWM generator testbench
`timescale 1ns/1ps

module pwm_bench;

    localparam real PERIOD = 50.0;
    localparam int SEED = 20261;

    logic       clk = 1'b0;
    logic       rst = 1'b1;
    logic [3:0] duty = 4'd0;
    logic       pwm;

    pwm_gen dut (
        .clk  (clk),
        .rst  (rst),
        .duty (duty),
        .pwm  (pwm)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Reference model
    //
    // After reset is released, clock edge n (n = 0, 1, 2, ...) sets pwm to
    // (n mod 16) < duty, where duty is the value held at that edge. A period
    // therefore starts on the first edge after reset, and a new duty takes
    // effect at the next edge, in the middle of a period, without waiting for
    // the period to end. While reset is asserted, pwm is 0 at once.
    int edges = 0;
    logic expected = 1'b0;

    always @(posedge clk or posedge rst) begin
        if (rst) begin
            edges    <= 0;
            expected <= 1'b0;
        end else begin
            expected <= (edges % 16) < int'(duty);
            edges    <= edges + 1;
        end
    end

    // Compare every cycle, midway between edges
    int cycles = 0;
    int failures = 0;
    bit [15:0] duties_seen = '0;

    task automatic compare(input string where);
        cycles++;
        if (pwm !== expected) begin
            failures++;
            if (failures <= 20)
                $display("mismatch at %0t (%s): duty %0d, rst %b, edge %0d, pwm %b, expected %b",
                         $time, where, duty, rst, edges, pwm, expected);
        end
    endtask

    always @(negedge clk) begin
        compare("cycle");
        if (!rst)
            duties_seen[duty] = 1'b1;
    end

    // Count the high cycles of every whole period under one duty
    int window_high = 0;
    int window_length = 0;
    int window_duty = -1;
    int windows = 0;
    int window_errors = 0;

    always @(negedge clk) begin
        if (rst || int'(duty) != window_duty || (edges % 16) == 1) begin
            if (window_length == 16 && !rst) begin
                windows++;
                if (window_high != window_duty)
                    window_errors++;
            end
            window_high = 0;
            window_length = 0;
            window_duty = rst ? -1 : int'(duty);
        end
        if (!rst && edges > 0 && pwm === 1'b1)
            window_high++;
        if (!rst && edges > 0)
            window_length++;
    end

    // Drive the inputs away from the rising edge
    task automatic run(input int count);
        repeat (count) @(posedge clk);
        @(negedge clk);
    endtask

    task automatic set_duty(input int value);
        @(negedge clk);
        #5 duty = value[3:0];
    endtask

    // Assert reset between edges and check that pwm clears before the next edge
    task automatic reset_between_edges(input int hold);
        @(negedge clk);
        #7 rst = 1'b1;
        #1 compare("reset asserted");
        run(hold);
        #5 rst = 1'b0;
    endtask

    int value;
    integer seed = SEED;

    initial begin
        $timeformat(-9, 1, " ns", 0);
        $display("pwm_bench: reset");
        run(3);
        #5 rst = 1'b0;

        $display("pwm_bench: every duty from reset, three periods each");
        for (int d = 0; d < 16; d++) begin
            set_duty(d);
            reset_between_edges(2);
            run(48);
        end

        $display("pwm_bench: every duty without reset, in rising and falling order");
        for (int d = 0; d < 16; d++) begin
            set_duty(d);
            run(32);
        end
        for (int d = 15; d >= 0; d--) begin
            set_duty(d);
            run(32);
        end

        $display("pwm_bench: duty changes at random phases");
        for (int step = 0; step < 200; step++) begin
            value = $unsigned($random(seed)) % 16;
            set_duty(value);
            run(1 + $unsigned($random(seed)) % 23);
        end

        $display("pwm_bench: reset in mid-run");
        for (int step = 0; step < 20; step++) begin
            set_duty(1 + $unsigned($random(seed)) % 15);
            run(5 + step);
            reset_between_edges(step % 3);
            run(20);
        end

        // Pulse reset for a few nanoseconds inside one low clock phase
        $display("pwm_bench: short reset pulses");
        for (int step = 0; step < 8; step++) begin
            set_duty(15 - step);
            run(7 + step);
            #3 rst = 1'b1;
            #2 compare("reset pulse");
            #2 rst = 1'b0;
            run(40);
        end

        $display("pwm_bench: %0d cycles compared, %0d of them wrong", cycles, failures);
        $display("pwm_bench: %0d whole periods counted, %0d with the wrong high count", windows, window_errors);

        // Count wrong periods, an uncovered duty and a run without whole periods as failures too
        failures += window_errors;
        if (duties_seen != 16'hffff) begin
            $display("pwm_bench: duties not covered: %b", ~duties_seen);
            failures++;
        end
        if (windows == 0)
            failures++;
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
