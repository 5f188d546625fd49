`timescale 1ns/1ps

// Wake-up sequencer of the receiver. Two flip-flops synchronise the release of pd to clk and raise
// bias_en; a counter then raises core_en 8 cycles later and ready 18 cycles after that, 28 cycles
// after release. pd clears every flip-flop at once. While pd is high, and again once ready is up,
// a latch-based gate stops the clock of everything except the two synchroniser flip-flops.
module umara_seq (
    input  logic clk,
    input  logic pd,
    output logic bias_en,
    output logic core_en,
    output logic ready
);

    localparam logic [4:0] CORE_COUNT = 5'd7;
    localparam logic [4:0] READY_COUNT = 5'd25;

    logic released;
    logic synced;
    logic gate_enable;
    logic gate_open;
    logic gated_clk;
    logic [4:0] count;

    // release synchroniser
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            released <= 1'b0;
            synced <= 1'b0;
        end else begin
            released <= 1'b1;
            synced <= released;
        end
    end

    assign bias_en = synced;

    // clock gate
    // The enable passes only while clk is low, so gated_clk never carries a short pulse.
    assign gate_enable = synced & ~ready;

    always_latch begin
        if (!clk)
            gate_open = gate_enable;
    end

    assign gated_clk = clk & gate_open;

    // wake-up count
    // The first gated edge is the third clk edge after release, so count 7 lands on edge 10
    // (8 after bias_en) and count 25 on edge 28.
    always_ff @(posedge gated_clk or posedge pd) begin
        if (pd) begin
            count <= '0;
            core_en <= 1'b0;
            ready <= 1'b0;
        end else begin
            count <= count + 5'd1;
            if (count == CORE_COUNT)
                core_en <= 1'b1;
            if (count == READY_COUNT)
                ready <= 1'b1;
        end
    end

endmodule
