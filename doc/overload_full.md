# Overload restore at the shipped count

The channel with its sequencer as shipped (RESTORE_CYCLES = 4096) takes a +50 mV differential step at 1 ms and steps back at 140 ms, at every sign-off corner, on the schematic with the core from its extracted layout. Each restore starts about 125 ms after its step, so this run takes about 40 minutes of CPU a corner and stays outside CI. At ss_cold a positive step clears by itself before the restore starts.

This page was written by `make overload-full` on 2026-12-25 from commit 8ee4e0a with uncommitted changes. The table is signoff's `spec/table.md` of that run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Return of OUT into its 0.3 to 1.3 V swing after a +50 mV differential step, shipped restore count | at most 3 | 0.12505 | s | tt | 0.0042721 | 0.12505 | met on the schematic |
| Return of OUT into its 0.3 to 1.3 V swing after a -50 mV differential step, shipped restore count | at most 3 | 0.11734 | s | tt | 0.084863 | 0.11734 | met on the schematic |

The run reported no miss and no failure.

Rows as the run printed them:

```
row overload_full_positive, met on the schematic: 0.12505 s (at most 3) at tt; 3 values from 0.0042721 to 0.12505
row overload_full_negative, met on the schematic: 0.11734 s (at most 3) at tt; 3 values from 0.084863 to 0.11734
```
