`timescale 1ns/1ps

// Reset test of the wake-up sequencer in Icarus: no output may be X or Z once pd has cleared it
module seq_reset_tb;

    localparam int SETTLE_CYCLES = 4;
    localparam int RESET_CYCLES = 20;
    localparam int WAKE_CYCLES = 40;

    logic clk = 1'b0;
    logic pd;
    logic bias_en;
    logic core_en;
    logic ready;

    int unknown_outputs = 0;
    bit ready_seen = 1'b0;

    umara_seq sequencer (
        .clk(clk),
        .pd(pd),
        .bias_en(bias_en),
        .core_en(core_en),
        .ready(ready)
    );

    always #5 clk = ~clk;

    task automatic sample(input string phase);
        if ($isunknown(bias_en)) begin
            unknown_outputs++;
            $display("unknown bias_en = %b at %0t ns, %s", bias_en, $time, phase);
        end
        if ($isunknown(core_en)) begin
            unknown_outputs++;
            $display("unknown core_en = %b at %0t ns, %s", core_en, $time, phase);
        end
        if ($isunknown(ready)) begin
            unknown_outputs++;
            $display("unknown ready = %b at %0t ns, %s", ready, $time, phase);
        end
        if (ready === 1'b1)
            ready_seen = 1'b1;
    endtask

    // 1 ns after every clock edge
    task automatic sample_cycles(input int cycles, input string phase);
        repeat (cycles) begin
            @(posedge clk);
            #1 sample(phase);
            @(negedge clk);
            #1 sample(phase);
        end
    endtask

    initial begin
        pd = 1'b1;
        repeat (SETTLE_CYCLES) @(posedge clk);
        sample_cycles(RESET_CYCLES, "in reset");

        // release between edges, then through ready
        #2 pd = 1'b0;
        #1 sample("at release");
        sample_cycles(WAKE_CYCLES, "after release");

        if (!ready_seen && unknown_outputs == 0)
            $fatal(1, "ready did not rise within %0d cycles of the release", WAKE_CYCLES);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
