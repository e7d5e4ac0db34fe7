# Crossings

The sign-off corners hold supply, temperature, process and passives together (tt; ss_cold at 1.6 V and 0 C with high resistance and capacitance; ff_hot at 1.95 V and 70 C with low). Before the corners count as closed, every block bench and the channel's short benches also run once at the crossings of those ranges listed below. The crossings are not part of CI, and their figures are from the schematic, because the core has no layout yet.

You run them with `make crossings`, which calls `tools/crossings.py`. Each run is `signoff sim` on `benches/crossings.toml` or `benches/blocks/crossings.toml` with one thread, no mismatch samples and its own folder under `build/crossings/`, where its log, deck and `spec/` tables stay. The verdicts below are signoff's own, read from each run's `spec/table.md` and `spec/values.csv`. Signoff judges every row at the crossing it is given, also a row that the specification states at one corner only; such a row is marked with its own corner.

This page was written on 2026-12-25 from commit dc6f39b. The 128 runs took 5.7 minutes of wall time, 2 at once.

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
| ff_1v60_70c | noise | noise_uvrms | 3.51162 uVrms | noise_stretch | at most 3.5 | missed on the schematic (stretch) |
| fs_hot | cmrr | cmrr_db | 78.0447 dB | cmrr | at least 80 | missed on the schematic |

## wakeup

| Figure | ff_1v60_70c | ss_1v95_0c | tt_1v80_0c | tt_1v80_70c | ss_low_rc | ff_high_rc | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| ready_first | 0.00062036 | 0.00062036 | 0.00062036 | 0.00062036 | 0.00062036 | 0.00062036 | 0.00062036 | 0.00062036 |
| ready_second | 0.0048623 | 0.0048623 | 0.0048623 | 0.0048623 | 0.0048623 | 0.0048623 | 0.0048623 | 0.0048623 |
| ready_ms | 0.52036..0.5423 | 0.52036..0.5423 | 0.52036..0.5423 | 0.52036..0.5423 | 0.52036..0.5423 | 0.52036..0.5423 | 0.52036..0.5423 | 0.52036..0.5423 |
| wakeup_ms | 0.006554..0.0067472 | 0.007944..0.008044 | 0.0068648..0.0072473 | 0.0070932..0.0071504 | 0.0079696..0.0083224 | 0.0060305..0.006053 | 0.010784..0.01113 | 0.0069732..0.0070071 |

| Crossing | Bench | Figure | Value | Row | Limit | Verdict |
|---|---|---|---|---|---|---|
| ff_1v60_70c | wakeup | wakeup_ms | 0.00674724 ms | wakeup | at most 2 | met on the schematic |
| ff_1v60_70c | wakeup | wakeup_ms | 0.00655399 ms | wakeup | at most 2 | met on the schematic |
| ss_1v95_0c | wakeup | wakeup_ms | 0.00794402 ms | wakeup | at most 2 | met on the schematic |
| ss_1v95_0c | wakeup | wakeup_ms | 0.00804404 ms | wakeup | at most 2 | met on the schematic |
| tt_1v80_0c | wakeup | wakeup_ms | 0.00724726 ms | wakeup | at most 2 | met on the schematic |
| tt_1v80_0c | wakeup | wakeup_ms | 0.00686483 ms | wakeup | at most 2 | met on the schematic |
| tt_1v80_70c | wakeup | wakeup_ms | 0.00709318 ms | wakeup | at most 2 | met on the schematic |
| tt_1v80_70c | wakeup | wakeup_ms | 0.00715042 ms | wakeup | at most 2 | met on the schematic |
| ss_low_rc | wakeup | wakeup_ms | 0.00832244 ms | wakeup | at most 2 | met on the schematic |
| ss_low_rc | wakeup | wakeup_ms | 0.00796964 ms | wakeup | at most 2 | met on the schematic |
| ff_high_rc | wakeup | wakeup_ms | 0.00603052 ms | wakeup | at most 2 | met on the schematic |
| ff_high_rc | wakeup | wakeup_ms | 0.00605303 ms | wakeup | at most 2 | met on the schematic |
| sf_cold | wakeup | wakeup_ms | 0.0111302 ms | wakeup | at most 2 | met on the schematic |
| sf_cold | wakeup | wakeup_ms | 0.010784 ms | wakeup | at most 2 | met on the schematic |
| fs_hot | wakeup | wakeup_ms | 0.00700707 ms | wakeup | at most 2 | met on the schematic |
| fs_hot | wakeup | wakeup_ms | 0.00697316 ms | wakeup | at most 2 | met on the schematic |

## power

| Figure | ff_1v60_70c | ss_1v95_0c | tt_1v80_0c | tt_1v80_70c | ss_low_rc | ff_high_rc | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| ready_time | 0.00062036 | 0.00062036 | 0.00062036 | 0.00062036 | 0.00062036 | 0.00062036 | 0.00062036 | 0.00062036 |
| analog_current | -8.9953e-06 | -9.0166e-06 | -9.0131e-06 | -8.9937e-06 | -9.002e-06 | -8.9995e-06 | -8.9816e-06 | -9.005e-06 |
| digital_current | -1.0171e-09 | -4.3408e-10 | -5.0902e-10 | -7.4741e-10 | -3.5265e-10 | -2.4606e-09 | -2.7255e-10 | -2.1588e-09 |
| analog_ua | 8.9953 | 9.0166 | 9.0131 | 8.9937 | 9.002 | 8.9995 | 8.9816 | 9.005 |
| power_uw | 15.994 | 19.533 | 18.024 | 17.99 | 16.004 | 19.504 | 15.971 | 19.514 |

| Crossing | Bench | Figure | Value | Row | Limit | Verdict |
|---|---|---|---|---|---|---|
| ff_1v60_70c | power | power_uw | 15.9941 uW | power (stated at tt) | at most 22 | met on the schematic |
| ss_1v95_0c | power | power_uw | 19.5333 uW | power (stated at tt) | at most 22 | met on the schematic |
| tt_1v80_0c | power | power_uw | 18.0244 uW | power (stated at tt) | at most 22 | met on the schematic |
| tt_1v80_70c | power | power_uw | 17.99 uW | power (stated at tt) | at most 22 | met on the schematic |
| ss_low_rc | power | power_uw | 16.0037 uW | power (stated at tt) | at most 22 | met on the schematic |
| ff_high_rc | power | power_uw | 19.5038 uW | power (stated at tt) | at most 22 | met on the schematic |
| sf_cold | power | power_uw | 15.971 uW | power (stated at tt) | at most 22 | met on the schematic |
| fs_hot | power | power_uw | 19.514 uW | power (stated at tt) | at most 22 | met on the schematic |

## powerdown

| Figure | ff_1v60_70c | ss_1v95_0c | tt_1v80_0c | tt_1v80_70c | ss_low_rc | ff_high_rc | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| analog_current | -2.2414e-11 | -2.7657e-12 | -1.3796e-12 | -2.1503e-11 | -2.7507e-13 | -2.7961e-11 | -4.7708e-13 | -2.1928e-11 |
| ipd_na | 0.022414 | 0.0027657 | 0.0013796 | 0.021503 | 0.00027507 | 0.027961 | 0.00047708 | 0.021928 |

| Crossing | Bench | Figure | Value | Row | Limit | Verdict |
|---|---|---|---|---|---|---|
| ff_1v60_70c | powerdown | ipd_na | 0.0224143 nA | powerdown (stated at ff_hot) | at most 150 | met on the schematic |
| ss_1v95_0c | powerdown | ipd_na | 0.00276572 nA | powerdown (stated at ff_hot) | at most 150 | met on the schematic |
| tt_1v80_0c | powerdown | ipd_na | 0.00137963 nA | powerdown (stated at ff_hot) | at most 150 | met on the schematic |
| tt_1v80_70c | powerdown | ipd_na | 0.0215028 nA | powerdown (stated at ff_hot) | at most 150 | met on the schematic |
| ss_low_rc | powerdown | ipd_na | 0.00027507 nA | powerdown (stated at ff_hot) | at most 150 | met on the schematic |
| ff_high_rc | powerdown | ipd_na | 0.0279613 nA | powerdown (stated at ff_hot) | at most 150 | met on the schematic |
| sf_cold | powerdown | ipd_na | 0.000477077 nA | powerdown (stated at ff_hot) | at most 150 | met on the schematic |
| fs_hot | powerdown | ipd_na | 0.0219279 nA | powerdown (stated at ff_hot) | at most 150 | met on the schematic |

## startup

| Figure | ff_1v60_70c | ss_1v95_0c | tt_1v80_0c | tt_1v80_70c | ss_low_rc | ff_high_rc | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| branch_reference_us | 3.7877 | 4.1745 | 3.9449 | 4.056 | 3.6896 | 4.3248 | 3.978 | 4.126 |
| branch_vbp_us | 3.7877 | 4.1745 | 3.9449 | 4.056 | 3.6896 | 4.3248 | 3.978 | 4.126 |
| branch_vcp_us | 3.7877 | 4.1745 | 3.9449 | 4.056 | 3.6896 | 4.2918 | 3.978 | 4.0545 |
| branch_follower_us | 7.3579 | 5.8976 | 5.8301 | 7.6233 | 5.9395 | 6.9249 | 6.1383 | 6.8549 |
| branch_sink_reference_us | 5.1579 | 5.4976 | 5.2302 | 5.6233 | 5.3395 | 5.5249 | 5.1383 | 5.8549 |
| branch_gate_loop_us | 51.758 | 76.098 | 67.502 | 63.423 | 80.101 | 51.925 | 70.938 | 80.455 |
| branch_follower_inverting_us | 7.3579 | 7.2976 | 6.6302 | 7.6233 | 6.9395 | 7.3249 | 8.5383 | 7.0549 |
| branch_gate_loop_inverting_us | 51.758 | 75.698 | 67.302 | 63.423 | 79.901 | 51.125 | 70.338 | 80.055 |
| branch_tail_us | 3.7877 | 4.3388 | 4.0719 | 4.056 | 3.6896 | 4.3682 | 3.978 | 4.126 |
| branch_load_us | 3.7877 | 4.3388 | 4.0719 | 4.056 | 3.6896 | 4.3682 | 3.978 | 4.126 |
| settle_us | 51.758 | 76.098 | 67.502 | 63.423 | 80.101 | 51.925 | 70.938 | 80.455 |

| Crossing | Bench | Figure | Value | Row | Limit | Verdict |
|---|---|---|---|---|---|---|
| ff_1v60_70c | startup | settle_us | 51.7579 us | startup | at most 200 | met on the schematic |
| ss_1v95_0c | startup | settle_us | 76.0976 us | startup | at most 200 | met on the schematic |
| tt_1v80_0c | startup | settle_us | 67.5017 us | startup | at most 200 | met on the schematic |
| tt_1v80_70c | startup | settle_us | 63.4233 us | startup | at most 200 | met on the schematic |
| ss_low_rc | startup | settle_us | 80.101 us | startup | at most 200 | met on the schematic |
| ff_high_rc | startup | settle_us | 51.9249 us | startup | at most 200 | met on the schematic |
| sf_cold | startup | settle_us | 70.9383 us | startup | at most 200 | met on the schematic |
| fs_hot | startup | settle_us | 80.4549 us | startup | at most 200 | met on the schematic |

## stability

| Figure | ff_1v60_70c | ss_1v95_0c | tt_1v80_0c | tt_1v80_70c | ss_low_rc | ff_high_rc | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| pm_amplify_deg | 93.992 | 95.326 | 94.994 | 94.337 | 94.63 | 94.632 | 94.956 | 94.35 |
| pm_settle_deg | 51.208 | 65.368 | 60.699 | 57.08 | 53.846 | 64.701 | 58.944 | 57.592 |

| Crossing | Bench | Figure | Value | Row | Limit | Verdict |
|---|---|---|---|---|---|---|
| ff_1v60_70c | stability | pm_amplify_deg | 93.9916 deg | stability_amplify | at least 45 | met on the schematic |
| ff_1v60_70c | stability | pm_settle_deg | 51.2081 deg | stability_settle | at least 45 | met on the schematic |
| ss_1v95_0c | stability | pm_amplify_deg | 95.3255 deg | stability_amplify | at least 45 | met on the schematic |
| ss_1v95_0c | stability | pm_settle_deg | 65.3684 deg | stability_settle | at least 45 | met on the schematic |
| tt_1v80_0c | stability | pm_amplify_deg | 94.9941 deg | stability_amplify | at least 45 | met on the schematic |
| tt_1v80_0c | stability | pm_settle_deg | 60.6986 deg | stability_settle | at least 45 | met on the schematic |
| tt_1v80_70c | stability | pm_amplify_deg | 94.337 deg | stability_amplify | at least 45 | met on the schematic |
| tt_1v80_70c | stability | pm_settle_deg | 57.0799 deg | stability_settle | at least 45 | met on the schematic |
| ss_low_rc | stability | pm_amplify_deg | 94.6303 deg | stability_amplify | at least 45 | met on the schematic |
| ss_low_rc | stability | pm_settle_deg | 53.8456 deg | stability_settle | at least 45 | met on the schematic |
| ff_high_rc | stability | pm_amplify_deg | 94.6324 deg | stability_amplify | at least 45 | met on the schematic |
| ff_high_rc | stability | pm_settle_deg | 64.7009 deg | stability_settle | at least 45 | met on the schematic |
| sf_cold | stability | pm_amplify_deg | 94.9559 deg | stability_amplify | at least 45 | met on the schematic |
| sf_cold | stability | pm_settle_deg | 58.9444 deg | stability_settle | at least 45 | met on the schematic |
| fs_hot | stability | pm_amplify_deg | 94.3499 deg | stability_amplify | at least 45 | met on the schematic |
| fs_hot | stability | pm_settle_deg | 57.5916 deg | stability_settle | at least 45 | met on the schematic |

## ac

| Figure | ff_1v60_70c | ss_1v95_0c | tt_1v80_0c | tt_1v80_70c | ss_low_rc | ff_high_rc | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| xp_offset_mv | 2.3471e-05 | 0.00012411 | 0.00010233 | 1.9678e-07 | 9.7698e-05 | 2.804e-05 | 1.7854e-05 | 3.4951e-06 |
| xn_offset_mv | 0.33259 | 0.030825 | 0.027345 | 0.74811 | 0.040767 | 0.28507 | 0.013153 | 2.2195 |
| gate_p_mv | 147.34 | 320.87 | 330.84 | 140.23 | 321.24 | 147.48 | 420.52 | 54.038 |
| gate_n_mv | 147.14 | 320.89 | 330.87 | 139.8 | 321.27 | 147.31 | 420.54 | 52.788 |
| gain_db | 39.981 | 39.992 | 39.992 | 39.987 | 39.987 | 39.987 | 39.981 | 39.981 |
| f_low_hz | 0.28169 | 0.09123 | 0.20005 | 0.11095 | 0.12078 | 0.21808 | 0.52392 | 0.040563 |
| f_high_hz | 7329.2 | 6553.6 | 7279.9 | 6601.6 | 8122.5 | 5897.4 | 7219.5 | 6564 |

| Crossing | Bench | Figure | Value | Row | Limit | Verdict |
|---|---|---|---|---|---|---|
| ff_1v60_70c | ac | gain_db | 39.9812 dB | gain | at least 39, at most 41 | met on the schematic |
| ff_1v60_70c | ac | f_low_hz | 0.281693 Hz | band_low | at most 1 | met on the schematic |
| ff_1v60_70c | ac | f_high_hz | 7329.19 Hz | band_high | at least 1000 | met on the schematic |
| ff_1v60_70c | ac | xp_offset_mv | 2.34711e-05 mV | offset_xp | at most 50 | met on the schematic |
| ff_1v60_70c | ac | xn_offset_mv | 0.332589 mV | offset_xn | at most 50 | met on the schematic |
| ss_1v95_0c | ac | gain_db | 39.9924 dB | gain | at least 39, at most 41 | met on the schematic |
| ss_1v95_0c | ac | f_low_hz | 0.0912299 Hz | band_low | at most 1 | met on the schematic |
| ss_1v95_0c | ac | f_high_hz | 6553.64 Hz | band_high | at least 1000 | met on the schematic |
| ss_1v95_0c | ac | xp_offset_mv | 0.000124109 mV | offset_xp | at most 50 | met on the schematic |
| ss_1v95_0c | ac | xn_offset_mv | 0.0308251 mV | offset_xn | at most 50 | met on the schematic |
| tt_1v80_0c | ac | gain_db | 39.9921 dB | gain | at least 39, at most 41 | met on the schematic |
| tt_1v80_0c | ac | f_low_hz | 0.200053 Hz | band_low | at most 1 | met on the schematic |
| tt_1v80_0c | ac | f_high_hz | 7279.9 Hz | band_high | at least 1000 | met on the schematic |
| tt_1v80_0c | ac | xp_offset_mv | 0.000102327 mV | offset_xp | at most 50 | met on the schematic |
| tt_1v80_0c | ac | xn_offset_mv | 0.0273447 mV | offset_xn | at most 50 | met on the schematic |
| tt_1v80_70c | ac | gain_db | 39.9867 dB | gain | at least 39, at most 41 | met on the schematic |
| tt_1v80_70c | ac | f_low_hz | 0.11095 Hz | band_low | at most 1 | met on the schematic |
| tt_1v80_70c | ac | f_high_hz | 6601.59 Hz | band_high | at least 1000 | met on the schematic |
| tt_1v80_70c | ac | xp_offset_mv | 1.96777e-07 mV | offset_xp | at most 50 | met on the schematic |
| tt_1v80_70c | ac | xn_offset_mv | 0.748108 mV | offset_xn | at most 50 | met on the schematic |
| ss_low_rc | ac | gain_db | 39.9868 dB | gain | at least 39, at most 41 | met on the schematic |
| ss_low_rc | ac | f_low_hz | 0.120779 Hz | band_low | at most 1 | met on the schematic |
| ss_low_rc | ac | f_high_hz | 8122.52 Hz | band_high | at least 1000 | met on the schematic |
| ss_low_rc | ac | xp_offset_mv | 9.76976e-05 mV | offset_xp | at most 50 | met on the schematic |
| ss_low_rc | ac | xn_offset_mv | 0.0407671 mV | offset_xn | at most 50 | met on the schematic |
| ff_high_rc | ac | gain_db | 39.9868 dB | gain | at least 39, at most 41 | met on the schematic |
| ff_high_rc | ac | f_low_hz | 0.218078 Hz | band_low | at most 1 | met on the schematic |
| ff_high_rc | ac | f_high_hz | 5897.39 Hz | band_high | at least 1000 | met on the schematic |
| ff_high_rc | ac | xp_offset_mv | 2.80396e-05 mV | offset_xp | at most 50 | met on the schematic |
| ff_high_rc | ac | xn_offset_mv | 0.285069 mV | offset_xn | at most 50 | met on the schematic |
| sf_cold | ac | gain_db | 39.9806 dB | gain | at least 39, at most 41 | met on the schematic |
| sf_cold | ac | f_low_hz | 0.523922 Hz | band_low | at most 1 | met on the schematic |
| sf_cold | ac | f_high_hz | 7219.52 Hz | band_high | at least 1000 | met on the schematic |
| sf_cold | ac | xp_offset_mv | 1.78537e-05 mV | offset_xp | at most 50 | met on the schematic |
| sf_cold | ac | xn_offset_mv | 0.0131533 mV | offset_xn | at most 50 | met on the schematic |
| fs_hot | ac | gain_db | 39.9806 dB | gain | at least 39, at most 41 | met on the schematic |
| fs_hot | ac | f_low_hz | 0.0405628 Hz | band_low | at most 1 | met on the schematic |
| fs_hot | ac | f_high_hz | 6563.98 Hz | band_high | at least 1000 | met on the schematic |
| fs_hot | ac | xp_offset_mv | 3.49506e-06 mV | offset_xp | at most 50 | met on the schematic |
| fs_hot | ac | xn_offset_mv | 2.21946 mV | offset_xn | at most 50 | met on the schematic |

## noise

| Figure | ff_1v60_70c | ss_1v95_0c | tt_1v80_0c | tt_1v80_70c | ss_low_rc | ff_high_rc | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| noise_uvrms | 3.5116 | 3.1999 | 3.2095 | 3.4811 | 3.2219 | 3.4743 | 3.203 | 3.4926 |

| Crossing | Bench | Figure | Value | Row | Limit | Verdict |
|---|---|---|---|---|---|---|
| ff_1v60_70c | noise | noise_uvrms | 3.51162 uVrms | noise | at most 6 | met on the schematic |
| ff_1v60_70c | noise | noise_uvrms | 3.51162 uVrms | noise_stretch | at most 3.5 | missed on the schematic (stretch) |
| ss_1v95_0c | noise | noise_uvrms | 3.19992 uVrms | noise | at most 6 | met on the schematic |
| ss_1v95_0c | noise | noise_uvrms | 3.19992 uVrms | noise_stretch | at most 3.5 | met on the schematic (stretch) |
| tt_1v80_0c | noise | noise_uvrms | 3.20947 uVrms | noise | at most 6 | met on the schematic |
| tt_1v80_0c | noise | noise_uvrms | 3.20947 uVrms | noise_stretch | at most 3.5 | met on the schematic (stretch) |
| tt_1v80_70c | noise | noise_uvrms | 3.48115 uVrms | noise | at most 6 | met on the schematic |
| tt_1v80_70c | noise | noise_uvrms | 3.48115 uVrms | noise_stretch | at most 3.5 | met on the schematic (stretch) |
| ss_low_rc | noise | noise_uvrms | 3.2219 uVrms | noise | at most 6 | met on the schematic |
| ss_low_rc | noise | noise_uvrms | 3.2219 uVrms | noise_stretch | at most 3.5 | met on the schematic (stretch) |
| ff_high_rc | noise | noise_uvrms | 3.47425 uVrms | noise | at most 6 | met on the schematic |
| ff_high_rc | noise | noise_uvrms | 3.47425 uVrms | noise_stretch | at most 3.5 | met on the schematic (stretch) |
| sf_cold | noise | noise_uvrms | 3.20296 uVrms | noise | at most 6 | met on the schematic |
| sf_cold | noise | noise_uvrms | 3.20296 uVrms | noise_stretch | at most 3.5 | met on the schematic (stretch) |
| fs_hot | noise | noise_uvrms | 3.49262 uVrms | noise | at most 6 | met on the schematic |
| fs_hot | noise | noise_uvrms | 3.49262 uVrms | noise_stretch | at most 3.5 | met on the schematic (stretch) |

## cmrr

| Figure | ff_1v60_70c | ss_1v95_0c | tt_1v80_0c | tt_1v80_70c | ss_low_rc | ff_high_rc | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| cmrr_db | 94.241 | 146.53 | 115.32 | 107.24 | 103.14 | 96.054 | 98.487 | 78.045 |

| Crossing | Bench | Figure | Value | Row | Limit | Verdict |
|---|---|---|---|---|---|---|
| ff_1v60_70c | cmrr | cmrr_db | 94.2407 dB | cmrr | at least 80 | met on the schematic |
| ss_1v95_0c | cmrr | cmrr_db | 146.53 dB | cmrr | at least 80 | met on the schematic |
| tt_1v80_0c | cmrr | cmrr_db | 115.32 dB | cmrr | at least 80 | met on the schematic |
| tt_1v80_70c | cmrr | cmrr_db | 107.24 dB | cmrr | at least 80 | met on the schematic |
| ss_low_rc | cmrr | cmrr_db | 103.142 dB | cmrr | at least 80 | met on the schematic |
| ff_high_rc | cmrr | cmrr_db | 96.0539 dB | cmrr | at least 80 | met on the schematic |
| sf_cold | cmrr | cmrr_db | 98.4873 dB | cmrr | at least 80 | met on the schematic |
| fs_hot | cmrr | cmrr_db | 78.0447 dB | cmrr | at least 80 | missed on the schematic |

## bias_dc

This block bench has no row, so its figures get no verdict.

| Figure | ff_1v60_70c | ss_1v95_0c | tt_1v80_0c | tt_1v80_70c | ss_low_rc | ff_high_rc | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| itail_ua | 3.9653 | 3.9619 | 3.9629 | 3.9645 | 3.9621 | 3.9641 | 3.9626 | 3.9642 |
| iload_ua | 2.9745 | 2.9718 | 2.9726 | 2.9738 | 2.9721 | 2.9734 | 2.9724 | 2.9735 |
| iref_ua | 0.99165 | 0.99056 | 0.99096 | 0.99121 | 0.99121 | 0.99094 | 0.99124 | 0.99093 |
| ivbp_ua | 0.99159 | 0.99061 | 0.99095 | 0.99128 | 0.9909 | 0.99108 | 0.99102 | 0.9911 |
| ivcp_ua | 0.99939 | 1.0059 | 1.0026 | 1.0039 | 0.99249 | 1.0064 | 0.98364 | 1.0103 |
| ivdda_ua | 2.055 | 2.0833 | 2.0777 | 2.0552 | 2.0692 | 2.0618 | 2.0514 | 2.067 |
| v_vbp | 0.5615 | 0.78173 | 0.64369 | 0.74931 | 0.43174 | 0.91151 | 0.40278 | 0.94031 |
| v_vcp | 0.33243 | 0.57833 | 0.44484 | 0.5171 | 0.22065 | 0.68915 | 0.1939 | 0.71541 |
| v_vbn | 0.61956 | 0.68556 | 0.66921 | 0.63589 | 0.68601 | 0.61905 | 0.64131 | 0.66377 |
| v_ibias | 0.83431 | 0.94377 | 0.90376 | 0.87924 | 0.87947 | 0.90567 | 0.87592 | 0.90704 |
| marg_tail_casc | 0.14664 | 0.55448 | 0.40567 | 0.34666 | 0.20016 | 0.50005 | 0.20726 | 0.49317 |
| marg_tail_mirr | 0.18664 | 0.15513 | 0.15528 | 0.18544 | 0.15863 | 0.18423 | 0.15288 | 0.18958 |
| marg_load_casc | 0.39511 | 0.80326 | 0.65446 | 0.5953 | 0.44872 | 0.74889 | 0.4559 | 0.7419 |
| marg_load_mirr | 0.18891 | 0.15672 | 0.15691 | 0.18729 | 0.16068 | 0.18579 | 0.15483 | 0.19126 |
| marg_mp1c | 0.63246 | 0.82144 | 0.81007 | 0.64573 | 0.81514 | 0.63788 | 0.85129 | 0.60229 |
| marg_mn0 | 0.10009 | 0.15051 | 0.13208 | 0.12245 | 0.097295 | 0.15916 | 0.1334 | 0.12099 |
| marg_mn0c | 0.30823 | 0.3628 | 0.36596 | 0.30095 | 0.4166 | 0.24838 | 0.33673 | 0.33025 |
| marg_mn1c | 0.25044 | 0.45859 | 0.34054 | 0.41391 | 0.16348 | 0.53964 | 0.099528 | 0.60577 |
| marg_mn2 | 0.19171 | 0.46398 | 0.3311 | 0.37578 | 0.10599 | 0.5488 | 0.08028 | 0.57398 |
| vds_tail_mirr | 0.31671 | 0.27025 | 0.26953 | 0.31648 | 0.27374 | 0.31429 | 0.2674 | 0.32031 |
| vdsat_tail_mirr | 0.13006 | 0.11512 | 0.11425 | 0.13104 | 0.11511 | 0.13005 | 0.11452 | 0.13073 |
| vds_mp1 | 0.32057 | 0.27195 | 0.27208 | 0.31866 | 0.2782 | 0.31518 | 0.27179 | 0.32108 |
| vsg_pr_mv | 147.34 | 320.87 | 330.84 | 140.23 | 321.24 | 147.48 | 420.52 | 54.038 |
| follower_na | 15.653 | 21.299 | 20.557 | 14.693 | 20.974 | 15.708 | 18.57 | 16.054 |
| loop_pa | 45.19 | 54.997 | 60.602 | 37.389 | 54.646 | 45.383 | 76.759 | 31.339 |
| marg_sink_mv | 349.06 | 175.53 | 165.56 | 356.17 | 175.16 | 348.92 | 75.882 | 442.36 |
| tail_rout_mohm | 300.53 | 434.57 | 408.05 | 446.45 | 306.87 | 538.48 | 304.41 | 524.62 |
| tail_vmax | 1.354 | 1.73 | 1.582 | 1.554 | 1.38 | 1.704 | 1.382 | 1.702 |
| tail_headroom_v | 0.246 | 0.22 | 0.218 | 0.246 | 0.22 | 0.246 | 0.218 | 0.248 |

## bias_startup

This block bench has no row, so its figures get no verdict.

| Figure | ff_1v60_70c | ss_1v95_0c | tt_1v80_0c | tt_1v80_70c | ss_low_rc | ff_high_rc | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| parked_ibank | 3.2352e-12 | 5.0614e-13 | 4.3729e-13 | 3.3824e-12 | 5.2617e-14 | 6.3716e-12 | 1.1702e-13 | 4.2587e-12 |
| parked_vbp | 1.6 | 1.95 | 1.8 | 1.8 | 1.6 | 1.95 | 1.6 | 1.95 |
| parked_vcp | 3.7779e-09 | 2.1731e-11 | 5.9062e-12 | 3.8388e-09 | 1.8787e-12 | 3.1195e-09 | 1.1471e-12 | 3.7768e-09 |
| parked_vbn | 7.0934e-18 | -2.8229e-18 | -5.7009e-16 | 7.4292e-18 | -8.2323e-18 | -3.7848e-18 | 5.8887e-18 | 2.2917e-18 |
| ipd_bank_na | 0.0032352 | 0.00050614 | 0.00043729 | 0.0033824 | 5.2617e-05 | 0.0063716 | 0.00011702 | 0.0042587 |
| final_tail_ua | 3.9653 | 3.9619 | 3.9629 | 3.9645 | 3.9621 | 3.9641 | 3.9626 | 3.9642 |
| final_load_ua | 2.9745 | 2.9718 | 2.9726 | 2.9738 | 2.9721 | 2.9734 | 2.9724 | 2.9735 |
| final_reference_ua | 0.99165 | 0.99056 | 0.99096 | 0.99121 | 0.99121 | 0.99094 | 0.99124 | 0.99093 |
| final_vbp_branch_ua | 0.99159 | 0.99061 | 0.99095 | 0.99128 | 0.9909 | 0.99108 | 0.99102 | 0.9911 |
| final_vcp_branch_ua | 0.99939 | 1.0059 | 1.0026 | 1.0039 | 0.99249 | 1.0064 | 0.98364 | 1.0103 |
| final_vcp_diode_ua | 0.99939 | 1.0059 | 1.0026 | 1.0039 | 0.99249 | 1.0064 | 0.98364 | 1.0103 |
| settle_tail_us | 3.6449 | 4.0828 | 3.8333 | 3.9204 | 3.6425 | 4.2714 | 3.8472 | 4.063 |
| settle_load_us | 3.6449 | 4.0828 | 3.8333 | 3.9204 | 3.6425 | 4.2714 | 3.8472 | 4.063 |
| settle_reference_us | 3.6449 | 4.0828 | 3.8333 | 3.9204 | 3.4425 | 4.2714 | 3.6472 | 3.863 |
| settle_vbp_branch_us | 3.6449 | 4.0828 | 3.8333 | 3.9204 | 3.4425 | 4.2714 | 3.6472 | 3.863 |
| settle_vcp_branch_us | 3.6449 | 4.0828 | 3.8333 | 3.9204 | 3.4425 | 4.0714 | 3.6472 | 3.863 |
| settle_vcp_diode_us | 3.6449 | 4.0828 | 3.8333 | 3.9204 | 3.4425 | 4.2714 | 3.6472 | 3.863 |
| settle_us | 3.6449 | 4.0828 | 3.8333 | 3.9204 | 3.6425 | 4.2714 | 3.8472 | 4.063 |

## feedback_dc

This block bench has no row, so its figures get no verdict.

| Figure | ff_1v60_70c | ss_1v95_0c | tt_1v80_0c | tt_1v80_70c | ss_low_rc | ff_high_rc | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| offset_p_mv | 4.243e-05 | 0.00032746 | -0.00035886 | 5.1197e-05 | -0.00035259 | -4.0346e-06 | 6.2443e-05 | -0.00010844 |
| offset_n_mv | -0.00019286 | 3.677e-05 | -5.3028e-06 | -0.00061159 | -0.0012202 | 4.5117e-05 | 7.0476e-05 | 0.0016983 |
| leak_p_fa | 8.206e-05 | 1.6574e-07 | 1.8163e-07 | 9.8866e-05 | 1.7846e-07 | 7.6214e-06 | 3.1605e-08 | 0.00020863 |
| leak_n_fa | 8.2059e-05 | 1.6574e-07 | 1.8163e-07 | 9.8865e-05 | 1.7846e-07 | 7.6214e-06 | 3.1605e-08 | 0.00020862 |
| vsg_p_mv | 147.45 | 320.93 | 330.91 | 140.33 | 321.31 | 147.59 | 420.61 | 54.139 |
| vsg_n_mv | 147.58 | 320.93 | 330.91 | 140.33 | 321.31 | 147.59 | 420.61 | 54.138 |
| cin_ff | 17463 | 22726 | 20000 | 20000 | 17463 | 22726 | 20000 | 20000 |
| cf_ff | 174.63 | 227.26 | 200 | 200 | 174.63 | 227.26 | 200 | 200 |
| ratio | 100 | 100 | 100 | 100 | 100 | 100 | 100 | 100 |
| f_low_hz | 0.28399 | 0.091809 | 0.20114 | 0.10975 | 0.12167 | 0.21876 | 0.52783 | 0.037943 |
| gmid | 39.996 | 40.002 | 40.003 | 39.998 | 40.003 | 39.998 | 39.997 | 39.998 |
| r_tohm | 3.2185 | 7.6669 | 3.9698 | 7.2811 | 7.5314 | 3.2143 | 1.5135 | 21.087 |
| f_low_calc_hz | 0.28317 | 0.091345 | 0.20046 | 0.10929 | 0.12101 | 0.21788 | 0.52579 | 0.037738 |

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
| tail_ua | 3.999 | 3.9985 | 3.9984 | 3.9992 | 3.9967 | 3.9997 | 3.9944 | 3.9999 |
| stage2_ua | 2.9999 | 3.0003 | 3.0001 | 3.0002 | 2.9997 | 3.0004 | 2.9996 | 3.0005 |
| cp_pf | 0.94985 | 0.84362 | 0.87058 | 0.90924 | 0.92468 | 0.87888 | 0.92976 | 0.88101 |
| vout_offset_mv | -0.032486 | 0.014087 | 0.022227 | -0.03565 | 0.018241 | -0.027933 | 0.023936 | -0.042085 |
| headroom_mv | 284.14 | 351.61 | 297.13 | 380.17 | 59.055 | 578.49 | 13.49 | 627.3 |
| tail_mirror_margin_mv | 164.21 | 135.87 | 135.79 | 164.32 | 131.53 | 166.51 | 122.14 | 171.33 |
| tail_cascode_margin_mv | 219.93 | 315.75 | 261.35 | 315.85 | 27.53 | 511.98 | -8.649 | 555.97 |
| pair_margin_mv | 144.89 | 159.21 | 150.25 | 163.28 | 99.725 | 201.47 | 94.921 | 200.27 |
| cascode_margin_mv | 159.08 | 426.08 | 356.48 | 228.43 | 426.11 | 159.07 | 522.64 | 59.346 |
| load_margin_mv | 419.16 | 521.37 | 505.86 | 434.61 | 521.38 | 419.16 | 478.32 | 461.94 |
| gain_margin_mv | 514.26 | 530.53 | 530.78 | 513.98 | 530.54 | 514.26 | 530.81 | 513.96 |
| dc_gain_db | 96.345 | 97.831 | 97.315 | 97.58 | 95.615 | 97.645 | 95.464 | 95.952 |
| gbw_hz | 5.54e+05 | 5.7392e+05 | 5.9886e+05 | 5.2334e+05 | 6.2802e+05 | 4.9795e+05 | 5.9437e+05 | 5.2088e+05 |
| f_beta_hz | 7079.1 | 6369.9 | 7080.8 | 6364 | 7924.7 | 5670.6 | 7019.6 | 6314.4 |
| ph_beta | -90.619 | -90.261 | -90.393 | -90.481 | -90.547 | -90.321 | -90.365 | -90.46 |
| f_unity_b_hz | 4.9191e+05 | 5.1063e+05 | 5.3649e+05 | 4.6256e+05 | 5.6581e+05 | 4.3727e+05 | 5.3258e+05 | 4.6019e+05 |
| ph_unity_b | -124.57 | -106.89 | -113.44 | -118.23 | -121.3 | -110.87 | -113.25 | -118.31 |
| pm_amplify_deg | 89.381 | 89.739 | 89.607 | 89.519 | 89.453 | 89.679 | 89.635 | 89.54 |
| pm_settle_deg | 55.434 | 73.106 | 66.557 | 61.771 | 58.705 | 69.133 | 66.746 | 61.691 |
| closed_loop_edge_hz | 7079.1 | 6369.9 | 7080.8 | 6364 | 7924.7 | 5670.6 | 7019.6 | 6314.4 |
| gain_out_low_db | 93.221 | 95.356 | 94.849 | 94.455 | 93.137 | 94.525 | 92.998 | 92.755 |
| gain_out_high_db | 93.066 | 99.08 | 98.546 | 98.96 | 94.461 | 99.077 | 94.534 | 97.496 |

## ota_noise

This block bench has no row, so its figures get no verdict.

| Figure | ff_1v60_70c | ss_1v95_0c | tt_1v80_0c | tt_1v80_70c | ss_low_rc | ff_high_rc | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| noise_uvrms | 2.834 | 2.6547 | 2.6468 | 2.8277 | 2.6295 | 2.8415 | 2.6325 | 2.8417 |
| thermal_uvrms | 1.1572 | 0.936 | 0.94623 | 1.1405 | 0.94338 | 1.1482 | 0.94098 | 1.1539 |
| flicker_uvrms | 2.587 | 2.4842 | 2.4718 | 2.5875 | 2.4545 | 2.5991 | 2.4586 | 2.5969 |
| density_1hz_nv | 1022.3 | 965.57 | 966.97 | 1014.6 | 968.95 | 1016.4 | 968.38 | 1020.4 |

## ota_cmrr

This block bench has no row, so its figures get no verdict.

| Figure | ff_1v60_70c | ss_1v95_0c | tt_1v80_0c | tt_1v80_70c | ss_low_rc | ff_high_rc | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| stage1_v | 0.55256 | 0.63045 | 0.61492 | 0.56816 | 0.63044 | 0.55257 | 0.58753 | 0.59552 |
| mirror_v | 0.56511 | 0.6241 | 0.60543 | 0.58403 | 0.62406 | 0.56513 | 0.57926 | 0.61057 |
| tail_v | 0.99902 | 1.3071 | 1.2131 | 1.1014 | 1.2479 | 1.0554 | 1.2923 | 1.0051 |
| out_offset_mv | -0.032486 | 0.014087 | 0.022227 | -0.03565 | 0.018241 | -0.027933 | 0.023936 | -0.042085 |
| dm_gain_db | 84.32 | 83.516 | 84.376 | 83.499 | 85.169 | 82.534 | 84.187 | 83.362 |
| cmrr_db | 90.876 | 124.93 | 122.25 | 100.62 | 98.438 | 92.346 | 93.059 | 74.339 |

## ota_powerdown

This block bench has no row, so its figures get no verdict.

| Figure | ff_1v60_70c | ss_1v95_0c | tt_1v80_0c | tt_1v80_70c | ss_low_rc | ff_high_rc | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| idda_avg | -1.4256e-11 | -1.5433e-14 | -6.1448e-15 | -1.4257e-11 | -4.2736e-15 | -1.4274e-11 | -4.7009e-15 | -1.4283e-11 |
| vout_avg | 0.6 | 0.6 | 0.6 | 0.6 | 0.6 | 0.6 | 0.6 | 0.6 |
| ipd_na | 0.014256 | 1.5433e-05 | 6.1448e-06 | 0.014257 | 4.2736e-06 | 0.014274 | 4.7009e-06 | 0.014283 |
| vout_park_mv | -0.0002 | 0 | 0 | -0.0001 | 0 | -0.0001 | 0 | 0 |
| vstage1_park_mv | 1.0177e-05 | 1.6793e-09 | 1.6481e-09 | 9.7099e-06 | 1.9978e-09 | 8.3768e-06 | 1.8835e-09 | 9.3637e-06 |
