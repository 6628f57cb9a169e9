// March C- controller for co-simulation

`timescale 1ns/1ps

// d_cosim takes the inputs, then the outputs, in this order, each vector from its top bit down.
module bist_cosim_top (
    input  wire        clk,
    input  wire        rst_n,
    input  wire        start,
    input  wire [15:0] dout,
    output wire [3:0]  a,
    output wire [15:0] din,
    output wire        we,
    output wire        busy,
    output wire        done,
    output wire        pass,
    output wire [3:0]  fail_addr
);

    coorbit_bist #(.BACKGROUNDS(1)) controller (
        .clk(clk), .rst_n(rst_n), .start(start), .a(a), .din(din), .we(we), .dout(dout),
        .busy(busy), .done(done), .pass(pass), .fail_addr(fail_addr)
    );

endmodule
