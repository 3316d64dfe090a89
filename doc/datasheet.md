# lamcaldac datasheet

lamcaldac is an 8-bit differential current-steering DAC hard macro on SKY130 for a mixed-signal microcontroller. It converts at 10 MS/s from the 1.8 V core domain, with a full scale of 256 uA from a 16 uA reference current, so one LSB is 1 uA. The differential output is (2 x code - 255) x 1 mV at tt about a common mode of vdda/2. Background calibration keeps the linearity without interrupting conversion, and the macro powers down to leakage and wakes with its calibration intact.

The upper four code bits drive 15 thermometer unit cells of 16 uA, and the lower four drive binary cells of 8, 4, 2 and 1 uA. The cells sink current from two summing nodes, which a folded-cascode fully differential OTA with a class-AB output stage holds at virtual ground as a transimpedance stage (Rf 1 kOhm and Cf 1.5 pF on each side). Two PMOS sources supply 127.5 uA of common-mode current to each summing node, so the feedback resistors carry only the signal. Every current that must track a unit is built from one NMOS segment (W = 2 um, L = 4 um). The bias diode is a replica of a unit at its mean trim, so a mean-trim unit equals iref, and the binary cells are split from a replica of twelve mean-trim units, so their sum tracks 15/16 of a unit. The unit array is drawn as an 8 x 8 common-centroid grid of segments inside a ring of dummies.

A sixteenth unit cell, the spare, lets one cell at a time leave the output to be measured. A calibration pass has 16 slots of 18 clocks. Slot 0 measures the idle spare. In slot k, unit k is withdrawn into the calibration path and the spare takes its thermometer bit at the same falling edge, so the output keeps converting. A 6-bit current SAR compares the withdrawn cell with a reference cell through a PMOS mirror and a binary fine DAC in fine units f of 62.5 nA (1/16 LSB), with a preamplified StrongARM comparator. Code 40 means that the cell equals the reference. Each unit carries trim sources of one and two steps, where a step is 4 f (a quarter LSB), so its trim code runs from 0 to 3. The controller picks the trim that minimises the unit's error plus the residue carried from the units before it, so the errors at the segment boundaries do not add up along the array. While the spare stands in for a unit it takes the trim that imitates that unit's stored error. After each pass the reference code REF moves in quarter fine units, at most one fine unit a pass, so that the mean unit trim settles at 1.5. REF stays put while the sum of the 15 unit trims is within 2 of 22.5.

After reset the controller measures the spare first and sets REF to the spare's code less 2, which cancels the offsets of the reference path at once. After a wake from power-down it keeps REF, the trims and the stored errors.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdda, vssa | supply | Analog 1.8 V supply and ground |
| vccd, vssd | supply | Controller 1.8 V supply and ground, the same domain as vdda |
| clk | in | 10 MHz conversion clock |
| rst_n | in | Asynchronous reset, active low, released synchronously. While it is low the analog part is powered down, whatever pd is. |
| code[7:0] | in | Sample, registered on the rising edge of clk |
| cal_en | in | Background calibration enable, sampled on the rising edge of clk |
| pd | in | Power-down request, asynchronous (see Power-down and wake) |
| iref | in | 16 uA reference current sunk by the macro. It is opened and pulled to vdda in power-down, so a mirror that feeds it stops conducting. |
| addr[4:0] | in | Register address, sampled on the rising edge of clk |
| wdata[7:0] | in | Register write data, sampled on the rising edge of clk |
| we | in | Register write enable, sampled on the rising edge of clk |
| rdata[7:0] | out | Register read data at addr |
| voutp, voutn | out | Differential output about vcm = vdda/2, 2 mV per LSB differential at tt. This scale is the design value, 1 uA per LSB through each 1 kOhm feedback resistor at tt; no bench measures the voltage per LSB. The feedback resistors are high-po poly, so the voltage per LSB follows their spread over process and temperature, while the current per LSB stays at iref/16. Both outputs are pulled to vdda in power-down. |
| pass_done | out | High for one clock at the end of every calibration pass |

A unit at its mean trim equals iref within 0.15% at every corner with nominal devices, so full scale is 16 x iref. With mismatch the ratio has 0.54% sigma at tt, -40 C (`tracking`, commit b4f32d1).

## Registers

The register port (addr, wdata, we and rdata) is synchronous to clk and runs on the free clock, so you can read and write it while the macro is powered down, as long as clk runs. Trims and REF are in the controller's own units. A trim step is 4 f and a REF step is a quarter fine unit.

| Address | Name | Access | Bits | Reset | Description |
|---|---|---|---|---|---|
| 0 | spare trim | read, write | 1:0 | 2 | Present stand-in trim of the spare (cell 0). The next swap replaces a written value. |
| 1 to 15 | unit trim | read, write | 1:0 | 2 | Trim of unit cell 1 to 15 |
| 16 | REF | read, write | 7:0 | 160 | SAR balance code in quarter fine units. It is set from the spare after reset; a written REF counts as set, so the first spare measurement keeps it. |
| 17 | control | read, write | 0 | 0 | Servo hold. REF does not move at the end of a pass. |
| | | | 1 | 0 | Calibration hold. Calibration stops as it does with cal_en low. |
| 18 | status | read only | 3:0 | 0 | Passes completed since reset, saturating at 15 |
| | | | 4 | 0 | REF set since reset |
| | | | 5 | 0 | A SAR code of 0 or 63 in the last pass |
| | | | 6 | 0 | A write was refused. The bit is sticky until status is read. |
| 19 to 31 | none | | | | Read 0 |

rdata is registered: it shows the register that addr selected at the previous rising edge of clk, and it is 0 while reset is held. Writes have no effect while reset is held and for two clocks after rst_n rises.

A trim or REF write is taken only while calibration is held (control bit 1) or cal_en is low. A trim write also moves that unit's stored error by 16 quarter fine units for every step of the change, so the next decisions see the unit as written. A trim or REF write at any other time is ignored and sets the ignored-write bit of status.

## Timing

The controller samples code on the rising edge of clk and registers the decoded and rotated cell controls, trims included. The steer latches pass them to the cells on the next falling edge, so every cell switches within one edge of the others, and settling is counted from that falling edge. A code therefore reaches the output half a clock after the edge that registers it, and it has settled within 0.5 LSB by the settling time in the results table.

| Parameter | Value | Note |
|---|---|---|
| Conversion rate | 10 MS/s | one code every rising edge of clk |
| code and cal_en change after the rising edge of clk | 0 to 20 ns | the input delays that the controller is timed with |
| Code to cell switching | next falling edge of clk | steer latches |
| Controller outputs to the steer cells, after the rising edge at the clk pin | 2 ns or more | the steer latches close 0.4 to 1.3 ns after the pin |
| pd rising to pd_a rising | 4 rising edges of clk | clk may stop low after the fourth |
| pd falling to pd_a falling | 4 rising edges of clk | |
| rst_n rising to pd_a falling | 6 rising edges of clk | |
| Calibration start after wake or reset | 32 clocks | counted from the falling edge of pd_a |
| Calibration slot | 18 clocks | |
| Calibration pass | 288 clocks (28.8 us) | 16 slots |

The steer interface's 2 ns is internal to the macro, but you must keep it if you run the controller through synthesis and place and route again. The flow states it as a minimum output delay of -2.0 ns (a positive value checks nothing), and the co-simulation gives the controller's outputs exactly 2 ns.

### Power-down and wake

pd passes through a two-flop synchroniser. When it rises, the controller aborts the running slot, returns the withdrawn unit to the output and asserts the internal power-down pd_a on the fourth rising edge of clk. clk must keep running for those four rising edges and may then stop low. In power-down the bias is off, iref is opened, both outputs are pulled to vdda and the steer latches hold with their clock gated. The trims, stored errors, REF and rotation state are kept.

When pd falls, pd_a falls on the fourth rising edge, and the output returns to mid-scale within the wake time in the results table, which is measured after 2.6 us of power-down with clk running. After power-on with pd held, the nodes that leakage holds in power-down start from 0 V, so the wake is slower, and that case is not in the results table. The outputs' common mode falls from vdda, dips to about 0.64 V, then swings back above vcm to near vdda, and is within 10 mV of vcm 0.93 us after the release (`tran`, schematic with the unit array extracted, at ss_n40C_1v62, code 128, commit b4f32d1). While rst_n is low the macro is powered down whatever pd is, and pd_a falls six rising edges after rst_n rises.

Calibration starts 32 clocks after pd_a falls, after reset and after a wake alike, because the fine DAC's bias takes up to 1.3 us to settle after pd_a falls (`sar_dev`, schematic, at ss and ff, commit 4228c65). No trim, error, REF or residue is written unless pd and cal_en stayed inactive from the start of the slot until two clocks after its last strobe. cal_en low aborts a slot in the same way as pd.

## Operating conditions

| Parameter | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| vdda, vccd | 1.62 | 1.80 | 1.98 | V |
| Temperature | -40 | 25 | 85 | C |
| iref | | 16 | | uA |
| clk | | 10 | | MHz |
| Load on each output | | 10 | | pF |

The macro is simulated at three corners of process, supply and temperature: tt_025C_1v80 (tt, 1.80 V, 25 C), ss_n40C_1v62 (ss, 1.62 V, -40 C, resistance and capacitance high) and ff_085C_1v98 (ff, 1.98 V, 85 C, resistance and capacitance low). The crossed corners outside CI are recorded in `doc/design_notes.rst`.

## Results

The table below is generated by `doc/datasheet_table.py` from the values of the clean-clone CI run of commit 010b5fd and the limits of this revision, and pasted here unchanged. Rows that run lacks are taken from single-bench runs named in the Run column: `calibrate` from a `signoff sim` run at commit 2b1d0c7, which holds calibration before the next pass strobes (that CI run's `calibrate` stopped on a conversion of the next pass), and `agree` from a run at commit 5d82073 with 60 ns holds. The flow's rows have no value in that run, because its readout stopped on a slack group named `gated clock`; read from the same run's report with the mended readout, the routed controller has 14.08 ns of setup slack at slow and 0.29 ns of hold slack at fast, with no routing or antenna violation. The command was `python3 doc/datasheet_table.py "clean-clone CI run of commit 010b5fd" RUN --also CALIBRATE_RUN "..." --also AGREE_RUN "..."`. Each source names what was simulated. "schematic with the unit array extracted" is every block from its schematic with the unit array from its extracted layout, "extracted array alone" is the drawn unit array on its own, and "model" is the behavioural model of the calibration fed by block simulations at the corner. Where a row has mismatch samples, a cell lists samples 1 and 2 in that order. A blank cell is a corner at which the row is not run. "pending" marks a figure that the run does not have.

| Row | Figure | Limit | tt_025C_1v80 | ss_n40C_1v62 | ff_085C_1v98 | Source | Run | Status |
|---|---|---|---|---|---|---|---|---|
| calibrate | `calibrate.inl_lsb` | at most 0.5 LSB | 0.2209, 0.1516 |  |  | schematic with the unit array extracted | signoff sim of calibrate at commit 2b1d0c7 | met |
| calibrate_raw | `calibrate.inl_raw_lsb` | printed (stretch) | 0.3748, 0.17 |  |  | schematic with the unit array extracted | signoff sim of calibrate at commit 2b1d0c7 | printed |
| settle_mid | `tran.settle_mid_ns` | at most 80 ns | 13.55 | 16.58 | 10.67 | schematic with the unit array extracted | clean-clone CI run of commit 010b5fd | met |
| settle_full | `tran.settle_full_ns` | at most 80 ns | 48.93 | 70.73 | 50.98 | schematic with the unit array extracted | clean-clone CI run of commit 010b5fd | met |
| convert | `tran.convert_error_lsb` | at most 0.5 LSB | 0.1514 | 0.1954 | 0.1483 | schematic with the unit array extracted | clean-clone CI run of commit 010b5fd | met |
| active_current | `tran.active_ma` | at most 1.8 mA | 1.335 |  |  | schematic with the unit array extracted | clean-clone CI run of commit 010b5fd | met |
| powerdown_current | `tran.pd_current_ua` | at most 2 uA |  |  | 0.3913 | schematic with the unit array extracted | clean-clone CI run of commit 010b5fd | met |
| wake | `tran.wake_us` | at most 2 us | 1.164 | 1.262 | 1.112 | schematic with the unit array extracted | clean-clone CI run of commit 010b5fd | met |
| wake_trim_held | `tran.trim_changed` | at most 0 bits | 0 | 0 | 0 | schematic with the unit array extracted | clean-clone CI run of commit 010b5fd | met |
| startup | `startup.settle_us` | at most 2 us | 1.893 | 1.925 | 1.897 | schematic with the unit array extracted | clean-clone CI run of commit 010b5fd | met |
| sar_match | `mismatch.sar_error_fine` | at most 2 LSB/16 | 0.04484, 0.1638 | 0.3562, 0.3793 | 0.8707, 0.1426 | schematic with the unit array extracted | clean-clone CI run of commit 010b5fd | met |
| spare_swap | `mismatch.swap_lsb` | at most 1 LSB | 0.2876, 0.1237 | 0.334, 0.1427 | 0.258, 0.1108 | schematic with the unit array extracted | clean-clone CI run of commit 010b5fd | met |
| supply_rejection | `psrr.diff_db` | at least 40 dB | 68.63, 65.61 | 55.28, 55.16 | 76.66, 70.89 | schematic with the unit array extracted | clean-clone CI run of commit 010b5fd | met |
| ota_phase_margin | `loops.dm_pm_deg` | at least 55 deg | 78.46 | 83.07 | 72.27 | schematic with the unit array extracted | clean-clone CI run of commit 010b5fd | met |
| cmfb_phase_margin | `loops.cm_pm_deg` | at least 55 deg | 78.74 | 79.78 | 75.49 | schematic with the unit array extracted | clean-clone CI run of commit 010b5fd | met |
| output_noise | `noise.output_uv` | printed (stretch) | 97.37 | 93.98 | 98.74 | schematic with the unit array extracted | clean-clone CI run of commit 010b5fd | printed |
| model_inl | `model.inl_lsb` | at most 0.5 LSB | 0.4754, 0.5152 | 0.5277, 0.474 | 0.4835, 0.4598 | model | clean-clone CI run of commit 010b5fd | missed, pending |
| model_dnl | `model.dnl_lsb` | at most 0.5 LSB | 0.388, 0.375 | 0.4473, 0.4437 | 0.372, 0.3384 | model | clean-clone CI run of commit 010b5fd | met |
| model_inl_raw | `model.inl_raw_lsb` | printed (stretch) | 0.5869, 0.5766 | 0.6837, 0.671 | 0.526, 0.5159 | model | clean-clone CI run of commit 010b5fd | printed |
| model_dnl_raw | `model.dnl_raw_lsb` | printed (stretch) | 0.407, 0.3834 | 0.4743, 0.4557 | 0.364, 0.3415 | model | clean-clone CI run of commit 010b5fd | printed |
| model_inl_stretch | `model.inl_lsb` | at most 0.25 LSB (stretch) | 0.4754, 0.5152 | 0.5277, 0.474 | 0.4835, 0.4598 | model | clean-clone CI run of commit 010b5fd | missed |
| model_sfdr_stretch | `model.sfdr_db` | at least 60 dB (stretch) | 62.07, 62.22 | 61.09, 61.62 | 61.89, 62.41 | model | clean-clone CI run of commit 010b5fd | met |
| model_agreement | `agree.inl_diff_lsb` | at most 0.15 LSB | 0.0026, 0.0034 |  |  | model against the schematic with the unit array extracted | signoff sim of agree at commit 5d82073 | met |
| logic_bench | `logic.failures` | at most 0 failures | 0 |  |  | RTL in Icarus | clean-clone CI run of commit 010b5fd | met |
| logic_reset | `logic.reset_unknowns` | at most 0 outputs | 0 |  |  | RTL in Icarus | clean-clone CI run of commit 010b5fd | met |
| flow_setup | `flow.setup_slack_ns` | at least 0 ns | pending |  |  | routed controller | pending | pending: no figure in this run |
| flow_hold | `flow.hold_slack_ns` | at least 0 ns | pending |  |  | routed controller | pending | pending: no figure in this run |
| flow_violations | `flow.violations` | at most 0 violations | pending |  |  | routed controller | pending | pending: no figure in this run |
| powerdown_current_clock_stopped | `tran.pd_stopped_ua` | at most 2 uA |  |  | 0.4811 | schematic with the unit array extracted | clean-clone CI run of commit 010b5fd | met |
| calibrate_prediction | `calibrate.predict_error_lsb` | at most 0.05 LSB | 0.006941, 0.0249 |  |  | schematic with the unit array extracted | signoff sim of calibrate at commit 2b1d0c7 | met |
| calibrate_trims | `calibrate.trim_mismatches` | at most 0 units | 0, 0 |  |  | schematic with the unit array extracted | signoff sim of calibrate at commit 2b1d0c7 | met |
| trims_moved_before_powerdown | `tran.trims_moved` | at least 1 units | 2 | 2 | 2 | schematic with the unit array extracted | clean-clone CI run of commit 010b5fd | met |
| latch_at_rising_edge | `tran.latch_at_rising` | at most 0 switchings | 0 | 0 | 0 | schematic with the unit array extracted | clean-clone CI run of commit 010b5fd | met |
| carry_error | `tracking.carry_error_lsb` | at most 0.05 LSB | 0.004388 | 0.0234 | 0.01112 | schematic with the unit array extracted | clean-clone CI run of commit 010b5fd | met |
| trim_step_min | `tracking.trim_step_min_fine` | at least 3.7 f | 3.906 | 3.845 | 3.961 | schematic with the unit array extracted | clean-clone CI run of commit 010b5fd | met |
| trim_step_max | `tracking.trim_step_max_fine` | at most 4.3 f | 3.907 | 3.846 | 3.962 | schematic with the unit array extracted | clean-clone CI run of commit 010b5fd | met |
| full_scale_gain_min | `tracking.gain_error_pct` | at least -0.5 % | 0.135 | 0.1246 | 0.1449 | schematic with the unit array extracted | clean-clone CI run of commit 010b5fd | met |
| full_scale_gain_max | `tracking.gain_error_pct` | at most 0.5 % | 0.135 | 0.1246 | 0.1449 | schematic with the unit array extracted | clean-clone CI run of commit 010b5fd | met |
| binary_match | `tracking.binary_error_pct` | at most 0.25 % | 0.2323 (temp=-40, sigma of 30 samples) |  |  | schematic with the unit array extracted | clean-clone CI run of commit 010b5fd | met |
| stage_bow | `stage.bow_lsb` | at most 0.1 LSB | 0.0008 | 0.002 | 0.0028 | schematic with the unit array extracted | clean-clone CI run of commit 010b5fd | met |
| stage_dc_gain | `stage.dc_gain_db` | at least 55 dB | 68.65 | 69.69 | 64.31 | schematic with the unit array extracted | clean-clone CI run of commit 010b5fd | met |
| stage_cm_offset_min | `stage.cm_offset_mv` | at least -10 mV | -1.38 | 1.27 | -3.34 | schematic with the unit array extracted | clean-clone CI run of commit 010b5fd | met |
| stage_cm_offset_max | `stage.cm_offset_mv` | at most 10 mV | -1.38 | 1.27 | -3.34 | schematic with the unit array extracted | clean-clone CI run of commit 010b5fd | met |
| stage_cm_loop | `stage.cm_loop_db` | at least 40 dB | 78.59 | 78.65 | 76.64 | schematic with the unit array extracted | clean-clone CI run of commit 010b5fd | met |
| stage_margin | `stage.margin_mv` | at least 50 mV | 98.9 | 77.5 | 95 | schematic with the unit array extracted | clean-clone CI run of commit 010b5fd | met |
| unit_match | `units.spread_pct` | at most 0.6 % | 0.4432 (mean of 30 samples) |  |  | extracted array alone | clean-clone CI run of commit 010b5fd | met |

`noise.output_uv` is an estimate from `.noise` of the macro held static at code 128, because ngspice has no periodic noise analysis and its devices are silent in a transient.

## Plots

Each plot names in its title the run that made it. They are drawn by `doc/plots.py` (`make datasheet`), except the layout, which `doc/plot_layout.py` draws from the built layout.

![Full-scale steps](full_scale_step.png)

Full-scale steps from code 0 to 255 and back at tt_025C_1v80, with 10 pF on each output, from the `tran` waveforms of the clean-clone CI run of commit 010b5fd. The lower panel shows the error against the settled level, with the 0.5 LSB band and the 80 ns limit.

![Model INL and DNL](model_linearity.png)

INL and DNL before and after calibration of the model's worst die of 1000, in the rotation state where its calibrated INL is worst, from the model bench of the clean-clone CI run of commit 010b5fd (tt_025C_1v80, sample 1). The dashed lines are the 0.5 LSB limits.

![Model output spectrum](model_spectrum.png)

Output spectrum of the model die with the worst SFDR in the same run, for a coherent tone of 409 cycles in 4,096 samples at 10 MS/s, with the 16 rotation states of the fourth pass taken in turn every 18 samples. The transfer is static, so settling is not in it. The dashed line is the 60 dB stretch goal.

![Unit array layout](unit_array_layout.png)

The unit array of `layout/unit_array.tcl`, pictured by `doc/plot_layout.py` from the layout built at commit fa4a5dd. The layout script has not changed since, so this is also the layout of the CI run of commit 010b5fd. The 64 main segments fill the grid at the top inside its ring of dummy segments, and the cascodes, trim sources and switches sit in rows below it, in the same order for every unit.

## What is not yet met

The items below stand in `signoff/pending`. No release is cut while one of them stands.

- The calibrated INL of the model's worst die of 1000 is 0.528 LSB at ss_n40C_1v62 (sample 1) and 0.515 LSB at tt_025C_1v80 (sample 2), against 0.5 LSB. In the worst states, units already re-trimmed in the running pass sit beside units trimmed in the pass before, each chain within about 2 f of its own target, and the spare's stand-in adds up to 2 f. The 0.25 LSB stretch goal is missed at every corner.
- `mismatch` does not yet write a trim through the register port before it converts, so its SAR check still compares two cells at the same trim.
- `tran` and `calibrate` do not yet step across boundary 16k inside slot k for every slot, and `calibrate` has no row on the settled error of those codes.
- `dac_core` still holds sixteen 0 V sources from which the benches read the cell currents.
- CI took 59.6 minutes and 302.7 CPU-minutes on 8 cores (clean-clone CI run of commit 010b5fd), against 30 minutes and 100 CPU-minutes aimed at. On a 2-core machine it would take about 151 minutes.
