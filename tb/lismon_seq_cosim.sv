`timescale 1ns / 1ps

module lismon_seq_cosim (
    input  logic [3:0] din,
    output logic [5:0] dout
);

    logic [5:0] product_out;
    logic [5:0] long_out;

    lismon_seq product (
        .clk   (din[0]),
        .rst_n (din[1]),
        .wake  (din[2]),
        .enable(product_out[0]),
        .preset(product_out[1]),
        .clamp (product_out[2]),
        .track (product_out[3]),
        .ready (product_out[4]),
        .live  (product_out[5])
    );

    // long settle count, for the fully settled reference value
    lismon_seq #(
        .SETTLE_CYCLES(120)
    ) long_settle (
        .clk   (din[0]),
        .rst_n (din[1]),
        .wake  (din[2]),
        .enable(long_out[0]),
        .preset(long_out[1]),
        .clamp (long_out[2]),
        .track (long_out[3]),
        .ready (long_out[4]),
        .live  (long_out[5])
    );

    assign dout = din[3] ? long_out : product_out;

endmodule
