`timescale 1ns / 1ps

// Read sequencer of one column. A read is 40 slots of one clock period (5 ns at 200 MHz).
// A phase is held on the rising edges over its slots, and a flop on the falling edge can cut the
// first or the last half slot, so phases that meet in the slot table are 2.5 ns apart.
module errcap_seq (
    input  logic        clk,
    input  logic        reset,
    input  logic        start,
    output logic        rst,
    output logic        smp_ref,
    output logic        inj,
    output logic        smp_sig,
    output logic        pre,
    output logic        rd_ref,
    output logic        rd_sig,
    output logic [31:0] sel
);

    localparam int SLOTS = 40;
    localparam int ROWS = 32;

    // phase windows in slots, first slot to the slot after the last; a window that ends past
    // the read ends in the first slots of the next read
    localparam int RST_FIRST = 0, RST_END = 8;
    localparam int SMP_REF_FIRST = 9, SMP_REF_END = 12;
    localparam int INJ_FIRST = 13, INJ_END = 41;
    localparam int SMP_SIG_FIRST = 14, SMP_SIG_END = 23;
    localparam int PRE_REF_FIRST = 23, PRE_REF_END = 25;
    localparam int RD_REF_FIRST = 25, RD_REF_END = 33;
    localparam int PRE_SIG_FIRST = 33, PRE_SIG_END = 34;
    localparam int RD_SIG_FIRST = 34, RD_SIG_END = 42;

    logic [5:0] slot, next_slot;
    logic [4:0] row, next_row;
    logic running, next_running, pending, boundary;

    // slot counter runs from reset, so reads keep a fixed grid
    assign boundary = slot == SLOTS - 1;
    assign next_slot = boundary ? 6'd0 : slot + 6'd1;

    // a start waits for the next read boundary; a scan ends after the last row unless start is high
    always_comb begin
        next_running = running;
        next_row = row;
        if (boundary) begin
            if (running && row != ROWS - 1) begin
                next_row = row + 5'd1;
            end else begin
                next_running = pending || start;
                next_row = 5'd0;
            end
        end
    end

    always_ff @(posedge clk) begin
        if (reset) begin
            slot <= SLOTS - 1;
            row <= '0;
            running <= 1'b0;
            pending <= 1'b0;
            sel <= '0;
        end else begin
            slot <= next_slot;
            row <= next_row;
            running <= next_running;
            pending <= (pending || start) && !boundary;
            sel <= next_running && boundary ? 32'd1 << next_row : (next_running ? sel : '0);
        end
    end

    // phase levels on the rising edge
    logic held_rst, held_smp_ref, held_inj, held_smp_sig, held_pre, held_rd_ref, held_rd_sig;

    function automatic logic level(input logic held, input int first, input int stop,
                                   input logic [5:0] at, input logic active);
        if (active && at == first) return 1'b1;
        if (at == stop % SLOTS) return 1'b0;
        return held;
    endfunction

    always_ff @(posedge clk) begin
        if (reset) begin
            {held_rst, held_smp_ref, held_inj, held_smp_sig, held_pre, held_rd_ref, held_rd_sig} <= '0;
        end else begin
            held_rst <= level(held_rst, RST_FIRST, RST_END, next_slot, next_running);
            held_smp_ref <= level(held_smp_ref, SMP_REF_FIRST, SMP_REF_END, next_slot, next_running);
            held_inj <= level(held_inj, INJ_FIRST, INJ_END, next_slot, next_running);
            held_smp_sig <= level(held_smp_sig, SMP_SIG_FIRST, SMP_SIG_END, next_slot, next_running);
            held_pre <= level(level(held_pre, PRE_REF_FIRST, PRE_REF_END, next_slot, next_running),
                              PRE_SIG_FIRST, PRE_SIG_END, next_slot, next_running);
            held_rd_ref <= level(held_rd_ref, RD_REF_FIRST, RD_REF_END, next_slot, next_running);
            held_rd_sig <= level(held_rd_sig, RD_SIG_FIRST, RD_SIG_END, next_slot, next_running);
        end
    end

    // half-slot cuts on the falling edge: every phase but the second precharge and the signal read
    // ends half a slot early; the first precharge and the signal read start half a slot late, so
    // that both precharges last a full 5 ns between the reads. Each cut is decoded on the rising
    // edge and only copied on the falling edge, so no logic sits in the half-period path.
    logic [6:0] cut_next, cut;

    always_ff @(posedge clk) begin
        if (reset) begin
            cut_next <= '0;
        end else begin
            cut_next <= {next_slot == RST_END - 1,
                         next_slot == SMP_REF_END - 1,
                         next_slot == (INJ_END - 1) % SLOTS,
                         next_slot == SMP_SIG_END - 1,
                         next_slot == PRE_REF_FIRST - 1 || next_slot == PRE_REF_END - 1,
                         next_slot == RD_REF_END - 1,
                         next_slot == RD_SIG_FIRST - 1};
        end
    end

    always_ff @(negedge clk) begin
        if (reset) begin
            cut <= '0;
        end else begin
            cut <= cut_next;
        end
    end

    logic cut_rst, cut_smp_ref, cut_inj, cut_smp_sig, cut_pre, cut_rd_ref, cut_rd_sig;
    assign {cut_rst, cut_smp_ref, cut_inj, cut_smp_sig, cut_pre, cut_rd_ref, cut_rd_sig} = cut;

    assign rst = held_rst && !cut_rst;
    assign smp_ref = held_smp_ref && !cut_smp_ref;
    assign inj = held_inj && !cut_inj;
    assign smp_sig = held_smp_sig && !cut_smp_sig;
    assign pre = held_pre && !cut_pre;
    assign rd_ref = held_rd_ref && !cut_rd_ref;
    assign rd_sig = held_rd_sig && !cut_rd_sig;

endmodule
