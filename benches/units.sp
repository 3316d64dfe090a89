lamcaldac units: unit currents of the drawn array at trim code 2

* The bias netlist is included inside a subcircuit of its own because
* xschem writes its .subckt line as a comment. Keep these ports in the
* order of xschem/bias.sch.
.subckt bias iref pd_a vbn vbnc vbt vdda vssa
.include $ROOT/build/xschem/bias.spice
.ends

* supplies and the reference mirror
vdda vdda 0 {vdd}
vrefsupply refsupply 0 {vdd}
iref0 refdiode 0 16u
xrefdiode refdiode refdiode refsupply refsupply sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefmirror iref refdiode vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias iref 0 vbn vbnc vbt vdda 0 bias

* trims at code 2: t2 high, t1 low
vtrim trim 0 {vdd}

* outputs held at 0.9 V, each through its own sense source
vhold hold 0 0.9
vc15 hold c15 0
vc14 hold c14 0
vc13 hold c13 0
vc12 hold c12 0
vc11 hold c11 0
vc10 hold c10 0
vc9 hold c9 0
vc8 hold c8 0
vc7 hold c7 0
vc6 hold c6 0
vc5 hold c5 0
vc4 hold c4 0
vc3 hold c3 0
vc2 hold c2 0
vc1 hold c1 0
vc0 hold c0 0

xdut vbn vbnc vbt
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim
+ c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
+ 0 unit_array

.control
op

* Collect the sixteen currents
let current = vector(16)
let current[0] = i(vc0)
let current[1] = i(vc1)
let current[2] = i(vc2)
let current[3] = i(vc3)
let current[4] = i(vc4)
let current[5] = i(vc5)
let current[6] = i(vc6)
let current[7] = i(vc7)
let current[8] = i(vc8)
let current[9] = i(vc9)
let current[10] = i(vc10)
let current[11] = i(vc11)
let current[12] = i(vc12)
let current[13] = i(vc13)
let current[14] = i(vc14)
let current[15] = i(vc15)

* Spread with ddof 1, divided by c4(16) = 0.9835 so the mean of samples is unbiased
let average = mean(current)
let deviation = current - average
let spread = 100 * sqrt(mean(deviation * deviation) * 16 / 15) / average / 0.9835
let average_ua = average * 1e6
let lowest_ua = vecmin(current) * 1e6
echo "mean_ua = $&average_ua"
echo "min_ua = $&lowest_ua"
echo "spread_pct = $&spread"
.endc
.end
