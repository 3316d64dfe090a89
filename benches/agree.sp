lamcaldac agree: element currents and every code of the analog macro, held in turn
.include ../spice/dac_core.sp
.include ../spice/output_stage.sp

vdda vdda 0 {vdd}
vrefsupply refsupply 0 {vdd}

* reference current from a pmos mirror, as a host would supply it
iref0 refdiode 0 16u
xrefdiode refdiode refdiode refsupply refsupply sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefmirror iref refdiode vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* the cells follow the stimulus, one state every 60 ns: no element, units 1
* to 15 and binary cells 1, 2, 4 and 8 alone, then the 256 codes; the
* latches stay transparent with clk low, the spare sits in the cal path, the
* units at trim 2 and the SAR idles at 40
vclk clk 0 0
vpd pd_a 0 0
vd0 d0 0 0
astates [s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 sb0 sb1 sb2 sb3] states
.model states d_source(input_file="$ROOT/build/stimuli/agree.stim")
acells [s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 sb0 sb1 sb2 sb3]
+ [e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 eb0 eb1 eb2 eb3] cells
.model cells dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
r1 e1 d1 1k
r2 e2 d2 1k
r3 e3 d3 1k
r4 e4 d4 1k
r5 e5 d5 1k
r6 e6 d6 1k
r7 e7 d7 1k
r8 e8 d8 1k
r9 e9 d9 1k
r10 e10 d10 1k
r11 e11 d11 1k
r12 e12 d12 1k
r13 e13 d13 1k
r14 e14 d14 1k
r15 e15 d15 1k
rb0 eb0 b0 1k
rb1 eb1 b1 1k
rb2 eb2 b2 1k
rb3 eb3 b3 1k
vw0 w0 0 {vdd}
vt1_0 t1_0 0 0
vt2_0 t2_0 0 {vdd}
vw1 w1 0 0
vt1_1 t1_1 0 0
vt2_1 t2_1 0 {vdd}
vw2 w2 0 0
vt1_2 t1_2 0 0
vt2_2 t2_2 0 {vdd}
vw3 w3 0 0
vt1_3 t1_3 0 0
vt2_3 t2_3 0 {vdd}
vw4 w4 0 0
vt1_4 t1_4 0 0
vt2_4 t2_4 0 {vdd}
vw5 w5 0 0
vt1_5 t1_5 0 0
vt2_5 t2_5 0 {vdd}
vw6 w6 0 0
vt1_6 t1_6 0 0
vt2_6 t2_6 0 {vdd}
vw7 w7 0 0
vt1_7 t1_7 0 0
vt2_7 t2_7 0 {vdd}
vw8 w8 0 0
vt1_8 t1_8 0 0
vt2_8 t2_8 0 {vdd}
vw9 w9 0 0
vt1_9 t1_9 0 0
vt2_9 t2_9 0 {vdd}
vw10 w10 0 0
vt1_10 t1_10 0 0
vt2_10 t2_10 0 {vdd}
vw11 w11 0 0
vt1_11 t1_11 0 0
vt2_11 t2_11 0 {vdd}
vw12 w12 0 0
vt1_12 t1_12 0 0
vt2_12 t2_12 0 {vdd}
vw13 w13 0 0
vt1_13 t1_13 0 0
vt2_13 t2_13 0 {vdd}
vw14 w14 0 0
vt1_14 t1_14 0 0
vt2_14 t2_14 0 {vdd}
vw15 w15 0 0
vt1_15 t1_15 0 0
vt2_15 t2_15 0 {vdd}
vf0 f0 0 0
vf1 f1 0 0
vf2 f2 0 0
vf3 f3 0 {vdd}
vf4 f4 0 0
vf5 f5 0 {vdd}
vsarrst sar_rst 0 {vdd}
vstrobe strobe 0 0

xbias iref pd_a vbn vbnc vbt vdda 0 bias
xclock clk pd_a clkl clklb vdda 0 clock_buffer
xcore vbn vbnc vbt clkl clklb pd_a d15 d14 d13 d12 d11 d10
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 w15 w14
+ w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2
+ w1 w0 t1_15 t1_14 t1_13 t1_12 t1_11 t1_10 t1_9 t1_8 t1_7 t1_6
+ t1_5 t1_4 t1_3 t1_2 t1_1 t1_0 t2_15 t2_14 t2_13 t2_12 t2_11 t2_10
+ t2_9 t2_8 t2_7 t2_6 t2_5 t2_4 t2_3 t2_2 t2_1 t2_0 b3 b2
+ b1 b0 f5 f4 f3 f2 f1 f0 sar_rst strobe cmp arrayp
+ arrayn vdda 0 dac_core

* output stage closed at its outputs, as in the macro
xout arrayp arrayn voutp voutn voutp voutn voutp voutn vbn vbnc pd_a vdda 0 output_stage

cloadp voutp 0 10p
cloadn voutn 0 10p

* comparator output latch in its reset state
.nodeset v(xcore.xcomparator.q)=0 v(xcore.xcomparator.qb)={vdd}

* the output settles within 1 uV of its level 45 ns after each change

.option klu
.control
echo "stepping the codes and elements"
save voutp voutn
tran 1n 16.56u 0 2n
wrdata agree_output.txt v(voutp)-v(voutn)
.endc
.end
