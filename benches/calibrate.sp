lamcaldac calibrate: one calibration pass from reset, segment-boundary INL
.include ../spice/lamcaldac.sp
.include include/macro.sp

* supply, vccd shares vdda
vdda vdda 0 {vdd}

* 10 MHz clock
vclk clksource 0 pulse(0 {vdd} 0 0.5n 0.5n 49.5n 100n)
rclk clksource clk 200

* controls from the stimulus file
astimulus [srst scal spd sc7 sc6 sc5 sc4 sc3 sc2 sc1 sc0 swe sa4 sa3 sa2 sa1 sa0 sw7 sw6 sw5 sw4 sw3 sw2 sw1 sw0] stimulus
.model stimulus d_source(input_file="$ROOT/build/stimuli/calibrate.stim")
.tran 0.2n 35.6u 0 10n

.control
save voutp voutn pass_done xdut.strobe xdut.cmp
+ xdut.fine_5 xdut.fine_4 xdut.fine_3 xdut.fine_2 xdut.fine_1 xdut.fine_0
+ xdut.t1_1 xdut.t1_2 xdut.t1_3 xdut.t1_4 xdut.t1_5 xdut.t1_6 xdut.t1_7 xdut.t1_8
+ xdut.t1_9 xdut.t1_10 xdut.t1_11 xdut.t1_12 xdut.t1_13 xdut.t1_14 xdut.t1_15
+ xdut.t2_1 xdut.t2_2 xdut.t2_3 xdut.t2_4 xdut.t2_5 xdut.t2_6 xdut.t2_7 xdut.t2_8
+ xdut.t2_9 xdut.t2_10 xdut.t2_11 xdut.t2_12 xdut.t2_13 xdut.t2_14 xdut.t2_15
+ v.xdut.xanalog.xcore.vmonitor0#branch v.xdut.xanalog.xcore.vmonitor1#branch
+ v.xdut.xanalog.xcore.vmonitor2#branch v.xdut.xanalog.xcore.vmonitor3#branch
+ v.xdut.xanalog.xcore.vmonitor4#branch v.xdut.xanalog.xcore.vmonitor5#branch
+ v.xdut.xanalog.xcore.vmonitor6#branch v.xdut.xanalog.xcore.vmonitor7#branch
+ v.xdut.xanalog.xcore.vmonitor8#branch v.xdut.xanalog.xcore.vmonitor9#branch
+ v.xdut.xanalog.xcore.vmonitor10#branch v.xdut.xanalog.xcore.vmonitor11#branch
+ v.xdut.xanalog.xcore.vmonitor12#branch v.xdut.xanalog.xcore.vmonitor13#branch
+ v.xdut.xanalog.xcore.vmonitor14#branch v.xdut.xanalog.xcore.vmonitor15#branch
run
let vd = v(voutp) - v(voutn)

* waveforms for measure.py, which holds the bench's clock table
set wr_singlescale
wrdata wave.txt vd v(pass_done) v(xdut.strobe) v(xdut.cmp)
+ v(xdut.fine_5) v(xdut.fine_4) v(xdut.fine_3) v(xdut.fine_2) v(xdut.fine_1) v(xdut.fine_0)
wrdata trims.txt v(xdut.t1_1) v(xdut.t1_2) v(xdut.t1_3) v(xdut.t1_4) v(xdut.t1_5) v(xdut.t1_6) v(xdut.t1_7) v(xdut.t1_8)
+ v(xdut.t1_9) v(xdut.t1_10) v(xdut.t1_11) v(xdut.t1_12) v(xdut.t1_13) v(xdut.t1_14) v(xdut.t1_15)
+ v(xdut.t2_1) v(xdut.t2_2) v(xdut.t2_3) v(xdut.t2_4) v(xdut.t2_5) v(xdut.t2_6) v(xdut.t2_7) v(xdut.t2_8)
+ v(xdut.t2_9) v(xdut.t2_10) v(xdut.t2_11) v(xdut.t2_12) v(xdut.t2_13) v(xdut.t2_14) v(xdut.t2_15)
wrdata currents.txt v.xdut.xanalog.xcore.vmonitor0#branch v.xdut.xanalog.xcore.vmonitor1#branch
+ v.xdut.xanalog.xcore.vmonitor2#branch v.xdut.xanalog.xcore.vmonitor3#branch
+ v.xdut.xanalog.xcore.vmonitor4#branch v.xdut.xanalog.xcore.vmonitor5#branch
+ v.xdut.xanalog.xcore.vmonitor6#branch v.xdut.xanalog.xcore.vmonitor7#branch
+ v.xdut.xanalog.xcore.vmonitor8#branch v.xdut.xanalog.xcore.vmonitor9#branch
+ v.xdut.xanalog.xcore.vmonitor10#branch v.xdut.xanalog.xcore.vmonitor11#branch
+ v.xdut.xanalog.xcore.vmonitor12#branch v.xdut.xanalog.xcore.vmonitor13#branch
+ v.xdut.xanalog.xcore.vmonitor14#branch v.xdut.xanalog.xcore.vmonitor15#branch
.endc
.end
