# Crossings

The sign-off corners hold supply, temperature, process and passives together (tt; ss_cold at 1.6 V and 0 C with high resistance and capacitance; ff_hot at 1.95 V and 70 C with low). Before the corners count as closed, every block bench and the channel's short benches also run once at the crossings of those ranges listed below. The crossings are not part of CI. The channel's figures are simulated with the core from its extracted layout (capacitance only) and every other block from its schematic; the block benches' figures are from the schematic.

You run them with `make crossings`, which calls `tools/crossings.py`. Each run is `signoff sim` on `benches/crossings.toml` or `benches/blocks/crossings.toml` with one thread, no mismatch samples and its own folder under `build/crossings/`, where its log, deck and `spec/` tables stay. The verdicts below are signoff's own, read from each run's `spec/table.md` and `spec/values.csv`. Signoff judges every row at the crossing it is given, also a row that the specification states at one corner only; such a row is marked with its own corner.

This page was written on 2026-12-26 from commit 275d609 with uncommitted changes. The 184 runs took 21.1 minutes of wall time, 4 at once.

## Crossings

| Crossing | Process | VDDA and VDDD (V) | Temperature (C) | Resistance and capacitance | Run with |
|---|---|---|---|---|---|
| ff_1v60_70c | ff | 1.6 | 70 | low | `--corner ff_hot --at vdd=1.6 --at vddd=1.6` (block benches without vddd) |
| ss_1v95_0c | ss | 1.95 | 0 | high | `--corner ss_cold --at vdd=1.95 --at vddd=1.95` (block benches without vddd) |
| tt_1v80_0c | tt | 1.8 | 0 | nominal | `--corner tt --at temp=0` |
| tt_1v80_70c | tt | 1.8 | 70 | nominal | `--corner tt --at temp=70` |
| ss_low_rc | ss | 1.6 | 0 | low | `--corner ss_low_rc` |
| ff_high_rc | ff | 1.95 | 70 | high | `--corner ff_high_rc` |
| sf_cold | sf | 1.6 | 0 | nominal | `--corner sf_cold` |
| fs_hot | fs | 1.95 | 70 | nominal | `--corner fs_hot` |

In this kit's models, fs holds the slow NMOS and the fast PMOS, and sf the fast NMOS and the slow PMOS (a diode-connected nfet_01v8 of W = 4 um and L = 2 um at 1 uA and 27 C needs 627 mV at fs, 599 mV at tt and 570 mV at sf). So sf_cold puts the slow PMOS at the low supply and the cold, and fs_hot the fast PMOS at the high supply and the heat. The block benches have no sequencer supply, and signoff refuses a setting that a deck never uses, so they move vdd alone.

## Missed rows and failed runs

| Crossing | Bench | Figure | Value | Row | Limit | Verdict |
|---|---|---|---|---|---|---|
| tt_1v80_70c | recovery | mean_shift_mv | 67.8743 mV | mean_shift | at least -50, at most 50 | missed on the schematic |
| fs_hot | recovery | mean_shift_mv | 107.477 mV | mean_shift | at least -50, at most 50 | missed on the schematic |
| fs_hot | recovery_negative | out_peak_v | 1.09262 V | legal_excursion | at most 1.08 | missed on the schematic |
| tt_1v80_70c | baseline | positive_return_s | 1.79987 s | baseline_positive | at most 1 | missed on the schematic |
| fs_hot | baseline | positive_return_s | none s | baseline_positive | at most 1 | not measured |
| fs_hot | baseline | negative_return_s | none s | baseline_negative | at most 1 | not measured |
| fs_hot | output_swing | swing_low_v | 0.151469 V | output_swing_low | at most 0.15 | missed on the schematic |
| fs_hot | output_swing | swing_high_margin_v | 0.190084 V | output_swing_high | at most 0.19 | missed on the schematic |
| sf_cold | detector | low_floor_v | 0.1372606 V | detector_low_in_swing | at least 0.15 | missed on the schematic |

## overload

| Figure | ff_1v60_70c | ss_1v95_0c | tt_1v80_0c | tt_1v80_70c | ss_low_rc | ff_high_rc | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| positive_ready_fall_ms | 0.006126 | 0.0088641 | 0.0071803 | 0.0078724 | 0.0056192 | 0.0097726 | 0.0064985 | 0.0089891 |
| positive_ready_delay_us | 1.6337 | 1.6902 | 1.5371 | 1.7699 | 1.4556 | 1.9633 | 2.0034 | 1.8222 |
| positive_recovery_s | 0.0020028 | 0.0020116 | 0.0020034 | 0.0020031 | 0.0014776 | 0.0020039 | 0.00020516 | 0.0020039 |
| negative_ready_fall_ms | 0.0046478 | 0.00497 | 0.0046374 | 0.0049333 | 0.0066959 | 0.0052399 | 0.0061919 | 0.0049203 |
| negative_ready_delay_us | 1.6271 | 1.7792 | 1.661 | 1.7072 | 1.6759 | 1.7722 | 1.781 | 1.6772 |
| negative_recovery_s | 0.002008 | 0.0020113 | 0.0020096 | 0.0020087 | 0.0020099 | 0.0020086 | 0.0020134 | 0.0020079 |
| ready_delay_us | 1.6337 | 1.7792 | 1.661 | 1.7699 | 1.6759 | 1.9633 | 2.0034 | 1.8222 |
| ready_outside_us | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

| Crossing | Bench | Figure | Value | Row | Limit | Verdict |
|---|---|---|---|---|---|---|
| ff_1v60_70c | overload | positive_recovery_s | 0.00200283 s | overload_positive | at most 3 | met on the schematic |
| ff_1v60_70c | overload | negative_recovery_s | 0.00200801 s | overload_negative | at most 3 | met on the schematic |
| ff_1v60_70c | overload | ready_delay_us | 1.63373 us | ready_fall | at most 5 | met on the schematic |
| ff_1v60_70c | overload | ready_outside_us | 0.0 us | ready_in_swing_overload | at most 0 | met on the schematic |
| ss_1v95_0c | overload | positive_recovery_s | 0.00201157 s | overload_positive | at most 3 | met on the schematic |
| ss_1v95_0c | overload | negative_recovery_s | 0.00201132 s | overload_negative | at most 3 | met on the schematic |
| ss_1v95_0c | overload | ready_delay_us | 1.77915 us | ready_fall | at most 5 | met on the schematic |
| ss_1v95_0c | overload | ready_outside_us | 0.0 us | ready_in_swing_overload | at most 0 | met on the schematic |
| tt_1v80_0c | overload | positive_recovery_s | 0.0020034 s | overload_positive | at most 3 | met on the schematic |
| tt_1v80_0c | overload | negative_recovery_s | 0.00200961 s | overload_negative | at most 3 | met on the schematic |
| tt_1v80_0c | overload | ready_delay_us | 1.66104 us | ready_fall | at most 5 | met on the schematic |
| tt_1v80_0c | overload | ready_outside_us | 0.0 us | ready_in_swing_overload | at most 0 | met on the schematic |
| tt_1v80_70c | overload | positive_recovery_s | 0.00200315 s | overload_positive | at most 3 | met on the schematic |
| tt_1v80_70c | overload | negative_recovery_s | 0.00200867 s | overload_negative | at most 3 | met on the schematic |
| tt_1v80_70c | overload | ready_delay_us | 1.76991 us | ready_fall | at most 5 | met on the schematic |
| tt_1v80_70c | overload | ready_outside_us | 0.0 us | ready_in_swing_overload | at most 0 | met on the schematic |
| ss_low_rc | overload | positive_recovery_s | 0.00147764 s | overload_positive | at most 3 | met on the schematic |
| ss_low_rc | overload | negative_recovery_s | 0.00200993 s | overload_negative | at most 3 | met on the schematic |
| ss_low_rc | overload | ready_delay_us | 1.67592 us | ready_fall | at most 5 | met on the schematic |
| ss_low_rc | overload | ready_outside_us | 0.0 us | ready_in_swing_overload | at most 0 | met on the schematic |
| ff_high_rc | overload | positive_recovery_s | 0.00200388 s | overload_positive | at most 3 | met on the schematic |
| ff_high_rc | overload | negative_recovery_s | 0.00200855 s | overload_negative | at most 3 | met on the schematic |
| ff_high_rc | overload | ready_delay_us | 1.96334 us | ready_fall | at most 5 | met on the schematic |
| ff_high_rc | overload | ready_outside_us | 0.0 us | ready_in_swing_overload | at most 0 | met on the schematic |
| sf_cold | overload | positive_recovery_s | 0.000205162 s | overload_positive | at most 3 | met on the schematic |
| sf_cold | overload | negative_recovery_s | 0.00201339 s | overload_negative | at most 3 | met on the schematic |
| sf_cold | overload | ready_delay_us | 2.00337 us | ready_fall | at most 5 | met on the schematic |
| sf_cold | overload | ready_outside_us | 0.0 us | ready_in_swing_overload | at most 0 | met on the schematic |
| fs_hot | overload | positive_recovery_s | 0.0020039 s | overload_positive | at most 3 | met on the schematic |
| fs_hot | overload | negative_recovery_s | 0.00200793 s | overload_negative | at most 3 | met on the schematic |
| fs_hot | overload | ready_delay_us | 1.82225 us | ready_fall | at most 5 | met on the schematic |
| fs_hot | overload | ready_outside_us | 0.0 us | ready_in_swing_overload | at most 0 | met on the schematic |

## wakeup

| Figure | ff_1v60_70c | ss_1v95_0c | tt_1v80_0c | tt_1v80_70c | ss_low_rc | ff_high_rc | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| ready_first | 0.00062036 | 0.00062036 | 0.00062036 | 0.00062036 | 0.00062036 | 0.00062036 | 0.00062036 | 0.00062036 |
| ready_second | 0.0048623 | 0.0048623 | 0.0048623 | 0.0048623 | 0.0048623 | 0.0048623 | 0.0048623 | 0.0048623 |
| ready_ms | 0.52036..0.5423 | 0.52036..0.5423 | 0.52036..0.5423 | 0.52036..0.5423 | 0.52036..0.5423 | 0.52036..0.5423 | 0.52036..0.5423 | 0.52036..0.5423 |
| ovl_first | 6.5338e-09 | 1.1943e-09 | 6.8531e-10 | 7.2636e-09 | 8.974e-10 | 7.0488e-09 | 6.91e-10 | 1.0786e-08 |
| ovl_second | 6.5161e-09 | 9.6032e-10 | 6.3403e-10 | 7.2634e-09 | 1.5802e-11 | 7.0486e-09 | 6.852e-10 | 1.0779e-08 |
| ovl_peak_v | 6.5337e-09 | 1.1943e-09 | 6.8531e-10 | 7.2636e-09 | 8.974e-10 | 7.0488e-09 | 6.91e-10 | 1.0786e-08 |
| wakeup_ms | 0.75526..0.75583 | 0.76243..0.76279 | 0.75535..0.75592 | 0.76128..0.76137 | 0.7507..0.7516 | 0.76739..0.76796 | 0.75453..0.75592 | 0.76221..0.76386 |
| release_gain_error_pct | 0.83878..1.3456 | 0.43417..0.52079 | 0.7245..0.74318 | 0.48779..0.84121 | 0.62795..0.71658 | 0.63873..1.0277 | 1.2183..1.6186 | 0.44392..0.69757 |
| wakeup_gain_error_pct | 1.3456 | 0.52079 | 0.74318 | 0.84121 | 0.71658 | 1.0277 | 1.6186 | 0.69757 |
| ready_outside_us | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

| Crossing | Bench | Figure | Value | Row | Limit | Verdict |
|---|---|---|---|---|---|---|
| ff_1v60_70c | wakeup | wakeup_ms | 0.755829 ms | wakeup | at most 2 | met on the schematic |
| ff_1v60_70c | wakeup | ovl_peak_v | 6.53375e-09 V | quiet_wakeup | at least -0.1, at most 0.2 | met on the schematic |
| ff_1v60_70c | wakeup | wakeup_gain_error_pct | 1.34557 % | wakeup_gain | at most 2 | met on the schematic |
| ff_1v60_70c | wakeup | ready_outside_us | 0.0 us | ready_in_swing_wakeup | at most 0 | met on the schematic |
| ss_1v95_0c | wakeup | wakeup_ms | 0.762425 ms | wakeup | at most 2 | met on the schematic |
| ss_1v95_0c | wakeup | ovl_peak_v | 1.19432e-09 V | quiet_wakeup | at least -0.1, at most 0.2 | met on the schematic |
| ss_1v95_0c | wakeup | wakeup_gain_error_pct | 0.520787 % | wakeup_gain | at most 2 | met on the schematic |
| ss_1v95_0c | wakeup | ready_outside_us | 0.0 us | ready_in_swing_wakeup | at most 0 | met on the schematic |
| tt_1v80_0c | wakeup | wakeup_ms | 0.755349 ms | wakeup | at most 2 | met on the schematic |
| tt_1v80_0c | wakeup | ovl_peak_v | 6.85308e-10 V | quiet_wakeup | at least -0.1, at most 0.2 | met on the schematic |
| tt_1v80_0c | wakeup | wakeup_gain_error_pct | 0.74318 % | wakeup_gain | at most 2 | met on the schematic |
| tt_1v80_0c | wakeup | ready_outside_us | 0.0 us | ready_in_swing_wakeup | at most 0 | met on the schematic |
| tt_1v80_70c | wakeup | wakeup_ms | 0.761373 ms | wakeup | at most 2 | met on the schematic |
| tt_1v80_70c | wakeup | ovl_peak_v | 7.26364e-09 V | quiet_wakeup | at least -0.1, at most 0.2 | met on the schematic |
| tt_1v80_70c | wakeup | wakeup_gain_error_pct | 0.841212 % | wakeup_gain | at most 2 | met on the schematic |
| tt_1v80_70c | wakeup | ready_outside_us | 0.0 us | ready_in_swing_wakeup | at most 0 | met on the schematic |
| ss_low_rc | wakeup | wakeup_ms | 0.750705 ms | wakeup | at most 2 | met on the schematic |
| ss_low_rc | wakeup | ovl_peak_v | 8.97403e-10 V | quiet_wakeup | at least -0.1, at most 0.2 | met on the schematic |
| ss_low_rc | wakeup | wakeup_gain_error_pct | 0.716582 % | wakeup_gain | at most 2 | met on the schematic |
| ss_low_rc | wakeup | ready_outside_us | 0.0 us | ready_in_swing_wakeup | at most 0 | met on the schematic |
| ff_high_rc | wakeup | wakeup_ms | 0.76796 ms | wakeup | at most 2 | met on the schematic |
| ff_high_rc | wakeup | ovl_peak_v | 7.04877e-09 V | quiet_wakeup | at least -0.1, at most 0.2 | met on the schematic |
| ff_high_rc | wakeup | wakeup_gain_error_pct | 1.02772 % | wakeup_gain | at most 2 | met on the schematic |
| ff_high_rc | wakeup | ready_outside_us | 0.0 us | ready_in_swing_wakeup | at most 0 | met on the schematic |
| sf_cold | wakeup | wakeup_ms | 0.75453 ms | wakeup | at most 2 | met on the schematic |
| sf_cold | wakeup | ovl_peak_v | 6.91004e-10 V | quiet_wakeup | at least -0.1, at most 0.2 | met on the schematic |
| sf_cold | wakeup | wakeup_gain_error_pct | 1.61863 % | wakeup_gain | at most 2 | met on the schematic |
| sf_cold | wakeup | ready_outside_us | 0.0 us | ready_in_swing_wakeup | at most 0 | met on the schematic |
| fs_hot | wakeup | wakeup_ms | 0.763859 ms | wakeup | at most 2 | met on the schematic |
| fs_hot | wakeup | ovl_peak_v | 1.07858e-08 V | quiet_wakeup | at least -0.1, at most 0.2 | met on the schematic |
| fs_hot | wakeup | wakeup_gain_error_pct | 0.697572 % | wakeup_gain | at most 2 | met on the schematic |
| fs_hot | wakeup | ready_outside_us | 0.0 us | ready_in_swing_wakeup | at most 0 | met on the schematic |

## recovery

| Figure | ff_1v60_70c | ss_1v95_0c | tt_1v80_0c | tt_1v80_70c | ss_low_rc | ff_high_rc | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| recovery_s | 0.056764 | 0.25057 | 0.14857 | 0.15279 | 0.15391 | 0.058544 | 0.055661 | 0.25277 |
| mean_shift_mv | 37.727 | -15.823 | -23.728 | 67.874 | -21.269 | 37.386 | -37.203 | 107.48 |
| ovl_peak_v | 3.421e-08 | 4.6298e-09 | 1.6541e-08 | 3.108e-08 | 2.6733e-08 | 1.1334e-08 | 1.8828e-08 | 1.5166e-07 |
| out_peak_v | 0.88686 | 0.83358 | 0.82474 | 0.91756 | 0.82771 | 0.88675 | 0.80666 | 0.95707 |
| ovl_release_peak_v | 9.7669e-08 | 8.9847e-08 | 5.8506e-08 | 6.4237e-08 | 2.3496e-07 | 8.0049e-08 | 2.7195e-07 | 1.9518 |

| Crossing | Bench | Figure | Value | Row | Limit | Verdict |
|---|---|---|---|---|---|---|
| ff_1v60_70c | recovery | recovery_s | 0.0567641 s | recovery | at most 3 | met on the schematic |
| ff_1v60_70c | recovery | mean_shift_mv | 37.7269 mV | mean_shift | at least -50, at most 50 | met on the schematic |
| ff_1v60_70c | recovery | ovl_peak_v | 3.42102e-08 V | quiet_recovery | at least -0.1, at most 0.2 | met on the schematic |
| ss_1v95_0c | recovery | recovery_s | 0.250572 s | recovery | at most 3 | met on the schematic |
| ss_1v95_0c | recovery | mean_shift_mv | -15.8232 mV | mean_shift | at least -50, at most 50 | met on the schematic |
| ss_1v95_0c | recovery | ovl_peak_v | 4.62979e-09 V | quiet_recovery | at least -0.1, at most 0.2 | met on the schematic |
| tt_1v80_0c | recovery | recovery_s | 0.14857 s | recovery | at most 3 | met on the schematic |
| tt_1v80_0c | recovery | mean_shift_mv | -23.7283 mV | mean_shift | at least -50, at most 50 | met on the schematic |
| tt_1v80_0c | recovery | ovl_peak_v | 1.65413e-08 V | quiet_recovery | at least -0.1, at most 0.2 | met on the schematic |
| tt_1v80_70c | recovery | recovery_s | 0.152792 s | recovery | at most 3 | met on the schematic |
| tt_1v80_70c | recovery | mean_shift_mv | 67.8743 mV | mean_shift | at least -50, at most 50 | missed on the schematic |
| tt_1v80_70c | recovery | ovl_peak_v | 3.10797e-08 V | quiet_recovery | at least -0.1, at most 0.2 | met on the schematic |
| ss_low_rc | recovery | recovery_s | 0.15391 s | recovery | at most 3 | met on the schematic |
| ss_low_rc | recovery | mean_shift_mv | -21.2692 mV | mean_shift | at least -50, at most 50 | met on the schematic |
| ss_low_rc | recovery | ovl_peak_v | 2.67333e-08 V | quiet_recovery | at least -0.1, at most 0.2 | met on the schematic |
| ff_high_rc | recovery | recovery_s | 0.0585444 s | recovery | at most 3 | met on the schematic |
| ff_high_rc | recovery | mean_shift_mv | 37.3858 mV | mean_shift | at least -50, at most 50 | met on the schematic |
| ff_high_rc | recovery | ovl_peak_v | 1.13342e-08 V | quiet_recovery | at least -0.1, at most 0.2 | met on the schematic |
| sf_cold | recovery | recovery_s | 0.0556608 s | recovery | at most 3 | met on the schematic |
| sf_cold | recovery | mean_shift_mv | -37.2033 mV | mean_shift | at least -50, at most 50 | met on the schematic |
| sf_cold | recovery | ovl_peak_v | 1.88282e-08 V | quiet_recovery | at least -0.1, at most 0.2 | met on the schematic |
| fs_hot | recovery | recovery_s | 0.252773 s | recovery | at most 3 | met on the schematic |
| fs_hot | recovery | mean_shift_mv | 107.477 mV | mean_shift | at least -50, at most 50 | missed on the schematic |
| fs_hot | recovery | ovl_peak_v | 1.51659e-07 V | quiet_recovery | at least -0.1, at most 0.2 | met on the schematic |

## recovery_negative

| Figure | ff_1v60_70c | ss_1v95_0c | tt_1v80_0c | tt_1v80_70c | ss_low_rc | ff_high_rc | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| recovery_s | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| mean_shift_mv | 38.92 | -13.354 | -21.435 | 69.102 | -19.019 | 38.809 | -35.149 | 108.07 |
| ovl_peak_v | 3.421e-08 | 4.651e-09 | 1.6566e-08 | 3.1079e-08 | 2.6757e-08 | 1.1335e-08 | 1.8831e-08 | 3.1167e-08 |
| out_peak_v | 1.0202 | 0.98773 | 0.93311 | 1.0729 | 0.9481 | 1.0318 | 0.86572 | 1.0926 |
| ovl_release_peak_v | 9.7669e-08 | 8.9847e-08 | 5.8506e-08 | 6.4237e-08 | 2.3496e-07 | 8.0049e-08 | 2.7195e-07 | 9.0632e-08 |

| Crossing | Bench | Figure | Value | Row | Limit | Verdict |
|---|---|---|---|---|---|---|
| ff_1v60_70c | recovery_negative | ovl_release_peak_v | 9.76688e-08 V | quiet_recovery_negative | at least -0.1, at most 0.2 | met on the schematic |
| ff_1v60_70c | recovery_negative | out_peak_v | 1.02018 V | legal_excursion | at most 1.08 | met on the schematic |
| ss_1v95_0c | recovery_negative | ovl_release_peak_v | 8.98475e-08 V | quiet_recovery_negative | at least -0.1, at most 0.2 | met on the schematic |
| ss_1v95_0c | recovery_negative | out_peak_v | 0.987731 V | legal_excursion | at most 1.08 | met on the schematic |
| tt_1v80_0c | recovery_negative | ovl_release_peak_v | 5.8506e-08 V | quiet_recovery_negative | at least -0.1, at most 0.2 | met on the schematic |
| tt_1v80_0c | recovery_negative | out_peak_v | 0.93311 V | legal_excursion | at most 1.08 | met on the schematic |
| tt_1v80_70c | recovery_negative | ovl_release_peak_v | 6.42374e-08 V | quiet_recovery_negative | at least -0.1, at most 0.2 | met on the schematic |
| tt_1v80_70c | recovery_negative | out_peak_v | 1.07287 V | legal_excursion | at most 1.08 | met on the schematic |
| ss_low_rc | recovery_negative | ovl_release_peak_v | 2.34957e-07 V | quiet_recovery_negative | at least -0.1, at most 0.2 | met on the schematic |
| ss_low_rc | recovery_negative | out_peak_v | 0.9481 V | legal_excursion | at most 1.08 | met on the schematic |
| ff_high_rc | recovery_negative | ovl_release_peak_v | 8.00489e-08 V | quiet_recovery_negative | at least -0.1, at most 0.2 | met on the schematic |
| ff_high_rc | recovery_negative | out_peak_v | 1.03184 V | legal_excursion | at most 1.08 | met on the schematic |
| sf_cold | recovery_negative | ovl_release_peak_v | 2.71949e-07 V | quiet_recovery_negative | at least -0.1, at most 0.2 | met on the schematic |
| sf_cold | recovery_negative | out_peak_v | 0.865717 V | legal_excursion | at most 1.08 | met on the schematic |
| fs_hot | recovery_negative | ovl_release_peak_v | 9.06319e-08 V | quiet_recovery_negative | at least -0.1, at most 0.2 | met on the schematic |
| fs_hot | recovery_negative | out_peak_v | 1.09262 V | legal_excursion | at most 1.08 | missed on the schematic |

## baseline

| Figure | ff_1v60_70c | ss_1v95_0c | tt_1v80_0c | tt_1v80_70c | ss_low_rc | ff_high_rc | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| positive_peak_mv | 689.77 | 691.69 | 683.38 | 695.87 | 679.48 | 692.17 | 643 | not printed |
| positive_return_s | 0.58809 | 0.62486 | 0.28834 | 1.7999 | 0.42103 | 0.75967 | 0.10396 | not printed |
| negative_peak_mv | 298.64 | 299.06 | 298.81 | 298.9 | 298.64 | 298.89 | 298.55 | not printed |
| negative_return_s | 0.23338 | 0.81103 | 0.46499 | 0.40628 | 0.62298 | 0.30259 | 0.24239 | not printed |
| the post of bench baseline exited with 1: measure: window_time: the values end outside the window; see build/crossings/fs_hot/channel.baseline/spec/baseline/fs_hot/post.log | not printed | not printed | not printed | not printed | not printed | not printed | not printed |  |

| Crossing | Bench | Figure | Value | Row | Limit | Verdict |
|---|---|---|---|---|---|---|
| ff_1v60_70c | baseline | positive_return_s | 0.588092 s | baseline_positive | at most 1 | met on the schematic |
| ff_1v60_70c | baseline | negative_return_s | 0.23338 s | baseline_negative | at most 1 | met on the schematic |
| ss_1v95_0c | baseline | positive_return_s | 0.624863 s | baseline_positive | at most 1 | met on the schematic |
| ss_1v95_0c | baseline | negative_return_s | 0.811027 s | baseline_negative | at most 1 | met on the schematic |
| tt_1v80_0c | baseline | positive_return_s | 0.288338 s | baseline_positive | at most 1 | met on the schematic |
| tt_1v80_0c | baseline | negative_return_s | 0.464986 s | baseline_negative | at most 1 | met on the schematic |
| tt_1v80_70c | baseline | positive_return_s | 1.79987 s | baseline_positive | at most 1 | missed on the schematic |
| tt_1v80_70c | baseline | negative_return_s | 0.406278 s | baseline_negative | at most 1 | met on the schematic |
| ss_low_rc | baseline | positive_return_s | 0.421034 s | baseline_positive | at most 1 | met on the schematic |
| ss_low_rc | baseline | negative_return_s | 0.622976 s | baseline_negative | at most 1 | met on the schematic |
| ff_high_rc | baseline | positive_return_s | 0.759668 s | baseline_positive | at most 1 | met on the schematic |
| ff_high_rc | baseline | negative_return_s | 0.302593 s | baseline_negative | at most 1 | met on the schematic |
| sf_cold | baseline | positive_return_s | 0.103958 s | baseline_positive | at most 1 | met on the schematic |
| sf_cold | baseline | negative_return_s | 0.242386 s | baseline_negative | at most 1 | met on the schematic |
| fs_hot | baseline | positive_return_s | none s | baseline_positive | at most 1 | not measured |
| fs_hot | baseline | negative_return_s | none s | baseline_negative | at most 1 | not measured |

## output_swing

| Figure | ff_1v60_70c | ss_1v95_0c | tt_1v80_0c | tt_1v80_70c | ss_low_rc | ff_high_rc | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| swing_low_v | 0.1464 | 0.1207 | 0.12195 | 0.14191 | 0.1284 | 0.1414 | 0.12749 | 0.15147 |
| swing_high_v | 1.4133 | 1.7868 | 1.6359 | 1.6176 | 1.4293 | 1.7696 | 1.4303 | 1.7599 |
| swing_high_margin_v | 0.18667 | 0.1632 | 0.16414 | 0.18238 | 0.17069 | 0.18035 | 0.16974 | 0.19008 |

| Crossing | Bench | Figure | Value | Row | Limit | Verdict |
|---|---|---|---|---|---|---|
| ff_1v60_70c | output_swing | swing_low_v | 0.146401 V | output_swing_low | at most 0.15 | met on the schematic |
| ff_1v60_70c | output_swing | swing_high_margin_v | 0.186674 V | output_swing_high | at most 0.19 | met on the schematic |
| ss_1v95_0c | output_swing | swing_low_v | 0.120704 V | output_swing_low | at most 0.15 | met on the schematic |
| ss_1v95_0c | output_swing | swing_high_margin_v | 0.1632 V | output_swing_high | at most 0.19 | met on the schematic |
| tt_1v80_0c | output_swing | swing_low_v | 0.121953 V | output_swing_low | at most 0.15 | met on the schematic |
| tt_1v80_0c | output_swing | swing_high_margin_v | 0.164143 V | output_swing_high | at most 0.19 | met on the schematic |
| tt_1v80_70c | output_swing | swing_low_v | 0.141906 V | output_swing_low | at most 0.15 | met on the schematic |
| tt_1v80_70c | output_swing | swing_high_margin_v | 0.182375 V | output_swing_high | at most 0.19 | met on the schematic |
| ss_low_rc | output_swing | swing_low_v | 0.128398 V | output_swing_low | at most 0.15 | met on the schematic |
| ss_low_rc | output_swing | swing_high_margin_v | 0.170692 V | output_swing_high | at most 0.19 | met on the schematic |
| ff_high_rc | output_swing | swing_low_v | 0.141401 V | output_swing_low | at most 0.15 | met on the schematic |
| ff_high_rc | output_swing | swing_high_margin_v | 0.180351 V | output_swing_high | at most 0.19 | met on the schematic |
| sf_cold | output_swing | swing_low_v | 0.12749 V | output_swing_low | at most 0.15 | met on the schematic |
| sf_cold | output_swing | swing_high_margin_v | 0.169742 V | output_swing_high | at most 0.19 | met on the schematic |
| fs_hot | output_swing | swing_low_v | 0.151469 V | output_swing_low | at most 0.15 | missed on the schematic |
| fs_hot | output_swing | swing_high_margin_v | 0.190084 V | output_swing_high | at most 0.19 | missed on the schematic |

## power

| Figure | ff_1v60_70c | ss_1v95_0c | tt_1v80_0c | tt_1v80_70c | ss_low_rc | ff_high_rc | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| ready_time | 0.00062035 | 0.0005288 | 0.00086449 | 0.00062035 | 0.00068139 | 0.00062035 | 0.00055932 | 0.00058984 |
| analog_current | -9.152e-06 | -9.1666e-06 | -9.1649e-06 | -9.1495e-06 | -9.1522e-06 | -9.1585e-06 | -9.138e-06 | -9.1634e-06 |
| digital_current | -1.1172e-08 | -1.081e-08 | -9.7568e-09 | -1.0296e-08 | -8.6373e-09 | -1.5558e-08 | -9.0202e-09 | -1.3517e-08 |
| ready_ms | 0.52035 | 0.4288 | 0.7645 | 0.52035 | 0.58139 | 0.52035 | 0.45932 | 0.48984 |
| analog_ua | 9.152 | 9.1666 | 9.1649 | 9.1495 | 9.1522 | 9.1585 | 9.138 | 9.1634 |
| digital_ua | 0.011172 | 0.01081 | 0.0097568 | 0.010296 | 0.0086373 | 0.015558 | 0.0090202 | 0.013517 |
| power_uw | 16.261 | 19.846 | 18.314 | 18.288 | 16.257 | 19.839 | 16.235 | 19.845 |

| Crossing | Bench | Figure | Value | Row | Limit | Verdict |
|---|---|---|---|---|---|---|
| ff_1v60_70c | power | power_uw | 16.261 uW | power (stated at tt) | at most 22 | met on the schematic |
| ff_1v60_70c | power | digital_ua | 0.0111724 uA | digital_awake (stated at tt) | at most 0.1 | met on the schematic |
| ss_1v95_0c | power | power_uw | 19.8459 uW | power (stated at tt) | at most 22 | met on the schematic |
| ss_1v95_0c | power | digital_ua | 0.0108098 uA | digital_awake (stated at tt) | at most 0.1 | met on the schematic |
| tt_1v80_0c | power | power_uw | 18.3143 uW | power (stated at tt) | at most 22 | met on the schematic |
| tt_1v80_0c | power | digital_ua | 0.00975684 uA | digital_awake (stated at tt) | at most 0.1 | met on the schematic |
| tt_1v80_70c | power | power_uw | 18.2876 uW | power (stated at tt) | at most 22 | met on the schematic |
| tt_1v80_70c | power | digital_ua | 0.0102964 uA | digital_awake (stated at tt) | at most 0.1 | met on the schematic |
| ss_low_rc | power | power_uw | 16.2573 uW | power (stated at tt) | at most 22 | met on the schematic |
| ss_low_rc | power | digital_ua | 0.00863725 uA | digital_awake (stated at tt) | at most 0.1 | met on the schematic |
| ff_high_rc | power | power_uw | 19.8393 uW | power (stated at tt) | at most 22 | met on the schematic |
| ff_high_rc | power | digital_ua | 0.0155584 uA | digital_awake (stated at tt) | at most 0.1 | met on the schematic |
| sf_cold | power | power_uw | 16.2352 uW | power (stated at tt) | at most 22 | met on the schematic |
| sf_cold | power | digital_ua | 0.00902024 uA | digital_awake (stated at tt) | at most 0.1 | met on the schematic |
| fs_hot | power | power_uw | 19.8451 uW | power (stated at tt) | at most 22 | met on the schematic |
| fs_hot | power | digital_ua | 0.0135166 uA | digital_awake (stated at tt) | at most 0.1 | met on the schematic |

## powerdown

| Figure | ff_1v60_70c | ss_1v95_0c | tt_1v80_0c | tt_1v80_70c | ss_low_rc | ff_high_rc | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| analog_running | -3.3866e-11 | -1.8253e-11 | -1.0148e-11 | -3.2485e-11 | -6.4796e-12 | -4.4948e-11 | -6.8953e-12 | -3.4591e-11 |
| digital_running | -1.1763e-08 | -1.1205e-08 | -1.0084e-08 | -1.0601e-08 | -8.9008e-09 | -1.674e-08 | -9.3004e-09 | -1.4491e-08 |
| analog_stopped | -3.3859e-11 | -1.5749e-11 | -7.6283e-12 | -3.2499e-11 | -3.9493e-12 | -4.4972e-11 | -4.8545e-12 | -3.4605e-11 |
| digital_stopped | -2.7357e-09 | -8.7021e-10 | -3.7784e-10 | -5.8821e-10 | -8.5076e-11 | -5.1159e-09 | -1.0481e-10 | -3.4484e-09 |
| ipd_na | 0.033866 | 0.018253 | 0.010148 | 0.032499 | 0.0064796 | 0.044972 | 0.0068953 | 0.034605 |
| digital_running_na | 11.763 | 11.204 | 10.084 | 10.601 | 8.9008 | 16.74 | 9.3004 | 14.491 |
| digital_stopped_na | 2.7357 | 0.87021 | 0.37784 | 0.58821 | 0.085076 | 5.1159 | 0.10481 | 3.4484 |
| total_na | 11.797 | 11.223 | 10.094 | 10.633 | 8.9073 | 16.785 | 9.3073 | 14.525 |

| Crossing | Bench | Figure | Value | Row | Limit | Verdict |
|---|---|---|---|---|---|---|
| ff_1v60_70c | powerdown | ipd_na | 0.0338658 nA | powerdown (stated at ff_hot) | at most 150 | met on the schematic |
| ff_1v60_70c | powerdown | digital_running_na | 11.763 nA | digital_powerdown_running (stated at ff_hot) | at most 150 | met on the schematic |
| ff_1v60_70c | powerdown | digital_stopped_na | 2.73571 nA | digital_powerdown_stopped (stated at ff_hot) | at most 150 | met on the schematic |
| ff_1v60_70c | powerdown | total_na | 11.7969 nA | powerdown_total (stated at ff_hot) | at most 150 | met on the schematic |
| ss_1v95_0c | powerdown | ipd_na | 0.0182531 nA | powerdown (stated at ff_hot) | at most 150 | met on the schematic |
| ss_1v95_0c | powerdown | digital_running_na | 11.2045 nA | digital_powerdown_running (stated at ff_hot) | at most 150 | met on the schematic |
| ss_1v95_0c | powerdown | digital_stopped_na | 0.870207 nA | digital_powerdown_stopped (stated at ff_hot) | at most 150 | met on the schematic |
| ss_1v95_0c | powerdown | total_na | 11.2228 nA | powerdown_total (stated at ff_hot) | at most 150 | met on the schematic |
| tt_1v80_0c | powerdown | ipd_na | 0.010148 nA | powerdown (stated at ff_hot) | at most 150 | met on the schematic |
| tt_1v80_0c | powerdown | digital_running_na | 10.0839 nA | digital_powerdown_running (stated at ff_hot) | at most 150 | met on the schematic |
| tt_1v80_0c | powerdown | digital_stopped_na | 0.377837 nA | digital_powerdown_stopped (stated at ff_hot) | at most 150 | met on the schematic |
| tt_1v80_0c | powerdown | total_na | 10.094 nA | powerdown_total (stated at ff_hot) | at most 150 | met on the schematic |
| tt_1v80_70c | powerdown | ipd_na | 0.0324989 nA | powerdown (stated at ff_hot) | at most 150 | met on the schematic |
| tt_1v80_70c | powerdown | digital_running_na | 10.6009 nA | digital_powerdown_running (stated at ff_hot) | at most 150 | met on the schematic |
| tt_1v80_70c | powerdown | digital_stopped_na | 0.588211 nA | digital_powerdown_stopped (stated at ff_hot) | at most 150 | met on the schematic |
| tt_1v80_70c | powerdown | total_na | 10.6334 nA | powerdown_total (stated at ff_hot) | at most 150 | met on the schematic |
| ss_low_rc | powerdown | ipd_na | 0.00647957 nA | powerdown (stated at ff_hot) | at most 150 | met on the schematic |
| ss_low_rc | powerdown | digital_running_na | 8.90083 nA | digital_powerdown_running (stated at ff_hot) | at most 150 | met on the schematic |
| ss_low_rc | powerdown | digital_stopped_na | 0.0850759 nA | digital_powerdown_stopped (stated at ff_hot) | at most 150 | met on the schematic |
| ss_low_rc | powerdown | total_na | 8.90731 nA | powerdown_total (stated at ff_hot) | at most 150 | met on the schematic |
| ff_high_rc | powerdown | ipd_na | 0.0449722 nA | powerdown (stated at ff_hot) | at most 150 | met on the schematic |
| ff_high_rc | powerdown | digital_running_na | 16.7398 nA | digital_powerdown_running (stated at ff_hot) | at most 150 | met on the schematic |
| ff_high_rc | powerdown | digital_stopped_na | 5.11589 nA | digital_powerdown_stopped (stated at ff_hot) | at most 150 | met on the schematic |
| ff_high_rc | powerdown | total_na | 16.7847 nA | powerdown_total (stated at ff_hot) | at most 150 | met on the schematic |
| sf_cold | powerdown | ipd_na | 0.00689529 nA | powerdown (stated at ff_hot) | at most 150 | met on the schematic |
| sf_cold | powerdown | digital_running_na | 9.30044 nA | digital_powerdown_running (stated at ff_hot) | at most 150 | met on the schematic |
| sf_cold | powerdown | digital_stopped_na | 0.104811 nA | digital_powerdown_stopped (stated at ff_hot) | at most 150 | met on the schematic |
| sf_cold | powerdown | total_na | 9.30733 nA | powerdown_total (stated at ff_hot) | at most 150 | met on the schematic |
| fs_hot | powerdown | ipd_na | 0.034605 nA | powerdown (stated at ff_hot) | at most 150 | met on the schematic |
| fs_hot | powerdown | digital_running_na | 14.4906 nA | digital_powerdown_running (stated at ff_hot) | at most 150 | met on the schematic |
| fs_hot | powerdown | digital_stopped_na | 3.44845 nA | digital_powerdown_stopped (stated at ff_hot) | at most 150 | met on the schematic |
| fs_hot | powerdown | total_na | 14.5252 nA | powerdown_total (stated at ff_hot) | at most 150 | met on the schematic |

## startup

| Figure | ff_1v60_70c | ss_1v95_0c | tt_1v80_0c | tt_1v80_70c | ss_low_rc | ff_high_rc | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| branch_reference_us | 4.505 | 4.9413 | 4.6415 | 4.8566 | 4.3245 | 5.2358 | 4.5416 | 4.8776 |
| branch_mirror_us | 5.8387 | 6.7045 | 6.5256 | 6.2568 | 6.1449 | 6.285 | 5.9974 | 6.3664 |
| branch_cascode_us | 5.0784 | 5.454 | 5.2389 | 5.5069 | 4.6635 | 5.8069 | 5.2142 | 5.6337 |
| branch_sink_reference_us | 7.8387 | 7.7045 | 7.5256 | 8.4568 | 7.4571 | 7.885 | 7.5136 | 8.3725 |
| branch_gate_line_us | 124.04 | 133.1 | 118.33 | 148.26 | 134.86 | 123.08 | 118.71 | 175.97 |
| branch_gate_line_inverting_us | 125.84 | 132.9 | 118.33 | 150.46 | 134.86 | 124.89 | 118.51 | 177.97 |
| branch_tail_us | 8.4387 | 9.5045 | 8.3256 | 8.2568 | 14.257 | 8.085 | 26.514 | 7.9725 |
| settle_us | 125.84 | 133.1 | 118.33 | 150.46 | 134.86 | 124.89 | 118.71 | 177.97 |

| Crossing | Bench | Figure | Value | Row | Limit | Verdict |
|---|---|---|---|---|---|---|
| ff_1v60_70c | startup | settle_us | 125.839 us | startup | at most 200 | met on the schematic |
| ss_1v95_0c | startup | settle_us | 133.104 us | startup | at most 200 | met on the schematic |
| tt_1v80_0c | startup | settle_us | 118.326 us | startup | at most 200 | met on the schematic |
| tt_1v80_70c | startup | settle_us | 150.457 us | startup | at most 200 | met on the schematic |
| ss_low_rc | startup | settle_us | 134.857 us | startup | at most 200 | met on the schematic |
| ff_high_rc | startup | settle_us | 124.885 us | startup | at most 200 | met on the schematic |
| sf_cold | startup | settle_us | 118.714 us | startup | at most 200 | met on the schematic |
| fs_hot | startup | settle_us | 177.972 us | startup | at most 200 | met on the schematic |

## stability

| Figure | ff_1v60_70c | ss_1v95_0c | tt_1v80_0c | tt_1v80_70c | ss_low_rc | ff_high_rc | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| pm_amplify_deg | 98.614 | 100.89 | 100.38 | 99.157 | 99.804 | 99.581 | 100.29 | 99.14 |
| pm_settle_deg | 53.886 | 72.271 | 64.341 | 60.371 | 61.863 | 66.971 | 69.44 | 60.151 |

| Crossing | Bench | Figure | Value | Row | Limit | Verdict |
|---|---|---|---|---|---|---|
| ff_1v60_70c | stability | pm_amplify_deg | 98.6135 deg | stability_amplify | at least 45 | met on the schematic |
| ff_1v60_70c | stability | pm_settle_deg | 53.8858 deg | stability_settle | at least 45 | met on the schematic |
| ss_1v95_0c | stability | pm_amplify_deg | 100.888 deg | stability_amplify | at least 45 | met on the schematic |
| ss_1v95_0c | stability | pm_settle_deg | 72.2714 deg | stability_settle | at least 45 | met on the schematic |
| tt_1v80_0c | stability | pm_amplify_deg | 100.375 deg | stability_amplify | at least 45 | met on the schematic |
| tt_1v80_0c | stability | pm_settle_deg | 64.3405 deg | stability_settle | at least 45 | met on the schematic |
| tt_1v80_70c | stability | pm_amplify_deg | 99.1574 deg | stability_amplify | at least 45 | met on the schematic |
| tt_1v80_70c | stability | pm_settle_deg | 60.3712 deg | stability_settle | at least 45 | met on the schematic |
| ss_low_rc | stability | pm_amplify_deg | 99.8037 deg | stability_amplify | at least 45 | met on the schematic |
| ss_low_rc | stability | pm_settle_deg | 61.8628 deg | stability_settle | at least 45 | met on the schematic |
| ff_high_rc | stability | pm_amplify_deg | 99.5807 deg | stability_amplify | at least 45 | met on the schematic |
| ff_high_rc | stability | pm_settle_deg | 66.971 deg | stability_settle | at least 45 | met on the schematic |
| sf_cold | stability | pm_amplify_deg | 100.292 deg | stability_amplify | at least 45 | met on the schematic |
| sf_cold | stability | pm_settle_deg | 69.4397 deg | stability_settle | at least 45 | met on the schematic |
| fs_hot | stability | pm_amplify_deg | 99.14 deg | stability_amplify | at least 45 | met on the schematic |
| fs_hot | stability | pm_settle_deg | 60.1511 deg | stability_settle | at least 45 | met on the schematic |

## ac

| Figure | ff_1v60_70c | ss_1v95_0c | tt_1v80_0c | tt_1v80_70c | ss_low_rc | ff_high_rc | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| xp_offset_mv | 5.1316e-05 | 0.00016233 | 0.00021927 | 1.0124e-05 | 3.7841e-05 | 9.5076e-06 | 6.3666e-05 | 8.951e-05 |
| xn_offset_mv | 0.0059032 | 0.086582 | 0.067999 | 0.043601 | 0.11078 | 0.0048456 | 0.037998 | 0.071376 |
| out_offset_mv | 0.0076353 | 0.12409 | 0.11415 | 0.051914 | 0.15912 | 0.0062692 | 0.091666 | 0.079497 |
| gate_p_mv | 146.4 | 324.49 | 332.95 | 140.99 | 324.87 | 146.56 | 420.78 | 57.287 |
| gate_n_mv | 146.4 | 324.57 | 333.02 | 140.96 | 324.96 | 146.55 | 420.83 | 57.239 |
| gain_db | 39.982 | 39.991 | 39.989 | 39.988 | 39.985 | 39.987 | 39.982 | 39.981 |
| f_low_hz | 0.29422 | 0.074922 | 0.13737 | 0.15799 | 0.098694 | 0.2272 | 0.29779 | 0.087448 |
| f_high_hz | 6642.9 | 5882.3 | 6538.3 | 5976.9 | 7296.4 | 5344.7 | 6491.1 | 5942.9 |

| Crossing | Bench | Figure | Value | Row | Limit | Verdict |
|---|---|---|---|---|---|---|
| ff_1v60_70c | ac | gain_db | 39.9819 dB | gain | at least 39, at most 41 | met on the schematic |
| ff_1v60_70c | ac | f_low_hz | 0.294223 Hz | band_low | at most 1 | met on the schematic |
| ff_1v60_70c | ac | f_high_hz | 6642.89 Hz | band_high | at least 1000 | met on the schematic |
| ff_1v60_70c | ac | xp_offset_mv | 5.13157e-05 mV | offset_xp | at most 20 | met on the schematic |
| ff_1v60_70c | ac | xn_offset_mv | 0.00590324 mV | offset_xn | at most 20 | met on the schematic |
| ss_1v95_0c | ac | gain_db | 39.9911 dB | gain | at least 39, at most 41 | met on the schematic |
| ss_1v95_0c | ac | f_low_hz | 0.0749223 Hz | band_low | at most 1 | met on the schematic |
| ss_1v95_0c | ac | f_high_hz | 5882.27 Hz | band_high | at least 1000 | met on the schematic |
| ss_1v95_0c | ac | xp_offset_mv | 0.000162325 mV | offset_xp | at most 20 | met on the schematic |
| ss_1v95_0c | ac | xn_offset_mv | 0.0865815 mV | offset_xn | at most 20 | met on the schematic |
| tt_1v80_0c | ac | gain_db | 39.9895 dB | gain | at least 39, at most 41 | met on the schematic |
| tt_1v80_0c | ac | f_low_hz | 0.137369 Hz | band_low | at most 1 | met on the schematic |
| tt_1v80_0c | ac | f_high_hz | 6538.32 Hz | band_high | at least 1000 | met on the schematic |
| tt_1v80_0c | ac | xp_offset_mv | 0.000219271 mV | offset_xp | at most 20 | met on the schematic |
| tt_1v80_0c | ac | xn_offset_mv | 0.0679988 mV | offset_xn | at most 20 | met on the schematic |
| tt_1v80_70c | ac | gain_db | 39.988 dB | gain | at least 39, at most 41 | met on the schematic |
| tt_1v80_70c | ac | f_low_hz | 0.157986 Hz | band_low | at most 1 | met on the schematic |
| tt_1v80_70c | ac | f_high_hz | 5976.92 Hz | band_high | at least 1000 | met on the schematic |
| tt_1v80_70c | ac | xp_offset_mv | 1.01245e-05 mV | offset_xp | at most 20 | met on the schematic |
| tt_1v80_70c | ac | xn_offset_mv | 0.0436012 mV | offset_xn | at most 20 | met on the schematic |
| ss_low_rc | ac | gain_db | 39.9852 dB | gain | at least 39, at most 41 | met on the schematic |
| ss_low_rc | ac | f_low_hz | 0.098694 Hz | band_low | at most 1 | met on the schematic |
| ss_low_rc | ac | f_high_hz | 7296.44 Hz | band_high | at least 1000 | met on the schematic |
| ss_low_rc | ac | xp_offset_mv | 3.78409e-05 mV | offset_xp | at most 20 | met on the schematic |
| ss_low_rc | ac | xn_offset_mv | 0.110781 mV | offset_xn | at most 20 | met on the schematic |
| ff_high_rc | ac | gain_db | 39.9873 dB | gain | at least 39, at most 41 | met on the schematic |
| ff_high_rc | ac | f_low_hz | 0.227205 Hz | band_low | at most 1 | met on the schematic |
| ff_high_rc | ac | f_high_hz | 5344.67 Hz | band_high | at least 1000 | met on the schematic |
| ff_high_rc | ac | xp_offset_mv | 9.50761e-06 mV | offset_xp | at most 20 | met on the schematic |
| ff_high_rc | ac | xn_offset_mv | 0.00484563 mV | offset_xn | at most 20 | met on the schematic |
| sf_cold | ac | gain_db | 39.9821 dB | gain | at least 39, at most 41 | met on the schematic |
| sf_cold | ac | f_low_hz | 0.297793 Hz | band_low | at most 1 | met on the schematic |
| sf_cold | ac | f_high_hz | 6491.08 Hz | band_high | at least 1000 | met on the schematic |
| sf_cold | ac | xp_offset_mv | 6.36658e-05 mV | offset_xp | at most 20 | met on the schematic |
| sf_cold | ac | xn_offset_mv | 0.0379984 mV | offset_xn | at most 20 | met on the schematic |
| fs_hot | ac | gain_db | 39.9807 dB | gain | at least 39, at most 41 | met on the schematic |
| fs_hot | ac | f_low_hz | 0.0874479 Hz | band_low | at most 1 | met on the schematic |
| fs_hot | ac | f_high_hz | 5942.92 Hz | band_high | at least 1000 | met on the schematic |
| fs_hot | ac | xp_offset_mv | 8.95097e-05 mV | offset_xp | at most 20 | met on the schematic |
| fs_hot | ac | xn_offset_mv | 0.0713756 mV | offset_xn | at most 20 | met on the schematic |

## noise

| Figure | ff_1v60_70c | ss_1v95_0c | tt_1v80_0c | tt_1v80_70c | ss_low_rc | ff_high_rc | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| noise_uvrms | 3.4478 | 3.164 | 3.1656 | 3.4307 | 3.1692 | 3.4291 | 3.1583 | 3.4445 |

| Crossing | Bench | Figure | Value | Row | Limit | Verdict |
|---|---|---|---|---|---|---|
| ff_1v60_70c | noise | noise_uvrms | 3.44778 uVrms | noise | at most 6 | met on the schematic |
| ff_1v60_70c | noise | noise_uvrms | 3.44778 uVrms | noise_stretch | at most 3.5 | met on the schematic (stretch) |
| ss_1v95_0c | noise | noise_uvrms | 3.16398 uVrms | noise | at most 6 | met on the schematic |
| ss_1v95_0c | noise | noise_uvrms | 3.16398 uVrms | noise_stretch | at most 3.5 | met on the schematic (stretch) |
| tt_1v80_0c | noise | noise_uvrms | 3.16558 uVrms | noise | at most 6 | met on the schematic |
| tt_1v80_0c | noise | noise_uvrms | 3.16558 uVrms | noise_stretch | at most 3.5 | met on the schematic (stretch) |
| tt_1v80_70c | noise | noise_uvrms | 3.43073 uVrms | noise | at most 6 | met on the schematic |
| tt_1v80_70c | noise | noise_uvrms | 3.43073 uVrms | noise_stretch | at most 3.5 | met on the schematic (stretch) |
| ss_low_rc | noise | noise_uvrms | 3.16915 uVrms | noise | at most 6 | met on the schematic |
| ss_low_rc | noise | noise_uvrms | 3.16915 uVrms | noise_stretch | at most 3.5 | met on the schematic (stretch) |
| ff_high_rc | noise | noise_uvrms | 3.42914 uVrms | noise | at most 6 | met on the schematic |
| ff_high_rc | noise | noise_uvrms | 3.42914 uVrms | noise_stretch | at most 3.5 | met on the schematic (stretch) |
| sf_cold | noise | noise_uvrms | 3.1583 uVrms | noise | at most 6 | met on the schematic |
| sf_cold | noise | noise_uvrms | 3.1583 uVrms | noise_stretch | at most 3.5 | met on the schematic (stretch) |
| fs_hot | noise | noise_uvrms | 3.44447 uVrms | noise | at most 6 | met on the schematic |
| fs_hot | noise | noise_uvrms | 3.44447 uVrms | noise_stretch | at most 3.5 | met on the schematic (stretch) |

## cmrr

| Figure | ff_1v60_70c | ss_1v95_0c | tt_1v80_0c | tt_1v80_70c | ss_low_rc | ff_high_rc | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| cmrr_db | 119.17 | 115.87 | 121.36 | 105.82 | 90.667 | 112.11 | 88.089 | 86.549 |

| Crossing | Bench | Figure | Value | Row | Limit | Verdict |
|---|---|---|---|---|---|---|
| ff_1v60_70c | cmrr | cmrr_db | 119.171 dB | cmrr | at least 80 | met on the schematic |
| ss_1v95_0c | cmrr | cmrr_db | 115.871 dB | cmrr | at least 80 | met on the schematic |
| tt_1v80_0c | cmrr | cmrr_db | 121.357 dB | cmrr | at least 80 | met on the schematic |
| tt_1v80_70c | cmrr | cmrr_db | 105.824 dB | cmrr | at least 80 | met on the schematic |
| ss_low_rc | cmrr | cmrr_db | 90.6669 dB | cmrr | at least 80 | met on the schematic |
| ff_high_rc | cmrr | cmrr_db | 112.111 dB | cmrr | at least 80 | met on the schematic |
| sf_cold | cmrr | cmrr_db | 88.0888 dB | cmrr | at least 80 | met on the schematic |
| fs_hot | cmrr | cmrr_db | 86.5489 dB | cmrr | at least 80 | met on the schematic |

## detector

| Figure | ff_1v60_70c | ss_1v95_0c | tt_1v80_0c | tt_1v80_70c | ss_low_rc | ff_high_rc | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| low_rise | 0.18784 | 0.18863 | 0.17459 | 0.19977 | 0.18839 | 0.18864 | 0.15558 | 0.21546 |
| high_rise | 1.2577 | 1.6105 | 1.4632 | 1.4551 | 1.2514 | 1.6148 | 1.2706 | 1.5978 |
| high_fall | 1.2388 | 1.5962 | 1.4477 | 1.4378 | 1.2376 | 1.5956 | 1.2509 | 1.5824 |
| low_fall | 0.16938 | 0.16762 | 0.15507 | 0.18158 | 0.16818 | 0.16991 | 0.13726 | 0.19642 |
| low_threshold_rise_v | 0.18784 | 0.18863 | 0.17459 | 0.19977 | 0.18839 | 0.18864 | 0.15558 | 0.21546 |
| low_threshold_fall_v | 0.16938 | 0.16762 | 0.15507 | 0.18158 | 0.16818 | 0.16991 | 0.13726 | 0.19642 |
| high_threshold_rise_v | 1.2577 | 1.6105 | 1.4632 | 1.4551 | 1.2514 | 1.6148 | 1.2706 | 1.5978 |
| high_threshold_fall_v | 1.2388 | 1.5962 | 1.4477 | 1.4378 | 1.2376 | 1.5956 | 1.2509 | 1.5824 |
| low_threshold_v | 0.18784 | 0.18863 | 0.17459 | 0.19977 | 0.18839 | 0.18864 | 0.15558 | 0.21546 |
| low_floor_v | 0.16938 | 0.16762 | 0.15507 | 0.18158 | 0.16818 | 0.16991 | 0.13726 | 0.19642 |
| high_threshold_v | 1.2388 | 1.5962 | 1.4477 | 1.4378 | 1.2376 | 1.5956 | 1.2509 | 1.5824 |
| high_top_v | 1.2577 | 1.6105 | 1.4632 | 1.4551 | 1.2514 | 1.6148 | 1.2706 | 1.5978 |
| high_margin_v | 0.3423 | 0.33954 | 0.33681 | 0.34492 | 0.34861 | 0.33515 | 0.32941 | 0.35222 |
| low_band_start | 0.18653 | 0.18679 | 0.17315 | 0.19817 | 0.18702 | 0.1874 | 0.15471 | 0.21373 |
| low_band_end | 0.18792 | 0.18881 | 0.17474 | 0.19993 | 0.18848 | 0.18886 | 0.1557 | 0.21565 |
| high_band_start | 1.2548 | 1.6074 | 1.4602 | 1.452 | 1.249 | 1.6115 | 1.2684 | 1.5941 |
| high_band_end | 1.2582 | 1.6116 | 1.464 | 1.4559 | 1.2522 | 1.6157 | 1.2711 | 1.5989 |
| low_band_mv | 1.3842 | 2.0134 | 1.5852 | 1.7583 | 1.4611 | 1.4603 | 0.9935 | 1.913 |
| high_band_mv | 3.424 | 4.223 | 3.737 | 3.933 | 3.155 | 4.182 | 2.759 | 4.785 |
| high_a_vds | 1.3743 | 1.4209 | 1.3506 | 1.494 | 1.0714 | 1.7239 | 1.0124 | 1.7877 |
| high_a_vs | 0.92469 | 1.1351 | 1.0294 | 1.0718 | 0.8302 | 1.2283 | 0.90023 | 1.1576 |
| high_headroom_v | 0.44958 | 0.28585 | 0.32123 | 0.42219 | 0.24123 | 0.49551 | 0.1122 | 0.63005 |
| ovl_bottom_v | 1.6 | 1.95 | 1.8 | 1.8 | 1.6 | 1.95 | 1.6 | 1.95 |
| ovl_middle_v | 7.5343e-05 | -7.9975e-05 | 7.6014e-05 | 8.7594e-05 | -8.2932e-05 | -8.7045e-05 | -6.5452e-05 | 0.0001061 |
| ovl_top_v | 1.6 | 1.95 | 1.8 | 1.8 | 1.6 | 1.95 | 1.6 | 1.95 |
| ovl_return_v | -0.0001208 | -0.00022042 | -0.00013704 | -0.00015616 | 0.00015486 | -0.00015482 | -6.16e-05 | 0.00034064 |
| sweep_min | -1.1574e-06 | -1.8981e-06 | -1.1459e-06 | -2.1235e-06 | -3.1091e-07 | -4.0926e-06 | -3.7455e-07 | -2.9779e-06 |
| bottom_avg | -1.9604e-07 | -1.8837e-07 | -1.9095e-07 | -1.9579e-07 | -1.8589e-07 | -1.9818e-07 | -1.871e-07 | -1.9803e-07 |
| top_avg | -1.6076e-07 | -1.554e-07 | -1.5757e-07 | -1.6067e-07 | -1.5266e-07 | -1.6296e-07 | -1.5375e-07 | -1.6234e-07 |
| sweep_peak_ua | 1.1574 and 8 more | 1.8981 and 8 more | 1.1459 and 8 more | 2.1235 and 8 more | 0.31091 and 8 more | 4.0926 and 8 more | 0.37455 and 8 more | 2.9779 and 8 more |

| Crossing | Bench | Figure | Value | Row | Limit | Verdict |
|---|---|---|---|---|---|---|
| ff_1v60_70c | detector | low_threshold_v | 0.1878422 V | detector_low_window | at most 0.25 | met on the schematic |
| ff_1v60_70c | detector | low_floor_v | 0.1693806 V | detector_low_floor | at least 0.06 | met on the schematic |
| ff_1v60_70c | detector | high_threshold_v | 1.2388 V | detector_high_window | at least 1.15 | met on the schematic |
| ff_1v60_70c | detector | high_margin_v | 0.342304 V | detector_high_floor | at least 0.06 | met on the schematic |
| ff_1v60_70c | detector | high_margin_v | 0.342304 V | detector_high_in_swing | at least 0.3 | met on the schematic |
| ff_1v60_70c | detector | low_floor_v | 0.1693806 V | detector_low_in_swing | at least 0.15 | met on the schematic |
| ff_1v60_70c | detector | supply_ua | 0.1500377 uA | detector_supply | at most 0.3 | met on the schematic |
| ss_1v95_0c | detector | low_threshold_v | 0.1886329 V | detector_low_window | at most 0.25 | met on the schematic |
| ss_1v95_0c | detector | low_floor_v | 0.1676249 V | detector_low_floor | at least 0.06 | met on the schematic |
| ss_1v95_0c | detector | high_threshold_v | 1.596197 V | detector_high_window | at least 1.15 | met on the schematic |
| ss_1v95_0c | detector | high_margin_v | 0.339537 V | detector_high_floor | at least 0.06 | met on the schematic |
| ss_1v95_0c | detector | high_margin_v | 0.339537 V | detector_high_in_swing | at least 0.3 | met on the schematic |
| ss_1v95_0c | detector | low_floor_v | 0.1676249 V | detector_low_in_swing | at least 0.15 | met on the schematic |
| ss_1v95_0c | detector | supply_ua | 0.1441926 uA | detector_supply | at most 0.3 | met on the schematic |
| tt_1v80_0c | detector | low_threshold_v | 0.1745894 V | detector_low_window | at most 0.25 | met on the schematic |
| tt_1v80_0c | detector | low_floor_v | 0.1550654 V | detector_low_floor | at least 0.06 | met on the schematic |
| tt_1v80_0c | detector | high_threshold_v | 1.44765 V | detector_high_window | at least 1.15 | met on the schematic |
| tt_1v80_0c | detector | high_margin_v | 0.336814 V | detector_high_floor | at least 0.06 | met on the schematic |
| tt_1v80_0c | detector | high_margin_v | 0.336814 V | detector_high_in_swing | at least 0.3 | met on the schematic |
| tt_1v80_0c | detector | low_floor_v | 0.1550654 V | detector_low_in_swing | at least 0.15 | met on the schematic |
| tt_1v80_0c | detector | supply_ua | 0.1462774 uA | detector_supply | at most 0.3 | met on the schematic |
| tt_1v80_70c | detector | low_threshold_v | 0.1997666 V | detector_low_window | at most 0.25 | met on the schematic |
| tt_1v80_70c | detector | low_floor_v | 0.1815757 V | detector_low_floor | at least 0.06 | met on the schematic |
| tt_1v80_70c | detector | high_threshold_v | 1.43775 V | detector_high_window | at least 1.15 | met on the schematic |
| tt_1v80_70c | detector | high_margin_v | 0.344921 V | detector_high_floor | at least 0.06 | met on the schematic |
| tt_1v80_70c | detector | high_margin_v | 0.344921 V | detector_high_in_swing | at least 0.3 | met on the schematic |
| tt_1v80_70c | detector | low_floor_v | 0.1815757 V | detector_low_in_swing | at least 0.15 | met on the schematic |
| tt_1v80_70c | detector | supply_ua | 0.149781 uA | detector_supply | at most 0.3 | met on the schematic |
| ss_low_rc | detector | low_threshold_v | 0.1883933 V | detector_low_window | at most 0.25 | met on the schematic |
| ss_low_rc | detector | low_floor_v | 0.1681833 V | detector_low_floor | at least 0.06 | met on the schematic |
| ss_low_rc | detector | high_threshold_v | 1.2376 V | detector_high_window | at least 1.15 | met on the schematic |
| ss_low_rc | detector | high_margin_v | 0.348614 V | detector_high_floor | at least 0.06 | met on the schematic |
| ss_low_rc | detector | high_margin_v | 0.348614 V | detector_high_in_swing | at least 0.3 | met on the schematic |
| ss_low_rc | detector | low_floor_v | 0.1681833 V | detector_low_in_swing | at least 0.15 | met on the schematic |
| ss_low_rc | detector | supply_ua | 0.1417999 uA | detector_supply | at most 0.3 | met on the schematic |
| ff_high_rc | detector | low_threshold_v | 0.1886408 V | detector_low_window | at most 0.25 | met on the schematic |
| ff_high_rc | detector | low_floor_v | 0.169911 V | detector_low_floor | at least 0.06 | met on the schematic |
| ff_high_rc | detector | high_threshold_v | 1.595587 V | detector_high_window | at least 1.15 | met on the schematic |
| ff_high_rc | detector | high_margin_v | 0.33515 V | detector_high_floor | at least 0.06 | met on the schematic |
| ff_high_rc | detector | high_margin_v | 0.33515 V | detector_high_in_swing | at least 0.3 | met on the schematic |
| ff_high_rc | detector | low_floor_v | 0.169911 V | detector_low_in_swing | at least 0.15 | met on the schematic |
| ff_high_rc | detector | supply_ua | 0.1521034 uA | detector_supply | at most 0.3 | met on the schematic |
| sf_cold | detector | low_threshold_v | 0.1555838 V | detector_low_window | at most 0.25 | met on the schematic |
| sf_cold | detector | low_floor_v | 0.1372606 V | detector_low_floor | at least 0.06 | met on the schematic |
| sf_cold | detector | high_threshold_v | 1.250935 V | detector_high_window | at least 1.15 | met on the schematic |
| sf_cold | detector | high_margin_v | 0.329406 V | detector_high_floor | at least 0.06 | met on the schematic |
| sf_cold | detector | high_margin_v | 0.329406 V | detector_high_in_swing | at least 0.3 | met on the schematic |
| sf_cold | detector | low_floor_v | 0.1372606 V | detector_low_in_swing | at least 0.15 | missed on the schematic |
| sf_cold | detector | supply_ua | 0.1433714 uA | detector_supply | at most 0.3 | met on the schematic |
| fs_hot | detector | low_threshold_v | 0.215456 V | detector_low_window | at most 0.25 | met on the schematic |
| fs_hot | detector | low_floor_v | 0.1964194 V | detector_low_floor | at least 0.06 | met on the schematic |
| fs_hot | detector | high_threshold_v | 1.582425 V | detector_high_window | at least 1.15 | met on the schematic |
| fs_hot | detector | high_margin_v | 0.352219 V | detector_high_floor | at least 0.06 | met on the schematic |
| fs_hot | detector | high_margin_v | 0.352219 V | detector_high_in_swing | at least 0.3 | met on the schematic |
| fs_hot | detector | low_floor_v | 0.1964194 V | detector_low_in_swing | at least 0.15 | met on the schematic |
| fs_hot | detector | supply_ua | 0.1514423 uA | detector_supply | at most 0.3 | met on the schematic |

## bias_dc

This block bench has no row, so its figures get no verdict.

| Figure | ff_1v60_70c | ss_1v95_0c | tt_1v80_0c | tt_1v80_70c | ss_low_rc | ff_high_rc | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| ngspice: Error: no such device or model name m.xdut.xgate_p.xms.msky130_fd_pr__nfet_01v8; see build/crossings/ff_1v60_70c/blocks.bias_dc/spec/bias_dc/ff_hot_vdd_1.6/run.log |  | not printed | not printed | not printed | not printed | not printed | not printed | not printed |
| ngspice: Error: no such device or model name m.xdut.xgate_p.xms.msky130_fd_pr__nfet_01v8; see build/crossings/ss_1v95_0c/blocks.bias_dc/spec/bias_dc/ss_cold_vdd_1.95/run.log | not printed |  | not printed | not printed | not printed | not printed | not printed | not printed |
| ngspice: Error: no such device or model name m.xdut.xgate_p.xms.msky130_fd_pr__nfet_01v8; see build/crossings/tt_1v80_0c/blocks.bias_dc/spec/bias_dc/tt_temp_0.0/run.log | not printed | not printed |  | not printed | not printed | not printed | not printed | not printed |
| ngspice: Error: no such device or model name m.xdut.xgate_p.xms.msky130_fd_pr__nfet_01v8; see build/crossings/tt_1v80_70c/blocks.bias_dc/spec/bias_dc/tt_temp_70.0/run.log | not printed | not printed | not printed |  | not printed | not printed | not printed | not printed |
| ngspice: Error: no such device or model name m.xdut.xgate_p.xms.msky130_fd_pr__nfet_01v8; see build/crossings/ss_low_rc/blocks.bias_dc/spec/bias_dc/ss_low_rc/run.log | not printed | not printed | not printed | not printed |  | not printed | not printed | not printed |
| ngspice: Error: no such device or model name m.xdut.xgate_p.xms.msky130_fd_pr__nfet_01v8; see build/crossings/ff_high_rc/blocks.bias_dc/spec/bias_dc/ff_high_rc/run.log | not printed | not printed | not printed | not printed | not printed |  | not printed | not printed |
| ngspice: Error: no such device or model name m.xdut.xgate_p.xms.msky130_fd_pr__nfet_01v8; see build/crossings/sf_cold/blocks.bias_dc/spec/bias_dc/sf_cold/run.log | not printed | not printed | not printed | not printed | not printed | not printed |  | not printed |
| ngspice: Error: no such device or model name m.xdut.xgate_p.xms.msky130_fd_pr__nfet_01v8; see build/crossings/fs_hot/blocks.bias_dc/spec/bias_dc/fs_hot/run.log | not printed | not printed | not printed | not printed | not printed | not printed | not printed |  |

## bias_startup

This block bench has no row, so its figures get no verdict.

| Figure | ff_1v60_70c | ss_1v95_0c | tt_1v80_0c | tt_1v80_70c | ss_low_rc | ff_high_rc | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| parked_ibank | 3.2359e-12 | 5.2112e-13 | 4.4937e-13 | 3.3864e-12 | 5.4232e-14 | 6.4192e-12 | 1.1879e-13 | 4.2835e-12 |
| parked_vbp | 1.6 | 1.95 | 1.8 | 1.8 | 1.6 | 1.95 | 1.6 | 1.95 |
| parked_vcp | 3.7781e-09 | 2.4477e-11 | 6.637e-12 | 3.8406e-09 | 2.0358e-12 | 3.1249e-09 | 1.21e-12 | 3.7879e-09 |
| parked_vbn | -1.1977e-17 | -2.0719e-18 | 9.4204e-19 | -1.69e-18 | -8.4617e-16 | -3.7718e-18 | -6.4944e-19 | -4.5726e-18 |
| ipd_bank_na | 0.0032359 | 0.00052112 | 0.00044937 | 0.0033864 | 5.4232e-05 | 0.0064192 | 0.00011879 | 0.0042835 |
| final_tail_ua | 3.9639 | 3.9605 | 3.961 | 3.9636 | 3.9593 | 3.9637 | 3.9595 | 3.9639 |
| final_load_ua | 2.974 | 2.9717 | 2.9721 | 2.9737 | 2.9709 | 2.9736 | 2.9712 | 2.9738 |
| final_reference_ua | 0.99165 | 0.99056 | 0.99096 | 0.99121 | 0.99121 | 0.99094 | 0.99124 | 0.99093 |
| final_vbp_branch_ua | 0.99159 | 0.99061 | 0.99094 | 0.99128 | 0.9909 | 0.99108 | 0.99102 | 0.9911 |
| final_vcp_branch_ua | 1.0046 | 1.0102 | 1.0071 | 1.0079 | 1.0014 | 1.0102 | 0.99515 | 1.0141 |
| final_vcp_diode_ua | 1.0046 | 1.0102 | 1.0071 | 1.0079 | 1.0014 | 1.0102 | 0.99515 | 1.0141 |
| settle_tail_us | 3.6383 | 4.0773 | 3.8417 | 3.8534 | 3.6107 | 4.271 | 3.8672 | 3.9848 |
| settle_load_us | 3.6383 | 4.0773 | 3.8417 | 3.8534 | 3.6107 | 4.271 | 3.8672 | 3.9848 |
| settle_reference_us | 3.6383 | 4.0773 | 3.8417 | 3.8534 | 3.6107 | 4.271 | 3.6672 | 3.9848 |
| settle_vbp_branch_us | 3.6383 | 4.0773 | 3.8417 | 3.8534 | 3.6107 | 4.271 | 3.6672 | 3.9848 |
| settle_vcp_branch_us | 3.6383 | 4.0773 | 3.8417 | 3.8534 | 3.4107 | 4.071 | 3.6672 | 3.9848 |
| settle_vcp_diode_us | 3.6383 | 4.0773 | 3.8417 | 3.8534 | 3.4107 | 4.271 | 3.6672 | 3.9848 |
| settle_us | 3.6383 | 4.0773 | 3.8417 | 3.8534 | 3.6107 | 4.271 | 3.8672 | 3.9848 |

## feedback_dc

This block bench has no row, so its figures get no verdict.

| Figure | ff_1v60_70c | ss_1v95_0c | tt_1v80_0c | tt_1v80_70c | ss_low_rc | ff_high_rc | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| offset_p_mv | -6.2165e-05 | -1.942e-06 | 3.2273e-05 | 3.1098e-05 | -0.00015371 | -3.6227e-05 | 0.00021445 | -6.2488e-05 |
| offset_n_mv | 0.0001525 | -0.00049391 | -0.00021674 | 0.00042144 | -0.00097118 | 0.00012699 | 0.00020661 | -0.00087821 |
| leak_p_fa | 8.8491e-05 | 6.0583e-07 | 1.0068e-05 | 4.4268e-05 | 4.7951e-05 | 5.1569e-05 | 6.6903e-05 | 8.895e-05 |
| leak_n_fa | 8.8491e-05 | 6.0599e-07 | 1.0068e-05 | 4.4269e-05 | 4.7952e-05 | 5.1568e-05 | 6.6903e-05 | 8.8952e-05 |
| vsg_p_mv | 145.85 | 321.17 | 331.16 | 139.09 | 321.55 | 146.01 | 420.93 | 53.669 |
| vsg_n_mv | 145.85 | 321.17 | 331.16 | 139.09 | 321.55 | 146.01 | 420.93 | 53.669 |
| cin_ff | 34927 | 45451 | 40000 | 40000 | 34927 | 45451 | 40000 | 40000 |
| cf_ff | 349.27 | 454.51 | 400 | 400 | 349.27 | 454.51 | 400 | 400 |
| ratio | 100 | 100 | 100 | 100 | 100 | 100 | 100 | 100 |
| f_low_hz | 0.29046 | 0.066311 | 0.129 | 0.14947 | 0.087417 | 0.22382 | 0.30029 | 0.077514 |
| gmid | 39.998 | 40 | 40 | 40 | 40.001 | 39.999 | 39.999 | 39.999 |
| r_tohm | 1.5754 | 5.3105 | 3.0981 | 2.6767 | 5.2353 | 1.5677 | 1.3318 | 5.1559 |
| f_low_calc_hz | 0.28924 | 0.065939 | 0.12843 | 0.14865 | 0.08704 | 0.22337 | 0.29876 | 0.077171 |

## switch_driver_check

This block bench has no row, so its figures get no verdict.

| Figure | ff_1v60_70c | ss_1v95_0c | tt_1v80_0c | tt_1v80_70c | ss_low_rc | ff_high_rc | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| pd_high | 1.6 | 1.95 | 1.8 | 1.8 | 1.6 | 1.95 | 1.6 | 1.95 |
| pdb_low | 1.1297e-09 | 6.8563e-09 | 2.7247e-08 | 3.5609e-09 | -7.1813e-08 | 7.4489e-09 | 2.0572e-08 | 7.7564e-09 |
| fs_low | 9.152e-08 | -1.4512e-06 | -7.1471e-07 | -1.5737e-07 | -5.4044e-07 | 1.6169e-07 | -2.9719e-07 | 3.4892e-09 |
| fsb_high | 1.6 | 1.95 | 1.8 | 1.8 | 1.6 | 1.95 | 1.6 | 1.95 |
| pd_delay | 2.0881e-09 | 2.1869e-09 | 2.1167e-09 | 2.1427e-09 | 2.7348e-09 | 1.7289e-09 | 2.4411e-09 | 2.0606e-09 |
| fs_delay | 3.1152e-09 | 2.3572e-09 | 2.6839e-09 | 2.5425e-09 | 3.8329e-09 | 1.9225e-09 | 3.8e-09 | 1.9272e-09 |
| idle_high | -4.1572e-12 | -4.4183e-12 | -1.1185e-12 | -4.2539e-12 | -1.4517e-12 | -7.0674e-12 | -2.0557e-12 | -3.2192e-12 |
| idle_low | -3.5214e-12 | -5.3326e-12 | -2.3072e-13 | -3.5843e-12 | -8.9857e-13 | -6.9404e-12 | -7.3336e-13 | -3.143e-12 |
| pd_delay_ns | 2.0881 | 2.1869 | 2.1167 | 2.1427 | 2.7348 | 1.7289 | 2.4411 | 2.0606 |
| fs_delay_ns | 3.1152 | 2.3572 | 2.6839 | 2.5425 | 3.8329 | 1.9225 | 3.8 | 1.9272 |
| idle_high_na | 0.0041573 | 0.0044183 | 0.0011185 | 0.0042539 | 0.0014517 | 0.0070674 | 0.0020557 | 0.0032192 |
| idle_low_na | 0.0035214 | 0.0053326 | 0.00023072 | 0.0035843 | 0.00089857 | 0.0069404 | 0.00073336 | 0.003143 |

## ota_open_loop

This block bench has no row, so its figures get no verdict.

| Figure | ff_1v60_70c | ss_1v95_0c | tt_1v80_0c | tt_1v80_70c | ss_low_rc | ff_high_rc | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| idd_ua | 6.9989 | 6.9989 | 6.9985 | 6.9994 | 6.9964 | 7.0001 | 6.994 | 7.0003 |
| tail_ua | 3.999 | 3.9985 | 3.9984 | 3.9992 | 3.9967 | 3.9997 | 3.9943 | 3.9999 |
| stage2_ua | 2.9999 | 3.0003 | 3.0001 | 3.0002 | 2.9997 | 3.0004 | 2.9996 | 3.0005 |
| cp_pf | 0.94991 | 0.84365 | 0.87062 | 0.90929 | 0.92474 | 0.87893 | 0.92981 | 0.88108 |
| vout_offset_mv | -0.0028553 | 0.036223 | 0.045268 | -0.0095912 | 0.046848 | -0.0024701 | 0.052004 | -0.0094334 |
| headroom_mv | 284.12 | 351.6 | 297.12 | 380.16 | 59.038 | 578.48 | 13.471 | 627.28 |
| tail_mirror_margin_mv | 164.21 | 135.87 | 135.79 | 164.32 | 131.52 | 166.51 | 122.14 | 171.33 |
| tail_cascode_margin_mv | 219.91 | 315.73 | 261.33 | 315.84 | 27.513 | 511.97 | -8.6641 | 555.95 |
| pair_margin_mv | 144.9 | 159.21 | 150.25 | 163.28 | 99.725 | 201.48 | 94.921 | 200.28 |
| cascode_margin_mv | 159.12 | 426.11 | 356.5 | 228.46 | 426.14 | 159.11 | 522.68 | 59.384 |
| load_margin_mv | 430.63 | 531.34 | 515.68 | 446.23 | 531.35 | 430.62 | 487.98 | 473.72 |
| gain_margin_mv | 508.4 | 525.64 | 525.95 | 508.05 | 525.66 | 508.39 | 525.99 | 508.03 |
| dc_gain_db | 96.356 | 97.941 | 97.417 | 97.674 | 95.691 | 97.704 | 95.55 | 95.613 |
| gbw_hz | 5.5218e+05 | 5.6957e+05 | 5.9545e+05 | 5.2101e+05 | 6.2545e+05 | 4.9522e+05 | 5.9102e+05 | 5.185e+05 |
| f_beta_hz | 7080.1 | 6371 | 7082 | 6365.2 | 7925.7 | 5671.6 | 7020.4 | 6313.8 |
| ph_beta | -90.635 | -90.279 | -90.411 | -90.498 | -90.566 | -90.337 | -90.383 | -90.472 |
| f_unity_b_hz | 4.8922e+05 | 5.0562e+05 | 5.3229e+05 | 4.5943e+05 | 5.6195e+05 | 4.3394e+05 | 5.2843e+05 | 4.57e+05 |
| ph_unity_b | -125.48 | -108.01 | -114.52 | -119.19 | -122.36 | -111.82 | -114.32 | -119.28 |
| pm_amplify_deg | 89.365 | 89.721 | 89.589 | 89.502 | 89.434 | 89.663 | 89.617 | 89.528 |
| pm_settle_deg | 54.524 | 71.99 | 65.485 | 60.813 | 57.636 | 68.18 | 65.683 | 60.723 |
| closed_loop_edge_hz | 7080.1 | 6371 | 7082 | 6365.2 | 7925.7 | 5671.6 | 7020.4 | 6313.8 |
| gain_out_low_db | 92.961 | 95.267 | 94.755 | 94.277 | 93.015 | 94.314 | 92.888 | 92.132 |
| gain_out_high_db | 92.96 | 99.24 | 98.697 | 99.128 | 94.468 | 99.214 | 94.56 | 97.257 |

## ota_noise

This block bench has no row, so its figures get no verdict.

| Figure | ff_1v60_70c | ss_1v95_0c | tt_1v80_0c | tt_1v80_70c | ss_low_rc | ff_high_rc | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| noise_uvrms | 2.834 | 2.6549 | 2.6469 | 2.8279 | 2.6296 | 2.8416 | 2.6326 | 2.8412 |
| thermal_uvrms | 1.1577 | 0.93661 | 0.9467 | 1.141 | 0.94371 | 1.149 | 0.94144 | 1.1546 |
| flicker_uvrms | 2.5868 | 2.4841 | 2.4718 | 2.5875 | 2.4544 | 2.5989 | 2.4585 | 2.5961 |
| density_1hz_nv | 1022.3 | 965.55 | 966.96 | 1014.6 | 968.93 | 1016.4 | 968.36 | 1020.4 |

## ota_cmrr

This block bench has no row, so its figures get no verdict.

| Figure | ff_1v60_70c | ss_1v95_0c | tt_1v80_0c | tt_1v80_70c | ss_low_rc | ff_high_rc | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| stage1_v | 0.564 | 0.6404 | 0.62472 | 0.57975 | 0.64039 | 0.564 | 0.59717 | 0.60728 |
| mirror_v | 0.56509 | 0.62409 | 0.60541 | 0.58401 | 0.62405 | 0.56511 | 0.57925 | 0.61056 |
| tail_v | 0.99904 | 1.3071 | 1.2131 | 1.1014 | 1.2479 | 1.0554 | 1.2924 | 1.0051 |
| out_offset_mv | -0.0028553 | 0.036231 | 0.045268 | -0.0095911 | 0.046848 | -0.0024701 | 0.052004 | -0.0094334 |
| dm_gain_db | 84.322 | 83.521 | 84.383 | 83.504 | 85.177 | 82.537 | 84.195 | 83.342 |
| cmrr_db | 110.47 | 119.06 | 118.51 | 110.77 | 90.909 | 112.17 | 87.508 | 86.557 |

## ota_powerdown

This block bench has no row, so its figures get no verdict.

| Figure | ff_1v60_70c | ss_1v95_0c | tt_1v80_0c | tt_1v80_70c | ss_low_rc | ff_high_rc | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| idda_avg | -1.4256e-11 | -1.5439e-14 | -6.1406e-15 | -1.4257e-11 | -4.2662e-15 | -1.4274e-11 | -4.7011e-15 | -1.4283e-11 |
| vout_avg | 0.6 | 0.6 | 0.6 | 0.6 | 0.6 | 0.6 | 0.6 | 0.6 |
| ipd_na | 0.014256 | 1.5439e-05 | 6.1406e-06 | 0.014257 | 4.2662e-06 | 0.014274 | 4.7011e-06 | 0.014283 |
| vout_park_mv | -0.0002 | 0 | 0 | -0.0001 | 0 | -0.0001 | 0 | 0 |
| vstage1_park_mv | 1.0177e-05 | 1.6777e-09 | 1.647e-09 | 9.7099e-06 | 2.0339e-09 | 8.3769e-06 | 1.9025e-09 | 9.3637e-06 |

## overload_detector_check

This block bench has no row, so its figures get no verdict.

| Figure | ff_1v60_70c | ss_1v95_0c | tt_1v80_0c | tt_1v80_70c | ss_low_rc | ff_high_rc | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| low_rise | 0.18784 | 0.18863 | 0.17459 | 0.19977 | 0.18839 | 0.18864 | 0.15558 | 0.21546 |
| high_rise | 1.2577 | 1.6105 | 1.4632 | 1.4551 | 1.2514 | 1.6148 | 1.2706 | 1.5978 |
| high_fall | 1.2388 | 1.5962 | 1.4477 | 1.4378 | 1.2376 | 1.5956 | 1.2509 | 1.5824 |
| low_fall | 0.16938 | 0.16762 | 0.15507 | 0.18158 | 0.16818 | 0.16991 | 0.13726 | 0.19642 |
| low_threshold_rise_v | 0.18784 | 0.18863 | 0.17459 | 0.19977 | 0.18839 | 0.18864 | 0.15558 | 0.21546 |
| low_threshold_fall_v | 0.16938 | 0.16762 | 0.15507 | 0.18158 | 0.16818 | 0.16991 | 0.13726 | 0.19642 |
| high_threshold_rise_v | 1.2577 | 1.6105 | 1.4632 | 1.4551 | 1.2514 | 1.6148 | 1.2706 | 1.5978 |
| high_threshold_fall_v | 1.2388 | 1.5962 | 1.4477 | 1.4378 | 1.2376 | 1.5956 | 1.2509 | 1.5824 |
| low_threshold_v | 0.18784 | 0.18863 | 0.17459 | 0.19977 | 0.18839 | 0.18864 | 0.15558 | 0.21546 |
| low_floor_v | 0.16938 | 0.16762 | 0.15507 | 0.18158 | 0.16818 | 0.16991 | 0.13726 | 0.19642 |
| high_threshold_v | 1.2388 | 1.5962 | 1.4477 | 1.4378 | 1.2376 | 1.5956 | 1.2509 | 1.5824 |
| high_top_v | 1.2577 | 1.6105 | 1.4632 | 1.4551 | 1.2514 | 1.6148 | 1.2706 | 1.5978 |
| high_margin_v | 0.3423 | 0.33954 | 0.33681 | 0.34492 | 0.34861 | 0.33515 | 0.32941 | 0.35222 |
| low_band_start | 0.18653 | 0.18679 | 0.17315 | 0.19817 | 0.18702 | 0.1874 | 0.15471 | 0.21373 |
| low_band_end | 0.18792 | 0.18881 | 0.17474 | 0.19993 | 0.18848 | 0.18886 | 0.1557 | 0.21565 |
| high_band_start | 1.2548 | 1.6074 | 1.4602 | 1.452 | 1.249 | 1.6115 | 1.2684 | 1.5941 |
| high_band_end | 1.2582 | 1.6116 | 1.464 | 1.4559 | 1.2522 | 1.6157 | 1.2711 | 1.5989 |
| low_band_mv | 1.3842 | 2.0134 | 1.5852 | 1.7583 | 1.4611 | 1.4603 | 0.9935 | 1.913 |
| high_band_mv | 3.424 | 4.223 | 3.737 | 3.933 | 3.155 | 4.182 | 2.759 | 4.785 |
| high_a_vds | 1.3743 | 1.4209 | 1.3506 | 1.494 | 1.0714 | 1.7239 | 1.0124 | 1.7877 |
| high_a_vs | 0.92469 | 1.1351 | 1.0294 | 1.0718 | 0.8302 | 1.2283 | 0.90023 | 1.1576 |
| high_headroom_v | 0.44958 | 0.28585 | 0.32123 | 0.42219 | 0.24123 | 0.49551 | 0.1122 | 0.63005 |
| ovl_bottom_v | 1.6 | 1.95 | 1.8 | 1.8 | 1.6 | 1.95 | 1.6 | 1.95 |
| ovl_middle_v | 7.5343e-05 | -7.9975e-05 | 7.6014e-05 | 8.7594e-05 | -8.2932e-05 | -8.7045e-05 | -6.5452e-05 | 0.0001061 |
| ovl_top_v | 1.6 | 1.95 | 1.8 | 1.8 | 1.6 | 1.95 | 1.6 | 1.95 |
| ovl_return_v | -0.0001208 | -0.00022042 | -0.00013704 | -0.00015616 | 0.00015486 | -0.00015482 | -6.16e-05 | 0.00034064 |
| sweep_min | -1.1574e-06 | -1.8981e-06 | -1.1459e-06 | -2.1235e-06 | -3.1091e-07 | -4.0926e-06 | -3.7455e-07 | -2.9779e-06 |
| bottom_avg | -1.9604e-07 | -1.8837e-07 | -1.9095e-07 | -1.9579e-07 | -1.8589e-07 | -1.9818e-07 | -1.871e-07 | -1.9803e-07 |
| top_avg | -1.6076e-07 | -1.554e-07 | -1.5757e-07 | -1.6067e-07 | -1.5266e-07 | -1.6296e-07 | -1.5375e-07 | -1.6234e-07 |
| sweep_peak_ua | 1.1574 and 8 more | 1.8981 and 8 more | 1.1459 and 8 more | 2.1235 and 8 more | 0.31091 and 8 more | 4.0926 and 8 more | 0.37455 and 8 more | 2.9779 and 8 more |
