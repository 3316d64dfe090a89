v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 40 0 0 {name=p1 lab=vbn}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=vbnc}
C {devices/iopin.sym} -400 120 0 0 {name=p3 lab=cb[3:0]}
C {devices/iopin.sym} -400 160 0 0 {name=p4 lab=vssa}
T {binary cells 8, 4, 2 and 1 uA on cb[3] to cb[0]} -400 -80 0 0 0.2 0.2 {}
T {widths set by simulation to a sixteenth of a unit at trim 1.5} -400 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M8[3:0] L=12 W=3.09 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=sb3}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=vssa}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vbn}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vssa}
T {8 uA, 148 um2 for 0.25%} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=Mc8 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l5 lab=cb[3]}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l6 lab=sb3}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l7 lab=vbnc}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l8 lab=vssa}
T {cascode} 60 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M4[1:0] L=12 W=3.08 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=sb2}
C {devices/lab_pin.sym} 420 30 0 0 {name=l10 lab=vssa}
C {devices/lab_pin.sym} 380 0 0 0 {name=l11 lab=vbn}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=vssa}
T {4 uA, 74 um2 for 0.35%} 460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=Mc4 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l13 lab=cb[2]}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l14 lab=sb2}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l15 lab=vbnc}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l16 lab=vssa}
T {cascode} 460 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M2 L=12 W=3.07 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 lab=sb1}
C {devices/lab_pin.sym} 820 30 0 0 {name=l18 lab=vssa}
C {devices/lab_pin.sym} 780 0 0 0 {name=l19 lab=vbn}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=vssa}
T {2 uA, one finger} 860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=Mc2 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l21 lab=cb[1]}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l22 lab=sb1}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l23 lab=vbnc}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l24 lab=vssa}
T {cascode} 860 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M1a L=12 W=3.24 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l25 lab=sb0}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l26 lab=mid0}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l27 lab=vbn}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 lab=vssa}
T {1 uA, two in series} 1260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M1b L=12 W=3.24 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l29 lab=mid0}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l30 lab=vssa}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l31 lab=vbn}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l32 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=Mc1 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l33 lab=cb[0]}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l34 lab=sb0}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l35 lab=vbnc}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l36 lab=vssa}
T {cascode} 1260 -210 0 0 0.2 0.2 {}
