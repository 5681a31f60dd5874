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
    input  logic       cgood,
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

    logic       awake;
    logic       core_rst_n;
    logic [3:0] core_wsel;
    logic       core_ended;
    logic       latch_gate;
    logic [3:0] latch_data;

    // The core sits behind its own header and is switched off in sleep. It is held
    // clear until its supply is back (cgood), and its outputs into blocks that stay
    // powered are forced low meanwhile, so no word is selected while it powers up.
    assign awake      = cgood & ~sleep;
    assign core_rst_n = rst_n & awake;

    // pin edges couple charge onto the switched-off core's supply through its cells' gates;
    // clk, the pin that keeps running in sleep, reaches the core through a gate on vddl
    (* keep_hierarchy *)
    linebank_seq_core core (
        .clk(clk & awake), .ce, .we, .a, .d,
        .rst_n(core_rst_n), .done, .dwl, .pgood,
        .ra, .wlreq, .wr, .rsel, .wsel(core_wsel), .dr, .wden, .rd, .ended(core_ended)
    );

    assign ready = pgood & ~sleep & rst_n;

    // isolation
    assign wsel = core_wsel & {4{awake}};

    // output latches
    // read_slang turns a latch reset into gate logic, so reset opens the gate
    // with zero data instead; the data is gated by rd rather than by the window,
    // so it holds still while the gate closes at done and at reset release
    assign latch_gate = (rd & ~core_ended & awake) | ~rst_n;
    assign latch_data = (rd & awake) ? dout : 4'b0000;

    always_latch begin
        if (latch_gate)
            q = latch_data;
    end

endmodule

module linebank_seq_core (
    input  logic       clk,
    input  logic       ce,
    input  logic       we,
    input  logic [5:0] a,
    input  logic [3:0] d,
    input  logic       rst_n,
    input  logic       done,
    input  logic       dwl,
    input  logic       pgood,
    output logic [3:0] ra,
    output logic       wlreq,
    output logic       wr,
    output logic [3:0] rsel,
    output logic [3:0] wsel,
    output logic [3:0] dr,
    output logic       wden,
    output logic       rd,
    output logic       ended
);

    logic       busy;
    logic       accept;
    logic       ended_clear_n;
    logic       write_clear_n;
    logic       read_clear_n;
    logic [3:0] word;

    assign busy   = rd | wden;
    // ended clears just after busy; an edge in that gap is ignored whole,
    // since the select flops are still held clear
    // sleep holds the core clear through rst_n
    assign accept = ce & pgood & ~busy & ~ended;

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

endmodule
