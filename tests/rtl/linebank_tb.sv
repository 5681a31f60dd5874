`timescale 1ns/1ps

module linebank_tb;

    import `LINEBANK_TIMING_PACKAGE::*;

    localparam real FAST_PERIOD = 20.0;
    localparam real LOW_PERIOD = 100.0;
    localparam real HOLD = 0.5;
    localparam real MARGIN = 0.1;
    localparam int WORDS = 64;

    logic       clk, ce, we, mode, sleep, rst_n;
    logic [5:0] a;
    logic [3:0] d;
    wire  [3:0] q;
    wire        ready;

    linebank dut (.*);

    // ready waits for the core's supply as well as the periphery's
    function automatic real wake_time(real periphery, real core);
        return periphery > core ? periphery : core;
    endfunction

    // expected figures of the selected mode
    real request, decoder, cutoff, wordline, bitline, sense, dummy, chain, driver, write, restore;
    real access, window, access_end, wake, write_cut;

    assign request  = mode ? REQUEST_LOW : REQUEST_FAST;
    assign decoder  = mode ? DECODER_LOW : DECODER_FAST;
    assign cutoff   = mode ? CUTOFF_LOW : CUTOFF_FAST;
    assign wordline = mode ? WORDLINE_LOW : WORDLINE_FAST;
    assign bitline  = mode ? BITLINE_LOW : BITLINE_FAST;
    assign sense    = mode ? SENSE_LOW : SENSE_FAST;
    assign dummy    = mode ? DUMMY_LOW : DUMMY_FAST;
    assign chain    = mode ? CHAIN_LOW : CHAIN_FAST;
    assign driver   = mode ? DRIVER_LOW : DRIVER_FAST;
    assign write    = mode ? WRITE_LOW : WRITE_FAST;
    assign restore  = mode ? RESTORE_LOW : RESTORE_FAST;

    assign access     = request + decoder + wordline + bitline + sense;
    assign window     = request + decoder + wordline + dummy + chain;
    assign access_end = window + cutoff + wordline + dummy + restore;
    assign wake       = mode ? wake_time(HEADER_WAKE_LOW + LINE_WAKE_LOW, CORE_WAKE_LOW)
                             : wake_time(HEADER_WAKE_FAST + LINE_WAKE_FAST, CORE_WAKE_FAST);
    assign write_cut  = request + (decoder + wordline > driver ? decoder + wordline : driver) + write / 2;

    int failures = 0;
    int checks = 0;
    int reports = 0;
    int seed = 23;
    int reads = 0;
    int writes = 0;
    int refused = 0;
    int idle_edges = 0;

    task automatic check(bit ok, string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("%0.3f ns: FAIL %s", $realtime, what);
        end
    endtask

    always @(dut.misused) reports++;

    // reference
    logic [3:0] memory [WORDS];
    logic [3:0] expect_q;
    logic [5:0] last_write;
    bit         settling;
    realtime    ready_at, over_at;

    // q may be unknown only while a read settles or where the reference holds no data
    always @(q)
        if (!settling)
            check(q === expect_q, $sformatf("q changed to %b outside a read, expected %b", q, expect_q));

    task automatic start_read(logic [5:0] address);
        logic [3:0] value;
        real        settle;
        value = memory[address];
        settle = access;
        settling = 1'b1;
        expect_q = value;
        reads++;
        fork
            begin
                #(MARGIN);
                check(q === 4'bxxxx, $sformatf("read of word %0d: q=%b after its edge, expected unknown", address, q));
                #(settle - 2 * MARGIN);
                check(q === 4'bxxxx, $sformatf("read of word %0d: q=%b before its access time", address, q));
                #(2 * MARGIN);
                check(q === value, $sformatf("read of word %0d: q=%b at its access time, expected %b", address, q, value));
                settling = 1'b0;
            end
        join_none
    endtask

    // rising edge, and what the reference expects of it
    task automatic rise(output bit accepted);
        bit powered, ready_expected;
        powered = rst_n && !sleep;
        ready_expected = powered && $realtime >= ready_at;
        if (!powered || $realtime < ready_at - MARGIN || $realtime > ready_at + MARGIN)
            check(ready === ready_expected, $sformatf("ready=%b at an edge, expected %b", ready, ready_expected));
        if (!settling)
            check(q === expect_q, $sformatf("q=%b not held up to the edge, expected %b", q, expect_q));

        accepted = ce && ready_expected && $realtime >= over_at;
        if (accepted) begin
            over_at = $realtime + access_end;
            if (we) begin
                memory[a] = d;
                last_write = a;
                writes++;
            end else
                start_read(a);
        end else if (ce)
            refused++;
        else
            idle_edges++;
        clk = 1'b1;
    endtask

    // pins set half a period ahead of the edge and scrambled after it
    task automatic cycle(input logic enable, input logic write_access, input logic [5:0] address,
                         input logic [3:0] data);
        bit accepted;
        ce = enable;
        we = write_access;
        a = address;
        d = data;
        #(period() / 2);
        rise(accepted);

        #(HOLD);
        if (accepted)
            check(dut.wden === write_access && dut.rd === !write_access,
                  $sformatf("no access after an accepted edge: wden=%b rd=%b", dut.wden, dut.rd));
        else
            check({dut.wlreq, dut.rd, dut.wden} === 3'b000, "an access started at a refused edge");
        we = 1'($random(seed));
        a = 6'($random(seed));
        d = 4'($random(seed));

        #(period() / 2 - HOLD);
        clk = 1'b0;
    endtask

    function automatic real period();
        return mode ? LOW_PERIOD : FAST_PERIOD;
    endfunction

    task automatic idle();
        cycle(1'b0, 1'($random(seed)), 6'($random(seed)), 4'($random(seed)));
    endtask

    task automatic random_cycle();
        int         choice;
        logic [5:0] address;
        choice = $unsigned($random(seed)) % 100;
        case ($unsigned($random(seed)) % 4)
            0, 1:    address = last_write;
            2:       address = {last_write[5:2], 2'($random(seed))};
            default: address = 6'($random(seed));
        endcase
        if (choice < 25)
            idle();
        else
            cycle(1'b1, choice < 60, address, 4'($random(seed)));
    endtask

    task automatic set_mode(logic low);
        idle();
        mode = low;
    endtask

    task automatic wait_ready();
        while ($realtime + period() / 2 < ready_at + MARGIN)
            idle();
    endtask

    task automatic expect_wake();
        real delay;
        delay = wake;
        ready_at = $realtime + delay;
        fork
            begin
                #(delay - MARGIN);
                check(ready === 1'b0, "ready high before the wake time");
                #(2 * MARGIN);
                check(ready === 1'b1, "ready low after the wake time");
            end
        join_none
    endtask

    // ce stays high from sleep entry through the wake and the reads after it
    task automatic sleep_and_wake(int length);
        idle();
        sleep = 1'b1;
        repeat (length)
            cycle(1'b1, 1'($random(seed)), 6'($random(seed)), 4'($random(seed)));
        sleep = 1'b0;
        expect_wake();
        wait_ready();
        repeat (6)
            cycle(1'b1, 1'b0, 6'($random(seed)), 4'($random(seed)));
    endtask

    task automatic reset_while_idle();
        idle();
        expect_q = 4'b0000;
        rst_n = 1'b0;
        repeat (2)
            cycle(1'b1, 1'($random(seed)), 6'($random(seed)), 4'($random(seed)));
        rst_n = 1'b1;
    endtask

    task automatic expect_report(int prior, string what);
        check(q === 4'bxxxx, $sformatf("%s: q=%b, expected unknown", what, q));
        check(reports == prior + 1, $sformatf("%s: %0d reports, expected one", what, reports - prior));
        expect_q = 4'bxxxx;
        settling = 1'b0;
    endtask

    logic [5:0] order [WORDS];

    initial begin
        bit         accepted;
        int         prior;
        logic [5:0] address, swap;

        {clk, ce, we, a, d, sleep, mode} = '0;
        settling = 1'b0;
        expect_q = 4'b0000;
        last_write = 6'd0;
        ready_at = wake_time(HEADER_WAKE_FAST + LINE_WAKE_FAST, CORE_WAKE_FAST);
        over_at = 0.0;
        rst_n = 1'b0;

        // reset with ce high
        repeat (3)
            cycle(1'b1, 1'($random(seed)), 6'($random(seed)), 4'($random(seed)));
        rst_n = 1'b1;

        // words not written yet read as unknown
        repeat (4)
            cycle(1'b1, 1'b0, 6'($random(seed)), 4'd0);

        // every word, in shuffled order, back to back
        for (int i = 0; i < WORDS; i++)
            order[i] = 6'(i);
        for (int i = WORDS - 1; i > 0; i--) begin
            int j;
            j = $unsigned($random(seed)) % (i + 1);
            swap = order[i];
            order[i] = order[j];
            order[j] = swap;
        end
        foreach (order[i])
            cycle(1'b1, 1'b1, order[i], 4'($random(seed)));
        foreach (order[i])
            cycle(1'b1, 1'b0, order[WORDS - 1 - i], 4'd0);

        // fast mode
        repeat (300)
            random_cycle();
        sleep_and_wake(4);
        repeat (100)
            random_cycle();

        // low mode
        set_mode(1'b1);
        repeat (200)
            random_cycle();
        sleep_and_wake(3);
        repeat (100)
            random_cycle();

        // fast mode again, and a reset between accesses
        set_mode(1'b0);
        repeat (100)
            random_cycle();
        reset_while_idle();
        repeat (50)
            random_cycle();
        check(reports == 0, $sformatf("%0d misuse reports from legal stimulus", reports));

        // misuse: an edge with ce high while waking
        idle();
        sleep = 1'b1;
        repeat (2)
            idle();
        prior = reports;
        ce = 1'b1;
        we = 1'b0;
        a = last_write;
        #(period() / 2 - wake / 2);
        sleep = 1'b0;
        expect_wake();
        #(wake / 2);
        settling = 1'b1;
        rise(accepted);
        #(MARGIN);
        // the core is awake and may start the access before the periphery is up; the model
        // reports it and makes q unknown until the next read
        expect_report(prior, "edge while ready is low");
        #(period() / 2 - MARGIN);
        clk = 1'b0;
        wait_ready();
        idle();
        cycle(1'b1, 1'b0, last_write, 4'd0);

        // misuse: a second edge inside a read
        idle();
        prior = reports;
        ce = 1'b1;
        we = 1'b0;
        a = last_write;
        #(period() / 2);
        rise(accepted);
        #(access + 2 * MARGIN);
        clk = 1'b0;
        a = 6'($random(seed));
        #((window - access) / 2 - 2 * MARGIN);
        settling = 1'b1;
        rise(accepted);
        #(MARGIN);
        expect_report(prior, "edge inside a read");
        #(period() / 2);
        clk = 1'b0;
        cycle(1'b1, 1'b1, 6'($random(seed)), 4'($random(seed)));
        cycle(1'b1, 1'b0, last_write, 4'd0);

        // misuse: sleep while a write's cell is flipping
        idle();
        prior = reports;
        address = 6'($random(seed));
        ce = 1'b1;
        we = 1'b1;
        a = address;
        d = ~memory[address];
        #(period() / 2);
        rise(accepted);
        #(write_cut);
        settling = 1'b1;
        sleep = 1'b1;
        memory[address] = 4'bxxxx;
        #(MARGIN);
        expect_report(prior, "sleep inside a write");
        #(period() / 2 - write_cut - MARGIN);
        clk = 1'b0;
        repeat (2)
            idle();
        sleep = 1'b0;
        expect_wake();
        wait_ready();
        cycle(1'b1, 1'b0, address, 4'd0);
        cycle(1'b1, 1'b1, address, 4'($random(seed)));
        cycle(1'b1, 1'b0, address, 4'd0);
        repeat (2)
            idle();

        $display("reads = %0d, writes = %0d, refused edges = %0d, idle edges = %0d, misuse reports = %0d",
                 reads, writes, refused, idle_edges, reports);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        if (failures != 0 || checks == 0)
            $fatal(1, "linebank bench failed");
        $finish;
    end

endmodule
