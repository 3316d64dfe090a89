# lamcaldac

lamcaldac is an 8-bit differential current-steering DAC hard macro on SKY130 for a mixed-signal microcontroller. It runs at 10 MS/s from the 1.8 V core supply (1.62 to 1.98 V, -40 to 85 C) with a full scale of 256 uA from a 16 uA reference, and holds its linearity by background calibration: the fifteen 16 uA unit cells take turns in a current SAR while a spare cell stands in for them at the output, and each unit's two-bit trim is chosen with the residue of the units before it. A folded-cascode fully differential OTA with a class-AB output stage turns the cell currents into 2 mV per LSB at tt across 1 kOhm. Every current that must track a unit is built from one NMOS segment (W = 2 um, L = 4 um). The bias diode is a replica of a unit at its mean trim of 1.5, so a mean-trim unit carries the reference current, and the unit array is drawn by a Magic script as an 8 x 8 common-centroid grid inside a dummy ring.

```
 code[7:0] clk rst_n pd cal_en   addr,wdata,we   rdata
     |      |    |    |    |          |            ^
 +---v------v----v----v----v----------v------------+------+
 | lamcaldac_ctrl (SystemVerilog)                          |
 | input register, decode, rotation map, synchronisers,    |
 | SAR sequencer, trims, unit errors, residue, REF,        |
 | register port, clock gate                               |
 +--+---------+---------+-----------+-----------+-----^---+
    | d,w     | b[3:0]  | t1,t2     | fine[5:0] | pd_a | cmp
    v         v         v           | sar_rst,  |      |
 +-----------------------------+    | strobe    |  +---+--------+
 | steer x20: retiming latches,|    v           |  | comparator |
 | high-crossing drivers,      |  +-------------+  +---^--------+
 | switches to sump, sumn, cal |  | sar_frontend|      |
 +--+-------+-------+------+---+  | ref cell,   +------+ cal
    |sump   |sumn   |cal   |trim  | mirror, fine|
    |       |       +------|----->| DAC, reset  |
    |       |              v      +-------------+
    |       |   unit_array (16), binary_array (4)
    v       v
 +--------------------------+
 | output_stage: ota,       |<-- cm_source, 127.5 uA per side
 | Rf 1 kOhm, Cf 1.5 pF     |
 +----+---------------+-----+
      v voutp         v voutn      (10 pF each)
 iref -> bias (vbn, vbnc) -> every block
```

## Results

The table below is written by `doc/results_table.py` from the values of a whole `signoff run` of both configurations, as CI runs it, and rows that run lacks are taken from the single-bench runs that its Source column names. Every bench of the `lamcaldac` configuration simulates the unit array from its extracted layout and every other block from its schematic, and the model's rows come from the model fed by those simulations. A row that is not met or not built stands in `signoff/pending`.

| Row | Figure | Limit | Measured (worst) | Where | Source | Status |
|---|---|---|---|---|---|---|
| calibrate | `calibrate.inl_lsb` | at most 0.5 LSB | 0.2209 LSB | tt_025C_1v80 sample 1 | schematic, unit array extracted, signoff sim of calibrate at commit 2b1d0c7 | met |
| calibrate_raw | `calibrate.inl_raw_lsb` | printed (stretch) | 0.3748 LSB | tt_025C_1v80 sample 1 | schematic, unit array extracted, signoff sim of calibrate at commit 2b1d0c7 | printed |
| settle_mid | `tran.settle_mid_ns` | at most 80 ns | 16.58 ns | ss_n40C_1v62 | schematic, unit array extracted, clean-clone CI run of commit 010b5fd | met |
| settle_full | `tran.settle_full_ns` | at most 80 ns | 70.73 ns | ss_n40C_1v62 | schematic, unit array extracted, clean-clone CI run of commit 010b5fd | met |
| convert | `tran.convert_error_lsb` | at most 0.5 LSB | 0.1954 LSB | ss_n40C_1v62 | schematic, unit array extracted, clean-clone CI run of commit 010b5fd | met |
| active_current | `tran.active_ma` | at most 1.8 mA | 1.335 mA | tt_025C_1v80 | schematic, unit array extracted, clean-clone CI run of commit 010b5fd | met |
| powerdown_current | `tran.pd_current_ua` | at most 2 uA | 0.3913 uA | ff_085C_1v98 | schematic, unit array extracted, clean-clone CI run of commit 010b5fd | met |
| wake | `tran.wake_us` | at most 2 us | 1.262 us | ss_n40C_1v62 | schematic, unit array extracted, clean-clone CI run of commit 010b5fd | met |
| wake_trim_held | `tran.trim_changed` | at most 0 bits | 0 bits | tt_025C_1v80 | schematic, unit array extracted, clean-clone CI run of commit 010b5fd | met |
| startup | `startup.settle_us` | at most 2 us | 1.925 us | ss_n40C_1v62 | schematic, unit array extracted, clean-clone CI run of commit 010b5fd | met |
| sar_match | `mismatch.sar_error_fine` | at most 2 LSB/16 | 0.8707 LSB/16 | ff_085C_1v98 sample 1 | schematic, unit array extracted, clean-clone CI run of commit 010b5fd | met |
| spare_swap | `mismatch.swap_lsb` | at most 1 LSB | 0.334 LSB | ss_n40C_1v62 sample 1 | schematic, unit array extracted, clean-clone CI run of commit 010b5fd | met |
| supply_rejection | `psrr.diff_db` | at least 40 dB | 55.16 dB | ss_n40C_1v62 sample 2 | schematic, unit array extracted, clean-clone CI run of commit 010b5fd | met |
| ota_phase_margin | `loops.dm_pm_deg` | at least 55 deg | 72.27 deg | ff_085C_1v98 | schematic, unit array extracted, clean-clone CI run of commit 010b5fd | met |
| cmfb_phase_margin | `loops.cm_pm_deg` | at least 55 deg | 75.49 deg | ff_085C_1v98 | schematic, unit array extracted, clean-clone CI run of commit 010b5fd | met |
| output_noise | `noise.output_uv` | printed (stretch) | 98.74 uV | ff_085C_1v98 | schematic, unit array extracted, clean-clone CI run of commit 010b5fd | printed |
| model_inl | `model.inl_lsb` | at most 0.5 LSB | 0.5277 LSB | ss_n40C_1v62 sample 1 | model fed by block simulations (schematic, unit array extracted), clean-clone CI run of commit 010b5fd | missed, pending |
| model_dnl | `model.dnl_lsb` | at most 0.5 LSB | 0.4473 LSB | ss_n40C_1v62 sample 1 | model fed by block simulations (schematic, unit array extracted), clean-clone CI run of commit 010b5fd | met |
| model_inl_raw | `model.inl_raw_lsb` | printed (stretch) | 0.6837 LSB | ss_n40C_1v62 sample 1 | model fed by block simulations (schematic, unit array extracted), clean-clone CI run of commit 010b5fd | printed |
| model_dnl_raw | `model.dnl_raw_lsb` | printed (stretch) | 0.4743 LSB | ss_n40C_1v62 sample 1 | model fed by block simulations (schematic, unit array extracted), clean-clone CI run of commit 010b5fd | printed |
| model_inl_stretch | `model.inl_lsb` | at most 0.25 LSB (stretch) | 0.5277 LSB | ss_n40C_1v62 sample 1 | model fed by block simulations (schematic, unit array extracted), clean-clone CI run of commit 010b5fd | missed |
| model_sfdr_stretch | `model.sfdr_db` | at least 60 dB (stretch) | 61.09 dB | ss_n40C_1v62 sample 1 | model fed by block simulations (schematic, unit array extracted), clean-clone CI run of commit 010b5fd | met |
| model_agreement | `agree.inl_diff_lsb` | at most 0.15 LSB | 0.0034 LSB | tt_025C_1v80 sample 2 | schematic, unit array extracted, signoff sim of agree at commit 5d82073 | met |
| logic_bench | `logic.failures` | at most 0 failures | 0 failures | tt_025C_1v80 | RTL in Icarus, clean-clone CI run of commit 010b5fd | met |
| logic_reset | `logic.reset_unknowns` | at most 0 outputs | 0 outputs | tt_025C_1v80 | RTL in Icarus, clean-clone CI run of commit 010b5fd | met |
| flow_setup | `flow.setup_slack_ns` | at least 0 ns | none | | | no value in clean-clone CI run of commit 010b5fd |
| flow_hold | `flow.hold_slack_ns` | at least 0 ns | none | | | no value in clean-clone CI run of commit 010b5fd |
| flow_violations | `flow.violations` | at most 0 violations | none | | | no value in clean-clone CI run of commit 010b5fd |
| powerdown_current_clock_stopped | `tran.pd_stopped_ua` | at most 2 uA | 0.4811 uA | ff_085C_1v98 | schematic, unit array extracted, clean-clone CI run of commit 010b5fd | met |
| calibrate_prediction | `calibrate.predict_error_lsb` | at most 0.05 LSB | 0.0249 LSB | tt_025C_1v80 sample 2 | schematic, unit array extracted, signoff sim of calibrate at commit 2b1d0c7 | met |
| calibrate_trims | `calibrate.trim_mismatches` | at most 0 units | 0 units | tt_025C_1v80 sample 1 | schematic, unit array extracted, signoff sim of calibrate at commit 2b1d0c7 | met |
| trims_moved_before_powerdown | `tran.trims_moved` | at least 1 units | 2 units | tt_025C_1v80 | schematic, unit array extracted, clean-clone CI run of commit 010b5fd | met |
| latch_at_rising_edge | `tran.latch_at_rising` | at most 0 switchings | 0 switchings | tt_025C_1v80 | schematic, unit array extracted, clean-clone CI run of commit 010b5fd | met |
| carry_error | `tracking.carry_error_lsb` | at most 0.05 LSB | 0.0234 LSB | ss_n40C_1v62 | schematic, unit array extracted, clean-clone CI run of commit 010b5fd | met |
| trim_step_min | `tracking.trim_step_min_fine` | at least 3.7 f | 3.845 f | ss_n40C_1v62 | schematic, unit array extracted, clean-clone CI run of commit 010b5fd | met |
| trim_step_max | `tracking.trim_step_max_fine` | at most 4.3 f | 3.962 f | ff_085C_1v98 | schematic, unit array extracted, clean-clone CI run of commit 010b5fd | met |
| full_scale_gain_min | `tracking.gain_error_pct` | at least -0.5 % | 0.1246 % | ss_n40C_1v62 | schematic, unit array extracted, clean-clone CI run of commit 010b5fd | met |
| full_scale_gain_max | `tracking.gain_error_pct` | at most 0.5 % | 0.1449 % | ff_085C_1v98 | schematic, unit array extracted, clean-clone CI run of commit 010b5fd | met |
| binary_match | `tracking.binary_error_pct` | at most 0.25 % | 0.2323 % | tt_025C_1v80 temp=-40, sigma of 30 samples | schematic, unit array extracted, clean-clone CI run of commit 010b5fd | met |
| stage_bow | `stage.bow_lsb` | at most 0.1 LSB | 0.0028 LSB | ff_085C_1v98 | schematic, unit array extracted, clean-clone CI run of commit 010b5fd | met |
| stage_dc_gain | `stage.dc_gain_db` | at least 55 dB | 64.31 dB | ff_085C_1v98 | schematic, unit array extracted, clean-clone CI run of commit 010b5fd | met |
| stage_cm_offset_min | `stage.cm_offset_mv` | at least -10 mV | -3.34 mV | ff_085C_1v98 | schematic, unit array extracted, clean-clone CI run of commit 010b5fd | met |
| stage_cm_offset_max | `stage.cm_offset_mv` | at most 10 mV | 1.27 mV | ss_n40C_1v62 | schematic, unit array extracted, clean-clone CI run of commit 010b5fd | met |
| stage_cm_loop | `stage.cm_loop_db` | at least 40 dB | 76.64 dB | ff_085C_1v98 | schematic, unit array extracted, clean-clone CI run of commit 010b5fd | met |
| stage_margin | `stage.margin_mv` | at least 50 mV | 77.5 mV | ss_n40C_1v62 | schematic, unit array extracted, clean-clone CI run of commit 010b5fd | met |
| unit_match | `units.spread_pct` | at most 0.6 % | 0.4432 % | tt_025C_1v80, mean of 30 samples | extracted, clean-clone CI run of commit 010b5fd | met |

`noise.output_uv` is an estimate from `.noise` of the macro held static at code 128, because ngspice has no periodic noise analysis and its devices are silent in a transient. `model.*` rows come from the behavioural model of the calibration, fed at each corner by block simulations of the same run. The flow's rows have no value in that run, because its readout stopped on a slack group named `gated clock`; read from the same run's report with the mended readout, the routed controller has 14.08 ns of setup slack at slow and 0.29 ns of hold slack at fast, with no routing or antenna violation. The rows and plan parts that are not met or not built yet stand in `signoff/pending`.

## Calibration on transistors

One calibration pass on transistors does not always lower the INL, and it should not be expected to. The `calibrate` bench saves the SAR codes of the pass, the trims and every cell's current, and checks them against the calibration arithmetic in `model/calibration.py`. The controller's trims equal the trims that the arithmetic picks from the same codes (row `calibrate_trims`), and the calibrated INL at the 17 segment boundaries equals the INL that the arithmetic predicts from those trims, the cell currents and the measured mean trim step within 0.018 and 0.007 LSB on seeds 1 and 2 (row `calibrate_prediction`, CI run of commit 1f3b92d), and within 0.046 LSB on all ten seeds of `make seeds` (commit 1f3b92d, table in `doc/design_notes.rst`).

Two terms set what one pass can reach. The residue chain leaves every boundary within half a trim step (0.125 LSB) plus the SAR errors carried along it, and the binary segment is not trimmed, so its error against 15/16 of the calibrated unit stays. On seed 1 the pass takes the INL from 0.147 to 0.180 LSB; with the binary segment at exactly 15/16 of the calibrated mean unit the same trims would give 0.106 LSB, because the binary sum sits 0.66% below 15/16 of the mean unit after the pass. On seed 2 it takes 0.130 LSB to 0.238 LSB with the binary segment within 0.04% of its ideal. There the units read 37.9 codes on average against the spare's 40, from which REF is set after reset, so the residue reaches a whole step at unit 14 and that unit's trim moves, and a die that is already near the chain's floor cannot gain. Over the ten seeds the binary sum after the pass ranges from -1.20% to +0.32% of 15/16 of the mean unit; on seed 10 (0.210 to 0.317 LSB) an exact binary segment would give 0.159 LSB. That spread came from the common replica and its copy (0.60% sigma at tt, -40 C over 30 samples); the binary array of attempt 4 in the design notes has since brought the sigma to 0.232%. These figures are from `make seeds` at commit 1f3b92d, whose samples 1 and 2 are the two seeds that CI runs. The bias replica and the twelve-unit binary replica came later and change every sample: in the CI run of commit 1f64b7a the pass takes sample 1 from 0.363 to 0.152 LSB and sample 2 from 0.170 to 0.160 LSB, within 0.010 and 0.018 LSB of the prediction. With the binary array of attempt 4, the fine DAC bias of attempt 3 and the 32-clock start, the pass takes sample 1 from 0.375 to 0.221 LSB and sample 2 from 0.170 to 0.152 LSB, within 0.007 and 0.025 LSB of the prediction (`signoff sim` of `calibrate` at commit 2b1d0c7). The ten-seed record has not been run again.

The arithmetic fed with the currents alone, through a SAR quantiser fitted to the codes, is printed too (`calibrate.codes_from_currents`, `calibrate.trims_from_currents_differ`). Nominal units sit near an error of 2 fine units, where the residue meets a tie every other unit, so one code off moves the residue by a quarter step and flips later ties; `mismatch.sar_error_fine` holds the codes to the currents within two fine units.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdda, vssa | supply | Analog 1.8 V |
| vccd, vssd | supply | Controller 1.8 V, the same domain as vdda |
| clk | in | 10 MHz conversion clock |
| rst_n | in | Asynchronous reset, active low, released synchronously. While it is low the analog part is powered down, whatever pd is. |
| code[7:0] | in | Sample, registered on the rising edge of clk |
| pd | in | Power-down request, asynchronous. clk must keep running for four rising edges after pd rises, and may then stop low; pd_a is asserted on the fourth edge. Trims, unit errors, REF and the rotation state are kept. |
| cal_en | in | Background calibration enable, synchronised by two flops. Calibration stops on the third rising edge after cal_en falls and resumes on the third after it rises |
| iref | in | 16 uA reference current sunk by the macro, opened and pulled to vdda in power-down. A unit at its mean trim equals iref within 0.15% at every corner with nominal devices, so full scale is 16 x iref. With mismatch the ratio has 0.54% sigma at tt, -40 C (`tracking`, commit b4f32d1) |
| addr[4:0] | in | Register address, sampled on the rising edge of clk |
| wdata[7:0] | in | Write data, sampled on the rising edge of clk while we is high |
| we | in | Write enable, sampled on the rising edge of clk |
| rdata[7:0] | out | The register that addr selected at the previous rising edge (registered, one clock of latency), 0 while reset is held |
| voutp, voutn | out | Differential output, (2 x code - 255) x 1 mV at tt, about vcm = vdda/2. This scale is the design value, 1 uA per LSB through each 1 kOhm feedback resistor at tt; no bench measures the voltage per LSB. The feedback resistors are high-po poly, so the voltage per LSB follows their spread over process and temperature, while the current per LSB stays at iref/16. In power-down both outputs are pulled to vdda. After pd is released their common mode falls from vdda, dips to about 0.64 V, then swings back above vcm to near vdda, and is within 10 mV of vcm 0.93 us after the release (`tran`, schematic with the unit array extracted, at ss_n40C_1v62, code 128, commit b4f32d1) |

The controller registers the decoded and rotated cell controls on the rising edge of clk, and the steer latches pass them to the cells on the next falling edge. Settling is counted from that falling edge. A unit's trim goes to its trim switches without a latch, because it changes only at the end of the unit's own slot, while the unit is still in the cal path. The spare's trim is retimed with d and w, because the spare stays on the output while its stand-in trim changes. pd_a falls six rising edges after rst_n rises, or four after pd falls, and calibration starts 32 clocks later. After reset the controller measures the spare first and sets REF from it. After a wake it keeps its REF, trims and unit errors. A slot that pd, cal_en or the calibration hold aborts runs again from its start when calibration resumes, and everything written before it stays, so frequent aborts still complete passes. While pd_a is high the calibration engine and the cell controls are clock-gated and hold their state, and the cell controls follow code again from the first rising edge after pd_a falls. The controller's outputs change 2 ns or more after the rising clk edge, because the steer latches close up to 1.3 ns after it.

## Registers

The register port is synchronous to clk. Trims are two bits wide, and REF and the stored errors are in quarter fine units (1/64 LSB).

| Address | Register | Access | Contents |
|---|---|---|---|
| 0 | Spare trim | read, write | The spare's present stand-in trim. The next swap replaces a written value. |
| 1 to 15 | Unit trims | read, write | The trim of unit k. A write also moves that unit's stored error by 16 quarters for each step of trim. |
| 16 | REF | read, write | 160 after reset. A written REF counts as set, so the first spare measurement keeps it. |
| 17 | Control | read, write | Bit 0 servo hold (REF does not move at the end of a pass), bit 1 calibration hold (calibration stops as with cal_en low) |
| 18 | Status | read | Bits 3:0 passes completed since reset, saturating at 15; bit 4 REF set since reset; bit 5 a SAR code of 0 or 63 in the last pass; bit 6 a write was refused |
| 19 to 31 | none | | Read 0 |

A write to addresses 0 to 16 is taken only while the calibration hold is set or cal_en, after its synchroniser, is low. At any other time it is ignored and sets status bit 6, which stays set until status is read (a clock with addr at 18 and we low). Control is always writable, and a write to status or an unused address has no effect. Writes have no effect while reset is held and for two clocks after rst_n rises.

The port, the control and status registers, the reset, pd and cal_en synchronisers and pd_a run on the free clock, and the trims, errors and REF take a write while pd_a is high. To restore them in power-down, set the calibration hold, write them, release pd, and clear the hold.

## Using the design

You need the tools of this machine image on your path: `signoff`, ngspice 45, xschem, Icarus Verilog and the SKY130 PDK under `$PDK_ROOT`. `signoff` is the project's sign-off tool, and only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Builds everything from source (netlists from xschem, the co-simulated controller, the bench stimuli) and runs the whole macro at the typical corner, printing its figures |
| `make test` | Everything that CI runs: the build, the Python tests, the controller testbench, and `signoff run` on `signoff/unit_array.toml` and `signoff/lamcaldac.toml` |
| `make netlists` | Netlists every leaf cell into `build/xschem/` |
| `make layout` | Draws the unit array with `layout/unit_array.tcl` into `build/layout/unit_array.gds` |
| `make logic` | Runs the controller testbench against vectors that `model/vectors.py` writes from the calibration model; it fails on a failing case that is not a listed miss, its watchdog, a missing summary or an error from vvp |
| `make seeds` | Runs `mismatch` and `calibrate` at ten mismatch seeds at tt and `mismatch` at ten seeds at ss, outside CI |
| `make sim BENCH=tran CORNER=ss_n40C_1v62` | One bench at one corner |
| `make signoff` | The whole sign-off run |
| `make datasheet RUN=build/signoff RUN_NAME="..."` | The datasheet's results table and plots from a finished run, with no simulation |

`make test` took 46.0 minutes and 242 CPU-minutes on 8 cores in the clean-clone CI run of commit 8456885, with the two `calibrate` runs taking about 32 minutes each and the `flow` run 20, so start it in the background. You also need Magic, Netgen and KLayout for the unit array's layout. The benches are `calibrate`, `tran`, `mismatch`, `startup`, `psrr`, `noise`, `loops`, `stage`, `tracking` and `agree` in `benches/`, and `units` for the drawn array alone. `model` runs `python3 -m model.bench`, which simulates the unit, binary, fine DAC, comparator and output-stage blocks at its corner and then calibrates 1000 Monte Carlo dies with the controller's arithmetic. `flow` runs `benches/flow.py`, which takes the controller through the PDK's stock OpenROAD flow for sky130hd at the slow and fast corners. `logic` runs `tb/run_logic.sh`, which writes vectors from the calibration model, runs the controller's testbench `tb/ctrl_tb.sv` in Icarus and prints its failures and the output bits left unknown in reset. `startup` runs on a copy of the macro's top whose reset-high controller drivers follow the ramping supply (`benches/supply_drivers.py`). `benches/measure.py` turns the whole-macro waveforms into figures, and `benches/stimulus.py` writes the control stimuli that they read. Leaf cells are in `xschem/`, the levels above them in `spice/`, the controller in `rtl/`, the layout script in `layout/` and the calibration model in `model/`. `doc/datasheet.md` is the user's datasheet. `doc/unit_array_layout.png` is drawn from the built layout by `doc/plot_layout.py`. `doc/design_review.rst` keeps the review findings and `doc/design_notes.rst` the design failures and simulation costs.
