v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 40 0 0 {name=p1 lab=vbn}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=vbnc}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=vbt}
C {devices/ipin.sym} -400 160 0 0 {name=p4 lab=t1[15:0]}
C {devices/ipin.sym} -400 200 0 0 {name=p5 lab=t2[15:0]}
C {devices/iopin.sym} -400 240 0 0 {name=p6 lab=c[15:0]}
C {devices/iopin.sym} -400 280 0 0 {name=p7 lab=vssa}
T {unit 0 is the spare, units 1 to 15 the thermometer cells} -400 -120 0 0 0.2 0.2 {}
T {every source is the segment, W 2 L 4, so the bias, reference cell and binary array track it} -400 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mseg0[15:0] L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=s[15:0]}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=vssa}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vbn}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vssa}
T {main segment, four give 0.47% sigma} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=Mseg1[15:0] L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=s[15:0]}
C {devices/lab_pin.sym} 420 30 0 0 {name=l6 lab=vssa}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 lab=vbn}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=Mseg2[15:0] L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=s[15:0]}
C {devices/lab_pin.sym} 820 30 0 0 {name=l10 lab=vssa}
C {devices/lab_pin.sym} 780 0 0 0 {name=l11 lab=vbn}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mseg3[15:0] L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=s[15:0]}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l14 lab=vssa}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l15 lab=vbn}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=Mcasc[15:0] L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l17 lab=c[15:0]}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l18 lab=s[15:0]}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l19 lab=vbnc}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l20 lab=vssa}
T {cascode, holds s near 0.3 V} 60 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=Mtrim1[15:0] L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 370 0 0 {name=l21 lab=ts1[15:0]}
C {devices/lab_pin.sym} 20 430 0 0 {name=l22 lab=vssa}
C {devices/lab_pin.sym} -20 400 0 0 {name=l23 lab=vbt}
C {devices/lab_pin.sym} 20 400 0 0 {name=l24 lab=vssa}
T {one trim step, a sixteenth of a segment} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=Mtrim2a[15:0] L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 370 0 0 {name=l25 lab=ts2[15:0]}
C {devices/lab_pin.sym} 420 430 0 0 {name=l26 lab=vssa}
C {devices/lab_pin.sym} 380 400 0 0 {name=l27 lab=vbt}
C {devices/lab_pin.sym} 420 400 0 0 {name=l28 lab=vssa}
T {two steps from two equal segments} 460 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=Mtrim2b[15:0] L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 370 0 0 {name=l29 lab=ts2[15:0]}
C {devices/lab_pin.sym} 820 430 0 0 {name=l30 lab=vssa}
C {devices/lab_pin.sym} 780 400 0 0 {name=l31 lab=vbt}
C {devices/lab_pin.sym} 820 400 0 0 {name=l32 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=Mswitch1[15:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 0 {name=l33 lab=s[15:0]}
C {devices/lab_pin.sym} 20 230 0 0 {name=l34 lab=ts1[15:0]}
C {devices/lab_pin.sym} -20 200 0 0 {name=l35 lab=t1[15:0]}
C {devices/lab_pin.sym} 20 200 0 0 {name=l36 lab=vssa}
T {trim switch, joins below the cascode} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=Mswitch2[15:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 170 0 0 {name=l37 lab=s[15:0]}
C {devices/lab_pin.sym} 420 230 0 0 {name=l38 lab=ts2[15:0]}
C {devices/lab_pin.sym} 380 200 0 0 {name=l39 lab=t2[15:0]}
C {devices/lab_pin.sym} 420 200 0 0 {name=l40 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=Mdummy[35:0] L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 0 {name=l41 lab=vssa}
C {devices/lab_pin.sym} 20 630 0 0 {name=l42 lab=vssa}
C {devices/lab_pin.sym} -20 600 0 0 {name=l43 lab=vssa}
C {devices/lab_pin.sym} 20 600 0 0 {name=l44 lab=vssa}
T {ring of dummy segments around the 8 x 8 grid} 60 590 0 0 0.2 0.2 {}
