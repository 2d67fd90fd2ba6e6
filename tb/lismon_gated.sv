`timescale 1ns / 1ps

// The always-on part and the sequencer with a model of the switched rail. While the rail is down the
// sequencer's flops lose their state and every sequencer output and input is unknown.
module lismon_gated (
    input  logic clk,
    input  logic rst_n,
    input  logic wake,
    output logic enable,
    output logic preset,
    output logic clamp,
    output logic track,
    output logic ready
);

    // rail timing, set by the testbench
    realtime rise_ns = 30.0;
    realtime fall_ns = 2.0;

    logic header_off, seq_clk, seq_rst_n;
    logic seq_enable, seq_preset, seq_clamp, seq_track, seq_ready, seq_live;
    logic raw_enable, raw_preset, raw_clamp, raw_track, raw_ready, raw_live;

    // rail model: cells work from half the rise, the sense sees the rail at the end of it
    logic on_for_half = 1'b0, on_for_rise = 1'b0;
    logic cells_powered, rail;

    // The rise is stretched to end at least 1.5 ns away from a rising edge of the bench's clk (edges at
    // 50 ns plus multiples of 100 ns), so that the reference model never races the rail sense.
    function automatic realtime rise_delay();
        realtime phase;
        phase = $realtime + rise_ns - 50.0;
        phase = phase - 100.0 * $floor(phase / 100.0);
        if (phase < 1.5)
            return rise_ns + 1.5 - phase;
        if (phase > 98.5)
            return rise_ns + 101.5 - phase;
        return rise_ns;
    endfunction

    int header_changes = 0;

    task automatic rail_rise(int change, realtime rise);
        #(rise / 2);
        if (change == header_changes)
            on_for_half = 1'b1;
        #(rise / 2);
        if (change == header_changes)
            on_for_rise = 1'b1;
    endtask

    task automatic rail_fall(int change);
        #(fall_ns);
        if (change == header_changes) begin
            on_for_half = 1'b0;
            on_for_rise = 1'b0;
        end
    endtask

    always @(header_off) begin
        header_changes++;
        if (header_off === 1'b0)
            fork
                rail_rise(header_changes, rise_delay());
            join_none
        else
            fork
                rail_fall(header_changes);
            join_none
    end

    assign cells_powered = on_for_half;
    assign rail          = on_for_rise;

    int rail_rises = 0;

    always @(posedge rail)
        rail_rises++;

    // state lost with the rail
    always @(negedge cells_powered) begin
        sequencer.reset_sync = 'x;
        sequencer.wake_sync  = 'x;
        sequencer.phase      = 'x;
        sequencer.count      = 'x;
        sequencer.idle       = 'x;
    end

    lismon_power power (
        .clk       (clk),
        .rst_n     (rst_n),
        .wake      (wake),
        .rail      (rail),
        .seq_enable(seq_enable),
        .seq_preset(seq_preset),
        .seq_clamp (seq_clamp),
        .seq_track (seq_track),
        .seq_ready (seq_ready),
        .seq_live  (seq_live),
        .header_off(header_off),
        .seq_clk   (seq_clk),
        .seq_rst_n (seq_rst_n),
        .enable    (enable),
        .preset    (preset),
        .clamp     (clamp),
        .track     (track),
        .ready     (ready)
    );

    // an unpowered cell neither drives nor reads
    logic powered_clk, powered_rst_n, powered_wake;

    assign powered_clk   = cells_powered ? seq_clk : 1'bx;
    assign powered_rst_n = cells_powered ? seq_rst_n : 1'bx;
    assign powered_wake  = cells_powered ? wake : 1'bx;

    lismon_seq sequencer (
        .clk   (powered_clk),
        .rst_n (powered_rst_n),
        .wake  (powered_wake),
        .enable(raw_enable),
        .preset(raw_preset),
        .clamp (raw_clamp),
        .track (raw_track),
        .ready (raw_ready),
        .live  (raw_live)
    );

    assign seq_enable = cells_powered ? raw_enable : 1'bx;
    assign seq_preset = cells_powered ? raw_preset : 1'bx;
    assign seq_clamp  = cells_powered ? raw_clamp : 1'bx;
    assign seq_track  = cells_powered ? raw_track : 1'bx;
    assign seq_ready  = cells_powered ? raw_ready : 1'bx;
    assign seq_live   = cells_powered ? raw_live : 1'bx;

endmodule
