`timescale 1ns / 1ps

module lismon_seq_tb;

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

    // product counts, as the rtl sets them
    int START_CYCLES  = dut.sequencer.START_CYCLES;
    int SETTLE_CYCLES = dut.sequencer.SETTLE_CYCLES;
    int RUN_CYCLES    = START_CYCLES + SETTLE_CYCLES + 1;

    // Wake as the synchronisers see it: the run of rising clk edges at which wake and rst_n were high
    // with no fall between, counted from the latest edge back. Outputs after edge m follow from the run
    // at edge m - 2 alone, with no model of the phases. The reset synchroniser fills on the same edges
    // as the wake synchroniser, and the rail's rise adds one edge to a whole sequence when it spans one.
    int FULL_RUN = START_CYCLES + SETTLE_CYCLES;

    int seen_run[3];
    logic run_broken = 1'b1;
    realtime wake_rose_at, rail_rose_at, live_rose_at;
    always @(posedge wake) wake_rose_at = $realtime;
    always @(posedge dut.rail) rail_rose_at = $realtime;
    always @(negedge dut.power.iso) live_rose_at = $realtime;

    always @(negedge wake or negedge rst_n)
        run_broken = 1'b1;

    // reference model
    logic [1:0] model_reset;
    logic [1:0] model_wake;
    int         model_phase;
    int         model_elapsed;
    logic       model_hold = 1'b0;

    function automatic logic model_request();
        return wake === 1'b1 && rst_n === 1'b1;
    endfunction

    // The rail belongs to the bench, so the model reads it.
    function automatic logic model_run();
        return model_request() && !model_hold && dut.rail === 1'b1;
    endfunction

    function automatic logic model_isolated();
        return !model_run() || model_reset[1] !== 1'b1;
    endfunction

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

    // power down: every wake starts from reset
    task automatic model_power_down();
        model_reset = 2'b00;
        model_wake  = 2'b00;
        if (model_phase != P_SLEEP)
            enter(P_SLEEP);
    endtask

    always @(wake or rst_n or dut.rail) begin
        if (!model_request())
            model_hold = 1'b0;
        if (!model_run())
            model_power_down();
    end

    always @(posedge clk) begin
        seen_run[2] = seen_run[1];
        seen_run[1] = seen_run[0];
        if (wake !== 1'b1 || rst_n !== 1'b1)
            seen_run[0] = 0;
        else
            seen_run[0] = run_broken ? 1 : seen_run[0] + 1;
        run_broken  = 1'b0;

        if (model_run()) begin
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
            end
            model_wake = {model_wake[0], wake};
            model_reset = {model_reset[0], 1'b1};

            // the ready hold takes ready and the rail goes off
            if (model_phase == P_READY) begin
                model_hold = 1'b1;
                model_power_down();
            end
        end
    end

    // sequence check
    task automatic check_sequence();
        checks++;
        if (seen_run[2] < FULL_RUN + 2 && ready !== 1'b0
                || seen_run[0] >= FULL_RUN + 5 && !run_broken && wake === 1'b1 && rst_n === 1'b1 && ready !== 1'b1) begin
            failures++;
            if (failures <= SHOWN_LIMIT)
                $display("ready = %b at %0t after a wake run of %0d edges, a whole sequence takes %0d or %0d (wake %0t rail %0t release %0t)",
                         ready, $realtime, seen_run[2], FULL_RUN + 2, FULL_RUN + 3, wake_rose_at, rail_rose_at, live_rose_at);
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

    // The sequencer's clock may rise only with clk while the rail is on, and once more as it stops high
    // at the instant the reset is asserted. The sequencer's own gate may rise only with that clock.
    realtime reset_asserted_at = -1.0;
    int      stray_edges = 0;

    always @(negedge dut.seq_rst_n)
        reset_asserted_at = $realtime;

    always @(posedge dut.seq_clk) begin
        #0.001;
        if (clk !== 1'b1 && !(dut.seq_rst_n === 1'b0 && reset_asserted_at > $realtime - 0.0015)) begin
            stray_edges++;
            if (stray_edges <= SHOWN_LIMIT)
                $display("sequencer clock rose at %0t with clk low and the reset released (rail %b header_off %b cells %b)",
                         $realtime, dut.rail, dut.header_off, dut.cells_powered);
        end
    end

    always @(posedge dut.sequencer.gated_clk)
        if (dut.cells_powered === 1'b1 && dut.seq_clk !== 1'b1) begin
            stray_edges++;
            if (stray_edges <= SHOWN_LIMIT)
                $display("gated clock rose at %0t while the sequencer's clock was low", $realtime);
        end

    // clock stopped while the rail is off
    int clock_while_off = 0;

    always @(dut.seq_clk)
        if (dut.header_off === 1'b1 && dut.rail === 1'b0 && $realtime > 0) begin
            clock_while_off++;
            if (clock_while_off <= SHOWN_LIMIT)
                $display("sequencer clock moved at %0t with the rail off", $realtime);
        end

    // reset every time the rail comes up
    int releases = 0;
    int dirty_releases = 0;

    always @(posedge dut.seq_rst_n) begin
        releases++;
        if (dut.rail !== 1'b1 || dut.sequencer.reset_sync !== 2'b00 || dut.sequencer.phase !== phase_outputs(P_SLEEP)
                || dut.sequencer.count !== '0) begin
            dirty_releases++;
            if (dirty_releases <= SHOWN_LIMIT)
                $display("reset released at %0t with the rail %b and the sequencer not in reset",
                         $realtime, dut.rail);
        end
    end

    // Isolation: while the sequencer is off or not yet out of reset, the outputs sit at their Sleep
    // values and ready follows the hold alone, and ready is low at once whenever wake or rst_n is
    // low. Sampled 10 ps after any change, so that a zero-delay race between gates does not count and
    // a pulse of any real width does.
    int isolation_errors = 0;
    int output_changes_isolated = 0;

    always @(enable or preset or clamp or track or ready or wake or rst_n or dut.rail or dut.header_off
             or dut.power.iso) begin
        #0.01;
        if ($realtime > 1.0)
            check_isolation();
    end

    task automatic check_isolation();
        logic [4:0] seen;
        seen = {enable, preset, clamp, track, ready};
        if ($isunknown(seen)) begin
            isolation_errors++;
            if (isolation_errors <= SHOWN_LIMIT)
                $display("unknown output at %0t: enable preset clamp track ready = %b", $realtime, seen);
        end
        if (dut.power.iso !== 1'b0 && seen[4:1] !== 4'b0100) begin
            isolation_errors++;
            if (isolation_errors <= SHOWN_LIMIT)
                $display("output moved at %0t while isolated: enable preset clamp track = %b", $realtime, seen[4:1]);
        end
        if ((wake !== 1'b1 || rst_n !== 1'b1) && ready !== 1'b0) begin
            isolation_errors++;
            if (isolation_errors <= SHOWN_LIMIT)
                $display("ready high at %0t with wake %b and rst_n %b", $realtime, wake, rst_n);
        end
    endtask

    // ready is set by the sequencer's ready alone
    int stray_ready = 0;

    always @(posedge ready)
        if (dut.seq_ready !== 1'b1) begin
            stray_ready++;
            $display("ready rose at %0t without the sequencer's ready", $realtime);
        end

    // the release of the isolation changes no output, because the sequencer leaves reset in Sleep
    always @(negedge dut.power.iso) begin
        logic [4:0] previous;
        previous = {enable, preset, clamp, track, ready};
        #0.01;
        if ({enable, preset, clamp, track, ready} !== previous || previous[4:1] !== 4'b0100) begin
            isolation_errors++;
            $display("outputs %b before and %b after the isolation released at %0t", previous,
                     {enable, preset, clamp, track, ready}, $realtime);
        end
    end

    // aborts while the rail rises and while the reset synchroniser runs
    int aborts_rail = 0;
    int aborts_reset = 0;

    always @(negedge wake)
        if (dut.header_off === 1'b0 && dut.rail !== 1'b1)
            aborts_rail++;
        else if (dut.header_off === 1'b0 && dut.power.iso === 1'b1)
            aborts_reset++;

    // comparison
    task automatic compare(string where);
        logic [4:0] expected, seen;
        expected = model_isolated() ? {4'b0100, model_hold} : phase_outputs(model_phase);
        seen     = {enable, preset, clamp, track, ready};
        checks++;
        if (seen !== expected) begin
            failures++;
            if (failures <= SHOWN_LIMIT)
                $display("mismatch at %0t (%s, %s%s): enable preset clamp track ready = %b, expected %b",
                         $realtime, where, phase_name(model_phase), model_isolated() ? ", isolated" : "",
                         seen, expected);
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

    // rail rise times of 10 to 80 ns and fall times of 2 to 200 ns, drawn for the next wake
    always @(negedge wake) begin
        dut.rise_ns = 10.0 + $unsigned($random(seed)) % 70;
        dut.fall_ns = 2.0 + $unsigned($random(seed)) % 198;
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

    // the rail's rise and the two synchronisers, which fill together
    localparam int POWER_UP_CYCLES = 3;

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
    int ready_hold_cleared = 0;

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
            await_ready(RUN_CYCLES + POWER_UP_CYCLES + 5);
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
            await_ready(RUN_CYCLES + POWER_UP_CYCLES + 5);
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
            idle(RUN_CYCLES + POWER_UP_CYCLES + 6);
            set_wake(1'b0);
            idle(4);
        end

        // reset in Ready with wake held high clears the hold, and the released reset starts a new wake
        repeat (4) begin
            set_wake(1'b1);
            await_ready(RUN_CYCLES + POWER_UP_CYCLES + 5);
            idle(random_range(1, 5));
            at_random_phase();
            rst_n = 1'b0;
            #0.5;
            if (ready === 1'b0)
                ready_hold_cleared++;
            idle(random_range(1, 3));
            at_random_phase();
            rst_n = 1'b1;
            await_ready(RUN_CYCLES + POWER_UP_CYCLES + 5);
            set_wake(1'b0);
            idle(4);
        end

        // back-to-back wakes
        repeat (6) begin
            set_wake(1'b1);
            await_ready(RUN_CYCLES + POWER_UP_CYCLES + 5);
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
                await_ready(RUN_CYCLES + POWER_UP_CYCLES + 5);
                idle(3);
                after_rising_edge(offset);
                wake = 1'b0;
                #(width(width_index));
                wake = 1'b1;
                idle(RUN_CYCLES + POWER_UP_CYCLES + 6);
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
        if (aborts_rail == 0 || aborts_reset == 0) begin
            failures++;
            $display("no abort while the rail rose (%0d) or the reset synchroniser ran (%0d)",
                     aborts_rail, aborts_reset);
        end
        $display("aborted while the rail rose: %0d, in the reset synchroniser: %0d", aborts_rail, aborts_reset);
        $display("rail rises: %0d, reset releases: %0d", dut.rail_rises, releases);
        if (releases == 0 || dirty_releases > 0) begin
            failures++;
            $display("%0d of %0d reset releases found the sequencer out of reset", dirty_releases, releases);
        end
        if (ready_hold_cleared == 0) begin
            failures++;
            $display("no reset cleared the ready hold with wake high");
        end
        failures += stray_edges + clock_while_off + isolation_errors + stray_ready;
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
