SAR calibration path, sar_frontend with comparator

.param tc=100n t3={3*tc} t0=1u
.param tscan={t0+96*t3} tpd={tscan+0.5u} twake={tpd+3u}
.param tramp=0.45u
.param foff=62.5n

* Tighten the time step at each strobe, because a coarse step across the latch
* evaluation returns wrong decisions.
.options trtol=1

* supply each block on its own
vbench vdda 0 {vdd}
vfe vdda_fe 0 {vdd}
vcmp vdda_cmp 0 {vdd}

* stand in for the bias, off in power-down
* The bias block takes about 0.45 us to return after pd_a falls, so each
* current ramps back over tramp rather than stepping.
ibn vdda vbn pwl(0 16u {tpd} 16u {tpd+1n} 0 {twake} 0 {twake+tramp} 16u)
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
ibt vdda vbt pwl(0 4u {tpd} 4u {tpd+1n} 0 {twake} 0 {twake+tramp} 4u)
xbt vbt vbt 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16
xbtoff vbt pd_a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibc vdda vbnc pwl(0 4u {tpd} 4u {tpd+1n} 0 {twake} 0 {twake+tramp} 4u)
xbc vbnc vbnc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.3 as=0.3 pd=2.6 ps=2.6
xbnoff vbn pd_a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbcoff vbnc pd_a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* measure a unit copy at trim code 2
xcm cs vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
xcta ct vbt 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xctb ct vbt 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcts cs vdda ct 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcc cc vbnc cs 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcsw cal vdda cc 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* shift the cell by -8, 0 and +8 fine units
ioff cc 0 pwl(0 {-8*foff} {t0+32*t3} {-8*foff} {t0+32*t3+1n} 0 {t0+64*t3} 0 {t0+64*t3+1n} {8*foff})

* add estimated wire load on cal
cwire cal 0 30f

* play reset, integrate and strobe for codes 24 to 55
vrun run 0 pwl(0 1 {tscan} 1 {tscan+1n} 0)
vrstr rstr 0 pulse(0 {vdd} {t0} 1n 1n {tc-1n} {t3})
vstbr stbr 0 pulse(0 {vdd} {t0+2*tc} 1n 1n {tc-1n} {t3})
vf0r f0r 0 pulse(0 {vdd} {t0+t3} 1n 1n {t3-1n} {2*t3})
vf1r f1r 0 pulse(0 {vdd} {t0+2*t3} 1n 1n {2*t3-1n} {4*t3})
vf2r f2r 0 pulse(0 {vdd} {t0+4*t3} 1n 1n {4*t3-1n} {8*t3})
vf3r f3r 0 pulse({vdd} 0 {t0+8*t3} 1n 1n {8*t3-1n} {16*t3})
vf4r f4r 0 pulse({vdd} 0 {t0+8*t3} 1n 1n {16*t3-1n} {32*t3})
vf5r f5r 0 pulse(0 {vdd} {t0+8*t3} 1n 1n {24*t3-1n} {32*t3})

* stop the sequence before power-down
brst rsts 0 v=v(rstr)*v(run)
bstb stbs 0 v=v(stbr)*v(run)
bf0 f0s 0 v=v(f0r)*v(run)
bf1 f1s 0 v=v(f1r)*v(run)
bf2 f2s 0 v=v(f2r)*v(run)
bf3 f3s 0 v=v(f3r)*v(run)
bf4 f4s 0 v=v(f4r)*v(run)
bf5 f5s 0 v=v(f5r)*v(run)

* drive through 1 kOhm
rrst rsts sar_rst 1k
rstb stbs strobe 1k
rf0 f0s f0 1k
rf1 f1s f1 1k
rf2 f2s f2 1k
rf3 f3s f3 1k
rf4 f4s f4 1k
rf5 f5s f5 1k

* power down after the scans, wake 3 us later
vpd pdr 0 pwl(0 0 {tpd} 0 {tpd+1n} {vdd} {twake} {vdd} {twake+1n} 0)
rpd pdr pd_a 1k

* place the blocks
xfe cal vref_sar f5 f4 f3 f2 f1 f0 sar_rst vbn vbnc vbt pd_a vdda_fe 0 sar_frontend
xcmp cal vref_sar strobe cmp pd_a vbn vbnc vdda_cmp 0 comparator
ccmp cmp 0 5f

* read the preamplifier gain at 4 mV
vgm gm 0 {vdd/2}
vgp gpp gm 2m
vgn gm gn 2m
xcg gpp gn 0 cmpg 0 vbn vbnc vdda 0 comparator

.control
set noaskquit
echo "operating point"
op
let gain = (v(xcg.d2) - v(xcg.d1)) / 4m
echo "preamp_gain = $&gain"

save v(cmp) v(cal) v(vref_sar) v(xfe.vgp) v(xfe.vgf) i(vfe) i(vcmp)
echo "transient: three scans, power-down, wake, 12 us to settle"
tran 1n 46u 0 2n

* resample on a 1 ns grid so that samples can be indexed
linearize v(cmp) v(cal) v(vref_sar) v(xfe.vgp) v(xfe.vgf) i(vfe) i(vcmp)
let tl = time
let dt = tl[1] - tl[0]
let vout = v(cmp)
let dv = v(cal) - v(vref_sar)
let ife = vfe#branch
let icm = vcmp#branch
let fails = 0

* decide each code just before the next reset, read cal less vref_sar at the strobe
let s = 0
foreach tag m8 0 p8
  let j = 0
  let ones = 0
  let flips = 0
  let prev = 1
  let dv_prev = 0
  let cross = -1
  let step_mv = -1
  while j < 32
    let tcode = 1u + (32*s + j)*300n
    let kd = floor((tcode + 295n - tl[0])/dt + 0.5)
    let ks = floor((tcode + 200n - tl[0])/dt + 0.5)
    let b = 0
    if vout[kd] > 0.8
      let b = 1
      let ones = ones + 1
    end
    let dv_now = dv[ks]
    if b <> prev
      let flips = flips + 1
      let cross = 23 + j + dv_prev/(dv_prev - dv_now)
      let step_mv = (dv_now - dv_prev)*1e3
    end
    let prev = b
    let dv_prev = dv_now
    let j = j + 1
  end
  let tcode = 23 + ones
  echo "scan $tag: $&ones codes with cmp high, $&flips decision changes"
  if (flips <> 1) | (ones < 1)
    echo "error: scan $tag must start high and change its decision exactly once"
    let fails = fails + 1
  end
  echo "transition_code_$tag = $&tcode"
  echo "crossing_fine_$tag = $&cross"
  echo "mv_per_fine_$tag = $&step_mv"
  if s = 0
    let cross_m8 = cross
  end
  if s = 1
    let cross_0 = cross
  end
  if s = 2
    let cross_p8 = cross
  end
  let s = s + 1
end
let code_per_fine = (cross_p8 - cross_m8) / 16
let step_low = abs(cross_0 - cross_m8 - 8)
let step_high = abs(cross_p8 - cross_0 - 8)
let step_error = step_low
if step_high > step_low
  let step_error = step_high
end
echo "code_per_fine = $&code_per_fine"
echo "code_step_error_fine = $&step_error"

echo "supply currents"
let k0 = floor((1u - tl[0])/dt)
let k1 = floor((1u + 96*300n - tl[0])/dt)
let cal_path_ua = -mean(ife[k0,k1]) * 1e6
let comparator_ua = -mean(icm[k0,k1]) * 1e6
echo "cal_path_ua = $&cal_path_ua"
echo "comparator_ua = $&comparator_ua"

let tpd = 1u + 96*300n + 0.5u
let twake = tpd + 3u
let kp0 = floor((tpd + 2u - tl[0])/dt)
let kp1 = floor((tpd + 3u - tl[0])/dt)
let pd_current_ua = -(mean(ife[kp0,kp1]) + mean(icm[kp0,kp1])) * 1e6
let cmp_pd = vout[kp1]
echo "pd_current_ua = $&pd_current_ua"
echo "cmp_in_pd_v = $&cmp_pd"
if cmp_pd > 0.1
  echo "error: cmp is not low in power-down"
  let fails = fails + 1
end

echo "wake: vref_sar within 2 mV, mirror and fine DAC gates within 0.2 mV of their level before the scans"
* Take each wake time at the last exit from its band, so that a node which
* crosses early and then rings or drifts back out is not read as settled.
let kb0 = floor((0.5u - tl[0])/dt)
let kb1 = floor((0.9u - tl[0])/dt)
let kw = floor((twake - tl[0])/dt)
let kend = length(tl) - 1
let idx = vector(length(tl))
let wake_us = vector(3)
let n = 0
foreach node vref_sar xfe.vgp xfe.vgf
  let x = v($node)
  let band = 0.2m
  if n = 0
    let band = 2m
  end
  let level = mean(x[kb0,kb1])
  let outside = abs(x - level) gt band
  if outside[kend] > 0.5
    echo "error: $node is outside its band at the end of the record"
    let fails = fails + 1
  end
  let late = outside[kw,kend] * idx[kw,kend]
  let klast = vecmax(late)
  let wake_us[n] = 0
  if klast > 0
    let wake_us[n] = (tl[klast] + dt - twake) * 1e6
  end
  let n = n + 1
end
let vref_wake_us = wake_us[0]
let mirror_wake_us = wake_us[1]
let fine_bias_wake_us = wake_us[2]
echo "vref_wake_us = $&vref_wake_us"
echo "mirror_wake_us = $&mirror_wake_us"
echo "fine_bias_wake_us = $&fine_bias_wake_us"
echo "sar_dev_failures = $&fails"
.endc
.end
