lamcaldac controller co-simulation in ngspice

.param supply=1.8

* 10 MHz clock and reset release between edges
vclk clk_src 0 pulse(0 {supply} 50n 0.5n 0.5n 49.5n 100n)
vrst rst_src 0 pwl(0 0 199.5n 0 200n {supply})
vpd pd_src 0 0
vcal cal_src 0 {supply}
vcmp cmp_src 0 pulse(0 {supply} 1.27u 0.5n 0.5n 0.63u 1.3u)

* Code 0x9c
vc7 c7_src 0 {supply}
vc6 c6_src 0 0
vc5 c5_src 0 0
vc4 c4_src 0 {supply}
vc3 c3_src 0 {supply}
vc2 c2_src 0 {supply}
vc1 c1_src 0 0
vc0 c0_src 0 0

* Register port idle
vport port_src 0 0

* Source impedance and estimated pin loads
rclk clk_src clk 500
rrst rst_src rst_n 500
rpd pd_src pd 500
rcal cal_src cal_en 500
rcmp cmp_src cmp 500
rc7 c7_src code7 500
rc6 c6_src code6 500
rc5 c5_src code5 500
rc4 c4_src code4 500
rc3 c3_src code3 500
rc2 c2_src code2 500
rc1 c1_src code1 500
rc0 c0_src code0 500
rwe port_src we 500
raddr4 port_src addr4 500
raddr3 port_src addr3 500
raddr2 port_src addr2 500
raddr1 port_src addr1 500
raddr0 port_src addr0 500
rwdata7 port_src wdata7 500
rwdata6 port_src wdata6 500
rwdata5 port_src wdata5 500
rwdata4 port_src wdata4 500
rwdata3 port_src wdata3 500
rwdata2 port_src wdata2 500
rwdata1 port_src wdata1 500
rwdata0 port_src wdata0 500
cclk clk 0 20f
crst rst_n 0 20f
cpd pd 0 20f
ccal cal_en 0 20f
ccmp cmp 0 20f
cc7 code7 0 20f
cc6 code6 0 20f
cc5 code5 0 20f
cc4 code4 0 20f
cc3 code3 0 20f
cc2 code2 0 20f
cc1 code1 0 20f
cc0 code0 0 20f
cwe we 0 20f
caddr4 addr4 0 20f
caddr3 addr3 0 20f
caddr2 addr2 0 20f
caddr1 addr1 0 20f
caddr0 addr0 0 20f
cwdata7 wdata7 0 20f
cwdata6 wdata6 0 20f
cwdata5 wdata5 0 20f
cwdata4 wdata4 0 20f
cwdata3 wdata3 0 20f
cwdata2 wdata2 0 20f
cwdata1 wdata1 0 20f
cwdata0 wdata0 0 20f

* Controller inputs at one threshold
* A band between in_low and in_high turns an edge into 0-x-1, which Icarus
* counts as two clock edges.
ain [clk rst_n pd cal_en cmp code7 code6 code5 code4 code3 code2 code1 code0
+  we addr4 addr3 addr2 addr1 addr0 wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0]
+ [dclk drst dpd dcal dcmp dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0
+  dwe daddr4 daddr3 daddr2 daddr1 daddr0 dwdata7 dwdata6 dwdata5 dwdata4 dwdata3 dwdata2 dwdata1 dwdata0] tologic
.model tologic adc_bridge(in_low={supply/2} in_high={supply/2} rise_delay=100p fall_delay=100p)

* Controller, most significant bit first: dclk is in[26], pass_done_d is out[85]
actrl [dclk drst dpd dcal dcmp dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0
+  dwe daddr4 daddr3 daddr2 daddr1 daddr0 dwdata7 dwdata6 dwdata5 dwdata4 dwdata3 dwdata2 dwdata1 dwdata0]
+ [pass_done_d pd_a_d sar_rst_d strobe_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d
+  b3_d b2_d b1_d b0_d
+  t2_15 t2_14 t2_13 t2_12 t2_11 t2_10 t2_9 t2_8 t2_7 t2_6 t2_5 t2_4 t2_3 t2_2 t2_1 t2_0_d
+  t1_15 t1_14 t1_13 t1_12 t1_11 t1_10 t1_9 t1_8 t1_7 t1_6 t1_5 t1_4 t1_3 t1_2 t1_1 t1_0_d
+  w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1_d w0_d
+  d15 d14 d13 d12 d11 d10_d d9_d d8 d7 d6 d5 d4 d3 d2 d1 d0_d
+  rdata7_d rdata6_d rdata5_d rdata4_d rdata3_d rdata2_d rdata1_d rdata0_d] lamcaldac
.model lamcaldac d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/lamcaldac_cosim.vvp"]

* Outputs read back
aout [pass_done_d pd_a_d sar_rst_d strobe_d fine5_d b3_d t2_0_d t1_0_d w1_d w0_d d10_d d9_d d0_d
+  rdata7_d rdata6_d rdata5_d rdata4_d rdata3_d rdata2_d rdata1_d rdata0_d]
+ [pass_done pd_a sar_rst strobe fine5 b3 t2_0 t1_0 w1 w0 d10 d9 d0
+  rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0] toanalog
.model toanalog dac_bridge(out_low=0 out_high={supply} out_undef={supply/2} input_load=20f t_rise=1n t_fall=1n)

.control
set num_threads=1
tran 1n 14u

* Mark every figure as not measured
let first_trial = -1
let swap = -1
let rst_mean = -1
let rst_top = -1
let d9_level = -1
let d10_level = -1
let b3_level = -1
let pd_a_top = -1
let pass_done_top = -1

* Slot 0 runs from the 66th rising edge (6.75 us) to the 90th
meas tran first_trial when v(fine5)=0.9 rise=1
meas tran swap when v(w1)=0.9 rise=1
meas tran rst_mean avg v(sar_rst) from=6.76u to=9.16u
meas tran rst_top max v(sar_rst) from=6.76u to=9.16u
meas tran d9_level find v(d9) at=13u
meas tran d10_level find v(d10) at=13u
meas tran b3_level find v(b3) at=13u
meas tran pd_a_top max v(pd_a) from=1u to=14u
meas tran pass_done_top max v(pass_done) from=1u to=14u

* Stop on any measurement that did not run
if first_trial < 0 | swap < 0 | rst_mean < 0 | rst_top <= 0 | d9_level < 0 | d10_level < 0 | b3_level < 0 | pd_a_top < 0 | pass_done_top < 0
  echo "error: a measurement failed"
  quit 1
end

let first_trial_us = first_trial * 1e6
let swap_us = swap * 1e6
let rst_duty = rst_mean / rst_top
let code_bits = 4 * (d9_level gt 0.9) + 2 * (d10_level gt 0.9) + (b3_level gt 0.9)
let flags_high = (pd_a_top gt 0.9) + (pass_done_top gt 0.9)
echo "cosim.first_trial_us = $&first_trial_us"
echo "cosim.swap_us = $&swap_us"
echo "cosim.rst_duty = $&rst_duty"
echo "cosim.code_bits = $&code_bits"
echo "cosim.flags_high = $&flags_high"
quit 0
.endc

.end
