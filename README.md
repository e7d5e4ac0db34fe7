# Gauven

Gauven is a single-channel ECG and EEG front end for wearable monitor chips, built as a hard macro in SKY130. Each electrode is AC-coupled through an input capacitor onto a two-stage Miller OTA whose capacitive feedback sets a midband gain of 40 dB, with a passband from below 1 Hz to above 1 kHz and under 6 uVrms of input noise. A bank of low-voltage cascode mirrors fed by the external bias current sets the input pair's tail and every other bias branch with two saturation voltages of headroom, so the tail keeps its cascode output resistance, and the channel its common-mode rejection, at 1.6 V. The macro powers down to leakage, and a SystemVerilog sequencer wakes it up through a counted fast-settle phase.

```
 INP --[100k]--||Cin--+-- xp ---------+--------\
                      |               |         OTA >--+------ OUT (5 pF)
        Cf, pseudo-R, FS to VREF      |  xn ---/       |
 INN --[100k]--||Cin--+-- xn ---------+                |
                      +---- Cf, pseudo-R, FS ----------+
 IBIAS --> bias bank --(vbp, vcp)--> OTA tail and second-stage load
 CLK, PD --> sequencer --> FS, READY        PD --> park switches
```

OUT is VREF + 100 (INP - INN). Both OTA inputs see the same capacitive divider (100 units of Cin against one unit of Cf), so a common-mode input cancels. A pseudo-resistor of four stacked PMOS elements across each Cf sets the DC level of each input node and the lower band edge. A fast-settle T-switch across each pseudo-resistor holds both inputs at VREF while FS is high, and its inner node is tied to VREF while it is open.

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
| Bias bank start, every branch within 2 % | 4 us (schematic, `startup` at tt) |
| Fast-settle hold | 16 CLK cycles, 488 us |
| READY after FS falls | 2 CLK cycles, 61 us |

## Results

The table below is signoff's `spec/table.md` from the run `signoff run signoff/channel.toml` that `make check` makes. Every figure in it is from the schematic (no layout is drawn yet), at the corners tt (1.8 V, 27 C), ss_cold (1.6 V, slow, 0 C) and ff_hot (1.95 V, fast, 70 C).

RESULTS_TABLE

Rows that are not met, and parts that are not built yet, are listed in `signoff/pending` with their best figure and reason. The lower edge at ss_cold lies in the microhertz range, which is why the ac sweep starts at 1 nHz.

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
| `cells/` | One block a file: `capacitor_array`, `feedback`, `switch_driver`, `ota`, `bias_bank`, and the levels above them, `core` and `frontend` |
| `rtl/sequencer.sv` | Wake-up sequencer |
| `benches/` | The channel's benches, with `pins.inc` and `channel.inc` for the pin sources and `sequencer_cosim.inc` for the sequencer in d_cosim |
| `benches/blocks/` | Block benches and their working configuration |
| `measure/` | Edge, phase-margin and settling measurements that the benches' post steps run |
| `tools/capacitor_array.py` | Generator of `cells/capacitor_array.spice` |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | Tests of the measurements, and the planted faults |
| `doc/` | Design review table and design notes |
