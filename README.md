# lamcaldac

lamcaldac is an 8-bit differential current-steering DAC hard macro on SKY130 for a mixed-signal microcontroller. It runs at 10 MS/s from the 1.8 V core supply (1.62 to 1.98 V, -40 to 85 C) with a full scale of 256 uA (261 uA at tt from a 16 uA reference, because the bias diode copies a unit's main source and the trims add to it), and holds its linearity by background calibration: the fifteen 16 uA unit cells take turns in a current SAR while a spare cell stands in for them at the output, and each unit's two-bit trim is chosen with the residue of the units before it. A folded-cascode fully differential OTA with a class-AB output stage turns the cell currents into 2 mV per LSB across 1 kOhm. Every current that must track a unit is built from one NMOS segment (W = 2 um, L = 4 um), and the unit array is drawn by a Magic script as an 8 x 8 common-centroid grid inside a dummy ring.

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

The table below is written by `doc/results_table.py` from the values of a whole `signoff run` of both configurations, as CI runs it. Every bench of the `lamcaldac` configuration simulates the unit array from its extracted layout and every other block from its schematic. A row that is not built stands in `signoff/pending`.

RESULTS_TABLE

`noise.output_uv` is an estimate from `.noise` of the macro held static at code 128, because ngspice has no periodic noise analysis and its devices are silent in a transient. The behavioural model of the calibration, the agree bench, the controller's bench against the model's vectors with its reset test, the controller's OpenROAD flow, the planted fault that moves a figure of the model and the planted fault in the controller are not built yet and stand in `signoff/pending`.

## Calibration on transistors

One calibration pass on transistors does not always lower the INL, and it should not be expected to. The `calibrate` bench saves the SAR codes of the pass, the trims and every cell's current, and checks them against the calibration arithmetic in `model/calibration.py`. The controller's trims equal the trims that the arithmetic picks from the same codes (row `calibrate_trims`), and the calibrated INL at the 17 segment boundaries equals the INL that the arithmetic predicts from those trims, the cell currents and the measured trim step within 0.006 and 0.007 LSB (row `calibrate_prediction`, run CALIBRATE_RUN).

Two terms set what one pass can reach. The residue chain leaves every boundary within half a trim step (0.125 LSB) plus the SAR errors carried along it. The binary segment is not trimmed, so its error against 15/16 of the calibrated unit stays. On seed 1 the raw INL is 0.083 LSB and the calibrated INL 0.135 LSB. With the binary segment set to exactly 15/16 of the mean unit the same trims would give 0.125 LSB, the chain's own floor, against 0.101 LSB raw, so a die that is already better than the floor cannot gain. On seed 2 the raw INL is 0.200 LSB and the calibrated 0.199 LSB. With an exact binary segment the pass would take 0.247 LSB down to 0.132 LSB, but the binary sum is 1.06 fine units (0.43%) below 15/16 of the mean unit and that error stays. The binary sum's mismatch against the units is 0.60% sigma (30 samples at tt, -40 C), set by the common replica and its copy, and is open in the design notes. The trims that the arithmetic would pick from the currents alone, through a SAR quantiser fitted to the codes, differ in 6 and 7 units, because one code off near a tie moves the residue by a quarter step and flips later ties. That figure is printed (`calibrate.trims_from_currents_differ`), while `mismatch.sar_error_fine` holds the codes to the currents within two fine units.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdda, vssa | supply | Analog 1.8 V |
| vccd, vssd | supply | Controller 1.8 V, the same domain as vdda |
| clk | in | 10 MHz conversion clock |
| rst_n | in | Asynchronous reset, active low, released synchronously. While it is low the analog part is powered down, whatever pd is. |
| code[7:0] | in | Sample, registered on the rising edge of clk |
| pd | in | Power-down request, asynchronous. clk must keep running for four rising edges after pd rises, and may then stop low; pd_a is asserted on the fourth edge. Trims, unit errors, REF and the rotation state are kept. |
| cal_en | in | Background calibration enable, sampled on the rising edge of clk |
| iref | in | 16 uA reference current sunk by the macro, opened and pulled to vdda in power-down |
| voutp, voutn | out | Differential output, (2 x code - 255) x 1 mV, about vcm = vdda/2 |

The controller registers the decoded and rotated cell controls on the rising edge of clk, and the steer latches pass them to the cells on the next falling edge. Settling is counted from that falling edge. pd_a falls six rising edges after rst_n rises, or four after pd falls, and calibration starts 32 clocks later. After reset the controller measures the spare first and sets REF from it. After a wake it keeps its REF, trims and unit errors. The controller's outputs change 2 ns or more after the rising clk edge, because the steer latches close up to 1.3 ns after it.

## Using the design

You need the tools of this machine image on your path: `signoff`, ngspice 45, xschem, Icarus Verilog and the SKY130 PDK under `$PDK_ROOT`. `signoff` is the project's sign-off tool, and only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Builds everything from source (netlists from xschem, the co-simulated controller, the bench stimuli) and runs the whole macro at the typical corner, printing its figures |
| `make test` | Everything that CI runs: the build, the Python tests, the controller testbench, and `signoff run` on `signoff/unit_array.toml` and `signoff/lamcaldac.toml` |
| `make netlists` | Netlists every leaf cell into `build/xschem/` |
| `make layout` | Draws the unit array with `layout/unit_array.tcl` into `build/layout/unit_array.gds` |
| `make logic` | Runs the controller testbench; it fails on a failing case that is not a listed miss, its watchdog, a missing summary or an error from vvp |
| `make seeds` | Runs `mismatch` and `calibrate` at ten mismatch seeds at tt and `mismatch` at ten seeds at ss, outside CI |
| `make sim BENCH=tran CORNER=ss_n40C_1v62` | One bench at one corner |
| `make signoff` | The whole sign-off run |

You also need Magic, Netgen and KLayout for the unit array's layout. The benches are `tran`, `mismatch`, `calibrate`, `startup`, `psrr`, `noise`, `loops`, `stage` and `tracking` in `benches/`, and `units` for the drawn array alone. `benches/measure.py` turns the whole-macro waveforms into figures, and `benches/stimulus.py` writes the control stimuli that they read. Leaf cells are in `xschem/`, the levels above them in `spice/`, the controller in `rtl/`, the layout script in `layout/` and the calibration arithmetic in `model/`. `doc/unit_array_layout.png` is drawn from the built layout by `doc/plot_layout.py`. `doc/design_review.rst` keeps the review findings and `doc/design_notes.rst` the design failures and simulation costs.
