# Gauven

Gauven is a single-channel ECG and EEG front end for wearable monitor chips, built as a hard macro in SKY130. Each electrode is AC-coupled through an input capacitor onto a two-stage Miller OTA whose capacitive feedback sets a midband gain of 40 dB, with a passband from below 1 Hz to above 1 kHz and under 6 uVrms of input noise. A bank of low-voltage cascode mirrors fed by the external bias current sets the input pair's tail and every other bias branch with two saturation voltages of headroom, so the tail keeps its cascode output resistance, and the channel its common-mode rejection, at 1.6 V. The macro powers down to leakage, and a SystemVerilog sequencer wakes it up through a counted fast-settle phase and restores it after an overload.

```
 INP --[100k]--||Cin--+-- xp ---------+--------\
                      |               |         OTA >--+-------+---- OUT (5 pF)
        Cf, pseudo-R, FS to VREF      |  xn ---/       |       |
 INN --[100k]--||Cin--+-- xn ---------+                |  overload detector --> OVL
                      +---- Cf, pseudo-R, FS ----------+
 IBIAS --> bias bank --(vbp, vcp)--> OTA tail, second-stage load, detector
                     --(vpr, vpn)--> pseudo-resistor gates
 CLK, PD, OVL --> sequencer --> FS, READY        PD --> park switches
```

OUT is VREF + 100 (INP - INN). Both OTA inputs see the same capacitive divider (200 units of Cin against two units of Cf), so a common-mode input cancels. A pseudo-resistor of four stacked PMOS elements across each Cf sets the DC level of each input node and the lower band edge. The first two elements sit in a well on VREF and the last two in a well on the driven end, and the input node carries a single diffusion, shared with the fast-settle switch, so that little junction current flows from it to VREF. The bias bank drives the elements' gates from a translinear loop, so that each element carries a fixed current density at every corner. The gate line of the inverting side follows the lower of two taps of OUT, half of its swing below VREF and 0.3 of it above, so that the stack clears offsets of either sign and a large output swing does not pump the inverting input. A fast-settle T-switch across each pseudo-resistor holds both inputs at VREF while FS is high, and its inner node is tied to VREF while it is open. The OTA and its bias bank are one drawn cell, the core, and every figure of the channel below is simulated with the core from its extracted layout.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDDA | supply | Analog supply, 1.6 to 1.95 V |
| VDDD | supply | Sequencer supply, equal to VDDA within 50 mV |
| VSS | ground | Common ground and substrate |
| INP, INN | input | Electrodes, each behind 100 kOhm, DC-blocked by Cin |
| VREF | input | 0.6 V reference, behind up to 5 kOhm |
| IBIAS | input | 1.0 uA sourced into the pin, behind 100 MOhm in parallel with 2 pF. Turn it off in power-down |
| CLK | input | 32.768 kHz, VDDD swing, with rise and fall times of at most 5 ns. It may stop, held low, while PD is high; restart it before you release PD |
| PD | input | Power-down, active high, VDDD swing. Hold PD high while VDDA and VDDD rise and until both are valid, because PD is the sequencer's only reset |
| OUT | output | VREF + 100 (INP - INN), into up to 5 pF |
| READY | output | High while OUT is valid |

## Operation

While PD is high, every mirror gate is parked at its off rail and every cascode gate at its conducting rail, so the OTA, the bias bank and the overload detector carry no current, and OUT, xp and xn are all held at VREF with FS closed. Both input capacitors keep their operating charge through power-down. PD acts at once. Its release is synchronised to CLK, and FS then stays high for 16 clock cycles (488 us) while the OTA settles both inputs in unity gain. READY rises two cycles after FS falls, and OVL holds it low at once whenever OUT leaves the detector's window (see Overload restore).

| Step | Time |
|---|---|
| Bias bank start, every line within 0.5 mV (2 % of its branch current) | 104 us at tt, 125 us at ff_hot and 135 us at ss_cold (`startup` in the run below); the pseudo-resistor gate lines are the slowest |
| Fast-settle hold | 16 CLK cycles, 488 us |
| READY after FS falls | 2 CLK cycles, 61 us |
| PD release to READY | 0.520 ms, and 0.542 ms after a 20 us PD pulse (`wakeup`) |
| PD release to an amplified output | 0.755 to 0.764 ms over the corners (`wakeup`), which includes the 0.7 ms after which the bench steps the input |

An input present while FS is high is stored on the input capacitors when FS falls, so OUT starts up to 100 times that input away from VREF. An offset of either sign clears through the pseudo-resistors, whose conductance rises steeply with the voltage across them. After a step that takes OUT to 1.3 V or to 0.3 V, OUT is back within 100 mV of VREF in 0.28 to 0.58 s and 0.23 to 0.81 s over the corners (`baseline`), and under a 5 mVpp, 10 Hz input its mean sits -25 to +38 mV from VREF (`recovery`). While an offset of more than about 0.2 V lasts, that conductance also lifts the lower band edge toward 10 Hz, so low-frequency content is attenuated until the baseline has returned: with OUT held at a stored level, the 10 Hz gain stays within 1 % of midband only between about 0.39 and 0.72 V at tt (`signoff sim benches/long.toml swing` on ee28b88, outside CI, the core extracted). Hold the input quiet during the fast-settle phase where you can.

The wake-up is measured on the whole channel with its sequencer. Once READY is high after each release, the bench steps the electrodes by 1 mV (0.7 ms after the release), and the specification's figure is the time from the release until OUT stays within 10 mV of its value 4 ms after the release. OUT's 4 ms value lies within 0.59 to 1.31 % of 100 times the step over the corners (`wakeup_gain`, at most 2 %), so the figure is the time to a valid, amplified output, and a channel whose OTA or bias bank stays off fails that row.

## Overload restore

A differential step of a few tens of millivolts at the electrodes, an electrode offset change for example, drives OUT into a rail. The overload detector raises OVL while OUT is below about 0.17 V or above about VDDA - 0.35 V (thresholds in the table below), both inside the amplifier's linear swing. OVL gates READY directly, so READY falls within 2 us of OUT passing a threshold, and the sequencer counts a synchronised copy of OVL. When OVL has been high for RESTORE_CYCLES consecutive cycles, the sequencer runs the fast-settle hold again: FS is high for 16 cycles, which re-zeroes the input capacitors on the new electrode level, and READY rises two cycles after FS falls. The sequencer ignores OVL while FS is high. A pulse that rails OUT for less than the count, such as a pacemaker spike, lowers READY while it lasts. Once a CLK edge has sampled the pulse, READY is also low from the second edge after that one until the third edge after OVL falls. So READY returns 2 to 3 cycles after OVL falls, and a pulse that only one or two edges sampled lets READY rise when OVL falls and fall again for one or two cycles.

READY therefore guarantees that OUT lies inside the amplifier's linear swing, the range over which the amplifier's 10 Hz gain at a held output level stays within 1 % of midband (0.127 to 0.146 V at the bottom and 0.17 to 0.19 V below VDDA at the top over the corners, `output_swing`). The sign-off counts, on every sequenced bench at every corner, the time with READY high and OUT outside 0.15 V to VDDA - 0.19 V, beyond an allowance of 5 us after OUT leaves that range for the detector's own delay, and finds none, also through steps of +-3 to +-300 mV at the electrodes (`steps`, `steps_large`). READY does not guarantee the 10 Hz gain while a stored offset decays (see Operation), nor the detector's thresholds beyond the 40 mismatch samples of the sign-off.

| Parameter | Value |
|---|---|
| RESTORE_CYCLES | 4096 (125 ms), a parameter of `rtl/sequencer.sv` |
| Low threshold | OVL rises at 0.168 to 0.170 V as OUT falls and falls at 0.187 to 0.189 V as it rises, over the corners (`detector`); at least 0.157 V and at most 0.204 V over 40 mismatch samples at each corner |
| High threshold, below VDDA | 0.335 to 0.349 V over the corners, either sweep (1.238 V at ss_cold); 1.23 to 1.27 V at 1.6 V over every process from 0 to 70 C (`benches/blocks/detector_corners.toml` on 17e8864, schematic; the high side is unchanged since); at least 0.326 V over 40 mismatch samples at each corner and 0.333 V at ff, 1.6 V, 70 C |
| Detector current | 0.142 to 0.152 uA over the corners |
| OUT past a threshold to READY low | 1.77 to 1.78 us over the corners, the worse polarity of a 50 mV step (`ready_fall`, at most 5 us), measured from the nominal thresholds of 0.18 V and VDDA - 0.35 V |
| Step to OUT back in 0.3 to 1.3 V, shipped count | 0.125 s after a +50 mV step at ff_hot, where the restore clears it, and 21 ms at tt and 1.9 ms at ss_cold, where the pseudo-resistors clear it first; 0.063 to 0.118 s after a -50 mV step (`doc/overload_full.md`) |

The channel benches run the restore with a build of the sequencer whose RESTORE_CYCLES is 64, so that a restore fits into an 11 ms record; `make overload-full` runs the shipped count at every corner and writes its results to `doc/overload_full.md`. The figures in this section and in the step table above come from the run named under Results: the detector's from its block bench on the schematic, the others from the channel with the core from its extracted layout and every other block from its schematic.

## Results

The table below is generated by `tools/results_table.py` from signoff's `spec/table.md` of `signoff run signoff/channel.toml` on commit 94fe3c0 (SIGNOFF PASS); later commits change documents and a comment in the bias bank, and add the planted fault of the follower on one tap and the row of READY inside the swing on the power bench (0 us at tt in `signoff sim signoff/channel.toml power --corner tt`), which that run did not have. The transistor figures are simulated with the core (the OTA and its bias bank) from its extracted layout, capacitance only, and every other block from its schematic, the power and power-down figures with the sequencer as its sky130_fd_sc_hd gates in transistors and the other sequenced benches with the sequencer's RTL in d_cosim, at the corners tt (1.8 V, 27 C), ss_cold (1.6 V, slow, 0 C) and ff_hot (1.95 V, fast, 70 C); signoff words this "on the schematic" because the channel's configuration is of kind models. The last column names the source of each figure, and rows with 40 mismatch samples use fixed seeds. `doc/datasheet.md` is the integrator's datasheet, with the same table and the main curves.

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

Every row is met. One stretch row, the model's noise against 3.5 uVrms, is missed at ff_hot (3.81 uVrms) and gates nothing. The rows after the sequencer's are the project's own: the input-node offsets, the recovery from an input present when FS falls, the overload restore for each polarity, READY's fall after OUT passes a threshold, the overload detector's window and current, OVL staying low while READY is high, the sequencer's supply current awake and in power-down and the macro's whole power-down current, OUT's amplified value after each wake-up, OUT's mean shift and the baseline's return after a step of each polarity, the largest legal excursion, the amplifier's linear swing, READY inside that swing on every sequenced bench and through a sweep of steps, the model's noise, the frozen noise of the release, and the mismatch rows of the lower edge, the output offset, the recovery, the detector (also at ff, 1.6 V, 70 C) and the restore.

The stack that clears offsets of either sign distorts more than the one before it: the model's THD of a 10 Hz, 5 mVpp input is 0.50 to 0.93 % over the corners, against 0.40 to 0.66 % before, and the transistors give 0.49 to 0.90 % over the last 2 s of `recovery` (design notes, Feedback network). The specification sets no limit on it.

The specification's noise rows are `.noise` on the transistors, 3.15 to 3.44 uVrms, in which the kit's BSIM4 model gives each pseudo-resistor element almost none of the thermal noise of its conductance. The model's noise rows add 4kT times each pseudo-resistor's conductance at rest and read 3.20 to 3.81 uVrms. Take the model's figure as the estimate that includes the pseudo-resistors.

The sequencer draws 0.010 uA from VDDD awake at tt, and in power-down at ff_hot 16.7 nA with CLK running and 5.1 nA with CLK stopped, so the macro's whole power-down current there is 16.8 nA, nearly all of it the sequencer's. The sequencer's figures are simulated on the kit's sky130_fd_sc_hd SPICE netlists, which have no junction areas or wiring capacitance, so they understate its current with CLK running. Take them as lower estimates. The specification's power-down row counts VDDA alone, 0.045 nA.

The core is drawn by `layout/core.tcl` and signed off by `signoff run signoff/core.toml` (DRC, LVS, extraction and the core's own gain row, an open-loop gain of 92.3 to 118 dB over the corners). Its area is 32,712 um2 (209.9 by 155.9 um), against the plan's budget of 25,000 um2. The plot below is `doc/core_layout.png`.

![Core layout](doc/core_layout.png)

Before the corners count as closed, every block bench and the channel's short benches run once at the crossings of the specification's ranges. `doc/crossings.md` holds that run and its verdicts. Three crossings miss own rows, and `signoff/pending` lists them: at 70 C on typical and fs silicon the pseudo-resistors clear a small positive offset slowly (OUT's mean +68 and +107 mV, a +7 mV step back within 100 mV of VREF in 1.8 s at tt, 70 C and not within 2 s at fs, 1.95 V, 70 C); at fs, 1.95 V, 70 C the amplifier's swing misses READY's bounds by 1.5 mV and 0.1 mV; and at sf, 1.6 V, 0 C OVL rises at 0.137 V, inside the amplifier's own swing there but below the 0.15 V bound of READY's rows.

## Using the project

You need the SKY130 kit under `$PDK_ROOT`, ngspice 45 with d_cosim and Icarus's `ivlng`, OpenVAF, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, Netgen and KLayout, Python 3 with pytest and NumPy (matplotlib for the datasheet's curves), and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make` | Builds the sequencer for cosimulation, the model and the core's layout, checks the generated netlists, and runs every bench of the channel once at the typical corner without mismatch, printing its figures |
| `make check` | Builds everything, runs the project's own tests, and runs `signoff run` on every configuration in `signoff/`. It fails unless each verdict is `SIGNOFF PASS` or `SIGNOFF OPEN`, and then prints the open items of `signoff/pending` |
| `make layout` | Draws the core into `build/layout/core.gds`; `make layout-plot` redraws `doc/core_layout.png` |
| `make blocks CORNER=ss_cold` | Runs every block bench at one corner |
| `make crossings` | Runs the crossings and writes `doc/crossings.md` |
| `make model` | Compiles `model/frontend.va` into `build/model/frontend.osdi` |
| `make logic` | Runs the sequencer's self-checking bench and reset test in Icarus, on the RTL and on its gates |
| `make flow` | Takes the sequencer through the stock OpenROAD flow and prints its violations and slacks |
| `make datasheet-plots` | Redraws the datasheet's curves from the channel's last sign-off run (`RUN=` names another run folder) |
| `make overload-full` | Runs the overload restore at the shipped count at every corner and writes `doc/overload_full.md` |

`.ci/run` installs the Debian and Python packages that these commands use and runs `make check`.

## Files

| Path | Contents |
|---|---|
| `cells/` | One block a file: `capacitor_array`, `feedback`, `switch_driver`, `overload_detector`, `ota`, `gate_loop` (the pseudo-resistor gate loop, placed twice in the bank), `bias_bank`, and the levels above them, `core` (the drawn block) and `frontend`; `sequencer`, the sequencer's sky130_fd_sc_hd gates |
| `layout/` | `core.tcl`, the script that draws the core with the kit's device generators, and `plot.py`, which draws its picture |
| `rtl/sequencer.sv` | Wake-up and overload-restore sequencer |
| `model/frontend.va` | Verilog-A model of the channel, whose parameters the `model` bench takes from block runs at each corner |
| `flow/` | The sequencer's configuration, constraints and script for the stock OpenROAD flow, and the reading of its routed result |
| `benches/` | The channel's benches, with `pins.inc` and `channel.inc` for the pin sources, `recovery.inc` for the two recovery decks, `sequencer_cosim.inc` and `sequencer_clock.inc` for the sequencer in d_cosim, `sequencer_gates.inc` and `sequenced_gates.inc` for its gates in transistors (the power and power-down benches); `crossings.toml` and `long.toml` for runs outside CI (the shipped-count overload and the swing under a stored offset) |
| `benches/blocks/`, `benches/core/` | Block benches and their working configurations (`detector_corners.toml` runs the overload detector at 1.6 V on every process), and the core's own bench |
| `benches/model/`, `benches/logic/` | The model's command bench with its block decks, and the sequencer's testbench and reset test |
| `measure/` | Edge, phase-margin, settling, recovery, baseline, overload, swing, step and READY-in-swing measurements that the benches' post steps run, and the model's fits and THD |
| `tools/` | `capacitor_array.py`, the generator of `cells/capacitor_array.spice`; `sequencer_netlist.py`, the generator of `cells/sequencer.spice`, which synthesises `rtl/sequencer.sv` as the logic bench does; `crossings.py` and `record_run.py`, which write the pages of the runs outside CI; `datasheet_plots.py`, which draws the datasheet's curves |
| `signoff/` | Sign-off configurations of the channel and the core, the locked limits and the pending list |
| `tests/` | Tests of the measurements and generators, the ideal channel that the CMRR test runs (`tests/cases/`), and the planted faults |
| `doc/` | The datasheet and its curves, the design review table, design notes, the crossings and long-run pages, and the layout plot |
