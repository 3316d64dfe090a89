lamcaldac mismatch: SAR codes against cell currents, and spare swaps before trim
.include ../spice/lamcaldac.sp
.include include/macro.sp

* supply, vccd shares vdda
vdda vdda 0 {vdd}

* 10 MHz clock
vclk clksource 0 pulse(0 {vdd} 0 0.5n 0.5n 49.5n 100n)
rclk clksource clk 200

* controls from the stimulus file
astimulus [srst scal spd sc7 sc6 sc5 sc4 sc3 sc2 sc1 sc0 swe sa4 sa3 sa2 sa1 sa0 sw7 sw6 sw5 sw4 sw3 sw2 sw1 sw0] stimulus
.model stimulus d_source(input_file="$ROOT/build/stimuli/mismatch.stim")
.tran 0.2n 8.2u 0 5n

.control
save voutp voutn clk xdut.strobe xdut.cmp xdut.w_0 xdut.w_1 xdut.w_2 xdut.w_3
+ xdut.fine_5 xdut.fine_4 xdut.fine_3 xdut.fine_2 xdut.fine_1 xdut.fine_0
+ v.xdut.xanalog.xcore.vmonitor0#branch v.xdut.xanalog.xcore.vmonitor1#branch
+ v.xdut.xanalog.xcore.vmonitor2#branch v.xdut.xanalog.xcore.vmonitor3#branch
+ v.xdut.xanalog.xcore.vmonitor4#branch v.xdut.xanalog.xcore.vmonitor5#branch
+ v.xdut.xanalog.xcore.vmonitor6#branch v.xdut.xanalog.xcore.vmonitor7#branch
+ v.xdut.xanalog.xcore.vmonitor8#branch v.xdut.xanalog.xcore.vmonitor9#branch
+ v.xdut.xanalog.xcore.vmonitor10#branch v.xdut.xanalog.xcore.vmonitor11#branch
+ v.xdut.xanalog.xcore.vmonitor12#branch v.xdut.xanalog.xcore.vmonitor13#branch
+ v.xdut.xanalog.xcore.vmonitor14#branch v.xdut.xanalog.xcore.vmonitor15#branch
run

* waveforms for measure.py; cell currents flow out of the monitors' negative ends
let vd = v(voutp) - v(voutn)
set wr_singlescale
wrdata sar.txt vd v(clk) v(xdut.strobe) v(xdut.cmp) v(xdut.w_0) v(xdut.w_1) v(xdut.w_2) v(xdut.w_3)
+ v(xdut.fine_5) v(xdut.fine_4) v(xdut.fine_3) v(xdut.fine_2) v(xdut.fine_1) v(xdut.fine_0)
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
