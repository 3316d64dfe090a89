v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 40 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=w}
C {devices/ipin.sym} -400 200 0 0 {name=p5 lab=clkl}
C {devices/ipin.sym} -400 240 0 0 {name=p6 lab=clklb}
C {devices/iopin.sym} -400 280 0 0 {name=p7 lab=c}
C {devices/iopin.sym} -400 320 0 0 {name=p8 lab=sump}
C {devices/iopin.sym} -400 360 0 0 {name=p9 lab=sumn}
C {devices/iopin.sym} -400 400 0 0 {name=p10 lab=cal}
C {devices/iopin.sym} -400 520 0 0 {name=p13 lab=vdda}
C {devices/iopin.sym} -400 560 0 0 {name=p14 lab=vssa}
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
T {retiming latch w} 800 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -400 0 0 {name=Mtnw L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l33 lab=xw}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l34 lab=w}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l35 lab=clklb}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l36 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 800 -250 0 0 {name=Mtpw L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -220 0 0 {name=l37 lab=xw}
C {devices/lab_pin.sym} 820 -280 0 0 {name=l38 lab=w}
C {devices/lab_pin.sym} 780 -250 0 0 {name=l39 lab=clkl}
C {devices/lab_pin.sym} 820 -250 0 0 {name=l40 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=Mipw L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -370 0 0 {name=l41 lab=wqb}
C {devices/lab_pin.sym} 1020 -430 0 0 {name=l42 lab=vdda}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l43 lab=xw}
C {devices/lab_pin.sym} 1020 -400 0 0 {name=l44 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -250 0 0 {name=Minw L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -280 0 0 {name=l45 lab=wqb}
C {devices/lab_pin.sym} 1020 -220 0 0 {name=l46 lab=vssa}
C {devices/lab_pin.sym} 980 -250 0 0 {name=l47 lab=xw}
C {devices/lab_pin.sym} 1020 -250 0 0 {name=l48 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=Mopw L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l49 lab=wq}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l50 lab=vdda}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l51 lab=wqb}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l52 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -250 0 0 {name=Monw L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -280 0 0 {name=l53 lab=wq}
C {devices/lab_pin.sym} 1220 -220 0 0 {name=l54 lab=vssa}
C {devices/lab_pin.sym} 1180 -250 0 0 {name=l55 lab=wqb}
C {devices/lab_pin.sym} 1220 -250 0 0 {name=l56 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -400 0 0 {name=Mfnw L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 -430 0 0 {name=l57 lab=xw}
C {devices/lab_pin.sym} 1420 -370 0 0 {name=l58 lab=wq}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l59 lab=clkl}
C {devices/lab_pin.sym} 1420 -400 0 0 {name=l60 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -250 0 0 {name=Mfpw L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 -220 0 0 {name=l61 lab=xw}
C {devices/lab_pin.sym} 1420 -280 0 0 {name=l62 lab=wq}
C {devices/lab_pin.sym} 1380 -250 0 0 {name=l63 lab=clklb}
C {devices/lab_pin.sym} 1420 -250 0 0 {name=l64 lab=vdda}
T {output drivers, fast rise and weak fall} 0 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=Mhd L=0.35 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 130 0 0 {name=l113 lab=hd}
C {devices/lab_pin.sym} 20 70 0 0 {name=l114 lab=vdda}
C {devices/lab_pin.sym} -20 100 0 0 {name=l115 lab=wq}
C {devices/lab_pin.sym} 20 100 0 0 {name=l116 lab=vdda}
T {shared, off while w is high} 40 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=Mdpgp L=0.35 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 130 0 0 {name=l117 lab=gp}
C {devices/lab_pin.sym} 420 70 0 0 {name=l118 lab=hd}
C {devices/lab_pin.sym} 380 100 0 0 {name=l119 lab=dqb}
C {devices/lab_pin.sym} 420 100 0 0 {name=l120 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=Mdngp L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 220 0 0 {name=l121 lab=gp}
C {devices/lab_pin.sym} 420 280 0 0 {name=l122 lab=vssa}
C {devices/lab_pin.sym} 380 250 0 0 {name=l123 lab=dqb}
C {devices/lab_pin.sym} 420 250 0 0 {name=l124 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=Mwngp L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 220 0 0 {name=l125 lab=gp}
C {devices/lab_pin.sym} 620 280 0 0 {name=l126 lab=vssa}
C {devices/lab_pin.sym} 580 250 0 0 {name=l127 lab=wq}
C {devices/lab_pin.sym} 620 250 0 0 {name=l128 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1000 100 0 0 {name=Mdpgn L=0.35 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l129 lab=gn}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l130 lab=hd}
C {devices/lab_pin.sym} 980 100 0 0 {name=l131 lab=dq}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l132 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1000 250 0 0 {name=Mdngn L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l133 lab=gn}
C {devices/lab_pin.sym} 1020 280 0 0 {name=l134 lab=vssa}
C {devices/lab_pin.sym} 980 250 0 0 {name=l135 lab=dq}
C {devices/lab_pin.sym} 1020 250 0 0 {name=l136 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=Mwngn L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l137 lab=gn}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l138 lab=vssa}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l139 lab=wq}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l140 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1800 100 0 0 {name=Mdpgc L=0.35 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l141 lab=gc}
C {devices/lab_pin.sym} 1820 70 0 0 {name=l142 lab=vdda}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l143 lab=wqb}
C {devices/lab_pin.sym} 1820 100 0 0 {name=l144 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1800 250 0 0 {name=Mngcp L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 220 0 0 {name=l145 lab=gc}
C {devices/lab_pin.sym} 1820 280 0 0 {name=l146 lab=vssa}
C {devices/lab_pin.sym} 1780 250 0 0 {name=l147 lab=gp}
C {devices/lab_pin.sym} 1820 250 0 0 {name=l148 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2000 250 0 0 {name=Mngcn L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 220 0 0 {name=l149 lab=gc}
C {devices/lab_pin.sym} 2020 280 0 0 {name=l150 lab=vssa}
C {devices/lab_pin.sym} 1980 250 0 0 {name=l151 lab=gn}
C {devices/lab_pin.sym} 2020 250 0 0 {name=l152 lab=vssa}
T {gc falls only once gp or gn is up} 1840 340 0 0 0.2 0.2 {}
T {current switches, common gate} 0 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 550 0 0 {name=Mswp L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 520 0 0 {name=l153 lab=sump}
C {devices/lab_pin.sym} 20 580 0 0 {name=l154 lab=c}
C {devices/lab_pin.sym} -20 550 0 0 {name=l155 lab=gp}
C {devices/lab_pin.sym} 20 550 0 0 {name=l156 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 400 550 0 0 {name=Mswn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 520 0 0 {name=l157 lab=sumn}
C {devices/lab_pin.sym} 420 580 0 0 {name=l158 lab=c}
C {devices/lab_pin.sym} 380 550 0 0 {name=l159 lab=gn}
C {devices/lab_pin.sym} 420 550 0 0 {name=l160 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 800 550 0 0 {name=Mswc L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 520 0 0 {name=l161 lab=cal}
C {devices/lab_pin.sym} 820 580 0 0 {name=l162 lab=c}
C {devices/lab_pin.sym} 780 550 0 0 {name=l163 lab=gc}
C {devices/lab_pin.sym} 820 550 0 0 {name=l164 lab=vssa}
T {to the SAR} 860 540 0 0 0.2 0.2 {}
