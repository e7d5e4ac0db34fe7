Design review
=============

This table keeps every failing case that the reviews of the front-end plan
found, with its severity, its fix and the bench, row or test that covers it.
The first nine came from the first review of the plan, rows 10 to 12 from a
second review, which read the plan and the specification without simulating,
and the later rows from the project's own runs.
A row whose fix is not built yet says so and names its entry in
``signoff/pending``. Figures in the failing cases of rows 1 to 12 are the
reviews' own, from the plan; every other figure is from the schematic, from
the bench named in its row at ``signoff run signoff/channel.toml``.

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
       keeps a 5 mVpp input from pumping the inverting input and clears a
       large offset of OUT within a fraction of a second.
     - The own row ``recovery`` (at most 3 s, every corner), from the bench
       ``recovery``; ``band_low`` at every corner.
   * - 11
     - Supplies that rise with PD low leave the sequencer's registers in any
       state, possibly the finished one, so READY can rise on a channel whose
       input nodes never settled.
     - serious
     - The pin table requires PD high while the supplies rise and until both
       are valid.
     - The reset test from unknown registers belongs to the sequencer's
       bench, not built yet (pending key ``logic``).
   * - 12
     - The kit's PMOS model has no well-to-substrate junction, so the
       leakage of pseudo-resistor wells that sit on xp, xn or inner nodes is
       missing from every run.
     - serious
     - Every well that is not on a supply carries the kit's nwell junction
       model (``sky130_fd_pr__model__parasitic__diode_pd2nw``) with its
       planned area and perimeter: the pseudo-resistor's wells, the
       fast-settle switch's well, the OTA's cascode wells and the wells of
       the bias bank's gate loops. The pseudo-resistor's wells sit on VREF
       and on the driven end b, so no well current flows through the stack.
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
