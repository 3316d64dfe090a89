Design review
=============

The plan was reviewed before design work by reading and hand calculation. The
table keeps each finding with its failing case, its severity, the fix that the
design carries and the run or test that covers it. Findings 1 to 16 come from
the first review of the plan, and findings 17 to 19 from a second review. A
finding whose covering part is not built yet names that part, which stands in
``signoff/pending``.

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
     - ``bias`` opens iref with a series switch and pulls the pin to vdda, so
       the upstream mirror stops. The benches feed iref from a PMOS mirror on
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
     - Calibration starts 64 clocks after reset or wake.
     - The controller testbench's start-delay count.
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
