`timescale 1ns / 1ps

module lismon_seq #(
    parameter int START_CYCLES  = 7,
    parameter int SETTLE_CYCLES = 18
) (
    input  logic clk,
    input  logic rst_n,
    input  logic wake,
    output logic enable,
    output logic preset,
    output logic clamp,
    output logic track,
    output logic ready,
    output logic live
);

    localparam int RUN_CYCLES  = START_CYCLES + SETTLE_CYCLES;
    localparam int COUNT_WIDTH = $clog2(RUN_CYCLES);

    // The output flops hold the phase: {enable, preset, clamp, track, ready}
    localparam logic [4:0] SLEEP  = 5'b01000;
    localparam logic [4:0] START  = 5'b11110;
    localparam logic [4:0] SETTLE = 5'b10010;
    localparam logic [4:0] HOLD   = 5'b10000;
    localparam logic [4:0] READY  = 5'b01001;

    logic gated_clk;

    // reset synchroniser
    logic [1:0] reset_sync, reset_sync_next;
    logic       reset_n;

    assign reset_sync_next = {reset_sync[0], 1'b1};

    always_ff @(posedge gated_clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= reset_sync_next;

    assign reset_n = reset_sync[1];

    // The always-on part keeps its isolation until this flop has released the sequencer's reset on a
    // full rail.
    assign live = reset_n;

    // wake synchroniser
    // It is cleared by rst_n itself, not by reset_n, so that it fills on the same two edges as the
    // reset synchroniser: the rail comes up only on a wake, and a serial pair would add 0.2 us.
    logic [1:0] wake_sync, wake_sync_next;
    logic       request;

    assign wake_sync_next = {wake_sync[0], wake};

    always_ff @(posedge gated_clk or negedge rst_n)
        if (!rst_n)
            wake_sync <= 2'b00;
        else
            wake_sync <= wake_sync_next;

    assign request = wake_sync[1];

    // phase and count
    logic [4:0]             phase, phase_next;
    logic [COUNT_WIDTH-1:0] count, count_next;

    always_comb begin
        phase_next = phase;
        count_next = '0;
        case (phase)
            SLEEP:
                if (request)
                    phase_next = START;
            START:
                if (!request)
                    phase_next = SLEEP;
                else begin
                    count_next = count + 1'b1;
                    if (count == COUNT_WIDTH'(START_CYCLES - 1))
                        phase_next = SETTLE;
                end
            SETTLE:
                if (!request)
                    phase_next = SLEEP;
                else if (count == COUNT_WIDTH'(RUN_CYCLES - 1))
                    phase_next = HOLD;
                else
                    count_next = count + 1'b1;
            HOLD:
                phase_next = request ? READY : SLEEP;
            READY:
                if (!request)
                    phase_next = SLEEP;
            default:
                phase_next = SLEEP;
        endcase
    end

    always_ff @(posedge gated_clk or negedge reset_n)
        if (!reset_n) begin
            phase <= SLEEP;
            count <= '0;
        end else begin
            phase <= phase_next;
            count <= count_next;
        end

    assign {enable, preset, clamp, track, ready} = phase;

    // clock gate
    // idle opens the gate as soon as wake differs from the first synchroniser stage, or while the
    // reset synchroniser is not full, through its asynchronous reset. It closes the gate only on an
    // edge at which every other flop had D equal to Q, and it changes just after that edge while clk
    // is high, so the OR never passes a partial edge.
    logic busy;
    logic call_n;
    logic idle;

    // Every flop has D equal to Q exactly when this holds (see the phase table above).
    assign busy = !(reset_sync == 2'b11 && wake_sync == {2{wake}} && count == '0
                    && (phase == SLEEP && !request || phase == READY && request));

    assign call_n = reset_n & (wake == wake_sync[0]);

    always_ff @(posedge gated_clk or negedge call_n)
        if (!call_n)
            idle <= 1'b0;
        else
            idle <= !busy;

    // A kit OR keeps clk away from every flop while idle is high, and its own output stays high.
    sg13g2_or2_1 clock_gate (
        .X(gated_clk),
        .A(clk),
        .B(idle)
    );

endmodule
