// Sequencer self-checking bench
`timescale 1ns / 1ps

module sequencer_bench;

    // Specified behaviour, from the README's Operation and Overload restore
    localparam int HOLD_CYCLES    = 16;
    localparam int READY_CYCLES   = 2;
    localparam int RESTORE_CYCLES = 4096;

    // CLK at 32.768 kHz
    localparam real PERIOD      = 30517.578;
    localparam int  PERIOD_NS   = 30517;
    // Inputs change at least GUARD_NS from a rising edge, as from a real source
    localparam int  GUARD_NS    = 2000;
    localparam real SETTLE      = 1000.0;
    localparam real PD_SETTLE   = 10.0;
    localparam real DIRECTED_AT = 0.4 * PERIOD;

    // Random segments
    localparam int SEGMENT_CYCLES = 16384;

    localparam int REPORTED_FAILURES = 20;
    localparam int NEVER = 1 << 30;

    logic clk = 1'b0;
    // PD is high from the start, as the pin must be while the supplies rise
    logic pd  = 1'b1;
    logic ovl = 1'b0;
    wire  fs;
    wire  ready;

`ifdef POWER_PINS
    sequencer dut (.clk, .pd, .ovl, .fs, .ready, .VPWR(1'b1), .VGND(1'b0));
`else
    sequencer dut (.clk, .pd, .ovl, .fs, .ready);
`endif

    // CLK stops low while clock_running is low
    bit clock_running = 1'b1;
    always #(PERIOD / 2) clk = clock_running ? !clk : 1'b0;

    // Cycle model of the specified behaviour
    // Edges are numbered from the start. FS falls at edge fs_fall_edge and
    // READY may rise READY_CYCLES edges later. The synchronised OVL during the
    // cycle before edge n is OVL as sampled at edge n - 2. OVL itself also
    // holds READY low at once, between edges too.
    int edge_index     = 0;
    int fs_fall_edge   = NEVER;
    int ovl_valid_from = NEVER;
    int overload_run   = 0;
    int restores       = 0;
    bit ovl_sampled [4];
    bit expected_fs    = 1'b1;
    bit expected_ready = 1'b0;

    int    comparisons = 0;
    int    failures    = 0;
    string case_name   = "power-up";
    int    case_restores;

    task automatic compare(input string when);
        bit ready_now;
        ready_now = expected_ready && !ovl;
        comparisons++;
        if (fs !== expected_fs || ready !== ready_now) begin
            failures++;
            if (failures <= REPORTED_FAILURES)
                $display("failure: %s, cycle %0d, %s: FS %b expected %b, READY %b expected %b",
                         case_name, edge_index, when, fs, expected_fs, ready, ready_now);
        end
    endtask

    // OVL acts on READY at once
    always @(ovl) #(PD_SETTLE) compare("OVL change");

    // PD acts at once
    always @(posedge pd) begin
        expected_fs    = 1'b1;
        expected_ready = 1'b0;
        fs_fall_edge   = NEVER;
        #(PD_SETTLE) compare("PD rise");
    end

    // The first edge after PD falls is the first of the hold
    always @(negedge pd) begin
        fs_fall_edge   = edge_index + HOLD_CYCLES;
        ovl_valid_from = edge_index + 1;
        overload_run   = 0;
    end

    always @(posedge clk) begin
        bit synchronised;
        bit fs_before;
        edge_index++;
        if (!pd) begin
            synchronised = edge_index - 2 >= ovl_valid_from && ovl_sampled[(edge_index - 2) % 4];
            fs_before    = edge_index - 1 < fs_fall_edge;
            // count cycles of synchronised OVL with FS low
            if (synchronised && !fs_before)
                overload_run++;
            else
                overload_run = 0;
            // restore
            if (overload_run == RESTORE_CYCLES) begin
                fs_fall_edge = edge_index + HOLD_CYCLES;
                overload_run = 0;
                restores++;
            end
            expected_fs    = edge_index < fs_fall_edge;
            expected_ready = edge_index >= fs_fall_edge + READY_CYCLES && !synchronised;
        end
        ovl_sampled[edge_index % 4] = ovl;
        #(SETTLE) compare("after the edge");
        #(PERIOD - 2 * SETTLE) compare("before the next edge");
    end

    // Stimulus steps
    // Directed steps wait for rising edges and change inputs 0.4 of a period after the last
    task automatic after_edges(input int count);
        repeat (count) @(posedge clk);
        #(DIRECTED_AT);
    endtask

    task automatic after_random_edges(input int count, input int offset);
        repeat (count) @(posedge clk);
        #(offset);
    endtask

    // PD pulse between two edges
    task automatic short_pd_pulse(input real width);
        pd = 1'b1;
        #(width);
        pd = 1'b0;
    endtask

    task automatic start_case(input string name);
        case_name     = name;
        case_restores = restores;
        $display("case: %s", name);
    endtask

    // Each directed case also checks the model's own count of restores
    task automatic end_case(input int expected_restores);
        int predicted;
        predicted = restores - case_restores;
        if (predicted != expected_restores) begin
            failures++;
            if (failures <= REPORTED_FAILURES)
                $display("failure: %s: the model predicted %0d restores, the case expects %0d",
                         case_name, predicted, expected_restores);
        end
    endtask

    // PD high for two cycles, then released
    task automatic release_after_pd();
        pd = 1'b1;
        after_edges(2);
        pd = 1'b0;
    endtask

    task automatic wake();
        release_after_pd();
        after_edges(HOLD_CYCLES + READY_CYCLES + 4);
    endtask

    task automatic ovl_for(input int cycles);
        ovl = 1'b1;
        after_edges(cycles);
        ovl = 1'b0;
    endtask

    task automatic hold_ovl_case(input string name, input int cycles, input int expected_restores);
        start_case(name);
        wake();
        ovl_for(cycles);
        after_edges(HOLD_CYCLES + READY_CYCLES + 8);
        end_case(expected_restores);
    endtask

    // OVL rises four cycles before FS falls; the count starts two cycles short
    task automatic wake_across_case(input string name, input int cycles, input int expected_restores);
        start_case(name);
        release_after_pd();
        after_edges(HOLD_CYCLES - 4);
        ovl_for(cycles);
        after_edges(HOLD_CYCLES + READY_CYCLES + 8);
        end_case(expected_restores);
    endtask

    // PD during the overload count; OVL stays high through PD
    task automatic pd_in_count_case(input string name, input bit short_pulse);
        start_case(name);
        wake();
        ovl = 1'b1;
        after_edges(RESTORE_CYCLES / 2);
        if (short_pulse) begin
            short_pd_pulse(0.2 * PERIOD);
        end else begin
            release_after_pd();
        end
        // one cycle short of a restore counted from the release
        after_edges(RESTORE_CYCLES + HOLD_CYCLES - 3);
        ovl = 1'b0;
        after_edges(HOLD_CYCLES + READY_CYCLES + 8);
        end_case(0);
    endtask

    // OVL pulses inside one cycle while READY is high
    task automatic short_ovl_case(input string name, input real width);
        start_case(name);
        wake();
        ovl = 1'b1;
        #(width);
        ovl = 1'b0;
        after_edges(HOLD_CYCLES + READY_CYCLES + 8);
        end_case(0);
    endtask

    // OVL rises some cycles after the release, around READY's first edge
    task automatic ovl_at_ready_case(input string name, input int edges_after_release);
        start_case(name);
        release_after_pd();
        after_edges(edges_after_release);
        ovl_for(5);
        after_edges(HOLD_CYCLES + READY_CYCLES + 8);
        end_case(0);
    endtask

    // OVL, short and long, during a wake-up's hold and during a restore's hold
    task automatic ovl_in_hold_case(input string name, input bit in_restore);
        start_case(name);
        wake();
        if (in_restore)
            ovl_for(RESTORE_CYCLES);
        else
            release_after_pd();
        after_edges(4);
        ovl = 1'b1;
        #(0.3 * PERIOD);
        ovl = 1'b0;
        after_edges(3);
        ovl_for(6);
        after_edges(HOLD_CYCLES + READY_CYCLES + 8);
        end_case(in_restore ? 1 : 0);
    endtask

    // PD six cycles into a restore's hold
    task automatic pd_in_restore_case(input string name, input bit short_pulse);
        start_case(name);
        wake();
        ovl_for(RESTORE_CYCLES);
        after_edges(8);
        if (short_pulse) begin
            short_pd_pulse(0.2 * PERIOD);
            after_edges(1);
        end else begin
            release_after_pd();
        end
        after_edges(HOLD_CYCLES + READY_CYCLES + 8);
        end_case(1);
    endtask

    // Random seeds
    // The seeds are static because Icarus cannot hand an automatic variable to $dist_uniform.
    int ovl_seed;
    int pd_seed;

    // Random steps land between GUARD_NS after an edge and 3 us before the middle of the cycle
    function automatic int ovl_offset();
        return $dist_uniform(ovl_seed, GUARD_NS, PERIOD_NS / 2 - 3000);
    endfunction

    function automatic int pd_offset();
        return $dist_uniform(pd_seed, GUARD_NS, PERIOD_NS / 2 - 3000);
    endfunction

    // Random OVL: bursts, runs near the restore count, and pulses between edges
    task automatic drive_ovl_randomly(input int stop);
        int kind;
        int cycles;
        while (edge_index < stop) begin
            kind = $dist_uniform(ovl_seed, 0, 99);
            if (kind < 45)
                cycles = $dist_uniform(ovl_seed, 1, 12);
            else if (kind < 70)
                cycles = $dist_uniform(ovl_seed, 13, 300);
            else if (kind < 76)
                cycles = $dist_uniform(ovl_seed, RESTORE_CYCLES - 3, RESTORE_CYCLES + 3);
            else
                cycles = 0;
            ovl = 1'b1;
            if (cycles == 0)
                #($dist_uniform(ovl_seed, 100, 12000));
            else
                after_random_edges(cycles, ovl_offset());
            ovl = 1'b0;
            after_random_edges($dist_uniform(ovl_seed, 1, 60), ovl_offset());
        end
    endtask

    // Random PD: held for whole cycles, or a pulse between edges
    task automatic drive_pd_randomly(input int stop);
        after_random_edges($dist_uniform(pd_seed, 20, 8000), pd_offset());
        while (edge_index < stop) begin
            pd = 1'b1;
            if ($dist_uniform(pd_seed, 0, 1) == 0)
                #($dist_uniform(pd_seed, 100, 12000));
            else
                after_random_edges($dist_uniform(pd_seed, 1, 20), pd_offset());
            pd = 1'b0;
            after_random_edges($dist_uniform(pd_seed, 20, 8000), pd_offset());
        end
    endtask

    task automatic random_case(input int seed);
        int stop;
        start_case($sformatf("random, seed %0d", seed));
        wake();
        ovl_seed = seed;
        pd_seed  = seed + 1000;
        stop     = edge_index + SEGMENT_CYCLES;
        fork
            drive_ovl_randomly(stop);
            drive_pd_randomly(stop);
        join
        after_edges(1);
        $display("case: random, seed %0d: %0d restores predicted", seed, restores - case_restores);
    endtask

    initial begin
        after_edges(1);

        // OVL for RESTORE_CYCLES - 1, RESTORE_CYCLES and RESTORE_CYCLES + 1 cycles
        hold_ovl_case("OVL for RESTORE_CYCLES - 1 cycles", RESTORE_CYCLES - 1, 0);
        hold_ovl_case("OVL for RESTORE_CYCLES cycles", RESTORE_CYCLES, 1);
        hold_ovl_case("OVL for RESTORE_CYCLES + 1 cycles", RESTORE_CYCLES + 1, 1);
        hold_ovl_case("OVL for 3 cycles", 3, 0);

        // OVL across the fall of FS, after a wake-up and after a restore
        wake_across_case("OVL across the wake-up's fall of FS, one cycle short", RESTORE_CYCLES + 1, 0);
        wake_across_case("OVL across the wake-up's fall of FS, full count", RESTORE_CYCLES + 2, 1);
        hold_ovl_case("OVL across a restore's fall of FS, one cycle short",
                      2 * RESTORE_CYCLES + HOLD_CYCLES - 1, 1);
        hold_ovl_case("OVL across a restore's fall of FS, full count",
                      2 * RESTORE_CYCLES + HOLD_CYCLES, 2);

        // OVL against READY itself
        short_ovl_case("OVL pulse of a fifth of a cycle while READY is high", 0.2 * PERIOD);
        short_ovl_case("OVL pulse of 200 ns while READY is high", 200.0);
        ovl_at_ready_case("OVL rising in the cycle before READY's first edge",
                          HOLD_CYCLES + READY_CYCLES - 1);
        ovl_at_ready_case("OVL rising in the cycle after READY's first edge",
                          HOLD_CYCLES + READY_CYCLES);
        ovl_in_hold_case("OVL during a wake-up's hold", 1'b0);
        ovl_in_hold_case("OVL during a restore's hold", 1'b1);

        // PD during the wake-up count
        start_case("PD during the wake-up count");
        release_after_pd();
        after_edges(8);
        pd = 1'b1;
        after_edges(3);
        pd = 1'b0;
        after_edges(HOLD_CYCLES + READY_CYCLES + 8);
        end_case(0);

        start_case("PD pulse between edges during the wake-up count");
        release_after_pd();
        after_edges(8);
        short_pd_pulse(0.2 * PERIOD);
        after_edges(HOLD_CYCLES + READY_CYCLES + 8);
        end_case(0);

        // PD during the overload count and during a restore's hold
        pd_in_count_case("PD during the overload count", 1'b0);
        pd_in_count_case("PD pulse between edges during the overload count", 1'b1);
        pd_in_restore_case("PD during a restore's hold", 1'b0);
        pd_in_restore_case("PD pulse between edges during a restore's hold", 1'b1);

        // CLK stopped in power-down and restarted two cycles before the release
        start_case("CLK stopped in power-down");
        wake();
        pd = 1'b1;
        after_edges(2);
        clock_running = 1'b0;
        #(40.0 * PERIOD);
        compare("with CLK stopped");
        clock_running = 1'b1;
        after_edges(2);
        pd = 1'b0;
        after_edges(HOLD_CYCLES + READY_CYCLES + 8);
        end_case(0);

        // PD pulse between edges while READY is high
        start_case("PD pulse between edges while READY is high");
        wake();
        short_pd_pulse(0.1 * PERIOD);
        after_edges(HOLD_CYCLES + READY_CYCLES + 8);
        end_case(0);

        // random sequences
        random_case(11);
        random_case(23);
        random_case(37);
        random_case(41);
        random_case(59);
        random_case(71);

        $display("comparisons = %0d", comparisons);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
