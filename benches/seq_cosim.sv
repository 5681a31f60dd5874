`timescale 1ns/1ps
module seq_cosim (
    input  logic clk, ce, we, a0, a1, a2, a3, a4, a5, d0, d1, d2, d3,
    input  logic sleep, rst_n, done, dwl, pgood, cgood, dout0, dout1, dout2, dout3,
    output logic q0, q1, q2, q3, ready, ra0, ra1, ra2, ra3, wlreq, wr,
    output logic rsel0, rsel1, rsel2, rsel3, wsel0, wsel1, wsel2, wsel3,
    output logic dr0, dr1, dr2, dr3, wden, rd
);
    linebank_seq sequencer (
        .clk, .ce, .we, .a({a5, a4, a3, a2, a1, a0}), .d({d3, d2, d1, d0}),
        .sleep, .rst_n, .done, .dwl, .pgood, .cgood, .dout({dout3, dout2, dout1, dout0}),
        .q({q3, q2, q1, q0}), .ready, .ra({ra3, ra2, ra1, ra0}), .wlreq, .wr,
        .rsel({rsel3, rsel2, rsel1, rsel0}), .wsel({wsel3, wsel2, wsel1, wsel0}),
        .dr({dr3, dr2, dr1, dr0}), .wden, .rd
    );
endmodule
