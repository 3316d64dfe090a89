steer cell development bench
* The new unit and binary steer cells beside the first build's unit cell,
* each on its own clock buffer loaded with the rest of its macro's latches,
* its own cascoded 16 uA unit and its own supply for the leakage figures.

* supplies
vclocksupply clocksupply 0 {vdd}
vddprevious vddprevious 0 {vdd}
vddunit vddunit 0 {vdd}
vddbinary vddbinary 0 {vdd}

* 10 MHz clock through 200 Ohm, stopped low four rising edges after pd_a
vclock clockfree 0 pulse(0 {vdd} 0 0.5n 0.5n 49.5n 100n)
bclock clocksource 0 v = time < 1.25e-6 ? v(clockfree) : 0
rclock clocksource clk 200
vpd pd_a 0 pwl(0 0 801n 0 802n {vdd})

* clock buffers; the capacitors stand for the other 19 cells of each macro
* (the new macro's units carry no trim latches, so 26 and 36 fF in place of 39
* and 46 fF, by the clocked gate area)
xbufferprevious clk pd_a clklp clklbp clocksupply 0 clock_buffer
xbuffernew clk pd_a clkln clklbn clocksupply 0 clock_buffer
cclockprevious clklp 0 68f
cclockpreviousb clklbp 0 68f
cclocknew clkln 0 26f
cclocknewb clklbn 0 36f

* controls cross mid-supply 2 ns after the rising clk edge, 1 ns edges, 1 kOhm
* d: up at 100 ns, down at 200, up at 500, and down at 900 while powered down
* w: the cell leaves for cal at 300 and 600 and returns at 400 and 700
vd dsource 0 pwl(0 0 101.5n 0 102.5n {vdd} 201.5n {vdd} 202.5n 0 501.5n 0 502.5n {vdd} 901.5n {vdd} 902.5n 0)
vw wsource 0 pwl(0 0 301.5n 0 302.5n {vdd} 401.5n {vdd} 402.5n 0 601.5n 0 602.5n {vdd} 701.5n {vdd} 702.5n 0)
vt1 t1source 0 pwl(0 0 301.5n 0 302.5n {vdd} 601.5n {vdd} 602.5n 0)
vt2 t2source 0 pwl(0 0 401.5n 0 402.5n {vdd} 701.5n {vdd} 702.5n 0)
rd dsource d 1k
rw wsource w 1k
rt1 t1source t1 1k
rt2 t2source t2 1k

* unit bias, a cascoded diode of the unit's size
ibias clocksupply vbn 16u
xbiascascode vbn vbnc biassource 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbiasdiode biassource vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
icascode clocksupply vbnc 16u
xcascodediode vbnc vbnc 0 0 sky130_fd_pr__nfet_01v8 L=8 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* summing nodes and cal node held at vdda/2 through 100 Ohm, so the switch
* currents can be read as voltages
vsum sum 0 {vdd/2}
xsourceprevious sprevious vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcascodeprevious cprevious vbnc sprevious 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
rpprevious pprevious sum 100
rnprevious nprevious sum 100
cpprevious pprevious 0 0.6p
cnprevious nprevious 0 0.6p
xsourceunit sunit vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcascodeunit cunit vbnc sunit 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
rpunit punit sum 100
rnunit nunit sum 100
cpunit punit 0 0.6p
cnunit nunit 0 0.6p
xsourcebinary sbinary vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcascodebinary cbinary vbnc sbinary 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
rpbinary pbinary sum 100
rnbinary nbinary sum 100
cpbinary pbinary 0 0.6p
cnbinary nbinary 0 0.6p
rcalprevious calprevious sum 100
rcalunit calunit sum 100
ccalprevious calprevious 0 0.3p
ccalunit calunit 0 0.3p

* cells under test, trim outputs loaded by a trim switch gate each; the new
* unit cell is shown with the spare's trim latch
xprevious d w t1 t2 clklp clklbp cprevious pprevious nprevious calprevious t1p t2p vddprevious 0 steer_previous
xunit d w clkln clklbn cunit punit nunit calunit vddunit 0 steer
xunittrim t1 t2 clkln clklbn t1u t2u vddunit 0 trim_latch
xbinary d clkln clklbn cbinary pbinary nbinary vddbinary 0 steer_binary
xtrimp1 0 t1p 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtrimp2 0 t2p 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtrimu1 0 t1u 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtrimu2 0 t2u 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* unit steer cell of the first build, for comparison
.subckt steer_previous d w t1 t2 clkl clklb c sump sumn cal t1o t2o vdda vssa
XMtnd xd clklb d vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMtpd xd clkl d vdda sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMipd dqb xd vdda vdda sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMind dqb xd vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMopd dq dqb vdda vdda sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMond dq dqb vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMfnd xd clkl dq vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMfpd xd clklb dq vdda sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMtnw xw clklb w vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMtpw xw clkl w vdda sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMipw wqb xw vdda vdda sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMinw wqb xw vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMopw wq wqb vdda vdda sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMonw wq wqb vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMfnw xw clkl wq vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMfpw xw clklb wq vdda sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMtnt1 xt1 clklb t1 vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMtpt1 xt1 clkl t1 vdda sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMipt1 t1b xt1 vdda vdda sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMint1 t1b xt1 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMopt1 t1o t1b vdda vdda sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMont1 t1o t1b vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMfnt1 xt1 clkl t1o vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMfpt1 xt1 clklb t1o vdda sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMtnt2 xt2 clklb t2 vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMtpt2 xt2 clkl t2 vdda sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMipt2 t2b xt2 vdda vdda sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMint2 t2b xt2 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMopt2 t2o t2b vdda vdda sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMont2 t2o t2b vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMfnt2 xt2 clkl t2o vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMfpt2 xt2 clklb t2o vdda sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMnagp np dq nps vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMnbgp nps wqb vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMpagp np dq vdda vdda sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMpbgp np wqb vdda vdda sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMdpgp gp np vdda vdda sky130_fd_pr__pfet_01v8 L=0.35 W=1.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMdngp gp np vssa vssa sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMnagn nn dqb nns vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMnbgn nns wqb vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMpagn nn dqb vdda vdda sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMpbgn nn wqb vdda vdda sky130_fd_pr__pfet_01v8 L=0.35 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMdpgn gn nn vdda vdda sky130_fd_pr__pfet_01v8 L=0.35 W=1.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMdngn gn nn vssa vssa sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMdpgc gc wqb vdda vdda sky130_fd_pr__pfet_01v8 L=0.35 W=1.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMdngc gc wqb vssa vssa sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMswp sump gp c vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMswn sumn gn c vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMswc cal gc c vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends

.tran 0.05n 1.5u 0 1n

.control
run
meas tran supply find v(clocksupply) at=1n
let half = supply / 2
let failed = 0

* switch currents read across the 100 Ohm holding resistors
foreach cell previous unit binary
  let ip_{$cell} = (v(sum) - v(p{$cell})) / 100
  let in_{$cell} = (v(sum) - v(n{$cell})) / 100
end
let ic_previous = (v(sum) - v(calprevious)) / 100
let ic_unit = (v(sum) - v(calunit)) / 100

* edges: the gate that rises, the gate that falls, and their switch currents
set rising = ( gp gn gc gn gp gc gp )
set falling = ( gn gp gn gc gn gp gc )
set risingi = ( ip in ic in ip ic ip )
set fallingi = ( in ip in ic in ip ic )
set cells = ( previous unit binary )
foreach index 1 2 3
  set cell = $cells[$index]
  echo "measuring the $cell cell"
  foreach k 1 2 3 4 5 6 7
    * the binary cell has no cal switch, so it skips the w edges
    let skip = ($index eq 3) * (($k eq 3) + ($k eq 4) + ($k eq 6) + ($k eq 7))
    if skip eq 0
      let fall = $k + 1
      let edge = -1
      meas tran edge when v(clk)=half fall=$&fall
      let start = edge + 10p
      let stop = edge + 20n
      let before = edge - 1n
      set up = $rising[$k]
      set down = $falling[$k]
      set upi = $risingi[$k]
      set downi = $fallingi[$k]

      * switching instants of both gates against the falling clk edge
      let uptime = -1
      let downtime = -1
      meas tran uptime when v(x{$cell}.$up)=half rise=1 td=$&start
      meas tran downtime when v(x{$cell}.$down)=half fall=1 td=$&start
      if uptime < 0 or downtime < 0
        let failed = failed + 1
      end
      let {$cell}_e{$k}_rise_ns = (uptime - edge) * 1e9
      let {$cell}_e{$k}_fall_ns = (downtime - edge) * 1e9

      * time both switches carry more than 1 uA
      let both = ({$upi}_{$cell} gt 1u) * ({$downi}_{$cell} gt 1u)
      let together = -1
      meas tran together integ both from=$&edge to=$&stop
      if together < 0
        let failed = failed + 1
      end
      let {$cell}_e{$k}_overlap_ns = together * 1e9

      * cascode drain excursion against its level before the edge
      let rest = -1
      let low = -1
      let high = -1
      meas tran rest find v(c{$cell}) at=$&before
      meas tran low min v(c{$cell}) from=$&edge to=$&stop
      meas tran high max v(c{$cell}) from=$&edge to=$&stop
      if rest < 0 or low < 0 or high < 0
        let failed = failed + 1
      end
      let {$cell}_e{$k}_dip_mv = (low - rest) * 1e3
      let {$cell}_e{$k}_rise_mv = (high - rest) * 1e3
      print {$cell}_e{$k}_rise_ns {$cell}_e{$k}_fall_ns {$cell}_e{$k}_overlap_ns {$cell}_e{$k}_dip_mv {$cell}_e{$k}_rise_mv
    end
  end
end

* static current from each cell's supply with pd_a high, clock running then stopped
foreach cell previous unit binary
  let running = 1
  let stopped = 1
  meas tran running avg i(vdd{$cell}) from=1.0u to=1.2u
  meas tran stopped avg i(vdd{$cell}) from=1.3u to=1.5u
  if running > 0 or stopped > 0
    let failed = failed + 1
  end
  let {$cell}_pd_running_na = -running * 1e9
  let {$cell}_pd_stopped_na = -stopped * 1e9

  * d fell at 902 ns with the clock gated, so the latch must still hold a 1
  let held = -1
  meas tran held find v(x{$cell}.dq) at=1.45u
  let {$cell}_pd_held = held gt half
  print {$cell}_pd_running_na {$cell}_pd_stopped_na {$cell}_pd_held
end
let failed_measures = failed
print failed_measures
.endc
.end
