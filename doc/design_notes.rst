Design notes
============

Each design failure met while building lamcaldac is kept here with its cause
and its fix. A limit that is still missed keeps a record of every attempt at it.
Figures name the bench, corner and seed of the run that made them. Figures
before the unit array was drawn come from schematics; later ones say whether
the array was extracted.

Current sources and steering
----------------------------

No model for a 24 um long NMOS
   The 1 uA binary source was first one ``nfet_01v8`` of L = 24 um, which has
   no model bin ("could not find a valid modelname"). The source is now two
   devices of L = 12 um in series.

Binary segment 3% heavy against the units
   The first binary sizes (W = 3.2 um, L = 12 um) gave 15.5 uA in all against
   16.1 uA for a unit at trim 2, so the 15-to-16 carries stood 0.4 LSB off the
   endpoint line (``tran.convert_error_lsb`` = 0.41 LSB at tt, errors of +0.41
   at code 15 falling to -0.41 at code 240). Long binary devices carry more
   current per square than the L = 4 um units. The widths were set to a
   sixteenth of a unit at trim 1.5 by a DC operating point of ``bias``,
   ``unit_array`` and ``binary_array`` with the bench's reference mirror and
   cell outputs held at 0.9 V, a deck that is not among the committed benches (binary sum 14.93 uA
   against 14.99 uA at tt, 14.78 against 14.93 at ss and 15.37 against 15.28
   at ff). The segments still track over corners to only about 0.1 LSB, because
   their lengths differ from the unit's.

Narrow trim sources
   NMOS narrower than about 2 um carry far less current per micron than the
   8 um units (W = 2.048 um gave 3.44 uA where 4 uA was scaled, DC at tt), so ratioed
   currents are built from equal devices. The two-step trim source is two
   copies of the one-step source. The trim step still moves with the corner
   against the unit (about 0.2 uA at ss and 0.3 uA at ff for 0.25 uA), which the
   residue chain absorbs.

Bias starved at ss, 1.62 V, -40 C
   The first bias opened iref with an NMOS switch in series with the 16 uA
   input. Its source sat at vbn (0.82 V), so at ss, 1.62 V and -40 C it had
   under 0.8 V of gate drive against a body-raised threshold, and the bench's
   reference mirror ran out of headroom. The unit cells fell to about 7 uA, the
   full-scale output to plus or minus 106 mV, and the supply current to
   0.41 mA (``tran``, ss). The switch now sits in the gate line from the
   mirror input to vbn, where it carries no current, and is a low-threshold
   device. The same DC deck gives 15.86, 16.12 and 16.64 uA per unit at trim 2 at ss,
   tt and ff.

Full scale 2.5% high
   The bias diode copied a unit's four main segments only, so a unit at its
   mean trim of 1.5 carried iref plus 1.5 trim steps: ``tracking`` gave a
   gain error of +2.49% at tt, and the review found 4.2% at ff, 6 to 11 LSB
   of full scale that no calibration sees. The diode is now a replica of a
   mean-trim unit, with the four main segments and 1.5 trim steps on vbt (one
   segment, and two segments in series for the half step) behind a switch
   like a unit's trim switch, all under the unit cascode.
   ``tracking.gain_error_pct`` is +0.135, +0.125 and +0.145% at tt, ss and ff,
   and +0.093 to +0.131% at the four crossings (nominal devices, schematic
   with the unit array extracted). A half-width segment for the half step
   gave +0.16 to +0.28%. The trim step is now a sixty-fourth of the main
   source, 3.85 to 3.96 f over the corners and crossings (``tracking``).
   The fine DAC's sink is a vbt segment too, so the step tracks it by
   construction, which no bench measures on its own.
   With mismatch the gain error has 0.54% sigma (tt, -40 C, 30 samples),
   mostly the bias diode's own four segments against the 64 of the units.

Bias clamps leaking at ff, 85 C
   The low-threshold PMOS that pull iref, pg and the trim diode to vdda in
   power-down sit with their gates at vdda while the macro is active. At ff,
   85 C, 1.98 V they leaked 280, 172 and 204 nA out of the 16 uA reference,
   the 4 uA pg branch and the 4.15 uA trim branch (an operating-point deck of
   each device at its active node voltages, not among the committed benches),
   up to 4.7% of the trim step. They are standard-threshold ``pfet_01v8`` at
   L = 0.35 um now and leak 1.7 to 2.1 pA there.

Bias wake waiting for vbt
   With the replica's trim share on vbt, vbn settled only as fast as vbt,
   0.56 us after pd_a fell at ss, -40 C, because one segment's current
   charged every trim gate of both arrays. The trim bias now starts from two
   segments into 32 diode segments, which keeps the ratio and halves the
   ramp, and the unit currents are within 0.1% of their final value 0.50 us
   after pd_a falls at ss and 0.48 us at tt and ff (a transient of bias with
   both arrays, not among the committed benches). The trim branch draws about
   8 uA more.

Logic PMOS leakage in power-down
   ``pfet_01v8`` at L = 0.15 um leaks about 0.28 nA per micron at tt. The
   logic PMOS of ``steer``, ``clock_buffer``, ``bias`` and ``sar_frontend`` are
   at L = 0.35 um. Some PMOS of ``comparator``, ``cm_source`` and ``ota`` stay
   at 0.15 um, and the whole analog power-down current with them is 0.12 uA
   at ff, 85 C (``tran``), against the 2 uA limit.

One segment for every current that tracks a unit
------------------------------------------------

Ratioed currents moved with the corner
   The first unit was one W = 8, L = 4 um device, the binary sources were
   L = 12 um and the trim sources L = 13 um. Narrow and long devices carry
   another current per square than the units, so the binary sum missed 15/16
   of a unit by -1.73% at ss, 85 C, 1.98 V and +1.56% at ff, -40 C, 1.62 V,
   and the trim step was 3.30 f at ss and 4.36 f at ff. Every source that
   tracks a unit is now the one segment, an ``nfet_01v8`` of W = 2, L = 4 um:
   four a unit, three for the trims, four for the bias diode, and the
   reference cell. The binary weights come from a replica of two units at
   mean trim through a splitter. ``tracking`` gives a carry error of 0.0065,
   0.0078 and 0.0212 LSB and a trim step of 3.994, 3.932 and 3.917 f at tt,
   ss and ff, and 0.0015 to 0.0095 LSB and 3.830 to 4.025 f at the three
   crossings (nominal devices, schematic).

Segment-sized splitter too noisy
   A W = 2, L = 4 um device at 0.51 uA showed 2.7% sigma (150 instances, tt,
   -40 C, seed 5), which would leave the 8 uA weight at about 0.7%. The
   splitter devices are W = 1, L = 16 um at a segment's current per square
   (0.91% each), and the 8 and 4 uA weights measure 0.21% and 0.29% against
   the binary sum (``tracking``, tt, -40 C, samples 1 to 30).

Replica starved by a small PMOS copy
   With a W = 8, L = 8 um PMOS copy the replica's cascodes sat at 0.05 V, the
   binary was 2.7% low and the carry error 0.42 LSB (``tracking``, tt). The
   copy is W = 64, L = 8 um under cascodes.

Binary copy in triode when hot
   Without cascodes on the copy the carry error was 0.22 LSB at ff, 85 C. A
   single-diode cascode bias left the diode-side cascode in triode at 85 C
   (0.063 LSB). Cascodes biased from a stacked pair with a wide top device
   give 0.021 LSB (``tracking``, ff).

Splitter cascodes at unequal current density
   The splitter drains sat 15 mV apart and the weights were 0.26% to 0.38%
   off (``tracking``, tt). There is now one W = 0.5, L = 0.5 um cascode for
   every four splitter devices.

Trim step of 3.89 f
   The trim bias diodes ran in weak inversion at 0.59 V of drain voltage
   against 0.31 V at the trim sources (``tracking``, tt). Cascoding the
   diodes at a unit's current per micron gives 3.995 f.

Fine unit 2% heavy
   The cascode over the fine DAC's bias segments was W = 4 um, a third of a
   unit's current per micron, and the fine unit came to 63.9 nA. It is
   W = 0.42 um now, and the balance code of a trim-2 cell is 39.1 at tt, 40.5
   at ss and 39.5 at ff (it was about 37).

Fine DAC DNL at -40 C
   Doubling the fine DAC's area (W = 3, L = 14 um) still gave 0.64 f at 3
   sigma (tt, -40 C, samples 1 to 30). W = 2, L = 20 um, at a lower gm/I,
   gives 0.495 f.

Binary sum against the units with mismatch
   With mismatch the binary sum had 0.55% sigma against 15/16 of the mean
   unit at its mean trim (``tracking.binary_error_pct``, tt, -40 C, the 30
   samples of the ``binary_match`` row), because the common replica of two
   units (0.356%) and its W = 64, L = 8 um PMOS copy (0.423%) set it. An error
   e of the binary sum puts 14.1 e LSB at codes 15 and 240, so the row holds
   the sigma at 0.25%. One segment has 1.05% sigma at -40 C, so the mean of
   the 64 unit segments alone contributes 0.13%. Attempts:

   1. Replica of 12 mean-trim units (48 segments and 18 trim segments, 192 uA)
      into a 4:1 low-threshold PMOS mirror (W = 16, L = 4 um, degenerated by
      W = 2, L = 7 um devices in triode) and a splitter of 48 devices of
      W = 2.5, L = 20 um at 1 uA with W = 0.5, L = 0.5 um cascodes. The block's
      own sigma splits into replica 0.15%, mirror 0.14% and splitter 0.135%
      (200 samples of the block alone). 0.2535% on the 30 samples with the
      earlier bias and 0.258% over 120 seeds, and 0.302% on the 30 samples
      of the bias of commit b4f32d1, whose extra devices give every sample
      other draws. Carry error 0.0037, 0.0197 and 0.0144 LSB at tt, ss and
      ff and 0.0025 to 0.0119 LSB at the crossings, ``stage.bow_lsb``
      0.0005 LSB at tt. The block draws 250 uA against 70 uA and has
      8,934 um2 of gate area against 3,182 um2. It was kept until attempt 4.
   2. The same with W = 24 um mirror devices was estimated at 0.233% for the
      block alone, about 0.25% in all, for 1,920 um2 more. Not run.
   3. A divider with no PMOS copy: a replica of 16 units (64 segments) under
      256 common-gate devices of W = 3, L = 20 um at 1 uA, 15 of them to the
      binary outputs and 241 to a dump node. The dump node had to be held at
      the 8 uA output's voltage by an amplifier and follower, because with
      the dump at vdda the long devices' output conductance left the binary
      sum 3.1% low. 0.158% on the 30 samples and 0.231% over 120 seeds. It
      was not kept: the block grew to 415 devices and 17,506 um2 of gate area
      (four times the drawn unit array) and drew 332 uA. With it the macro
      drew 0.95 and 1.23 uA in power-down at ss with the clock running and
      stopped (``tran``), against 0.45 and 0.69 uA without it, and ff, 85 C
      was not run. Its outputs drooped 17% in a summing-node dip faster than
      its loop (DC, follower gate frozen), against 0.19% for a unit.
   4. Attempt 1 with W = 32, L = 4 um mirror devices, degeneration devices of
      W = 2, L = 10 um, and a splitter of 48 stacks of two W = 5, L = 20 um
      devices in series. The degeneration devices are longer rather than
      wider, because a wider one lowers the drop and the degeneration with
      it, and the mirror's threshold mismatch is now divided by about four.
      0.232% on the 30 samples and 0.225% over 120 (the 30 samples and those
      of ``--seed 2`` to ``4``), against 0.302% and 0.270% for attempt 1 on
      the same draws. On the 30 samples the replica with the mean of the
      units stays at 0.175%, the mirror falls from 0.206% to 0.141% and the
      splitter from 0.128% to 0.067% (sense sources in copies of the
      ``tracking`` decks). Carry error 0.0044, 0.0234 and 0.0111 LSB at tt,
      ss and ff, and 0.0021 to 0.0193 LSB with ss and ff at the other
      temperature, supply or both. ``stage.bow_lsb`` is 0.0008 LSB and
      ``stage.margin_mv`` 98.9 mV at tt. The block still draws 244 uA at tt
      (attempt 1 reads the same in ``tracking``) and has 22,584 um2 of gate
      area. At ss, 85 C, 1.62 V the mirror's output cascode keeps 65 mV
      above its saturation voltage (62 mV before) and the replica cascode
      75 mV (163 mV), and rp sits at 0.51 V at ss (0.57 V before). The upper
      devices of the stacks come last in ``binary_array``, so every other
      device in ``tracking`` keeps its draw. In the macro ``binary_array``
      comes before the steer cells, so ``mismatch`` draws differently for
      every device after it. Two variants came first. The same mirror with
      single W = 5, L = 20 um splitter devices gave 0.268%, 16,284 um2 and a
      carry error of 0.0030, 0.0214 and 0.0126 LSB, because at a fixed
      current per square the splitter's threshold term falls with length,
      not width (0.128% to 0.118%). Stacks of W = 2.5 um devices with W = 4 um
      cascodes gave 0.231% with 16,394 um2, but they raised the splitter's
      gate by 0.14 V, and at ss, 85 C, 1.62 V the mirror's output cascode
      fell 73 mV into triode and the carry error rose to 0.047 LSB. This is
      the design kept (``tracking``, tt at -40 C, 30 samples, and tt, ss and
      ff without samples).

   With attempt 4 the row is met on its 30 samples. The replica and the mean
   of the units are now the largest term, and a replica of more units would
   cut it only with more current.

Steer cells
-----------

Binary steer cells with tied-off latches
   The four binary cells used the unit steer cell with w, t1 and t2 tied low,
   so 108 transistors never switched but cost time at every step. A binary
   cell of its own keeps the d latch, the high-crossing drivers and the two
   output switches (14 transistors). The unit cell went from 49 to 41, and
   the 20 cells from 980 to 712 transistors.

Trim latches clocked at every edge for trims that change once a pass
   Every unit cell retimed t1 and t2 in two latches of six transistors whose
   transfer gates switched at every clock edge, although a unit's trim
   changes only once a pass, at the end of its own slot. The controller
   writes that trim at the rising edge of the swap, when the unit is still
   withdrawn into the cal path and its conversion is over, and the unit
   returns to the output at the falling edge after it, so an unretimed trim
   reaches the cal path, never the output. The spare is different: it stays
   on the output across a swap while its stand-in trim changes, so only the
   spare keeps its trim latches, in a cell of their own (``trim_latch``). The
   unit cell went from 41 to 29 transistors and the macro from 1,165 to 985.
   On the first 9.1 us of ``calibrate`` at tt (seed 1, one thread, eight
   runs sharing the machine) the transient took 430 s against 486 s (-11%).

Keeper latch too slow for d and w
   A latch of an input gate, an inverter and weak keepers wrote a one slowly,
   because the input gate's PMOS fought the keeper's NMOS: d crossed
   mid-supply 3.07 ns after the falling clk edge against 1.07 ns for the
   clocked-feedback latch (``steer_dev``, tt), and 3.5 ns against 1.86 ns at
   ss with L = 4 um keepers. The d and w latches keep the clocked feedback.
   Only the trim latches use keepers.

Cross-coupled output drivers
   Pull-downs gated by the other switch's gate made the rising gate lead, but
   fought it, and the cascode drain dipped 96 to 147 mV at tt while the ss
   switching instants moved by up to 5.6 ns (``steer_dev``). The drivers are
   single gates with a shared header.

Cal return dip
   With the old NAND drivers the cal gate fell one stage before the returning
   output gate rose, and the cascode drain dipped 85 to 96 mV at every corner
   (``steer_dev``). Gating the cal pull-down with gp and gn cuts this to 4 to
   42 mV, but the opposite swap now dips 56 to 79 mV and a falling d edge up
   to 105 mV at tt and ss. This is open.

Current probes ringing in the block bench
   Ideal 0 V sources on the summing nodes made the switch currents ring by
   4.5 uA at every step, and ``steer_dev`` took 3.5 minutes instead of 8 s.
   The nodes are held through 100 Ohm with 0.6 pF, and the currents are read
   across those resistors.

Unit array layout
-----------------

Metal2 notches on the drain tracks
   Via pads taller than the 0.26 um drain tracks left 0.1 um notches between
   two pads of one net, and Magic's full rules found 8 met2.2 errors. The
   pads are no taller than the track (via1 0.32 x 0.26 um, via2 0.37 x
   0.28 um) and the tracks are 0.28 um wide.

Planted layout fault not caught
   The script took the last name from Magic's list of child cells, which is
   not in the order the cells were made, so the trim cell of another width
   was never placed and LVS passed. The script now takes the one cell that
   the generator call adds. Trim widths of 1.8, 1.9 and 2.2 um broke Magic's
   DRC with the fixed pads, and a build that refuses the fault is no catch,
   so the fault draws 2.1 um, which LVS finds as a 5% width error.

Output stage
------------

Outputs latched at vssa at start-up
   The input common mode follows the output through Rf, so a low output
   collapsed the input tail and turned the common-mode loop positive. Clamp
   devices on a 0.47 vdda tap take over the tail when the inputs fall, and the
   top current was set to 5.5 units so the CMFB has range both ways.

Outputs latched high at tt
   The top PMOS sources lost about 10% to channel-length modulation against
   their diode reference, leaving the folding nodes no current for the CMFB.
   The references are now cascoded to copy the top sources' drain voltage.

Power-down current of 36.6 uA at ff
   The wide LVT output PMOS leaked into the output pull-downs. Standard-Vt
   footer switches under the output NMOS (with a replica footer in the class-AB
   bias loop), outputs and output gates pulled to vdda, and a standard-Vt
   divider switch bring it to 0.068 uA (``ota_dev``, ff).

Differential phase margin of 49 degrees
   Plain Miller compensation left a right-half-plane zero near the output pole.
   A 2.3 kOhm poly resistor in series with each Miller capacitor and a 3 kOhm
   degeneration between the split input tails let Cc drop to 0.7 pF. The margin
   is 64 to 68 degrees and full-scale settling fell from 67 to 45 ns
   (``ota_dev``, ``loops``).

Outputs latched low at ss
   The LVT clamp needed too much gate voltage when cold. The clamp tap was
   raised to 0.47 vdda and the top current cut from 6 to 5.5 units.

Folding cascode in triode and a gain of 38 dB at ff
   The output PMOS gate sat on the folding cascode's drain, so the top source
   and the cascode had to fit inside the output device's source-gate voltage,
   about 0.35 V at ff, 85 C, and the LVT PMOS gave a gm/gds of only 7 to 20.
   The top sources and folding cascodes are standard-Vt PMOS now and the
   output PMOS (80/0.5 um) runs at a high overdrive. ``stage`` gives a margin
   of 115, 80 and 94 mV, a loaded gain of 68.7, 69.9 and 64.3 dB and a bow of
   0.0011, 0.0021 and 0.0014 LSB at tt, ss and ff (schematic, unit array
   extracted).

Tails and CMFB tail in triode at ss
   A segment on vbn needs about 0.25 V, and at ss, 1.62 V, -40 C the tails
   only have vcm less the input pair's gate-source voltage, about 0.2 V. The
   tails, bottom sources and CMFB tail run from a local low-vdsat gate, vbl,
   at L = 2 um (``stage``, ss: 80 mV of margin).

CMFB reference side carrying 15 to 35% of the tail
   The top current was a fixed multiple of a unit, so every mirror error
   landed in the CMFB pair. The top sources now copy a quarter-size replica of
   what a folding node sinks, with the input replicas' gates on the inputs.
   The pair is within -7.6 to +2.1% of balance and the output common mode
   within -3.4 to +1.3 mV of vcm over the corners and crossings (block
   harness with ideal array sinks), and ``stage.cm_offset_mv`` is -1.4, +1.27
   and -3.37 mV at tt, ss and ff.

OTA currents 15% high with the segment bias
   Sources drawn as W = 8 um fingers carry 14.8% more current per width than
   the W = 2 um segment that now sets vbn. Every source on vbn is drawn in
   2 um fingers, and cm_source gives 130.5 uA, half of the array's full scale
   (``ota_dev``, ff).

Differential phase margin of 46 degrees at ss with R and C low
   The wider folding devices loaded the folding node. The Miller capacitors
   are 22.5 um squares with 3.5 kOhm in series. ``loops`` gives 83.4 and 72.7
   degrees at ss and ff, and the block harness 65.8 degrees or more at every
   crossing.

cm_source bias cascode at 32 mV of margin at ss, 1.62 V, 85 C
   At the slow, hot, low-supply crossing the cascode M5 in cm_source's
   vbpc branch kept only 32.5 mV above its saturation voltage (``stage``,
   ss with 1.62 V and 85 C, commit b4f32d1), against the 50 mV that every
   analog device keeps at every corner and crossing. M5 is now W = 8 um (was
   16) and the vbpc diode M6 W = 0.82 um (was 0.75), which moves margin from
   the main source M7 to M5 and M4. ``stage.margin_mv`` is 98.9, 77.5 and
   95.0 mV at tt, ss and ff, and 71.4 to 121.6 mV at the four crossings. A
   unit-sized M5 alone gave 59.8 mV at ss and 52.8 mV at ff with 1.62 V and
   -40 C, where M4 ran short.

Full-scale settling of 68.5 ns at ss in the block bench (open)
   The larger Miller capacitors leave ``ota_dev`` settling in 47.7, 68.5 and
   49.6 ns at tt, ss and ff against the plan's 53 ns (80 ns limit). The whole
   macro settles in 49.4 ns at tt and 50.5 ns at ff (``tran``).

Supply rejection of 39 dB at ss from the bench's reference
   ``psrr.diff_db`` was 39.1 dB at ss on seed 2 (46.5 to 62 dB elsewhere).
   Moving the OTA, cm_source, bias or DAC core onto a quiet supply in turn
   changed nothing, and a fourfold vcm decoupling cut the output common-mode
   ripple tenfold without moving the differential figure. The cause was the
   bench: its reference diode sat on a quiet source of its own, for current
   accounting, while the mirror output sat on vdda, so the whole ripple appeared
   as source-gate voltage and modulated iref by 76 uA/V. The diode's source now
   carries the same ripple, as one shared supply would, and the figure is 68 to
   75 dB at tt, 59.5 to 62.8 dB at ss and 64.9 to 69.5 dB at ff (``psrr``,
   seeds 1 and 2).

Operating point of the small-signal decks at ss
   At ss, 1.62 V, -40 C the DC operating point of ``psrr`` fails gmin and
   source stepping, and ngspice converges only through its transient
   fallback. A nodeset on the comparator's output latch did not change that.
   The figures agreed with the neighbouring corners (59.3 to 62.8 dB). The
   cause was the code-128 fixture, which held the SAR in reset with fine code
   0, so the cell in the cal path pulled vref_sar down through the reset
   switch. With the fine DAC at its idle code 40, as the controller now idles
   it, ``psrr``, ``noise``, ``loops`` and ``stage`` reach their operating
   points directly at ss, -40 C, 1.62 V and at ff, 85 C, 1.98 V.

Calibration on transistors
--------------------------

One pass worsening INL on a good die
   The first build's pass took the raw INL of 0.134 and 0.179 LSB to 0.212
   and 0.214 LSB. ``calibrate`` now saves the SAR codes of the pass, the trims
   and the cell currents. On the one-segment array (``calibrate``, tt, seeds 1
   and 2, schematic with the unit array extracted, CI run of commit 895e083)
   the controller's trims equal the trims that ``model/calibration.py`` picks
   from the same codes, and the calibrated boundary INL equals the
   arithmetic's prediction from those trims and the cell currents within
   0.016 and 0.014 LSB (0.003 and 0.006 LSB with each unit's own step), so
   neither the circuit, the controller nor the measurement is at fault. Two
   terms set the result. The residue chain leaves each boundary within half a
   step (0.125 LSB) plus the carried SAR errors: seed 1 goes from 0.083 to
   0.134 LSB, and with the binary segment at exactly 15/16 of the mean unit
   the same trims give 0.131 LSB against 0.100 LSB raw. The binary segment is
   not trimmed, and sits 1.47 and -1.06 fine units off 15/16 of the mean unit
   on the two seeds. Seed 2 goes from 0.200 to 0.157 LSB. Since the parallel
   devices became single instances (commit 58c15d8) each sample draws other
   mismatch: seeds 1 and 2 now go from 0.147 to 0.120 and from 0.130 to 0.220
   LSB, within 0.013 and 0.005 LSB of the prediction (CI run of commit
   0f1f3ab). Without the units' trim latches (commit 1f3b92d) they are other
   dies again and go from 0.147 to 0.180 and from 0.130 to 0.238 LSB, within
   0.018 and 0.007 LSB of the prediction, and "Ten mismatch seeds" below has
   all ten.

Trims from the currents alone
   Fed with the cell currents through a SAR quantiser fitted to the codes,
   the arithmetic reproduces 16 and 15 of the 16 codes, and its trims differ
   from the controller's in 0 and 4 units. Nominal units sit near an error of
   2 fine units, where the residue meets a tie every other unit, so one code
   off moves the residue by a quarter step and flips the later ties. The row
   therefore takes the trims from the observed codes and the INL from the
   currents, and ``mismatch.sar_error_fine`` holds the codes to the currents.

First conversion after a wake wrong at ss
   With a 32-clock start delay, slot 0 measured the spare 6 and 16 codes high
   at ss, -40 C (``mismatch``, seeds 1 and 2, 12.75 fine units of SAR error),
   while the next slots matched their currents. The fine DAC's bias gate,
   about 29 pF of W = 2, L = 20 um PMOS units, is pulled to vdda in
   power-down and recharged by 1.5 uA of bias, and ``sar_dev`` at ss did not
   see it settle within its window. The start delay is 64 clocks after pd_a
   falls again, which puts slot 0's strobes about 7 us after the wake, where
   the slots after slot 0 already matched. A faster wake of the fine DAC's
   bias would let the delay shrink.

Fine DAC bias wake
   The fine DAC's gate vgf carries about 14 pF (87 PMOS units of W = 2,
   L = 20 um) and is pulled to vdda in power-down. At wake its 1.5 uA feed
   slews it back over several microseconds, and then it settles with the
   diode's own time constant C/gm: 0.94 us at tt, 0.71 us at ss and 1.13 us
   at ff (operating points of sar_frontend with ideal bias). ``sar_dev``
   judges vgf settled within 0.2 mV of its level before power-down (about
   0.08 f at the balance code) at the last exit from that band. With the
   bias stand-ins ramping back over 0.45 us it read 8.54, 8.09 and 9.02 us
   at tt, ss and ff with the passive diode.
   With the delay cut to 32 clocks, slot 0 converted the spare at codes 48
   and 56 against about 40 at tt (``mismatch``, samples 1 and 2), so the
   start delay stays at 64 clocks. A wake within 1.5 us of pd_a needs vgf
   within about 0.6 mV of its level when the bias returns, or a loop that
   is faster than the diode. Attempts so far:

   1. Floating hold. With XMpu1 and XMpu2 removed and the divider opened,
      vcp floated and XMfd kept charging vgf through its cascode, 128 mV in
      3 us of power-down, and the power-down current of the block rose from
      0.008 to 0.71 uA (``sar_dev`` copy at tt). Holding vcp off as well
      leaves the feed returning before the cascode conducts, about 40 mV of
      error by estimate, and a hold drifts by leakage over a long power-down.
   2. Regulated gate. XMpcd's drain on its own node d, loaded by the 1.5 uA
      sink, drives vgf through a PMOS source follower. The capacitor on d
      that keeps the loop stable against 14 pF (1.5 to 2.2 pF) can only fall
      at the sink's 1.5 uA, the cascode gate vcp itself wakes from vdda in
      about 0.4 us, and the follower's source-gate voltage spans 0.45 V over
      the corners, which left the sink's cascode 20 mV at ss with a
      16 to 22 uA follower and put d above vgf at ff with 3 uA. The best
      variant settled in 1.42, 0.64 and 2.09 us at tt, ss and ff with about
      50 uA more in the cal path (own wake decks, nominal devices).
   3. Regulated gate with parked nodes. XMpcd's drain and the cascoded sink
      meet on node sense, which carries a 26 by 26 um MIM capacitor (Cs) and
      drives vgf through an LVT follower XMfo (W = 80, L = 0.35 um, body at
      vgf). The follower's load is the diode XMfp (LVT, W = 24, L = 1 um),
      which sets about 17 uA at every corner because it sees the same gate
      voltage as XMfd. In power-down sense and vcp are held at vssa, vgf at
      vdda, and the follower (XMfs) and vcp's diode (XMcs) are cut, so no
      node keeps charge and the state after reset is the power-down state.
      At the wake a delayed copy of pd_b lifts sense through Ck (16 by 16 um)
      to about 0.3 to 0.45 V, and XMpark holds vcp low until vcp_hold
      (XMhn, L = 10 um, on Ch) falls, so XMpcd and the unit cascodes conduct
      while vbt ramps. ``sar_dev`` read 0.97, 1.22 and 1.29 us at tt, ss and
      ff, with 16.5, 17.0 and 16.1 uA more in the cal path, a power-down
      current of 0.006, 0.006 and 0.018 uA, and crossings within 0.19 f of
      the passive diode's. A wake deck of sar_frontend with the same
      stand-ins and pd_a high from the start woke within 5 ns of a wake from
      a 3 us power-down at each corner. The loop crosses over at 0.74, 0.83
      and 0.66 MHz with 63, 68 and 61 degrees of phase margin and 9.7, 11.7
      and 9.0 dB of gain margin. The crossover is held below about 1 MHz by
      XMfd itself. The charge in its 20 um channel couples vgf into sense
      with the opposite sign to its gm, which by estimate puts a
      right-half-plane zero near 1 MHz at tt, and the path from vgf to sense
      lags 22, 19 and 28 degrees beyond its integrator at 1 MHz. A deck of
      the bias alone lost the same phase at tt with XMpcd shorted, so the
      cascode is not the cause. The rest of the wake goes to the spread of
      sense over the corners, 0.31 V at ss to 1.52 V at ff, which no single
      kick matches. At ss sense is too low for the sink's cascode, so XMsa
      sees 0.23 V against 0.32 V at tt and
      code_step_error_fine rose from 0.36 to 0.39. Removing that cascode
      instead made the sink 5% heavy at tt and moved every crossing by two
      codes. This is the fine DAC bias in sar_frontend now.

   With attempt 3 the controller starts calibration 32 clocks after pd_a
   falls. ``mismatch`` at tt converted its pairs within 0.044 and 0.164 f
   (samples 1 and 2, ``mismatch.sar_error_fine``) and judged the spare swap
   at 0.124 and 0.288 LSB, against 0.034 and 0.819 f and 0.11 to 0.28 LSB
   with 64 clocks (commit 9d1a995 against the CI run of 1f64b7a). vref_sar
   still takes 3.17, 3.74 and 2.61 us to come within 2 mV of its level (see
   "SAR path still waking at the first strobes"), but cal is reset to
   vref_sar before every bit and compared with it one clock later, so what
   a bit sees is vref_sar's movement over that clock. With the divider's
   time constant of about 1.4 us (143 kOhm against about 10 pF, by
   estimate), 2 mV of error moves it about 0.14 mV a clock, 0.007 f.

A conversion of the next pass in calibrate's record
   With the 32-clock start delay and cal_en through its synchroniser, the
   pass of ``calibrate`` ended at 33.10 us, five clocks before the hold, so
   slot 0 of the next pass started and strobed once before the hold stopped
   it, and ``measure.py`` stopped on a conversion of one strobe (clean-clone
   CI run of commit 010b5fd). The hold now comes two clocks after the pass
   ends, before the next pass's first strobe.

Start-up slower with the larger binary splitter
   With the binary splitter of attempt 4 (see "Binary sum against the units
   with mismatch"), whose stacked gates carry about four times the area,
   ``startup.settle_us`` rose from 1.06 to 1.13 us to 1.89 to 1.93 us at the
   three corners (limit 2 us, clean-clone CI run of commit 010b5fd). That
   the larger gate, charged by the mirror after the bias comes up, sets the
   slower start-up is an estimate; the fine DAC bias of attempt 3 changed in
   the same span and no run separates the two. ``tran.wake_us`` stayed at
   1.11 to 1.26 us. The row is met with 3.5% to spare at ss.

Measurement path
----------------

Comparator decisions stepped over
   ngspice stepped over the latch regeneration in one 0.3 ns step and decided
   code 39 with cal 12 mV above vref_sar. The block bench runs with
   ``trtol=1``.

Output latch state leaking into decisions
   A NAND output latch put state-dependent load on the StrongARM outputs.
   Identical inverters on both outputs now feed a NOR output latch.

Preamplifier gain below 10 at ff
   One resistor-loaded stage gave 13 at tt and less at ff. A second stage gives
   32 to 60 over corners, with its outputs crossed to keep the polarity.

Comparator loading the cal node
   A W = 32 um input pair added 70 fF to cal. It is W = 16, L = 0.25 um now.

vref_sar discharging in power-down
   Half of the vref_sar decoupling tied to vdda drew 0.44 uA at tt. All of it
   goes to vssa now, with the divider opened at the top.

Start-up
--------

Supply ramp too slow to simulate in CI
   ``startup`` ramps vdda from 0 V in 10 us with clk running and rst_n low,
   releases reset at the ramp's end with code 128 applied, and runs to 14 us.
   The first version had not finished after 30 minutes at tt, and a charge
   floor of ``chgtol=1e-12`` did not bring it under 21 minutes either (both
   runs stopped, one thread each). A later profile of the same deck (tt, one
   thread, with the seven runs of ``make seeds`` sharing the machine) took
   55 minutes: Newton needed 19 iterations a time point on average, and 26
   while vdda rose from 0.72 V (the first 4 us took 5.4). In reset the macro
   is powered down, and many of its nodes are held by leakage alone: an
   operating point of the analog macro in power-down at vdda = 1.0 V moved
   the OTA's folding and tail nodes by 0.20 V, the binary splitter's gate by
   0.47 V and the cell outputs and comparator tails by 0.19 to 0.21 V when
   gmin went from 1e-12 to 1e-9 S. A 10 GOhm shunt from every node to ground
   (``.option rshunt=1e10``, in this deck only) cut the first 7 us from
   107,374 iterations and 1,137 s to 9,981 iterations and 118 s; a gmin of
   1e-10 S in its place was no faster (stopped after 17 minutes). On a
   picofarad the shunt's time constant is 10 ms, against a 14 us record, and
   it draws 0.18 nA at 1.8 V, so the deck keeps it. The other whole-macro
   decks do not use it: by estimate, over their 6,600 circuit equations it
   would add tenths of a microampere to the power-down current that ``tran``
   measures.
   With it, ``startup.settle_us`` is 0.948, 1.088 and 0.946 us at tt, ss and
   ff (limit 2 us; ``signoff sim signoff/lamcaldac.toml startup`` at commit
   a235a1e, extracted unit array), about 13 minutes a run with the machine
   shared.

Drivers that follow the supply
   Fixed 1.8 V drivers would forward-bias the steer latches' input junctions
   while vdda ramps, which real drivers on the same supply cannot do. Scaling
   all 78 drivers by vccd with behavioural sources made the transient part of
   a 4 us ``tran`` run about 60% longer (219 s against 137 s at tt). The
   start-up bench scales only the 21 outputs that reset holds high (pd_a,
   sar_rst, the fine DAC's idle code 40, every t2 and w_0);
   ``tests/test_supply_drivers.py`` checks that list against a reset of the
   RTL in Icarus with code 128 applied. The others sit at 0 V through the
   ramp, where a fixed driver and one on vccd agree.

Powered-down nodes held by leakage (open)
   The operating point above shows that power-down leaves the summing nodes,
   the OTA's internal nodes and the cell outputs at levels that leakage sets,
   and during the ramp both outputs rise with vdda (0.53 V at vdda = 0.9 V).
   Wake and start-up both settle within their rows from there, but the
   starting levels follow leakage, and clamping the summing nodes in
   power-down would make them fixed.

Controller and co-simulation
----------------------------

ngspice hung with a 78-bit output port
   The Icarus shim of d_cosim keeps one 32-bit word a port. The wrapper has
   five output ports of at most 16 bits, in the same order as one vector.

Controller double-clocked in ngspice
   An adc_bridge with in_low below in_high reports an unknown level mid-edge,
   and Icarus counts 0 to x and x to 1 as two edges. Both thresholds are half
   the supply.

Bracketed nodes in XSPICE instances
   ngspice reads ``code[7]`` in a digital node list as an array index. The
   macro's code pins and its control nets are named without brackets.

Controller bench that could not fail
   The logic target read failures with a pattern that missed the space in
   "178600 ns", dropped vvp's status, and took the watchdog's summary for a
   finished run, so a residue saturated at 12 f gave 711 failures and an exit
   status of 0. It now keeps vvp's status, stops on the watchdog's line, on a
   missing summary and on a count of failures that differs from the failures
   described, and compares each description with the listed misses.
   ``tests/test_logic.py`` runs it on a clean copy and on two planted copies:
   the residue saturated at 12 f gives 544 failures, and a watchdog cut to
   2,000 clocks stops the bench. Both fail ``make logic``.

pd_a low while reset was held
   Reset cleared the pd synchroniser, so a macro held in reset drew its full
   current, and a reset during a clock-stopped power-down woke the analog.
   Reset now sets the whole chain, so pd_a rises as rst_n falls, with or
   without a clock, and falls six rising edges after release, as after a
   wake.

SAR bit in two clocks
   The cal node is reset for half a clock from a falling edge while fine takes
   the next trial, integrates for one whole clock between rising edges, and is
   strobed at the next rising edge. cmp is read at the falling edge after it,
   clear of the steer cells, which switch at falling edges. A two-clock copy
   of ``sar_dev`` (seed 1) moved the scan crossings by at most 0.05 fine units
   against the three-clock bit at tt, ss and ff, with 16.7 to 19.3 mV a fine
   unit on the cal node. A slot is 18 clocks.

Slot written at the swap edge
   With 18-clock slots the decision is written at the edge that swaps to the
   next slot. The spare's stand-in trim computed from the errors before that
   edge was wrong for unit 1 after every slot 0, and the controller bench
   caught it with 127 failures. The stand-in now takes the errors written at
   that edge.

SAR path still waking at the first strobes (open)
   Slot 0's strobes fall 3.8 to 4.8 us after pd_a falls. In the two-clock
   ``sar_dev`` copy (ideal bias step at the wake, seed 1) the cal node is
   still 0.72, 0.48 and 0.83 fine units low at the first strobe at tt, ss and
   ff, and within 0.03 f from 5.4 us, because vref_sar and the fine DAC's
   bias settle in 3.2 and 4.0 us. With the fine DAC rebuilt for 0.5 f of DNL
   the wake grew longer still, and the delay went back to 64 clocks (see
   "First conversion after a wake wrong at ss"). With the fine DAC bias of
   attempt 3 (see "Fine DAC bias wake") the delay is 32 clocks again and
   ``mismatch`` at tt converts its pairs within 0.164 f, but the cal level
   at the first strobes has not been measured again at the three corners.

Fine DAC dumping current into vref_sar between conversions
   The controller held sar_rst high with fine code 0 whenever no bit ran, so
   the cell in the cal path drew about 2.4 uA through the reset switch from
   vref_sar, its own divider tap (0.76 V at tt in the code-128 fixture). The
   controller now idles fine at the balance code 40, where the fine DAC
   cancels the cell, and the code-128 fixture of the small-signal decks does
   the same.

Tiny time steps at every clock edge
   Giving the co-simulation's inputs 1 ps of delay, to place the controller's
   outputs 2 ns after the clk pin, forced a breakpoint 1 ps after every clock
   crossing. The inputs now take 0.5 ns and the controller 1 ns, which with
   half of the 1 ns output edge still crosses mid-supply 2 ns after the pin.

Bus ports in xschem netlists
   xschem joins a bus port's bits with commas on the ``.subckt`` line, which
   ngspice takes as one node. The build splits them after netlisting.

Controller flow
---------------

The ``flow`` bench (``benches/flow.py``) takes ``lamcaldac_ctrl`` through the
stock OpenROAD-flow-scripts flow in ``$FLOW_HOME`` for sky130hd, and reads the
routed design at the slow and fast corners. It copies the RTL and the files of
``benches/flow/`` (``config.mk``, the SDC, two hook scripts and the readout
script ``slack.tcl``) into a run
folder, which is the bench's own folder under ``signoff`` or a new folder in
/tmp when you run ``python3 benches/flow.py`` by hand, and runs each stage with
``make`` and the flow's own Makefile there. Nothing is written into
``$FLOW_HOME`` or the repository. The bench prints each stage as it starts, and
the make output of each stage goes to ``make_STAGE.log`` in the run folder.

The settings that differ from the flow's defaults are these:

Front end
   ``SYNTH_HDL_FRONTEND = slang``, because the default Verilog front end
   rejects the controller's SystemVerilog. The bench runs make with
   ``TMPDIR=/tmp``, because Yosys's abc hangs where TMPDIR is long.

Corners
   ``CORNERS = slow fast`` with the PDK's sky130_fd_sc_hd Liberty at
   ``ss_n40C_1v60`` and ``ff_100C_1v95``, the nearest views to the macro's
   corners. The flow otherwise times and repairs at tt alone.

Clock and derate
   A 100 ns clock on clk, and ``set_timing_derate -early 0.95`` and
   ``-late 1.05`` on every delay.

Port delays
   The delays follow the Ports table, counted from the rising edge at the
   clk pin. The steer outputs must settle before the falling edge, at which
   the steer latches pass them, and must not change within 2 ns of the
   rising edge, because the latches close up to 1.3 ns after it. Note that
   the 2 ns is a negative minimum output delay: a positive one checks
   nothing. pd and rst_n enter only synchronisers, so they keep a setup
   bound and have no hold check.

   .. list-table::
      :header-rows: 1

      * - Ports
        - Maximum delay, ns
        - Minimum delay, ns
      * - code, cal_en, cmp (inputs)
        - 20
        - 0
      * - pd, rst_n (inputs)
        - 0
        - no hold check
      * - d, w, t1, t2, b (steer outputs)
        - 50
        - -2.0
      * - fine, sar_rst, strobe, pd_a, pass_done (outputs)
        - 20
        - 0

Hold margin
   ``HOLD_SLACK_MARGIN = 0.3``. A trial run with 0.1 ns left the routed hold
   slack at 0.07 ns at the fast corner.

Timing repair after the tree
   ``SKIP_CTS_REPAIR_TIMING = 1``, and ``POST_CTS_TCL`` runs
   ``benches/flow/post_cts.tcl``, which reads the SDC again with the clock
   propagated before it repairs and legalises. Repair then sees the tree's
   latency. The stage drops ``SDC_FILE``, so the path is passed as
   ``CONTROLLER_SDC``.

conb_1 padding
   ``benches/flow/padding.tcl`` gives ``sky130_fd_sc_hd__conb_1`` one free
   site on each side before every legalisation (the ``PRE_*_TCL`` hooks of
   detailed placement, placement repair, clock tree and global route),
   because conb_1 beside some cells breaks npc.2 in the GDS.

Threads
   ``NUM_CORES = 2``, so that the flow runs beside the other benches.

The bench reads ``6_final.odb`` with ``6_final.spef`` in openroad, reads the
SDC again over the flow's copy, and takes each corner's worst slack from
``report_checks -path_delay max`` (or ``min``) ``-scenes slow`` (or ``fast``)
``-format slack_only``, over every path group. ``report_worst_slack -corner``
stops with STA-0562 in this OpenROAD. ``flow.violations`` is
``detailedroute__route__drc_errors`` from ``5_2_route.json`` plus the nets
listed in ``drt_antennas.log``, whose count must equal the last antenna check
in the route log. A missing report, a line that cannot be read or a failed
stage stops the bench with an error.

The figures below are from one run of the bench at commit 4c04f12 on
2026-12-21 (``signoff sim signoff/lamcaldac.toml flow --corner
tt_025C_1v80``, two cores). The flow took 17.7 minutes, 15.2 of them in
routing. Synthesis gave 1,861 cells with 286 registers, and the routed block
has 2,377 cells (taps, fillers and decaps left out) on a die of 210.4 by
210.4 um.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow (``ss_n40C_1v60``)
     - fast (``ff_100C_1v95``)
   * - worst setup slack, ns
     - 15.46
     - 29.07
   * - worst hold slack, ns
     - 0.93
     - 0.30
   * - worst hold slack at the steer outputs, ns
     -
     - 0.46
   * - routing DRC errors
     - 0
     -
   * - antenna violations
     - 0
     -

The clock tree reaches all 286 registers through 36 buffers, three on every
path, and its setup skew at the finish is 0.20 ns. After the tree, 156
endpoints missed hold at the fast corner by up to 1.30 ns, the worst of
them at the steer outputs, and the repair after the tree added 160 hold
buffers. The repair at global routing found no hold miss. The worst setup
path runs from the SAR code registers, clocked on the falling edge, to REF,
so it has half a clock. Note that ``report_checks`` prints slack to 10 ps,
and ``6_report.json`` gives 0.296 ns for the same hold.

Slack groups with spaces in their names
   With the clock gate and the asynchronous resets of the finished
   controller, ``report_checks`` prints three path groups, ``clk``,
   ``gated clock`` and ``asynchronous``, and the readout stopped at the
   second one's name (flow bench in the clean-clone CI run of commit
   010b5fd). The readout now takes the last word of each line as its slack
   and still stops on a line it cannot read. Read from that run's report,
   the routed controller has 14.08 ns of setup slack at slow and 28.72 ns at
   fast (``clk``), and 0.62 ns of hold slack at slow and 0.29 ns at fast,
   where the asynchronous-reset removal check and ``clk`` both read 0.29 ns.
   The clock-gate enable checks read 46.27 and 1.90 ns at slow and 48.93
   and 0.61 ns at fast. Routing took 27 minutes on two threads beside the
   rest of CI.

Controller
----------

The logic bench read back every register after reset before it tested
aborts in slot 0, and with the 32-clock start delay that read-back outlasted
the delay, so slot 0 ran to its end first and the bench's check that REF was
still unset failed. The bench now holds cal_en low through the read-back.

The controller of commit 4d5c98c lacked the parts that review findings 27 and
29 to 32, 45 and 52 ask for. Each is built as below, and the logic bench
(``logic``) checks it through the controller's ports against vectors that
``model/vectors.py`` writes from ``model/calibration.py``.

Errors stored relative to REF (finding 32)
   A unit's error was its code less the REF of its pass, and the spare's was
   taken against the new REF, so a REF move of 1 f put the stand-in 2.5 f
   off. The controller now stores absolute codes in quarters: 4 m + 16 (t' -
   t) for a unit and 4 m for the spare, both 160 after reset. At the first
   spare measurement after reset, where REF is set, every unit error is set
   to that REF, so units not yet measured count as sitting at it. The
   arithmetic is that of the model's ``Controller``, and the bench checks the
   SAR code, REF, the written trim and the spare's stand-in of every slot
   write against the model's sequence.

Aborts restarting the pass (findings 27 and 52)
   An abort on pd or cal_en restarted the pass at slot 0, so periodic aborts
   never reached units 14 and 15 or the REF servo. The aborted slot now runs
   again from its start when calibration resumes, and the residue and every
   write before it stay, so the sequence of slot writes is that of a run
   without aborts. With cal_en low for 0.5 us every 25 us the bench completed
   14 passes at about 30.6 us each (28.8 us without aborts), and with pd high
   for 2 us every 30 us two passes at 39 us each. Every pass wrote units 14
   and 15, and REF moved at the ends of passes wherever the model moves it.

cal_en not synchronised (finding 31)
   cal_en now passes two flops, as pd does. Calibration stops on the third
   rising edge after cal_en falls and restarts the aborted slot on the third
   after it rises. A slot whose cal_en falls in its last two clocks is still
   written, because the second flop passes the change only after the write
   edge, as with pd.

Controller clocked in power-down (findings 29 and 45)
   The calibration engine and the cell controls run on a clock gated by
   !pd_a, made of a latch that is open while clk is low and an AND gate. The
   trims, stored errors, spare trim and REF run on a second gate of the same
   kind, enabled by !pd_a or we, so they take a port write in power-down and
   are otherwise stopped there. The reset, pd and cal_en synchronisers, pd_a,
   the control and status registers and rdata, about 25 flops, stay on the
   free clock, so the macro still wakes after reset. Yosys (``read_slang``,
   ``synth``) takes the gates as two latches among 337 flops. The OpenROAD
   flow has not been run on the gated controller yet.

Register port (finding 45)
   The port of the README's register table is built with registered rdata.
   Trims and REF take a write only while the calibration hold is set or the
   synchronised cal_en is low, which is also when the engine writes nothing,
   so a port write and a slot write never meet. Any other write to them is
   ignored and sets a status bit that stays until status is read. A trim
   write moves the unit's stored error by 16 quarters a step, so the error
   stays that of the cell at its new trim and the stand-in follows it. A REF
   written after reset counts as set, so the first spare measurement keeps
   it rather than overwriting what the host restored. The port also lets
   ``mismatch`` write unit 1's trim, as finding 51 asks, which that bench
   does not do yet.

Logic bench
   ``tb/run_logic.sh`` writes the vectors, compiles ``tb/ctrl_tb.sv`` with
   Icarus, runs it and prints ``failures`` and ``reset_unknowns``. The bench
   drives only the controller's ports and answers each strobe from the
   decision table of the cell that w puts in the cal path, at the trim that
   t1 and t2 show. A reference model of the controller's timing and stored
   state, stepped from the inputs alone, gives every output after every
   rising edge, including rdata and the frozen outputs in power-down. The
   die of the vectors (seed 325) sets REF from a spare 4 codes below the
   balance code, moves the servo in passes 1 to 5, drives a SAR code to 63
   in the first pass only and saturates the residue. The bench covers pd
   and cal_en at every clock of slot 0 before REF is set, of slot 15 and of
   a middle slot, periodic aborts, a reset in mid-pass, a servo held for one
   pass, two patterns written to every trim and REF and read back, writes
   refused while calibration runs, a trim write moving its unit's stand-in,
   and writes during reset and in power-down read back after the wake. It
   starts with reset held and every other input unknown, and tests outputs
   for unknown bits with a reduction XOR, because Icarus 13's ``$isunknown``
   reported the known 86-bit concatenation of the outputs as unknown. On the
   controller of this section it made 15,360 checks over 421 slot writes
   with no failure, and no output bit of 86 was unknown in reset; a run
   takes about 4 s. Of 22 small edits of the controller (the residue's
   sign, a restart at slot 0, cal_en unsynchronised, relative errors, no
   clock gate, the port's rules, the status bits, the start delay one clock
   short and others) it caught 21. The one it passed lets writes through
   during reset, where the registers are held in reset anyway. The planted
   fault ``tests/cases/fault_logic_residue_sign.patch`` gives
   19,886 failures, and ``signoff run`` with that patch as a ``[[fault]]`` fails
   row ``logic_bench`` where the clean tree meets it.

Co-simulation wrapper
   The wrapper's input vector grew to 27 bits and a sixth output port
   carries rdata, so no port is wider than 32 bits. The wrapper's comment
   gives the order of both vectors. The decks drive we, addr
   and wdata low from the stimulus files through the same bridges and
   1 kOhm sources as the other controls, and rdata leaves through the
   output bridges into 5 fF. The figures before and after, at tt (``signoff
   sim``, commit 4d5c98c against this section's controller):

   .. list-table::
      :header-rows: 1

      * - Figure
        - Before
        - After
      * - ``cosim.swap_us``
        - 8.95191
        - 8.95196
      * - ``cosim.rst_duty``
        - 0.624944
        - 0.625147
      * - ``cosim.first_trial_us``, ``code_bits``, ``flags_high``
        - 0.0015, 5, 0
        - 0.0015, 5, 0
      * - ``mismatch.sar_error_fine``, samples 1 and 2
        - 0.0337, 0.8193
        - 0.0349, 0.8207
      * - ``mismatch.swap_lsb``, samples 1 and 2
        - 0.2856, 0.1233
        - 0.2856, 0.1233

   ``cosim_dev`` runs with a 1 ns step, and its swap moved by 0.05 ns and
   the reset duty by 0.03%, both within that step. ``mismatch`` converted
   the same codes as before (44 and 42 on sample 1, 40 and 38 on sample 2),
   the converted cells' currents moved by 0.1 nA at most, and
   ``sar_error_fine`` by 0.0014 f at most, against a code step of 1 f. The
   cell controls now launch from the gated clock, which in the RTL adds no
   delay, so the co-simulated outputs still cross mid-supply 2 ns after the
   clk pin (finding 30). ``tran`` at tt printed the same figures before and
   after to every printed digit (settling 13.46 and 49.11 ns, conversion
   error 0.142 LSB, power-down 0.243 and 0.342 uA, wake 1.146 us, 2 trims
   moved and none changed over the power-down). ``startup`` at tt, which
   runs the copy of the top with its reset-high drivers on vccd, settled in
   1.108 us (limit 2 us).

Crossed corners
---------------

Each block's shortest bench was run once outside CI at the crossings that the
specification's ranges allow, on the one-segment array with the rebuilt
output stage (the circuits of commit 72bf760; ``signoff sim`` with ``--at`` for
supply and temperature, and a copy of the configuration with the passives'
corners swapped for the last two columns). All figures are from schematics
with the unit array extracted, nominal devices, and name the bench.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - ss, 1.98 V, 85 C
     - ff, 1.62 V, -40 C
     - ff, 1.62 V, 85 C
     - ss, R and C low
     - ff, R and C high
     - ss, 1.62 V, 85 C
   * - carry error, LSB (``tracking``)
     - 0.0089
     - 0.0244
     - 0.0107
     - 0.0322
     - 0.0013
     - 0.0119
   * - trim step, f (``tracking``)
     - 4.026 to 4.027
     - 3.953 to 3.954
     - 3.831 to 3.832
     - 3.934 to 3.935
     - 3.918 to 3.919
     - 3.864 to 3.865
   * - DM / CM phase margin, deg (``loops``)
     - 85.7 / 83.7
     - 70.8 / 72.5
     - 69.8 / 73.1
     - 68.1 / 69.7
     - 87.3 / 84.4
     - 82.5 / 80.6
   * - bow, LSB (``stage``)
     - 0.0029
     - 0.0015
     - 0.0023
     - 0.0020
     - 0.0029
     - 0.0014
   * - DC gain, dB (``stage``)
     - 68.9
     - 67.6
     - 61.9
     - 68.7
     - 65.3
     - 67.3
   * - common-mode offset, mV (``stage``)
     - -0.25
     - -2.36
     - -3.0
     - +1.31
     - -3.37
     - +0.28
   * - common-mode loop gain, dB (``stage``)
     - 77.6
     - 79.3
     - 75.2
     - 80.2
     - 75.9
     - 76.6
   * - smallest vds - vdsat, mV (``stage``)
     - 134.3
     - 92.8
     - 70.7
     - 77.9
     - 93.5
     - 75.4
   * - SAR crossing of a balanced cell, f (``sar_dev``)
     - 39.18
     - 40.09
     - 38.55
     - 41.25
     - 37.92
     - 39.84
   * - preamplifier gain (``sar_dev``)
     - 57.9
     - 55.0
     - 35.6
     - 54.1
     - 54.3
     - 45.8
   * - worst cascode-drain dip at a switch edge, mV (``steer_dev``)
     - -105
     - -120
     - -94
     - -105
     - -94
     - -101

The last column was added later, on the bias of commit b4f32d1 with the
binary array of attempt 1 and cm_source's resized M5 and M6 (``tracking``,
``loops`` and ``stage``); ``sar_dev`` and ``steer_dev`` there ran at commit
b4f32d1. At this crossing ``tran`` (commit b4f32d1, before the binary array
and cm_source changed) settles the full-scale step in 73.6 ns and the
127-to-128 step in 19.4 ns, converts the boundary sequence within 0.217 LSB,
dips the summing nodes by 291 mV and wakes in 1.216 us, against 71.1 ns,
17.0 ns, 0.221 LSB, 269 mV and 1.219 us at ss, -40 C in the same commit.

Every row that the specification and the project hold at the signed corners
also holds at these crossings. ``sar_dev`` reports one failure at every
crossing, as at ss, -40 C, 1.62 V: the fine DAC's bias gate does not settle
within the bench's wake window (see "First conversion after a wake wrong at
ss"). That is covered in the whole macro by the 64-clock start delay. The
steer cell's switching dip is open under "Cal return dip".

Ten mismatch seeds
------------------

``make seeds`` ran ``calibrate`` and ``mismatch`` at ten samples at tt and
``mismatch`` at ten samples at ss, at commit 1f3b92d (extracted unit array,
one thread a run; its two ``signoff sim`` commands ran side by side with six
and two runs at a time, and a calibrate run took 33 to 37 minutes and a
mismatch run 8 to 10 with the machine shared). Samples 1 and 2 are the two
that CI runs. Every run finished; nothing failed. The record of commit
58c15d8, before the units lost their trim latches, is replaced here, because
the samples are other dies since then (see "Dies after the change").

.. table generated by doc/seeds_table.py from make seeds at commit 1f3b92d

.. list-table::
   :header-rows: 1

   * - seed
     - raw INL, LSB (tt)
     - calibrated INL, LSB (tt)
     - against the arithmetic, LSB (tt)
     - trim mismatches (tt)
     - sar_error_fine, f (tt)
     - swap_lsb, LSB (tt)
     - sar_error_fine, f (ss)
     - swap_lsb, LSB (ss)
     - binary after the pass, % of 15/16 unit (tt)
     - calibrated INL with an exact binary segment, LSB (tt)
   * - 1
     - 0.147
     - 0.18
     - 0.018
     - 0
     - 0.109
     - 0.22
     - 0.391
     - 0.259
     - -0.66
     - 0.106
   * - 2
     - 0.13
     - 0.238
     - 0.00711
     - 0
     - 0.928
     - 0.171
     - 0.616
     - 0.198
     - +0.04
     - 0.234
   * - 3
     - 0.218
     - 0.224
     - 0.0186
     - 0
     - 0.301
     - 0.112
     - 0.456
     - 0.128
     - -0.56
     - 0.154
   * - 4
     - 0.23
     - 0.159
     - 0.0349
     - 0
     - 0.543
     - 0.131
     - 0.348
     - 0.153
     - +0.32
     - 0.145
   * - 5
     - 0.268
     - 0.219
     - 0.00559
     - 0
     - 0.129
     - 0.234
     - 0.664
     - 0.275
     - +0.19
     - 0.199
   * - 6
     - 0.226
     - 0.146
     - 0.0458
     - 0
     - 0.401
     - 0.137
     - 0.294
     - 0.159
     - -0.21
     - 0.160
   * - 7
     - 0.315
     - 0.166
     - 0.0244
     - 0
     - 0.604
     - 0.143
     - 0.23
     - 0.165
     - -0.96
     - 0.093
   * - 8
     - 0.215
     - 0.172
     - 0.00791
     - 0
     - 0.225
     - 0.169
     - 0.273
     - 0.195
     - -0.88
     - 0.135
   * - 9
     - 0.193
     - 0.104
     - 0.0125
     - 0
     - 0.0743
     - 0.144
     - 0.258
     - 0.166
     - -0.50
     - 0.138
   * - 10
     - 0.21
     - 0.317
     - 0.013
     - 0
     - 0.68
     - 0.217
     - 0.0604
     - 0.253
     - -1.20
     - 0.159

On every seed the controller's trims are those that the arithmetic picks
from the same codes, and the calibrated INL is within 0.046 LSB of what the
arithmetic predicts from the same sample's currents (row limit 0.05, seed 6).
The pass lowers the INL on six seeds and raises it on
four: seed 1 from 0.147 to 0.180, seed 2 from 0.130 to 0.238, seed 3 from
0.218 to 0.224 and seed 10 from 0.210 to 0.317 LSB, the worst calibrated
figure and under the 0.5 LSB limit. With the binary sum at exactly 15/16 of
the calibrated mean unit the ten seeds would lie between 0.093 and 0.234 LSB.
The untrimmed binary segment sits between -1.20% and +0.32% of 15/16 of the
mean unit after the pass (see "Binary sum against the units with
mismatch"), and on seed 10 it doubles the calibrated figure (0.317
against 0.159 LSB). On seed 2 it is not: the units read 37.9 codes on
average against the spare's 40, from which REF is set, so the residue
reaches a whole step at unit 14 and moves its trim, which raises code 255
by a quarter LSB and so tilts the endpoint line, to -0.238 LSB at boundary
13. ``mismatch`` now converts two cells a
run, so ``mismatch.sar_error_fine`` takes one pair where the record of
58c15d8 took the worst of six. It stays between 0.07 and 0.93 f at tt and
0.06 and 0.66 f at ss (limit 2 f), and ``mismatch.swap_lsb`` between 0.11
and 0.28 LSB (limit 1 LSB).

Calibration model
-----------------

The model (``model/``) reads like the calibration itself. ``model/blocks.py``
simulates the blocks at the bench's corner through the sign-off header and
netlist: 192 separate unit cells (twelve extracted unit arrays) at trims 0 to
3, sixteen ``binary_array`` and eight ``sar_frontend`` copies on the same bias,
eight comparators balanced at the corner and 10 C above with the input noise
of one, and the output stage swept over the whole differential current.
``model/dies.py`` draws 1000 dies from the means and sigmas of those copies
and converts their cells with the fine DAC's own weights, the comparator's
offset and its drift. ``model/run.py`` calibrates the dies from reset for
three passes with the controller's arithmetic (``model/calibration.py``, in
quarter fine units as the RTL keeps it), then scores every rotation state of
pass 4, of pass 5 after a REF move, and of pass 6, the first after a wake
with REF kept and 10 C of drift. The temperature walks 1 C between passes.

Fine DAC bits drawn apart
   The first cut gave every bit of the fine DAC its own sigma from the eight
   copies, about 1% of each bit, which put about 0.3 f of DNL at its carries
   and made calibration look worse than none. Most of that spread is common
   to a copy's bits, because the copy's diode sets its scale (0.90% sigma,
   ``model`` at tt, sample 1); about that scale the bits vary by 0.17 to
   1.4% of their own size. The model now draws the scale and the bits apart.

Block sweeps that converge only with gmin stepping
   One deck with the units, binary and front-end copies took 300 s, because
   each of its seven DC points fell back to dynamic gmin stepping. A plain
   operating point of the bias alone, of one ``binary_array`` and of one
   ``sar_frontend`` each needs it too. A 1 TOhm shunt on every node
   (``rshunt``, under a picoampere at these voltages) lets the bias and the
   units converge in 21 iterations, but not the other two. The units, the
   binary copies (one operating point) and the fine DAC copies (seven DC
   points) now have a deck each. The reference mirror and bias come first
   in every deck, so all draw the same bias (vbn, vbnc and vbt equal to
   seven digits in two of them). A DC sweep of the comparators through their latch took 0.75 s a
   point, so each preamplifier is balanced by five secant steps of operating
   points instead. The output stage needs gmin stepping at every point as
   well, so it is swept in 33 points and read through a cubic spline.

A REF move of a whole fine unit
   Forcing REF down one fine unit, the servo's largest step, before pass 5
   put the worst die at 0.55 LSB (tt, sample 1). Units re-trimmed early in
   the pass already follow the new REF and the rest do not, which bows the
   transfer by up to k(15 - k)/15 fine units with k units done, 3.75 f at
   mid-pass. The model now lets the servo move REF and forces its smallest
   step, a quarter, only on the dies where it moved nothing (it moved REF on
   77 of the 1000 dies at ss, sample 1). A move of a whole fine unit happens
   only when the trim sum is 30 or more (or 15 or less), after a large drift.

Worst die against the row (open)
   With the circuits of commit c144ea4 (the binary array before attempt 4 and
   the fine DAC bias before attempt 3), the worst of 1000 dies
   read 0.492 and 0.521 LSB at tt (samples 1 and 2), 0.497 LSB at ss
   (sample 1) and 0.472 and 0.467 LSB at ff, against the 0.5 of
   ``model_inl`` (``model`` bench runs of the model at commits 075d95b and
   80def36). The breakdown puts most of the worst die's error under SAR
   quantisation against an exact SAR. Reading that die shows why: a unit's
   trim changes from pass to pass, because the residue restarts at slot 0
   and each pass re-decides with the codes it sees, so a scored state mixes
   units re-trimmed in this pass with units from the last, each chain within
   about 2 f of its own target, and the spare's stand-in adds up to 2 f. The
   exact SAR picks other trims, so the split between residue bound and SAR
   quantisation compares two chains. In the clean-clone CI run of commit
   010b5fd, with the circuits of this revision, the worst die read 0.475 and
   0.515 LSB at tt, 0.528 and 0.474 LSB at ss and 0.484 and 0.460 LSB at ff
   (samples 1 and 2). Holding a unit's trim while its error stays within a
   band was tried in a copy of the model's arithmetic alone, on the block
   simulations of that run at tt, sample 2: a band of 10 quarter fine units
   gave 0.475 LSB and one of 12 gave 0.547 LSB, against 0.515 LSB with the
   controller's rounding, so a band does not clearly help. This is a reading
   of the model, not a design attempt; the RTL is unchanged, and the row
   stands in ``signoff/pending``.

Logic vectors that lost their cases
   Drawing the fine DAC's scale apart from its bits changed every draw of
   the model, so the die behind the logic bench's vectors no longer brought
   a SAR code to 0 or 63 in some passes and the vector writer stopped, as
   its coverage check requires. The writer now uses the first seed whose die
   meets every case the bench needs (seed 30, found by running the check
   over seeds).

A test case that did not hold
   The model's first test of a drawn die set asked that calibration lower
   the median die's INL at the design's 0.5% unit sigma. It does not: the
   worst of a die's 48 rotation states reads 0.32 LSB at the median against
   0.26 LSB in the one raw state (200 dies). The case stays as a listed miss
   (``xfail``), and a second case at 1.2% unit sigma asks for a median 30%
   lower after calibration.

Model against transistors
   ``agree`` first swept the analog macro's codes and elements with DC
   sweeps, but every point fell back to gmin stepping (47 points in 12
   minutes). It now holds no element, each element alone and then each of
   the 256 codes in turn for 60 ns in one transient, the cell controls coming
   from a d_source through bridges with 1 ns edges, and reads the output 5 ns
   before each change. No step is then larger than two cells, and in a run
   with 200 ns holds the output was within 1 uV of its settled level 45 ns
   after each change (0.0005 LSB) and within 0.1 uV of a run with a
   relative tolerance ten times tighter, so the default tolerances are kept. An
   element's current is half the output change from no element to that
   element alone. In the clean-clone CI run of commit 010b5fd, with 100 ns
   holds, the largest difference from the model over the codes was 0.0025
   and 0.0017 LSB on samples 1 and 2, against 0.15, with 0.373 LSB of INL
   on the transistors of sample 1 at reset trims; a run took 12 minutes.
   With 60 ns holds it was 0.0026 and 0.0034 LSB (``signoff sim`` of
   ``agree`` at tt, commit 5d82073), about 7.5 minutes a run.

Simulation time
---------------

In the first build a whole-macro transient took about 32 ms a time point with about 1,050 time
points per simulated microsecond at tt (2 us of the ``tran`` deck, one
thread), and ngspice spent about 66 s expanding the kit's subcircuits before
it starts. ``.option klu`` cut the transient part by about 12%. Raising
``trtol`` to 10 changed nothing, ``method=gear`` added 30% more time points,
and ``reltol=2e-3`` removed 17% of them. A charge floor of ``chgtol=1e-12``
halved the time points and kept settled outputs within 1 uV, but it let the
simulator step across the comparator's regeneration: ``mismatch.sar_error_fine``
rose from 0.02 and 0.67 to 5.1 and 5.6 fine units at tt on seeds 1 and 2, and
``chgtol=1e-13`` still gave 18.9 on seed 1. The whole-macro benches keep the
default tolerances with KLU.

Parallel devices as one instance
   The kit's device subcircuits carry their own binned models with the
   instance's mismatch, so every MOSFET instance copies them: setting up a
   deck grew with the square of the instance count (14 s for 700 plain
   nfet_01v8 instances and 50 s for 1,400, with ngspice's model check on),
   and each instance adds the body-resistance and series-resistance
   nodes of ``rbodymod = 1``. The devices that sit in parallel with equal
   terminals are now one instance with ``mult`` (the kit scales each
   instance's mismatch by 1/sqrt(mult), so the statistics are those of the
   separate devices): bias 39 to 21, binary_array 140 to 24 and sar_frontend
   191 to 76 transistors, 1,414 to 1,165 in the macro. The netlists before
   and after have equal device counts on every net, size and model. On 2 us
   of ``tran`` at tt (one thread) the time points stayed at 2,401 and the
   iterations at 8,342, the equations fell from 7,879 to 6,634 and the
   transient time from 85.5 to 68.6 s (-20%).

Where the time points go
   In a whole-macro run about 48 of the roughly 103 time points of each
   100 ns clock period fall within 5 ns after each clock edge, at steps of
   20 to 40 ps, while the clock buffer, the 20 steer latches and the
   controller's 2 ns outputs switch (``calibrate``, tt, 1 to 7 us). The clock
   buffer and the 20 steer cells alone take about 20 points an edge, and a
   final clock stage of W = 2 and 1 um in place of 6 and 3 um saved only 5 of
   62 points a period. A clock without breakpoints (a behavioural source,
   vdd/2 (1 + tanh(40 sin(2 pi f t)))) gave 31% fewer accepted time points
   on 9.1 us of ``calibrate`` at tt but 40% more iterations a point, 11% less
   time in all; it is not used, because its edge is about 0.9 ns against the
   bench's 0.5 ns and the saving is small. ``method=gear`` took 30% longer
   again (706 s against 545 s on the same 9.1 us).

Device bypass
   Three quarters of a whole-macro run is spent evaluating the devices
   (``rusage``: 303 of 405 s of transient on 9.1 us of ``calibrate`` at tt),
   and ngspice 45 starts with device bypass off. With ``.option bypass=1`` a
   device whose terminal voltages moved less than the tolerances keeps its
   last evaluation. On the same 9.1 us the transient took 413 s against
   486 s (eight runs sharing the machine), but the SAR lost accuracy:
   ``mismatch`` at tt converted the spare at code 40 in place of 38 on seed 1,
   ``mismatch.sar_error_fine`` rose from 0.41 to 1.97 fine units (limit 2),
   and the four converted cells' currents came out 0.005 to 0.014 uA lower
   on both seeds. Bypass is
   not used. ``itl4`` at 6 or 20 in place of 10 gave exactly the same 48,895
   iterations, so no time point is lost to a Newton iteration that fails to
   converge. The 25% of time points that are rejected are all rejected on
   truncation error.

CPU time of each bench
----------------------

Each figure is the wall time of one run (one thread, two for the flow) from
its deck to the end of its log in the clean-clone CI run of commit 010b5fd,
``time bash .ci/run`` with 8 cores: 59.6 minutes of wall time and 302.7
CPU-minutes (user), against the 30 minutes and 100 CPU-minutes aimed at, so
both budgets are missed. On 2 cores the same run would take about 151
minutes (the CPU time over two, longer than the longest chain of runs, a
``calibrate`` run of 36 minutes), over CI's limit of 120. The model, agree
and flow benches and the two new planted faults added about 80
CPU-minutes; the 32-clock start delay took ``mismatch`` from 60 to 43
CPU-minutes and ``calibrate`` from 77 to 71. That run's ``calibrate`` and
``flow`` ended in errors that later commits mend (see "A conversion of the
next pass in calibrate's record" and "Slack groups with spaces in their
names"), which changes neither's running time. ``agree`` ran with 100 ns
holds there; it now holds 60 ns. The clean-clone CI run of commit 393dc0f,
with both mended and 60 ns holds, took 55.5 minutes and 281.9 CPU-minutes
(about 141 minutes on 2 cores), with every row met but ``model_inl`` and
every planted fault caught. The clean-clone CI run of commit 8456885, with
the same circuits, benches and model (its changes since 393dc0f are in
documents, tests and one unused import), took 46.0 minutes and 241.9
CPU-minutes (238.8 user, 3.1 system), with the same rows met and missed. That is still over the 30
minutes and 100 CPU-minutes aimed at, and about 121 minutes on 2 cores, over
CI's 120. Its two ``calibrate`` runs wrote their folders over about 32
minutes each and its ``flow`` over about 20, read from the files' times; the
table below is not remade from it.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated
     - Runs
     - Seconds a run
     - CPU-minutes in all
   * - ``calibrate``
     - 35.6 us transient
     - 2
     - 2,113 to 2,142
     - 71
   * - ``tran``
     - 24 us transient
     - 3
     - 1,132 to 1,176
     - 58
   * - ``flow``
     - the controller through the OpenROAD flow, two threads
     - 1
     - 1,640
     - 27 of wall time
   * - ``mismatch``
     - 8.2 us transient
     - 6
     - 407 to 471
     - 43
   * - ``agree``
     - 27.6 us transient of the analog macro (16.6 us since)
     - 2
     - 710 to 719
     - 24
   * - ``startup``
     - 13 us transient, supply ramp
     - 3
     - 287 to 297
     - 15
   * - ``model``
     - operating points and DC sweeps of the blocks, 1000 dies
     - 6
     - 113 to 154
     - 14
   * - ``stage``
     - operating points and .ac
     - 3
     - 98 to 252
     - 8
   * - ``loops``, ``psrr``, ``noise``, ``tracking``, ``logic``
     - .ac, .noise, operating points, Icarus
     - 46
     - 2 to 61
     - 7
   * - the planted faults (``model``, ``loops``, ``logic``)
     - as their benches
     - 10
     - 5 to 157
     - 17
   * - ``units`` (unit_array)
     - operating points
     - 30
     - 1 to 2
     - 1

On 8 cores the ``calibrate`` runs start first and end after about 36
minutes; the flow started 16 minutes in and routed for 27, and the planted
faults ran last. Most of a whole-macro run's time points sit at the clock edges (see
"Where the time points go"), and three quarters of each point goes into
evaluating the 985 transistors, so what is left to cut is transistors that
switch at the edges and simulated time. The attempts so far, with what each
gave:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
     - Kept
   * - Binary steer cells of their own (980 to 712 steer transistors)
     - see "Binary steer cells with tied-off latches"
     - yes
   * - A SAR bit in two clocks, 18-clock slots
     - ``calibrate`` 49 to 40.1 us simulated
     - yes
   * - Parallel devices as one instance (``mult``)
     - about -9% on ``calibrate`` and ``mismatch`` and -7% on ``tran`` in CI
     - yes
   * - Units without trim latches (1,165 to 985 transistors)
     - -11% on 9.1 us of ``calibrate``
     - yes
   * - ``mismatch`` converts the two cells that the bench table asks for
     - 14.6 to 11 us simulated
     - yes
   * - ``chgtol`` 1e-12 or 1e-13, ``reltol`` 2e-3
     - ``chgtol``: half the time points, but the SAR codes no longer follow
       the currents; ``reltol``: 17% fewer time points from a looser
       tolerance
     - no
   * - ``trtol`` 10, ``itl4`` 6 or 20
     - no change
     - no
   * - ``method=gear``
     - +30%
     - no
   * - Device bypass
     - -15%, but the SAR codes moved (see "Device bypass")
     - no
   * - Clock without breakpoints
     - -11%, with a 0.9 ns edge against the bench's 0.5 ns
     - no
   * - Slower final clock stage
     - 5 of 62 points a period
     - no
   * - 10 GOhm shunt on every node
     - no change outside the start-up ramp
     - no (``startup`` only)
   * - One clock a boundary code in ``calibrate``'s readouts, code 0 with
       the hold
     - 40.1 to 38.2 us simulated; the calibrated INL still equals its
       prediction within 0.010 and 0.018 LSB
     - yes
   * - ``startup`` ends at 13 us
     - 14 to 13 us simulated, settling 1.06 to 1.13 us
     - yes
   * - 32-clock start delay, first try
     - 3.2 us off ``mismatch``, ``tran`` and ``calibrate``, but slot 0
       converted the spare 8 and 16 codes high at tt (see "Fine DAC bias
       wake")
     - no, waits for the fine DAC bias
   * - 32-clock start delay with the regulated fine DAC bias
     - ``mismatch`` 11 to 8.2 us simulated (60 to 43 CPU-minutes),
       ``calibrate`` 38.2 to 35.6 us (77 to 71); ``tran`` starts its
       calibration on cal_en, so it is unchanged
     - yes
   * - ``agree`` holds of 60 ns in place of 100 ns
     - 27.6 to 16.6 us simulated, about 12 to 7.5 minutes a run, with the
       largest difference from the model 0.0026 and 0.0034 LSB against
       0.0025 and 0.0017
     - yes
   * - The model's block decks split, the binary copies at one operating
       point
     - the seven DC points that need gmin stepping no longer carry the
       sixteen binary copies; not timed on its own
     - yes
   * - Clock edges of 1 ns in place of 0.5 ns
     - 10,280 against 10,206 time points and the same time on 9 us of
       ``mismatch`` at tt
     - no

What is left to cut is in the whole-macro transients (``calibrate``,
``tran``, ``mismatch``: 172 of the 303 CPU-minutes) and the flow's routing.
The CI budget stays in ``signoff/pending`` with these figures.

Dies after the change
   With 180 fewer transistors the two mismatch samples that CI runs are not
   the same dies as before. The currents of the two cells that ``mismatch``
   converts at tt moved by 0.02% at most on both seeds, but the SAR codes
   moved by one on several cells and the supply rejection at ss on
   sample 2 went from 54.4 to 50.8 dB. That is what the kit's mismatch would
   do if its draws come from one random sequence taken instance by instance,
   so that removing instances gives the instances after them new values;
   the kit's model files were not read to confirm it. Driving the trim gates of that ss sample from a supply that
   carries the ripple too gave the same 50.8 dB, so the trim path is not the
   cause. ``tran`` at ss, which has no mismatch, kept its figures within
   0.25 ns and 0.001 LSB.
