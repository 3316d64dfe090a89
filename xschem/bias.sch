v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=iref}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=pd_a}
C {devices/opin.sym} -400 120 0 0 {name=p3 lab=vbn}
C {devices/opin.sym} -400 160 0 0 {name=p4 lab=vbnc}
C {devices/iopin.sym} -400 200 0 0 {name=p5 lab=vdda}
C {devices/iopin.sym} -400 240 0 0 {name=p6 lab=vssa}
T {cascode mirror input, a unit copy at 16 uA} 0 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=Mcasc L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 20 0 0 {name=l1 lab=iref}
C {devices/lab_pin.sym} 20 80 0 0 {name=l2 lab=sb}
C {devices/lab_pin.sym} -20 50 0 0 {name=l3 lab=vbnc}
C {devices/lab_pin.sym} 20 50 0 0 {name=l4 lab=vssa}
T {unit cascode copy} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=Mdiode L=4 W=8.192 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 220 0 0 {name=l5 lab=sb}
C {devices/lab_pin.sym} 20 280 0 0 {name=l6 lab=vssa}
C {devices/lab_pin.sym} -20 250 0 0 {name=l7 lab=vbn}
C {devices/lab_pin.sym} 20 250 0 0 {name=l8 lab=vssa}
T {16 uA in, 15.625 uA per unit} 60 240 0 0 0.2 0.2 {}
T {The switch sits in the gate line, where it carries no current, because a series} 0 -340 0 0 0.2 0.2 {}
T {switch in the 16 uA path ran out of gate drive at ss, 1.62 V, -40 C.} 0 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 50 0 0 {name=Mswitch L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 20 0 0 {name=l9 lab=iref}
C {devices/lab_pin.sym} 320 80 0 0 {name=l10 lab=vbn}
C {devices/lab_pin.sym} 280 50 0 0 {name=l11 lab=pdb}
C {devices/lab_pin.sym} 320 50 0 0 {name=l12 lab=vssa}
T {opens the mirror in power-down} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -150 0 0 {name=Mpullup L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -120 0 0 {name=l13 lab=iref}
C {devices/lab_pin.sym} 320 -180 0 0 {name=l14 lab=vdda}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l15 lab=pdb}
C {devices/lab_pin.sym} 320 -150 0 0 {name=l16 lab=vdda}
T {stops the upstream mirror} 360 -160 0 0 0.2 0.2 {}
T {cascode gate, 3.8 uA into a long diode} 600 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=Msink L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 220 0 0 {name=l17 lab=pg}
C {devices/lab_pin.sym} 620 280 0 0 {name=l18 lab=vssa}
C {devices/lab_pin.sym} 580 250 0 0 {name=l19 lab=vbn}
C {devices/lab_pin.sym} 620 250 0 0 {name=l20 lab=vssa}
T {quarter unit} 660 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -150 0 0 {name=Mpdiode L=2 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -120 0 0 {name=l21 lab=pg}
C {devices/lab_pin.sym} 620 -180 0 0 {name=l22 lab=vdda}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l23 lab=pg}
C {devices/lab_pin.sym} 620 -150 0 0 {name=l24 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -150 0 0 {name=Mpmirror L=2 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -120 0 0 {name=l25 lab=vbnc}
C {devices/lab_pin.sym} 920 -180 0 0 {name=l26 lab=vdda}
C {devices/lab_pin.sym} 880 -150 0 0 {name=l27 lab=pg}
C {devices/lab_pin.sym} 920 -150 0 0 {name=l28 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=Mcdiode L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 220 0 0 {name=l29 lab=vbnc}
C {devices/lab_pin.sym} 920 280 0 0 {name=l30 lab=vssa}
C {devices/lab_pin.sym} 880 250 0 0 {name=l31 lab=vbnc}
C {devices/lab_pin.sym} 920 250 0 0 {name=l32 lab=vssa}
T {sets vbnc near 1.1 V} 960 240 0 0 0.2 0.2 {}
T {power-down clamps} 1200 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -150 0 0 {name=Mpdp L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -120 0 0 {name=l33 lab=pdb}
C {devices/lab_pin.sym} 1220 -180 0 0 {name=l34 lab=vdda}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l35 lab=pd_a}
C {devices/lab_pin.sym} 1220 -150 0 0 {name=l36 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1200 50 0 0 {name=Mpdn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 20 0 0 {name=l37 lab=pdb}
C {devices/lab_pin.sym} 1220 80 0 0 {name=l38 lab=vssa}
C {devices/lab_pin.sym} 1180 50 0 0 {name=l39 lab=pd_a}
C {devices/lab_pin.sym} 1220 50 0 0 {name=l40 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1500 50 0 0 {name=Mclampn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 20 0 0 {name=l41 lab=vbn}
C {devices/lab_pin.sym} 1520 80 0 0 {name=l42 lab=vssa}
C {devices/lab_pin.sym} 1480 50 0 0 {name=l43 lab=pd_a}
C {devices/lab_pin.sym} 1520 50 0 0 {name=l44 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1800 50 0 0 {name=Mclampc L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 20 0 0 {name=l45 lab=vbnc}
C {devices/lab_pin.sym} 1820 80 0 0 {name=l46 lab=vssa}
C {devices/lab_pin.sym} 1780 50 0 0 {name=l47 lab=pd_a}
C {devices/lab_pin.sym} 1820 50 0 0 {name=l48 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -150 0 0 {name=Mclampp L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 -120 0 0 {name=l49 lab=pg}
C {devices/lab_pin.sym} 2120 -180 0 0 {name=l50 lab=vdda}
C {devices/lab_pin.sym} 2080 -150 0 0 {name=l51 lab=pdb}
C {devices/lab_pin.sym} 2120 -150 0 0 {name=l52 lab=vdda}
