# Gauven

Gauven is a single-channel ECG and EEG front end for wearable monitor chips, built as a hard macro in SKY130. Each electrode is AC-coupled through an input capacitor onto a two-stage Miller OTA whose capacitive feedback sets a midband gain of 40 dB, with a passband from below 1 Hz to above 1 kHz and under 6 uVrms of input noise. A bank of low-voltage cascode mirrors fed by the external bias current sets the input pair's tail and every other bias branch with two saturation voltages of headroom, so the tail keeps its cascode output resistance, and the channel its common-mode rejection, at 1.6 V. The macro powers down to leakage, and a SystemVerilog sequencer wakes it up through a counted fast-settle phase.

```
 INP --[100k]--||Cin--+-- xp ---------+--------\
                      |               |         OTA >--+------ OUT (5 pF)
        Cf, pseudo-R, FS to VREF      |  xn ---/       |
 INN --[100k]--||Cin--+-- xn ---------+                |
                      +---- Cf, pseudo-R, FS ----------+
 IBIAS --> bias bank --(vbp, vcp)--> OTA tail and second-stage load
                     --(vpr, vpn)--> pseudo-resistor gates
 CLK, PD --> sequencer --> FS, READY        PD --> park switches
```

OUT is VREF + 100 (INP - INN). Both OTA inputs see the same capacitive divider (100 units of Cin against one unit of Cf), so a common-mode input cancels. A pseudo-resistor of four stacked PMOS elements across each Cf sets the DC level of each input node and the lower band edge. The bias bank drives the elements' gates from a translinear loop, so that each element carries about 50 fA per 0.42 um width at every corner and the lower edge stays between 0.09 and 0.29 Hz (schematic, `ac` in the run below). The gate line of the inverting side follows 0.45 of OUT's swing, which keeps a large output swing from pumping the inverting input, and clears a large offset of OUT within a fraction of a second. A fast-settle T-switch across each pseudo-resistor holds both inputs at VREF while FS is high, and its inner node is tied to VREF while it is open.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDDA | supply | Analog supply, 1.6 to 1.95 V |
| VDDD | supply | Sequencer supply, equal to VDDA within 50 mV |
| VSS | ground | Common ground and substrate |
| INP, INN | input | Electrodes, each behind 100 kOhm, DC-blocked by Cin |
| VREF | input | 0.6 V reference, behind up to 5 kOhm |
| IBIAS | input | 1.0 uA sourced into the pin, behind 100 MOhm in parallel with 2 pF. Turn it off in power-down |
| CLK | input | 32.768 kHz, VDDD swing |
| PD | input | Power-down, active high, VDDD swing. Hold PD high while VDDA and VDDD rise and until both are valid, because PD is the sequencer's only reset |
| OUT | output | VREF + 100 (INP - INN), into up to 5 pF |
| READY | output | High once the output is valid |

## Operation

While PD is high, every mirror gate is parked at its off rail and every cascode gate at its conducting rail, so the OTA and the bias bank carry no current, and OUT, xp and xn are all held at VREF with FS closed. Both input capacitors keep their operating charge through power-down. PD acts at once. Its release is synchronised to CLK, and FS then stays high for 16 clock cycles (488 us) while the OTA settles both inputs in unity gain. READY rises two cycles after FS falls.

| Step | Time |
|---|---|
| Bias bank start, every branch within 2 % | 82 us (schematic, `startup` at tt in the run below); the pseudo-resistor gate loop is the slowest branch |
| Fast-settle hold | 16 CLK cycles, 488 us |
| READY after FS falls | 2 CLK cycles, 61 us |

## Results

The table below is signoff's `spec/table.md` from a run of `signoff run signoff/channel.toml`, the command that `make check` runs, on the sources of this commit. Every figure in it is from the schematic (no layout is drawn yet), at the corners tt (1.8 V, 27 C), ss_cold (1.6 V, slow, 0 C) and ff_hot (1.95 V, fast, 70 C).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Midband gain at 10 Hz | at least 39, at most 41 | 39.985 | dB | ff_hot | 39.985 | 39.993 | met on the schematic |
| Lower -3 dB corner | at most 1 | 0.28379 | Hz | ff_hot | 0.092838 | 0.28379 | met on the schematic |
| Upper -3 dB corner into 5 pF | at least 1000 | 6430.6 | Hz | ss_cold | 6430.6 | 7455.5 | met on the schematic |
| Input-referred noise, 0.5 Hz to 1 kHz | at most 6 | 3.5022 | uVrms | ff_hot | 3.1945 | 3.5022 | met on the schematic |
| Input-referred noise, 0.5 Hz to 1 kHz, stretch | at most 3.5 | 3.5022 | uVrms | ff_hot | 3.1945 | 3.5022 | missed on the schematic (stretch) |
| CMRR at 50 Hz without mismatch | at least 80 | 96.868 | dB | ff_hot | 96.868 | 134.13 | met on the schematic |
| CMRR at 50 Hz in each of 40 mismatch samples | at least 50 | 75.445 | dB | ss_cold sample 10 | 75.445 | 115.58 | met on the schematic |
| CMRR at 50 Hz in each of 40 mismatch samples, stretch | at least 60 | 75.445 | dB | ss_cold sample 10 | 75.445 | 115.58 | met on the schematic (stretch) |
| Wake-up, power-down release to within 10 mV of the 4 ms output | at most 2 | 0.0077752 | ms | ss_cold | 0.0065115 | 0.0077752 | met on the schematic |
| Active power with the bias input | at most 22 | 18.009 | uW | tt | 18.009 | 18.009 | met on the schematic |
| Power-down current on the analog supply | at most 150 | 0.027977 | nA | ff_hot | 0.027977 | 0.027977 | met on the schematic |
| Whole channel with its sequencer, 100 Hz transient gain, typical | at least 39, at most 41 | 39.996 | dB | tt | 39.996 | 39.996 | met on the schematic |
| Whole channel with its sequencer, 100 Hz transient gain | at least 39, at most 41 | 39.987 | dB | ss_cold | 39.987 | 40.002 | met on the schematic |
| Loop phase margin while amplifying, into 5 pF | at least 45 | 94.055 | deg | ff_hot | 94.055 | 95.223 | met on the schematic |
| Loop phase margin with fast-settle closed, into 5 pF | at least 45 | 51.441 | deg | ff_hot | 51.441 | 64.584 | met on the schematic |
| Bias bank settles within 2% after power-down release | at most 200 | 95.85 | us | ff_hot | 35.855 | 95.85 | met on the schematic |
| Model's upper -3 dB corner against the transistors | at most 10 |  | % |  |  |  | not measured |
| THD of a 10 Hz, 5 mVpp input, from the model | no limit |  | % |  |  |  | not measured (stretch) |
| Sequencer self-checking bench, failures | at most 0 |  |  |  |  |  | not measured |
| Sequencer reset test, unknown outputs | at most 0 |  |  |  |  |  | not measured |
| Sequencer through the stock flow, routing and DRC violations | at most 0 |  |  |  |  |  | not measured |
| Sequencer worst setup slack at the slow library corner | at least 0 |  | ns |  |  |  | not measured |
| Sequencer worst hold slack at the fast library corner | at least 0 |  | ns |  |  |  | not measured |
| DC offset of the non-inverting input node from VREF | at most 50 | 0.00061939 | mV | ss_cold | 8.2944e-06 | 0.00061939 | met on the schematic |
| DC offset of the inverting input node from OUT | at most 50 | 0.28494 | mV | ff_hot | 0.00039583 | 0.28494 | met on the schematic |
| Return of OUT into its 0.3 to 1.3 V swing after fast-settle falls at the peak of a 5 mVpp, 10 Hz input | at most 3 | 0.15122 | s | ss_cold | 0.051387 | 0.15122 | met on the schematic |

The stretch target for noise, 3.5 uVrms, is missed at ff_hot by 0.002 uVrms; the OTA's flicker noise dominates there, and a stretch row gates nothing. Rows that are not met, and parts that are not built yet, are listed in `signoff/pending` with their best figure and reason. Three rows are the project's own: `offset_xp` and `offset_xn` hold both input nodes within 50 mV of their references, and `recovery` holds the time that OUT needs to return into its 0.3 to 1.3 V swing when FS falls at the peak of a 5 mVpp, 10 Hz input to 3 s.

An input present while FS is high is stored on the input capacitors when FS falls, so OUT starts up to 100 times that input away from VREF. The gate line of the inverting side lowers with OUT and clears the offset; hold the input quiet during the fast-settle phase where you can.

## Using the project

You need the SKY130 kit under `$PDK_ROOT`, ngspice 45 with d_cosim and Icarus's `ivlng`, Icarus Verilog, Python 3 with pytest, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make` | Builds the sequencer for cosimulation, checks the generated netlists, and runs every bench of the channel once at the typical corner, printing its figures |
| `make check` | Builds everything, runs the project's own tests, and runs `signoff run signoff/channel.toml`. It fails unless the verdict is `SIGNOFF PASS` or `SIGNOFF OPEN` |
| `make blocks CORNER=ss_cold` | Runs every block bench at one corner |

`.ci/run` installs the Debian and Python packages that these commands use and runs `make check`.

## Files

| Path | Contents |
|---|---|
| `cells/` | One block a file: `capacitor_array`, `feedback`, `switch_driver`, `ota`, `gate_loop` (the pseudo-resistor gate loop, placed twice in the bank), `bias_bank`, and the levels above them, `core` and `frontend` |
| `rtl/sequencer.sv` | Wake-up sequencer |
| `benches/` | The channel's benches, with `pins.inc` and `channel.inc` for the pin sources and `sequencer_cosim.inc` for the sequencer in d_cosim |
| `benches/blocks/` | Block benches and their working configuration |
| `measure/` | Edge, phase-margin, settling and recovery measurements that the benches' post steps run |
| `tools/capacitor_array.py` | Generator of `cells/capacitor_array.spice` |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | Tests of the measurements, and the planted faults |
| `doc/` | Design review table and design notes |
