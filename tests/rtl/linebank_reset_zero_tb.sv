`timescale 1ns/1ps

module linebank_reset_zero_case #(parameter int PATTERN = 0) (
    output int failures,
    output int checks
);

    localparam real PERIOD = 20.0;
    localparam real WAKE_LIMIT = 100.0;
    localparam logic [5:0] ADDRESS = 6'd37;
    localparam logic [3:0] WORD = 4'b1010;

    // Every pin is set where it is declared, as in a chip's bench, so none has an edge at time
    // zero. Case 1 starts without a reset, which leaves the state unknown until its first reset;
    // cases 2 and 5 start with the clock stopped, low and high.
    logic       clk = PATTERN == 5;
    logic       ce = 1'b0;
    logic       we = 1'b0;
    logic       mode = 1'b0;
    logic       sleep = 1'b0;
    logic       rst_n = PATTERN == 1;
    logic [5:0] a = 6'd0;
    logic [3:0] d = 4'd0;
    wire  [3:0] q;
    wire        ready;

    linebank dut (.*);

    int reports = 0;
    bit running = PATTERN != 2 && PATTERN != 5;

    always @(dut.misused) reports++;

    always #(PERIOD / 2)
        if (running)
            clk = ~clk;

    task automatic check(bit ok, string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("case %0d, %0.3f ns: FAIL %s", PATTERN, $realtime, what);
        end
    endtask

    // one edge with ce high, then idle until the access is long over
    task automatic access(logic write, logic [3:0] data);
        @(negedge clk);
        ce = 1'b1;
        we = write;
        a = ADDRESS;
        d = data;
        @(negedge clk);
        ce = 1'b0;
        we = 1'b0;
        repeat (2)
            @(negedge clk);
    endtask

    task automatic expect_ready(string phase);
        realtime start;
        start = $realtime;
        while (ready !== 1'b1 && $realtime - start < WAKE_LIMIT)
            #1;
        check(ready === 1'b1, $sformatf("%s: ready=%b %0.1f ns on", phase, ready, WAKE_LIMIT));
    endtask

    task automatic expect_cleared(string phase);
        check(ready === 1'b0 && q === 4'b0000, $sformatf("%s: ready=%b q=%b, expected 0 and 0000", phase, ready, q));
    endtask

    task automatic pulse_reset_stopped();
        @(negedge clk);
        running = 1'b0;
        #(PERIOD);
        rst_n = 1'b0;
        #(PERIOD);
        expect_cleared("reset with the clock stopped");
        rst_n = 1'b1;
        #(PERIOD / 2);
        running = 1'b1;
    endtask

    initial begin
        failures = 0;
        checks = 0;

        // reset held from time zero
        if (PATTERN != 1) begin
            #(2.5 * PERIOD);
            expect_cleared("in reset");
            rst_n = 1'b1;
            if (!running) begin
                #(PERIOD / 4);
                running = 1'b1;
            end
        end

        // no reset since power-up: ready and q unknown, one report, until a reset
        if (PATTERN == 1) begin
            #(WAKE_LIMIT);
            check(ready === 1'bx, $sformatf("ready=%b without a reset since power-up, expected x", ready));
            check(q === 4'bxxxx, $sformatf("q=%b without a reset since power-up, expected xxxx", q));
            check(reports == 1, $sformatf("%0d reports without a reset since power-up, expected one", reports));
            pulse_reset_stopped();
        end
        expect_ready("after power-up");

        access(1'b1, WORD);
        access(1'b0, 4'd0);
        check(q === WORD, $sformatf("q=%b after reading word %0d, expected %b", q, ADDRESS, WORD));

        // reset between accesses, which the cells' data survives
        if (PATTERN == 3) begin
            pulse_reset_stopped();
            expect_ready("after the reset");
            access(1'b0, 4'd0);
            check(q === WORD, $sformatf("q=%b after the reset, expected %b", q, WORD));
        end

        // we unknown at an accepted edge leaves the state unknown, which a reset clears
        if (PATTERN == 4) begin
            @(negedge clk);
            ce = 1'b1;
            we = 1'bx;
            @(negedge clk);
            ce = 1'b0;
            we = 1'b0;
            check(reports == 1, $sformatf("%0d reports of an unknown state, expected one", reports));
            check(q === 4'bxxxx, $sformatf("q=%b with the state unknown", q));
            pulse_reset_stopped();
            expect_ready("after the reset");
            access(1'b1, ~WORD);
            access(1'b0, 4'd0);
            check(q === ~WORD, $sformatf("q=%b after the reset, expected %b", q, ~WORD));
            check(reports == 1, $sformatf("%0d reports, expected one", reports));
        end else
            check(reports == (PATTERN == 1), $sformatf("%0d misuse reports, expected %0d", reports, PATTERN == 1));
    end

endmodule


module linebank_reset_zero_tb;

    localparam int CASES = 6;
    localparam real LENGTH = 1000.0;

    int failures [CASES];
    int checks [CASES];

    for (genvar c = 0; c < CASES; c++) begin : cases
        linebank_reset_zero_case #(.PATTERN(c)) run (.failures(failures[c]), .checks(checks[c]));
    end

    initial begin
        int failure_total, check_total;
        #(LENGTH);
        failure_total = 0;
        check_total = 0;
        for (int c = 0; c < CASES; c++) begin
            failure_total += failures[c];
            check_total += checks[c];
        end
        $display("checks = %0d", check_total);
        $display("failures = %0d", failure_total);
        if (failure_total != 0 || check_total == 0)
            $fatal(1, "reset from time zero failed");
        $finish;
    end

endmodule
