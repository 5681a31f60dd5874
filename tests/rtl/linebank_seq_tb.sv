`timescale 1ns/1ps

module linebank_seq_tb;

    localparam real PERIOD = 2.0;
    localparam real HOLD = 0.2;
    localparam real SENSE = 0.8;
    localparam real STOPPED = 2000.0;
    localparam int WORDS = 64;

    logic       clk, ce, we, sleep, rst_n, pgood, cgood;
    logic [5:0] a;
    logic [3:0] d, dout;
    wire        done, dwl;
    wire  [3:0] q, ra, rsel, wsel, dr;
    wire        ready, wlreq, wr, wden, rd;

    linebank_seq dut (.*);

    int failures = 0;
    int checks = 0;
    int seed = 11;

    task automatic check(bit ok, string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("%0.2f ns: FAIL %s", $realtime, what);
        end
    endtask

    // stand-in timer: dummy word line follows wlreq, done a fixed time after it
    assign #(1.0, 0.3) dwl = wlreq;
    assign #(3.4, 0.05) done = dwl;

    function automatic int word_of(logic [3:0] select);
        case (select)
            4'b0001: return 0;
            4'b0010: return 1;
            4'b0100: return 2;
            4'b1000: return 3;
            default: return -1;
        endcase
    endfunction

    // stand-in array and sense outputs
    logic [3:0] array [WORDS];

    always @(posedge done) begin
        if (wden) begin
            check(wr === 1'b1 && rd === 1'b0 && word_of(wsel) >= 0,
                  $sformatf("write window: wr=%b rd=%b wsel=%b", wr, rd, wsel));
            if (word_of(wsel) >= 0)
                array[{ra, 2'(word_of(wsel))}] = dr;
        end
    end

    initial dout = 4'b1111;

    always @(posedge dwl) begin
        if (rd) begin
            #(SENSE);
            if (rd && word_of(rsel) >= 0)
                dout = array[{ra, 2'(word_of(rsel))}];
        end
    end

    // leaking bit lines keep moving after the window, so the latch must be closed
    always @(posedge done) begin
        if (rd) begin
            #0.3;
            if (rd)
                dout = ~dout;
        end
    end

    always @(negedge rd) dout = 4'b1111;

    // reference model
    logic [3:0] memory [WORDS];
    logic       busy;
    logic       ended;
    logic       access_we;
    logic [5:0] access_a;
    logic [3:0] access_d;
    logic [3:0] expect_ra, expect_dr, expect_q;
    logic       expect_wr, q_valid;
    realtime    accept_time;
    int         accepted, writes, reads, ignored;

    initial begin
        busy = 1'b0;
        ended = 1'b0;
        accept_time = -1.0;
        {expect_ra, expect_dr, expect_wr, expect_q} = '0;
        q_valid = 1'b0;
        accepted = 0;
        writes = 0;
        reads = 0;
        ignored = 0;
        for (int i = 0; i < WORDS; i++) begin
            memory[i] = 4'(i * 5 + 3);
            array[i] = memory[i];
        end
    end

    function automatic logic [3:0] one_hot(logic [1:0] word);
        return 4'b0001 << word;
    endfunction

    bit armed = 1'b0;

    task automatic check_registers(string when);
        if (!armed)
            return;
        check(ra === expect_ra && wr === expect_wr && dr === expect_dr,
              $sformatf("%s: ra=%h wr=%b dr=%h, expected %h %b %h", when, ra, wr, dr, expect_ra, expect_wr, expect_dr));
        if (q_valid)
            check(q === expect_q, $sformatf("%s: q=%h, expected %h held", when, q, expect_q));
    endtask

    always @(posedge clk) begin
        logic take;
        take = ce === 1'b1 && sleep === 1'b0 && rst_n === 1'b1 && cgood === 1'b1 && !busy;
        if (take) begin
            busy = 1'b1;
            ended = 1'b0;
            accept_time = $realtime;
            access_we = we;
            access_a = a;
            access_d = d;
            {expect_ra, expect_wr, expect_dr} = {a[5:2], we, d};
            accepted++;
            if (we)
                writes++;
            else begin
                reads++;
                q_valid = 1'b0;
            end
        end else if (ce === 1'b1)
            ignored++;

        #0.1;
        check_registers(take ? "accepted edge" : "ignored edge");
        if (take && access_we)
            check(wsel === one_hot(access_a[1:0]) && wden && rsel === 4'b0000 && !rd && wlreq,
                  $sformatf("write start: wsel=%b wden=%b rsel=%b rd=%b wlreq=%b", wsel, wden, rsel, rd, wlreq));
        else if (take)
            check(rsel === one_hot(access_a[1:0]) && rd && wsel === 4'b0000 && !wden && wlreq,
                  $sformatf("read start: rsel=%b rd=%b wsel=%b wden=%b wlreq=%b", rsel, rd, wsel, wden, wlreq));
        else if (!busy)
            check({rsel, wsel, rd, wden, wlreq} === '0,
                  $sformatf("idle edge started an access: rsel=%b wsel=%b wlreq=%b", rsel, wsel, wlreq));
    end

    always @(negedge clk) begin
        #0.1;
        check_registers("falling edge");
    end

    // window end and restore order
    always @(posedge done) begin
        check(busy && (rd || wden), "done without an access");
        ended = 1'b1;
        if (busy && access_we)
            memory[access_a] = access_d;
        if (busy && !access_we) begin
            #0.2;
            expect_q = memory[access_a];
            q_valid = 1'b1;
            check(q === expect_q, $sformatf("read of word %0d: q=%h, expected %h", access_a, q, expect_q));
        end
    end

    always @(posedge done) begin
        #1.0;
        check(!rd && !wden && !wlreq, "access not over 1 ns after done");
    end

    always @(negedge wlreq) begin
        if (rst_n)
            check(done === 1'b1, "wlreq fell before done");
    end

    always @(negedge wden) begin
        if (rst_n)
            check(ended && dwl === 1'b0, "wden fell before done with dwl low");
    end

    always @(wsel) begin
        if (rst_n && wsel === 4'b0000)
            check(ended && dwl === 1'b0, "wsel fell before done with dwl low");
    end

    always @(negedge rd) begin
        if (rst_n)
            check(ended && dwl === 1'b0 && wden === 1'b0 && wsel === 4'b0000,
                  "rd fell before wden and wsel had fallen");
    end

    always @(rsel) begin
        if (rst_n && rsel === 4'b0000)
            check(ended && wden === 1'b0 && wsel === 4'b0000, "rsel fell before wden and wsel had fallen");
    end

    always @(posedge wlreq or posedge rd or posedge wden) begin
        if ($realtime != accept_time) begin
            checks++;
            failures++;
            $display("%0.2f ns: FAIL an access started away from an accepted edge", $realtime);
        end
    end

    always @(negedge rd or negedge wden) begin
        #0;
        if (!rd && !wden)
            busy = 1'b0;
    end

    always @(negedge rst_n) begin
        armed = 1'b1;
        busy = 1'b0;
        ended = 1'b0;
        {expect_ra, expect_dr, expect_wr, expect_q} = '0;
        #0.1;
        q_valid = 1'b1;
        check({q, ra, wr, dr, rsel, wsel, rd, wden, wlreq, ready} === '0, "reset left an output set");
    end

    // the core's registers are cleared while it is switched off
    always @(posedge sleep) begin
        {expect_ra, expect_dr, expect_wr} = '0;
        #0.1;
        check({ra, wr, dr, rsel, wsel, rd, wden, wlreq} === '0, "sleep left a core output set");
    end

    // pin drive: new values at every edge, an operation only where the sequencer is idle
    bit quiet = 1'b0;

    task automatic junk();
        a = 6'($random(seed));
        we = 1'($random(seed));
        d = 4'($random(seed));
        ce = quiet ? 1'b0 : 1'($random(seed));
    endtask

    task automatic cycle(input bit present, input logic write, input logic [5:0] address,
                         input logic [3:0] data, input real high = PERIOD / 2);
        clk = 1'b0;
        if (present) begin
            ce = 1'b1;
            we = write;
            a = address;
            d = data;
        end else
            junk();
        #(PERIOD / 2);
        clk = 1'b1;
        #(HOLD);
        junk();
        #(high - HOLD);
    endtask

    task automatic access(input logic write, input logic [5:0] address, input logic [3:0] data,
                          input real high = PERIOD / 2);
        int tries;
        tries = 0;
        while (busy && tries < 20) begin
            cycle(1'b0, 1'b0, 6'd0, 4'd0);
            tries++;
        end
        check(!busy, "sequencer never went idle");
        cycle(1'b1, write, address, data, high);
        check($realtime - high - accept_time < 0.001 && access_a == address && access_we == write,
              $sformatf("%s of word %0d not accepted (accepted at %0.3f ns)", write ? "write" : "read", address, accept_time));
    endtask

    task automatic ignored_cycles(int count, string why);
        repeat (count) begin
            cycle(1'b1, 1'($random(seed)), 6'($random(seed)), 4'($random(seed)));
            check({rsel, wsel, rd, wden, wlreq} === '0, $sformatf("ce not ignored %s", why));
        end
    endtask

    logic [5:0] words [16];
    logic [3:0] q_before_sleep;

    initial begin
        {clk, ce, we, sleep, a, d} = '0;
        pgood = 1'b1;
        cgood = 1'b1;
        rst_n = 1'b1;

        // reset, with ce high
        #1 rst_n = 1'b0;
        ignored_cycles(4, "in reset");
        check(ready === 1'b0, "ready high in reset");
        rst_n = 1'b1;
        #0.1 check(ready === 1'b1, "ready low after reset");

        // every row and every word position
        for (int i = 0; i < 16; i++)
            words[i] = {4'(i), 2'(i % 4)};
        foreach (words[i])
            access(1'b1, words[i], 4'(~i));
        foreach (words[i])
            access(1'b0, words[i], 4'd0);
        foreach (words[i])
            access(1'b1, words[i], 4'(i * 3));
        for (int i = 15; i >= 0; i--)
            access(1'b0, words[i], 4'd0);
        access(1'b0, 6'd63, 4'd0);

        // sleep entry, sleep, wake before and after pgood
        access(1'b0, words[5], 4'd0);
        quiet = 1'b1;
        repeat (3) cycle(1'b0, 1'b0, 6'd0, 4'd0);
        quiet = 1'b0;
        check(!busy, "busy at sleep entry");
        q_before_sleep = q;
        sleep = 1'b1;
        ignored_cycles(3, "in sleep with pgood high");
        pgood = 1'b0;
        cgood = 1'b0;
        #0.1 check(ready === 1'b0, "ready high in sleep");
        ignored_cycles(6, "in sleep");
        check(q === q_before_sleep, "q not held in sleep");
        sleep = 1'b0;
        ignored_cycles(1, "while the core's supply is off");
        cgood = 1'b1;
        // ce stays low until ready, by the datasheet's rule
        repeat (2) cycle(1'b0, 1'b0, 6'd0, 4'd0);
        check(ready === 1'b0, "ready high before pgood");
        pgood = 1'b1;
        #0.1 check(ready === 1'b1, "ready low after wake");
        access(1'b0, words[9], 4'd0);
        access(1'b1, words[9], 4'ha);
        access(1'b0, words[9], 4'd0);

        // clock stopped high after a write and after a read
        access(1'b1, words[2], 4'h5, STOPPED);
        check(!wlreq && !wden && !rd, "wlreq or wden high with clk held high");
        access(1'b0, words[2], 4'd0, STOPPED);
        check(!wlreq && !wden && !rd, "wlreq or rd high with clk held high");
        check(q === 4'h5, $sformatf("read with clk held high: q=%h", q));

        // reset inside a write window and inside a read window
        access(1'b1, words[3], 4'h6);
        #0.5 rst_n = 1'b0;
        ignored_cycles(3, "in reset after an aborted write");
        rst_n = 1'b1;
        access(1'b0, words[3], 4'd0);
        access(1'b0, words[4], 4'd0);
        #0.5 rst_n = 1'b0;
        #0.2 check(q === 4'h0, "q not cleared by reset inside a read");
        ignored_cycles(2, "in reset after an aborted read");
        rst_n = 1'b1;
        access(1'b0, words[4], 4'd0);
        repeat (4) cycle(1'b0, 1'b0, 6'd0, 4'd0);

        $display("accesses = %0d (%0d writes, %0d reads), ignored ce edges = %0d", accepted, writes, reads, ignored);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        if (failures != 0 || checks == 0)
            $fatal(1, "sequencer bench failed");
        $finish;
    end

endmodule
