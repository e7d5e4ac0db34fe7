# Design notes

Each entry is a design failure met while building the channel, with its cause and its fix. Figures name the bench and corner that showed them. They are from the schematic, except in the drawn core's section and later, where the core is simulated from its extracted layout (capacitance only) and the other blocks from their schematics. Trials of the feedback network ran in a scratch copy of `benches/blocks/feedback_dc.sp`, which feeds the network from the bias bank and closes it with an ideal amplifier; trials of the gate loop ran in a copy of `benches/blocks/bias_dc.sp`.

## OTA

- **Common-mode rejection of 59 dB at tt and 34 dB at ff_hot** (`cmrr`). The two pair devices drove drains at different voltages (stage1 near 0.48 V, the mirror near 0.68 V), and at ff_hot the mirror-side device had only 0.15 V across it, so the two sides' output conductances differed by a factor of 3.5 and the tail's common-mode swing became a differential current. With the pair's bulk on the tail, its drain junctions added a second path of the same kind. Fix: a cascode on each pair drain whose gate is that side's own input, so the drain follows the common mode; the pair's bulk on VDDA, whose body effect lifts the tail to make room; lvt devices in the mirror; and a second stage of W = 11 um so that stage1 sits within 12 mV of the mirror node. The channel now gives 143 dB at tt and 93 dB at ff_hot.
- **DC gain of 81.5 dB at ff_hot** (`benches/blocks/ota_open_loop.sp`). Too little output resistance with a pair of L = 2 um and a second stage of L = 1 um. Fix: pair L = 3 um and second stage L = 2 um.
- **Flicker noise near 6 uVrms from a single L = 20 um NMOS load**. The kit has no nfet_01v8 bin above L = 20 um. Fix: two 20/20 devices in series on each side of the mirror.
- **Pair at the edge of triode at ff_hot, 4.2 uVrms**. The load diode sat near 0.8 V while the pair's source was near 0.85 V. Fix: the load's W/L raised from 0.25 to 0.5.

## Bias bank

- **Power-down switch in series with the cascode-bias diode acted as a saturated device at ss_cold**. At the diode's drain its gate had only 1.24 V against a PMOS threshold near 1 V. Fix: the switch moved to the diode's source, where it drops 23 mV.
- **Negative saturation margin (-6 mV) of a cascoded NMOS sink at ss_cold**, where the PMOS cascode bias falls to 0.25 V. Fix: that branch uses a plain L = 8 um sink.
- **Reference device with only 0.05 to 0.08 V above its saturation voltage**. Fix: the resistor that lifts the NMOS cascode gate raised to about 240 kOhm.

## Feedback network

- **No operating point at ss_cold with both pseudo-resistor wells on inner nodes**. Each element conducts below 1e-16 S at 0 C, and ngspice's BSIM4 currents are resolved only to about 1e-19 A, so Newton's method cannot settle the inner nodes. Fix: the well of the second pair moved to b, its driven end. A single stack then converges at every corner.
- **No operating point at ss_cold in the whole channel with fast-settle open** (`ac`, `noise`, `cmrr`, `stability`). With both pseudo-resistors near 1e-16 S in the OTA's DC loop, no solver setting converged, and ngspice's transient fallback left xn 0.28 V from OUT, so `cmrr`, `cmrr_mismatch` and `offset_xn` failed there. Fix: the gate-biased pseudo-resistor below, which conducts near 1e-12 S at every corner.
- **Lower edge of 1e-8 Hz at ss_cold, 0.004 Hz at tt and 0.5 Hz at ff_hot** (`ac`) with each element's gate on its own terminal. Its conductance followed the off-current of a regular-Vt PMOS, eight decades over the corners, and an input present when FS fell left OUT clipped for hours (at tt, more than a minute to return into the swing). Fix: the elements' gates on a line from the bias bank, set by a translinear loop of four devices of the element's geometry, so that each element carries a fixed current density: 0.09 to 0.28 Hz over the corners.
- **Lower edge floor of 0.49 Hz at ff_hot from junctions** (feedback network trials). Each p+ diffusion at zero bias to its well conducts about 1.5 pS at 70 C, and with wells on the elements' own terminals these junctions bypass the channels. Moving the wells to VREF instead shunted every inner node to AC ground, and the stack's transfer conductance at ff_hot fell by a factor of 30 when the gate bias was halved. Fix: the first three elements share one diffusion strip, so each inner node has a single junction, in one well on VREF. The stack later became two elements in the VREF well and two in a well on b, with two units of Cf (see Crossings and mismatch).
- **Input-node offsets of -145 mV at ff_hot** (feedback network trials) with four wells on inner nodes. Each well leaks about 20 fA into the substrate, and a gate-biased element carries at most its forward current from the driven end. Fix: no well on an inner node; the well of the last element sits on b.
- **OUT's mean moved by -190 mV at tt under a 5 mVpp, 10 Hz input** (`recovery`, with its record lengthened to 30 s for these trials), which clipped OUT below 0.3 V for as long as the input lasted. A stack whose gate stays fixed while one end swings conducts exponentially one way and saturates the other, and pumps the inverting input. Gate lines referred to OUT on half the stack over-corrected (+131 mV at tt, +209 mV at ff_hot, -65 mV at ss_cold), and on one element of four under-corrected (-130 mV). A tap 0.4 of the way from VREF to OUT left -32, -14 and +105 mV at tt, ss_cold and ff_hot, 19 mV from the bottom of the swing at tt, and the last element's well on n3 instead of b left -45, -29 and +47 mV. Fix: the inverting side's gate line follows a tap 0.45 of the way from VREF to OUT, with the last element's well on b. The mean now moves by +2.5, +27.5 and +172.9 mV at tt, ss_cold and ff_hot (`recovery` as committed, figure `mean_shift_mv`), and an offset of OUT below VREF lowers the gate and clears within 0.16 s (`recovery_s`). An offset above VREF raises the gate with OUT, turns the stack off and does not clear by itself (see Overload restore).

- **A positive offset of OUT held for seconds, and OUT's mean moved by +109 mV at ff_hot under 5 mVpp at 10 Hz** (`baseline` and `recovery`, the inverting gate line on a tap 0.45 of the way from VREF to OUT). A +7 mV step at ff_hot left OUT at 0.86 V, 0.26 V above VREF, 2 s later, while a -3 mV step was back within 100 mV in 0.15 s. Above VREF the current reaches xn through the first two elements, whose well sits on VREF. Their gate rose with OUT, so their channel current fell as exp(-0.45 V / n UT), while the inner nodes' junctions into the VREF well took the current that the last two elements passed. Fix: the inverting gate loop's follower is split, 16 fingers on each of two taps of OUT, and follows the lower of the two, so the line falls with a steep tap below VREF and rises with a shallow one above it. The taps were chosen by trials on the schematic (scratch copies of the bias bank, `recovery` and `baseline` at each corner, with the core's schematic), which trade the mean shift, the return times and the distortion at 10 Hz (THD of OUT over the last 2 s of `recovery`):

  | Steep tap, shallow tap | Mean shift ss_cold, tt, ff_hot (mV) | Return after +7 mV (s) | Return after -3 mV (s) | THD (%) |
  |---|---|---|---|---|
  | 0.45 both ways (before) | +9, +4, +109 | 1.04, 0.51, more than 2 | 0.76, 0.41, 0.15 | 0.34, 0.59, 0.49 |
  | 0.55, 0.20 | -31, -34, +7 | 0.46, 0.22, 0.35 | 0.89, 0.48, 0.23 | 0.73, 1.23, 0.96 |
  | 0.55, 0.25 | -20, -24, +28 | 0.57, 0.27, 0.48 | 0.83, 0.45, 0.22 | 0.63, 1.07, 0.69 |
  | 0.65, 0.25 | +0.4, -3.9, +49 | 0.69, 0.32, 0.61 | 0.59, 0.33, 0.16 | 0.82, 1.36, 0.86 |
  | 0.65, 0.15 | -21, -24, +9 | 0.42, 0.21, 0.31 | 0.66, 0.37, 0.18 | 1.21, 1.92, 1.69 |
  | 0.75, 0.25 | +18, +13, +65 | 0.80, 0.37, 0.73 | 0.42, 0.24, 0.12 | 1.07, 1.73, 1.07 |
  | 0.75, 0.15 | -4, -7, +24 | 0.48, 0.24, 0.35 | 0.46, 0.26, 0.13 | 1.68, 2.58, 2.23 |
  | 0.45, 0.25 | -44, -47, +1 | 0.46, 0.23, 0.36 | 1.16, 0.61, 0.29 | 0.49, 0.87, 0.61 |
  | 0.55, 0.35 | +6, +1, +87 | 0.92, 0.43, 1.26 | 0.71, 0.39, 0.19 | 0.44, 0.76, 0.49 |
  | 0.50, 0.25 | -32, -35, +15 | 0.52, 0.25, 0.42 | 0.99, 0.53, 0.25 | 0.55, 0.96, 0.64 |
  | 0.50, 0.30 (kept) | -20, -24, +39 | 0.64, 0.30, 0.61 | 0.91, 0.49, 0.24 | 0.48, 0.85, 0.48 |

  A stronger expansion on either side clears faster and distorts more, and the hot corner's junctions weaken the positive side, so the mean shift spreads over about 60 mV between tt and ff_hot whatever the taps. The kept taps, 0.5 and 0.3, give the lowest distortion among those that meet the mean-shift and return rows at every corner. On the extracted core they give a mean shift of -21, -25 and +38 mV at ss_cold, tt and ff_hot (`recovery`), returns of 0.55, 0.28 and 0.58 s after +7 mV and 0.81, 0.46 and 0.23 s after -3 mV (`baseline`), and an unchanged lower edge, noise, CMRR and phase margin. The cost is distortion: the transistors' THD at 10 Hz rises from 0.34, 0.59 and 0.49 % to 0.55, 0.90 and 0.49 %, because the positive half now expands as the negative half did (the model's THD, 0.57, 0.93 and 0.50 %, agrees). A stack of one element in the VREF well and three in the well on b, tried with three pairs of taps, raised the lower edge at ff_hot from 0.29 to 0.53 Hz and the THD to 0.85 to 1.33 %, and was not kept.

- **At 70 C on typical and fs silicon the positive side is still weak** (`make crossings`, with the circuit of 94fe3c0; tt, 1.8 V, 70 C and fs, 1.95 V, 70 C). OUT's mean moves by +68 and +107 mV under 5 mVpp at 10 Hz, a +7 mV step returns within 100 mV of VREF in 1.80 s at tt, 70 C, and at fs_hot OUT is still 0.26 V above VREF 2 s after it; the largest legal excursion there is 1.09 V. At 70 C the inner junctions in the VREF well leak about a hundred times more than at 0 C, while the gate loop holds the elements' current, and on fs silicon the loop's NMOS sink copies less current into it, so the diversion of row 41 returns for small positive offsets. Three attempts at the taps, on the schematic at fs_hot: 0.5 and 0.3 (kept) give +116 mV and OUT 0.30 V above VREF after 2 s; 0.55 and 0.2 give +57 mV and 0.15 V; 0.65 and 0.15 give +47 mV and 0.13 V, at a THD of 1.2 to 1.9 % at the sign-off corners. No pair of taps returns the positive baseline within 1 s at fs_hot, and the steeper ones cost distortion at every corner, so the kept taps stay and the crossings' misses are listed in `signoff/pending`. A cure would keep the elements' current above the junctions' leakage at 70 C, a gate loop whose current rises with temperature for example.

## Bias bank (pseudo-resistor gate loop)

- **No operating point at ss_cold with a W = 0.42, L = 20 NMOS sink** (gate loop trials). That bin gives no convergent solution at 0 C on the slow corner. Fix: the sink is 0.5 um wide.
- **Lower edge 50 times higher at ff_hot than at tt** (feedback network trials) with the loop's follower at 11 nA per square, in moderate inversion, where the translinear relation no longer holds. Fix: the follower has 32 fingers and runs at 0.6 nA per square.
- **Loop fingers written as one kit device with m=**. ngspice can drop m on a subcircuit instance without a word, and every finger then shares one mismatch draw. Fix: each finger is its own instance, in `cells/gate_loop.spice`, one loop subcircuit that the bank places twice. The figures of `ac` did not move, so m had been applied.

## Overload restore

- **A railed-high OUT never returned** (a channel run at tt outside CI, with FS open: +50 mV at the electrodes held OUT at 1.79 V for 20 s). With OUT at a rail the loop is open, and the inverting gate line follows OUT upward and turns its stack off. Fix: the window detector and the restore in the sequencer, held by `overload_positive` and `overload_negative`.
- **A current comparator on OUT could not hold a 0.15 V threshold** (`benches/blocks/overload_detector_check.sp`). At 10 nA the Vgs of an nfet_01v8 spread from 0.40 to 0.53 V over the corners, and the Vsg of a low-Vt pfet from 0.09 to 0.57 V. Fix: each side is a pair in weak inversion with one gate on OUT and one on a rail; its threshold lies n UT ln(k) from the rail, where k is a current ratio.
- **No model for a pfet longer than 20 um**, and no operating point at ss for an nfet_01v8 of W = 0.42 um and L = 20 um in a series stack. Fix: long devices are stacks of L = 20 um, 0.5 um wide.
- **OVL stuck high at fs_hot**. The low-Vt mirror of the high side, with its diode at zero current, leaked over 1 nA through its copy at zero Vsg, more than the sub-nanoampere load. Fix: a standing current through the diode.
- **A 100 mV lag between the rising and falling sweeps**, from a large mirror copy (W = 16 um, L = 4 um, about 0.5 pF) charged by tens of picoamperes. Fix: small mirror devices.
- **Comparator nodes took 12 mV of OUT to cross mid-rail**. Fix: switched hysteresis and a longer copy; the band from 30 to 70 % of VDDA is now 2.6 to 6.2 mV of OUT.
- **No hysteresis on the low side**. The second device of the low side's hysteresis stack had its gate on its own source, so it was off and the stack added no current. Fix: its gate on vbp, like the first; the low side now opens 25 mV below where it closes (`detector`, tt).
- **The high threshold sat at VDDA - 0.15 V, above the channel's linear swing at VDDA = 1.6 V** (1.38 to 1.49 V over the processes at 1.6 V, `overload_detector_check` with `benches/blocks/detector_corners.toml`). It has to lie between OUT's largest legal excursion (about 1.17 V) and VDDA - 0.3 V. A ratio offset n UT ln(k) of 0.35 V needs ln(k) near 10 and drifts with absolute temperature. Fix: the pair's gate on OUT is a native nfet_05v0_nvt, so the high side trips where OUT is the native's Vt offset against a regular nfet below VDDA, about VDDA - 0.35 V. At equal current density and L = 8 um that offset spread only 0.365 to 0.408 V over the five processes at 0 and 70 C (scratch diodes at 24 nA, sources at 1.0 V), against 0.43 to 0.63 V for pfet_01v8 against pfet_01v8_lvt and 0.02 to 0.16 V for the native's own Vgs.
- **The native's drain had 29 mV of headroom at sf, 1.6 V, 0 C** (first native attempt, `overload_detector_check`, sf_1v6). xhigh_a was W = 1, L = 25 um against a W = 4, L = 1 um nfet, with the old 0.84/8 low-Vt mirror and the trip at 1/40 of the tail. The low-Vt diode's Vsg is 0.52 V there, and the hysteresis grew to 37 mV. Fix: the trip at about a quarter of the tail (load 13.5 nA, standing 4.5 nA), so that the rail side runs denser with a larger Vgs, and the mirror scaled up to the same density (W = 6.8, L = 8 um); 0.11 V of headroom there now.
- **OVL stuck high at fs, 1.6 V, 70 C again, with 1.1 to 3.9 nA parked** (W = 4, L = 2 um low-Vt mirror at the old standing current, `overload_detector_check`, fs_1v6 and ff_hot). A wider low-Vt mirror with the same standing current sits at a lower Vsg, and its copy leaks through. Fix: the standing current and the load scaled with the mirror's W/L (4.5 nA through W/L 0.85).
- **Parked leakage of 0.39 nA at ff_hot and 1.35 nA at fs, 1.6 V, 70 C** with the scaled mirror (`overload_detector_check`, `powerdown_na`). With PD high the copy, at zero Vsg, leaked into the switch that parked high_over at VSS. Fix: high_over parks at VDDA, so the copy has no Vds; 19 pA at ff_hot.
- **The high threshold spread by 17 mV (sigma) over 40 mismatch samples**, down to 1.190 V on the falling sweep at ff, 1.6 V, 70 C and 1.1997 V at ss_cold. The rail-side device was one nfet of W = 0.42, L = 1 um, whose Vt mismatch the kit's model multiplies by 1.85 for its narrow, short channel (9.6 mV), and the tail against the load was W = 1, L = 1 um. Fix: the rail side is 18 such units, three stacks of six, and the sink diode, the tail and the mirror are larger; sigma is 5.0 to 5.4 mV at ss_cold, tt, ff_hot and ff, 1.6 V, 70 C.
- **The supply rose to 0.23 uA** when only the tail grew to W = 4, L = 4 um against the W = 1, L = 1 um sink diode (`overload_detector_check`, fs_1v6, 0 C). A copy of another length does not scale with W/L. Fix: the sink diode has the tail's geometry; 0.142 to 0.152 uA over the corners.
- **The high threshold fell by 17 mV from 0 to 70 C at ss, 1.6 V, and the processes spread it by 19 mV at 0 C** (`overload_detector_check`, `detector_corners.toml`), with one native, the rail side at W/L 0.21 and the load at a fifth of the tail. The rail side at W/L 0.42 had held both within 9 and 8 mV, but put the threshold 27 mV too high. Fix: two natives in series and a third more load, which make xhigh_a denser and raise the threshold by 33 and 13 mV. The drift is now 7 to 10 mV from 0 to 70 C at every process, and the threshold at 1.6 V lies at 1.226 to 1.271 V over the five processes, both sweeps, at 0 and 70 C.
- **OVL rose below the amplifier's swing, and READY stayed high for 5.1 us after a slow crossing** (`steps` at ss_cold, and `output_swing` against `overload_detector_check`). OVL rose at 0.127 to 0.136 V as OUT fell, while the amplifier's 10 Hz gain leaves 1 % of midband at 0.127 to 0.146 V, and over 40 mismatch samples the low side spread from 0.096 to 0.216 V, because its pair was W = 0.42, L = 0.5 um. A step that took OUT slowly to 0.136 V at ss_cold then kept READY high 0.12 us past the 5 us allowance after OUT left 0.15 V, since the comparator is slow at a small overdrive. Fix: the low pair is W = 2, L = 2 um (5 mV sigma), and its diode three L = 16 um units in series, 50 times the copy ratio, which lifts the threshold by n UT ln 3. OVL now rises at 0.176 to 0.186 V and falls again at 0.202 to 0.211 V over the corners, and over 40 samples it rises no lower than 0.167 V (ss_cold) and falls no higher than 0.224 V (ff_hot), or 0.246 V at fs, 1.6 V, 70 C. A first try with the copy also 1.4 times wider put it 30 mV higher again, too near the 0.25 V row.
- **READY stayed high 6.8 us after OUT left the amplifier's swing in a slow negative step** (`steps` at ff_hot, 2.4 us past the 5 us allowance, and 0.2 to 0.6 us at ss_cold and tt in `steps` and `steps_large`; full sign-off run on dcf47bf). The low side's diode node carried 48 um2 of gate (three W = 0.42, L = 16 um units and a W = 3.5, L = 8 um copy), which the few nanoamperes of a small overdrive charge slowly. Fix: the same ratios at a quarter of the length, L = 4 um units and an L = 2 um copy, 12 um2 in all. READY now falls within 2 us of OUT leaving the swing in every step of `steps` and `steps_large` at ss_cold and ff_hot; the threshold falls by 10 to 16 mV, to 0.168 to 0.170 V where OVL rises and 0.187 to 0.189 V where it clears.
- **Note**: the natives load OUT with 21 to 33 fF (tt, OUT at 0.6 to 1.3 V), against 1.4 fF before. After a +50 mV step READY falls 1.5 to 1.8 us after OUT passes VDDA - 0.35 V (`overload` at tt, ss_cold and ff_hot without mismatch, its post rerun with `--high-threshold-margin 0.35`), against 1.3 to 1.9 us after VDDA - 0.15 V before, and the restore still brings OUT back within 2.0 ms. The `overload` bench's post in `signoff/channel.toml` still takes VDDA - 0.15 V as the nominal high threshold, so its `positive_ready_delay_us` reads 0.17 to 0.41 us, and the README's table still gives the old thresholds.
- **Note**: a DC sweep at tt still holds a comparator node between 20 and 80 % of VDDA over about 7 mV of OUT, where the detector's logic draws up to 1.4 uA at tt and 4.4 uA at ff_hot. OUT passes through that band only on its way into or out of an overload.

## Drawn core

- **Rows with and without the core's well diodes** (`signoff run signoff/channel.toml`, schematic, before the core was drawn). The pd2nw diodes on the pair cascodes' wells and the gate loops' top and mid wells were removed in a copy and the whole configuration rerun. Against the run with them: gain 39.985 dB and lower edge 0.2838 Hz against 0.2835 Hz at ff_hot, upper edge 6431 Hz against 6431 Hz at ss_cold, noise 3.5022 uVrms at ff_hot in both, CMRR 97.6 against 96.9 dB at ff_hot, CMRR over mismatch 75.5 against 75.4 dB, phase margin with FS closed 51.5 against 51.4 deg, start-up 88 against 96 us. Fix: the diodes left the core's schematic.
- **CMRR of 78 dB at tt on the first drawing** (`cmrr`, extracted core). The two input nodes carried 94.8 and 98.5 fF of wiring. Fix: the pair's halves are mirror images, the inputs run on matched shielded tracks, and every other pair connection stays 8.5 um away, because Magic counts side coupling out to 8 um. The inputs now differ by 0.016 fF and CMRR is 123 dB at tt.
- **Bias start-up of 450 us on the first drawing** (`startup`, extracted core). Wiring coupled each gate line to its loop's inner nodes (14 fF from vpn to mid), which rise by about 1 V after the release, and only the loop's 50 pA sink pulled the line back from its overshoot. Fix: each gate line runs alone between VSS tracks; 124 us at tt.
- **Gate straps missed their contacts**. With gate contacts on top only, Magic's generator centres the device on its box, which sits (gtp + 0.035)/2 above the diffusion. Fix: each placement is offset by that amount.
- **Metal-2 notches between via pads** on 0.3 um tracks, and **poly.9** where the nulling resistor met its ring. Fix: 0.4 um tracks, and the ring moved out.
- **LU.2 and LU.3 latch-up errors** in the 66 um pair rows and in two load rows inside one ring. Fix: an n-tap strip between the pair's rows, and a ring for each load row.
- **Pin labels moved onto via 2** when placed at a track's end, and **no cell found by extraction** when the GDS top cell was not named `core`. Fix: labels on plain track, and the top cell named after the configured cell.

## Crossings and mismatch

- **CMRR of 78 dB at fs, 1.95 V, 70 C** (`cmrr`, crossings). The regular-Vt second stage drifted from the lvt mirror diode, so stage1 sat 15 mV below the mirror node. Fix: the second stage at W = 9 um; 90 dB there on the extracted core.
- **Tail cascode in triode at sf, 1.6 V, 0 C** (`ota_open_loop`, crossings), with -28 mV of margin. The cascode bias fell to 0.19 V. Fix: the cascode-bias diode at L = 2 um. The block bench `bias_dc` holds the tail at 1.05 V, where the real tail sits at 1.25 to 1.29 V at 1.6 V and 0 C, so that bench did not show it.
- **Bias start-up of 225 us at fs, 1.95 V, 70 C** (`startup`, crossings, extracted core). There the gate loop's sink copies the least current, and the gate lines approach their final value through the gm of 50 pA. Fix: two sink units and ten diode fingers in each loop, twice the current at the same densities; 175 us at fs_hot and 107 to 135 us at the corners. At tt the line overshoots instead, because the well of the second diode, on mid, couples through the fingers' gate capacitance into the gate line when mid rises by 0.8 V after the release, and more fingers do not speed that.
- **The overload detector latched under mismatch** (`overload` over 40 samples at tt, and the detector's block bench over 40 samples). In 5 samples OVL stayed high after the restore had brought OUT back to VREF. The high side's load was 1.5 times its standing current, and its 0.42 by 4 um low-Vt mirror mismatched by more than that. Fix: the load at three times the standing current and the mirror at 0.84 by 8 um; all 120 samples now return.
- **A railed operating point at ff_hot** (`ac` over 40 samples, before the feedback network's third attempt below). The DC solver converged to OUT at the top rail with the inverting stack off in 15 to 16 of 40 samples and measured a false lower edge of microhertz, which passed. Nodesets at VREF on the inputs, OUT and the stacks' inner nodes did not steer the solver under signoff's HSPICE-compatible parsing, nor did ngspice's gmin and source stepping options, and a transient operating point (`optran`) gave states that changed with its time step. A 10 s transient of four such samples from a fast-settle release settles within 22.5 mV of VREF. Fix so far: the ac, noise and cmrr benches refuse an operating point with OUT at a rail, so those samples fail; the rows stay listed.
- **A false operating point at ss, 1.95 V, 0 C** (`ac` and `noise`, crossings). The solver returned xp and xn 40 mV above VREF, OUT at 0.20 V and the stack's inner nodes 137 mV above VREF, a point that meets ngspice's current tolerance of 1 pA only because the pseudo-resistor's currents are femtoamperes; `noise` read 19 uVrms there. A 10 s quiet transient at the same crossing holds every node within 0.12 mV of VREF. Lowering abstol to 1 fA removed that point, but moved the nominal ff_hot operating point to 47 mV (1 fA) and 75 mV (10 aA) across the inverting stack, where a 10 s transient gives 0.01 mV, and slowed every transient by more than a hundred times, so abstol stays at its default. Fix: the guard above makes such a point fail instead of reporting 19 uVrms. The last crossings run, after the detector's hysteresis was mended, found the sound point there (3.21 uVrms); the solve stays fragile.
- **OUT's DC offset at ff_hot with mismatch reached 14.5 mV in the measured samples and 33 mV in 10 s quiet transients of the railed ones** (`ac` over 40 samples, each railed sample by a transient from a fast-settle release). OUT drives the inverting node's junction leak to VREF through the stack, so the OTA's offset reaches OUT multiplied by 1 + G_leak/G_stack, about 12 times nominally and up to 25 in a sample with weak elements. An earlier note blamed the fast-settle PMOS's junction; it conducts only 0.3 pS on xn at ff_hot, against 1.7 pS from the stack's own junctions on xn and about 2 pS on each inner node into the VREF well, against 3 pS an element. The lower edge and the multiplier trade against each other unless the junctions on and next to xn shrink or Cf grows. Three attempts were made, each judged by `ac` at ff_hot over 40 samples and the nominal `ac`, `noise`, `cmrr`, `recovery` and `stability` at every corner:
  1. One diffusion on xn, shared by the first element and the fast-settle PMOS in the VREF well, uncontacted inner diffusions, and five elements, three in the VREF well and two in a well on OUT. The nominal multiplier fell from 12.1 to 7.7; worst 10.4 mV measured and 19.0 mV by transient, 12 samples railed, worst lower edge 0.59 Hz, but OUT's mean under a 5 mVpp input shifted by 29.7 mV at tt and 52.3 mV at ss_cold. Under the limit with no margin; replaced.
  2. The ac bench's direct solve allowed 500 Newton iterations before ngspice falls back to gmin stepping, whose path ends at the railed solution. It took the railed samples from 16 to 15 on the old design and from 12 to 8 on the first attempt, and changes no measured value. Kept.
  3. Twice the capacitors (200 units of Cin and two of Cf) and a stack of two elements in the VREF well and two in a well on b, with the one diffusion on xn. The larger Cf lets a shorter, more conductive stack keep the edge, and the nominal multiplier is about 4. Every one of the 40 samples now solves at ff_hot: offsets of 0.12 to 9.0 mV (sample 12, a transient gives -9.0 mV too) and lower edges of 0.18 to 0.45 Hz; at ss_cold 6.6 mV and 0.04 to 0.12 Hz. Nominal rows are met at every corner, the noise falls to 3.28 to 3.44 uVrms, the phase margin with FS closed at ff_hot rises from 50.9 to 54.0 deg, and OUT's mean under a 5 mVpp input shifts by 2.5, 6.5 and 107 mV at tt, ss_cold and ff_hot (was 2.5, 27.5 and 172.9). Fixed; the MIM area of the arrays doubles to about 0.04 mm2.
  The railed DC solution still exists (a +50 mV step in sample 1 holds OUT at 1.94 V for at least 5 s, until the overload restore clears it); the solver no longer lands there in these samples.
- **Note**: at the crossing sf, 1.6 V, 0 C a +50 mV step does not hold OUT at the top rail (`overload`, crossings). There the inverting gate line rises by only 0.23 V while OUT rises by 1.0 V to the rail, against 0.45 of OUT's swing elsewhere, so the stack stays on: its inner nodes follow OUT to 1.14 to 1.54 V and the element on xn charges xn by 32 mV in 0.24 ms, until xn meets xp. OUT then falls back to about 1.0 V, inside its swing, so OVL falls before the restore count ends and READY rises again with OUT about 0.4 V above VREF, decaying through the pseudo-resistors (a scratch run of `overload` at sf_cold with the inner nodes saved). The first stack did the same there (1.2 ms). At ss_cold a positive step also clears by itself, 4.3 ms after it (`make overload-full`), later than the 64-cycle restore of the CI bench but long before the shipped count; its inner nodes were not probed there. The row's 3 s holds; nothing was changed.
- **Mismatch sample numbers are not comparable across netlist changes**. signoff runs ngspice with HSPICE compatibility (`ngbehavior=hsa`), and adding or removing any instance, even a diode, reshuffles every sample's draws. A sample is reproduced by hand only with `set ngbehavior=hsa` in `.spiceinit` and the same netlist. The 22.5 mV once recorded for sample 10 came from a run without that mode.

- **Every bench with the sequencer aborted at sf, 1.6 V, 0 C** (crossings, extracted core). With PD high the Newton iterations did not converge, ngspice fell back to a transient operating point of 10 us, and its result alternated with the event-driven sequencer until the run stopped. The schematic converged directly. Fix: the sequenced benches set a transient operating point of 200 us (`benches/sequencer_clock.inc`), and the sequencer forces FS and READY from PD directly.

## Model, sequencer and flow

- **A two-term pseudo-resistor law missed the small-signal slope by 10 to 17 %** (`model`). Two exponential ends in plain series could not follow the stack's sweep near zero volts. Fix: the ends blend with a fitted order, I = 2 sinh(v/2vt) / (Ra^order + Rb^order)^(1/order); the fits are within 0.05 to 1.2 % rms at every corner, and the model's THD and mean shift at 10 Hz agree with a transistor run of `recovery` (0.82 against 0.80 % and 2.5 against 0.06 mV at tt, 0.32 against 0.31 % and 178 against 176 mV at ff_hot).
- **The pseudo-resistor law fits the new inverting stack to 2.3 to 2.9 % rms** (`model`, run on 94fe3c0), against 0.05 to 1.2 % for the stack before it, and at tt and ss_cold the fit settles at a blending order near 0.02, where ia and ib no longer read as end currents. The follower's soft minimum of its two taps bends the law near zero volts, which the two blended ends follow less well. The law is kept: over the 10 Hz record the model gives a THD of 0.93, 0.57 and 0.50 % and a mean shift of -23, -19 and +37 mV at tt, ss_cold and ff_hot, against 0.90, 0.55 and 0.49 % and -25, -21 and +38 mV on the transistors (`recovery`).
- **The feedback block's DC sweep with the core took 57 to 83 s a corner** (`model`), because every point needed gmin stepping. Fix: a 25 s slow ramp, which matches the DC sweep within a few percent and takes 4.6 s.
- **The model's gain read 0.013 dB low** (`model`). The bias bank's tap from OUT to VREF (about 4 MOhm into VREF's 5 kOhm) loads the loop. Fix: the model carries the tap, measured in the same run.
- **`.noise` misses the pseudo-resistors' thermal noise**. The kit's BSIM4 gives an element in weak inversion at zero drain-to-source voltage 6.7e-18 A/rtHz, against 1.7e-16 A/rtHz for 4kT times its conductance. The model keeps the physical noise. With the first feedback network it read 3.6, 3.3 and 4.9 uVrms at tt, ss_cold and ff_hot, against the transistors' 3.2 to 3.5 uVrms, and without the pseudo-resistor noise 3.31, 3.18 and 3.48 uVrms, as the transistors do. With the doubled Cf and the 2+2 stack it reads 3.37, 3.20 and 3.81 uVrms, against the transistors' 3.15 to 3.44 uVrms. Not fixed in the circuit; every figure is under the specification's 6 uVrms.
- **Six max-slew violations in the sequencer's flow** (`flow`), with the pin table's 5 ns edges given straight to the sequencer's ports. Fix: the constraints give each input the buf_2 that drives it in the macro.
- **OpenROAD crashed when asked for the max-fanout count** (`flow`) unless `report_check_types` had run first in the session. Fix: `flow/read.tcl` runs it first.
- **READY stayed high for 78 to 83 us after OUT railed** (`overload`, at every corner). OVL reached READY only through the two synchroniser flops and the READY register, while OUT leaves its swing within about 3 us of a 50 mV step. Fix: OVL gates READY directly, and the restore count keeps the synchronised copy. READY now falls 1.3 to 3.8 us after OUT passes the detector's nominal threshold, most of it the detector's own delay (`ready_fall`).
- **Note**: three mutants of the sequencer pass its bench: FS without the direct force from PD, a restore that leaves the overload count uncleared, and an overload count outside PD's reset. PD's edge resets the registers at once, and FS going high clears the count, so their outputs are the same cycle for cycle.

## Benches

- **CMRR read 6.02 dB high** (`cmrr`). The differential run put 1 V between the electrodes and the common-mode run 0.5 V on both, and the bench divided the two outputs. Fix: 1 V of input in both runs, in `benches/cmrr.inc`, which a test also runs on an ideal channel of known CMRR (100 dB). The channel now reads 90.6 dB at ss_cold and 69.8 dB in the worst of 40 samples.
- **The wake-up figure read the same with the channel dead** (`wakeup`). The electrodes sat at VREF, where OUT is parked in power-down, held by fast-settle and tied by the bias bank's tap, so a channel whose PMOS mirrors never restart gave a wake-up of 0 ms, met. Fix: a 1 mV input step once READY is high after each release, and the own row `wakeup_gain` on OUT's 4 ms value, which such a channel misses at 100 %.
- **The sequencer's supply current was never simulated** (`power`, `powerdown`). d_cosim draws no current, so VDDD carried only the pin buffers. Fix: both benches run the sequencer's synthesised hd gates in transistors. In power-down at ff_hot they draw 16.7 nA with CLK running, 170 times the parked analog part, and the macro 16.8 nA. The sequencer's figures are simulated on the kit's sky130_fd_sc_hd SPICE netlists, which have no junction areas or wiring capacitance, so they understate its current with CLK running. Take them as lower estimates.
- **Start-up figure 0.5 to 1 % off on settled branches**. Trapezoidal integration rang on the held nodes. Fix: `startup` integrates with gear.
- **False operating point in the feedback block bench** (`benches/blocks/feedback_dc.sp`). A node set on OUT and a pivot tolerance of 1e-30 left the gate loop 50 pA out of balance, with the gate 110 mV off and a lower edge of 1e-4 Hz. Fix: both removed; the bench now agrees with `ac`.
- **Loop phase of -179 deg at DC in `stability`**. The tap's current through VREF's 5 kOhm reaches the non-inverting input, a local loop that the probe between the core and OUT did not break, so Tian's method read a return ratio of -714. Fix: the core senses OUT on its own pin, which the bench ties to the far side of the probe, and the sweep starts at 1 mHz, below the lower edge, where a phase of -125 deg at 0.1 Hz had come from the edge itself.
- **Parameters such as `{vdd}` are not expanded inside `.control`**, so measure thresholds and power sums failed. Fix: the benches read the supply from its node after the analysis.
- **A mismatch sample of `overload` failed with time that did not rise**. ngspice writes some time points twice where d_cosim events fall. Fix: the transient measurements merge repeated time points and keep the last row.
- **OVL rose for a few microseconds after each power-down release** (`wakeup`), while the bias bank started and OUT moved with FS still closed. The sequencer ignores OVL while FS is high, and READY is low then. Fix: `wakeup` and `function` take OVL's peak only while READY is high.
- **The planted single-tap fault was not counted against `baseline_positive`** (`.ci/run` on 7189956). With the fault the positive baseline never returns within the record, so `baseline` gives no figure, and signoff's faults check counts only a row that goes from met to missed. Fix: the fault aims at `mean_shift`, which reads +164 mV at ff_hot with it.
- **Two crossings runs found no layout** (`make crossings`, first start). `make layout` and `make layout-plot` delete `build/layout/core.gds` before drawing it again, and one ran while the crossings were starting. Fix: the crossings were run again from the start with nothing else drawing; run no layout target beside a simulation of the extracted core.
- **Note**: with PD high, the midpoints of the series stacks in the gate loops' follower sources and in the overload detector's long devices sit between two devices that are both off, held only by leakage. The operating point with PD high therefore converges only through ngspice's transient fallback, which signoff notes on `wakeup`, `function`, `startup` and `overload`; the sequenced benches settle it with a 200 us transient operating point. Parking those midpoints would take a switch on each stack, and is not done.
- **OUT drifted by up to volts a second from a stored level** (`swing`). The first deck stored each level once and fitted one period of a 10 Hz tone on it: at tt OUT moved from 0.15 to 0.34 V and from 1.34 to 0.86 V within the 100 ms, so a gain belonged to no level, and a quadratic baseline left up to a third of the drift's curvature in the tone's fit. Fix: from 1 ms after each release a servo with two integrators adds a slow input that holds OUT at VREF - 100 times the stored input, and each level runs twice with the tone's sign swapped; the two segments' difference keeps the tone's response and drops the drift and the servo's slow input, and the input is read at the pins, so the servo's own 10 Hz share is part of the measured input.
- **Gain at VREF 0.3 % above the ac bench's with the servo** (`swing`). The servo saw the tone at OUT, and its loop's start-up transients leaked into the fit. Fix: the servo's error adds 100 times the tone back, so it leaves the tone alone where the gain is midband. The gain at VREF now reads 99.88 at tt, as `ac` (39.99 dB), and a run without the servo gives 99.89.
- **A level's two segments held OUT about 5 mV apart** (`swing`). The servo's target was OUT taken 1 ms after the release, where the tone's response is +-1.9 mV. Fix: the target is VREF - 100 times the stored input, taken while that input is applied.
- **No operating point in `swing`**: the target node hung on a capacitor alone while its track was off, and ngspice's gmin stepping failed on a singular matrix. Fix: 1 TOhm from it to ground.
- **The step benches cost 5.4 minutes of CPU a corner** (`steps`, `steps_large`, 41 ms each) while the machine carried a load of 9 to 13 on 8 cores; `function` took 4.0 minutes there against its usual 100 s, so each step bench is about 2.2 minutes on a quiet machine.
- **Linear swing of 0.41 to 0.80 V at tt under a stored offset** (`swing`, with the stack of the signed-off channel; 0.38 to 0.83 V at ss_cold, 0.45 to 1.74 V at ff_hot, 0.45 to 1.41 V at ff, 1.6 V, 70 C). The pseudo-resistors' conductance rises steeply with a stored offset and lifts the lower edge toward 10 Hz: at tt the 10 Hz gain leads by 9.5 deg and is 1.2 % low at 0.40 V, 47 deg and 27 % low at 0.26 V, 21 deg and 5.3 % low at 0.90 V, and lags by 28 deg at 1.29 V. Where the stacks stay off the gain is flat: at ff_hot within 0.05 % from 0.65 to 1.6 V, and 2.4 % low at VDDA - 0.15 V, the output stage's own limit. A scratch copy of the deck with a 100 Hz tone gives 0.22 to 1.60 V at tt. With the stack that clears both polarities the figure narrows further, to 0.39 to 0.72 V at tt, 0.36 to 0.77 V at ss_cold and 0.43 to 0.84 V at ff_hot (`swing` on ee28b88, whose stack and amplifier the later commits keep), because the positive side now expands too. A stack that returns a 0.7 V baseline within 1 s must conduct strongly at a few hundred millivolts, so this figure sits inside the legal excursion of a 5 mVpp input (0.32 to 1.02 V) and cannot bound the detector or READY. Fix: the amplifier's own swing is measured by `output_swing`, with 10 TOhm bench resistors in place of the two feedback networks and OUT held at each level by a bench current out of xn: 0.127 to 0.146 V at the bottom and 0.17 to 0.19 V below VDDA at the top over the corners (ff, 1.6 V, 70 C included). The detector's thresholds and READY's rows are held inside that swing. `swing` moves to `benches/long.toml`, outside CI, and the README gives its figure as the gain that a stored offset costs while it decays.
