lamcaldac loops: differential and common-mode loop gain of the output stage
.include ../spice/dac_core.sp
.include ../spice/output_stage.sp
.include include/code128.sp

vdda vdda 0 {vdd}
vrefsupply refsupply 0 {vdd}

* differential loop: the array at code 128, a differential test voltage between
* the OTA outputs and the feedback ends (sense stays on the feedback side)
idmref dmdiode 0 16u
xdmdiode dmdiode dmdiode refsupply refsupply sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdmmirror dmiref dmdiode vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdmbias dmiref pd_a dmvbn dmvbnc dmvbt vdda 0 bias
xdmclock clk pd_a dmclkl dmclklb vdda 0 clock_buffer
xdmcore dmvbn dmvbnc dmvbt dmclkl dmclklb pd_a d15 d14 d13 d12 d11 d10
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 w15 w14
+ w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2
+ w1 w0 t1_15 t1_14 t1_13 t1_12 t1_11 t1_10 t1_9 t1_8 t1_7 t1_6
+ t1_5 t1_4 t1_3 t1_2 t1_1 t1_0 t2_15 t2_14 t2_13 t2_12 t2_11 t2_10
+ t2_9 t2_8 t2_7 t2_6 t2_5 t2_4 t2_3 t2_2 t2_1 t2_0 b3 b2
+ b1 b0 f5 f4 f3 f2 f1 f0 sar_rst strobe dmcmp dmsump
+ dmsumn vdda 0 dac_core
xdmout dmsump dmsumn dmop dmon dmfp dmfn dmfp dmfn dmvbn dmvbnc pd_a vdda 0 output_stage
vinjdp dmfp dmop dc 0 ac 0.5
vinjdn dmfn dmon dc 0 ac -0.5
cldp dmop 0 10p
cldn dmon 0 10p

* common-mode loop: Rf and the CMFB sense both cut at the OTA outputs
icmref cmdiode 0 16u
xcmdiode cmdiode cmdiode refsupply refsupply sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmmirror cmiref cmdiode vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmbias cmiref pd_a cmvbn cmvbnc cmvbt vdda 0 bias
xcmclock clk pd_a cmclkl cmclklb vdda 0 clock_buffer
xcmcore cmvbn cmvbnc cmvbt cmclkl cmclklb pd_a d15 d14 d13 d12 d11 d10
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 w15 w14
+ w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2
+ w1 w0 t1_15 t1_14 t1_13 t1_12 t1_11 t1_10 t1_9 t1_8 t1_7 t1_6
+ t1_5 t1_4 t1_3 t1_2 t1_1 t1_0 t2_15 t2_14 t2_13 t2_12 t2_11 t2_10
+ t2_9 t2_8 t2_7 t2_6 t2_5 t2_4 t2_3 t2_2 t2_1 t2_0 b3 b2
+ b1 b0 f5 f4 f3 f2 f1 f0 sar_rst strobe cmcmp cmsump
+ cmsumn vdda 0 dac_core
xcmout cmsump cmsumn cmop cmon cmfp cmfn cmfp cmfn cmvbn cmvbnc pd_a vdda 0 output_stage
vinjcp cmfp cmop dc 0 ac 1
vinjcn cmfn cmon dc 0 ac 1
clcp cmop 0 10p
clcn cmon 0 10p

.control
ac dec 50 1k 10g
let tdm = -(v(dmop) - v(dmon)) / (v(dmfp) - v(dmfn))
let tcm = -(v(cmop) + v(cmon)) / (v(cmfp) + v(cmfn))
let dmdb = db(tdm)
let cmdb = db(tcm)
let dmph = 180 / pi * cph(tdm)
let cmph = 180 / pi * cph(tcm)
meas ac dm_dc_db find dmdb at=1k
meas ac cm_dc_db find cmdb at=1k
meas ac dm_cross when dmdb=0 fall=1
meas ac cm_cross when cmdb=0 fall=1
meas ac dm_phase find dmph at=dm_cross
meas ac cm_phase find cmph at=cm_cross
let dm_pm_deg = 180 + dm_phase
let cm_pm_deg = 180 + cm_phase
let dm_crossover_mhz = dm_cross / 1e6
let cm_crossover_mhz = cm_cross / 1e6
print dm_pm_deg cm_pm_deg dm_crossover_mhz cm_crossover_mhz
.endc
.end
