lamcaldac calibrate: one calibration pass from reset, segment-boundary INL
.include include/macro.sp

* 10 MHz clock
vclk clksource 0 pulse(0 {vdd} 0 0.5n 0.5n 49.5n 100n)
rclk clksource clk 200

* controls from the stimulus file
astimulus [srst scal spd sc7 sc6 sc5 sc4 sc3 sc2 sc1 sc0] stimulus
.model stimulus d_source(input_file="$ROOT/build/stimuli/calibrate.stim")
.tran 0.2n 49.2u 0 10n

.control
save voutp voutn pass_done
run
let vd = v(voutp) - v(voutn)

* waveforms for measure.py, which holds the bench's clock table
set wr_singlescale
wrdata wave.txt vd v(pass_done)
.endc
.end
