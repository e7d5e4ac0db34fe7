Design review
=============

This table keeps every failing case that the reviews of the front-end plan
found, with its severity, its fix and the bench, row or test that covers it.
The first nine came from the first review of the plan, rows 10 to 12 from a
second review, which read the plan and the specification without simulating,
rows 13 and 14 from the project's own runs, rows 15 to 22 from the review after
the first cut, which ran the channel on input steps and corner crossings, and
rows 23 to 32 from the project's own runs on the drawn core, rows 33 to 37
from the runs of the model, the sequencer's bench and its flow, rows 38
to 43 from a review of the signed-off channel, which read its netlists,
benches, sequencer, layout script, model and documents and ran input steps
on the whole channel with the core extracted, row 44 from the review of the
changed plan, rows 45 to 47 from the project's own runs of the new
stack and detector, and row 48 from a review of the documents.
A row whose fix is not built yet says so and names its entry in
``signoff/pending``. Figures in the failing cases of rows 1 to 12 are the
reviews' own, from the plan, and those of rows 15 to 22 are that review's
own runs, as are the failing cases of rows 38 to 43. Every other figure
names its bench in ``signoff/channel.toml``;
rows 1 to 14 were met on the schematic, and rows 15 on are met with the core
simulated from its extracted layout (capacitance only) and the other blocks
from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ngspice adds its gmin of 1e-12 S to every junction, which hangs about
       1 TOhm from xp and xn to ground. At ff_hot the input nodes then sit near
       0.35 V, the lower edge reads 1.2 to 6 Hz and the gain 38.6 dB.
     - serious
     - Every run sets gmin to 1e-18 S in ``signoff/channel.toml``, and every
       device carries its junction areas.
     - ``ac`` prints both input-node offsets, held below 50 mV by the own rows
       ``offset_xp`` and ``offset_xn`` at every corner.
   * - 2
     - One minimum NMOS diffusion on an input node leaks about 0.09 pA at 70 C.
       Through a two-element stack that caps the pseudo-resistor at 0.85 TOhm,
       so the lower edge reaches 1.1 to 1.4 Hz at ff_hot.
     - serious
     - Four stacked elements, one minimum switch diffusion on each input node,
       leakage into the node below 40 fA and DC across the stack below 50 mV.
     - ``band_low`` at ff_hot, the offset rows, and the block bench
       ``benches/blocks/feedback_dc.sp``.
   * - 3
     - Power-down pulled OUT to VSS with FS closed, so xn fell to 0 V. After
       release the 3 uA second stage needed about 7 ms to lift 37 pF by
       0.6 V, and OUT was still railed when FS opened.
     - serious
     - OUT is parked at VREF with FS closed, so OUT, xp and xn all hold VREF
       and both input capacitors keep their charge.
     - ``wakeup``, from an operating point with PD high and no initial
       condition, and again after a 20 us PD pulse; ``function``.
   * - 4
     - With cascode biases made in branches that need each other's cascode,
       and both parked off, only leakage could start the bank, which takes
       seconds.
     - serious
     - Every bias line comes from a branch that IBIAS feeds. Mirror gates
       park at their off rails, cascode gates at their conducting rails.
     - ``startup`` at every corner, reporting every branch.
   * - 5
     - At ss_cold the lower edge falls to tens of microhertz, below an ac
       sweep that starts at 1 mHz, so ``band_low`` has no value there.
     - serious
     - The ac sweep starts at 1 nHz and the edge is searched downward from
       10 Hz.
     - ``band_low`` at ss_cold, and the test of the edge search with an edge
       at 1 uHz in ``tests/test_measure.py``.
   * - 6
     - A plain NMOS fast-settle switch from xn to OUT leaks when OUT swings
       low at 70 C, and rectifies the signal.
     - minor
     - The fast-settle switch is a T-switch whose inner node is tied to VREF
       while it is open.
     - ``function`` prints the shift of OUT's mean during the sine.
   * - 7
     - The fast-settle phase margin was quoted into 5 pF alone. With FS
       closed OUT also drives Cp and Cin behind the 100 kOhm electrode.
     - minor
     - The margin is taken on the whole channel with its electrodes and load.
     - ``stability_settle`` at every corner.
   * - 8
     - The release of FS samples about 4 mV rms of noise onto OUT, which no
       transient shows.
     - minor
     - Budgeted as 5 mV of injection plus that noise, as an estimate from
       ``.noise`` with FS closed.
     - Not built yet: the estimate belongs to the datasheet (pending key
       ``datasheet``).
   * - 9
     - At ff_hot the pseudo-resistors give 2.2 to 2.7 uVrms, so the noise
       total reaches 5.5 uVrms.
     - minor
     - The noise budget is stated at ff_hot too and the lower edge is held
       below 0.5 Hz there.
     - ``noise`` at ff_hot.
   * - 10
     - With a microhertz lower edge at ss_cold, an input step present when FS
       falls (a 5 mVpp, 10 Hz input at its peak, or a 3 mV electrode drift)
       leaves OUT clipped for hours with READY high. No row shows it.
     - serious
     - Fixed. The pseudo-resistor's gates come from a translinear loop in the
       bias bank, so the lower edge spans 0.09 Hz (ss_cold) to 0.28 Hz
       (ff_hot) in ``ac``. The inverting side's gate line follows 0.45 of OUT, which
       keeps a 5 mVpp input from pumping the inverting input and clears an
       offset of OUT below VREF within a fraction of a second. An offset
       above VREF does not clear by itself (row 15).
     - The own row ``recovery`` (at most 3 s, every corner), from the bench
       ``recovery``; ``band_low`` at every corner.
   * - 11
     - Supplies that rise with PD low leave the sequencer's registers in any
       state, possibly the finished one, so READY can rise on a channel whose
       input nodes never settled.
     - serious
     - The pin table requires PD high while the supplies rise and until both
       are valid.
     - ``logic_reset``: the reset test in ``benches/logic/`` starts every
       register unknown with PD high while VPWR rises, on the RTL and on
       the sequencer's sky130_fd_sc_hd gates, and counts unknown values on
       FS and READY (0).
   * - 12
     - The kit's PMOS model has no well-to-substrate junction, so the
       leakage of pseudo-resistor wells that sit on xp, xn or inner nodes is
       missing from every run.
     - serious
     - The wells of the feedback block carry the kit's p+ to n-well diode
       model (``sky130_fd_pr__model__parasitic__diode_pd2nw``) with each
       well's area and perimeter, standing in for the missing junction to
       the substrate. The pseudo-resistor's wells sit on VREF and on the
       driven end b, so no well current flows through the stack. The drawn
       core's floating wells carry none (row 21).
     - ``band_low`` and the offset rows at ff_hot (0.28 Hz and 0.29 mV).
   * - 13
     - A pseudo-resistor whose gates stay fixed while OUT swings conducts
       exponentially one way and saturates the other, and pumps the
       inverting input: a 5 mVpp, 10 Hz input moved OUT's mean by -190 mV
       at tt in ``recovery`` and clipped OUT below 0.3 V for as long as it
       lasted.
     - serious
     - The inverting side's gate line follows a tap 0.45 of the way from
       VREF to OUT. OUT's mean now moves by +2.5, +27.5 and +172.9 mV at
       tt, ss_cold and ff_hot (``recovery``, figure ``mean_shift_mv``).
     - The own row ``recovery``, whose figure fails unless OUT stays within
       0.3 to 1.3 V to the end of a 10 s record under that input.
   * - 14
     - The tap's current through VREF's 5 kOhm reaches the non-inverting
       input, a local loop that a probe between the core and OUT does not
       break, so Tian's method read a return ratio of -714 at DC in
       ``stability`` at tt.
     - minor
     - The core senses OUT on its own pin, and the stability bench places the
       probe between the OTA's output and the OUT net that holds the tap.
     - ``stability_amplify`` and ``stability_settle`` at every corner, with
       the sweep from 1 mHz so that it starts below the lower edge.
   * - 15
     - Awake at tt with FS open, a +50 mV differential step at the
       electrodes held OUT at 1.79 V for a whole 20 s record, and +15 mV for
       more than 5 s; ff_hot behaved the same. With OUT railed the loop is
       open, xp decays only through (Cin + Cf) Rp, and the inverting gate
       line follows OUT upward, so the stack turns off. A -50 mV step
       recovered.
     - serious
     - Overload restore. A window detector on OUT
       (``cells/overload_detector.spice``) raises OVL below about 0.15 V and
       above about VDDA - 0.15 V. The sequencer synchronises OVL and, after
       RESTORE_CYCLES (4096) consecutive cycles, runs the 16-cycle
       fast-settle hold again, which re-zeroes the input capacitors.
     - Own rows ``overload_positive`` and ``overload_negative`` at every
       corner, on the channel with its sequencer built with
       RESTORE_CYCLES = 64; ``overload_positive_mismatch`` and
       ``overload_negative_mismatch`` over 40 samples at tt;
       ``make overload-full`` at the shipped count, recorded in
       ``doc/overload_full.md``.
   * - 16
     - The documents said that a large offset of OUT clears itself. That
       holds only below VREF: above VREF the inverting gate line rises with
       OUT and the stack turns off (row 15).
     - serious
     - The README, the design notes and the bias bank's comments state the
       behaviour of each polarity.
     - ``overload_positive`` and ``overload_negative``.
   * - 17
     - A restore after 4096 cycles needs about 126 ms of the channel with
       its sequencer, about 7 minutes a corner for each polarity, against
       2 minutes a bench.
     - serious
     - RESTORE_CYCLES is a parameter of ``rtl/sequencer.sv``. The CI bench
       ``overload`` uses a build with 64 cycles; ``make overload-full`` runs
       the shipped count at every corner outside CI.
     - The overload rows; ``doc/overload_full.md``; ``logic_bench``, which
       runs the shipped count of 4096 in Icarus.
   * - 18
     - With READY high, a +50 mV step rails OUT at once, but READY would
       stay high until the restore starts 125 ms later, and the host would
       take railed samples as valid.
     - serious
     - READY falls at the clock edge after the synchronised OVL rises, and
       the count decides only when the restore starts.
     - ``overload`` prints ``positive_ready_fall_ms`` and
       ``negative_ready_fall_ms``, 0.078 and 0.083 ms at tt, and
       ``logic_bench`` compares READY with its cycle model every cycle.
   * - 19
     - With OVL random in each cycle, 4096 highs in a row never occur, so a
       cycle model never predicts a restore, and a wrong restore (READY left
       high, a hold one cycle short, a counter one short) would pass.
     - serious
     - Directed cases: OVL for RESTORE_CYCLES - 1, RESTORE_CYCLES and
       RESTORE_CYCLES + 1 cycles, OVL across the fall of FS, PD during the
       count and during a restore's hold, and a planted fault on the
       restore counter.
     - ``logic_bench`` (``benches/logic/sequencer_bench.sv``), with these
       directed cases and seeded random ones on the RTL and its gates; the
       planted fault ``tests/faults/restore_count_short.patch`` fails it.
   * - 20
     - VREF is 0.6 V, and a legal 5 mVpp input at 41 dB with the release
       step and frozen noise reaches 0.30 V. A threshold at the plan's swing
       floor of 0.3 V would raise OVL, and lower READY, on a legal input.
     - minor
     - Each side of the detector is a pair in weak inversion with one gate
       on OUT and one on a rail, so its threshold lies a fixed multiple of
       n UT from the rail. The own offset rows are tightened from 50 to
       20 mV.
     - Own rows ``detector_low_window``, ``detector_low_floor``,
       ``detector_high_window``, ``detector_high_floor`` and
       ``detector_supply`` at every corner; ``quiet_function``,
       ``quiet_recovery`` and ``quiet_wakeup``, which hold OVL low while
       READY is high and under a 5 mVpp, 10 Hz input; ``doc/crossings.md``;
       the own row ``frozen_release``, which holds the frozen noise at OUT,
       estimated by ``.noise`` with FS closed, within the 13 mV at 3 sigma
       that this headroom allows.
   * - 21
     - The schematics modelled each floating well with
       ``sky130_fd_pr__model__parasitic__diode_pd2nw``, which is the p+ to
       n-well junction, and called it the well-to-substrate diode. Magic
       extracts no well-to-substrate device in this kit, so such a diode in
       the drawn core has no partner in LVS.
     - minor
     - Comments name the model for what it is. The diodes on the core's
       floating wells (pair cascodes, gate loops) left its schematic after a
       run without them moved no row beyond the noise of the run (the
       record is in ``doc/design_notes.md``). The feedback block keeps its
       diodes.
     - LVS of the core in ``signoff/core.toml``; the recorded run.
   * - 22
     - The plan's power budget listed 10.3 uA of branches and called it
       10 uA.
     - minor
     - The budget reads 10.3 uA (18.5 uW at 1.8 V), and the detector adds
       0.14 uA.
     - ``power`` at tt.
   * - 23
     - On the first drawing of the core the two OTA input nodes differed by
       3.7 fF of wiring capacitance, and CMRR at 50 Hz fell from 143 dB on
       the schematic to 78 dB at tt.
     - serious
     - The pair's two halves are mirror images about the n-tap strip, and
       both inputs run on matched, shielded metal-2 tracks with every other
       connection at least 8.5 um away. The inputs now differ by 0.016 fF.
     - ``cmrr`` and ``cmrr_mismatch`` at every corner on the extracted core.
   * - 24
     - On the first drawing, wiring coupled the pseudo-resistor gate lines
       to the gate loops' inner nodes (14 fF from vpn to its loop's mid).
       Those nodes rise by about 1 V at power-down release, the gate lines
       overshot by up to 100 mV, and only the loop's 50 pA sink pulled them
       back: the bank took 450 us to settle against 200 us.
     - serious
     - Each gate line runs alone between VSS tracks from its loop to its
       sink, and the second loop is drawn as the first one's mirror image.
       The coupling to the loop's own mid is 2.3 fF, that of its second
       diode, and below 0.06 fF to every other net.
     - ``startup`` at every corner, which reads the bank's lines by their
       labelled names in the extracted core.
   * - 25
     - At the crossing fs, 1.95 V, 70 C (``cmrr`` on the schematic) CMRR was
       78 dB. The regular-Vt second stage did not track the lvt mirror
       diode over temperature, so stage1 sat 15 mV below the mirror node
       and the two pair cascodes saw unequal drains.
     - serious
     - The second stage is 9 um wide instead of 11 um; 90 dB at fs_hot on the
       extracted core.
     - ``doc/crossings.md``; ``cmrr`` at every corner.
   * - 26
     - At the crossing sf, 1.6 V, 0 C (``ota_open_loop``) the tail cascode
       had -28 mV of saturation margin: the cascode bias fell to 0.19 V
       while the pair's body lifted the tail, so the low-voltage cascode
       had stopped working at the low end of the supply.
     - serious
     - The cascode-bias diode is L = 2 um instead of 4 um, which gives the
       cascode at least 51 mV and the mirror unit at least 66 mV of margin
       over the corners and crossings.
     - ``doc/crossings.md``, block bench ``bias_dc`` and ``ota_open_loop``.
   * - 27
     - At the crossing fs, 1.95 V, 70 C the bias bank took 225 us to settle
       on the extracted core, where the gate loops' 50 pA sink set the gm
       that settles the gate lines.
     - serious
     - Each loop has twice the sink (two units) and twice the diode
       fingers, so every current density and the lower edge stay as they
       were.
     - ``startup`` at every corner; ``doc/crossings.md``.
   * - 28
     - In 5 of 40 mismatch samples at tt the overload detector's high side
       stayed in overload after OUT had returned to VREF, so the sequencer
       would have restored the channel without end. Its load was only 1.5
       times the standing current that keeps its low-Vt mirror biased, and
       that mirror was 0.42 by 4 um.
     - serious
     - The load is three times the standing current, and the mirror is
       0.84 by 8 um.
     - Own rows ``detector_return_mismatch`` and the detector's threshold
       rows over 40 samples at every corner; ``overload_positive_mismatch``
       and ``overload_negative_mismatch``.
   * - 29
     - With FS open the channel has a second DC solution, OUT at the top
       rail with the inverting stack off (row 15). At ff_hot the ac bench's
       operating point landed there in 15 to 16 of 40 mismatch samples, where it
       measured a false lower edge of microhertz and passed.
     - serious
     - The benches start every operating point at VREF on the inputs, OUT
       and the stacks' inner nodes, and the ac bench writes no response
       when OUT is at a rail, so such a sample fails instead of passing.
       Quiet 10 s transients of four of those samples from a fast-settle
       release settle within 22.5 mV of VREF, so normal operation does not
       reach the railed solution; an overload that does is cleared by the
       restore.
     - ``band_low_mismatch`` and ``output_offset_mismatch`` at ss_cold and
       ff_hot. With the feedback network of row 30 every sample solves at
       both corners.
   * - 30
     - At ff_hot with mismatch the DC offset of OUT reached 14.5 mV in the
       measured samples and 33 mV in quiet 10 s transients of the railed
       ones. The stack's own junctions on xn and on its inner nodes leak to
       the VREF well several times more than an element conducts at 70 C,
       and OUT drives that leak through the stack, so the OTA's offset
       reaches OUT multiplied up to 25 times.
     - serious
     - Cin and Cf doubled (200 and two units), and a stack of two elements
       in the VREF well and two in a well on OUT, with a single diffusion
       on the input node shared with the fast-settle switch. The multiplier
       is about 4, and the worst of 40 samples is 9.0 mV at ff_hot and
       6.6 mV at ss_cold. The design notes record the three attempts.
     - ``output_offset_mismatch`` and ``band_low_mismatch`` at ss_cold and
       ff_hot.
   * - 31
     - At the crossing ss, 1.95 V, 0 C the DC solver of ``ac``, ``noise`` and
       ``cmrr`` returned a false operating point, with xp and xn 40 mV above
       VREF and OUT at 0.20 V, which passes ngspice's 1 pA current tolerance
       because the pseudo-resistor's currents are femtoamperes. ``noise``
       read 19 uVrms there.
     - minor
     - The benches refuse an operating point with OUT more than 300 mV from
       VREF, so such a point fails instead of reporting a figure. A 10 s
       quiet transient at that crossing holds every node within 0.12 mV of
       VREF. In the last crossings run, after the overload detector's
       low-side hysteresis was mended, the solver found the sound point
       there (3.21 uVrms, 121 dB).
     - ``doc/crossings.md``.
   * - 32
     - At the crossing sf, 1.6 V, 0 C every bench with the sequencer aborted
       before its first time step: with PD high ngspice's Newton iterations
       did not converge on the extracted core, and its transient operating
       point of 10 us alternated with the event-driven solution.
     - minor
     - The sequenced benches solve their operating point by a transient of
       200 us, and the sequencer forces FS and READY from PD directly, also
       before the first edge of PD or CLK.
     - ``wakeup``, ``power``, ``powerdown``, ``function`` and ``overload``
       at every corner; ``doc/crossings.md``.
   * - 33
     - The sequencer's stock flow reported six max-slew violations, three at
       each library corner, on the first cell behind CLK, PD and OVL, when
       its constraints gave every input the pin table's 5 ns edge (3.0 ns at
       the library's 20 and 80 % thresholds) against the library's 1.5 ns
       limit.
     - minor
     - In the macro each input reaches the sequencer through one of the
       kit's buf_2 buffers, which the channel's benches simulate in
       transistors with those edges. The constraints now give every input a
       buf_2 as its driving cell, with the 3.0 ns edge on the buffer's own
       input.
     - ``flow_violations`` (0), ``flow_setup`` and ``flow_hold``; the
       sequenced channel benches for the buffers.
   * - 34
     - ngspice's ``.noise`` gives a pseudo-resistor element, deep in weak
       inversion at zero drain-to-source voltage, 6.7e-18 A/rtHz against
       the 1.7e-16 A/rtHz of 4kT times its conductance, because the kit's
       BSIM4 noise model leaves it almost silent, and the kit's diodes are
       silent at zero bias. The ``noise`` row therefore misses most of the
       pseudo-resistors' thermal noise.
     - moderate
     - The model gives each pseudo-resistor 4kT times its fitted
       conductance at rest. Its input noise, 3.37, 3.20 and 3.81 uVrms at
       tt, ss_cold and ff_hot with the feedback network of row 30 (3.6, 3.3
       and 4.9 uVrms before it), stands as the estimate for the datasheet,
       under the specification's 6 uVrms; at ff_hot it is above the
       3.5 uVrms stretch target.
     - The ``model`` bench prints ``model_noise_uvrms`` at every corner;
       ``noise`` gives the transistors' own figure.
   * - 35
     - The sequencer's bench cannot tell whether FS and READY are forced
       from PD directly or only through the registers' asynchronous reset,
       because PD's rising edge resets the registers at once, and the reset
       test samples after PD has been high for one cycle.
     - minor
     - None in the bench. The direct force matters only before the first
       edge of PD or CLK at power-up, where the sequenced benches rely on it
       (row 32).
     - Not covered by ``logic_bench``; the sequenced benches at every
       corner exercise the power-up with PD high but were not re-run
       without the force.
   * - 36
     - With Cf doubled and the stack one element shorter than in the
       first attempt, the lower edge at ss_cold fell from 0.110 to 0.076 Hz,
       and 4 of 40 mismatch samples there lie below the plan's floor of
       0.05 Hz (0.0395 Hz in the slowest). The floor is there so that a
       step stored at the fast-settle release clears quickly.
     - moderate
     - The circuit is kept, since the gate loops that set the elements'
       current density are in the drawn core. The recovery from a stored
       step scales as the inverse of the edge, 0.154 s at ss_cold for
       0.076 Hz, so the slowest sample stays an order of magnitude inside
       the 3 s of the row ``recovery``; the own row
       ``recovery_mismatch`` runs that recovery in each of the 40 samples
       at ss_cold.
     - ``recovery_mismatch`` (40 samples, ss_cold); ``band_low_mismatch``.
   * - 37
     - The capacitor arrays' area was quoted as the drawn MIM alone. At the
       minimum MIM spacing the 404 units with a ring of dummies take about
       0.058 mm2, nearly twice the drawn core, and the eight-channel array
       planned later would carry about 0.46 mm2 of them.
     - minor
     - The datasheet's area estimate takes 0.058 mm2 for the arrays. The
       plan's block and budget tables still give 100 units and one; the
       README and the datasheet give 200 and two.
     - The datasheet's area table; not covered by a run, since the arrays
       are not drawn.
   * - 38
     - The ``cmrr`` bench put 1 V between the electrodes for the
       differential run and 0.5 V on both for the common-mode run, and
       divided the two outputs, so every channel CMRR read 6.02 dB high:
       96.6 dB at ss_cold without mismatch and 75.8 dB in the worst of 40
       samples.
     - serious
     - Both runs put 1 V of input on the channel. The stimulus and ratio
       are ``benches/cmrr.inc``, which the bench and a test share. The
       figures fell by 6.02 dB, to 90.6 dB at ss_cold and 69.8 dB in the
       worst sample, against the specification's 80 and 50 dB and the
       60 dB stretch.
     - ``cmrr`` and ``cmrr_mismatch``; ``tests/test_cmrr.py`` runs the
       bench's stimulus and ratio on an ideal channel of 100 V/V and
       1 mV/V (100 dB) and reads 93.98 dB with twice the common-mode gain.
   * - 39
     - READY fell only after OVL had passed the two synchroniser flops and
       the READY register, 78 us after a +50 mV step and 83 us after a
       -50 mV step at every corner, while OUT leaves its swing within
       about 3 us. A host sampling at 500 S/s takes a railed sample as
       valid after about one step in 25.
     - serious
     - OVL gates READY directly in ``rtl/sequencer.sv``, since it is the
       detector's hysteretic level; the restore count keeps the
       synchronised copy. READY now falls 1.3 to 1.9 us after OUT passes
       VDDA - 0.15 V and 3.4 to 3.8 us after it passes 0.15 V, most of it
       the detector's own delay. The flow was rerun (setup 3.82 ns, hold
       0.150 ns).
     - Own row ``ready_fall`` (at most 5 us) on ``overload`` at every
       corner; ``logic_bench``, with directed cases of OVL pulses inside a
       cycle, OVL rising in the cycles before and after READY's first
       edge, and OVL during a wake-up's and a restore's hold; the fault
       ``tests/faults/ready_from_synchroniser.patch`` fails it.
   * - 40
     - The ``wakeup`` bench held both electrodes at VREF. OUT is parked at
       VREF in power-down, fast-settle holds it there and the bias bank's
       tap ties it to VREF with the OTA off, so the figure read 7 to 9 us
       with a live channel and would read the same with a dead OTA or a
       bias bank that never restarts.
     - serious
     - The bench steps the electrodes by 1 mV 0.7 ms after each release,
       once READY is high, and the own row ``wakeup_gain`` holds OUT's
       4 ms value within 2 % of 100 times the step (0.63 to 1.42 %). The
       specification's figure is now the time to an amplified output,
       0.755 to 0.764 ms.
     - ``wakeup`` and ``wakeup_gain`` at every corner. The fault
       ``tests/faults/bias_park_wrong_phase.patch`` drives the bank's
       vbp park switch from the wrong phase of PD, in the schematic and
       the drawn core, so that every PMOS mirror stays off after the
       release. ``wakeup`` still reads 0 ms with it, and ``wakeup_gain``
       misses at 100 % at tt and ss_cold; at ff_hot READY never rises and
       the run gives no figure.
   * - 41
     - A positive differential step just inside the detector's window
       holds OUT above its swing for seconds with READY high. At ff_hot,
       with FS open, +9 mV put OUT at 1.50 V, above 1.3 V for 3.8 s, and
       +11.5 mV held it at 1.71 to 1.73 V for more than 2.5 s, while the
       high threshold sat at VDDA - 0.15 V (1.80 V). Above VREF the
       inverting stack's gate line rose with OUT, and the stack's first two
       elements, in the well on VREF, turned off while their inner junctions
       took the current. The same asymmetry moved OUT's mean by +109 mV at
       ff_hot under 5 mVpp at 10 Hz, and left OUT 0.26 V above VREF 2 s
       after a +7 mV step.
     - serious
     - The inverting gate loop's follower is split over two taps of OUT and
       follows the lower, 0.5 of OUT's swing below VREF and 0.3 above it,
       so the stack clears offsets of either sign (trials in the design
       notes). OUT's mean moves by -25 to +38 mV, and a +7 mV or -3 mV step
       returns within 100 mV of VREF in 0.23 to 0.81 s. The distortion at
       10 Hz rises from 0.34 to 0.59 % to 0.49 to 0.90 %. The high
       threshold then moves inside the swing (row 44).
     - Own rows ``mean_shift`` (at most 50 mV), ``baseline_positive`` and
       ``baseline_negative`` (at most 1 s), on ``recovery`` and
       ``baseline`` at every corner; ``recovery_negative``, FS falling at
       the input's negative peak, with ``quiet_recovery_negative`` and
       ``legal_excursion``. The fault
       ``tests/faults/gate_loop_single_tap.patch`` puts both halves of the
       follower on one tap, in the schematic and the drawn core, and fails
       ``mean_shift`` (+164 mV at ff_hot).
   * - 42
     - The ``power`` and ``powerdown`` benches ran the sequencer in
       d_cosim, which draws no current, and read VDDA alone, so the
       datasheet's figure for the sequencer on VDDD had no simulation
       behind it.
     - serious
     - ``tools/sequencer_netlist.py`` maps the logic bench's Yosys netlist
       onto the kit's hd cells as ``cells/sequencer.spice``, checked
       against its generator by ``make``, and both benches run it in
       transistors and read VDDD. VDDD draws 0.0099 uA awake at tt, and
       at ff_hot in power-down 16.7 nA with CLK running and 5.1 nA with
       CLK stopped; the macro draws 16.8 nA in all.
     - Own rows ``digital_awake`` (tt, at most 0.1 uA),
       ``digital_powerdown_running``, ``digital_powerdown_stopped`` and
       ``powerdown_total`` (ff_hot, at most 150 nA each); the logic
       bench's case of CLK stopped in power-down.
   * - 43
     - The noise stretch row rests on ``.noise``, in which the kit's BSIM4
       gives a pseudo-resistor element at zero drain-to-source voltage
       about 1/25 of 4kT times its conductance in noise current. The model,
       which keeps that noise, gives 3.81 uVrms at ff_hot against the
       stretch's 3.5 uVrms, while the README said that the stretch rows
       were met.
     - minor
     - The locked rows stay as the specification defines them, on
       ``.noise``. Own rows hold the model's noise, 3.20 to 3.81 uVrms,
       under 6 uVrms, with the 3.5 uVrms stretch printed beside it and
       missed at ff_hot. The README and the datasheet say which figure
       includes the pseudo-resistors.
     - ``model_noise`` and ``model_noise_stretch`` on ``model`` at every
       corner.
   * - 44
     - The detector's high threshold at VDDA - 0.15 V lay above the top of
       the swing at 1.6 V (1.38 to 1.49 V over the processes), and below
       1.3 V there was little room above the largest legal excursion, which
       reached about 1.09 V at ff_hot with the old stack's mean shift and
       more when FS fell at the input's negative peak. The detector's own
       mismatch spread the threshold by 81 mV.
     - serious
     - With the stack of row 41 the legal excursion shrinks to 0.93 to
       1.02 V (``recovery_negative``, FS falling at the negative peak). The
       high side compares OUT with VDDA through a native device against
       regular ones, so the threshold sits a native Vt offset, about
       0.35 V, below VDDA: 1.23 to 1.27 V at 1.6 V over every process and
       0 to 70 C, with 5 mV of mismatch sigma. The low threshold stays near
       where row 20 put it, lifted to about 0.18 V (row 46).
     - Own rows ``detector_high_window`` (at least 1.15 V) and
       ``detector_high_in_swing`` (at least 0.3 V below VDDA) at every
       corner and over 40 samples, ``detector_legal_low_supply_mismatch``
       at ff, 1.6 V, 70 C and ``detector_swing_top_mismatch`` at ss_cold
       and ff, 1.6 V, 70 C, each over 40 samples; ``legal_excursion``
       (at most 1.08 V).
   * - 45
     - The channel's linear swing, the range over which the 10 Hz gain at
       a stored offset stays within 1 % of midband, is only 0.41 to 0.80 V
       at tt with the old stack and 0.39 to 0.72 V with the new one
       (``swing``), narrower than the legal excursion. A stack that returns
       a 0.7 V baseline within 1 s conducts strongly at a few hundred
       millivolts, and that lifts the lower edge toward 10 Hz while an
       offset lasts, so that figure cannot place the detector or READY.
     - minor
     - ``output_swing`` measures the amplifier's own swing, with bench
       resistors in place of the feedback networks and OUT held at each
       level: 0.127 to 0.146 V at the bottom and 0.17 to 0.19 V below VDDA
       at the top. The detector and READY are held inside it. The README
       gives the swing under a stored offset as what a decaying baseline
       costs in gain, and READY does not cover it.
     - Own rows ``output_swing_low`` (at most 0.15 V) and
       ``output_swing_high`` (at most 0.19 V below VDDA) at every corner;
       ``swing`` in ``benches/long.toml``, outside CI, prints the figure
       under a stored offset.
   * - 46
     - OVL rose at 0.127 to 0.136 V as OUT fell, at or below the bottom of
       the amplifier's swing, and over 40 samples the low side spread from
       0.096 to 0.216 V. In slow negative steps READY stayed high up to
       6.8 us after OUT left 0.15 V, 2.4 us past the 5 us allowance, because
       the low side's diode node carried 48 um2 of gate (``steps`` at
       ff_hot).
     - minor
     - A matched low pair (W = 2, L = 2 um) and a three-unit diode lift the
       threshold to about 0.17 V where OVL rises and 0.19 V where it
       clears, with 5 mV of sigma, below the legal excursion's 0.30 V, and
       the low mirror at a quarter of its length lets READY fall within
       2 us of OUT leaving the swing.
     - ``detector_low_in_swing`` (at least 0.15 V) at every corner, the
       low-threshold rows over 40 samples, and ``ready_in_swing_*`` on
       every sequenced bench (``wakeup``, ``function``, ``overload``,
       ``steps``, ``steps_large``, and ``power`` at tt; ``powerdown`` holds
       PD high, where READY never rises), which count the time with READY high
       and OUT outside the amplifier's swing beyond the detector's 5 us
       allowance, at every corner.
   * - 47
     - At 70 C on typical and fs silicon the inverting stack's positive side
       is still weak: OUT's mean moves by +68 mV at tt, 1.8 V, 70 C and by
       +107 mV at fs, 1.95 V, 70 C under 5 mVpp at 10 Hz, a +7 mV step
       returns within 100 mV of VREF in 1.8 s at the first and is 0.26 V
       above VREF 2 s later at the second, where the legal excursion
       reaches 1.09 V (``make crossings``).
     - serious
     - Not fixed. At 70 C the inner junctions in the VREF well leak about a
       hundred times more than at 0 C while the gate loop holds the
       elements' current. Three pairs of taps tried at fs_hot leave OUT
       0.13 to 0.30 V above VREF after 2 s, and the steeper ones raise the
       distortion at every sign-off corner. A gate loop whose current rises
       with temperature is the likely cure. The README and the datasheet
       state the case.
     - Listed in ``signoff/pending`` (``crossings:tt_1v80_70c`` and
       ``crossings:fs_hot``); the crossings page records the figures.
   * - 48
     - The documents misstated READY's return after a short overload, gave
       the sequencer's current without its condition and left out CLK's
       edge time.
     - minor
     - Text corrected; sequencer figures called lower estimates; CLK edges
       at most 5 ns.
     - Documents only.
