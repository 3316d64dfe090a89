v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 40 0 0 {name=p1 lab=t1}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=t2}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=clkl}
C {devices/ipin.sym} -400 160 0 0 {name=p4 lab=clklb}
C {devices/opin.sym} -400 200 0 0 {name=p5 lab=t1o}
C {devices/opin.sym} -400 240 0 0 {name=p6 lab=t2o}
C {devices/iopin.sym} -400 280 0 0 {name=p7 lab=vdda}
C {devices/iopin.sym} -400 320 0 0 {name=p8 lab=vssa}
T {spare cell only: its trim changes at a swap while it stays on the output} 0 -600 0 0 0.2 0.2 {}
T {retiming latch t1} 0 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=Mtnt1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l65 lab=t1o}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l66 lab=t1}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l67 lab=clklb}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l68 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=Mtpt1 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -220 0 0 {name=l69 lab=t1o}
C {devices/lab_pin.sym} 20 -280 0 0 {name=l70 lab=t1}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l71 lab=clkl}
C {devices/lab_pin.sym} 20 -250 0 0 {name=l72 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=Mipt1 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l73 lab=t1b}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l74 lab=vdda}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l75 lab=t1o}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l76 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 200 -250 0 0 {name=Mint1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -280 0 0 {name=l77 lab=t1b}
C {devices/lab_pin.sym} 220 -220 0 0 {name=l78 lab=vssa}
C {devices/lab_pin.sym} 180 -250 0 0 {name=l79 lab=t1o}
C {devices/lab_pin.sym} 220 -250 0 0 {name=l80 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=Mkpt1 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l81 lab=t1o}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l82 lab=vdda}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l83 lab=t1b}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l84 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 400 -250 0 0 {name=Mknt1 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -280 0 0 {name=l85 lab=t1o}
C {devices/lab_pin.sym} 420 -220 0 0 {name=l86 lab=vssa}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l87 lab=t1b}
C {devices/lab_pin.sym} 420 -250 0 0 {name=l88 lab=vssa}
T {retiming latch t2} 600 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=Mtnt2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l89 lab=t2o}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l90 lab=t2}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l91 lab=clklb}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l92 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 600 -250 0 0 {name=Mtpt2 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -220 0 0 {name=l93 lab=t2o}
C {devices/lab_pin.sym} 620 -280 0 0 {name=l94 lab=t2}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l95 lab=clkl}
C {devices/lab_pin.sym} 620 -250 0 0 {name=l96 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=Mipt2 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l97 lab=t2b}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l98 lab=vdda}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l99 lab=t2o}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l100 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 800 -250 0 0 {name=Mint2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -280 0 0 {name=l101 lab=t2b}
C {devices/lab_pin.sym} 820 -220 0 0 {name=l102 lab=vssa}
C {devices/lab_pin.sym} 780 -250 0 0 {name=l103 lab=t2o}
C {devices/lab_pin.sym} 820 -250 0 0 {name=l104 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=Mkpt2 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -370 0 0 {name=l105 lab=t2o}
C {devices/lab_pin.sym} 1020 -430 0 0 {name=l106 lab=vdda}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l107 lab=t2b}
C {devices/lab_pin.sym} 1020 -400 0 0 {name=l108 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -250 0 0 {name=Mknt2 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -280 0 0 {name=l109 lab=t2o}
C {devices/lab_pin.sym} 1020 -220 0 0 {name=l110 lab=vssa}
C {devices/lab_pin.sym} 980 -250 0 0 {name=l111 lab=t2b}
C {devices/lab_pin.sym} 1020 -250 0 0 {name=l112 lab=vssa}
T {weak keepers, so a write through the gate wins} 460 -410 0 0 0.2 0.2 {}
