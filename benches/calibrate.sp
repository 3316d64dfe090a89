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

* one pass must have ended before calibration is held at clock 455
meas tran pass_end when v(pass_done)=0.9 rise=1
if pass_end gt 45.45e-6
  echo "error: the calibration pass had not ended when calibration was held"
  quit 1
end

* average each boundary code over the last 90 ns of its three clocks before the
* pass, and of its two clocks after it
shell rm -f levels.txt
let index = 0
while index < 34
  let start = (4 + 3 * index) * 100e-9 + 250e-9
  if index >= 17
    let start = (457 + 2 * (index - 17)) * 100e-9 + 160e-9
  end
  let stop = start + 90e-9
  meas tran level avg vd from=$&start to=$&stop
  echo "$&index $&level" >> levels.txt
  let index = index + 1
end
.endc
.end
