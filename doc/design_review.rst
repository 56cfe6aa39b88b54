Design review findings
======================

The plan was reviewed before design work by reading and hand arithmetic, with no simulation.
Each finding was folded into the plan. A second set of cases came from a later reading of the
plan and the specification (S1 and S2). The first landing was then read as a netlist and run
outside CI (R11 to R16), and the changed plan was read once more (R17 to R21). The landing of the
whole specification was read and run outside CI with the OTA extracted (R22 to R27), and the plan
beyond the specification was read (R28, R30, R31 and R32 here, R29 with the drawn blocks). The
brown-out landing was read and run outside CI (R33, R34, R40 and R41), and the gain-of-two
landing (R42 and R43). The table gives
the failing case, its severity, the fix, and the test or run that covers it. "Not yet covered"
means the covering part is not built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The loop and noise benches fed ctrl and the top plates their DC through 1 Tohm. Off-switch
       leakage at ff moves such a node by tens of volts, the sinks turn off and the outputs rail,
       so the .ac measures a railed amplifier.
     - major
     - Top plates reach vcmi through 1 GH inductors. ctrl gets the held voltage of the Cc pair
       from one controlled source on the output common mode and a 1 GH inductor (a source for
       each Cc would tie the outputs together at DC). The gain is read at the OTA's pins, and no
       figure is printed when the output common mode or a top plate is more than 30 mV off.
     - loop bench (``loop_post.py`` refuses an offset operating point, tested with
       ``tests/cases/loop_op_cm_off.txt`` and ``loop_op_top_off.txt``); the noise bench checks its
       own operating point
   * - R2
     - The start-up branch detects the zero-current state, which power-down forces, so at ff its
       injector fights the pull-down and draws several times the 2 uA sleep row.
     - major
     - The sense inverter and the injector are cut off by bias_en. The startup bench starts from
       the gated, pulled state.
     - wake bench ``sleep_ua`` at ff; startup bench ``start_ns`` at every corner
   * - R3
     - Five to eight clocked flip-flops of the sequencer burn 0.8 to 1.3 uA at ff in sleep, which
       with the analog leakage passes the 2 uA row.
     - major
     - Every flip-flop runs on one kit clock gate (dlclkp_1) enabled by en. Sleep current is read
       at the macro's vdd pin alone over whole clock periods.
     - wake bench ``sleep_ua`` at ff
   * - R4
     - Headroom was checked only at ss. With constant gm every overdrive is 1.6 to 2.7 times
       larger at ff, so a cascode leaves saturation at the low output and the held error passes
       5 mV.
     - major
     - Headroom is budgeted at ss, ff and ff with 1.7 V. The loop bench prints the gain with the
       outputs 0.25 V apart a side.
     - loop bench ``gain_swing_db``; ``function`` row at ff; crossing run at ff, 1.7 V and 105 C
       outside CI (``doc/crossings.md``)
   * - R5
     - 600 ns of bias settling was budgeted at tt, equal to the row, so ss would miss it.
     - major
     - Budget 400 ns at tt and at most 600 ns at ss.
     - startup bench ``start_ns`` at ss
   * - R6
     - A flip switch at a tenth of its width costs only 11 to 14 degrees of phase margin, so as a
       planted fault it fails no row.
     - major
     - Plant slips with large effects aimed at short benches.
     - signoff faults check: ``ota_cascode_length`` fails ``ota_gain`` and ``sha_flip_phase``
       fails ``function_typical``
   * - R7
     - The model takes its gain from the transistors at the same corner, so a gain fault moves the
       model too and model agreement stays within 1 mV.
     - major
     - The model bench prints its derived parameters and a project row holds the model's gain to
       60 dB, with a second cascode fault aimed at that row.
     - project row ``model_gain`` at every corner, and ``fault_model_gain`` in the signoff faults
       check
   * - R8
     - The 20 MHz ripple is locked to the clock, so one waveform can't put an edge both on the
       sampling instant and on the read point.
     - minor
     - Five transients a sample that share their mismatch: no ripple, and a rising and a falling
       edge on each instant.
     - psrr bench ``err_mv``
   * - R9
     - A 1.4 pF load left nothing for junctions, wires and the MIM high corner, so slew and
       settling at ss were optimistic.
     - minor
     - Load budgeted at 1.65 pF at ss and 1.35 pF at ff, slew at 35 V/us at ss.
     - sim bench ``settle_pct`` at ss
   * - R10
     - With PMOS sources at 200 uA and 0.2 V the load noise factor is about 4, which puts the total
       noise over the 150 uV goal.
     - minor
     - Budget noise from the load noise factor and give sources and sinks less gm than the pair.
     - noise bench ``total_uv`` (stretch row)
   * - S1
     - The ripple runs read the error at one instant. An edge centred on or starting at the read
       point is read before its error peaks, so a 0.7 mV peak can read as 0.41 mV or near zero.
     - major
     - ``err_mv`` is the largest difference from the run without ripple anywhere from 90 ns into
       the hold to its end, on the union of both runs' time points, with a 0.2 ns step limit.
     - ``tests/test_psrr_post.py`` (a peak after the read point is caught); psrr bench
   * - S2
     - The sequencer has no reset but en. A supply ramp with en high leaves its flip-flops in any
       state, so ready can rise before the bias has started. A second wake could also skip the
       sequence if en low did not clear the flip-flops.
     - major
     - en low or bias_ok low clears every flip-flop asynchronously, so each wake, a supply ramp
       with en high and a dip that stops the bias all run the whole sequence.
     - second wake: ``benches/wake_twice.sp``, run outside CI (``doc/crossings.md``); ramp and
       dip: ramp bench ``sequence_edges`` (row ``supply_dip_sequence``), caught fault
       ``fault_power_on_clear``

   * - R11
     - At ff and -40 C the first hold after ready sat 26.5 mV (1.7 V) and 27.9 mV (1.9 V) off
       0.9 V, and mismatch spread it by about 7 mV sigma, so the 30 mV row failed there with
       mismatch.
     - major
     - The replica is a whole OTA half (R19). Cc and Cr are tripled to 600 fF and 150 fF and the
       sinks' gate area is halved, so the floating control node moves the output common mode less
       when it settles after the reset. The reset switches are a quarter of their size, so their
       release kicks the outputs less. ff_cold is a locked corner.
     - ``output_cm`` at four corners; project row ``output_cm_mismatch`` over 8 samples at every
       corner
   * - R12
     - Only the ripple row saw mismatch, yet the offset reaches the held output one for one.
     - major
     - Project rows ``hold_error_mismatch`` (tt, ss and later ss_rc_low) and ``output_cm_mismatch``
       (every corner) over 8 fixed-seed samples, first on the sim bench and since R33 on the match
       bench.
     - the two project rows in ``signoff/dahsampler.toml``
   * - R13
     - A supply ramp or dip with en high leaves the sequencer in any state, and nothing clears it.
     - major
     - bias_ok from the start-up detector; every flip-flop is cleared while en or bias_ok is low.
     - ramp bench (R17)
   * - R14
     - Once the OTA is drawn, a fault planted in its schematic changes nothing that is simulated.
     - major
     - ``layout/ota.py`` reads W, L and nf from ``ip/ota.spice``, and the cascode fault rebuilds the
       GDS with ``make layout``.
     - signoff faults check, ``ota_cascode_length`` on ``ota_gain`` with the OTA extracted
   * - R15
     - The noise estimate was 164.5 uV at tt and 200.4 uV at ff against the 150 uV stretch goal.
     - minor
     - The sources carry 1.5 times the pair's share, so the sinks need a third of the pair's gm,
       and a 600 fF differential hold load narrows the noise bandwidth. Three attempts are
       recorded in ``doc/design_notes.md``.
     - noise bench ``total_uv`` (stretch row)
   * - R16
     - The review table still called the planted faults pending.
     - minor
     - R6 names the faults and the rows they fail.
     - this table
   * - R17
     - A ramp from 0 V can't show the power-on fault, because the latches settle by their own
       asymmetry and no ready state exists at 0 V.
     - major
     - After a normal wake to ready, the supply dips to 0.9 V for 2 us and ramps back. Ready must
       fall in the dip and rise only after the whole sequence. The fault ``fault_power_on_clear``
       leaves bias_ok out of the clear.
     - ramp bench at every corner; signoff faults check
   * - R18
     - The pair alone is about 1.4 mV sigma, and with the first cut's sources and sinks the
       input-referred offset was about 2.1 mV sigma, so the worst of 8 samples could pass 5 mV.
     - major
     - The sinks carry half the pair's current, and so a third of its gm, and the sources are 2 um
       long with 3.2 times the first cut's area. The pair is unchanged, because a larger one lowers the feedback factor.
     - project row ``hold_error_mismatch`` over 8 samples at tt and ss
   * - R19
     - The one-eighth replica alone gave about 4.4 mV sigma of output common mode, and 12 mV of
       systematic error at ff_cold.
     - major
     - The replica is a whole OTA half at the OTA's own sizes (150 uA more than the first cut's),
       with its input copy cascoded so that its tail device sees about the OTA tail's drain
       voltage.
     - project row ``output_cm_mismatch`` over 8 samples at every corner
   * - R20
     - The layout script reads only sizes from the schematic, so a wiring slip planted there never
       reaches the extracted OTA.
     - major
     - The cascode fault is a size slip (cascodes at 0.15 um) rebuilt with ``make layout``, and it
       fails the gain row at all four corners, ff_cold included. The model's fault is the same
       slip.
     - signoff faults check on ``ota_gain`` and on ``model_gain``
   * - R21
     - A layout key only in the sign-off configuration would leave the crossing runs on a bare
       schematic, and bench targets could run before the GDS exists.
     - minor
     - The ota cell's layout key is in ``benches/dahsampler_benches.toml``, which both
       configurations include, and every simulation target in the Makefile depends on the GDS.
     - ``make crossings``, recorded in ``doc/crossings.md``
   * - R22
     - With en high and a 2 us supply dip after ready, ready stayed high over invalid holds: at tt a
       dip to 1.3 V left eleven holds 0.46 % off, and at ff and 105 C holds were 0.14 % off at
       1.55 V while bias_ok fell only near 1.2 V.
     - major
     - bias_ok also needs room_ok from a headroom replica in the bias block (R30), so the
       sequencer is cleared before the OTA's top output runs out of headroom. A brownout bench
       dips the supply to 1.6, 1.5, 1.4, 1.3 and 1.2 V, one run a level.
     - project row ``brownout_bad_holds`` at every corner; the trip and the lowest valid supply in
       the datasheet's brown-out table
   * - R23
     - Over ten mismatch samples at ss, 1.7 V, -40 C with low resistors and capacitors, the output
       common mode reached 21.5 mV, against the 15 mV budget.
     - major
     - ss_rc_low is a locked corner. The reset switches are four times wider, because the OTA's
       imbalance current through them in reset left most of the residue on Cc.
     - ``output_cm`` and ``output_cm_mismatch`` at ss_rc_low; ``hold_error_mismatch`` there too
   * - R24
     - The results tables named no run, one cell had been carried by hand from a later run, and
       the writer wrote whatever the verdict.
     - major
     - ``tools/datasheet.py`` writes under each table the command, the commit and the verdict from
       report.json, refuses FAIL, ERROR, PARTIAL and a run on another tree, and marks pending rows
       of an OPEN run. Tables and plots come from the final commit's sign-off run.
     - ``tests/test_datasheet.py``
   * - R25
     - The loop bench's search for the 0.5 V output split was never checked, so a search that
       stopped short would publish its gain as the swing gain and set the model's compression.
     - minor
     - The deck prints ``swing_split_v`` and writes it beside the swing table. ``loop_post.py`` and
       the model bench refuse a split outside 0.5 ± 0.005 V and a missing swing file.
     - ``tests/test_loop_post.py`` (a 0.2 V split among others), ``tests/test_model_bench.py``
   * - R26
     - The noise deck saved every node.
     - minor
     - It saves the outputs, the top plates, vcmi and the noise vectors it reads.
     - reading ``benches/noise.sp``; ``total_uv`` unchanged at tt
   * - R27
     - The model agreement was read 90 ns into the hold, where the transistors have settled, so a
       model with no bandwidth or slew would pass it.
     - minor
     - The model bench also prints ``error_25ns_mv``, ``error_40ns_mv`` and ``error_60ns_mv``, and
       the datasheet states from which read point the model holds 1 mV. No new row.
     - model bench figures; ``tests/test_model_bench.py`` read-point tests
   * - R28
     - A gain2 latch planted on the rising edge can't fail mode_switch. Both edges apply a change
       made in the hold to the next sample, and with the top plates open in hold the held value
       depends only on where the bottom plates end, so every transistor row passes.
     - major
     - The logic bench checks the latch clock by clock, with gain2 changed in the hold and in the
       sampling phase: g2 moves only just after a falling edge, equals gain2 at the last falling
       edge, sets the mode of the next hold and never of the current one, and clears with the
       sequence. The planted fault ``fault_gain2_latch_edge`` latches on the rising edge.
     - ``logic_bench`` with the fault: 33 failures in the clean-clone CI of b2bae53, 0 without it
   * - R30
     - A threshold sense trips lowest where holds fail first. It spans 1.20 V (ff hot) to 1.36 V
       (ss cold), while at ff and 105 C a 1.15 V output is already 0.1 % low at 1.62 V, so no such
       threshold fits under 1.65 V at every corner.
     - major
     - A quarter-scale copy of one OTA half (source, fold current and cascode on the OTA's bias
       lines) is loaded just under its cascode current, so its drain settles one headroom under
       the supply. A comparator on vcm trips when that drain falls under about 1.6 times vcm, with
       a divider of matched units and about 15 mV of hysteresis. All of it is cut off by bias_en,
       and it does not touch the start-up branch.
     - ``brownout_bad_holds``; ``bias_ok_ripple``; ``supply_sleep``; ``supply_dip_sequence``;
       ``bias_startup``
   * - R31
     - A 31 us brownout deck would take about 25 minutes at ss, and doubling every row at gain two
       would add about 380 core-minutes to CI.
     - major
     - One brownout deck a dip level, 8 us each as the ramp bench. At gain two only settling,
       function, output common mode and the supply current rerun on the sim bench, the ripple at
       tt and ss without samples, the gain error and the held error over 8 samples on a 1.62 us
       core deck of their own, the noise estimate (stretch) and the model's agreement; mode_switch
       has a 4.4 us deck. With the
       gain-two rows the sign-off took 216 CPU minutes, so the mismatch rows and the model's
       transistor ramp moved to the analog core with the sequencer's edges from the bench.
     - CI time in the README: 39.2 minutes for b2bae53 and 30.4 minutes for 9d60f9e on this
       machine, over the 30-minute aim; every bench's time in ``doc/design_notes.md``
   * - R32
     - Raising the OTA's current at gain two would move the sinks' gate voltage by about 30 mV
       against the replica, the whole output_cm row, or settle through the bias lines over about
       five clocks, which mode_switch forbids. It isn't needed, because gain two settles in about
       70 ns at ss with the built loads of about 3 pF a side.
     - major
     - One bias in both modes. Only the sequencer's latch, the clock generator's gated hold phases
       and the Cs2 switches know the mode.
     - ``gain2_settling`` at ss (3.2e-4 %) and ``mode_switch`` at every corner (at most 4.7 uV) in
       the clean-clone CI of b2bae53
   * - R33
     - The sign-off was over its time. A clean-clone CI of the brown-out landing took 40 minutes on
       8 cores and 225 CPU minutes against the aim of 30 minutes, before the gain-of-two rows and
       the drawn blocks add theirs. The sim bench's forty mismatch runs of its whole 6.25 us record
       had 43 % of the rows' CPU, and the model's gain fault reran the whole model bench with its
       transistor ramp at each corner.
     - major
     - Whole-macro transients capped at 2 ns in place of 0.5 ns. The two mismatch rows read the
       match bench, whose stimulus is the sim deck's up to the first holds after the reset, then
       full scale each way, 3.25 us in all. model_gain reads the model_loop bench, the model's
       derivation from the loop block run alone. The ramp bench, which reads only logic edges,
       runs at ngspice's default relative tolerance. No limit, corner, sample, level or fault
       changed.
     - clean-clone CI of 42564ef (37.3 minutes, 211 CPU minutes) and of 49d7b7b (20.3 minutes, 122
       CPU minutes) on 8 cores, in the README; every row and corner of both runs in
       ``doc/design_notes.md``, written by ``tools/compare_runs.py``
   * - R34
     - The drawn OTA's own configuration held ota_gain at four corners while the macro holds every
       row at five.
     - minor
     - ss_rc_low is a locked corner of ``signoff/ota.limits.toml`` too.
     - ``ota_gain`` in ``signoff/ota.toml`` at five corners, 72.52 dB at ss_rc_low in the
       clean-clone CI of 49d7b7b
   * - R40
     - The current after a burst. With the clock running and en high for 2.2 us, the macro drew
       up to 3.9 uA 0.2 to 0.8 us after en fell and came back to its sleep current only after
       about 20 us: in power-down the headroom comparator's output cmp_o stayed low and recharged
       by leakage, so the lvt device xco drove xpd10's clamp on room_ok. supply_sleep is read
       before the first wake and can't see it.
     - major
     - cmp_o and cmp_d are pulled to the supply while bias_en is low, so no device drives a
       power-down clamp. A row of the project's own reads the current 1 to 2 us after en falls,
       at most 0.5 uA, on a short deck of its own (``benches/burst.sp``, since merged into the wake
       bench).
     - ``supply_sleep_after_burst`` at every corner: the landed circuit drew 1.48 uA (tt),
       0.75 uA (ss) and 5.60 uA (ff_cold) in design runs of the burst bench; 0.043 to 0.079 uA in
       the clean-clone CI of 95b77dd
   * - R41
     - The trip at ff and 105 C sat 30 mV under the ripple's trough at 1.7 V with 15 mV of
       hysteresis above, and moved 1.61 times as far as vcm, so with vcm a little high bias_ok
       stayed low; the hold failure it tracks moves about one for one. vcm's own range is
       0.9 V ± 15 mV.
     - major
     - vcm's range is stated in the datasheet. The OTA's output gets 50 mV more headroom at ff
       (the PMOS cascode diode leaves the sources a quarter of their saturation voltage spare in
       place of 0.6), so holds first fail at 1.57 V there in place of 1.62 V; the comparator's
       offset is halved; the trip sits at 1.62 V at ff. The trip still compares with a ratio of
       vcm (1.53 times at ff), because the three one-for-one designs tried either could not hold
       the failure at tt and the trough at ff with one level, or multiplied the replica's and the
       comparator's offsets several times; they are recorded in ``doc/design_notes.md``.
     - ``bias_ok_ripple_vcm`` (ff, 1.7 V, vcm 0.885 and 0.915 V, 8 samples): the landed circuit
       lost bias_ok in 2 of 8 samples at 0.915 V in a design run, the new one in none up to
       0.925 V, and its worst was 99.77 % of the supply in the clean-clone CI of 95b77dd;
       ``brownout_bad_holds`` 0 at every corner there; ``make crossings`` on a954bcc
   * - R42
     - CI can't land on a 2-core machine. The clean-clone CI of d2c013b took 48.9 minutes and 301
       CPU minutes on 8 cores on a slow day; at 2 cores that is about 150 minutes against CI's 120.
       The brownout bench had 35 % of the run time, psrr 10 %, sim 10 %, model 9 %, match 6 % and
       the power-on-clear fault's ramps 6 %.
     - major
     - Every transient deck runs at ngspice's default relative tolerance, with a 5 or 10 ns step cap
       where the supply is steady and 2 ns where it moves, because larger steps there let the
       sequencer's flip-flops leave its clear in their old state. Device bypass is used where the
       operating point has one state and the figures stay far inside their bars. The burst deck is
       merged into the wake deck, the ramp's dip at 0.9 V lasts 0.5 us, the ripple deck's
       transients end with their last read hold, and the model's step run caps its step at 1 ns.
       No limit, corner, mismatch sample, dip level or planted fault was dropped.
     - clean-clone CI of c5992ee (17.8 minutes, 88.8 CPU minutes) and of d2c013b right after it
       (43.5 minutes, 252.4 CPU minutes) on 8 cores, in the README, with d2c013b's earlier run of
       166.1 CPU minutes; each bench's time and every row compared in ``doc/design_notes.md``
   * - R43
     - The common-mode reset's residue depends on the input. With full scale through the reset,
       its sign changing in every sampling phase, the worst output common mode of 8 samples was
       13.33 mV at ss_rc_low and 10.07 mV at ff, against 7.44 and 5.82 mV with zero input,
       because the OTA held each sample in feedback through the reset and its differential drive
       flowed through the reset switches onto Cc.
     - minor
     - cm_rst is a third input of the clock generator's enable gate, so through the reset ph2 stays
       off, ph1 on, and the OTA sees no differential input. The match deck drives full scale through
       the reset.
     - ``output_cm_mismatch`` on the match deck at every corner; full scale and zero through the
       reset gave 8.77 and 8.73 mV at ss_rc_low and 7.92 and 7.92 mV at ff in design runs
       (``doc/design_notes.md``, "Differential drive through the reset")
