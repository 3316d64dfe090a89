lamcaldac noise: differential output noise at mid-scale, an estimate from .noise
.include ../spice/lamcaldac_analog.sp
.include ../spice/dac_core.sp
.include ../spice/output_stage.sp
.include include/code128.sp

* KLU gives wrong .noise results here, so the sparse solver is used
.option sparse

vdda vdda 0 dc {vdd} ac 1
vrefsupply refsupply 0 {vdd}
iref0 refdiode 0 16u
xrefdiode refdiode refdiode refsupply refsupply sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefmirror iref refdiode vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

xdut vdda 0 iref clk pd_a d15 d14 d13 d12 d11 d10
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 w15 w14
+ w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2
+ w1 w0 t1_15 t1_14 t1_13 t1_12 t1_11 t1_10 t1_9 t1_8 t1_7 t1_6
+ t1_5 t1_4 t1_3 t1_2 t1_1 t1_0 t2_15 t2_14 t2_13 t2_12 t2_11 t2_10
+ t2_9 t2_8 t2_7 t2_6 t2_5 t2_4 t2_3 t2_2 t2_1 t2_0 b3 b2
+ b1 b0 f5 f4 f3 f2 f1 f0 sar_rst strobe cmp voutp
+ voutn lamcaldac_analog
cloadp voutp 0 10p
cloadn voutn 0 10p

* comparator output latch in its reset state
.nodeset v(xdut.xcore.xcomparator.q)=0 v(xdut.xcore.xcomparator.qb)={vdd}

.noise v(voutp,voutn) vdda dec 20 100 5Meg

.control
run
setplot noise2
let output_uv = onoise_total * 1e6
print output_uv
.endc
.end
