Design review
=============

The plan was reviewed before design work by reading and hand calculation. The
table keeps each finding with its failing case, its severity, the fix that the
design carries and the run or test that covers it. Findings 1 to 16 come from
the first review of the plan, findings 17 to 19 from a second review, findings
20 to 41 from a review of the first whole-macro build (by reading its
netlists, benches and logs, with short runs of single blocks), and findings
42 to 47 from a review of the revised plan, and findings 48 to 59 from a
review of the build with the unit array drawn and extracted. A finding whose covering part is
not built yet names that part, which stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - critical
     - A single folded-cascode stage must unbalance its input pair by half its
       tail to drive 127.5 uA into each Rf at code 0 or 255, which bends the
       transfer by 0.65 to 1.7 LSB where calibration cannot see it.
     - Class-AB output stage with Miller compensation after the folded-cascode
       stage, able to source and sink 400 uA per side.
     - ``tran.convert_error_lsb`` and ``calibrate.inl_lsb`` on the whole macro.
       The static output sweep and ``agree.inl_diff_lsb`` come with the agree
       bench, not built yet.
   * - 2
     - critical
     - In power-down at ff, 1.98 V, 85 C with clk running, the clock buffer
       and the 20 steer latches draw 7 to 9 uA.
     - ``clock_buffer`` forces the latch clock to its hold level with pd_a, so
       the latches hold and nothing toggles.
     - ``tran.pd_current_ua`` with the clock running.
   * - 3
     - critical
     - A power-down that shorts iref to vssa lets a 16 uA reference on the
       same supply keep flowing.
     - ``bias`` opens the mirror's gate line with a switch and pulls the iref
       pin to vdda, so the upstream mirror stops. The benches feed iref from a PMOS mirror on
       vdda and count it.
     - ``tran.pd_current_ua`` and ``tran.wake_us``.
   * - 4
     - critical
     - REF starting at 32 and moving 1 fine unit a pass leaves units trimmed to
       a reference 6 to 13 fine units off after one to three passes.
     - REF = m_spare - 2 from a spare measurement after reset, then the
       proportional servo. The reference cell's trim is fixed at code 2 and
       the mirror devices are over 250 um2.
     - ``calibrate.inl_lsb`` on both seeds. ``model.inl_lsb`` comes with the
       model, not built yet.
   * - 5
     - major
     - The spare, trimmed on its own, replaces a unit whose own error can be 3
       to 4 fine units, so every boundary above it shifts by up to 0.45 LSB.
     - Per-slot spare trim that imitates the withdrawn unit's recorded error,
       switched on the swap edge.
     - ``tran.convert_error_lsb`` while a slot runs, and the controller
       testbench's stand-in trim cases. Scoring over all 16 rotation states
       comes with the model, not built yet.
   * - 6
     - major
     - A REF step of one fine unit leaves half the units retargeted for a whole
       pass, a ramp of 0.23 LSB.
     - REF and the residue carry two fractional bits, and the servo moves REF
       in quarter steps.
     - The controller testbench's REF servo cases. The pass after a REF move is
       scored by the model, not built yet.
   * - 7
     - major
     - pd rising during the last SAR bit let a random bit corrupt a trim and the
       residue in about 8% of pd events.
     - pd is synchronised, the slot aborted, and pd_a asserted one clock later.
       Nothing is written unless pd and cal_en stayed inactive until two clocks
       after the last strobe.
     - The controller testbench (pd at every clock of a slot, a cal_en drop) and
       ``tran.trim_changed``.
   * - 8
     - major
     - The difference of two truncated SAR codes, the fine DAC carry at 31/32
       and the SAR reset kicking the shared vcm divider reach 2.3 to 2.7 fine
       units against 2.
     - Balance code 40, fine DAC sized for 0.5 fine unit DNL, SAR reset and
       comparator on their own vref_sar tap.
     - ``mismatch.sar_error_fine`` at every corner on two seeds.
   * - 9
     - major
     - At ss, 1.62 V, -40 C a diode-connected pfet_01v8 needs 1.2 V at 16 uA,
       so PMOS mirrors and cascodes have no headroom.
     - Analog PMOS are pfet_01v8_lvt.
     - Every bench at ``ss_n40C_1v62``.
   * - 10
     - major
     - Full-scale step at ss: slewing takes 21.6 ns and the summing node dips
       0.24 V against 0.25 V of room.
     - Class-AB output of 400 uA per side and a settling budget of 53 ns. The
       bench prints the dip.
     - ``tran.settle_full_ns`` and ``tran.dip_mv``.
   * - 11
     - major
     - 23 whole-macro transients and four long runs take about 330 CPU minutes.
     - One nominal transient per corner, one mismatch transient per seed and
       one calibration transient per seed. CPU times are recorded.
     - The CPU times in ``doc/design_notes.rst`` and the CI log.
   * - 12
     - major
     - At DC the co-simulated controller sees no clock edge, so .ac and .noise
       at mid-scale would see the cells in their reset state.
     - Small-signal decks set the cell controls for code 128 with DC levels,
       with the steer latches transparent.
     - ``psrr.diff_db`` and ``noise.output_uv`` (``benches/include/code128.sp``).
   * - 13
     - major
     - DNL at a thermometer boundary stacks a unit's own error, the SAR error,
       the REF dead band and the binary sum error to 0.54 LSB.
     - Ties go to the present trim, the 8 uA and 4 uA sources are sized for
       0.25% and 0.35%, and the REF dead band is plus or minus 2 on the trim sum.
     - ``model.dnl_lsb``, which comes with the model, not built yet.
   * - 14
     - minor
     - vcm = vdda/2 is 0.81 V at 1.62 V and 0.99 V at 1.98 V.
     - Kept at vdda/2 so the output stays centred in its swing, on a decoupled
       divider that nothing else loads.
     - ``tran`` at ``ss_n40C_1v62`` and ``ff_085C_1v98``.
   * - 15
     - minor
     - After reset the first SAR bit falls before the bias has woken.
     - Calibration starts 32 clocks after pd_a falls, after reset or wake,
       with the fine DAC's bias regulated so that it settles within 1.3 us
       (an earlier 32-clock delay left the first conversion 12.8 f off at ss,
       with the passive bias).
     - The controller testbench's start-delay count, ``sar_dev``'s wake
       figures and ``mismatch.sar_error_fine``.
   * - 16
     - minor
     - A low-crossing driver leaves both output switches off during an edge, so
       the cascode drain collapses.
     - High-crossing drivers in ``steer``.
     - ``tran.settle_mid_ns``.
   * - 17
     - major
     - A wake that sets REF = m_spare - 2 again overwrites the converged REF.
       With a spare 3 fine units above the mean, the next pass trims units one
       by one to a new target, about 0.7 LSB at code 112.
     - REF is set from the spare only after reset and is kept across a wake.
     - The controller testbench (REF kept across a wake). Scoring the first
       pass after a wake comes with the model, not built yet.
   * - 18
     - major
     - A loop break outside the OTA leaves the CMFB loop closed, so a CMFB loop
       with 20 degrees of margin could pass the common-mode row.
     - The OTA has CMFB sense ports of its own, joined to the outputs one level
       up. The common-mode break cuts Rf and the sense path together, with the
       10 pF loads left on the OTA outputs.
     - ``loops.cm_pm_deg``.
   * - 19
     - major
     - A microcontroller that stops clk together with pd never gets pd_a, and
       the analog part draws about 1 mA through sleep.
     - clk must run for four rising edges after pd rises and may then stop low,
       as the Ports table states.
     - ``tran.pd_stopped_ua`` with the clock stopped at that limit, held to
       2 uA by the row ``powerdown_current_clock_stopped``.
   * - 20
     - critical
     - ``make logic`` could not fail: its filter missed the space in "178600
       ns" and vvp's status was dropped, so a residue saturated at 12 f (711
       failures) and a bench stopped by its watchdog both passed.
     - The target keeps vvp's status and fails on the watchdog, a missing
       summary, a miscounted summary and any failure that is not a listed
       miss.
     - ``tests/test_logic.py`` on two planted copies. The logic fault under
       ``[[fault]]`` comes with the rest of the logic, not built yet.
   * - 21
     - critical
     - A unit split into four W = 2 um segments carries 13 to 19% less
       current a square, while the bias diode, reference cell, binary sources
       and trims do not follow, so every carry steps by about 0.85 uA.
     - One W = 2, L = 4 um segment for every current that tracks a unit, with
       dummies as instances.
     - ``tracking`` rows, ``units.spread_pct`` on the extracted array, and
       every whole-macro bench on the extracted array.
   * - 22
     - critical
     - The folding cascode sits 0.19 V into triode at ff, 85 C, DC gain is 38
       dB at ff and the static bow 0.21 to 0.43 LSB.
     - Headroom of 50 mV on every device, DC gain of 55 dB, bow of 0.1 LSB.
     - ``stage`` rows and ``tran.convert_error_lsb``.
   * - 23
     - major
     - The CMFB sense side carries 65 to 85% of the tail and the output
       common mode sits 25 to 91 mV above vcm, with 24 to 27 dB of loop gain
       hot.
     - CMFB balanced at rest, common mode within 10 mV of vcm, 40 dB of loop
       gain.
     - ``stage`` rows and ``loops.cm_pm_deg``.
   * - 24
     - major
     - The binary sum misses 15/16 of a unit by -1.73 to +1.56% over the
       crossings, 0.24 LSB at every carry.
     - Binary weights from the unit's segment, carry error within 0.05 LSB.
     - ``tracking.carry_error_lsb`` at every signed corner, and the crossings
       table in the design notes.
   * - 25
     - major
     - The trim step is 3.30 f at ss and 4.36 f at ff against the
       controller's 4 f, so the stand-in errs by 1.4 f.
     - Trim bias derived from a unit through equal devices, step within 4
       plus or minus 0.3 f.
     - ``tracking.trim_step_min_fine`` and ``tracking.trim_step_max_fine``.
   * - 26
     - major
     - CI took 223 CPU-minutes on 8 cores, more than a 2-core machine can run
       in CI's time.
     - Leaner steer cells (binary cells of their own, units without trim
       latches), a SAR bit in two clocks, parallel devices as one instance
       with mult, two conversions in mismatch, and a 32-clock start delay
       once the fine DAC's bias woke within 1.3 us.
     - The CPU times and the list of attempts in the design notes: 207.7
       CPU-minutes and 39.7 minutes in the CI run of commit 1f3b92d. The
       100 CPU-minute budget is not met and stands in signoff/pending.
   * - 27
     - major
     - An abort restarts the pass at slot 0, so periodic pd or cal_en starve
       the last units and the REF servo.
     - Resume at the aborted slot.
     - ``logic.failures``: the logic bench aborts with cal_en low 0.5 us
       every 25 us and with pd high 2 us every 30 us, and checks that passes
       complete with units 14 and 15 and the servo.
   * - 28
     - major
     - pd is ignored while rst_n is low, so a macro held in reset draws 1.1
       mA.
     - Reset holds pd_a high.
     - The controller bench (reset with the clock running, with pd high
       through the release, and during a clock-stopped power-down).
       ``startup.settle_us`` (supply ramp with reset held) at the three
       corners.
   * - 29
     - major
     - The controller is not clock-gated in power-down, about 68 uA from its
       flops.
     - Gate the calibration engine and code path with pd_a.
     - ``logic.failures``: the bench checks that every cell control holds in
       power-down. In the flow the clock-gate enable checks read +46.27 and
       +1.90 ns at slow and +48.93 and +0.61 ns at fast (clean-clone CI run of
       commit 010b5fd, read from its report).
   * - 30
     - major
     - The steer latches close 0.4 to 1.3 ns after the clk pin, leaving 0 to
       0.3 ns of hold margin, hidden by the bridges' 1 ns delay.
     - A 2 ns minimum output delay in the flow's constraints, and exactly
       that delay in the co-simulation.
     - ``tran.latch_at_rising`` and ``flow.hold_slack_ns``.
   * - 31
     - major
     - cal_en reaches most flops unsynchronised.
     - Synchronise cal_en.
     - ``logic.failures``: cal_en low at every clock of slots 0, 7 and 15,
       with the abort on the third edge.
   * - 32
     - major
     - Unit errors are kept relative to REF, so after a REF move the stand-in
       is 2.5 f off.
     - Store errors as absolute codes.
     - ``logic.failures``: every stand-in trim against the model's sequence,
       over the passes in which REF moves. ``model.inl_lsb`` scores the pass
       after a REF move.
   * - 33
     - minor
     - DM phase margin 58.6 degrees at ss, -40 C, 1.62 V with R and C low.
     - 60 degrees at every crossing.
     - ``loops`` at the crossings, in the design notes.
   * - 34
     - minor
     - At -40 C and 3 sigma the fine DAC's DNL is 0.57 to 0.70 f and the 8
       and 4 uA sources 0.256% and 0.362%.
     - Fine DAC of W = 2, L = 20 um units, binary weights over 16 and 8
       splitter devices.
     - A 30-sample run at tt, -40 C in the design notes (0.495 f, 0.21%,
       0.29%).
   * - 35
     - minor
     - The code-128 fixture dumps 2.4 uA into vref_sar and the psrr operating
       point at ss needs the transient fallback.
     - The controller idles fine at the balance code 40, and the fixture does
       the same.
     - ``psrr``, ``noise`` and ``loops`` at every corner.
   * - 36
     - critical
     - One calibration pass makes the transistors' INL worse on both seeds
       (0.134 and 0.179 LSB raw, 0.212 and 0.214 after), and the row cannot
       tell a controller that never trims.
     - ``calibrate`` saves the SAR codes, trims and cell currents and checks
       them against the calibration arithmetic in ``model/calibration.py``.
     - Rows ``calibrate_prediction`` and ``calibrate_trims`` on both seeds,
       and the ten-seed record of ``make seeds`` in the design notes (commit
       1f3b92d: within 0.046 LSB of the prediction and no trim mismatch on
       every seed).
   * - 37
     - major
     - ``wake_trim_held`` reads trims that all sit at the reset code, and the
       wake is judged against each output's own later mean.
     - Power-down after five slots, with a row that requires trims off reset,
       and the wake judged on both outputs against their levels before power-
       down.
     - Rows ``trims_moved_before_powerdown``, ``wake_trim_held`` and
       ``wake``; tests of ``measure.py``.
   * - 38
     - major
     - ``sar_match`` uses one pair of cells a seed.
     - Every converted cell, worst pair.
     - ``mismatch.sar_error_fine``; tests of ``measure.py``.
   * - 39
     - major
     - The measurement tests pass with the latch edge moved, FINE doubled, a
       sign swapped, the swap halved, the last conversion for the first, or
       the wake on one output.
     - Known-answer tests that each of those edits fails.
     - ``tests/test_records.py`` and ``tests/test_measure.py``.
   * - 40
     - major
     - signoff ran calibrate 16 minutes late, and 108 of the steer cells'
       transistors never switch.
     - calibrate first in the locked limits, binary steer cells of their own.
     - The CPU times in the design notes.
   * - 41
     - minor
     - Settling is taken at the next solver point, the dip is judged by
       nothing and the loop-break method is not stated.
     - Interpolated crossing, the dip printed, voltage injection at the OTA
       outputs stated in ``loops``.
     - Tests of ``measure.py``; ``tran.dip_mv``.
   * - 42
     - critical
     - Binary weights of whole segments sum to 3.75 segments against 3.838
       for 15/16 of a mean-trim unit, 0.35 LSB at every carry.
     - A replica of two mean-trim units through a splitter of 64 equal
       devices.
     - ``tracking.carry_error_lsb``.
   * - 43
     - major
     - Weights of two and one segments give 0.68% and 0.99% sigma for 8 and 4
       uA.
     - 16 and 8 splitter devices under the 8 and 4 uA weights.
     - The 30-sample run in the design notes.
   * - 44
     - major
     - With undelayed bridges the controller's outputs cross 0.5 ns after the
       pin edge, so cells switch at the rising edge.
     - Outputs 2 ns after the pin in the co-simulation, switching instants
       printed.
     - ``tran.latch_at_rising`` and ``tran.latch_delay_ns``.
   * - 45
     - major
     - Reset holds pd_a high, and a gated clock would then stop the reset
       synchroniser.
     - Synchronisers, pd_a and the register port on the free clock; trims,
       errors and REF take port writes in power-down, and a refused write
       sets a status bit.
     - ``logic.failures`` (trims and REF written during reset and in
       power-down and read back after the wake, refused writes) and
       ``startup.settle_us``.
   * - 46
     - minor
     - A mean of 30 sigmas with ddof 0 reads 0.952 of sigma.
     - ddof 1 and division by c4(16) = 0.9835.
     - ``units.spread_pct``.
   * - 47
     - minor
     - The CI budget did not add up at the plan's own caps.
     - Budget rebuilt from measured figures.
     - The CPU times in the design notes, bench by bench, from the CI run of
       commit 1f3b92d.
   * - 48
     - major
     - The bias diode copied a unit's main source, so a unit at its mean
       trim was iref plus 1.5 trim steps: full scale 2.5% high at tt and 4.2%
       at ff, seen by no row.
     - Bias diode as a replica of a mean-trim unit (four segments and 1.5 trim
       steps on vbt under the unit cascode).
     - Rows ``full_scale_gain_min`` and ``full_scale_gain_max`` on
       ``tracking.gain_error_pct`` at every corner: +0.135, +0.125 and
       +0.145% at tt, ss and ff (commit b4f32d1).
   * - 49
     - major
     - Low-threshold PMOS clamps in bias with their gates at vdda leaked 0.17
       to 0.27 uA out of iref, pg and the trim diode at ff, 85 C.
     - Standard-threshold clamps, which leak 1.7 to 2.1 pA there.
     - The gain and trim-step rows at ff; the leakage by an operating-point
       deck recorded in the design notes.
   * - 50
     - critical
     - The binary sum had 0.585% sigma against the mean unit (tt, -40 C), set
       by the common replica and its PMOS copy: 0.25 LSB at codes 15 and 240
       at 3 sigma against a 0.1 LSB budget.
     - A replica of 12 mean-trim units into a degenerated 4:1 PMOS mirror
       (W = 32, L = 4 um) and a splitter of 48 stacks of two W = 5, L = 20 um
       devices at 1 uA, 22,584 um2 of gate area. A divider with no PMOS copy
       was tried and not kept (area, current, power-down current).
     - Row ``binary_match`` (sigma of ``tracking.binary_error_pct`` over 30
       samples at tt, -40 C): 0.232% against 0.25 (commit e41a3df), with the
       four attempts in the design notes.
   * - 51
     - major
     - ``sar_match`` converts two cells at trim 2 whose currents differ by
       mismatch alone, so a fine DAC of twice or half its weight passes it.
     - Convert a pair about 8 f apart, with a trim written through the
       register port while calibration is held.
     - Not fixed yet: the benches drive the register port, but ``mismatch``
       does not write the trim yet.
   * - 52
     - major
     - Finding 27 stood: cal_en low 0.5 us every 25 us completed no pass in
       500 us, and cal_en, absolute errors, clock gating and the register
       port were still missing.
     - As in findings 27, 29, 31, 32 and 45.
     - ``logic.failures`` and ``logic.reset_unknowns``.
   * - 53
     - major
     - ``signoff/pending`` was wrong both ways.
     - Each row says exactly what is missing, and every unbuilt part has one.
     - The pending list, read at each change.
   * - 54
     - major
     - Seven one-line slips of ``benches/measure.py`` pass its tests.
     - Tests that run ``main`` on synthetic records and fail on each slip.
     - Not fixed yet.
   * - 55
     - major
     - ``convert`` sees a withdrawn unit's own boundary in slot 1 only, so a
       controller that gives the spare unit 1's bit in every slot passes.
     - Boundary 16k inside slot k for the units of the pass.
     - Not fixed yet.
   * - 56
     - minor
     - Sixteen 0 V monitors stand in ``dac_core`` between the unit array and
       the steer cells.
     - Currents read from device currents in the benches.
     - Not fixed yet.
   * - 57
     - major
     - With the steer outputs' 2 ns minimum as an output delay of -2.0 ns,
       all 68 steer outputs missed hold by up to 1.36 ns at the fast corner
       before repair, and a 0.1 ns margin left +0.07 ns routed.
     - ``set_output_delay -min -2.0`` on the steer outputs and a hold margin
       of 0.3 ns in the flow's repair.
     - ``flow.hold_slack_ns``, the routed design's worst at slow and fast
       read per corner: +0.30 ns at fast (+0.46 ns at the steer outputs),
       with 160 hold buffers (flow bench, commit 4c04f12).
   * - 58
     - minor
     - No crossing at ss with 1.62 V and 85 C, where ``tran`` settles the
       full-scale step in 73.7 ns and the outputs' common mode swings after a
       wake.
     - The crossing added to the table in the design notes, every block's
       short bench and ``tran`` run there. cm_source's M5 was found at 32.5
       mV of margin there and resized. The outputs' power-down level and wake
       swing are stated in the README's Ports table.
     - The crossings table in the design notes (``tran`` settles in 73.6 ns
       there, commit b4f32d1).
   * - 59
     - major
     - A clean-clone CI pinned to 2 cores took 104.6 minutes and 204.7
       CPU-minutes, and the model, agree and flow will add about 50.
     - One clock a boundary code in ``calibrate``'s readouts, a shorter
       ``startup`` record, and a 32-clock start delay with a fine DAC bias
       that settles within 1.3 us (third attempt), which shortens
       ``calibrate`` and ``mismatch``.
     - The CPU times and the 2-core estimate in the design notes. The
       estimate is over the 75 minutes aimed at, and the CI budget stands in
       signoff/pending.
   * - 60
     - minor
     - README and datasheet: 2 mV/LSB at every corner, ``tran``'s wake time
       for every wake, no common-mode swing above vcm.
     - Scale at tt with the resistor spread; wake statements narrowed.
     - Their Ports, Pins and wake texts.
