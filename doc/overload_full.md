# Overload restore at the shipped count

The channel with its sequencer as shipped (RESTORE_CYCLES = 4096) takes a +50 mV differential step at 1 ms and steps back at 140 ms, at every sign-off corner, on the schematic with the core from its extracted layout. Each restore starts about 125 ms after its step, so this run takes about 40 minutes of CPU a corner and stays outside CI. At tt and ss_cold a positive step clears by itself through the pseudo-resistors, within 21 ms and 2 ms, before the restore starts.

This page was written by `make overload-full` on 2026-12-26 from commit a17e757. The table is signoff's `spec/table.md` of that run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Return of OUT into its 0.3 to 1.3 V swing after a +50 mV differential step, shipped restore count | at most 3 | 0.12505 | s | ff_hot | 0.0019405 | 0.12505 | met on the schematic |
| Return of OUT into its 0.3 to 1.3 V swing after a -50 mV differential step, shipped restore count | at most 3 | 0.11812 | s | ss_cold | 0.063037 | 0.11812 | met on the schematic |

The run reported no miss and no failure.

Rows as the run printed them:

```
row overload_full_positive, met on the schematic: 0.12505 s (at most 3) at ff_hot; 3 values from 0.0019405 to 0.12505
row overload_full_negative, met on the schematic: 0.118124 s (at most 3) at ss_cold; 3 values from 0.063037 to 0.11812
```
