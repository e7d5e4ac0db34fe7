# Design notes

Each entry is a design failure met while building the channel, with its cause and its fix. Figures are from the schematic and name the bench and corner that showed them.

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
- **No operating point at ss_cold in the whole channel with fast-settle open** (`ac`, `noise`, `cmrr`, `stability`). With both pseudo-resistors near 1e-16 S in the OTA's DC loop, every solver setting tried (pivot tolerances, iteration counts, reltol up to 1e-2, node sets, long transient operating points, a shunt of 1e-18 S) fails, and ngspice's transient fallback leaves xn 0.28 V from OUT. Not fixed: it is listed in `signoff/pending`. A pseudo-resistor whose conductance is held near 1e-13 S at every corner would cure it, and is the planned fix for the microhertz lower edge.

## Benches

- **Start-up figure 0.5 to 1 % off on settled branches**. Trapezoidal integration rang on the held nodes. Fix: `startup` integrates with gear.
- **Parameters such as `{vdd}` are not expanded inside `.control`**, so measure thresholds and power sums failed. Fix: the benches read the supply from its node after the analysis.
