lamcaldac agree: element currents and every code of the analog macro, static
.include ../spice/dac_core.sp
.include ../spice/output_stage.sp

vdda vdda 0 {vdd}
vrefsupply refsupply 0 {vdd}

* reference current from a pmos mirror, as a host would supply it
iref0 refdiode 0 16u
xrefdiode refdiode refdiode refsupply refsupply sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefmirror iref refdiode vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* static controls as in stage: latches transparent, spare in the cal path,
* units at trim 2, SAR idle at 40. In mode 0 the cells follow vcode; in
* mode 1 only element velem is on (units 1 to 15, then binary cells 1, 2,
* 4 and 8 as 16 to 19, none at 0)
vclk clk 0 0
vpd pd_a 0 0
vcode code 0 dc 0
velem elem 0 dc 0
vmode mode 0 dc 0
vd0 d0 0 0
bd1 d1 0 v = {vdd} * ((1 - v(mode)) * u(v(code) - 15.5) + v(mode) * u(v(elem) - 0.5) * u(1.5 - v(elem)))
bd2 d2 0 v = {vdd} * ((1 - v(mode)) * u(v(code) - 31.5) + v(mode) * u(v(elem) - 1.5) * u(2.5 - v(elem)))
bd3 d3 0 v = {vdd} * ((1 - v(mode)) * u(v(code) - 47.5) + v(mode) * u(v(elem) - 2.5) * u(3.5 - v(elem)))
bd4 d4 0 v = {vdd} * ((1 - v(mode)) * u(v(code) - 63.5) + v(mode) * u(v(elem) - 3.5) * u(4.5 - v(elem)))
bd5 d5 0 v = {vdd} * ((1 - v(mode)) * u(v(code) - 79.5) + v(mode) * u(v(elem) - 4.5) * u(5.5 - v(elem)))
bd6 d6 0 v = {vdd} * ((1 - v(mode)) * u(v(code) - 95.5) + v(mode) * u(v(elem) - 5.5) * u(6.5 - v(elem)))
bd7 d7 0 v = {vdd} * ((1 - v(mode)) * u(v(code) - 111.5) + v(mode) * u(v(elem) - 6.5) * u(7.5 - v(elem)))
bd8 d8 0 v = {vdd} * ((1 - v(mode)) * u(v(code) - 127.5) + v(mode) * u(v(elem) - 7.5) * u(8.5 - v(elem)))
bd9 d9 0 v = {vdd} * ((1 - v(mode)) * u(v(code) - 143.5) + v(mode) * u(v(elem) - 8.5) * u(9.5 - v(elem)))
bd10 d10 0 v = {vdd} * ((1 - v(mode)) * u(v(code) - 159.5) + v(mode) * u(v(elem) - 9.5) * u(10.5 - v(elem)))
bd11 d11 0 v = {vdd} * ((1 - v(mode)) * u(v(code) - 175.5) + v(mode) * u(v(elem) - 10.5) * u(11.5 - v(elem)))
bd12 d12 0 v = {vdd} * ((1 - v(mode)) * u(v(code) - 191.5) + v(mode) * u(v(elem) - 11.5) * u(12.5 - v(elem)))
bd13 d13 0 v = {vdd} * ((1 - v(mode)) * u(v(code) - 207.5) + v(mode) * u(v(elem) - 12.5) * u(13.5 - v(elem)))
bd14 d14 0 v = {vdd} * ((1 - v(mode)) * u(v(code) - 223.5) + v(mode) * u(v(elem) - 13.5) * u(14.5 - v(elem)))
bd15 d15 0 v = {vdd} * ((1 - v(mode)) * u(v(code) - 239.5) + v(mode) * u(v(elem) - 14.5) * u(15.5 - v(elem)))
bremainder remainder 0 v = v(code) - 16 * floor(v(code) / 16 + 1e-6)
bb0 b0 0 v = {vdd} * ((1 - v(mode)) * (floor(v(remainder) / 1 + 1e-6) - 2 * floor(v(remainder) / 2 + 1e-6)) + v(mode) * u(v(elem) - 15.5) * u(16.5 - v(elem)))
bb1 b1 0 v = {vdd} * ((1 - v(mode)) * (floor(v(remainder) / 2 + 1e-6) - 2 * floor(v(remainder) / 4 + 1e-6)) + v(mode) * u(v(elem) - 16.5) * u(17.5 - v(elem)))
bb2 b2 0 v = {vdd} * ((1 - v(mode)) * (floor(v(remainder) / 4 + 1e-6) - 2 * floor(v(remainder) / 8 + 1e-6)) + v(mode) * u(v(elem) - 17.5) * u(18.5 - v(elem)))
bb3 b3 0 v = {vdd} * ((1 - v(mode)) * (floor(v(remainder) / 8 + 1e-6) - 2 * floor(v(remainder) / 16 + 1e-6)) + v(mode) * u(v(elem) - 18.5) * u(19.5 - v(elem)))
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

* comparator output latch in its reset state
.nodeset v(xcore.xcomparator.q)=0 v(xcore.xcomparator.qb)={vdd}

* INL differences are read in tens of microvolts
.option reltol=1e-6 vntol=1e-9 abstol=1e-14

.control
echo "sweeping the 256 codes"
dc vcode 0 255 1
wrdata agree_codes.txt v(voutp)-v(voutn)
echo "sweeping the elements one at a time"
alter vmode dc = 1
dc velem 0 19 1
wrdata agree_elements.txt v(voutp)-v(voutn)
.endc
.end
