lamcaldac tracking: units, trim steps and binary weights against one segment device

.csparam vddc={vdd}

* supplies and the 16 uA reference through a PMOS mirror
vdda vdda 0 {vdd}
vrefsupply refsupply 0 {vdd}
iref0 refdiode 0 16u
xrefdiode refdiode refdiode refsupply refsupply sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefmirror irefsource refdiode vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vrefpin irefsource iref 0
vpd pd_a 0 0

* blocks
xbias iref pd_a vbn vbnc vbt vdda 0 bias
xunits vbn vbnc vbt
+ t1 t1 t1 t1 t1 t1 t1 t1 t1 t1 t1 t1 t1 t1 t1 t1
+ t2 t2 t2 t2 t2 t2 t2 t2 t2 t2 t2 t2 t2 t2 t2 t2
+ c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
+ 0 unit_array
xbinary vbn vbnc vbt cb3 cb2 cb1 cb0 vdda 0 binary_array

* trim controls of every unit, stepped by the control block
vt1 t1 0 0
vt2 t2 0 0

* Cell outputs sit at vcm less the steer switch drop, as in conversion.
vc0 c0 0 {vdd/2 - 0.13}
vc1 c1 0 {vdd/2 - 0.13}
vc2 c2 0 {vdd/2 - 0.13}
vc3 c3 0 {vdd/2 - 0.13}
vc4 c4 0 {vdd/2 - 0.13}
vc5 c5 0 {vdd/2 - 0.13}
vc6 c6 0 {vdd/2 - 0.13}
vc7 c7 0 {vdd/2 - 0.13}
vc8 c8 0 {vdd/2 - 0.13}
vc9 c9 0 {vdd/2 - 0.13}
vc10 c10 0 {vdd/2 - 0.13}
vc11 c11 0 {vdd/2 - 0.13}
vc12 c12 0 {vdd/2 - 0.13}
vc13 c13 0 {vdd/2 - 0.13}
vc14 c14 0 {vdd/2 - 0.13}
vc15 c15 0 {vdd/2 - 0.13}
vb0 cb0 0 {vdd/2 - 0.13}
vb1 cb1 0 {vdd/2 - 0.13}
vb2 cb2 0 {vdd/2 - 0.13}
vb3 cb3 0 {vdd/2 - 0.13}

.control
set noaskquit

* run the three trim states; each op leaves its own plot, op1 to op3
echo "operating point, trim0"
alter vt1 dc = 0
alter vt2 dc = 0
op
echo "operating point, trim1"
alter vt1 dc = vddc
alter vt2 dc = 0
op
echo "operating point, trim2"
alter vt1 dc = 0
alter vt2 dc = vddc
op

* collect the unit currents
let trim0 = vector(16)
let trim0[0] = -op1.vc0#branch
let trim0[1] = -op1.vc1#branch
let trim0[2] = -op1.vc2#branch
let trim0[3] = -op1.vc3#branch
let trim0[4] = -op1.vc4#branch
let trim0[5] = -op1.vc5#branch
let trim0[6] = -op1.vc6#branch
let trim0[7] = -op1.vc7#branch
let trim0[8] = -op1.vc8#branch
let trim0[9] = -op1.vc9#branch
let trim0[10] = -op1.vc10#branch
let trim0[11] = -op1.vc11#branch
let trim0[12] = -op1.vc12#branch
let trim0[13] = -op1.vc13#branch
let trim0[14] = -op1.vc14#branch
let trim0[15] = -op1.vc15#branch
let trim1 = vector(16)
let trim1[0] = -op2.vc0#branch
let trim1[1] = -op2.vc1#branch
let trim1[2] = -op2.vc2#branch
let trim1[3] = -op2.vc3#branch
let trim1[4] = -op2.vc4#branch
let trim1[5] = -op2.vc5#branch
let trim1[6] = -op2.vc6#branch
let trim1[7] = -op2.vc7#branch
let trim1[8] = -op2.vc8#branch
let trim1[9] = -op2.vc9#branch
let trim1[10] = -op2.vc10#branch
let trim1[11] = -op2.vc11#branch
let trim1[12] = -op2.vc12#branch
let trim1[13] = -op2.vc13#branch
let trim1[14] = -op2.vc14#branch
let trim1[15] = -op2.vc15#branch
let trim2 = vector(16)
let trim2[0] = -op3.vc0#branch
let trim2[1] = -op3.vc1#branch
let trim2[2] = -op3.vc2#branch
let trim2[3] = -op3.vc3#branch
let trim2[4] = -op3.vc4#branch
let trim2[5] = -op3.vc5#branch
let trim2[6] = -op3.vc6#branch
let trim2[7] = -op3.vc7#branch
let trim2[8] = -op3.vc8#branch
let trim2[9] = -op3.vc9#branch
let trim2[10] = -op3.vc10#branch
let trim2[11] = -op3.vc11#branch
let trim2[12] = -op3.vc12#branch
let trim2[13] = -op3.vc13#branch
let trim2[14] = -op3.vc14#branch
let trim2[15] = -op3.vc15#branch
let binary = -(op1.vb0#branch + op1.vb1#branch + op1.vb2#branch + op1.vb3#branch)
let b8_ua = -op1.vb3#branch * 1e6
let b4_ua = -op1.vb2#branch * 1e6
let b2_ua = -op1.vb1#branch * 1e6
let b1_ua = -op1.vb0#branch * 1e6

* trim steps in fine units of 62.5 nA, the two-step source halved
let step1 = (trim1 - trim0) / 62.5n
let step2 = (trim2 - trim0) / 125n
let trim_step_min_fine = vecmin(step1)
let trim_step_max_fine = vecmax(step1)
if vecmin(step2) < trim_step_min_fine
  let trim_step_min_fine = vecmin(step2)
end
if vecmax(step2) > trim_step_max_fine
  let trim_step_max_fine = vecmax(step2)
end

* a unit at the mean trim of 1.5 is the mean of trims 1 and 2
let mean_trim = (trim1 + trim2) / 2
let carry = abs(binary - mean_trim * 15 / 16) / 1u
let carry_error_lsb = vecmax(carry)
let unit_ua = mean(mean_trim) * 1e6
let unit_trim2_ua = mean(trim2) * 1e6
let binary_ua = binary * 1e6
let full_scale_ua = (16 * mean(mean_trim) - mean_trim[0]) * 1e6 + binary_ua

* full-scale gain against the reference at the pin, and the binary segment
let iref_ua = op1.vrefpin#branch * 1e6
let gain_error_pct = (mean(mean_trim) / op1.vrefpin#branch - 1) * 100
let binary_error_pct = (binary / (mean(mean_trim) * 15 / 16) - 1) * 100
print carry_error_lsb trim_step_min_fine trim_step_max_fine gain_error_pct binary_error_pct
print unit_ua unit_trim2_ua binary_ua full_scale_ua iref_ua
print b8_ua b4_ua b2_ua b1_ua
.endc
.end
