output stage development bench

.include spice/output_stage.sp

* supplies
vdda vdda 0 {vdd}
vssa vssa 0 0
vbias vddb 0 {vdd}

* power-down and enable, 1 at the release
vpd pdsrc 0 dc 0 pwl(0 {vdd} 2u {vdd} 2.0005u 0)
rpd pdsrc pd_a 500
ven en 0 dc 1 pwl(0 0 2u 0 2.0005u 1)

* stand-in bias of four unit segments, off while pd_a is high
ibn vddb vbn dc 16u pwl(0 0 2u 0 2.0005u 16u)
xbn vbn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
ibc vddb vbnc dc 4u pwl(0 0 2u 0 2.0005u 4u)
xbc vbnc vbnc vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.3 as=0.3 pd=2.6 ps=2.6
sbn vbn vssa pdsrc 0 swoff
sbc vbnc vssa pdsrc 0 swoff
.model swoff sw vt={vdd/2} vh=0.05 ron=100 roff=1e13

* code as a voltage, cells switch 1 to 3 ns after each latch edge
vcode code 0 dc 128 pwl(0 127 3.601u 127 3.603u 128 3.801u 128 3.803u 127
+ 4.001u 127 4.003u 0 4.301u 0 4.303u 255 4.601u 255 4.603u 0)

* array stand-in, ideal sinks
bsinkp sump vssa i = 1u * v(code) * v(en) * (1 - exp(-max(v(sump), 0) / 50m))
bsinkn sumn vssa i = 1u * (255 - v(code)) * v(en) * (1 - exp(-max(v(sumn), 0) / 50m))
ccellp sump vssa 0.6p
ccelln sumn vssa 0.6p

* device under test, loop joined at the outputs
xdut sump sumn voutp voutn voutp voutn voutp voutn vbn vbnc pd_a vdda vssa output_stage
cloadp voutp vssa 10p
cloadn voutn vssa 10p

* settling to 1 mV needs a tighter tolerance than the default
.option reltol=1e-4

.control
echo "running transient: power-down, wake, mid and full-scale steps"
tran 0.1n 4.9u 0 0.2n
let vdiff = v(voutp) - v(voutn)
let vcmout = (v(voutp) + v(voutn)) / 2
let isup = -i(vdda)

* power-down and active current
meas tran ipd avg isup from=1.5u to=1.98u
meas tran iact avg isup from=3.3u to=3.55u
let pd_current_ua = ipd * 1e6
let active_ma = iact * 1e3
print pd_current_ua active_ma

* wake: differential within 1 mV and common mode within 5 mV
meas tran wdiff avg vdiff from=3.4u to=3.55u
meas tran wcm avg vcmout from=3.4u to=3.55u
let werr = abs(vdiff - wdiff)
let wcmerr = abs(vcmout - wcm)
meas tran twd when werr=1m cross=last from=2u to=3.55u
meas tran twc when wcmerr=5m cross=last from=2u to=3.55u
let wake_us = ((twd + twc) / 2 + abs(twd - twc) / 2 - 2u) * 1e6
print wake_us

* mid-scale steps 127 to 128 and back
meas tran fmu avg vdiff from=3.77u to=3.8u
let emu = abs(vdiff - fmu)
meas tran tmu when emu=1m cross=last from=3.6u to=3.8u
meas tran fmd avg vdiff from=3.97u to=4u
let emd = abs(vdiff - fmd)
meas tran tmd when emd=1m cross=last from=3.8u to=4u
let smu = tmu - 3.6u
let smd = tmd - 3.8u
let settle_mid_ns = ((smu + smd) / 2 + abs(smu - smd) / 2) * 1e9
print settle_mid_ns

* full-scale steps 0 to 255 and back
meas tran ffu avg vdiff from=4.57u to=4.6u
let efu = abs(vdiff - ffu)
meas tran tfu when efu=1m cross=last from=4.3u to=4.6u
meas tran ffd avg vdiff from=4.87u to=4.9u
let efd = abs(vdiff - ffd)
meas tran tfd when efd=1m cross=last from=4.6u to=4.9u
let settle_full_up_ns = (tfu - 4.3u) * 1e9
let settle_full_down_ns = (tfd - 4.6u) * 1e9
print settle_full_up_ns settle_full_down_ns

* summing-node dip of the full-scale steps
meas tran sp0 avg v(sump) from=4.27u to=4.3u
meas tran sn0 avg v(sumn) from=4.57u to=4.6u
meas tran spmin min v(sump) from=4.3u to=4.4u
meas tran snmin min v(sumn) from=4.6u to=4.7u
let dipp = sp0 - spmin
let dipn = sn0 - snmin
let dip_mv = ((dipp + dipn) / 2 + abs(dipp - dipn) / 2) * 1e3
print dip_mv

* static transfer, endpoint fit
echo "running dc sweep of the code"
dc vcode 0 255 5
let vd = v(voutp) - v(voutn)
let last = length(vd) - 1
let slope = (vd[last] - vd[0]) / 255
let fit = vd[0] + slope * v(code)
let lin_err_lsb = vecmax(abs(vd - fit)) / 2m
let rf_ohm = slope / 2u
let offset_mv = (vd[last] + vd[0]) / 2 * 1e3
print lin_err_lsb rf_ohm offset_mv
.endc

.end
