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
    logic       open;
    logic       core_rst_n;
    logic [3:0] core_ra, core_rsel, core_wsel, core_dr;
    logic       core_wlreq, core_wr, core_wden, core_rd;
    logic       core_ended, core_alive;
    logic       latch_gate;
    logic [3:0] latch_data;

    // The core sits behind its own header and is switched off in sleep. It is held
    // clear until its supply is back (cgood).
    // The clears are always_comb so that a reset held from time zero reaches the flops
    // in simulation, which an assign leaves without an event.
    assign awake = cgood & ~sleep;

    always_comb
        core_rst_n = rst_n & awake;

    // pin edges couple charge onto the switched-off core's supply through its cells' gates;
    // clk, the pin that keeps running in sleep, reaches the core through a gate on vddl
    (* keep_hierarchy *)
    linebank_seq_core core (
        .clk(clk & awake), .ce, .we, .a, .d,
        .rst_n(core_rst_n), .done, .dwl,
        .ra(core_ra), .wlreq(core_wlreq), .wr(core_wr), .rsel(core_rsel), .wsel(core_wsel),
        .dr(core_dr), .wden(core_wden), .rd(core_rd), .ended(core_ended), .alive(core_alive)
    );

    // Isolation: every output into a block that stays powered is held low until the core
    // reports itself alive, which it does only once out of reset and idle, so no word line,
    // select or driver moves while the core's flops power up.
    assign open = awake & core_alive;

    assign ra    = core_ra & {4{open}};
    assign wlreq = core_wlreq & open;
    assign wr    = core_wr & open;
    assign rsel  = core_rsel & {4{open}};
    assign wsel  = core_wsel & {4{open}};
    assign dr    = core_dr & {4{open}};
    assign wden  = core_wden & open;
    assign rd    = core_rd & open;

    // an access may start at any edge once ready is high, so ready waits for the core too
    assign ready = pgood & ~sleep & rst_n & open;

    // output latches
    // read_slang turns a latch reset into gate logic, so reset opens the gate
    // with zero data instead; the data is gated by rd rather than by the window,
    // so it holds still while the gate closes at done and at reset release
    always_comb begin
        latch_gate = (rd & ~core_ended) | ~rst_n;
        latch_data = rd ? dout : 4'b0000;
    end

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
    output logic [3:0] ra,
    output logic       wlreq,
    output logic       wr,
    output logic [3:0] rsel,
    output logic [3:0] wsel,
    output logic [3:0] dr,
    output logic       wden,
    output logic       rd,
    output logic       ended,
    output logic       alive
);

    logic       busy;
    logic       idle;
    logic       accept;
    logic       ended_clear_n;
    logic       write_clear_n;
    logic       read_clear_n;
    logic       alive_gate;
    logic [3:0] word;

    assign busy   = rd | wden;
    // ended clears just after busy; an edge in that gap is ignored whole,
    // since the select flops are still held clear
    // sleep holds the core clear through rst_n. pgood is left out of idle: it rises last on
    // wake, and an edge right after ready would race it through accept to the registers' inputs;
    // ce is low until ready by the datasheet's rule, and ready waits for pgood
    assign idle   = ~busy & ~ended;
    assign accept = ce & idle;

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

    // window end, set by done; busy is high whenever the clear lets go, so it stands
    // in for a constant, which a tie cell on the switched supply would bring up too slowly
    always_comb
        ended_clear_n = rst_n & busy;

    always_ff @(posedge done or negedge ended_clear_n) begin
        if (!ended_clear_n)
            ended <= 1'b0;
        else
            ended <= busy;
    end

    // restore: write phase first, read phase once wden is low
    always_comb begin
        write_clear_n = rst_n & ~(ended & ~dwl);
        read_clear_n  = rst_n & ~(ended & ~dwl & ~wden);
    end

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

    // alive: set once the core is out of reset with its accept path idle, and held
    // through every access; reset opens the gate with rst_n low as its data, as for q.
    // Its data is the select registers' own clears, which equal rst_n whenever the gate is
    // open, so it rises only after the reset, the last of the core's inputs to settle on wake,
    // has reached those registers.
    always_comb
        alive_gate = idle | ~rst_n;

    always_latch begin
        if (alive_gate)
            alive = write_clear_n & read_clear_n;
    end

endmodule
