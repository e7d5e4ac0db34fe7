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

OUT is VREF + 100 (INP - INN). Both OTA inputs see the same divider of 200 units of Cin against two units of Cf, so a common-mode input cancels. A pseudo-resistor of four stacked PMOS elements across each Cf sets the input nodes' DC level and the lower band edge, and its gate line comes from a translinear loop in the bias bank, so that the edge holds over process and temperature. On the inverting side the gate line follows the lower of two taps of OUT, half of its swing below VREF and 0.3 of it above, so that an offset of either sign clears within a second. A fast-settle switch across each pseudo-resistor holds both inputs at VREF while FS is high. The OTA and its bias bank form the drawn core.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDDA | supply | Analog supply, 1.6 to 1.95 V |
| VDDD | supply | Sequencer supply, equal to VDDA within 50 mV |
| VSS | ground | Common ground and substrate |
| INP, INN | input | Electrodes, each behind up to 100 kOhm. Their DC level is blocked by Cin |
| VREF | input | 0.6 V reference, behind up to 5 kOhm |
| IBIAS | input | 1.0 uA sourced into the pin, behind 100 MOhm in parallel with 2 pF. Turn it off in power-down |
| CLK | input | 32.768 kHz, VDDD swing, with rise and fall times of at most 5 ns. It may stop, held low, while PD is high; restart it before you release PD |
| PD | input | Power-down, active high, VDDD swing. Hold PD high while VDDA and VDDD rise and until both are valid, because PD is the sequencer's only reset |
| OUT | output | VREF + 100 (INP - INN), into up to 5 pF |
| READY | output | High while OUT is valid |

## Operation

You start the channel by releasing PD. While PD is high, the OTA, the bias bank and the overload detector carry no current, OUT and both input nodes are held at VREF with FS closed, and both input capacitors keep their operating charge. PD acts at once. Its release is synchronised to CLK, and the sequencer then holds FS high for 16 clock cycles while the OTA settles both inputs in unity gain. READY rises two cycles after FS falls, and OVL holds it low at once whenever OUT leaves the detector's window. Sample OUT only while READY is high.

| Step | Time |
|---|---|
| Bias bank start, every line within 2 % of its branch current | 104 to 135 us |
| Fast-settle hold | 16 CLK cycles, 488 us |
| READY after FS falls | 2 CLK cycles, 61 us |
| PD release to READY | 0.520 ms, and 0.542 ms after a 20 us PD pulse |
| PD release to an amplified output | 0.755 to 0.764 ms, after a 1 mV input step 0.7 ms after the release |

The wake-up is measured with an input that only an amplifying channel follows. Once READY is high after each release, the bench steps the electrodes by 1 mV, up after the first release and back down after the second, and the specification's wake-up figure is the time from the release until OUT stays within 10 mV of its value 4 ms after the release. That value lies within 0.59 to 1.31 % of 100 times the step over the corners (`wakeup_gain`), most of the error being the lower edge's droop over the 3.3 ms after the step. The figures come from `startup` and `wakeup` in the run named under Results, simulated with the core from its extracted layout and every other block from its schematic. The plot shows the wake-up and a 20 us power-down pulse at tt. The spikes on OUT at each edge of PD come while FS is high and READY is low, as the bias bank starts or parks.

![Wake-up](wakeup.png)

An input present while FS is high is stored on the input capacitors when FS falls, so OUT starts up to 100 times that input away from VREF. An offset of either sign clears through the pseudo-resistors: after a step that takes OUT to 1.3 V or 0.3 V, OUT is back within 100 mV of VREF in 0.23 to 0.81 s over the corners (`baseline`), and after a release at the input's peak OUT is back in 0.3 to 1.3 V within 0.35 s at the slowest corner and mismatch sample (`recovery`). Under a 5 mVpp, 10 Hz input OUT's mean sits -25 to +38 mV from VREF. While an offset of more than about 0.2 V lasts, the pseudo-resistors' rising conductance also lifts the lower band edge toward 10 Hz, so the 10 Hz gain at a stored level stays within 1 % of midband only between about 0.39 and 0.72 V at tt (`swing` on ee28b88, outside CI, the core extracted). At 70 C on typical and fs silicon, outside the sign-off corners, a small positive offset clears more slowly: OUT's mean moves by up to +107 mV under that input, and a +7 mV step leaves OUT 0.26 V above VREF 2 s later at fs, 1.95 V, 70 C (`doc/crossings.md`). Hold the input quiet during the fast-settle phase where you can. The release also freezes the noise that the input capacitors hold at that moment. `.noise` with FS closed estimates it at 15 to 20 uVrms referred to the input, 1.5 to 2.0 mVrms at OUT (`frozen` in the run named under Results, core extracted). ngspice has no periodic noise analysis, so this figure is an estimate, not a sampled-noise result.

## Overload restore

A differential step of a few tens of millivolts at the electrodes, such as an electrode offset change, drives OUT into a rail. The overload detector raises OVL while OUT is below about 0.17 V or above about VDDA - 0.35 V, both inside the amplifier's linear swing, and OVL gates READY directly, so READY falls within 2 us of OUT passing a threshold, and the sequencer counts a synchronised copy of OVL. When OVL has been high for RESTORE_CYCLES consecutive cycles, the sequencer runs the fast-settle hold again, which re-zeroes the input capacitors on the new electrode level, and READY rises two cycles after FS falls. The sequencer ignores OVL while FS is high. A pulse that rails OUT for less than the count, such as a pacemaker spike, lowers READY while it lasts. Once a CLK edge has sampled the pulse, READY is also low from the second edge after that one until the third edge after OVL falls. So READY returns 2 to 3 cycles after OVL falls, and a pulse that only one or two edges sampled lets READY rise when OVL falls and fall again for one or two cycles. With slow devices at 1.6 V and 0 C a positive step can clear by itself through the pseudo-resistors before the restore count ends; OVL then falls and READY rises again with OUT inside its swing.

| Parameter | Value |
|---|---|
| RESTORE_CYCLES | 4096 (125 ms), a parameter of the sequencer |
| Low threshold | OVL rises at 0.168 to 0.170 V as OUT falls and falls at 0.187 to 0.189 V as it rises, over the corners; 0.157 to 0.204 V over 40 mismatch samples at each corner |
| High threshold, below VDDA | 0.335 to 0.349 V over the corners (1.238 V at ss_cold), 1.23 to 1.27 V at 1.6 V over every process from 0 to 70 C (`benches/blocks/detector_corners.toml` on 17e8864, schematic), at least 0.326 V below VDDA over the mismatch samples |
| OUT past a threshold to READY low | 1.77 to 1.78 us, the worse polarity of a 50 mV step, from the nominal thresholds of 0.18 V and VDDA - 0.35 V |
| Input step to READY low | 6.4 to 8.3 us after a +50 mV step, 4.6 to 5.0 us after a -50 mV step |
| Restore to OUT within its swing, 64-cycle build | 2.0 ms after the step, at every corner and in 40 mismatch samples at tt |
| Restore to OUT within its swing, shipped count | 0.125 s after a +50 mV step at ff_hot (21 ms at tt and 1.9 ms at ss_cold, cleared by the pseudo-resistors first), 0.063 to 0.118 s after a -50 mV step |

The thresholds come from the detector's block bench on the schematic, and the step and restore figures from the channel with the core extracted, in the run named under Results and, for the shipped count, in its own run. The plot shows a +50 mV and a -50 mV step at tt with a build of the sequencer whose RESTORE_CYCLES is 64, as the channel's sign-off runs it. With the shipped count the restore starts about 125 ms after the step; [the overload run at the shipped count](overload_full.md) records that run at every corner.

![Overload restore](overload.png)

READY guarantees that OUT lies inside the amplifier's linear swing, where its 10 Hz gain at a held output level stays within 1 % of midband: 0.127 to 0.146 V at the bottom and 0.17 to 0.19 V below VDDA at the top over the corners (`output_swing`). The sign-off counts, on every sequenced bench at every corner and through steps of +-3 to +-300 mV at the electrodes, the time with READY high and OUT outside 0.15 V to VDDA - 0.19 V beyond 5 us after OUT leaves it, and finds none. READY does not guarantee the 10 Hz gain while a stored offset decays (see Operation), nor the thresholds beyond the 40 mismatch samples of the sign-off.

## Sequencer

| Parameter | Value | Meaning |
|---|---|---|
| HOLD_CYCLES | 16 | CLK cycles of FS high after a release or before a restore ends |
| READY_CYCLES | 2 | CLK cycles from the fall of FS to the rise of READY |
| RESTORE_CYCLES | 4096 | Consecutive cycles of synchronised OVL, with FS low, that start a restore |

The sequencer passes its self-checking testbench, with directed cases of OVL against READY and of CLK stopped in power-down, and a reset test from unknown registers with the supply rising, on its RTL and on its sky130_fd_sc_hd gates, and the kit's stock OpenROAD flow routes it on sky130_fd_sc_hd with no violation and a setup slack of 3.82 ns at the slow library corner and a hold slack of 0.150 ns at the fast one, each with a 5 % derate.

## Results

The table below is generated by `tools/results_table.py` from signoff's `spec/table.md` of `signoff run signoff/channel.toml` on commit 94fe3c0 (2026-12-26, SIGNOFF PASS); later commits change documents and a comment in the bias bank, and add a planted fault and the row of READY inside the swing on the power bench (0 us at tt), which that run did not have. The corners are tt (1.8 V, 27 C), ss_cold (1.6 V, slow, 0 C, high resistance and capacitance) and ff_hot (1.95 V, fast, 70 C, low resistance and capacitance), and rows with 40 mismatch samples use fixed seeds. The last column says where each figure comes from: the model, the schematic, the core from its extracted layout (capacitance only) with every other block from its schematic, the same with the sequencer as its sky130_fd_sc_hd gates in transistors (the power rows), the sequencer's RTL and gates in Icarus, or its routed layout. The other sequenced benches run the sequencer's RTL in d_cosim. signoff words every transistor figure "on the schematic", because the channel's configuration is of kind models.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | From |
|---|---|---|---|---|---|---|---|---|
| Midband gain at 10 Hz | at least 39, at most 41 | 39.986 | dB | ss_cold | 39.986 | 39.989 | met on the schematic | extracted core, schematic blocks |
| Lower -3 dB corner | at most 1 | 0.29581 | Hz | ff_hot | 0.075935 | 0.29581 | met on the schematic | extracted core, schematic blocks |
| Upper -3 dB corner into 5 pF | at least 1000 | 5787.1 | Hz | ss_cold | 5787.1 | 6740.4 | met on the schematic | extracted core, schematic blocks |
| Input-referred noise, 0.5 Hz to 1 kHz | at most 6 | 3.443 | uVrms | ff_hot | 3.1547 | 3.443 | met on the schematic | extracted core, schematic blocks |
| Input-referred noise, 0.5 Hz to 1 kHz, stretch | at most 3.5 | 3.443 | uVrms | ff_hot | 3.1547 | 3.443 | met on the schematic (stretch) | extracted core, schematic blocks |
| CMRR at 50 Hz without mismatch | at least 80 | 91.302 | dB | ss_cold | 91.302 | 121.54 | met on the schematic | extracted core, schematic blocks |
| CMRR at 50 Hz in each of 40 mismatch samples | at least 50 | 67.7 | dB | ss_cold sample 36 | 67.7 | 100.99 | met on the schematic | extracted core, schematic blocks |
| CMRR at 50 Hz in each of 40 mismatch samples, stretch | at least 60 | 67.7 | dB | ss_cold sample 36 | 67.7 | 100.99 | met on the schematic (stretch) | extracted core, schematic blocks |
| Wake-up, power-down release to within 10 mV of the 4 ms output | at most 2 | 0.76417 | ms | ss_cold | 0.75439 | 0.76417 | met on the schematic | extracted core, schematic blocks |
| Active power with the bias input | at most 22 | 18.302 | uW | tt | 18.302 | 18.302 | met on the schematic | extracted core, schematic blocks, sequencer gates |
| Power-down current on the analog supply | at most 150 | 0.044972 | nA | ff_hot | 0.044972 | 0.044972 | met on the schematic | extracted core, schematic blocks, sequencer gates |
| Whole channel with its sequencer, 100 Hz transient gain, typical | at least 39, at most 41 | 39.996 | dB | tt | 39.996 | 39.996 | met on the schematic | extracted core, schematic blocks |
| Whole channel with its sequencer, 100 Hz transient gain | at least 39, at most 41 | 39.987 | dB | ss_cold | 39.987 | 39.996 | met on the schematic | extracted core, schematic blocks |
| Loop phase margin while amplifying, into 5 pF | at least 45 | 98.752 | deg | ff_hot | 98.752 | 100.68 | met on the schematic | extracted core, schematic blocks |
| Loop phase margin with fast-settle closed, into 5 pF | at least 45 | 54.01 | deg | ff_hot | 54.01 | 72.333 | met on the schematic | extracted core, schematic blocks |
| Bias bank settles within 2% after power-down release | at most 200 | 135.07 | us | ss_cold | 104.03 | 135.07 | met on the schematic | extracted core, schematic blocks |
| Model's upper -3 dB corner against the transistors | at most 10 | 0.62817 | % | ff_hot | 0.21055 | 0.62817 | met on the schematic | model |
| THD of a 10 Hz, 5 mVpp input, from the model | no limit | 0.93424 | % | tt | 0.50433 | 0.93424 | measured on the schematic (stretch) | model |
| Sequencer self-checking bench, failures | at most 0 | 0 |  | tt | 0 | 0 | met | RTL and gates, Icarus |
| Sequencer reset test, unknown outputs | at most 0 | 0 |  | tt | 0 | 0 | met | RTL and gates, Icarus |
| Sequencer through the stock flow, routing and DRC violations | at most 0 | 0 |  | tt | 0 | 0 | met | routed layout, OpenROAD |
| Sequencer worst setup slack at the slow library corner | at least 0 | 3.8152 | ns | tt | 3.8152 | 3.8152 | met | routed layout, OpenROAD |
| Sequencer worst hold slack at the fast library corner | at least 0 | 0.1496 | ns | tt | 0.1496 | 0.1496 | met | routed layout, OpenROAD |
| DC offset of the non-inverting input node from VREF | at most 20 | 0.00018881 | mV | ss_cold | 6.5746e-05 | 0.00018881 | met on the schematic | extracted core, schematic blocks |
| DC offset of the inverting input node from OUT | at most 20 | 0.11031 | mV | ss_cold | 0.0048545 | 0.11031 | met on the schematic | extracted core, schematic blocks |
| Return of OUT into its 0.3 to 1.3 V swing after fast-settle falls at the peak of a 5 mVpp, 10 Hz input | at most 3 | 0.25091 | s | ss_cold | 0.056684 | 0.25091 | met on the schematic | extracted core, schematic blocks |
| Shift of OUT's mean from VREF under a 5 mVpp, 10 Hz input, over the last second of a 10 s record | at least -50, at most 50 | 37.573 | mV | ff_hot | -24.826 | 37.573 | met on the schematic | extracted core, schematic blocks |
| Return of OUT within 100 mV of VREF after a +7 mV differential step, which takes it to 1.3 V, fast-settle open | at most 1 | 0.58273 | s | ff_hot | 0.28471 | 0.58273 | met on the schematic | extracted core, schematic blocks |
| Return of OUT within 100 mV of VREF after a -3 mV differential step, which takes it to 0.3 V, fast-settle open | at most 1 | 0.81204 | s | ss_cold | 0.23138 | 0.81204 | met on the schematic | extracted core, schematic blocks |
| Peak of OVL from a fast-settle release at the negative peak of a 5 mVpp, 10 Hz input to the end of the 10 s record | at least -0.1, at most 0.2 | 4.7742e-08 | V | tt | 4.7742e-08 | 2.1787e-07 | met on the schematic | extracted core, schematic blocks |
| Return of OUT into its 0.3 to 1.3 V swing after a +50 mV differential step, restore after 64 cycles | at most 3 | 0.0020033 | s | ff_hot | 0.0019405 | 0.0020033 | met on the schematic | extracted core, schematic blocks |
| Return of OUT into its 0.3 to 1.3 V swing after a -50 mV differential step, restore after 64 cycles | at most 3 | 0.0020118 | s | ss_cold | 0.0020082 | 0.0020118 | met on the schematic | extracted core, schematic blocks |
| READY's fall after OUT passes the overload detector's nominal threshold (0.18 V, or VDDA - 0.35 V), worse polarity of a 50 mV step | at most 5 | 1.7826 | us | ff_hot | 1.7666 | 1.7826 | met on the schematic | extracted core, schematic blocks |
| Low threshold of the overload detector, either sweep, below the legal swing | at most 0.25 | 0.18864 | V | ff_hot | 0.18673 | 0.18864 | met on the schematic | schematic |
| Low threshold of the overload detector, either sweep, above a railed OUT | at least 0.06 | 0.16764 | V | tt | 0.16764 | 0.16991 | met on the schematic | schematic |
| High threshold of the overload detector, either sweep, above the largest legal excursion | at least 1.15 | 1.2376 | V | ss_cold | 1.2376 | 1.5956 | met on the schematic | schematic |
| Distance of the overload detector's high threshold below VDDA, either sweep | at least 0.06 | 0.33515 | V | ff_hot | 0.33515 | 0.34861 | met on the schematic | schematic |
| Distance of the overload detector's higher high threshold below VDDA, inside the top of the swing | at least 0.3 | 0.33515 | V | ff_hot | 0.33515 | 0.34861 | met on the schematic | schematic |
| Level at which OVL rises as OUT falls, inside the bottom of the amplifier's swing | at least 0.15 | 0.16764 | V | tt | 0.16764 | 0.16991 | met on the schematic | schematic |
| Peak of OUT after a fast-settle release at the negative peak of a 5 mVpp, 10 Hz input, below the detector's high threshold with room for 41 dB, the release step, frozen noise and offset | at most 1.08 | 1.02 | V | ff_hot | 0.93223 | 1.02 | met on the schematic | extracted core, schematic blocks |
| Supply current of the overload detector, awake, OUT at VREF | at most 0.3 | 0.1521 | uA | ff_hot | 0.1418 | 0.1521 | met on the schematic | schematic |
| Peak of OVL after READY under a 2 mVpp, 100 Hz input | at least -0.1, at most 0.2 | 9.1525e-10 | V | ss_cold | 9.1525e-10 | 7.0489e-09 | met on the schematic | extracted core, schematic blocks |
| Peak of OVL over the last second of a 5 mVpp, 10 Hz input | at least -0.1, at most 0.2 | 1.2457e-08 | V | ff_hot | 1.2457e-08 | 2.4442e-08 | met on the schematic | extracted core, schematic blocks |
| Peak of OVL after READY through a wake-up and a short power-down pulse | at least -0.1, at most 0.2 | 9.1509e-10 | V | ss_cold | 9.1509e-10 | 7.0488e-09 | met on the schematic | extracted core, schematic blocks |
| Sequencer supply current awake, after READY, CLK running | at most 0.1 | 0.0098795 | uA | tt | 0.0098795 | 0.0098795 | met on the schematic | extracted core, schematic blocks, sequencer gates |
| Sequencer supply current in power-down, CLK running | at most 150 | 16.74 | nA | ff_hot | 16.74 | 16.74 | met on the schematic | extracted core, schematic blocks, sequencer gates |
| Sequencer supply current in power-down, CLK stopped low | at most 150 | 5.1159 | nA | ff_hot | 5.1159 | 5.1159 | met on the schematic | extracted core, schematic blocks, sequencer gates |
| Power-down current of the macro, VDDA and VDDD, the worse of CLK running and stopped | at most 150 | 16.785 | nA | ff_hot | 16.785 | 16.785 | met on the schematic | extracted core, schematic blocks, sequencer gates |
| OUT's 4 ms value after each wake-up against 100 times the differential input step applied once READY is high | at most 2 | 1.3062 | % | ff_hot | 0.59415 | 1.3062 | met on the schematic | extracted core, schematic blocks |
| Bottom of the amplifier's linear swing, where its 10 Hz gain at a held output level leaves 1 % of its value at VREF, with bench resistors in place of the pseudo-resistors | at most 0.15 | 0.14259 | V | ff_hot | 0.1269 | 0.14259 | met on the schematic | extracted core, schematic blocks |
| Top of the amplifier's linear swing below VDDA, where its 10 Hz gain at a held output level leaves 1 % of its value at VREF, with bench resistors in place of the pseudo-resistors | at most 0.19 | 0.18319 | V | ff_hot | 0.16943 | 0.18319 | met on the schematic | extracted core, schematic blocks |
| Time with READY high while OUT lies outside the amplifier's linear swing (0.15 V to VDDA - 0.19 V), counted from 5 us after OUT leaves it, the detector's allowance, through two wake-ups | at most 0 | 0 | us | tt | 0 | 0 | met on the schematic | extracted core, schematic blocks |
| Time with READY high while OUT lies outside the amplifier's linear swing (0.15 V to VDDA - 0.19 V), counted from 5 us after OUT leaves it, the detector's allowance, under a 2 mVpp, 100 Hz input | at most 0 | 0 | us | tt | 0 | 0 | met on the schematic | extracted core, schematic blocks |
| Time with READY high while OUT lies outside the amplifier's linear swing (0.15 V to VDDA - 0.19 V), counted from 5 us after OUT leaves it, the detector's allowance, through a +50 mV and a -50 mV step | at most 0 | 0 | us | tt | 0 | 0 | met on the schematic | extracted core, schematic blocks |
| Time with READY high while OUT lies outside the amplifier's linear swing (0.15 V to VDDA - 0.19 V), counted from 5 us after OUT leaves it, the detector's allowance, through steps of +6, -3, +8, -4.5 and +20 mV and their returns | at most 0 | 0 | us | tt | 0 | 0 | met on the schematic | extracted core, schematic blocks |
| Time with READY high while OUT lies outside the amplifier's linear swing (0.15 V to VDDA - 0.19 V), counted from 5 us after OUT leaves it, the detector's allowance, through steps of -20, +50, -50, +300 and -300 mV and their returns | at most 0 | 0 | us | tt | 0 | 0 | met on the schematic | extracted core, schematic blocks |
| Steps of +6, -3, +8, -4.5 and +20 mV and their returns that end their 4 ms record with OUT outside the amplifier's linear swing (0.15 V to VDDA - 0.19 V) or READY low | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | extracted core, schematic blocks |
| Steps of -20, +50, -50, +300 and -300 mV and their returns that end their 4 ms record with OUT outside the amplifier's linear swing (0.15 V to VDDA - 0.19 V) or READY low | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | extracted core, schematic blocks |
| Lower -3 dB corner in each of 40 mismatch samples | at most 1 | 0.38465 | Hz | ff_hot sample 16 | 0.042572 | 0.38465 | met on the schematic | extracted core, schematic blocks |
| DC offset of OUT from VREF in each of 40 mismatch samples | at most 20 | 6.742 | mV | ff_hot sample 40 | 0.074522 | 6.742 | met on the schematic | extracted core, schematic blocks |
| Input-referred noise, 0.5 Hz to 1 kHz, from the model, with the pseudo-resistors' thermal noise | at most 6 | 3.8107 | uVrms | ff_hot | 3.1952 | 3.8107 | met on the schematic | model |
| Input-referred noise, 0.5 Hz to 1 kHz, from the model, with the pseudo-resistors' thermal noise, stretch | at most 3.5 | 3.8107 | uVrms | ff_hot | 3.1952 | 3.8107 | missed on the schematic (stretch) | model |
| Frozen noise of the fast-settle release at OUT, rms, an estimate from .noise with FS closed | at most 4.3 | 2.0002 | mV | ff_hot | 1.489 | 2.0002 | met on the schematic | extracted core, schematic blocks |
| Return of OUT into its 0.3 to 1.3 V swing after fast-settle falls at the peak of a 5 mVpp, 10 Hz input, in each of 40 mismatch samples | at most 3 | 0.35389 | s | ss_cold sample 27 | 0.15488 | 0.35389 | met on the schematic | extracted core, schematic blocks |
| OVL of the overload detector at 0.9 V on the falling sweep, after the high overload, in each of 40 mismatch samples | at least -0.1, at most 0.2 | -0.016037 | V | tt sample 8 | -0.016037 | 0.0046282 | met on the schematic | schematic |
| Low threshold of the overload detector in each of 40 mismatch samples, below the legal swing | at most 0.25 | 0.204 | V | ss_cold sample 6 | 0.17573 | 0.204 | met on the schematic | schematic |
| Low threshold of the overload detector in each of 40 mismatch samples, above a railed OUT | at least 0.06 | 0.1569 | V | tt sample 26 | 0.1569 | 0.18466 | met on the schematic | schematic |
| High threshold of the overload detector in each of 40 mismatch samples, above the largest legal excursion | at least 1.15 | 1.2297 | V | ss_cold sample 22 | 1.2297 | 1.6049 | met on the schematic | schematic |
| Distance of the overload detector's high threshold below VDDA in each of 40 mismatch samples | at least 0.06 | 0.32569 | V | ff_hot sample 30 | 0.32569 | 0.35669 | met on the schematic | schematic |
| High threshold of the overload detector in each of 40 mismatch samples at ff, 1.6 V, 70 C, above the largest legal excursion | at least 1.15 | 1.2312 | V | ff_hot vdd=1.6 sample 40 | 1.2312 | 1.2484 | met on the schematic | schematic |
| Distance of the overload detector's higher high threshold below VDDA in each of 40 mismatch samples at 1.6 V, inside VDDA - 0.3 V | at least 0.3 | 0.33302 | V | ff_hot vdd=1.6 sample 30 | 0.33302 | 0.35669 | met on the schematic | schematic |
| Return of OUT after a +50 mV differential step in each of 40 mismatch samples | at most 3 | 0.0020036 | s | tt sample 6 | 0.0020031 | 0.0020036 | met on the schematic | extracted core, schematic blocks |
| Return of OUT after a -50 mV differential step in each of 40 mismatch samples | at most 3 | 0.0020095 | s | tt sample 17 | 0.0020086 | 0.0020095 | met on the schematic | extracted core, schematic blocks |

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
| Overload detector | 0.151 uA | `supply` |
| Switch drivers | 0.001 nA | `supply` |
| IBIAS input | 1.0 uA | pin table |
| Sequencer on VDDD, CLK running | 0.0099 uA, a lower estimate | `power` |
| Total at 1.8 V | 18.30 uW | `power` |

The split comes from `signoff sim signoff/channel.toml supply --samples 0` on commit 94fe3c0, with the core extracted, in which each block has its own source of VDDA; the core draws 9.00 to 9.02 uA over the corners. The `power` and `powerdown` figures come from the run named under Results, with the core extracted and every other block from its schematic. Both benches run the sequencer as its synthesised sky130_fd_sc_hd gates in transistors (`cells/sequencer.spice`, generated by `tools/sequencer_netlist.py`), so that VDDD carries the logic's own current.

| Power-down current at ff_hot | Current | Source |
|---|---|---|
| VDDA | 0.045 nA | `powerdown`, the specification's row |
| VDDD, CLK running | 16.7 nA, a lower estimate | `powerdown` |
| VDDD, CLK stopped low | 5.1 nA | `powerdown` |
| Macro, VDDA and VDDD, CLK running | 16.8 nA, a lower estimate | `powerdown`, own row at most 150 nA |

Nearly all of the macro's power-down current is the sequencer's, and most of it is CLK's switching. The sequencer's figures are simulated on the kit's sky130_fd_sc_hd SPICE netlists, which have no junction areas or wiring capacitance, so they understate its current with CLK running. Take them as lower estimates. You may stop CLK, held low, while PD is high, which brings the macro to about 5.2 nA at ff_hot; restart it before you release PD, because the release is synchronised to CLK and the fast-settle hold counts its cycles.

## Model

`model/frontend.va` is the channel's Verilog-A model for system simulation, compiled with OpenVAF (`make model`). Its pins are INP, INN, OUT, VREF, VDDA and VSS; bias, power-down, fast-settle and OVL are not modelled. It is the channel's transfer function written as equations: OUT = VREF + A H(s) (INP - INN), with A = (Cin/Cf) / (1 + 1/(A_ota beta)) and beta = Cf / (Cin + Cf + Cp), a lower edge from the pseudo-resistor's large-signal law fitted to a sweep of the feedback block, and an upper edge of beta times the OTA's GBW. The output is limited to its measured swing, the input carries white and 1/f noise, and VDDA draws the supply current. The `model` bench takes every parameter from block runs at each corner and compares the model with the transistors.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Cin, Cf | 40 pF, 400 fF | 45.5 pF, 455 fF | 34.9 pF, 349 fF |
| Cp | 0.88 pF | 0.93 pF | 0.85 pF |
| OTA gain, GBW | 92.6 dB, 764 kHz | 91.2 dB, 711 kHz | 92.0 dB, 810 kHz |
| Upper edge, model and transistors | 6264 and 6291 Hz | 5775 and 5787 Hz | 6699 and 6741 Hz |
| Lower edge, model and transistors | 0.163 and 0.154 Hz | 0.080 and 0.076 Hz | 0.305 and 0.296 Hz |
| THD of a 10 Hz, 5 mVpp input, from the model | 0.93 % | 0.57 % | 0.50 % |
| Input noise, from the model | 3.37 uVrms | 3.20 uVrms | 3.81 uVrms |

The THD is taken over the last 100 periods of a 12 s record of the model alone. Its main cause is the pseudo-resistors' conductance, which rises with the voltage across them at both polarities; the model moves OUT's mean by -23, -19 and +37 mV at the three corners, and the transistors by -25, -21 and +38 mV (`recovery`). The stack that clears offsets of either sign raised the THD from 0.66, 0.40 and 0.52 %, and the transistors give 0.90, 0.55 and 0.49 % over the last 2 s of `recovery`.

## Area and layout

| Part | Area | Source |
|---|---|---|
| Core (OTA and bias bank), drawn | 32,712 um2 (209.9 by 155.9 um) | `layout/core.tcl` |
| Capacitor arrays, 404 MIM units with dummies | about 58,000 um2 | estimate at the minimum MIM spacing |
| Sequencer, routed | 3,960 um2 (die, at 30 % utilisation) | `make flow` on commit cee4345, whose RTL the run under Results signs off |
| Feedback networks, switch drivers, overload detector | about 1,500 um2 | estimate from device areas |
| Macro, with 15 % for wiring and guard rings | about 0.11 mm2 | estimate |

Only the core and the sequencer are laid out. The other areas are estimates and no drawn layout backs them.

![Core layout](core_layout.png)
