`timescale 1ns/1ps

module linebank_seq_reset_case #(parameter int PATTERN = 0) (
    output int unknown_outputs,
    output int failures,
    output int checks
);

    logic       clk, ce, we, sleep, rst_n, pgood, cgood;
    logic       done_level, dwl_level;
    wire        done_timer, dwl_timer;
    wire        done = PATTERN >= 2 ? done_timer : done_level;
    wire        dwl = PATTERN >= 2 ? dwl_timer : dwl_level;
    logic [5:0] a;
    logic [3:0] d, dout;
    wire  [3:0] q, ra, rsel, wsel, dr;
    wire        ready, wlreq, wr, wden, rd;

    linebank_seq dut (.*);

    task automatic count_unknown(string phase);
        logic [24:0] outputs;
        outputs = {q, ready, ra, wlreq, wr, rsel, wsel, dr, wden, rd};
        for (int i = 0; i < $bits(outputs); i++) begin
            checks++;
            if ($isunknown(outputs[i])) begin
                unknown_outputs++;
                $display("case %0d, %s: output bit %0d of {q ready ra wlreq wr rsel wsel dr wden rd} is %b",
                         PATTERN, phase, i, outputs[i]);
            end
        end
    endtask

    task automatic expect_cleared(string phase);
        checks++;
        if ({q, ra, wlreq, wr, rsel, wsel, dr, wden, rd} !== '0 || ready !== 1'b0) begin
            failures++;
            $display("case %0d, %s: outputs not cleared: q=%b ra=%b wlreq=%b wr=%b rsel=%b wsel=%b dr=%b wden=%b rd=%b ready=%b",
                     PATTERN, phase, q, ra, wlreq, wr, rsel, wsel, dr, wden, rd, ready);
        end
    endtask

    // every input driven from time 0; the stand-in timer of case 2 answers wlreq
    initial begin
        unknown_outputs = 0;
        failures = 0;
        checks = 0;
        rst_n = 1'b1;
        case (PATTERN)
            0: {clk, ce, we, sleep, done_level, dwl_level, pgood, cgood, a, d, dout} = '0;
            1: {clk, ce, we, sleep, done_level, dwl_level, pgood, cgood, a, d, dout} = '1;
            default: begin
                {clk, sleep, done_level, dwl_level} = 4'b0000;
                {ce, we, pgood, cgood} = 4'b1111;
                a = 6'b101101;
                d = 4'b0110;
                dout = 4'b1010;
            end
        endcase
        #1 rst_n = 1'b0;
        #18 count_unknown("in reset");
        expect_cleared("in reset");
        #1 rst_n = 1'b1;
        #10 count_unknown("after reset");
    end

    if (PATTERN >= 2) begin : running
        assign #(1.0, 0.3) dwl_timer = wlreq;
        assign #(3.4, 0.05) done_timer = dwl_timer;

        always #1 clk = ~clk;
        always @(negedge clk) begin
            we <= ~we;
            a <= a + 6'd5;
            d <= d ^ 4'b1001;
        end
    end

endmodule


module linebank_seq_reset_tb;

    localparam int CASES = 3;

    int unknown_outputs [CASES];
    int failures [CASES];
    int checks [CASES];

    for (genvar c = 0; c < CASES; c++) begin : cases
        linebank_seq_reset_case #(.PATTERN(c)) run (
            .unknown_outputs(unknown_outputs[c]),
            .failures(failures[c]),
            .checks(checks[c])
        );
    end

    initial begin
        int unknown_total, failure_total, check_total;
        #40;
        unknown_total = 0;
        failure_total = 0;
        check_total = 0;
        for (int c = 0; c < CASES; c++) begin
            unknown_total += unknown_outputs[c];
            failure_total += failures[c];
            check_total += checks[c];
        end
        $display("checks = %0d", check_total);
        $display("unknown_outputs = %0d", unknown_total);
        $display("failures = %0d", failure_total);
        if (unknown_total != 0 || failure_total != 0 || check_total == 0)
            $fatal(1, "reset test failed");
        $finish;
    end

endmodule
