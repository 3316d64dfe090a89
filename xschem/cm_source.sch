v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Common-mode current source} -400 -120 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=sump}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=sumn}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=vbn}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=vbnc}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=pd_a}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vdda}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=4 W=16 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vbp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=vssa}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vbn}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vssa}
T {2 units of segments} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=M3 L=1 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 lab=vdda}
C {devices/lab_pin.sym} 280 30 0 1 {name=l6 lab=pref}
C {devices/lab_pin.sym} 240 0 0 0 {name=l7 lab=vbp}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 lab=vdda}
T {standard Vt, no room for an nmos cascode at ss} 200 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=M15 L=0.5 W=16 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l9 lab=pref}
C {devices/lab_pin.sym} 540 30 0 1 {name=l10 lab=vbp}
C {devices/lab_pin.sym} 500 0 0 0 {name=l11 lab=vbpc}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 lab=vdda}
T {density of M8} 460 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=M4 L=4 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l13 lab=bias2}
C {devices/lab_pin.sym} 800 30 0 1 {name=l14 lab=vssa}
C {devices/lab_pin.sym} 760 0 0 0 {name=l15 lab=vbn}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 lab=vssa}
T {one unit} 720 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=M5 L=0.5 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l17 lab=vbpc}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l18 lab=bias2}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l19 lab=vbnc}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l20 lab=vssa}
T {cascode} 980 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 0 0 0 {name=M6 L=0.5 W=0.82 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l21 lab=vdda}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l22 lab=vbpc}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l23 lab=vbpc}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l24 lab=vdda}
T {0.35 V above M8} 1240 45 0 0 0.2 0.2 {}
T {width balances the margins of M5 and M7 at 1.62 V} 1240 65 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=M7 L=1 W=65.28 nf=16 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l25 lab=vdda}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l26 lab=srcp}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l27 lab=vbp}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l28 lab=vdda}
T {4.08 x M3, half of full scale} 1500 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 0 0 0 {name=M8 L=0.5 W=64 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 -30 0 1 {name=l29 lab=srcp}
C {devices/lab_pin.sym} 1840 30 0 1 {name=l30 lab=sump}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l31 lab=vbpc}
C {devices/lab_pin.sym} 1840 0 0 1 {name=l32 lab=vdda}
T {cascode} 1760 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=M9 L=1 W=65.28 nf=16 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 410 0 1 {name=l33 lab=vdda}
C {devices/lab_pin.sym} 20 470 0 1 {name=l34 lab=srcn}
C {devices/lab_pin.sym} -20 440 0 0 {name=l35 lab=vbp}
C {devices/lab_pin.sym} 20 440 0 1 {name=l36 lab=vdda}
T {4.08 x M3, half of full scale} -60 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 440 0 0 {name=M10 L=0.5 W=64 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 410 0 1 {name=l37 lab=srcn}
C {devices/lab_pin.sym} 280 470 0 1 {name=l38 lab=sumn}
C {devices/lab_pin.sym} 240 440 0 0 {name=l39 lab=vbpc}
C {devices/lab_pin.sym} 280 440 0 1 {name=l40 lab=vdda}
T {cascode} 200 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 440 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 410 0 1 {name=l41 lab=vdda}
C {devices/lab_pin.sym} 540 470 0 1 {name=l42 lab=pd_b}
C {devices/lab_pin.sym} 500 440 0 0 {name=l43 lab=pd_a}
C {devices/lab_pin.sym} 540 440 0 1 {name=l44 lab=vdda}
T {pd inverter} 460 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 440 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 410 0 1 {name=l45 lab=pd_b}
C {devices/lab_pin.sym} 800 470 0 1 {name=l46 lab=vssa}
C {devices/lab_pin.sym} 760 440 0 0 {name=l47 lab=pd_a}
C {devices/lab_pin.sym} 800 440 0 1 {name=l48 lab=vssa}
T {pd inverter} 720 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 440 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 410 0 1 {name=l49 lab=vdda}
C {devices/lab_pin.sym} 1060 470 0 1 {name=l50 lab=vbp}
C {devices/lab_pin.sym} 1020 440 0 0 {name=l51 lab=pd_b}
C {devices/lab_pin.sym} 1060 440 0 1 {name=l52 lab=vdda}
T {pull up in pd} 980 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 440 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 410 0 1 {name=l53 lab=vdda}
C {devices/lab_pin.sym} 1320 470 0 1 {name=l54 lab=vbpc}
C {devices/lab_pin.sym} 1280 440 0 0 {name=l55 lab=pd_b}
C {devices/lab_pin.sym} 1320 440 0 1 {name=l56 lab=vdda}
T {pull up in pd} 1240 485 0 0 0.2 0.2 {}
