# lamcaldac

lamcaldac is an 8-bit differential current-steering DAC hard macro on SKY130 for a mixed-signal microcontroller. It runs at 10 MS/s from the 1.8 V core supply (1.62 to 1.98 V, -40 to 85 C) with a full scale of 256 uA, and holds its linearity by background calibration: the fifteen 16 uA unit cells take turns in a current SAR while a spare cell stands in for them at the output, and each unit's two-bit trim is chosen with the residue of the units before it. A folded-cascode fully differential OTA with a class-AB output stage turns the cell currents into 2 mV per LSB across 1 kOhm.

```
 code[7:0] clk rst_n pd cal_en
     |      |    |    |    |
 +---v------v----v----v----v------------------------------+
 | lamcaldac_ctrl (SystemVerilog)                          |
 | input register, decode, rotation map, pd synchroniser,  |
 | SAR sequencer, trims, unit errors, residue, REF         |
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

Every row of the specification's locked limits, and the project's own row for power-down with the clock stopped, as measured by a whole `bash .ci/run` on a clean clone of commit 2662208 (its `signoff run` ended SIGNOFF OPEN). The worst value over the corners and seeds listed is shown. Source says whether the figure comes from the schematic, the extracted layout or the model; no block is drawn yet, so every transistor figure is from schematics. A row that is not met or not built stands in `signoff/pending`.

| Row | Figure | Limit | Measured (worst) | Corners, seeds | Source | Run | Status |
|---|---|---|---|---|---|---|---|
| settle_mid | `tran.settle_mid_ns` | at most 80 ns | 14.84 ns at tt_025C_1v80 | ff, ss, tt | schematic | CI run of commit 2662208, bench tran | met |
| settle_full | `tran.settle_full_ns` | at most 80 ns | 50 ns at ss_n40C_1v62 | ff, ss, tt | schematic | CI run of commit 2662208, bench tran | met |
| convert | `tran.convert_error_lsb` | at most 0.5 LSB | 0.2888 LSB at ff_085C_1v98 | ff, ss, tt | schematic | CI run of commit 2662208, bench tran | met |
| active_current | `tran.active_ma` | at most 1.8 mA | 1.087 mA at tt_025C_1v80 | tt | schematic | CI run of commit 2662208, bench tran | met |
| powerdown_current | `tran.pd_current_ua` | at most 2 uA | 0.1221 uA at ff_085C_1v98 | ff | schematic | CI run of commit 2662208, bench tran | met |
| wake | `tran.wake_us` | at most 2 us | 1.328 us at ff_085C_1v98 | ff, ss, tt | schematic | CI run of commit 2662208, bench tran | met |
| wake_trim_held | `tran.trim_changed` | at most 0 bits | 0 bits at tt_025C_1v80 | ff, ss, tt | schematic | CI run of commit 2662208, bench tran | met |
| sar_match | `mismatch.sar_error_fine` | at most 2 LSB/16 | 0.6858 LSB/16 at ss_n40C_1v62 sample 2 | ff, ss, tt; seeds 1, 2 | schematic | CI run of commit 2662208, bench mismatch | met |
| spare_swap | `mismatch.swap_lsb` | at most 1 LSB | 0.1037 LSB at ss_n40C_1v62 sample 1 | ff, ss, tt; seeds 1, 2 | schematic | CI run of commit 2662208, bench mismatch | met |
| supply_rejection | `psrr.diff_db` | at least 40 dB | 59.29 dB at ss_n40C_1v62 sample 2 | ff, ss, tt; seeds 1, 2 | schematic | CI run of commit 2662208, bench psrr | met |
| ota_phase_margin | `loops.dm_pm_deg` | at least 55 deg | 66.49 deg at ff_085C_1v98 | ff, ss, tt | schematic | CI run of commit 2662208, bench loops | met |
| cmfb_phase_margin | `loops.cm_pm_deg` | at least 55 deg | 76.87 deg at ss_n40C_1v62 | ff, ss, tt | schematic | CI run of commit 2662208, bench loops | met |
| output_noise | `noise.output_uv` | printed (stretch) | 71 uV at ff_085C_1v98 | ff, ss, tt | schematic | CI run of commit 2662208, bench noise | printed |
| calibrate | `calibrate.inl_lsb` | at most 0.5 LSB | 0.2139 LSB at tt_025C_1v80 sample 2 | tt; seeds 1, 2 | schematic | CI run of commit 2662208, bench calibrate | met |
| calibrate_raw | `calibrate.inl_raw_lsb` | printed (stretch) | 0.1786 LSB at tt_025C_1v80 sample 2 | tt; seeds 1, 2 | schematic | CI run of commit 2662208, bench calibrate | printed |
| model_inl | `model.inl_lsb` | at most 0.5 LSB | none | | | | pending: the model is not built yet |
| model_dnl | `model.dnl_lsb` | at most 0.5 LSB | none | | | | pending: the model is not built yet |
| model_inl_raw | `model.inl_raw_lsb` | printed (stretch) | none | | | | pending: the model is not built yet |
| model_dnl_raw | `model.dnl_raw_lsb` | printed (stretch) | none | | | | pending: the model is not built yet |
| model_inl_stretch | `model.inl_lsb` | at most 0.25 LSB (stretch) | none | | | | pending: the model is not built yet |
| model_sfdr_stretch | `model.sfdr_db` | at least 60 dB (stretch) | none | | | | pending: the model is not built yet |
| model_agreement | `agree.inl_diff_lsb` | at most 0.15 LSB | none | | | | pending: the agree bench is not built yet |
| logic_bench | `logic.failures` | at most 0 failures | none | | | | pending: the controller bench against the model's vectors is not built yet |
| logic_reset | `logic.reset_unknowns` | at most 0 outputs | none | | | | pending: the Icarus reset test of the controller is not built yet |
| flow_setup | `flow.setup_slack_ns` | at least 0 ns | none | | | | pending: the OpenROAD flow of the controller is not built yet |
| flow_hold | `flow.hold_slack_ns` | at least 0 ns | none | | | | pending: the OpenROAD flow of the controller is not built yet |
| flow_violations | `flow.violations` | at most 0 violations | none | | | | pending: the OpenROAD flow of the controller is not built yet |
| powerdown_current_clock_stopped | `tran.pd_stopped_ua` | at most 2 uA | 0.1256 uA at ff_085C_1v98 | ff | schematic | CI run of commit 2662208, bench tran | met |

The whole-macro figures come from transients of the transistor-level macro with its controller co-simulated in Icarus. `mismatch.swap_lsb` is taken when the spare first stands in for unit 1, the only swap that happens before any trim is written, so it covers one unit a seed. `noise.output_uv` is an estimate from `.noise` of the macro held static at code 128, since ngspice has no periodic noise analysis and its devices are silent in a transient. The calibration's behavioural model, the agree bench, the controller's bench against the model's vectors and its reset test, the controller's OpenROAD flow, the layout of the unit array and the planted faults are not built yet, and stand in `signoff/pending`.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdda, vssa | supply | Analog 1.8 V |
| vccd, vssd | supply | Controller 1.8 V, the same domain as vdda |
| clk | in | 10 MHz conversion clock |
| rst_n | in | Asynchronous reset, active low, released synchronously |
| code[7:0] | in | Sample, registered on the rising edge of clk |
| pd | in | Power-down request, asynchronous. clk must keep running for four rising edges after pd rises, and may then stop low; pd_a is asserted on the fourth edge. Trims, unit errors, REF and the rotation state are kept. |
| cal_en | in | Background calibration enable, sampled on the rising edge of clk |
| iref | in | 16 uA reference current sunk by the macro, opened and pulled to vdda in power-down |
| voutp, voutn | out | Differential output, (2 x code - 255) x 1 mV, about vcm = vdda/2 |

The controller registers the decoded and rotated cell controls on the rising edge of clk, and the steer latches pass them to the cells on the next falling edge. Settling is counted from that falling edge. After reset the controller waits 64 clocks, measures the spare and sets REF from it. After a wake it waits 64 clocks again but keeps its REF.

## Using the design

You need the tools of this machine image on your path: `signoff`, ngspice 45, xschem, Icarus Verilog and the SKY130 PDK under `$PDK_ROOT`. `signoff` is the project's sign-off tool, and only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Builds everything from source (netlists from xschem, the co-simulated controller, the bench stimuli) and runs the whole macro at the typical corner, printing its figures |
| `make test` | Everything that CI runs: the build, the measurement tests, the controller testbench and `signoff run signoff/lamcaldac.toml` |
| `make netlists` | Netlists every leaf cell into `build/xschem/` |
| `make sim BENCH=tran CORNER=ss_n40C_1v62` | One bench at one corner |
| `make signoff` | The whole sign-off run |

The benches are `tran`, `mismatch`, `calibrate`, `psrr`, `noise` and `loops` in `benches/`. `benches/measure.py` turns their waveforms into figures, and `benches/stimulus.py` writes the control stimuli that the whole-macro benches read. Leaf cells are in `xschem/`, the levels above them in `spice/`, and the controller in `rtl/`. `doc/design_review.rst` keeps the review findings and `doc/design_notes.rst` the design failures and simulation costs.
