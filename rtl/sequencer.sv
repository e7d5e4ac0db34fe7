// Wake-up sequencer
`timescale 1ns / 1ps

module sequencer #(
    parameter int HOLD_CYCLES  = 16,
    parameter int READY_CYCLES = 2
) (
    input  logic clk,
    input  logic pd,
    output logic fs,
    output logic ready
);

    // The synchroniser's two edges count towards the hold, so FS falls on the
    // HOLD_CYCLES-th rising edge of CLK after PD falls.
    localparam int FS_COUNT    = HOLD_CYCLES - 3;
    localparam int READY_COUNT = FS_COUNT + READY_CYCLES;
    localparam int WIDTH       = $clog2(READY_COUNT + 1);

    logic [1:0]       release_sync;
    logic [WIDTH-1:0] count;
    logic             released;

    assign released = release_sync[1];

    // Release synchroniser, asserted asynchronously by PD
    always_ff @(posedge clk or posedge pd) begin
        if (pd) release_sync <= 2'b00;
        else    release_sync <= {release_sync[0], 1'b1};
    end

    // Cycle counter, saturating
    always_ff @(posedge clk or posedge pd) begin
        if (pd)
            count <= '0;
        else if (released && count != WIDTH'(READY_COUNT))
            count <= count + 1'b1;
    end

    // Registered outputs, forced at once by PD
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            fs    <= 1'b1;
            ready <= 1'b0;
        end else begin
            fs    <= !(released && count >= WIDTH'(FS_COUNT));
            ready <= released && count >= WIDTH'(READY_COUNT);
        end
    end

endmodule
