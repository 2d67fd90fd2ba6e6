`timescale 1ns / 1ps

module lismon_seq_tb;

    localparam int START_CYCLES  = 7;
    localparam int SETTLE_CYCLES = 20;
    localparam int CYCLE_LIMIT   = 60000;
    localparam int SHOWN_LIMIT   = 20;

    localparam int P_SLEEP  = 0;
    localparam int P_START  = 1;
    localparam int P_SETTLE = 2;
    localparam int P_HOLD   = 3;
    localparam int P_READY  = 4;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic wake = 1'b0;
    logic enable, preset, clamp, track, ready;

    int seed = 1;
    int cycles = 0;
    int checks = 0;
    int failures = 0;

    always #50 clk = ~clk;

    lismon_seq #(
        .START_CYCLES (START_CYCLES),
        .SETTLE_CYCLES(SETTLE_CYCLES)
    ) dut (
        .clk   (clk),
        .rst_n (rst_n),
        .wake  (wake),
        .enable(enable),
        .preset(preset),
        .clamp (clamp),
        .track (track),
        .ready (ready)
    );

    // Wake as the synchroniser sees it: the run of rising clk edges at which it was high, counted
    // from the latest edge back. Outputs after edge m follow from the run at edge m - 2 alone, with
    // no model of the phases: ready exactly when the run covers a whole sequence, and sleep when the
    // run is zero.
    localparam int FULL_RUN = START_CYCLES + SETTLE_CYCLES + 2;

    int seen_run[3];

    // reference model
    logic [1:0] model_reset;
    logic [1:0] model_wake;
    int         model_phase;
    int         model_elapsed;

    function automatic logic [4:0] phase_outputs(int phase);
        // {enable, preset, clamp, track, ready}
        case (phase)
            P_SLEEP:  return 5'b01000;
            P_START:  return 5'b11110;
            P_SETTLE: return 5'b10010;
            P_HOLD:   return 5'b10000;
            P_READY:  return 5'b01001;
            default:  return 5'bxxxxx;
        endcase
    endfunction

    function automatic string phase_name(int phase);
        case (phase)
            P_SLEEP:  return "sleep";
            P_START:  return "start";
            P_SETTLE: return "settle";
            P_HOLD:   return "hold";
            P_READY:  return "ready";
            default:  return "?";
        endcase
    endfunction

    // coverage
    int visits[5];
    int aborts[5];

    task automatic enter(int phase);
        if (phase == P_SLEEP && model_phase != P_SLEEP && model_phase != P_READY)
            aborts[model_phase]++;
        visits[phase]++;
        model_phase   = phase;
        model_elapsed = 1;
    endtask

    always @(posedge clk or negedge rst_n) begin
        seen_run[2] = seen_run[1];
        seen_run[1] = seen_run[0];
        seen_run[0] = wake === 1'b1 ? seen_run[0] + 1 : 0;
        if (!rst_n || !model_reset[1])
            seen_run = '{0, 0, 0};

        if (!rst_n) begin
            model_reset = 2'b00;
            model_wake  = 2'b00;
            model_phase = P_SLEEP;
        end else begin
            if (model_reset[1]) begin
                logic request;
                request = model_wake[1];
                case (model_phase)
                    P_SLEEP:
                        if (request) enter(P_START);
                    P_START:
                        if (!request) enter(P_SLEEP);
                        else if (model_elapsed == START_CYCLES) enter(P_SETTLE);
                        else model_elapsed++;
                    P_SETTLE:
                        if (!request) enter(P_SLEEP);
                        else if (model_elapsed == SETTLE_CYCLES) enter(P_HOLD);
                        else model_elapsed++;
                    P_HOLD:
                        enter(request ? P_READY : P_SLEEP);
                    P_READY:
                        if (!request) enter(P_SLEEP);
                endcase
                model_wake = {model_wake[0], wake};
            end
            model_reset = {model_reset[0], 1'b1};
        end
    end

    // sequence check
    task automatic check_sequence();
        logic ready_expected;
        ready_expected = seen_run[2] >= FULL_RUN;
        checks++;
        if (ready !== ready_expected) begin
            failures++;
            if (failures <= SHOWN_LIMIT)
                $display("ready = %b at %0t after a wake run of %0d edges, expected %b",
                         ready, $realtime, seen_run[2], ready_expected);
        end
        if (seen_run[2] == 0) begin
            checks++;
            if ({enable, preset, clamp, track, ready} !== phase_outputs(P_SLEEP)) begin
                failures++;
                if (failures <= SHOWN_LIMIT)
                    $display("not asleep at %0t, two edges after wake was seen low", $realtime);
            end
        end
    endtask

    // The gated clock may rise only with clk, and never while the sequencer is settled in Sleep or
    // in Ready with wake high. Settled is judged at the falling edge of clk, and the sequencer is
    // given one edge that changes nothing to close its gate. A wake or reset edge opens it again.
    int settled = 0;
    int gated_edges = 0;

    always @(negedge clk)
        if (rst_n === 1'b1 && model_reset[1]
                && (model_phase == P_SLEEP && seen_run[0] + seen_run[1] + seen_run[2] == 0 && wake === 1'b0
                    || model_phase == P_READY && seen_run[2] >= FULL_RUN && seen_run[0] > seen_run[2]
                       && wake === 1'b1))
            settled++;
        else
            settled = 0;

    always @(wake or rst_n)
        settled = 0;

    always @(posedge dut.gated_clk) begin
        if (clk !== 1'b1) begin
            failures++;
            $display("gated clock rose at %0t while clk was low", $realtime);
        end
        if (settled >= 2) begin
            gated_edges++;
            if (gated_edges <= SHOWN_LIMIT)
                $display("gated clock rose at %0t with the sequencer settled in %s",
                         $realtime, phase_name(model_phase));
        end
    end

    // comparison
    task automatic compare(string where);
        logic [4:0] expected, seen;
        expected = phase_outputs(model_phase);
        seen     = {enable, preset, clamp, track, ready};
        checks++;
        if (seen !== expected) begin
            failures++;
            if (failures <= SHOWN_LIMIT)
                $display("mismatch at %0t (%s, %s): enable preset clamp track ready = %b, expected %b",
                         $realtime, where, phase_name(model_phase), seen, expected);
        end
    endtask

    always @(negedge clk) begin
        compare("cycle");
        check_sequence();
        cycles++;
        if (cycles > CYCLE_LIMIT) begin
            $display("time-out after %0d cycles", cycles);
            $fatal(1);
        end
    end

    always @(negedge rst_n) begin
        #1 compare("reset");
    end

    // stimulus
    task automatic idle(int count);
        repeat (count) @(posedge clk);
    endtask

    // Input edges are kept at least 1 ns away from a rising clk edge, so the
    // model and the design never race for the same sample.
    task automatic at_random_phase();
        @(posedge clk);
        #(1.0 + ($unsigned($random(seed)) % 98000) / 1000.0);
    endtask

    task automatic off_edge_delay(int picoseconds);
        longint target;
        target = longint'($realtime * 1000.0) + picoseconds;
        if ((target - 50000) % 100000 < 1000 || (target - 50000) % 100000 > 99000)
            picoseconds += 2000;
        #(picoseconds / 1000.0);
    endtask

    task automatic set_wake(logic value);
        at_random_phase();
        wake = value;
    endtask

    task automatic pulse_reset(int count);
        at_random_phase();
        rst_n = 1'b0;
        idle(count);
        at_random_phase();
        rst_n = 1'b1;
    endtask

    task automatic await_ready(int limit);
        int waited = 0;
        while (ready !== 1'b1 && waited < limit) begin
            @(posedge clk);
            waited++;
        end
        if (ready !== 1'b1) begin
            failures++;
            $display("ready never rose by %0t", $realtime);
        end
    endtask

    function automatic int random_range(int low, int high);
        return low + $unsigned($random(seed)) % (high - low + 1);
    endfunction

    localparam int RUN_CYCLES = START_CYCLES + SETTLE_CYCLES + 1;

    // pulse and gap widths in ns: 0.5, 1, 1.5 and 2.5 periods
    function automatic realtime width(int index);
        case (index)
            0:       return 50.0;
            1:       return 100.0;
            2:       return 150.0;
            default: return 250.0;
        endcase
    endfunction

    int stepped = 0;

    task automatic after_rising_edge(int nanoseconds);
        @(posedge clk);
        #(nanoseconds);
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // power-on reset
        idle(3);
        at_random_phase();
        rst_n = 1'b1;
        idle(5);

        // normal wake
        repeat (4) begin
            set_wake(1'b1);
            await_ready(RUN_CYCLES + 5);
            idle(random_range(1, 10));
            set_wake(1'b0);
            idle(random_range(3, 10));
        end

        // early wake fall, through start, settle and hold
        for (int hold_for = 0; hold_for <= RUN_CYCLES + 2; hold_for++) begin
            set_wake(1'b1);
            idle(hold_for);
            set_wake(1'b0);
            idle(random_range(3, 8));
        end

        // wake held high after ready
        repeat (3) begin
            set_wake(1'b1);
            await_ready(RUN_CYCLES + 5);
            idle(3 * RUN_CYCLES);
            set_wake(1'b0);
            idle(random_range(2, 6));
        end

        // reset in the middle of a cycle, wake kept high or dropped
        for (int at = 1; at <= RUN_CYCLES + 4; at += 3) begin
            set_wake(1'b1);
            idle(at);
            pulse_reset(random_range(1, 4));
            if (at % 2 == 0)
                set_wake(1'b0);
            idle(RUN_CYCLES + 6);
            set_wake(1'b0);
            idle(4);
        end

        // back-to-back wakes
        repeat (6) begin
            set_wake(1'b1);
            await_ready(RUN_CYCLES + 5);
            set_wake(1'b0);
            idle(random_range(0, 2));
        end
        idle(4);

        // short wake pulses and gaps
        repeat (40) begin
            wake = 1'b1;
            off_edge_delay(random_range(5000, 250000));
            wake = 1'b0;
            off_edge_delay(random_range(5000, 250000));
        end
        idle(4);

        // pulses and gaps of 0.5, 1, 1.5 and 2.5 periods, both edges stepped across a period
        for (int width_index = 0; width_index < 4; width_index++)
            for (int step = 0; step < 15; step++) begin
                int offset;
                offset = step < 14 ? 2 + 7 * step : 99;
                stepped++;

                // in sleep
                after_rising_edge(offset);
                wake = 1'b1;
                #(width(width_index));
                wake = 1'b0;
                idle(6);

                // in ready, wake held high
                set_wake(1'b1);
                await_ready(RUN_CYCLES + 5);
                idle(3);
                after_rising_edge(offset);
                wake = 1'b0;
                #(width(width_index));
                wake = 1'b1;
                idle(RUN_CYCLES + 6);
                if (ready !== 1'b1) begin
                    failures++;
                    $display("not ready at %0t with wake high since the gap", $realtime);
                end
                set_wake(1'b0);
                idle(6);
            end
        $display("stepped pulses and gaps: %0d", stepped);

        // random soak
        repeat (300) begin
            set_wake(~wake);
            idle(random_range(0, RUN_CYCLES + 8));
            if (random_range(0, 39) == 0)
                pulse_reset(random_range(1, 3));
        end
        set_wake(1'b0);
        idle(8);

        // a sequence the stimulus never reached counts as a failure
        for (int phase = P_START; phase <= P_READY; phase++)
            if (visits[phase] == 0) begin
                failures++;
                $display("phase %s never entered", phase_name(phase));
            end
        for (int phase = P_START; phase <= P_HOLD; phase++)
            if (aborts[phase] == 0) begin
                failures++;
                $display("no abort from %s", phase_name(phase));
            end
        $display("entered: start %0d, settle %0d, hold %0d, ready %0d",
                 visits[P_START], visits[P_SETTLE], visits[P_HOLD], visits[P_READY]);
        $display("aborted: start %0d, settle %0d, hold %0d",
                 aborts[P_START], aborts[P_SETTLE], aborts[P_HOLD]);
        if (stepped < 4 * 10) begin
            failures++;
            $display("only %0d stepped pulses and gaps", stepped);
        end
        if (gated_edges > 0) begin
            failures++;
            $display("gated clock rose %0d times in settled Sleep or Ready", gated_edges);
        end
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
