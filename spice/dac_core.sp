* DAC core

.subckt dac_core
+ vbn vbnc vbt clkl clklb pd_a d[15] d[14]
+ d[13] d[12] d[11] d[10] d[9] d[8] d[7] d[6]
+ d[5] d[4] d[3] d[2] d[1] d[0] w[15] w[14] w[13]
+ w[12] w[11] w[10] w[9] w[8] w[7] w[6] w[5]
+ w[4] w[3] w[2] w[1] w[0] t1[15] t1[14] t1[13]
+ t1[12] t1[11] t1[10] t1[9] t1[8] t1[7] t1[6] t1[5]
+ t1[4] t1[3] t1[2] t1[1] t1[0] t2[15] t2[14] t2[13]
+ t2[12] t2[11] t2[10] t2[9] t2[8] t2[7] t2[6] t2[5]
+ t2[4] t2[3] t2[2] t2[1] t2[0] b[3] b[2] b[1]
+ b[0] fine[5] fine[4] fine[3] fine[2] fine[1] fine[0] sar_rst
+ strobe cmp sump sumn vdda vssa

* current sources
xunits vbn vbnc vbt
+ t1[15] t1[14] t1[13] t1[12] t1[11] t1[10] t1[9] t1[8]
+ t1[7] t1[6] t1[5] t1[4] t1[3] t1[2] t1[1] t1o[0]
+ t2[15] t2[14] t2[13] t2[12] t2[11] t2[10] t2[9] t2[8]
+ t2[7] t2[6] t2[5] t2[4] t2[3] t2[2] t2[1] t2o[0]
+ c[15] c[14] c[13] c[12] c[11] c[10] c[9] c[8]
+ c[7] c[6] c[5] c[4] c[3] c[2] c[1] c[0]
+ vssa unit_array
xbinary vbn vbnc vbt cb[3] cb[2] cb[1] cb[0] vdda vssa binary_array

* unit steering, unit 0 is the spare
xsteer0 d[0] w[0] clkl clklb cellout0 sump sumn cal vdda vssa steer
xsteer1 d[1] w[1] clkl clklb cellout1 sump sumn cal vdda vssa steer
xsteer2 d[2] w[2] clkl clklb cellout2 sump sumn cal vdda vssa steer
xsteer3 d[3] w[3] clkl clklb cellout3 sump sumn cal vdda vssa steer
xsteer4 d[4] w[4] clkl clklb cellout4 sump sumn cal vdda vssa steer
xsteer5 d[5] w[5] clkl clklb cellout5 sump sumn cal vdda vssa steer
xsteer6 d[6] w[6] clkl clklb cellout6 sump sumn cal vdda vssa steer
xsteer7 d[7] w[7] clkl clklb cellout7 sump sumn cal vdda vssa steer
xsteer8 d[8] w[8] clkl clklb cellout8 sump sumn cal vdda vssa steer
xsteer9 d[9] w[9] clkl clklb cellout9 sump sumn cal vdda vssa steer
xsteer10 d[10] w[10] clkl clklb cellout10 sump sumn cal vdda vssa steer
xsteer11 d[11] w[11] clkl clklb cellout11 sump sumn cal vdda vssa steer
xsteer12 d[12] w[12] clkl clklb cellout12 sump sumn cal vdda vssa steer
xsteer13 d[13] w[13] clkl clklb cellout13 sump sumn cal vdda vssa steer
xsteer14 d[14] w[14] clkl clklb cellout14 sump sumn cal vdda vssa steer
xsteer15 d[15] w[15] clkl clklb cellout15 sump sumn cal vdda vssa steer

* A unit's trim changes only at the end of its own slot, while the unit is
* still withdrawn into the cal path, so the units take their trims straight
* from the controller. The spare keeps its trim latch, because at a swap it
* stays on the output while its stand-in trim changes.
xtrim0 t1[0] t2[0] clkl clklb t1o[0] t2o[0] vdda vssa trim_latch

* current monitors, 0 V, for the benches
vmonitor0 c[0] cellout0 0
vmonitor1 c[1] cellout1 0
vmonitor2 c[2] cellout2 0
vmonitor3 c[3] cellout3 0
vmonitor4 c[4] cellout4 0
vmonitor5 c[5] cellout5 0
vmonitor6 c[6] cellout6 0
vmonitor7 c[7] cellout7 0
vmonitor8 c[8] cellout8 0
vmonitor9 c[9] cellout9 0
vmonitor10 c[10] cellout10 0
vmonitor11 c[11] cellout11 0
vmonitor12 c[12] cellout12 0
vmonitor13 c[13] cellout13 0
vmonitor14 c[14] cellout14 0
vmonitor15 c[15] cellout15 0

* binary steering, never withdrawn
xsteerb0 b[0] clkl clklb cb[0] sump sumn vdda vssa steer_binary
xsteerb1 b[1] clkl clklb cb[1] sump sumn vdda vssa steer_binary
xsteerb2 b[2] clkl clklb cb[2] sump sumn vdda vssa steer_binary
xsteerb3 b[3] clkl clklb cb[3] sump sumn vdda vssa steer_binary

* measurement path
xsar cal vref_sar fine[5] fine[4] fine[3] fine[2] fine[1] fine[0] sar_rst vbn vbnc vbt pd_a vdda vssa sar_frontend
xcomparator cal vref_sar strobe cmp pd_a vbn vbnc vdda vssa comparator

* estimated wire loads; the bias lines' share inside the unit array comes
* from its extracted layout
cwsump sump vssa 150f
cwsumn sumn vssa 150f
cwcal cal vssa 80f
cwvbn vbn vssa 30f
cwvbnc vbnc vssa 30f
cwvbt vbt vssa 30f
.ends dac_core
