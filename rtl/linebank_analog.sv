`timescale 1ns/1ps

module linebank_analog #(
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
    parameter real HEADER_WAKE_FAST,
    parameter real HEADER_WAKE_LOW,
    parameter real LINE_WAKE_FAST,
    parameter real LINE_WAKE_LOW,
    parameter real CORE_WAKE_FAST,
    parameter real CORE_WAKE_LOW
) (
    input  logic       mode,
    input  logic       sleep,
    output logic       done,
    output logic       dwl,
    output logic       pgood,
    output logic       cgood,
    output logic [3:0] dout,
    input  logic [3:0] ra,
    input  logic       wlreq,
    input  logic       wr,
    input  logic [3:0] rsel,
    input  logic [3:0] wsel,
    input  logic [3:0] dr,
    input  logic       wden,
    input  logic       rd
);

    real request, decoder, cutoff, wordline, bitline, sense, dummy, chain;
    real driver, write, header_wake, line_wake, core_wake;

    // block delays of the selected mode
    assign request     = mode ? REQUEST_LOW : REQUEST_FAST;
    assign decoder     = mode ? DECODER_LOW : DECODER_FAST;
    assign cutoff      = mode ? CUTOFF_LOW : CUTOFF_FAST;
    assign wordline    = mode ? WORDLINE_LOW : WORDLINE_FAST;
    assign bitline     = mode ? BITLINE_LOW : BITLINE_FAST;
    assign sense       = mode ? SENSE_LOW : SENSE_FAST;
    assign dummy       = mode ? DUMMY_LOW : DUMMY_FAST;
    assign chain       = mode ? CHAIN_LOW : CHAIN_FAST;
    assign driver      = mode ? DRIVER_LOW : DRIVER_FAST;
    assign write       = mode ? WRITE_LOW : WRITE_FAST;
    assign header_wake = mode ? HEADER_WAKE_LOW : HEADER_WAKE_FAST;
    assign line_wake   = mode ? LINE_WAKE_LOW : LINE_WAKE_FAST;
    assign core_wake   = mode ? CORE_WAKE_LOW : CORE_WAKE_FAST;

    logic [3:0] cells [64];

    function automatic logic [1:0] position(logic [3:0] select);
        case (select)
            4'b0001: return 2'd0;
            4'b0010: return 2'd1;
            4'b0100: return 2'd2;
            4'b1000: return 2'd3;
            default: return 2'bxx;
        endcase
    endfunction

    // headers, clamps, ready detector, core header
    logic headers_up, powered = 1'b0;

    assign #(header_wake, 0) headers_up = ~sleep & powered;
    assign #(line_wake, 0) pgood = headers_up;

    // Time zero is a power-on, so pgood starts at 0 rather than unknown. The supplies switch on
    // behind a zero delay, once the delays of the starting mode are set, since those are still 0
    // when the assignments above first run.
    initial
        #0 powered = 1'b1;

    // The core's detector compares vddc with vddl, which rise together at a power-on with sleep
    // low, so cgood clears the core only on a wake from sleep. After a power-on the core's state
    // stays unknown until rst_n falls or sleep rises.
    assign #(core_wake, 0) cgood = ~sleep;

    // addressed word line and the timer's dummy line, which rise and fall together
    logic raised, line;

    assign #(request + decoder + wordline, cutoff + wordline) raised = wlreq;
    assign line = raised & headers_up;

    // window
    assign #(dummy, dummy) dwl = line;
    assign #(chain, 0) done = dwl;

    // sense, unknown from the start of a read until its bit line trips
    logic       tripped;
    logic [3:0] sensed;

    assign #(bitline + sense, 0) tripped = line & rd;

    always_ff @(posedge tripped)
        sensed <= cells[{ra, position(rsel)}];

    // once the word line falls, RBL floats over the leakage of 16 read stacks to a VG
    // that is still low, so the sense output is unknown until precharge returns.
    always_comb
        if (!headers_up)
            dout = 4'bxxxx;
        else if (!rd)
            dout = 4'b1111;
        else if (tripped)
            dout = sensed;
        else
            dout = 4'bxxxx;

    // write drivers, WWLB and the cell
    logic       driven, attempt, landed, complete;
    logic [5:0] target;
    logic [3:0] data;

    assign #(request + driver, 0) driven = wden;
    assign attempt = line & wr & driven;
    assign #(write, 0) landed = attempt;

    always_ff @(posedge attempt) begin
        target <= {ra, position(wsel)};
        data <= dr;
    end

    always_ff @(posedge attempt or posedge landed)
        complete <= landed;

    // the word is stored when the write ends, so one cut short by sleep or reset before
    // the cell has flipped leaves the word unknown rather than old.
    always_ff @(negedge attempt)
        cells[target] <= complete ? data : 4'bxxxx;

endmodule
