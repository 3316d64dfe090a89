lamcaldac startup: supply ramp from 0 V with reset held, then code 128
.include ../build/spice/lamcaldac_on_supply.sp
.include include/macro.sp

* supply ramps from 0 V in 10 us, vccd and the controller's drivers with it
vdda vdda 0 pwl(0 0 10u {vdd})

* 10 MHz clock running from the start
vclk clksource 0 pulse(0 {vdd} 0 0.5n 0.5n 49.5n 100n)
rclk clksource clk 200

* A 10 GOhm shunt from every node to ground. In reset the macro is powered
* down and many of its nodes are held by leakage alone; while vdda ramps,
* Newton took 26 iterations a time point there, and the ramp cost 30 to 55
* minutes at tt. The shunt's time constant on a picofarad is 10 ms and it
* draws 0.18 nA at 1.8 V, so the 13 us record and its output levels do not
* see it; the iterations fall about tenfold.
.option rshunt=1e10

* controls from the stimulus file
astimulus [srst scal spd sc7 sc6 sc5 sc4 sc3 sc2 sc1 sc0 swe sa4 sa3 sa2 sa1 sa0 sw7 sw6 sw5 sw4 sw3 sw2 sw1 sw0] stimulus
.model stimulus d_source(input_file="$ROOT/build/stimuli/startup.stim")
.tran 0.2n 13u 0 10n

.control
save voutp voutn
run
let vd = v(voutp) - v(voutn)
let common = (v(voutp) + v(voutn)) / 2
set wr_singlescale
wrdata wave.txt vd common
.endc
.end
