v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 40 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=clkl}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=clklb}
C {devices/iopin.sym} -400 160 0 0 {name=p4 lab=c}
C {devices/iopin.sym} -400 200 0 0 {name=p5 lab=outp}
C {devices/iopin.sym} -400 240 0 0 {name=p6 lab=outn}
C {devices/iopin.sym} -400 280 0 0 {name=p7 lab=vdda}
C {devices/iopin.sym} -400 320 0 0 {name=p8 lab=vssa}
T {retiming latch d} 0 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=Mtnd L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l1 lab=xd}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l2 lab=d}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l3 lab=clklb}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l4 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=Mtpd L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -220 0 0 {name=l5 lab=xd}
C {devices/lab_pin.sym} 20 -280 0 0 {name=l6 lab=d}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l7 lab=clkl}
C {devices/lab_pin.sym} 20 -250 0 0 {name=l8 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=Mipd L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l9 lab=dqb}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l10 lab=vdda}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l11 lab=xd}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l12 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 200 -250 0 0 {name=Mind L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -280 0 0 {name=l13 lab=dqb}
C {devices/lab_pin.sym} 220 -220 0 0 {name=l14 lab=vssa}
C {devices/lab_pin.sym} 180 -250 0 0 {name=l15 lab=xd}
C {devices/lab_pin.sym} 220 -250 0 0 {name=l16 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=Mopd L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l17 lab=dq}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l18 lab=vdda}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l19 lab=dqb}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l20 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 400 -250 0 0 {name=Mond L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -280 0 0 {name=l21 lab=dq}
C {devices/lab_pin.sym} 420 -220 0 0 {name=l22 lab=vssa}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l23 lab=dqb}
C {devices/lab_pin.sym} 420 -250 0 0 {name=l24 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=Mfnd L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l25 lab=xd}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l26 lab=dq}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l27 lab=clkl}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l28 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 600 -250 0 0 {name=Mfpd L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -220 0 0 {name=l29 lab=xd}
C {devices/lab_pin.sym} 620 -280 0 0 {name=l30 lab=dq}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l31 lab=clklb}
C {devices/lab_pin.sym} 620 -250 0 0 {name=l32 lab=vdda}
T {output drivers, fast rise and weak fall} 0 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=Mdpgp L=0.35 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 130 0 0 {name=l33 lab=gp}
C {devices/lab_pin.sym} 20 70 0 0 {name=l34 lab=vdda}
C {devices/lab_pin.sym} -20 100 0 0 {name=l35 lab=dqb}
C {devices/lab_pin.sym} 20 100 0 0 {name=l36 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=Mdngp L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 220 0 0 {name=l37 lab=gp}
C {devices/lab_pin.sym} 20 280 0 0 {name=l38 lab=vssa}
C {devices/lab_pin.sym} -20 250 0 0 {name=l39 lab=dqb}
C {devices/lab_pin.sym} 20 250 0 0 {name=l40 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=Mdpgn L=0.35 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 130 0 0 {name=l41 lab=gn}
C {devices/lab_pin.sym} 420 70 0 0 {name=l42 lab=vdda}
C {devices/lab_pin.sym} 380 100 0 0 {name=l43 lab=dq}
C {devices/lab_pin.sym} 420 100 0 0 {name=l44 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=Mdngn L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 220 0 0 {name=l45 lab=gn}
C {devices/lab_pin.sym} 420 280 0 0 {name=l46 lab=vssa}
C {devices/lab_pin.sym} 380 250 0 0 {name=l47 lab=dq}
C {devices/lab_pin.sym} 420 250 0 0 {name=l48 lab=vssa}
T {current switches, common gate} 0 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 550 0 0 {name=Mswp L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 520 0 0 {name=l49 lab=outp}
C {devices/lab_pin.sym} 20 580 0 0 {name=l50 lab=c}
C {devices/lab_pin.sym} -20 550 0 0 {name=l51 lab=gp}
C {devices/lab_pin.sym} 20 550 0 0 {name=l52 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 400 550 0 0 {name=Mswn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 520 0 0 {name=l53 lab=outn}
C {devices/lab_pin.sym} 420 580 0 0 {name=l54 lab=c}
C {devices/lab_pin.sym} 380 550 0 0 {name=l55 lab=gn}
C {devices/lab_pin.sym} 420 550 0 0 {name=l56 lab=vssa}
