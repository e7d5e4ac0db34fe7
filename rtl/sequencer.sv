// Wake-up and overload-restore sequencer
`timescale 1ns / 1ps

module sequencer #(
    parameter int HOLD_CYCLES    = 16,
    parameter int READY_CYCLES   = 2,
    parameter int RESTORE_CYCLES = 4096
) (
    input  logic clk,
    input  logic pd,
    input  logic ovl,
    output logic fs,
    output logic ready
);

    // The count runs from the start of a hold. PD presets it to 2 because the
    // release synchroniser's two edges count towards the first hold, so FS
    // falls on the HOLD_CYCLES-th rising edge of CLK after PD falls.
    localparam int DONE_COUNT  = HOLD_CYCLES + READY_CYCLES;
    localparam int WIDTH       = $clog2(DONE_COUNT + 1);
    localparam int OVER_WIDTH  = $clog2(RESTORE_CYCLES + 1);

    logic [1:0]            release_sync;
    logic [1:0]            overload_sync;
    logic [WIDTH-1:0]      count;
    logic [WIDTH-1:0]      count_next;
    logic [OVER_WIDTH-1:0] over;
    logic [OVER_WIDTH-1:0] over_next;
    logic                  released;
    logic                  overloaded;
    logic                  restore;
    logic                  fs_state;
    logic                  ready_state;

    assign released   = release_sync[1];
    assign overloaded = overload_sync[1];

    // Release and overload synchronisers, cleared at once by PD
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            release_sync  <= 2'b00;
            overload_sync <= 2'b00;
        end else begin
            release_sync  <= {release_sync[0], 1'b1};
            overload_sync <= {overload_sync[0], ovl};
        end
    end

    // Consecutive overload cycles, counted only while FS is low
    assign over_next = (overloaded && !fs_state) ? over + 1'b1 : '0;
    assign restore   = released && over_next == OVER_WIDTH'(RESTORE_CYCLES);

    always_ff @(posedge clk or posedge pd) begin
        if (pd)            over <= '0;
        else if (released) over <= restore ? '0 : over_next;
    end

    // Hold count, saturating, restarted by a restore
    assign count_next = restore ? '0
                      : (count == WIDTH'(DONE_COUNT)) ? count : count + 1'b1;

    always_ff @(posedge clk or posedge pd) begin
        if (pd)            count <= WIDTH'(2);
        else if (released) count <= count_next;
    end

    // Registered outputs
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            fs_state    <= 1'b1;
            ready_state <= 1'b0;
        end else begin
            fs_state    <= !(released && count_next >= WIDTH'(HOLD_CYCLES));
            ready_state <= released && count_next >= WIDTH'(DONE_COUNT) && !overloaded;
        end
    end

    // PD also forces both outputs directly, so that they hold while PD is
    // high even before the first edge of PD or CLK has reset the registers.
    // OVL gates READY directly as well, because the synchroniser would keep
    // READY high for up to three cycles after OUT has left its swing. OVL is
    // the detector's hysteretic level, so it needs no flop to gate an output.
    assign fs    = fs_state | pd;
    assign ready = ready_state & !pd & !ovl;

endmodule
