`timescale 1ns / 1ps

module lismon_seq_reset_tb;

    logic clk = 1'b0;
    logic clock_on = 1'b0;
    logic rst_n;
    logic wake;
    logic enable, preset, clamp, track, ready;

    // product counts as the rtl sets them, and the power-up's four edges
    int START_CYCLES = dut.sequencer.START_CYCLES;
    int RUN_CYCLES   = START_CYCLES + dut.sequencer.SETTLE_CYCLES + 1 + 4;

    int checks = 0;
    int unknown_outputs = 0;

    always #50 if (clock_on) clk = ~clk;

    lismon_gated dut (
        .clk   (clk),
        .rst_n (rst_n),
        .wake  (wake),
        .enable(enable),
        .preset(preset),
        .clamp (clamp),
        .track (track),
        .ready (ready)
    );

    task automatic check(string where);
        logic [4:0] seen;
        int         unknown;
        seen    = {enable, preset, clamp, track, ready};
        unknown = 0;
        checks++;
        for (int bit_index = 0; bit_index < 5; bit_index++)
            if (seen[bit_index] !== 1'b0 && seen[bit_index] !== 1'b1)
                unknown++;
        if (unknown > 0)
            $display("unknown output at %0t (%s): enable preset clamp track ready = %b",
                     $realtime, where, seen);
        unknown_outputs += unknown;
    endtask

    task automatic check_cycles(int count, string where);
        repeat (count) begin
            @(negedge clk);
            check(where);
        end
    endtask

    // outputs between the clock edges as well
    always @(enable or preset or clamp or track or ready) begin
        #0.01;
        if ($realtime > 1.0)
            check("output change");
    end

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // power-up with wake high and rst_n low from time 0
        rst_n = 1'b0;
        wake  = 1'b1;
        #1 check("power-up, wake high");
        clock_on = 1'b1;
        check_cycles(4, "in reset, wake high");
        @(posedge clk) #23 rst_n = 1'b1;
        check_cycles(RUN_CYCLES + 6, "wake cycle from reset");
        @(posedge clk) #61 wake = 1'b0;
        check_cycles(6, "back to sleep");

        // power-on reset, inputs known
        rst_n = 1'b1;
        wake  = 1'b0;
        #10 rst_n = 1'b0;
        #1 check("power-on reset");
        check_cycles(4, "in reset");
        @(posedge clk) #23 rst_n = 1'b1;
        check_cycles(8, "after release");

        // one wake cycle
        @(posedge clk) #37 wake = 1'b1;
        check_cycles(RUN_CYCLES + 6, "wake cycle");
        @(posedge clk) #61 wake = 1'b0;
        check_cycles(6, "back to sleep");

        // reset in the middle of a wake cycle
        @(posedge clk) #12 wake = 1'b1;
        repeat (START_CYCLES + 5) @(posedge clk);
        #44 rst_n = 1'b0;
        #1 check("reset mid-cycle");
        wake = 1'b0;
        check_cycles(3, "in reset");
        @(posedge clk) #71 rst_n = 1'b1;
        check_cycles(8, "after release");

        // wake unknown before reset, known from the reset on
        @(posedge clk) #29 wake = 1'bx;
        repeat (6) @(posedge clk);
        #8 rst_n = 1'b0;
        #1 check("reset with wake unknown");
        wake = 1'b0;
        check_cycles(3, "in reset");
        @(posedge clk) #53 rst_n = 1'b1;
        check_cycles(8, "after release");
        @(posedge clk) #18 wake = 1'b1;
        check_cycles(RUN_CYCLES + 6, "wake cycle");
        @(posedge clk) #66 wake = 1'b0;
        check_cycles(6, "back to sleep");

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
