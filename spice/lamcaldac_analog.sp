* lamcaldac analog top

.subckt lamcaldac_analog
+ vdda vssa iref clk pd_a d[15] d[14] d[13]
+ d[12] d[11] d[10] d[9] d[8] d[7] d[6] d[5]
+ d[4] d[3] d[2] d[1] d[0] w[15] w[14] w[13]
+ w[12] w[11] w[10] w[9] w[8] w[7] w[6] w[5]
+ w[4] w[3] w[2] w[1] w[0] t1[15] t1[14] t1[13]
+ t1[12] t1[11] t1[10] t1[9] t1[8] t1[7] t1[6] t1[5]
+ t1[4] t1[3] t1[2] t1[1] t1[0] t2[15] t2[14] t2[13]
+ t2[12] t2[11] t2[10] t2[9] t2[8] t2[7] t2[6] t2[5]
+ t2[4] t2[3] t2[2] t2[1] t2[0] b[3] b[2] b[1]
+ b[0] fine[5] fine[4] fine[3] fine[2] fine[1] fine[0] sar_rst
+ strobe cmp voutp voutn

xbias iref pd_a vbn vbnc vbt vdda vssa bias
xclock clk pd_a clkl clklb vdda vssa clock_buffer
xcore vbn vbnc vbt clkl clklb pd_a
+ d[15] d[14] d[13] d[12] d[11] d[10] d[9] d[8]
+ d[7] d[6] d[5] d[4] d[3] d[2] d[1] d[0]
+ w[15] w[14] w[13] w[12] w[11] w[10] w[9] w[8]
+ w[7] w[6] w[5] w[4] w[3] w[2] w[1] w[0]
+ t1[15] t1[14] t1[13] t1[12] t1[11] t1[10] t1[9] t1[8]
+ t1[7] t1[6] t1[5] t1[4] t1[3] t1[2] t1[1] t1[0]
+ t2[15] t2[14] t2[13] t2[12] t2[11] t2[10] t2[9] t2[8]
+ t2[7] t2[6] t2[5] t2[4] t2[3] t2[2] t2[1] t2[0]
+ b[3] b[2] b[1] b[0] fine[5] fine[4] fine[3] fine[2]
+ fine[1] fine[0] sar_rst strobe cmp sump sumn vdda
+ vssa dac_core

* outputs joined to the feedback ends and the CMFB sense here
xoutput sump sumn voutp voutn voutp voutn voutp voutn vbn vbnc pd_a vdda vssa output_stage

* estimated wire loads
cwclkl clkl vssa 60f
cwclklb clklb vssa 60f
.ends lamcaldac_analog
