`timescale 1ns / 1ps

// Each gate here is drawn by hand in cells/lismon_power.spice, with long PMOS and stacked NMOS for
// low leakage. The modules give the same functions for simulation.

module lismon_inv (
    output logic y,
    input  logic a
);
    assign y = ~a;
endmodule

module lismon_nand2 (
    output logic y,
    input  logic a,
    input  logic b
);
    assign y = ~(a & b);
endmodule

module lismon_nor2 (
    output logic y,
    input  logic a,
    input  logic b
);
    assign y = ~(a | b);
endmodule

module lismon_power (
    input  logic clk,
    input  logic rst_n,
    input  logic wake,
    input  logic rail,
    input  logic seq_enable,
    input  logic seq_preset,
    input  logic seq_clamp,
    input  logic seq_track,
    input  logic seq_ready,
    input  logic seq_live,
    output logic header_off,
    output logic seq_clk,
    output logic seq_rst_n,
    output logic enable,
    output logic preset,
    output logic clamp,
    output logic track,
    output logic ready
);

    logic request_n, hold, hold_n, hold_set_n, hold_set, on, rail_n, run_n, clk_n, iso, iso_n;
    logic enable_n, clamp_n, track_n, preset_n, ready_n;

    // request, cleared by wake low or rst_n low
    lismon_nand2 request_gate (.y(request_n), .a(wake), .b(rst_n));

    // ready hold, an sr latch with the clear dominant
    lismon_nor2 hold_gate (.y(hold), .a(request_n), .b(hold_n));
    lismon_nor2 hold_keep (.y(hold_n), .a(hold), .b(hold_set));

    // header on while requested and not held
    lismon_nor2 on_gate (.y(on), .a(request_n), .b(hold));
    lismon_inv  header_gate (.y(header_off), .a(on));

    // rail sense
    lismon_inv  rail_sense (.y(rail_n), .a(rail));

    // reset held and clock stopped high until the header is on and the rail is up
    lismon_nor2 run_gate (.y(seq_rst_n), .a(header_off), .b(rail_n));
    lismon_inv  run_invert (.y(run_n), .a(seq_rst_n));
    lismon_nor2 clock_gate (.y(clk_n), .a(clk), .b(run_n));
    lismon_inv  clock_drive (.y(seq_clk), .a(clk_n));

    // Isolation lasts until the sequencer's reset synchroniser has released on a full rail. seq_rst_n is
    // the controlling input of every gate that reads the unpowered sequencer.
    lismon_nand2 iso_gate (.y(iso), .a(seq_rst_n), .b(seq_live));
    lismon_inv   iso_invert (.y(iso_n), .a(iso));

    lismon_nand2 enable_gate (.y(enable_n), .a(seq_enable), .b(iso_n));
    lismon_inv   enable_drive (.y(enable), .a(enable_n));
    lismon_nand2 clamp_gate (.y(clamp_n), .a(seq_clamp), .b(iso_n));
    lismon_inv   clamp_drive (.y(clamp), .a(clamp_n));
    lismon_nand2 track_gate (.y(track_n), .a(seq_track), .b(iso_n));
    lismon_inv   track_drive (.y(track), .a(track_n));
    lismon_nand2 ready_gate (.y(hold_set_n), .a(seq_ready), .b(iso_n));
    lismon_inv   ready_drive (.y(hold_set), .a(hold_set_n));
    lismon_nor2  preset_gate (.y(preset_n), .a(seq_preset), .b(iso));
    lismon_inv   preset_drive (.y(preset), .a(preset_n));

    // The latch drives nothing but its own gates.
    lismon_inv ready_invert (.y(ready_n), .a(hold));
    lismon_inv ready_out (.y(ready), .a(ready_n));

endmodule
