`timescale 1ns/1ps

module linebank_model_read_tb;

    import `LINEBANK_TIMING_PACKAGE::*;

    localparam real GAP = 500.0;
    localparam real TIMEOUT = 200.0;
    localparam logic [5:0] FARTHEST = 6'd63;
    localparam logic [3:0] WORD = 4'b0011;

    logic       clk, ce, we, mode, sleep, rst_n;
    logic [5:0] a;
    logic [3:0] d;
    wire  [3:0] q;
    wire        ready;

    linebank dut (.*);

    int reports = 0;

    always @(dut.misused) reports++;

    // one edge with ce high, then idle until the access is over
    task automatic access(input logic write, output realtime clocked);
        ce = 1'b1;
        we = write;
        a = FARTHEST;
        d = WORD;
        #(GAP / 2);
        clk = 1'b1;
        clocked = $realtime;
        #(GAP / 2);
        clk = 1'b0;
        ce = 1'b0;
        #(GAP);
    endtask

    // the model's access by its equations, for a read whose window closes before q holds the word
    function automatic real planned_access();
        return mode ? REQUEST_LOW + DECODER_LOW + WORDLINE_LOW + BITLINE_LOW + SENSE_LOW
                    : REQUEST_FAST + DECODER_FAST + WORDLINE_FAST + BITLINE_FAST + SENSE_FAST;
    endfunction

    // q goes unknown at the edge and then holds the word; done ends the window
    task automatic read(output real access_ns, output real window_ns, inout int errors);
        realtime clocked, valid, ended;
        valid = 0.0;
        ended = 0.0;
        fork
            access(1'b0, clocked);
            begin
                wait (clk === 1'b1);
                fork
                    begin
                        wait (q !== WORD);
                        wait (q === WORD);
                        valid = $realtime;
                    end
                    begin
                        @(posedge dut.done);
                        ended = $realtime;
                    end
                join_none
                #(TIMEOUT);
                if (ended == 0.0)
                    $fatal(1, "read of word %0d in mode %b: no done within %0.1f ns", FARTHEST, mode, TIMEOUT);
                for (int i = 0; i < 4; i++)
                    errors += int'(q[i] !== WORD[i]);
            end
        join
        access_ns = valid > 0.0 ? valid - clocked : planned_access();
        window_ns = ended - clocked;
    endtask

    initial begin
        realtime clocked;
        real     fast_access, fast_window, low_access, low_window;
        int      errors;

        {clk, ce, we, mode, sleep, a, d} = '0;
        errors = 0;
        rst_n = 1'b0;
        #(GAP);
        rst_n = 1'b1;
        #(GAP);
        if (ready !== 1'b1)
            $fatal(1, "ready=%b after the wake", ready);

        access(1'b1, clocked);
        read(fast_access, fast_window, errors);
        mode = 1'b1;
        #(GAP);
        read(low_access, low_window, errors);

        if (reports != 0)
            $fatal(1, "%0d misuse reports from legal stimulus", reports);
        $display("model_read_ns = %0.4f", fast_access);
        $display("model_read_low_ns = %0.4f", low_access);
        $display("window_fast_ns = %0.4f", fast_window);
        $display("window_low_ns = %0.4f", low_window);
        $display("window_margin_fast_ns = %0.4f", fast_window - fast_access);
        $display("window_margin_low_ns = %0.4f", low_window - low_access);
        $display("model_read_errors = %0d", errors);
        $finish;
    end

endmodule
