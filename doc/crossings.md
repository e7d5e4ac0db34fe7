# Crossings

The sign-off corners hold supply, temperature, process and passives together (tt; ss_cold at 1.6 V and 0 C with high resistance and capacitance; ff_hot at 1.95 V and 70 C with low). Before the corners count as closed, every block bench and the channel's short benches also run once at the crossings of those ranges listed below. The crossings are not part of CI. The channel's figures are simulated with the core from its extracted layout (capacitance only) and every other block from its schematic; the block benches' figures are from the schematic.

You run them with `make crossings`, which calls `tools/crossings.py`. Each run is `signoff sim` on `benches/crossings.toml` or `benches/blocks/crossings.toml` with one thread, no mismatch samples and its own folder under `build/crossings/`, where its log, deck and `spec/` tables stay. The verdicts below are signoff's own, read from each run's `spec/table.md` and `spec/values.csv`. Signoff judges every row at the crossing it is given, also a row that the specification states at one corner only; such a row is marked with its own corner.

This page was written on 2026-12-25 from commit 8ee4e0a. The 160 runs took 17.5 minutes of wall time, 4 at once.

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

Every run printed its figures, and every row was met.

## overload

| Figure | ff_1v60_70c | ss_1v95_0c | tt_1v80_0c | tt_1v80_70c | ss_low_rc | ff_high_rc | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| positive_ready_fall_ms | 0.0072024 | 0.010445 | 0.0087418 | 0.0089947 | 0.0065527 | 0.011398 | 0.0081381 | 0.009976 |
| positive_ready_delay_us | 1.5063 | 1.7333 | 1.7756 | 1.4829 | 1.286 | 1.8972 | 2.3884 | 1.2949 |
| positive_recovery_s | 0.0020028 | 0.0020114 | 0.0020034 | 0.0020031 | 0.0020039 | 0.0020039 | 0.00026959 | 0.0020039 |
| negative_ready_fall_ms | 0.0065772 | 0.0069843 | 0.0067235 | 0.0068738 | 0.0065657 | 0.0071851 | 0.0085849 | 0.0068855 |
| negative_ready_delay_us | 3.3841 | 3.6091 | 3.5796 | 3.4565 | 3.6302 | 3.5095 | 3.6516 | 3.4569 |
| negative_recovery_s | 0.002008 | 0.0020113 | 0.0020096 | 0.0020087 | 0.0020105 | 0.0020086 | 0.0020133 | 0.0020079 |
| ready_delay_us | 3.3841 | 3.6091 | 3.5796 | 3.4565 | 3.6302 | 3.5095 | 3.6516 | 3.4569 |

| Crossing | Bench | Figure | Value | Row | Limit | Verdict |
|---|---|---|---|---|---|---|
| ff_1v60_70c | overload | positive_recovery_s | 0.00200283 s | overload_positive | at most 3 | met on the schematic |
| ff_1v60_70c | overload | negative_recovery_s | 0.00200801 s | overload_negative | at most 3 | met on the schematic |
| ff_1v60_70c | overload | ready_delay_us | 3.38415 us | ready_fall | at most 5 | met on the schematic |
| ss_1v95_0c | overload | positive_recovery_s | 0.00201138 s | overload_positive | at most 3 | met on the schematic |
| ss_1v95_0c | overload | negative_recovery_s | 0.00201132 s | overload_negative | at most 3 | met on the schematic |
| ss_1v95_0c | overload | ready_delay_us | 3.60913 us | ready_fall | at most 5 | met on the schematic |
| tt_1v80_0c | overload | positive_recovery_s | 0.00200341 s | overload_positive | at most 3 | met on the schematic |
| tt_1v80_0c | overload | negative_recovery_s | 0.00200962 s | overload_negative | at most 3 | met on the schematic |
| tt_1v80_0c | overload | ready_delay_us | 3.57962 us | ready_fall | at most 5 | met on the schematic |
| tt_1v80_70c | overload | positive_recovery_s | 0.00200315 s | overload_positive | at most 3 | met on the schematic |
| tt_1v80_70c | overload | negative_recovery_s | 0.00200866 s | overload_negative | at most 3 | met on the schematic |
| tt_1v80_70c | overload | ready_delay_us | 3.45646 us | ready_fall | at most 5 | met on the schematic |
| ss_low_rc | overload | positive_recovery_s | 0.00200385 s | overload_positive | at most 3 | met on the schematic |
| ss_low_rc | overload | negative_recovery_s | 0.00201048 s | overload_negative | at most 3 | met on the schematic |
| ss_low_rc | overload | ready_delay_us | 3.63017 us | ready_fall | at most 5 | met on the schematic |
| ff_high_rc | overload | positive_recovery_s | 0.00200391 s | overload_positive | at most 3 | met on the schematic |
| ff_high_rc | overload | negative_recovery_s | 0.00200856 s | overload_negative | at most 3 | met on the schematic |
| ff_high_rc | overload | ready_delay_us | 3.50946 us | ready_fall | at most 5 | met on the schematic |
| sf_cold | overload | positive_recovery_s | 0.000269588 s | overload_positive | at most 3 | met on the schematic |
| sf_cold | overload | negative_recovery_s | 0.00201333 s | overload_negative | at most 3 | met on the schematic |
| sf_cold | overload | ready_delay_us | 3.65158 us | ready_fall | at most 5 | met on the schematic |
| fs_hot | overload | positive_recovery_s | 0.00200391 s | overload_positive | at most 3 | met on the schematic |
| fs_hot | overload | negative_recovery_s | 0.00200794 s | overload_negative | at most 3 | met on the schematic |
| fs_hot | overload | ready_delay_us | 3.45688 us | ready_fall | at most 5 | met on the schematic |

## wakeup

| Figure | ff_1v60_70c | ss_1v95_0c | tt_1v80_0c | tt_1v80_70c | ss_low_rc | ff_high_rc | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| ready_first | 0.00062036 | 0.00062036 | 0.00062036 | 0.00062036 | 0.00062036 | 0.00062036 | 0.00062036 | 0.00062036 |
| ready_second | 0.0048623 | 0.0048623 | 0.0048623 | 0.0048623 | 0.0048623 | 0.0048623 | 0.0048623 | 0.0048623 |
| ready_ms | 0.52036..0.5423 | 0.52036..0.5423 | 0.52036..0.5423 | 0.52036..0.5423 | 0.52036..0.5423 | 0.52036..0.5423 | 0.52036..0.5423 | 0.52036..0.5423 |
| ovl_first | 6.5408e-09 | 1.188e-09 | 6.7837e-10 | 7.2805e-09 | 9.0636e-10 | 7.0592e-09 | 7.4741e-10 | 1.0787e-08 |
| ovl_second | 6.5306e-09 | 9.726e-10 | 2.3538e-10 | 7.2764e-09 | 1.3144e-10 | 7.0579e-09 | 1.0219e-10 | 1.0783e-08 |
| ovl_peak_v | 6.5408e-09 | 1.188e-09 | 6.7838e-10 | 7.2805e-09 | 9.0636e-10 | 7.0592e-09 | 7.4741e-10 | 1.0787e-08 |
| wakeup_ms | 0.75326..0.75583 | 0.76243..0.76279 | 0.75592..0.75735 | 0.76128..0.76337 | 0.7507..0.7516 | 0.76739..0.76996 | 0.75453..0.75592 | 0.76221..0.76386 |
| release_gain_error_pct | 0.72568..1.4613 | 0.37314..0.55635 | 0.60541..0.80379 | 0.43907..0.9112 | 0.54702..0.76218 | 0.55129..1.1172 | 1.3326..1.3661 | 0.42396..0.74238 |
| wakeup_gain_error_pct | 1.4613 | 0.55635 | 0.80379 | 0.9112 | 0.76218 | 1.1172 | 1.3661 | 0.74238 |

| Crossing | Bench | Figure | Value | Row | Limit | Verdict |
|---|---|---|---|---|---|---|
| ff_1v60_70c | wakeup | wakeup_ms | 0.755829 ms | wakeup | at most 2 | met on the schematic |
| ff_1v60_70c | wakeup | ovl_peak_v | 6.54078e-09 V | quiet_wakeup | at least -0.1, at most 0.2 | met on the schematic |
| ff_1v60_70c | wakeup | wakeup_gain_error_pct | 1.46127 % | wakeup_gain | at most 2 | met on the schematic |
| ss_1v95_0c | wakeup | wakeup_ms | 0.762425 ms | wakeup | at most 2 | met on the schematic |
| ss_1v95_0c | wakeup | ovl_peak_v | 1.18801e-09 V | quiet_wakeup | at least -0.1, at most 0.2 | met on the schematic |
| ss_1v95_0c | wakeup | wakeup_gain_error_pct | 0.55635 % | wakeup_gain | at most 2 | met on the schematic |
| tt_1v80_0c | wakeup | wakeup_ms | 0.757349 ms | wakeup | at most 2 | met on the schematic |
| tt_1v80_0c | wakeup | ovl_peak_v | 6.78375e-10 V | quiet_wakeup | at least -0.1, at most 0.2 | met on the schematic |
| tt_1v80_0c | wakeup | wakeup_gain_error_pct | 0.803794 % | wakeup_gain | at most 2 | met on the schematic |
| tt_1v80_70c | wakeup | wakeup_ms | 0.763373 ms | wakeup | at most 2 | met on the schematic |
| tt_1v80_70c | wakeup | ovl_peak_v | 7.28049e-09 V | quiet_wakeup | at least -0.1, at most 0.2 | met on the schematic |
| tt_1v80_70c | wakeup | wakeup_gain_error_pct | 0.911196 % | wakeup_gain | at most 2 | met on the schematic |
| ss_low_rc | wakeup | wakeup_ms | 0.750705 ms | wakeup | at most 2 | met on the schematic |
| ss_low_rc | wakeup | ovl_peak_v | 9.06357e-10 V | quiet_wakeup | at least -0.1, at most 0.2 | met on the schematic |
| ss_low_rc | wakeup | wakeup_gain_error_pct | 0.762175 % | wakeup_gain | at most 2 | met on the schematic |
| ff_high_rc | wakeup | wakeup_ms | 0.76996 ms | wakeup | at most 2 | met on the schematic |
| ff_high_rc | wakeup | ovl_peak_v | 7.05919e-09 V | quiet_wakeup | at least -0.1, at most 0.2 | met on the schematic |
| ff_high_rc | wakeup | wakeup_gain_error_pct | 1.11722 % | wakeup_gain | at most 2 | met on the schematic |
| sf_cold | wakeup | wakeup_ms | 0.75453 ms | wakeup | at most 2 | met on the schematic |
| sf_cold | wakeup | ovl_peak_v | 7.47414e-10 V | quiet_wakeup | at least -0.1, at most 0.2 | met on the schematic |
| sf_cold | wakeup | wakeup_gain_error_pct | 1.36615 % | wakeup_gain | at most 2 | met on the schematic |
| fs_hot | wakeup | wakeup_ms | 0.763859 ms | wakeup | at most 2 | met on the schematic |
| fs_hot | wakeup | ovl_peak_v | 1.07866e-08 V | quiet_wakeup | at least -0.1, at most 0.2 | met on the schematic |
| fs_hot | wakeup | wakeup_gain_error_pct | 0.742376 % | wakeup_gain | at most 2 | met on the schematic |

## recovery

| Figure | ff_1v60_70c | ss_1v95_0c | tt_1v80_0c | tt_1v80_70c | ss_low_rc | ff_high_rc | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| recovery_s | 0.055132 | 0.15423 | 0.056778 | 0.059439 | 0.14922 | 0.057387 | 0.054371 | 0.15595 |
| mean_shift_mv | 107.47 | 18.947 | 5.9393 | 148.67 | 6.6525 | 107.25 | -18.486 | 176.96 |
| ovl_peak_v | 6.5201e-09 | 1.0193e-09 | 2.808e-10 | 7.269e-09 | 8.5702e-11 | 7.049e-09 | 1.6973e-10 | 1.0772e-08 |

| Crossing | Bench | Figure | Value | Row | Limit | Verdict |
|---|---|---|---|---|---|---|
| ff_1v60_70c | recovery | recovery_s | 0.0551316 s | recovery | at most 3 | met on the schematic |
| ff_1v60_70c | recovery | ovl_peak_v | 6.5201e-09 V | quiet_recovery | at least -0.1, at most 0.2 | met on the schematic |
| ss_1v95_0c | recovery | recovery_s | 0.154231 s | recovery | at most 3 | met on the schematic |
| ss_1v95_0c | recovery | ovl_peak_v | 1.01926e-09 V | quiet_recovery | at least -0.1, at most 0.2 | met on the schematic |
| tt_1v80_0c | recovery | recovery_s | 0.0567784 s | recovery | at most 3 | met on the schematic |
| tt_1v80_0c | recovery | ovl_peak_v | 2.80795e-10 V | quiet_recovery | at least -0.1, at most 0.2 | met on the schematic |
| tt_1v80_70c | recovery | recovery_s | 0.0594391 s | recovery | at most 3 | met on the schematic |
| tt_1v80_70c | recovery | ovl_peak_v | 7.26905e-09 V | quiet_recovery | at least -0.1, at most 0.2 | met on the schematic |
| ss_low_rc | recovery | recovery_s | 0.149224 s | recovery | at most 3 | met on the schematic |
| ss_low_rc | recovery | ovl_peak_v | 8.57022e-11 V | quiet_recovery | at least -0.1, at most 0.2 | met on the schematic |
| ff_high_rc | recovery | recovery_s | 0.057387 s | recovery | at most 3 | met on the schematic |
| ff_high_rc | recovery | ovl_peak_v | 7.04901e-09 V | quiet_recovery | at least -0.1, at most 0.2 | met on the schematic |
| sf_cold | recovery | recovery_s | 0.0543714 s | recovery | at most 3 | met on the schematic |
| sf_cold | recovery | ovl_peak_v | 1.6973e-10 V | quiet_recovery | at least -0.1, at most 0.2 | met on the schematic |
| fs_hot | recovery | recovery_s | 0.155948 s | recovery | at most 3 | met on the schematic |
| fs_hot | recovery | ovl_peak_v | 1.07724e-08 V | quiet_recovery | at least -0.1, at most 0.2 | met on the schematic |

## power

| Figure | ff_1v60_70c | ss_1v95_0c | tt_1v80_0c | tt_1v80_70c | ss_low_rc | ff_high_rc | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| ready_time | 0.00062035 | 0.0005288 | 0.00086449 | 0.00062035 | 0.00068139 | 0.00062035 | 0.00055932 | 0.00058984 |
| analog_current | -9.1461e-06 | -9.1626e-06 | -9.1595e-06 | -9.1449e-06 | -9.147e-06 | -9.1536e-06 | -9.1319e-06 | -9.1593e-06 |
| digital_current | -1.1172e-08 | -1.081e-08 | -9.7568e-09 | -1.0296e-08 | -8.6375e-09 | -1.5558e-08 | -9.0202e-09 | -1.3517e-08 |
| ready_ms | 0.62035 | 0.5288 | 0.8645 | 0.62035 | 0.68139 | 0.62035 | 0.55932 | 0.58984 |
| analog_ua | 9.1461 | 9.1626 | 9.1595 | 9.1449 | 9.1471 | 9.1536 | 9.1319 | 9.1593 |
| digital_ua | 0.011172 | 0.01081 | 0.0097568 | 0.010296 | 0.0086375 | 0.015558 | 0.0090202 | 0.013517 |
| power_uw | 16.252 | 19.838 | 18.305 | 18.279 | 16.249 | 19.83 | 16.226 | 19.837 |

| Crossing | Bench | Figure | Value | Row | Limit | Verdict |
|---|---|---|---|---|---|---|
| ff_1v60_70c | power | power_uw | 16.2517 uW | power (stated at tt) | at most 22 | met on the schematic |
| ff_1v60_70c | power | digital_ua | 0.0111724 uA | digital_awake (stated at tt) | at most 0.1 | met on the schematic |
| ss_1v95_0c | power | power_uw | 19.8381 uW | power (stated at tt) | at most 22 | met on the schematic |
| ss_1v95_0c | power | digital_ua | 0.0108098 uA | digital_awake (stated at tt) | at most 0.1 | met on the schematic |
| tt_1v80_0c | power | power_uw | 18.3047 uW | power (stated at tt) | at most 22 | met on the schematic |
| tt_1v80_0c | power | digital_ua | 0.00975683 uA | digital_awake (stated at tt) | at most 0.1 | met on the schematic |
| tt_1v80_70c | power | power_uw | 18.2794 uW | power (stated at tt) | at most 22 | met on the schematic |
| tt_1v80_70c | power | digital_ua | 0.0102964 uA | digital_awake (stated at tt) | at most 0.1 | met on the schematic |
| ss_low_rc | power | power_uw | 16.2491 uW | power (stated at tt) | at most 22 | met on the schematic |
| ss_low_rc | power | digital_ua | 0.00863747 uA | digital_awake (stated at tt) | at most 0.1 | met on the schematic |
| ff_high_rc | power | power_uw | 19.8298 uW | power (stated at tt) | at most 22 | met on the schematic |
| ff_high_rc | power | digital_ua | 0.0155584 uA | digital_awake (stated at tt) | at most 0.1 | met on the schematic |
| sf_cold | power | power_uw | 16.2255 uW | power (stated at tt) | at most 22 | met on the schematic |
| sf_cold | power | digital_ua | 0.00902024 uA | digital_awake (stated at tt) | at most 0.1 | met on the schematic |
| fs_hot | power | power_uw | 19.837 uW | power (stated at tt) | at most 22 | met on the schematic |
| fs_hot | power | digital_ua | 0.0135166 uA | digital_awake (stated at tt) | at most 0.1 | met on the schematic |

## powerdown

| Figure | ff_1v60_70c | ss_1v95_0c | tt_1v80_0c | tt_1v80_70c | ss_low_rc | ff_high_rc | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| analog_running | -8.6718e-11 | -1.4266e-11 | -8.2326e-12 | -3.0397e-11 | -5.4441e-12 | -9.6758e-11 | -2.3767e-12 | -2.6107e-10 |
| digital_running | -1.1763e-08 | -1.1204e-08 | -1.0084e-08 | -1.0601e-08 | -8.9008e-09 | -1.674e-08 | -9.3004e-09 | -1.4491e-08 |
| analog_stopped | -8.6709e-11 | -1.1982e-11 | -5.8899e-12 | -3.0402e-11 | -3.1305e-12 | -9.678e-11 | -1.6784e-12 | -2.6108e-10 |
| digital_stopped | -2.7357e-09 | -8.7024e-10 | -3.7781e-10 | -5.8821e-10 | -8.5056e-11 | -5.1159e-09 | -1.0478e-10 | -3.4485e-09 |
| ipd_na | 0.086718 | 0.014266 | 0.0082326 | 0.030402 | 0.0054441 | 0.09678 | 0.0023767 | 0.26108 |
| digital_running_na | 11.763 | 11.204 | 10.084 | 10.601 | 8.9008 | 16.74 | 9.3004 | 14.491 |
| digital_stopped_na | 2.7357 | 0.87024 | 0.37781 | 0.58821 | 0.085056 | 5.1159 | 0.10478 | 3.4484 |
| total_na | 11.85 | 11.219 | 10.092 | 10.631 | 8.9063 | 16.837 | 9.3028 | 14.752 |

| Crossing | Bench | Figure | Value | Row | Limit | Verdict |
|---|---|---|---|---|---|---|
| ff_1v60_70c | powerdown | ipd_na | 0.0867178 nA | powerdown (stated at ff_hot) | at most 150 | met on the schematic |
| ff_1v60_70c | powerdown | digital_running_na | 11.763 nA | digital_powerdown_running (stated at ff_hot) | at most 150 | met on the schematic |
| ff_1v60_70c | powerdown | digital_stopped_na | 2.73569 nA | digital_powerdown_stopped (stated at ff_hot) | at most 150 | met on the schematic |
| ff_1v60_70c | powerdown | total_na | 11.8497 nA | powerdown_total (stated at ff_hot) | at most 150 | met on the schematic |
| ss_1v95_0c | powerdown | ipd_na | 0.0142664 nA | powerdown (stated at ff_hot) | at most 150 | met on the schematic |
| ss_1v95_0c | powerdown | digital_running_na | 11.2045 nA | digital_powerdown_running (stated at ff_hot) | at most 150 | met on the schematic |
| ss_1v95_0c | powerdown | digital_stopped_na | 0.870241 nA | digital_powerdown_stopped (stated at ff_hot) | at most 150 | met on the schematic |
| ss_1v95_0c | powerdown | total_na | 11.2187 nA | powerdown_total (stated at ff_hot) | at most 150 | met on the schematic |
| tt_1v80_0c | powerdown | ipd_na | 0.00823261 nA | powerdown (stated at ff_hot) | at most 150 | met on the schematic |
| tt_1v80_0c | powerdown | digital_running_na | 10.0839 nA | digital_powerdown_running (stated at ff_hot) | at most 150 | met on the schematic |
| tt_1v80_0c | powerdown | digital_stopped_na | 0.37781 nA | digital_powerdown_stopped (stated at ff_hot) | at most 150 | met on the schematic |
| tt_1v80_0c | powerdown | total_na | 10.0921 nA | powerdown_total (stated at ff_hot) | at most 150 | met on the schematic |
| tt_1v80_70c | powerdown | ipd_na | 0.0304021 nA | powerdown (stated at ff_hot) | at most 150 | met on the schematic |
| tt_1v80_70c | powerdown | digital_running_na | 10.6009 nA | digital_powerdown_running (stated at ff_hot) | at most 150 | met on the schematic |
| tt_1v80_70c | powerdown | digital_stopped_na | 0.588206 nA | digital_powerdown_stopped (stated at ff_hot) | at most 150 | met on the schematic |
| tt_1v80_70c | powerdown | total_na | 10.6313 nA | powerdown_total (stated at ff_hot) | at most 150 | met on the schematic |
| ss_low_rc | powerdown | ipd_na | 0.00544414 nA | powerdown (stated at ff_hot) | at most 150 | met on the schematic |
| ss_low_rc | powerdown | digital_running_na | 8.90082 nA | digital_powerdown_running (stated at ff_hot) | at most 150 | met on the schematic |
| ss_low_rc | powerdown | digital_stopped_na | 0.085056 nA | digital_powerdown_stopped (stated at ff_hot) | at most 150 | met on the schematic |
| ss_low_rc | powerdown | total_na | 8.90627 nA | powerdown_total (stated at ff_hot) | at most 150 | met on the schematic |
| ff_high_rc | powerdown | ipd_na | 0.0967796 nA | powerdown (stated at ff_hot) | at most 150 | met on the schematic |
| ff_high_rc | powerdown | digital_running_na | 16.7398 nA | digital_powerdown_running (stated at ff_hot) | at most 150 | met on the schematic |
| ff_high_rc | powerdown | digital_stopped_na | 5.11588 nA | digital_powerdown_stopped (stated at ff_hot) | at most 150 | met on the schematic |
| ff_high_rc | powerdown | total_na | 16.8365 nA | powerdown_total (stated at ff_hot) | at most 150 | met on the schematic |
| sf_cold | powerdown | ipd_na | 0.00237675 nA | powerdown (stated at ff_hot) | at most 150 | met on the schematic |
| sf_cold | powerdown | digital_running_na | 9.30039 nA | digital_powerdown_running (stated at ff_hot) | at most 150 | met on the schematic |
| sf_cold | powerdown | digital_stopped_na | 0.104784 nA | digital_powerdown_stopped (stated at ff_hot) | at most 150 | met on the schematic |
| sf_cold | powerdown | total_na | 9.30276 nA | powerdown_total (stated at ff_hot) | at most 150 | met on the schematic |
| fs_hot | powerdown | ipd_na | 0.261079 nA | powerdown (stated at ff_hot) | at most 150 | met on the schematic |
| fs_hot | powerdown | digital_running_na | 14.4906 nA | digital_powerdown_running (stated at ff_hot) | at most 150 | met on the schematic |
| fs_hot | powerdown | digital_stopped_na | 3.44845 nA | digital_powerdown_stopped (stated at ff_hot) | at most 150 | met on the schematic |
| fs_hot | powerdown | total_na | 14.7517 nA | powerdown_total (stated at ff_hot) | at most 150 | met on the schematic |

## startup

| Figure | ff_1v60_70c | ss_1v95_0c | tt_1v80_0c | tt_1v80_70c | ss_low_rc | ff_high_rc | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| branch_reference_us | 4.4787 | 4.9586 | 4.6451 | 4.7908 | 4.1756 | 5.2569 | 4.5402 | 4.8588 |
| branch_mirror_us | 4.787 | 5.0458 | 4.7951 | 5.1166 | 4.4319 | 5.6569 | 4.7124 | 5.1602 |
| branch_cascode_us | 5.187 | 5.4483 | 5.1362 | 5.5166 | 4.6593 | 5.8569 | 5.2103 | 5.5602 |
| branch_sink_reference_us | 7.787 | 7.5946 | 7.4724 | 8.5166 | 7.4924 | 8.0569 | 7.5853 | 8.4496 |
| branch_gate_line_us | 122.59 | 132.79 | 118.67 | 146.12 | 134.89 | 121.46 | 118.19 | 173.65 |
| branch_gate_line_inverting_us | 123.59 | 132.79 | 118.67 | 147.52 | 134.89 | 122.66 | 117.98 | 175.05 |
| branch_tail_us | 8.5869 | 9.5946 | 8.2724 | 8.1166 | 14.092 | 8.0569 | 26.585 | 8.0496 |
| settle_us | 123.59 | 132.79 | 118.67 | 147.52 | 134.89 | 122.66 | 118.19 | 175.05 |

| Crossing | Bench | Figure | Value | Row | Limit | Verdict |
|---|---|---|---|---|---|---|
| ff_1v60_70c | startup | settle_us | 123.587 us | startup | at most 200 | met on the schematic |
| ss_1v95_0c | startup | settle_us | 132.795 us | startup | at most 200 | met on the schematic |
| tt_1v80_0c | startup | settle_us | 118.672 us | startup | at most 200 | met on the schematic |
| tt_1v80_70c | startup | settle_us | 147.517 us | startup | at most 200 | met on the schematic |
| ss_low_rc | startup | settle_us | 134.892 us | startup | at most 200 | met on the schematic |
| ff_high_rc | startup | settle_us | 122.657 us | startup | at most 200 | met on the schematic |
| sf_cold | startup | settle_us | 118.185 us | startup | at most 200 | met on the schematic |
| fs_hot | startup | settle_us | 175.05 us | startup | at most 200 | met on the schematic |

## stability

| Figure | ff_1v60_70c | ss_1v95_0c | tt_1v80_0c | tt_1v80_70c | ss_low_rc | ff_high_rc | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| pm_amplify_deg | 98.614 | 100.89 | 100.38 | 99.158 | 99.804 | 99.581 | 100.29 | 99.14 |
| pm_settle_deg | 53.925 | 72.296 | 64.375 | 60.407 | 61.888 | 67.009 | 69.459 | 60.19 |

| Crossing | Bench | Figure | Value | Row | Limit | Verdict |
|---|---|---|---|---|---|---|
| ff_1v60_70c | stability | pm_amplify_deg | 98.614 deg | stability_amplify | at least 45 | met on the schematic |
| ff_1v60_70c | stability | pm_settle_deg | 53.9249 deg | stability_settle | at least 45 | met on the schematic |
| ss_1v95_0c | stability | pm_amplify_deg | 100.888 deg | stability_amplify | at least 45 | met on the schematic |
| ss_1v95_0c | stability | pm_settle_deg | 72.2964 deg | stability_settle | at least 45 | met on the schematic |
| tt_1v80_0c | stability | pm_amplify_deg | 100.376 deg | stability_amplify | at least 45 | met on the schematic |
| tt_1v80_0c | stability | pm_settle_deg | 64.3751 deg | stability_settle | at least 45 | met on the schematic |
| tt_1v80_70c | stability | pm_amplify_deg | 99.1578 deg | stability_amplify | at least 45 | met on the schematic |
| tt_1v80_70c | stability | pm_settle_deg | 60.4071 deg | stability_settle | at least 45 | met on the schematic |
| ss_low_rc | stability | pm_amplify_deg | 99.8042 deg | stability_amplify | at least 45 | met on the schematic |
| ss_low_rc | stability | pm_settle_deg | 61.8875 deg | stability_settle | at least 45 | met on the schematic |
| ff_high_rc | stability | pm_amplify_deg | 99.5811 deg | stability_amplify | at least 45 | met on the schematic |
| ff_high_rc | stability | pm_settle_deg | 67.0093 deg | stability_settle | at least 45 | met on the schematic |
| sf_cold | stability | pm_amplify_deg | 100.292 deg | stability_amplify | at least 45 | met on the schematic |
| sf_cold | stability | pm_settle_deg | 69.4589 deg | stability_settle | at least 45 | met on the schematic |
| fs_hot | stability | pm_amplify_deg | 99.1404 deg | stability_amplify | at least 45 | met on the schematic |
| fs_hot | stability | pm_settle_deg | 60.1895 deg | stability_settle | at least 45 | met on the schematic |

## ac

| Figure | ff_1v60_70c | ss_1v95_0c | tt_1v80_0c | tt_1v80_70c | ss_low_rc | ff_high_rc | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| xp_offset_mv | 8.2421e-05 | 7.6453e-05 | 0.00030308 | 1.9994e-05 | 3.9025e-05 | 5.5385e-05 | 0.00014968 | 1.3935e-05 |
| xn_offset_mv | 0.0059654 | 0.0875 | 0.069452 | 0.045027 | 0.1121 | 0.0042243 | 0.037806 | 0.070545 |
| out_offset_mv | 0.0077287 | 0.12493 | 0.11613 | 0.053589 | 0.16051 | 0.005602 | 0.091294 | 0.078563 |
| gate_p_mv | 146.4 | 324.49 | 332.95 | 140.99 | 324.87 | 146.56 | 420.78 | 57.287 |
| gate_n_mv | 146.4 | 324.56 | 333.02 | 140.96 | 324.95 | 146.55 | 420.83 | 57.244 |
| gain_db | 39.982 | 39.991 | 39.989 | 39.988 | 39.985 | 39.987 | 39.982 | 39.981 |
| f_low_hz | 0.29422 | 0.074893 | 0.13733 | 0.15801 | 0.098647 | 0.2272 | 0.29772 | 0.087465 |
| f_high_hz | 6643.1 | 5882.4 | 6538.5 | 5977.1 | 7296.7 | 5344.8 | 6491.3 | 5943.1 |

| Crossing | Bench | Figure | Value | Row | Limit | Verdict |
|---|---|---|---|---|---|---|
| ff_1v60_70c | ac | gain_db | 39.9817 dB | gain | at least 39, at most 41 | met on the schematic |
| ff_1v60_70c | ac | f_low_hz | 0.294222 Hz | band_low | at most 1 | met on the schematic |
| ff_1v60_70c | ac | f_high_hz | 6643.14 Hz | band_high | at least 1000 | met on the schematic |
| ff_1v60_70c | ac | xp_offset_mv | 8.24208e-05 mV | offset_xp | at most 20 | met on the schematic |
| ff_1v60_70c | ac | xn_offset_mv | 0.00596545 mV | offset_xn | at most 20 | met on the schematic |
| ss_1v95_0c | ac | gain_db | 39.9909 dB | gain | at least 39, at most 41 | met on the schematic |
| ss_1v95_0c | ac | f_low_hz | 0.074893 Hz | band_low | at most 1 | met on the schematic |
| ss_1v95_0c | ac | f_high_hz | 5882.42 Hz | band_high | at least 1000 | met on the schematic |
| ss_1v95_0c | ac | xp_offset_mv | 7.64527e-05 mV | offset_xp | at most 20 | met on the schematic |
| ss_1v95_0c | ac | xn_offset_mv | 0.0875005 mV | offset_xn | at most 20 | met on the schematic |
| tt_1v80_0c | ac | gain_db | 39.9893 dB | gain | at least 39, at most 41 | met on the schematic |
| tt_1v80_0c | ac | f_low_hz | 0.137326 Hz | band_low | at most 1 | met on the schematic |
| tt_1v80_0c | ac | f_high_hz | 6538.53 Hz | band_high | at least 1000 | met on the schematic |
| tt_1v80_0c | ac | xp_offset_mv | 0.000303084 mV | offset_xp | at most 20 | met on the schematic |
| tt_1v80_0c | ac | xn_offset_mv | 0.069452 mV | offset_xn | at most 20 | met on the schematic |
| tt_1v80_70c | ac | gain_db | 39.9878 dB | gain | at least 39, at most 41 | met on the schematic |
| tt_1v80_70c | ac | f_low_hz | 0.158008 Hz | band_low | at most 1 | met on the schematic |
| tt_1v80_70c | ac | f_high_hz | 5977.09 Hz | band_high | at least 1000 | met on the schematic |
| tt_1v80_70c | ac | xp_offset_mv | 1.99945e-05 mV | offset_xp | at most 20 | met on the schematic |
| tt_1v80_70c | ac | xn_offset_mv | 0.0450268 mV | offset_xn | at most 20 | met on the schematic |
| ss_low_rc | ac | gain_db | 39.985 dB | gain | at least 39, at most 41 | met on the schematic |
| ss_low_rc | ac | f_low_hz | 0.0986469 Hz | band_low | at most 1 | met on the schematic |
| ss_low_rc | ac | f_high_hz | 7296.68 Hz | band_high | at least 1000 | met on the schematic |
| ss_low_rc | ac | xp_offset_mv | 3.90251e-05 mV | offset_xp | at most 20 | met on the schematic |
| ss_low_rc | ac | xn_offset_mv | 0.112097 mV | offset_xn | at most 20 | met on the schematic |
| ff_high_rc | ac | gain_db | 39.9872 dB | gain | at least 39, at most 41 | met on the schematic |
| ff_high_rc | ac | f_low_hz | 0.227203 Hz | band_low | at most 1 | met on the schematic |
| ff_high_rc | ac | f_high_hz | 5344.82 Hz | band_high | at least 1000 | met on the schematic |
| ff_high_rc | ac | xp_offset_mv | 5.53854e-05 mV | offset_xp | at most 20 | met on the schematic |
| ff_high_rc | ac | xn_offset_mv | 0.0042243 mV | offset_xn | at most 20 | met on the schematic |
| sf_cold | ac | gain_db | 39.9819 dB | gain | at least 39, at most 41 | met on the schematic |
| sf_cold | ac | f_low_hz | 0.297721 Hz | band_low | at most 1 | met on the schematic |
| sf_cold | ac | f_high_hz | 6491.33 Hz | band_high | at least 1000 | met on the schematic |
| sf_cold | ac | xp_offset_mv | 0.000149683 mV | offset_xp | at most 20 | met on the schematic |
| sf_cold | ac | xn_offset_mv | 0.0378061 mV | offset_xn | at most 20 | met on the schematic |
| fs_hot | ac | gain_db | 39.9806 dB | gain | at least 39, at most 41 | met on the schematic |
| fs_hot | ac | f_low_hz | 0.0874654 Hz | band_low | at most 1 | met on the schematic |
| fs_hot | ac | f_high_hz | 5943.05 Hz | band_high | at least 1000 | met on the schematic |
| fs_hot | ac | xp_offset_mv | 1.3935e-05 mV | offset_xp | at most 20 | met on the schematic |
| fs_hot | ac | xn_offset_mv | 0.0705446 mV | offset_xn | at most 20 | met on the schematic |

## noise

| Figure | ff_1v60_70c | ss_1v95_0c | tt_1v80_0c | tt_1v80_70c | ss_low_rc | ff_high_rc | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| noise_uvrms | 3.4478 | 3.164 | 3.1656 | 3.4307 | 3.1692 | 3.4291 | 3.1583 | 3.4445 |

| Crossing | Bench | Figure | Value | Row | Limit | Verdict |
|---|---|---|---|---|---|---|
| ff_1v60_70c | noise | noise_uvrms | 3.44777 uVrms | noise | at most 6 | met on the schematic |
| ff_1v60_70c | noise | noise_uvrms | 3.44777 uVrms | noise_stretch | at most 3.5 | met on the schematic (stretch) |
| ss_1v95_0c | noise | noise_uvrms | 3.16398 uVrms | noise | at most 6 | met on the schematic |
| ss_1v95_0c | noise | noise_uvrms | 3.16398 uVrms | noise_stretch | at most 3.5 | met on the schematic (stretch) |
| tt_1v80_0c | noise | noise_uvrms | 3.16558 uVrms | noise | at most 6 | met on the schematic |
| tt_1v80_0c | noise | noise_uvrms | 3.16558 uVrms | noise_stretch | at most 3.5 | met on the schematic (stretch) |
| tt_1v80_70c | noise | noise_uvrms | 3.43074 uVrms | noise | at most 6 | met on the schematic |
| tt_1v80_70c | noise | noise_uvrms | 3.43074 uVrms | noise_stretch | at most 3.5 | met on the schematic (stretch) |
| ss_low_rc | noise | noise_uvrms | 3.16915 uVrms | noise | at most 6 | met on the schematic |
| ss_low_rc | noise | noise_uvrms | 3.16915 uVrms | noise_stretch | at most 3.5 | met on the schematic (stretch) |
| ff_high_rc | noise | noise_uvrms | 3.42913 uVrms | noise | at most 6 | met on the schematic |
| ff_high_rc | noise | noise_uvrms | 3.42913 uVrms | noise_stretch | at most 3.5 | met on the schematic (stretch) |
| sf_cold | noise | noise_uvrms | 3.15829 uVrms | noise | at most 6 | met on the schematic |
| sf_cold | noise | noise_uvrms | 3.15829 uVrms | noise_stretch | at most 3.5 | met on the schematic (stretch) |
| fs_hot | noise | noise_uvrms | 3.44446 uVrms | noise | at most 6 | met on the schematic |
| fs_hot | noise | noise_uvrms | 3.44446 uVrms | noise_stretch | at most 3.5 | met on the schematic (stretch) |

## cmrr

| Figure | ff_1v60_70c | ss_1v95_0c | tt_1v80_0c | tt_1v80_70c | ss_low_rc | ff_high_rc | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| cmrr_db | 114.82 | 122.24 | 125.11 | 120.59 | 91.439 | 109.76 | 87.616 | 85.981 |

| Crossing | Bench | Figure | Value | Row | Limit | Verdict |
|---|---|---|---|---|---|---|
| ff_1v60_70c | cmrr | cmrr_db | 114.819 dB | cmrr | at least 80 | met on the schematic |
| ss_1v95_0c | cmrr | cmrr_db | 122.238 dB | cmrr | at least 80 | met on the schematic |
| tt_1v80_0c | cmrr | cmrr_db | 125.113 dB | cmrr | at least 80 | met on the schematic |
| tt_1v80_70c | cmrr | cmrr_db | 120.589 dB | cmrr | at least 80 | met on the schematic |
| ss_low_rc | cmrr | cmrr_db | 91.4389 dB | cmrr | at least 80 | met on the schematic |
| ff_high_rc | cmrr | cmrr_db | 109.762 dB | cmrr | at least 80 | met on the schematic |
| sf_cold | cmrr | cmrr_db | 87.6159 dB | cmrr | at least 80 | met on the schematic |
| fs_hot | cmrr | cmrr_db | 85.9811 dB | cmrr | at least 80 | met on the schematic |

## detector

| Figure | ff_1v60_70c | ss_1v95_0c | tt_1v80_0c | tt_1v80_70c | ss_low_rc | ff_high_rc | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| low_rise | 0.16079 | 0.1516 | 0.14084 | 0.17685 | 0.1524 | 0.16086 | 0.12275 | 0.19401 |
| high_rise | 1.4466 | 1.8085 | 1.6701 | 1.634 | 1.4558 | 1.7991 | 1.4914 | 1.764 |
| high_fall | 1.4141 | 1.78 | 1.6429 | 1.5998 | 1.4292 | 1.764 | 1.4652 | 1.7272 |
| low_fall | 0.13674 | 0.12578 | 0.11681 | 0.15277 | 0.12738 | 0.13634 | 0.10059 | 0.16802 |
| low_threshold_rise_v | 0.16079 | 0.1516 | 0.14084 | 0.17685 | 0.1524 | 0.16086 | 0.12275 | 0.19401 |
| low_threshold_fall_v | 0.13674 | 0.12578 | 0.11681 | 0.15277 | 0.12738 | 0.13634 | 0.10059 | 0.16802 |
| high_threshold_rise_v | 1.4466 | 1.8085 | 1.6701 | 1.634 | 1.4558 | 1.7991 | 1.4914 | 1.764 |
| high_threshold_fall_v | 1.4141 | 1.78 | 1.6429 | 1.5998 | 1.4292 | 1.764 | 1.4652 | 1.7272 |
| low_threshold_v | 0.16079 | 0.1516 | 0.14084 | 0.17685 | 0.1524 | 0.16086 | 0.12275 | 0.19401 |
| low_floor_v | 0.13674 | 0.12578 | 0.11681 | 0.15277 | 0.12738 | 0.13634 | 0.10059 | 0.16802 |
| high_threshold_v | 1.4141 | 1.78 | 1.6429 | 1.5998 | 1.4292 | 1.764 | 1.4652 | 1.7272 |
| high_margin_v | 0.15343 | 0.14146 | 0.12986 | 0.16598 | 0.14422 | 0.15093 | 0.10862 | 0.18603 |
| low_band_start | 0.16022 | 0.15081 | 0.14017 | 0.1764 | 0.15188 | 0.16037 | 0.12228 | 0.19326 |
| low_band_end | 0.16085 | 0.15167 | 0.1409 | 0.17692 | 0.15245 | 0.16096 | 0.12285 | 0.19409 |
| high_band_start | 1.4446 | 1.8067 | 1.6686 | 1.6319 | 1.4545 | 1.7965 | 1.4901 | 1.7613 |
| high_band_end | 1.4471 | 1.8091 | 1.6707 | 1.6347 | 1.4562 | 1.7998 | 1.4918 | 1.7647 |
| low_band_mv | 0.6302 | 0.8616 | 0.7322 | 0.5237 | 0.57 | 0.5882 | 0.5703 | 0.8291 |
| high_band_mv | 2.457 | 2.463 | 2.145 | 2.731 | 1.752 | 3.253 | 1.752 | 3.399 |
| high_a_vds | 1.3782 | 1.3966 | 1.3377 | 1.4892 | 1.0484 | 1.7264 | 0.99086 | 1.7917 |
| high_a_vs | 0.92517 | 1.1222 | 1.0236 | 1.0653 | 0.81712 | 1.2286 | 0.90148 | 1.1438 |
| high_headroom_v | 0.45303 | 0.27436 | 0.31409 | 0.42398 | 0.23127 | 0.49772 | 0.089382 | 0.6479 |
| ovl_bottom_v | 1.6 | 1.95 | 1.8 | 1.8 | 1.6 | 1.95 | 1.6 | 1.95 |
| ovl_middle_v | 8.2204e-05 | -8.0847e-05 | -7.592e-05 | -9.2372e-05 | -8.3595e-05 | 8.5254e-05 | -4.7339e-05 | 9.6686e-05 |
| ovl_top_v | 1.6 | 1.95 | 1.8 | 1.8 | 1.6 | 1.95 | 1.6 | 1.95 |
| ovl_return_v | 0.00018467 | -4.1406e-05 | -0.00012029 | -0.00014269 | -0.0001264 | 0.0001969 | -0.00011407 | -0.00034788 |
| sweep_min | -1.0735e-06 | -1.8022e-06 | -9.9214e-07 | -1.614e-06 | -2.5672e-07 | -3.2937e-06 | -3.7045e-07 | -3.8992e-06 |
| bottom_avg | -1.9032e-07 | -1.8447e-07 | -1.8573e-07 | -1.913e-07 | -1.8089e-07 | -1.9339e-07 | -1.8113e-07 | -1.9394e-07 |
| top_avg | -1.4649e-07 | -1.4286e-07 | -1.4357e-07 | -1.4749e-07 | -1.3936e-07 | -1.4949e-07 | -1.3973e-07 | -1.495e-07 |
| sweep_peak_ua | 1.0735 | 1.8022 | 0.99214 | 1.614 | 0.25672 | 3.2937 | 0.37045 | 3.8992 |
| overload_bottom_ua | 0.19032 and 7 more | 0.18447 and 7 more | 0.18573 and 7 more | 0.1913 and 7 more | 0.18089 and 7 more | 0.19339 and 7 more | 0.18113 and 7 more | 0.19394 and 7 more |

| Crossing | Bench | Figure | Value | Row | Limit | Verdict |
|---|---|---|---|---|---|---|
| ff_1v60_70c | detector | low_threshold_v | 0.1607912 V | detector_low_window | at most 0.25 | met on the schematic |
| ff_1v60_70c | detector | low_floor_v | 0.1367388 V | detector_low_floor | at least 0.06 | met on the schematic |
| ff_1v60_70c | detector | high_threshold_v | 1.4141 V | detector_high_window | at least 1 | met on the schematic |
| ff_1v60_70c | detector | high_margin_v | 0.153426 V | detector_high_floor | at least 0.06 | met on the schematic |
| ff_1v60_70c | detector | supply_ua | 0.1443136 uA | detector_supply | at most 0.3 | met on the schematic |
| ss_1v95_0c | detector | low_threshold_v | 0.1515988 V | detector_low_window | at most 0.25 | met on the schematic |
| ss_1v95_0c | detector | low_floor_v | 0.1257775 V | detector_low_floor | at least 0.06 | met on the schematic |
| ss_1v95_0c | detector | high_threshold_v | 1.779999 V | detector_high_window | at least 1 | met on the schematic |
| ss_1v95_0c | detector | high_margin_v | 0.141462 V | detector_high_floor | at least 0.06 | met on the schematic |
| ss_1v95_0c | detector | supply_ua | 0.1402892 uA | detector_supply | at most 0.3 | met on the schematic |
| tt_1v80_0c | detector | low_threshold_v | 0.1408426 V | detector_low_window | at most 0.25 | met on the schematic |
| tt_1v80_0c | detector | low_floor_v | 0.1168105 V | detector_low_floor | at least 0.06 | met on the schematic |
| tt_1v80_0c | detector | high_threshold_v | 1.64295 V | detector_high_window | at least 1 | met on the schematic |
| tt_1v80_0c | detector | high_margin_v | 0.129859 V | detector_high_floor | at least 0.06 | met on the schematic |
| tt_1v80_0c | detector | supply_ua | 0.1410597 uA | detector_supply | at most 0.3 | met on the schematic |
| tt_1v80_70c | detector | low_threshold_v | 0.1768451 V | detector_low_window | at most 0.25 | met on the schematic |
| tt_1v80_70c | detector | low_floor_v | 0.1527722 V | detector_low_floor | at least 0.06 | met on the schematic |
| tt_1v80_70c | detector | high_threshold_v | 1.59975 V | detector_high_window | at least 1 | met on the schematic |
| tt_1v80_70c | detector | high_margin_v | 0.165979 V | detector_high_floor | at least 0.06 | met on the schematic |
| tt_1v80_70c | detector | supply_ua | 0.1452961 uA | detector_supply | at most 0.3 | met on the schematic |
| ss_low_rc | detector | low_threshold_v | 0.1523983 V | detector_low_window | at most 0.25 | met on the schematic |
| ss_low_rc | detector | low_floor_v | 0.1273821 V | detector_low_floor | at least 0.06 | met on the schematic |
| ss_low_rc | detector | high_threshold_v | 1.4292 V | detector_high_window | at least 1 | met on the schematic |
| ss_low_rc | detector | high_margin_v | 0.144225 V | detector_high_floor | at least 0.06 | met on the schematic |
| ss_low_rc | detector | supply_ua | 0.136807 uA | detector_supply | at most 0.3 | met on the schematic |
| ff_high_rc | detector | low_threshold_v | 0.1608637 V | detector_low_window | at most 0.25 | met on the schematic |
| ff_high_rc | detector | low_floor_v | 0.1363368 V | detector_low_floor | at least 0.06 | met on the schematic |
| ff_high_rc | detector | high_threshold_v | 1.763951 V | detector_high_window | at least 1 | met on the schematic |
| ff_high_rc | detector | high_margin_v | 0.150928 V | detector_high_floor | at least 0.06 | met on the schematic |
| ff_high_rc | detector | supply_ua | 0.1473039 uA | detector_supply | at most 0.3 | met on the schematic |
| sf_cold | detector | low_threshold_v | 0.1227538 V | detector_low_window | at most 0.25 | met on the schematic |
| sf_cold | detector | low_floor_v | 0.1005934 V | detector_low_floor | at least 0.06 | met on the schematic |
| sf_cold | detector | high_threshold_v | 1.4652 V | detector_high_window | at least 1 | met on the schematic |
| sf_cold | detector | high_margin_v | 0.108621 V | detector_high_floor | at least 0.06 | met on the schematic |
| sf_cold | detector | supply_ua | 0.1374091 uA | detector_supply | at most 0.3 | met on the schematic |
| fs_hot | detector | low_threshold_v | 0.1940135 V | detector_low_window | at most 0.25 | met on the schematic |
| fs_hot | detector | low_floor_v | 0.1680158 V | detector_low_floor | at least 0.06 | met on the schematic |
| fs_hot | detector | high_threshold_v | 1.727152 V | detector_high_window | at least 1 | met on the schematic |
| fs_hot | detector | high_margin_v | 0.18603 V | detector_high_floor | at least 0.06 | met on the schematic |
| fs_hot | detector | supply_ua | 0.1473547 uA | detector_supply | at most 0.3 | met on the schematic |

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
| parked_ibank | 3.2359e-12 | 5.2123e-13 | 4.4934e-13 | 3.3865e-12 | 5.4297e-14 | 6.4192e-12 | 1.1877e-13 | 4.2835e-12 |
| parked_vbp | 1.6 | 1.95 | 1.8 | 1.8 | 1.6 | 1.95 | 1.6 | 1.95 |
| parked_vcp | 3.7781e-09 | 2.4476e-11 | 6.6355e-12 | 3.8406e-09 | 2.0341e-12 | 3.1249e-09 | 1.2086e-12 | 3.7879e-09 |
| parked_vbn | 1.2672e-17 | -6.6299e-18 | -3.7303e-18 | -1.7463e-17 | -7.8187e-18 | -6.6987e-18 | -1.8442e-15 | 1.0557e-17 |
| ipd_bank_na | 0.0032359 | 0.00052123 | 0.00044934 | 0.0033865 | 5.4297e-05 | 0.0064192 | 0.00011877 | 0.0042835 |
| final_tail_ua | 3.9639 | 3.9605 | 3.961 | 3.9636 | 3.9593 | 3.9637 | 3.9595 | 3.9639 |
| final_load_ua | 2.974 | 2.9717 | 2.9721 | 2.9737 | 2.9709 | 2.9736 | 2.9712 | 2.9738 |
| final_reference_ua | 0.99165 | 0.99056 | 0.99096 | 0.99121 | 0.99121 | 0.99094 | 0.99124 | 0.99093 |
| final_vbp_branch_ua | 0.99159 | 0.99061 | 0.99094 | 0.99128 | 0.9909 | 0.99108 | 0.99102 | 0.9911 |
| final_vcp_branch_ua | 1.0046 | 1.0102 | 1.0071 | 1.0079 | 1.0014 | 1.0102 | 0.99515 | 1.0141 |
| final_vcp_diode_ua | 1.0046 | 1.0102 | 1.0071 | 1.0079 | 1.0014 | 1.0102 | 0.99515 | 1.0141 |
| settle_tail_us | 3.6383 | 4.0773 | 3.8417 | 3.8534 | 3.6106 | 4.271 | 3.8672 | 3.9848 |
| settle_load_us | 3.6383 | 4.0773 | 3.8417 | 3.8534 | 3.6106 | 4.271 | 3.8672 | 3.9848 |
| settle_reference_us | 3.6383 | 4.0773 | 3.8417 | 3.8534 | 3.6106 | 4.271 | 3.6672 | 3.9848 |
| settle_vbp_branch_us | 3.6383 | 4.0773 | 3.8417 | 3.8534 | 3.6106 | 4.271 | 3.6672 | 3.9848 |
| settle_vcp_branch_us | 3.6383 | 4.0773 | 3.8417 | 3.8534 | 3.4106 | 4.071 | 3.6672 | 3.9848 |
| settle_vcp_diode_us | 3.6383 | 4.0773 | 3.8417 | 3.8534 | 3.4106 | 4.271 | 3.6672 | 3.9848 |
| settle_us | 3.6383 | 4.0773 | 3.8417 | 3.8534 | 3.6106 | 4.271 | 3.8672 | 3.9848 |

## feedback_dc

This block bench has no row, so its figures get no verdict.

| Figure | ff_1v60_70c | ss_1v95_0c | tt_1v80_0c | tt_1v80_70c | ss_low_rc | ff_high_rc | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| offset_p_mv | 1.1314e-05 | 0.00039371 | -0.00030706 | 6.1042e-05 | -8.1251e-05 | 5.5102e-05 | -9.6226e-05 | -8.3218e-05 |
| offset_n_mv | -0.00022571 | 4.7021e-05 | 0.00078631 | 0.0013806 | 0.00083436 | 0.0034356 | -0.00019634 | 0.0010317 |
| leak_p_fa | 1.6105e-05 | 0.00012282 | 9.5793e-05 | 8.6892e-05 | 2.5348e-05 | 7.8436e-05 | 3.0019e-05 | 0.00011846 |
| leak_n_fa | 1.6105e-05 | 0.00012282 | 9.5793e-05 | 8.6894e-05 | 2.5347e-05 | 7.8441e-05 | 3.0019e-05 | 0.00011846 |
| vsg_p_mv | 145.85 | 321.17 | 331.16 | 139.31 | 321.55 | 146.01 | 420.93 | 53.669 |
| vsg_n_mv | 145.85 | 321.17 | 331.16 | 139.09 | 321.55 | 146.01 | 420.93 | 53.668 |
| cin_ff | 34927 | 45451 | 40000 | 40000 | 34927 | 45451 | 40000 | 40000 |
| cf_ff | 349.27 | 454.51 | 400 | 400 | 349.27 | 454.51 | 400 | 400 |
| ratio | 100 | 100 | 100 | 100 | 100 | 100 | 100 | 100 |
| f_low_hz | 0.29037 | 0.06632 | 0.12902 | 0.14948 | 0.087428 | 0.22379 | 0.30023 | 0.077525 |
| gmid | 39.995 | 40.001 | 40.001 | 39.999 | 40.002 | 39.997 | 39.997 | 40 |
| r_tohm | 1.5754 | 5.3102 | 3.0982 | 2.674 | 5.2353 | 1.5675 | 1.3318 | 5.1558 |
| f_low_calc_hz | 0.28924 | 0.065942 | 0.12843 | 0.1488 | 0.08704 | 0.22339 | 0.29876 | 0.077173 |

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
| low_rise | 0.16079 | 0.1516 | 0.14084 | 0.17685 | 0.1524 | 0.16086 | 0.12275 | 0.19401 |
| high_rise | 1.4466 | 1.8085 | 1.6701 | 1.634 | 1.4558 | 1.7991 | 1.4914 | 1.764 |
| high_fall | 1.4141 | 1.78 | 1.6429 | 1.5998 | 1.4292 | 1.764 | 1.4652 | 1.7272 |
| low_fall | 0.13674 | 0.12578 | 0.11681 | 0.15277 | 0.12738 | 0.13634 | 0.10059 | 0.16802 |
| low_threshold_rise_v | 0.16079 | 0.1516 | 0.14084 | 0.17685 | 0.1524 | 0.16086 | 0.12275 | 0.19401 |
| low_threshold_fall_v | 0.13674 | 0.12578 | 0.11681 | 0.15277 | 0.12738 | 0.13634 | 0.10059 | 0.16802 |
| high_threshold_rise_v | 1.4466 | 1.8085 | 1.6701 | 1.634 | 1.4558 | 1.7991 | 1.4914 | 1.764 |
| high_threshold_fall_v | 1.4141 | 1.78 | 1.6429 | 1.5998 | 1.4292 | 1.764 | 1.4652 | 1.7272 |
| low_threshold_v | 0.16079 | 0.1516 | 0.14084 | 0.17685 | 0.1524 | 0.16086 | 0.12275 | 0.19401 |
| low_floor_v | 0.13674 | 0.12578 | 0.11681 | 0.15277 | 0.12738 | 0.13634 | 0.10059 | 0.16802 |
| high_threshold_v | 1.4141 | 1.78 | 1.6429 | 1.5998 | 1.4292 | 1.764 | 1.4652 | 1.7272 |
| high_margin_v | 0.15343 | 0.14146 | 0.12986 | 0.16598 | 0.14422 | 0.15093 | 0.10862 | 0.18603 |
| low_band_start | 0.16022 | 0.15081 | 0.14017 | 0.1764 | 0.15188 | 0.16037 | 0.12228 | 0.19326 |
| low_band_end | 0.16085 | 0.15167 | 0.1409 | 0.17692 | 0.15245 | 0.16096 | 0.12285 | 0.19409 |
| high_band_start | 1.4446 | 1.8067 | 1.6686 | 1.6319 | 1.4545 | 1.7965 | 1.4901 | 1.7613 |
| high_band_end | 1.4471 | 1.8091 | 1.6707 | 1.6347 | 1.4562 | 1.7998 | 1.4918 | 1.7647 |
| low_band_mv | 0.6302 | 0.8616 | 0.7322 | 0.5237 | 0.57 | 0.5882 | 0.5703 | 0.8291 |
| high_band_mv | 2.457 | 2.463 | 2.145 | 2.731 | 1.752 | 3.253 | 1.752 | 3.399 |
| high_a_vds | 1.3782 | 1.3966 | 1.3377 | 1.4892 | 1.0484 | 1.7264 | 0.99086 | 1.7917 |
| high_a_vs | 0.92517 | 1.1222 | 1.0236 | 1.0653 | 0.81712 | 1.2286 | 0.90148 | 1.1438 |
| high_headroom_v | 0.45303 | 0.27436 | 0.31409 | 0.42398 | 0.23127 | 0.49772 | 0.089382 | 0.6479 |
| ovl_bottom_v | 1.6 | 1.95 | 1.8 | 1.8 | 1.6 | 1.95 | 1.6 | 1.95 |
| ovl_middle_v | 8.2204e-05 | -8.0847e-05 | -7.592e-05 | -9.2372e-05 | -8.3595e-05 | 8.5254e-05 | -4.7339e-05 | 9.6686e-05 |
| ovl_top_v | 1.6 | 1.95 | 1.8 | 1.8 | 1.6 | 1.95 | 1.6 | 1.95 |
| ovl_return_v | 0.00018467 | -4.1406e-05 | -0.00012029 | -0.00014269 | -0.0001264 | 0.0001969 | -0.00011407 | -0.00034788 |
| sweep_min | -1.0735e-06 | -1.8022e-06 | -9.9214e-07 | -1.614e-06 | -2.5672e-07 | -3.2937e-06 | -3.7045e-07 | -3.8992e-06 |
| bottom_avg | -1.9032e-07 | -1.8447e-07 | -1.8573e-07 | -1.913e-07 | -1.8089e-07 | -1.9339e-07 | -1.8113e-07 | -1.9394e-07 |
| top_avg | -1.4649e-07 | -1.4286e-07 | -1.4357e-07 | -1.4749e-07 | -1.3936e-07 | -1.4949e-07 | -1.3973e-07 | -1.495e-07 |
| sweep_peak_ua | 1.0735 | 1.8022 | 0.99214 | 1.614 | 0.25672 | 3.2937 | 0.37045 | 3.8992 |
| overload_bottom_ua | 0.19032 and 7 more | 0.18447 and 7 more | 0.18573 and 7 more | 0.1913 and 7 more | 0.18089 and 7 more | 0.19339 and 7 more | 0.18113 and 7 more | 0.19394 and 7 more |
