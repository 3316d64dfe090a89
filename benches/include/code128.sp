* static controls of the analog macro at code 128
* Units 1 to 8 steer to the positive output, the spare sits in the cal path at
* trim 2, and the SAR idles as between conversions (reset held, fine at 40).
* clk is low, so every steer latch is transparent and follows these levels.
vcontrolhigh controlhigh 0 {vdd}

* unit controls
rd0 0 d0 1k
rw0 controlhigh w0 1k
rt1_0 0 t1_0 1k
rt2_0 controlhigh t2_0 1k
rd1 controlhigh d1 1k
rw1 0 w1 1k
rt1_1 0 t1_1 1k
rt2_1 controlhigh t2_1 1k
rd2 controlhigh d2 1k
rw2 0 w2 1k
rt1_2 0 t1_2 1k
rt2_2 controlhigh t2_2 1k
rd3 controlhigh d3 1k
rw3 0 w3 1k
rt1_3 0 t1_3 1k
rt2_3 controlhigh t2_3 1k
rd4 controlhigh d4 1k
rw4 0 w4 1k
rt1_4 0 t1_4 1k
rt2_4 controlhigh t2_4 1k
rd5 controlhigh d5 1k
rw5 0 w5 1k
rt1_5 0 t1_5 1k
rt2_5 controlhigh t2_5 1k
rd6 controlhigh d6 1k
rw6 0 w6 1k
rt1_6 0 t1_6 1k
rt2_6 controlhigh t2_6 1k
rd7 controlhigh d7 1k
rw7 0 w7 1k
rt1_7 0 t1_7 1k
rt2_7 controlhigh t2_7 1k
rd8 controlhigh d8 1k
rw8 0 w8 1k
rt1_8 0 t1_8 1k
rt2_8 controlhigh t2_8 1k
rd9 0 d9 1k
rw9 0 w9 1k
rt1_9 0 t1_9 1k
rt2_9 controlhigh t2_9 1k
rd10 0 d10 1k
rw10 0 w10 1k
rt1_10 0 t1_10 1k
rt2_10 controlhigh t2_10 1k
rd11 0 d11 1k
rw11 0 w11 1k
rt1_11 0 t1_11 1k
rt2_11 controlhigh t2_11 1k
rd12 0 d12 1k
rw12 0 w12 1k
rt1_12 0 t1_12 1k
rt2_12 controlhigh t2_12 1k
rd13 0 d13 1k
rw13 0 w13 1k
rt1_13 0 t1_13 1k
rt2_13 controlhigh t2_13 1k
rd14 0 d14 1k
rw14 0 w14 1k
rt1_14 0 t1_14 1k
rt2_14 controlhigh t2_14 1k
rd15 0 d15 1k
rw15 0 w15 1k
rt1_15 0 t1_15 1k
rt2_15 controlhigh t2_15 1k

* binary, fine DAC at its idle code 40 and SAR controls
rb0 0 b0 1k
rb1 0 b1 1k
rb2 0 b2 1k
rb3 0 b3 1k
rf0 0 f0 1k
rf1 0 f1 1k
rf2 0 f2 1k
rf3 controlhigh f3 1k
rf4 0 f4 1k
rf5 controlhigh f5 1k
rsarrst controlhigh sar_rst 1k
rstrobe 0 strobe 1k
rpd 0 pd_a 1k
rclk 0 clk 200
