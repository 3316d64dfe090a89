lamcaldac tran: steps, boundary codes while slots run, power-down and wake
.include ../spice/lamcaldac.sp
.include include/macro.sp

* supply, vccd shares vdda
vdda vdda 0 {vdd}

* 10 MHz clock, stopped low four rising edges after the second pd
vclk clkfree 0 pulse(0 {vdd} 0 0.5n 0.5n 49.5n 100n)
bclk clksource 0 v = time < 22.55e-6 ? v(clkfree) : 0
rclk clksource clk 200

* controls from the stimulus file
astimulus [srst scal spd sc7 sc6 sc5 sc4 sc3 sc2 sc1 sc0 swe sa4 sa3 sa2 sa1 sa0 sw7 sw6 sw5 sw4 sw3 sw2 sw1 sw0] stimulus
.model stimulus d_source(input_file="$ROOT/build/stimuli/tran.stim")
.tran 0.2n 24u 0 5n

.control
save voutp voutn clk vdda#branch xdut.xanalog.sump xdut.xanalog.sumn
+ xdut.t1_0 xdut.t1_1 xdut.t1_2 xdut.t1_3 xdut.t1_4 xdut.t1_5 xdut.t1_6 xdut.t1_7
+ xdut.t1_8 xdut.t1_9 xdut.t1_10 xdut.t1_11 xdut.t1_12 xdut.t1_13 xdut.t1_14 xdut.t1_15
+ xdut.t2_0 xdut.t2_1 xdut.t2_2 xdut.t2_3 xdut.t2_4 xdut.t2_5 xdut.t2_6 xdut.t2_7
+ xdut.t2_8 xdut.t2_9 xdut.t2_10 xdut.t2_11 xdut.t2_12 xdut.t2_13 xdut.t2_14 xdut.t2_15
+ xdut.xanalog.xcore.xsteer1.dq xdut.xanalog.xcore.xsteer2.dq xdut.xanalog.xcore.xsteer3.dq
+ xdut.xanalog.xcore.xsteer4.dq xdut.xanalog.xcore.xsteer5.dq xdut.xanalog.xcore.xsteer6.dq
+ xdut.xanalog.xcore.xsteer7.dq xdut.xanalog.xcore.xsteer8.dq xdut.xanalog.xcore.xsteer9.dq
+ xdut.xanalog.xcore.xsteer10.dq xdut.xanalog.xcore.xsteer11.dq xdut.xanalog.xcore.xsteer12.dq
+ xdut.xanalog.xcore.xsteer13.dq xdut.xanalog.xcore.xsteer14.dq xdut.xanalog.xcore.xsteer15.dq
+ xdut.xanalog.xcore.xsteerb0.dq xdut.xanalog.xcore.xsteerb1.dq xdut.xanalog.xcore.xsteerb2.dq
+ xdut.xanalog.xcore.xsteerb3.dq
run

* supply currents, the reference mirror included
meas tran supply_active avg vdda#branch from=10e-6 to=15.5e-6
meas tran supply_pd avg vdda#branch from=17.6e-6 to=19e-6
meas tran supply_stopped avg vdda#branch from=23.2e-6 to=24e-6
let active_ma = -supply_active * 1e3
let pd_current_ua = -supply_pd * 1e6
let pd_stopped_ua = -supply_stopped * 1e6
print active_ma pd_current_ua pd_stopped_ua

* trims off reset before power-down, and trim bits changed across it
let moved = 0
let changed = 0
foreach unit 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran low_before find v(xdut.t1_$unit) at=16.5e-6
  meas tran high_before find v(xdut.t2_$unit) at=16.5e-6
  if low_before gt 0.7 or high_before lt 0.7
    let moved = moved + 1
  end
end
foreach bit t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t1_7 t1_8 t1_9 t1_10 t1_11 t1_12 t1_13 t1_14 t1_15 t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 t2_6 t2_7 t2_8 t2_9 t2_10 t2_11 t2_12 t2_13 t2_14 t2_15
  meas tran before find v(xdut.$bit) at=16.5e-6
  meas tran after find v(xdut.$bit) at=22e-6
  if abs(before - after) gt 0.7
    let changed = changed + 1
  end
end
let trims_moved = moved
let trim_changed = changed
print trims_moved trim_changed

* waveforms for measure.py
let vd = v(voutp) - v(voutn)
set wr_singlescale
wrdata wave.txt vd v(voutp) v(voutn) v(xdut.xanalog.sump) v(xdut.xanalog.sumn)
wrdata latches.txt v(clk) v(xdut.xanalog.xcore.xsteer1.dq) v(xdut.xanalog.xcore.xsteer2.dq)
+ v(xdut.xanalog.xcore.xsteer3.dq) v(xdut.xanalog.xcore.xsteer4.dq) v(xdut.xanalog.xcore.xsteer5.dq)
+ v(xdut.xanalog.xcore.xsteer6.dq) v(xdut.xanalog.xcore.xsteer7.dq) v(xdut.xanalog.xcore.xsteer8.dq)
+ v(xdut.xanalog.xcore.xsteer9.dq) v(xdut.xanalog.xcore.xsteer10.dq) v(xdut.xanalog.xcore.xsteer11.dq)
+ v(xdut.xanalog.xcore.xsteer12.dq) v(xdut.xanalog.xcore.xsteer13.dq) v(xdut.xanalog.xcore.xsteer14.dq)
+ v(xdut.xanalog.xcore.xsteer15.dq) v(xdut.xanalog.xcore.xsteerb0.dq) v(xdut.xanalog.xcore.xsteerb1.dq)
+ v(xdut.xanalog.xcore.xsteerb2.dq) v(xdut.xanalog.xcore.xsteerb3.dq)
.endc
.end
