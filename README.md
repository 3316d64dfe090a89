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

Every row of the specification's locked limits, as the last whole run measured it. Source says whether the figure comes from the schematic, the extracted layout or the model; no block is drawn yet, so every transistor figure is from schematics. A row that is not met or not built stands in `signoff/pending`.

RESULTS_TABLE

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
