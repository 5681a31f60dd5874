module linebank_seq (
    input  logic       clk,
    input  logic       ce,
    input  logic       we,
    input  logic [5:0] a,
    input  logic [3:0] d,
    input  logic       sleep,
    input  logic       rst_n,
    input  logic       done,
    input  logic       dwl,
    input  logic       pgood,
    input  logic [3:0] dout,
    output logic [3:0] q,
    output logic       ready,
    output logic [3:0] ra,
    output logic       wlreq,
    output logic       wr,
    output logic [3:0] rsel,
    output logic [3:0] wsel,
    output logic [3:0] dr,
    output logic       wden,
    output logic       rd
);

    logic       busy;
    logic       accept;
    logic       ended;
    logic       ended_clear_n;
    logic       write_clear_n;
    logic       read_clear_n;
    logic       latch_gate;
    logic [3:0] latch_data;
    logic [3:0] word;

    assign ready  = pgood & ~sleep & rst_n;
    assign busy   = rd | wden;
    // ended clears just after busy; an edge in that gap is ignored whole,
    // since the select flops are still held clear
    assign accept = ce & pgood & ~sleep & ~busy & ~ended;

    assign word = 4'b0001 << a[1:0];

    // pin registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ra <= 4'b0000;
            wr <= 1'b0;
            dr <= 4'b0000;
        end else if (accept) begin
            ra <= a[5:2];
            wr <= we;
            dr <= d;
        end
    end

    // window end, set by done
    assign ended_clear_n = rst_n & busy;

    always_ff @(posedge done or negedge ended_clear_n) begin
        if (!ended_clear_n)
            ended <= 1'b0;
        else
            ended <= 1'b1;
    end

    // restore: write phase first, read phase once wden is low
    assign write_clear_n = rst_n & ~(ended & ~dwl);
    assign read_clear_n  = rst_n & ~(ended & ~dwl & ~wden);

    // one select flop per word, so no select glitches while the word changes
    always_ff @(posedge clk or negedge write_clear_n) begin
        if (!write_clear_n)
            wsel <= 4'b0000;
        else if (accept && we)
            wsel <= word;
    end

    always_ff @(posedge clk or negedge read_clear_n) begin
        if (!read_clear_n)
            rsel <= 4'b0000;
        else if (accept && !we)
            rsel <= word;
    end

    assign wden  = |wsel;
    assign rd    = |rsel;
    assign wlreq = busy & ~ended;

    // output latches
    // read_slang turns a latch reset into gate logic, so reset opens the gate
    // with zero data instead; the data is gated by rd rather than by the window,
    // so it holds still while the gate closes at done and at reset release
    assign latch_gate = (rd & ~ended) | ~rst_n;
    assign latch_data = rd ? dout : 4'b0000;

    always_latch begin
        if (latch_gate)
            q = latch_data;
    end

endmodule
