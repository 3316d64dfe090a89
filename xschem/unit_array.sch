v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 40 0 0 {name=p1 lab=vbn}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=vbnc}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=t1[15:0]}
C {devices/ipin.sym} -400 160 0 0 {name=p4 lab=t2[15:0]}
C {devices/iopin.sym} -400 200 0 0 {name=p5 lab=c[15:0]}
C {devices/iopin.sym} -400 240 0 0 {name=p6 lab=vssa}
T {unit 0 is the spare, units 1 to 15 the thermometer cells} -400 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mmain[15:0] L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=s[15:0]}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=vssa}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vbn}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vssa}
T {main source, 32 um2 for 0.6% sigma} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=Mcasc[15:0] L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l5 lab=c[15:0]}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l6 lab=s[15:0]}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l7 lab=vbnc}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l8 lab=vssa}
T {cascode, keeps s near 0.3 V} 60 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=Mtrim1[15:0] L=13 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 170 0 0 {name=l9 lab=ts1[15:0]}
C {devices/lab_pin.sym} 420 230 0 0 {name=l10 lab=vssa}
C {devices/lab_pin.sym} 380 200 0 0 {name=l11 lab=vbn}
C {devices/lab_pin.sym} 420 200 0 0 {name=l12 lab=vssa}
T {one trim step, 0.25 uA} 460 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=Mswitch1[15:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l13 lab=s[15:0]}
C {devices/lab_pin.sym} 420 30 0 0 {name=l14 lab=ts1[15:0]}
C {devices/lab_pin.sym} 380 0 0 0 {name=l15 lab=t1[15:0]}
C {devices/lab_pin.sym} 420 0 0 0 {name=l16 lab=vssa}
T {trim switch} 460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=Mtrim2a[15:0] L=13 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 170 0 0 {name=l17 lab=ts2[15:0]}
C {devices/lab_pin.sym} 820 230 0 0 {name=l18 lab=vssa}
C {devices/lab_pin.sym} 780 200 0 0 {name=l19 lab=vbn}
C {devices/lab_pin.sym} 820 200 0 0 {name=l20 lab=vssa}
T {two steps from two} 860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=Mtrim2b[15:0] L=13 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l21 lab=ts2[15:0]}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l22 lab=vssa}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l23 lab=vbn}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l24 lab=vssa}
T {equal trim devices} 1260 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=Mswitch2[15:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l25 lab=s[15:0]}
C {devices/lab_pin.sym} 820 30 0 0 {name=l26 lab=ts2[15:0]}
C {devices/lab_pin.sym} 780 0 0 0 {name=l27 lab=t2[15:0]}
C {devices/lab_pin.sym} 820 0 0 0 {name=l28 lab=vssa}
T {trim switch} 860 -10 0 0 0.2 0.2 {}
