// Sequencer reset test
`timescale 1ns / 1ps

module sequencer_reset;

    localparam int  HOLD_CYCLES    = 16;
    localparam int  READY_CYCLES   = 2;
    localparam int  RESTORE_CYCLES = 4096;
    localparam real PERIOD         = 30517.578;
    localparam real SETTLE         = 1000.0;
    localparam real INPUTS_AT      = 0.4 * PERIOD;
    localparam int  REPORTED       = 20;

    // Every register starts unknown, and PD is high from the start with no
    // edge of its own, as on a pin held high while the supplies rise.
    logic clk = 1'b0;
    logic pd  = 1'b1;
    logic ovl = 1'bx;
    wire  fs;
    wire  ready;

    // The supply is unknown, then low, then valid. Only a netlist with
    // supply pins sees it; the RTL runs through the same timeline.
    logic vpwr = 1'bx;

`ifdef POWER_PINS
    sequencer dut (.clk, .pd, .ovl, .fs, .ready, .VPWR(vpwr), .VGND(1'b0));
`else
    sequencer dut (.clk, .pd, .ovl, .fs, .ready);
`endif

    always #(PERIOD / 2) clk = !clk;

    int samples         = 0;
    int unknown_outputs = 0;

    task automatic sample(input string when);
        samples++;
        if (fs !== 1'b0 && fs !== 1'b1) begin
            unknown_outputs++;
            if (unknown_outputs <= REPORTED)
                $display("unknown: FS %b %s, %.1f us", fs, when, $realtime / 1000.0);
        end
        if (ready !== 1'b0 && ready !== 1'b1) begin
            unknown_outputs++;
            if (unknown_outputs <= REPORTED)
                $display("unknown: READY %b %s, %.1f us", ready, when, $realtime / 1000.0);
        end
    endtask

    // Sample after each edge and before the next one, for a number of cycles
    task automatic sample_cycles(input int cycles, input string when);
        repeat (cycles) begin
            @(posedge clk);
            #(SETTLE) sample(when);
            #(PERIOD - 2 * SETTLE) sample(when);
        end
    endtask

    // Sample after the next edge, then wait to where the inputs change
    task automatic to_inputs_point(input string when);
        @(posedge clk);
        #(SETTLE) sample(when);
        #(INPUTS_AT - SETTLE);
    endtask

    task automatic to_cycle_end(input string when);
        #(PERIOD - SETTLE - INPUTS_AT) sample(when);
    endtask

    initial begin
        // supplies rise while PD is high
        $display("supplies rise with PD high");
        #(2000.0) vpwr = 1'b0;
        #(8000.0) vpwr = 1'b1;
        #(2000.0) ovl = 1'b0;

        // PD high for one cycle with the supplies valid
        @(posedge clk);
        sample_cycles(4, "with PD high");

        // release, wake-up and READY
        to_inputs_point("with PD high");
        pd = 1'b0;
        $display("PD released");
        to_cycle_end("after the release");
        sample_cycles(HOLD_CYCLES + READY_CYCLES + 8, "after the release");

        // an overload long enough for a restore
        $display("OVL for %0d cycles", RESTORE_CYCLES + 4);
        to_inputs_point("after the release");
        ovl = 1'b1;
        to_cycle_end("during an overload");
        sample_cycles(RESTORE_CYCLES + 4, "during an overload");
        to_inputs_point("during an overload");
        ovl = 1'b0;
        to_cycle_end("after the overload");
        sample_cycles(HOLD_CYCLES + READY_CYCLES + 8, "after the overload");

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
