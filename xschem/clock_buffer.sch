v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 40 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=pd_a}
C {devices/opin.sym} -400 120 0 0 {name=p3 lab=clkl}
C {devices/opin.sym} -400 160 0 0 {name=p4 lab=clklb}
C {devices/iopin.sym} -400 200 0 0 {name=p5 lab=vdda}
C {devices/iopin.sym} -400 240 0 0 {name=p6 lab=vssa}
T {pd_a changes just after a rising clk edge, so the OR cannot glitch} 0 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=Mna L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 70 0 0 {name=l1 lab=x1}
C {devices/lab_pin.sym} 20 130 0 0 {name=l2 lab=vssa}
C {devices/lab_pin.sym} -20 100 0 0 {name=l3 lab=clk}
C {devices/lab_pin.sym} 20 100 0 0 {name=l4 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=Mnb L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 70 0 0 {name=l5 lab=x1}
C {devices/lab_pin.sym} 220 130 0 0 {name=l6 lab=vssa}
C {devices/lab_pin.sym} 180 100 0 0 {name=l7 lab=pd_a}
C {devices/lab_pin.sym} 220 100 0 0 {name=l8 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 -50 0 0 {name=Mpa L=0.35 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -20 0 0 {name=l9 lab=x1s}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l10 lab=vdda}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l11 lab=clk}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l12 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 200 -50 0 0 {name=Mpb L=0.35 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -20 0 0 {name=l13 lab=x1}
C {devices/lab_pin.sym} 220 -80 0 0 {name=l14 lab=x1s}
C {devices/lab_pin.sym} 180 -50 0 0 {name=l15 lab=pd_a}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l16 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 400 -50 0 0 {name=Mp1 L=0.35 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -20 0 0 {name=l17 lab=x2}
C {devices/lab_pin.sym} 420 -80 0 0 {name=l18 lab=vdda}
C {devices/lab_pin.sym} 380 -50 0 0 {name=l19 lab=x1}
C {devices/lab_pin.sym} 420 -50 0 0 {name=l20 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=Mn1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 70 0 0 {name=l21 lab=x2}
C {devices/lab_pin.sym} 420 130 0 0 {name=l22 lab=vssa}
C {devices/lab_pin.sym} 380 100 0 0 {name=l23 lab=x1}
C {devices/lab_pin.sym} 420 100 0 0 {name=l24 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 600 -50 0 0 {name=Mp2 L=0.35 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -20 0 0 {name=l25 lab=x3}
C {devices/lab_pin.sym} 620 -80 0 0 {name=l26 lab=vdda}
C {devices/lab_pin.sym} 580 -50 0 0 {name=l27 lab=x2}
C {devices/lab_pin.sym} 620 -50 0 0 {name=l28 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=Mn2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 70 0 0 {name=l29 lab=x3}
C {devices/lab_pin.sym} 620 130 0 0 {name=l30 lab=vssa}
C {devices/lab_pin.sym} 580 100 0 0 {name=l31 lab=x2}
C {devices/lab_pin.sym} 620 100 0 0 {name=l32 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 800 -50 0 0 {name=Mp3 L=0.35 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -20 0 0 {name=l33 lab=clkl}
C {devices/lab_pin.sym} 820 -80 0 0 {name=l34 lab=vdda}
C {devices/lab_pin.sym} 780 -50 0 0 {name=l35 lab=x3}
C {devices/lab_pin.sym} 820 -50 0 0 {name=l36 lab=vdda}
T {drives 80 latch gates} 860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=Mn3 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 70 0 0 {name=l37 lab=clkl}
C {devices/lab_pin.sym} 820 130 0 0 {name=l38 lab=vssa}
C {devices/lab_pin.sym} 780 100 0 0 {name=l39 lab=x3}
C {devices/lab_pin.sym} 820 100 0 0 {name=l40 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -50 0 0 {name=Mp4 L=0.35 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -20 0 0 {name=l41 lab=clklb}
C {devices/lab_pin.sym} 1020 -80 0 0 {name=l42 lab=vdda}
C {devices/lab_pin.sym} 980 -50 0 0 {name=l43 lab=x2}
C {devices/lab_pin.sym} 1020 -50 0 0 {name=l44 lab=vdda}
T {drives 80 latch gates} 1060 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=Mn4 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l45 lab=clklb}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l46 lab=vssa}
C {devices/lab_pin.sym} 980 100 0 0 {name=l47 lab=x2}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l48 lab=vssa}
