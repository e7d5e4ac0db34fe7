# Gauven datasheet

Gauven is a single-channel ECG and EEG front end, delivered as a hard macro in SKY130. Each electrode is AC-coupled through a 40 pF input capacitor onto a two-stage Miller OTA whose capacitive feedback sets a midband gain of 40 dB. The passband runs from below 0.5 Hz to above 5 kHz, and the input-referred noise from 0.5 Hz to 1 kHz is 3.2 to 3.4 uVrms in the transistors' `.noise`, or up to 3.8 uVrms with the pseudo-resistors' thermal noise that the model adds. A bank of low-voltage cascode mirrors sets the input pair's tail and every other bias branch from one external bias current, so the channel keeps its common-mode rejection down to a 1.6 V supply. The macro powers down to leakage, and its sequencer brings it back to a valid output in about half a millisecond and restores it by itself after an overload.

```
 INP --[electrode]--||Cin--+-- xp --------+--------\
                           |              |         OTA >--+-------+---- OUT
             Cf, pseudo-R, FS to VREF     |  xn ---/       |       |
 INN --[electrode]--||Cin--+-- xn --------+                |  overload detector --> OVL
                           +---- Cf, pseudo-R, FS ---------+
 IBIAS --> bias bank --> OTA, detector, pseudo-resistor gate lines
 CLK, PD, OVL --> sequencer --> FS, READY
```

OUT is VREF + 100 (INP - INN). Both OTA inputs see the same divider of 200 units of Cin against two units of Cf, so a common-mode input cancels. A pseudo-resistor of four stacked PMOS elements across each Cf sets the input nodes' DC level and the lower band edge, and its gate line comes from a translinear loop in the bias bank, so that the edge holds over process and temperature. A fast-settle switch across each pseudo-resistor holds both inputs at VREF while FS is high. The OTA and its bias bank form the drawn core.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDDA | supply | Analog supply, 1.6 to 1.95 V |
| VDDD | supply | Sequencer supply, equal to VDDA within 50 mV |
| VSS | ground | Common ground and substrate |
| INP, INN | input | Electrodes, each behind up to 100 kOhm. Their DC level is blocked by Cin |
| VREF | input | 0.6 V reference, behind up to 5 kOhm |
| IBIAS | input | 1.0 uA sourced into the pin, behind 100 MOhm in parallel with 2 pF. Turn it off in power-down |
| CLK | input | 32.768 kHz, VDDD swing. It may stop, held low, while PD is high; restart it before you release PD |
| PD | input | Power-down, active high, VDDD swing. Hold PD high while VDDA and VDDD rise and until both are valid, because PD is the sequencer's only reset |
| OUT | output | VREF + 100 (INP - INN), into up to 5 pF |
| READY | output | High while OUT is valid |

## Operation

You start the channel by releasing PD. While PD is high, the OTA, the bias bank and the overload detector carry no current, OUT and both input nodes are held at VREF with FS closed, and both input capacitors keep their operating charge. PD acts at once. Its release is synchronised to CLK, and the sequencer then holds FS high for 16 clock cycles while the OTA settles both inputs in unity gain. READY rises two cycles after FS falls, and OVL holds it low at once whenever OUT leaves the detector's window. Sample OUT only while READY is high.

| Step | Time |
|---|---|
| Bias bank start, every line within 2 % of its branch current | 107 to 135 us |
| Fast-settle hold | 16 CLK cycles, 488 us |
| READY after FS falls | 2 CLK cycles, 61 us |
| PD release to READY | 0.520 ms, and 0.542 ms after a 20 us PD pulse |
| PD release to an amplified output | 0.755 to 0.764 ms, after a 1 mV input step 0.7 ms after the release |

The wake-up is measured with an input that only an amplifying channel follows. Once READY is high after each release, the bench steps the electrodes by 1 mV, up after the first release and back down after the second, and the specification's wake-up figure is the time from the release until OUT stays within 10 mV of its value 4 ms after the release. That value lies within 0.63 to 1.42 % of 100 times the step over the corners (`wakeup_gain`), most of the error being the lower edge's droop over the 3.3 ms after the step. The figures come from `startup` and `wakeup` in the run named under Results, simulated with the core from its extracted layout and every other block from its schematic. The plot shows the wake-up and a 20 us power-down pulse at tt. The spikes on OUT at each edge of PD come while FS is high and READY is low, as the bias bank starts or parks.

![Wake-up](wakeup.png)

An input present while FS is high is stored on the input capacitors when FS falls, so OUT starts up to 100 times that input away from VREF. An offset of OUT below VREF clears through the pseudo-resistors within 0.36 s at the slowest corner and mismatch sample (`recovery`). Hold the input quiet during the fast-settle phase where you can. The release also freezes the noise that the input capacitors hold at that moment. `.noise` with FS closed estimates it at 15 to 20 uVrms referred to the input, 1.5 to 2.0 mVrms at OUT (`frozen` in the run named under Results, core extracted). ngspice has no periodic noise analysis, so this figure is an estimate, not a sampled-noise result.

## Overload restore

A differential step of a few tens of millivolts at the electrodes, such as an electrode offset change, drives OUT into a rail. The overload detector raises OVL while OUT is below about 0.15 V or above about VDDA - 0.15 V, and OVL gates READY directly, so READY falls within 4 us of OUT passing a threshold, and the sequencer counts a synchronised copy of OVL. When OVL has been high for RESTORE_CYCLES consecutive cycles, the sequencer runs the fast-settle hold again, which re-zeroes the input capacitors on the new electrode level, and READY rises two cycles after FS falls. The sequencer ignores OVL while FS is high. A pulse that rails OUT for less than the count, such as a pacemaker spike, lowers READY while it lasts, and for up to two cycles more if a clock edge sampled it. With slow PMOS at 1.6 V and 0 C (ss_cold, and sf at the crossings) a positive step clears by itself, within 4.3 ms and 0.3 ms, to OUT a few hundred millivolts above VREF, which then decays through the pseudo-resistors; OVL falls and READY rises again before the restore count ends.

| Parameter | Value |
|---|---|
| RESTORE_CYCLES | 4096 (125 ms), a parameter of the sequencer |
| Low threshold | 0.127 to 0.161 V over the corners, 0.096 to 0.216 V over 40 mismatch samples at each corner |
| High threshold, below VDDA | 0.144 to 0.151 V over the corners, at least 0.109 V over the mismatch samples |
| OUT past a threshold to READY low | 1.3 to 1.9 us above, 3.4 to 3.8 us below, from the nominal thresholds of 0.15 V and VDDA - 0.15 V |
| Input step to READY low | 7.6 to 9.7 us after a +50 mV step, 6.5 to 7.2 us after a -50 mV step |
| Restore to OUT within its swing, 64-cycle build | 2.0 ms after the step, at every corner and in 40 mismatch samples at tt |
| Restore to OUT within its swing, shipped count | 0.125 s after a +50 mV step (4.3 ms at ss_cold, cleared by itself), 0.085 to 0.117 s after a -50 mV step |

The thresholds come from the detector's block bench on the schematic, and the step and restore figures from the channel with the core extracted, in the run named under Results and, for the shipped count, in its own run. The plot shows a +50 mV and a -50 mV step at tt with a build of the sequencer whose RESTORE_CYCLES is 64, as the channel's sign-off runs it. With the shipped count the restore starts about 125 ms after the step; [the overload run at the shipped count](overload_full.md) records that run at every corner.

![Overload restore](overload.png)

READY is low, within 4 us, whenever OUT is beyond the detector's thresholds, but not yet for every output outside the 0.3 to 1.3 V swing. In the design review's runs at ff_hot, a positive differential step of about 9 to 12 mV leaves OUT between 1.3 V and the high threshold for seconds, because the inverting pseudo-resistor clears positive offsets slowly, and OVL stays low there. OUT is still linear in that range, but larger signals on that baseline clip at the top rail with READY high. Keep electrode offset changes away from that range where you can, or check OUT against 1.3 V in the host.

## Sequencer

| Parameter | Value | Meaning |
|---|---|---|
| HOLD_CYCLES | 16 | CLK cycles of FS high after a release or before a restore ends |
| READY_CYCLES | 2 | CLK cycles from the fall of FS to the rise of READY |
| RESTORE_CYCLES | 4096 | Consecutive cycles of synchronised OVL, with FS low, that start a restore |

The sequencer passes its self-checking testbench, with directed cases of OVL against READY and of CLK stopped in power-down, and a reset test from unknown registers with the supply rising, on its RTL and on its sky130_fd_sc_hd gates, and the kit's stock OpenROAD flow routes it on sky130_fd_sc_hd with no violation and a setup slack of 3.82 ns at the slow library corner and a hold slack of 0.150 ns at the fast one, each with a 5 % derate.

## Results

The table below is generated by `tools/results_table.py` from signoff's `spec/table.md` of `signoff run signoff/channel.toml` on commit e49a274 (2026-12-25, SIGNOFF PASS); later commits change documents, the table tool, a printed figure with no row (the power bench's READY time), and the measurements' search for level crossings, which gives the same figures on that run's records. The corners are tt (1.8 V, 27 C), ss_cold (1.6 V, slow, 0 C, high resistance and capacitance) and ff_hot (1.95 V, fast, 70 C, low resistance and capacitance), and rows with 40 mismatch samples use fixed seeds. The last column says where each figure comes from: the model, the schematic, the core from its extracted layout (capacitance only) with every other block from its schematic, the same with the sequencer as its sky130_fd_sc_hd gates in transistors (the power rows), the sequencer's RTL and gates in Icarus, or its routed layout. The other sequenced benches run the sequencer's RTL in d_cosim. signoff words every transistor figure "on the schematic", because the channel's configuration is of kind models.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | From |
|---|---|---|---|---|---|---|---|---|
| Midband gain at 10 Hz | at least 39, at most 41 | 39.986 | dB | ss_cold | 39.986 | 39.989 | met on the schematic | extracted core, schematic blocks |
| Lower -3 dB corner | at most 1 | 0.29581 | Hz | ff_hot | 0.075899 | 0.29581 | met on the schematic | extracted core, schematic blocks |
| Upper -3 dB corner into 5 pF | at least 1000 | 5787.2 | Hz | ss_cold | 5787.2 | 6740.6 | met on the schematic | extracted core, schematic blocks |
| Input-referred noise, 0.5 Hz to 1 kHz | at most 6 | 3.443 | uVrms | ff_hot | 3.1546 | 3.443 | met on the schematic | extracted core, schematic blocks |
| Input-referred noise, 0.5 Hz to 1 kHz, stretch | at most 3.5 | 3.443 | uVrms | ff_hot | 3.1546 | 3.443 | met on the schematic (stretch) | extracted core, schematic blocks |
| CMRR at 50 Hz without mismatch | at least 80 | 90.599 | dB | ss_cold | 90.599 | 139.48 | met on the schematic | extracted core, schematic blocks |
| CMRR at 50 Hz in each of 40 mismatch samples | at least 50 | 69.819 | dB | ss_cold sample 12 | 69.819 | 100.25 | met on the schematic | extracted core, schematic blocks |
| CMRR at 50 Hz in each of 40 mismatch samples, stretch | at least 60 | 69.819 | dB | ss_cold sample 12 | 69.819 | 100.25 | met on the schematic (stretch) | extracted core, schematic blocks |
| Wake-up, power-down release to within 10 mV of the 4 ms output | at most 2 | 0.76417 | ms | ss_cold | 0.75439 | 0.76417 | met on the schematic | extracted core, schematic blocks |
| Active power with the bias input | at most 22 | 18.293 | uW | tt | 18.293 | 18.293 | met on the schematic | extracted core, schematic blocks, sequencer gates |
| Power-down current on the analog supply | at most 150 | 0.096781 | nA | ff_hot | 0.096781 | 0.096781 | met on the schematic | extracted core, schematic blocks, sequencer gates |
| Whole channel with its sequencer, 100 Hz transient gain, typical | at least 39, at most 41 | 39.99 | dB | tt | 39.99 | 39.99 | met on the schematic | extracted core, schematic blocks |
| Whole channel with its sequencer, 100 Hz transient gain | at least 39, at most 41 | 39.986 | dB | ss_cold | 39.986 | 39.999 | met on the schematic | extracted core, schematic blocks |
| Loop phase margin while amplifying, into 5 pF | at least 45 | 98.752 | deg | ff_hot | 98.752 | 100.68 | met on the schematic | extracted core, schematic blocks |
| Loop phase margin with fast-settle closed, into 5 pF | at least 45 | 54.048 | deg | ff_hot | 54.048 | 72.356 | met on the schematic | extracted core, schematic blocks |
| Bias bank settles within 2% after power-down release | at most 200 | 135.04 | us | ss_cold | 106.77 | 135.04 | met on the schematic | extracted core, schematic blocks |
| Model's upper -3 dB corner against the transistors | at most 10 | 0.62421 | % | ff_hot | 0.21032 | 0.62421 | met on the schematic | model |
| THD of a 10 Hz, 5 mVpp input, from the model | no limit | 0.65717 | % | tt | 0.40468 | 0.65717 | measured on the schematic (stretch) | model |
| Sequencer self-checking bench, failures | at most 0 | 0 |  | tt | 0 | 0 | met | RTL and gates, Icarus |
| Sequencer reset test, unknown outputs | at most 0 | 0 |  | tt | 0 | 0 | met | RTL and gates, Icarus |
| Sequencer through the stock flow, routing and DRC violations | at most 0 | 0 |  | tt | 0 | 0 | met | routed layout, OpenROAD |
| Sequencer worst setup slack at the slow library corner | at least 0 | 3.8152 | ns | tt | 3.8152 | 3.8152 | met | routed layout, OpenROAD |
| Sequencer worst hold slack at the fast library corner | at least 0 | 0.1496 | ns | tt | 0.1496 | 0.1496 | met | routed layout, OpenROAD |
| DC offset of the non-inverting input node from VREF | at most 20 | 8.3614e-05 | mV | ss_cold | 5.8936e-06 | 8.3614e-05 | met on the schematic | extracted core, schematic blocks |
| DC offset of the inverting input node from OUT | at most 20 | 0.11203 | mV | ss_cold | 0.0050846 | 0.11203 | met on the schematic | extracted core, schematic blocks |
| Return of OUT into its 0.3 to 1.3 V swing after fast-settle falls at the peak of a 5 mVpp, 10 Hz input | at most 3 | 0.15422 | s | ss_cold | 0.054387 | 0.15422 | met on the schematic | extracted core, schematic blocks |
| Return of OUT into its 0.3 to 1.3 V swing after a +50 mV differential step, restore after 64 cycles | at most 3 | 0.0020045 | s | ss_cold | 0.0020032 | 0.0020045 | met on the schematic | extracted core, schematic blocks |
| Return of OUT into its 0.3 to 1.3 V swing after a -50 mV differential step, restore after 64 cycles | at most 3 | 0.0020117 | s | ss_cold | 0.0020082 | 0.0020117 | met on the schematic | extracted core, schematic blocks |
| READY's fall after OUT passes the overload detector's nominal threshold (0.15 V, or VDDA - 0.15 V), worse polarity of a 50 mV step | at most 5 | 3.7568 | us | ss_cold | 3.3914 | 3.7568 | met on the schematic | extracted core, schematic blocks |
| Low threshold of the overload detector, either sweep, below the legal swing | at most 0.25 | 0.16086 | V | ff_hot | 0.1524 | 0.16086 | met on the schematic | schematic |
| Low threshold of the overload detector, either sweep, above a railed OUT | at least 0.06 | 0.12738 | V | ss_cold | 0.12738 | 0.13634 | met on the schematic | schematic |
| High threshold of the overload detector, either sweep, above the legal swing | at least 1 | 1.4292 | V | ss_cold | 1.4292 | 1.764 | met on the schematic | schematic |
| Distance of the overload detector's high threshold below VDDA, either sweep | at least 0.06 | 0.14356 | V | tt | 0.14356 | 0.15093 | met on the schematic | schematic |
| Supply current of the overload detector, awake, OUT at VREF | at most 0.3 | 0.1473 | uA | ff_hot | 0.13681 | 0.1473 | met on the schematic | schematic |
| Peak of OVL after READY under a 2 mVpp, 100 Hz input | at least -0.1, at most 0.2 | 9.0651e-10 | V | ss_cold | 9.0651e-10 | 7.0499e-09 | met on the schematic | extracted core, schematic blocks |
| Peak of OVL over the last second of a 5 mVpp, 10 Hz input | at least -0.1, at most 0.2 | 1.3724e-10 | V | ss_cold | 1.3724e-10 | 7.0523e-09 | met on the schematic | extracted core, schematic blocks |
| Peak of OVL after READY through a wake-up and a short power-down pulse | at least -0.1, at most 0.2 | 9.0632e-10 | V | ss_cold | 9.0632e-10 | 7.0627e-09 | met on the schematic | extracted core, schematic blocks |
| Sequencer supply current awake, after READY, CLK running | at most 0.1 | 0.0098795 | uA | tt | 0.0098795 | 0.0098795 | met on the schematic | extracted core, schematic blocks, sequencer gates |
| Sequencer supply current in power-down, CLK running | at most 150 | 16.74 | nA | ff_hot | 16.74 | 16.74 | met on the schematic | extracted core, schematic blocks, sequencer gates |
| Sequencer supply current in power-down, CLK stopped low | at most 150 | 5.1159 | nA | ff_hot | 5.1159 | 5.1159 | met on the schematic | extracted core, schematic blocks, sequencer gates |
| Power-down current of the macro, VDDA and VDDD, the worse of CLK running and stopped | at most 150 | 16.837 | nA | ff_hot | 16.837 | 16.837 | met on the schematic | extracted core, schematic blocks, sequencer gates |
| OUT's 4 ms value after each wake-up against 100 times the differential input step applied once READY is high | at most 2 | 1.4226 | % | ff_hot | 0.62906 | 1.4226 | met on the schematic | extracted core, schematic blocks |
| Lower -3 dB corner in each of 40 mismatch samples | at most 1 | 0.4517 | Hz | ff_hot sample 39 | 0.039499 | 0.4517 | met on the schematic | extracted core, schematic blocks |
| DC offset of OUT from VREF in each of 40 mismatch samples | at most 20 | 9.0023 | mV | ff_hot sample 12 | 0.019202 | 9.0023 | met on the schematic | extracted core, schematic blocks |
| Input-referred noise, 0.5 Hz to 1 kHz, from the model, with the pseudo-resistors' thermal noise | at most 6 | 3.8109 | uVrms | ff_hot | 3.1952 | 3.8109 | met on the schematic | model |
| Input-referred noise, 0.5 Hz to 1 kHz, from the model, with the pseudo-resistors' thermal noise, stretch | at most 3.5 | 3.8109 | uVrms | ff_hot | 3.1952 | 3.8109 | missed on the schematic (stretch) | model |
| Frozen noise of the fast-settle release at OUT, rms, an estimate from .noise with FS closed | at most 4.3 | 2 | mV | ff_hot | 1.489 | 2 | met on the schematic | extracted core, schematic blocks |
| Return of OUT into its 0.3 to 1.3 V swing after fast-settle falls at the peak of a 5 mVpp, 10 Hz input, in each of 40 mismatch samples | at most 3 | 0.35313 | s | ss_cold sample 38 | 0.057189 | 0.35313 | met on the schematic | extracted core, schematic blocks |
| OVL of the overload detector at 0.9 V on the falling sweep, after the high overload, in each of 40 mismatch samples | at least -0.1, at most 0.2 | -0.00078525 | V | ss_cold sample 35 | -0.00078525 | 0.0059206 | met on the schematic | schematic |
| Low threshold of the overload detector in each of 40 mismatch samples, below the legal swing | at most 0.25 | 0.21595 | V | ff_hot sample 39 | 0.1208 | 0.21595 | met on the schematic | schematic |
| Low threshold of the overload detector in each of 40 mismatch samples, above a railed OUT | at least 0.06 | 0.09579 | V | ss_cold sample 26 | 0.09579 | 0.19117 | met on the schematic | schematic |
| High threshold of the overload detector in each of 40 mismatch samples, above the legal swing | at least 1 | 1.39 | V | ss_cold sample 34 | 1.39 | 1.8019 | met on the schematic | schematic |
| Distance of the overload detector's high threshold below VDDA in each of 40 mismatch samples | at least 0.06 | 0.10871 | V | tt sample 7 | 0.10871 | 0.18993 | met on the schematic | schematic |
| Return of OUT after a +50 mV differential step in each of 40 mismatch samples | at most 3 | 0.0020036 | s | tt sample 12 | 0.0020031 | 0.0020036 | met on the schematic | extracted core, schematic blocks |
| Return of OUT after a -50 mV differential step in each of 40 mismatch samples | at most 3 | 0.0020095 | s | tt sample 20 | 0.0020087 | 0.0020095 | met on the schematic | extracted core, schematic blocks |

The curves in this datasheet are drawn by `tools/datasheet_plots.py` (`make datasheet-plots`) from the bench output of that run, with the core extracted; the layout plot is drawn from the core's GDS. Gain against frequency at the three corners, from `ac`:

![Gain](gain.png)

## Noise

The input-referred noise density at the three corners, from `noise` (`.noise` on the transistors, the specification's rows), is shown below. It integrates to 3.15 to 3.44 uVrms from 0.5 Hz to 1 kHz, without most of the pseudo-resistors' noise.

![Input noise density](noise_density.png)

The kit's transistor model gives a pseudo-resistor element, in weak inversion at zero drain-to-source voltage, almost none of the thermal noise of its conductance, so `.noise` misses most of the pseudo-resistors' noise. The model adds 4kT times each pseudo-resistor's conductance at rest and gives 3.37, 3.20 and 3.81 uVrms at tt, ss_cold and ff_hot (`model`, rows `model_noise`, at most 6 uVrms, and `model_noise_stretch`, 3.5 uVrms, missed at ff_hot). Take the model's figure as the estimate that includes the pseudo-resistors.

## Power

| Branch | Current at tt | Source |
|---|---|---|
| Core (OTA tail 4 uA, second stage 3 uA, bias bank) | 9.007 uA | `supply` |
| Overload detector | 0.146 uA | `supply` |
| Switch drivers | 0.001 nA | `supply` |
| IBIAS input | 1.0 uA | pin table |
| Sequencer on VDDD, CLK running | 0.0099 uA | `power` |
| Total at 1.8 V | 18.29 uW | `power` |

The split comes from `signoff sim signoff/channel.toml supply --samples 0` on commit e49a274, with the core extracted, in which each block has its own source of VDDA; the core draws 9.00 to 9.02 uA over the corners. The `power` and `powerdown` benches run the sequencer as its synthesised sky130_fd_sc_hd gates in transistors (`cells/sequencer.spice`, generated by `tools/sequencer_netlist.py`), so that VDDD carries the logic's own current.

| Power-down current at ff_hot | Current | Source |
|---|---|---|
| VDDA | 0.097 nA | `powerdown`, the specification's row |
| VDDD, CLK running | 16.7 nA | `powerdown` |
| VDDD, CLK stopped low | 5.1 nA | `powerdown` |
| Macro, VDDA and VDDD, CLK running | 16.8 nA | `powerdown`, own row at most 150 nA |

Nearly all of the macro's power-down current is the sequencer's, and most of it is CLK's switching. You may stop CLK, held low, while PD is high, which brings the macro to about 5.2 nA at ff_hot; restart it before you release PD, because the release is synchronised to CLK and the fast-settle hold counts its cycles.

## Model

`model/frontend.va` is the channel's Verilog-A model for system simulation, compiled with OpenVAF (`make model`). Its pins are INP, INN, OUT, VREF, VDDA and VSS; bias, power-down, fast-settle and OVL are not modelled. It is the channel's transfer function written as equations: OUT = VREF + A H(s) (INP - INN), with A = (Cin/Cf) / (1 + 1/(A_ota beta)) and beta = Cf / (Cin + Cf + Cp), a lower edge from the pseudo-resistor's large-signal law fitted to a sweep of the feedback block, and an upper edge of beta times the OTA's GBW. The output is limited to its measured swing, the input carries white and 1/f noise, and VDDA draws the supply current. The `model` bench takes every parameter from block runs at each corner and compares the model with the transistors.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Cin, Cf | 40 pF, 400 fF | 45.5 pF, 455 fF | 34.9 pF, 349 fF |
| Cp | 0.88 pF | 0.93 pF | 0.85 pF |
| OTA gain, GBW | 92.6 dB, 764 kHz | 91.2 dB, 711 kHz | 92.0 dB, 810 kHz |
| Upper edge, model and transistors | 6264 and 6291 Hz | 5775 and 5787 Hz | 6699 and 6741 Hz |
| Lower edge, model and transistors | 0.163 and 0.154 Hz | 0.080 and 0.076 Hz | 0.305 and 0.296 Hz |
| THD of a 10 Hz, 5 mVpp input, from the model | 0.66 % | 0.40 % | 0.52 % |
| Input noise, from the model | 3.37 uVrms | 3.20 uVrms | 3.81 uVrms |

The THD is taken over the last 100 periods of a 12 s record of the model alone. Its main cause is the pseudo-resistors' rectification, which also moves OUT's mean by 4.6, 9.1 and 110 mV at the three corners.

## Area and layout

| Part | Area | Source |
|---|---|---|
| Core (OTA and bias bank), drawn | 32,256 um2 (209.8 by 153.9 um) | `layout/core.tcl` |
| Capacitor arrays, 404 MIM units with dummies | about 58,000 um2 | estimate at the minimum MIM spacing |
| Sequencer, routed | 3,960 um2 (die, at 30 % utilisation) | `make flow` on commit cee4345, whose RTL the run under Results signs off |
| Feedback networks, switch drivers, overload detector | about 1,500 um2 | estimate from device areas |
| Macro, with 15 % for wiring and guard rings | about 0.11 mm2 | estimate |

Only the core and the sequencer are laid out. The other areas are estimates and no drawn layout backs them.

![Core layout](core_layout.png)
