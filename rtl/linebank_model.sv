`timescale 1ns/1ps

module linebank_model #(
    parameter real REQUEST_FAST,
    parameter real REQUEST_LOW,
    parameter real DECODER_FAST,
    parameter real DECODER_LOW,
    parameter real CUTOFF_FAST,
    parameter real CUTOFF_LOW,
    parameter real WORDLINE_FAST,
    parameter real WORDLINE_LOW,
    parameter real BITLINE_FAST,
    parameter real BITLINE_LOW,
    parameter real SENSE_FAST,
    parameter real SENSE_LOW,
    parameter real DUMMY_FAST,
    parameter real DUMMY_LOW,
    parameter real CHAIN_FAST,
    parameter real CHAIN_LOW,
    parameter real DRIVER_FAST,
    parameter real DRIVER_LOW,
    parameter real WRITE_FAST,
    parameter real WRITE_LOW,
    parameter real RESTORE_FAST,
    parameter real RESTORE_LOW,
    parameter real HEADER_WAKE_FAST,
    parameter real HEADER_WAKE_LOW,
    parameter real LINE_WAKE_FAST,
    parameter real LINE_WAKE_LOW,
    parameter real CORE_WAKE_FAST,
    parameter real CORE_WAKE_LOW
) (
    input  logic       clk,
    input  logic       ce,
    input  logic       we,
    input  logic [5:0] a,
    input  logic [3:0] d,
    output logic [3:0] q,
    input  logic       mode,
    input  logic       sleep,
    input  logic       rst_n,
    output logic       ready
);

    logic       done, dwl, pgood, cgood;
    logic [3:0] dout, latched;
    logic [3:0] ra, rsel, wsel, dr;
    logic       wlreq, wr, wden, rd;

    linebank_seq sequencer (
        .clk, .ce, .we, .a, .d, .sleep, .rst_n,
        .done, .dwl, .pgood, .cgood, .dout,
        .q(latched), .ready,
        .ra, .wlreq, .wr, .rsel, .wsel, .dr, .wden, .rd
    );

    linebank_analog #(
        .REQUEST_FAST(REQUEST_FAST), .REQUEST_LOW(REQUEST_LOW),
        .DECODER_FAST(DECODER_FAST), .DECODER_LOW(DECODER_LOW),
        .CUTOFF_FAST(CUTOFF_FAST), .CUTOFF_LOW(CUTOFF_LOW),
        .WORDLINE_FAST(WORDLINE_FAST), .WORDLINE_LOW(WORDLINE_LOW),
        .BITLINE_FAST(BITLINE_FAST), .BITLINE_LOW(BITLINE_LOW),
        .SENSE_FAST(SENSE_FAST), .SENSE_LOW(SENSE_LOW),
        .DUMMY_FAST(DUMMY_FAST), .DUMMY_LOW(DUMMY_LOW),
        .CHAIN_FAST(CHAIN_FAST), .CHAIN_LOW(CHAIN_LOW),
        .DRIVER_FAST(DRIVER_FAST), .DRIVER_LOW(DRIVER_LOW),
        .WRITE_FAST(WRITE_FAST), .WRITE_LOW(WRITE_LOW),
        .HEADER_WAKE_FAST(HEADER_WAKE_FAST), .HEADER_WAKE_LOW(HEADER_WAKE_LOW),
        .LINE_WAKE_FAST(LINE_WAKE_FAST), .LINE_WAKE_LOW(LINE_WAKE_LOW),
        .CORE_WAKE_FAST(CORE_WAKE_FAST), .CORE_WAKE_LOW(CORE_WAKE_LOW)
    ) analog (
        .mode, .sleep,
        .done, .dwl, .pgood, .cgood, .dout,
        .ra, .wlreq, .wr, .rsel, .wsel, .dr, .wden, .rd
    );

    // an access lasts from its edge until its columns are restored
    real  restore;
    logic active, mode_held, mode_changed, sleep_changed;

    assign restore = mode ? RESTORE_LOW : RESTORE_FAST;
    assign #(0, restore) active = wlreq | rd | wden;

    always_latch
        if (!active)
            mode_held = mode;

    assign mode_changed  = active & (mode != mode_held);
    assign sleep_changed = active & sleep;

    // misuse
    logic ready_misuse, window_misuse, unknown;

    // the sequencer ignores these edges, but one close to pgood rising or to the end of
    // an access can start half an access, and any other drops the access it asked for.
    assign ready_misuse  = ce & rst_n & ~sleep & ~ready;
    assign window_misuse = ce & active;

    always_ff @(posedge clk or negedge rst_n or posedge mode_changed or posedge sleep_changed)
        if (!rst_n)
            unknown <= 1'b0;
        else if (mode_changed || sleep_changed || ready_misuse || window_misuse)
            unknown <= 1'b1;
        else if (ce && ready && !we)
            unknown <= 1'b0;

    always_comb
        q = unknown ? 4'bxxxx : latched;

    // messages, one for each misuse
    event misused;

    always @(posedge clk)
        if (!mode_changed && !sleep_changed) begin
            if (ready_misuse) begin
                $display("%0.3f ns: %m: access while ready is low, q unknown", $realtime);
                -> misused;
            end else if (window_misuse) begin
                $display("%0.3f ns: %m: clock edge with ce high inside an access, q unknown", $realtime);
                -> misused;
            end
        end

    always @(posedge mode_changed) begin
        $display("%0.3f ns: %m: mode changed during an access, q unknown", $realtime);
        -> misused;
    end

    always @(posedge sleep_changed) begin
        $display("%0.3f ns: %m: sleep changed during an access, q unknown", $realtime);
        -> misused;
    end

endmodule
