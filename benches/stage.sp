lamcaldac stage: static transfer, headroom and common-mode loop of the output stage
.include ../spice/dac_core.sp
.include ../spice/output_stage.sp

vdda vdda 0 {vdd}
vrefsupply refsupply 0 {vdd}

* reference current from a pmos mirror, as a host would supply it
iref0 refdiode 0 16u
xrefdiode refdiode refdiode refsupply refsupply sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefmirror iref refdiode vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* static controls: clk low keeps every steer latch transparent, the spare sits
* in the cal path, units at trim 2, SAR idle with the fine DAC at 40; the
* unit and binary controls follow the code set on vcode
vclk clk 0 0
vpd pd_a 0 0
vcode code 0 dc 128
vd0 d0 0 0
bd1 d1 0 v = {vdd} * u(v(code) - 15.5)
bd2 d2 0 v = {vdd} * u(v(code) - 31.5)
bd3 d3 0 v = {vdd} * u(v(code) - 47.5)
bd4 d4 0 v = {vdd} * u(v(code) - 63.5)
bd5 d5 0 v = {vdd} * u(v(code) - 79.5)
bd6 d6 0 v = {vdd} * u(v(code) - 95.5)
bd7 d7 0 v = {vdd} * u(v(code) - 111.5)
bd8 d8 0 v = {vdd} * u(v(code) - 127.5)
bd9 d9 0 v = {vdd} * u(v(code) - 143.5)
bd10 d10 0 v = {vdd} * u(v(code) - 159.5)
bd11 d11 0 v = {vdd} * u(v(code) - 175.5)
bd12 d12 0 v = {vdd} * u(v(code) - 191.5)
bd13 d13 0 v = {vdd} * u(v(code) - 207.5)
bd14 d14 0 v = {vdd} * u(v(code) - 223.5)
bd15 d15 0 v = {vdd} * u(v(code) - 239.5)
bremainder remainder 0 v = v(code) - 16 * floor(v(code) / 16 + 1e-6)
bb0 b0 0 v = {vdd} * (floor(v(remainder) / 1 + 1e-6) - 2 * floor(v(remainder) / 2 + 1e-6))
bb1 b1 0 v = {vdd} * (floor(v(remainder) / 2 + 1e-6) - 2 * floor(v(remainder) / 4 + 1e-6))
bb2 b2 0 v = {vdd} * (floor(v(remainder) / 4 + 1e-6) - 2 * floor(v(remainder) / 8 + 1e-6))
bb3 b3 0 v = {vdd} * (floor(v(remainder) / 8 + 1e-6) - 2 * floor(v(remainder) / 16 + 1e-6))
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

* array currents into the summing nodes
vsump sump arrayp 0
vsumn sumn arrayn 0

* output stage, closed at the outputs through 0 V sources that carry the
* common-mode test signal of the ac run and nothing at DC
xout sump sumn voutp voutn fbp fbn fbp fbn vbn vbnc pd_a vdda 0 output_stage
vinjp fbp voutp dc 0 ac 1
vinjn fbn voutn dc 0 ac 1
cloadp voutp 0 10p
cloadn voutn 0 10p

* comparator output latch in its reset state
.nodeset v(xcore.xcomparator.q)=0 v(xcore.xcomparator.qb)={vdd}

* the bow is read in tens of microvolts, below the default tolerances
.option reltol=1e-6 vntol=1e-9 abstol=1e-14

.control
* operating points over the codes; the bow is smooth, so every 32nd code will do
foreach code 0 32 64 96 128 160 192 224 255
  alter vcode dc = $code
  echo "running the operating point at code $code"
  op
  let outp = v(voutp)
  let outn = v(voutn)
  let inp = v(sump)
  let inn = v(sumn)
  let ip = i(vsump)
  let in = i(vsumn)
  let vcm = v(xout.xota.vcm)
  echo "point $code $&outp $&outn $&inp $&inn $&ip $&in $&vcm"
  if ($code = 0) | ($code = 128) | ($code = 255)
    echo "devices at code $code"
    show m : vgs vds vdsat id
  end
end

* common-mode loop gain, code 128
alter vcode dc = 128
echo "running ac of the common-mode loop at code 128"
ac lin 1 1k 1k
let tcm = -(v(voutp) + v(voutn)) / (v(fbp) + v(fbn))
let cmloop = mag(tcm)
echo "cmloop $&cmloop"
.endc
.end
