`timescale 1ns/1ps
module poweron_model;

    // pins at their levels at time zero and their changes, from the transistor run
    `include "poweron_stimulus.svh"

    wire [3:0] q;
    wire       ready;

    linebank dut (.clk, .ce, .we, .a, .d, .q, .mode, .sleep, .rst_n, .ready);

    int reports = 0;

    always @(dut.misused)
        reports++;

    always @(negedge clk)
        $display("sample %0.3f %b %b", $realtime, ready, q);

    task automatic finish();
        $display("reports %0d", reports);
        $finish;
    endtask

endmodule
