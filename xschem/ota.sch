v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Folded-cascode OTA with class-AB output} -400 -120 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=senp}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=senn}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=vbn}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=vbnc}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=pd_a}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=vdda}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.5 W=48 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=foldp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=tailp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=inp}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vssa}
T {weak inversion, 2 units} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 0 0 0 {name=M2 L=0.5 W=48 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 lab=foldn}
C {devices/lab_pin.sym} 280 30 0 1 {name=l6 lab=tailn}
C {devices/lab_pin.sym} 240 0 0 0 {name=l7 lab=inn}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 lab=vssa}
T {weak inversion, 2 units} 200 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M3 L=2 W=64 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l9 lab=tailp}
C {devices/lab_pin.sym} 540 30 0 1 {name=l10 lab=vssa}
C {devices/lab_pin.sym} 500 0 0 0 {name=l11 lab=vbl}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 lab=vssa}
T {2 units, low vdsat} 460 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=M53 L=2 W=64 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l13 lab=tailn}
C {devices/lab_pin.sym} 800 30 0 1 {name=l14 lab=vssa}
C {devices/lab_pin.sym} 760 0 0 0 {name=l15 lab=vbl}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 lab=vssa}
T {2 units, low vdsat} 720 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 0 0 0 {name=R6 W=1.41 L=12.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l17 lab=tailp}
C {devices/lab_pin.sym} 1040 30 0 1 {name=l18 lab=tailn}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l19 lab=vssa}
T {3k, halves gm for slew rate} 980 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 0 0 0 {name=M50 L=0.5 W=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l20 lab=foldp}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l21 lab=tailp}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=vclamp}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l23 lab=vssa}
T {takes tail at low input} 1240 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 0 0 0 {name=M51 L=0.5 W=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l24 lab=foldn}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l25 lab=tailn}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l26 lab=vclamp}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l27 lab=vssa}
T {takes tail at low input} 1500 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 0 0 0 {name=M4 L=0.5 W=192 nf=48 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 -30 0 1 {name=l28 lab=vdda}
C {devices/lab_pin.sym} 1840 30 0 1 {name=l29 lab=foldp}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l30 lab=vbp}
C {devices/lab_pin.sym} 1840 0 0 1 {name=l31 lab=vdda}
T {6 units, standard Vt for output resistance} 1760 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 0 0 0 {name=M5 L=0.5 W=192 nf=48 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=l32 lab=vdda}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l33 lab=foldn}
C {devices/lab_pin.sym} 2060 0 0 0 {name=l34 lab=vbp}
C {devices/lab_pin.sym} 2100 0 0 1 {name=l35 lab=vdda}
T {6 units, standard Vt for output resistance} 2020 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 0 0 0 {name=M6 L=0.5 W=192 nf=48 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2360 -30 0 1 {name=l36 lab=foldp}
C {devices/lab_pin.sym} 2360 30 0 1 {name=l37 lab=pgatep}
C {devices/lab_pin.sym} 2320 0 0 0 {name=l38 lab=vbpc}
C {devices/lab_pin.sym} 2360 0 0 1 {name=l39 lab=vdda}
T {folding cascode, 3 units} 2280 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=M7 L=0.5 W=192 nf=48 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 410 0 1 {name=l40 lab=foldn}
C {devices/lab_pin.sym} 20 470 0 1 {name=l41 lab=pgaten}
C {devices/lab_pin.sym} -20 440 0 0 {name=l42 lab=vbpc}
C {devices/lab_pin.sym} 20 440 0 1 {name=l43 lab=vdda}
T {folding cascode, 3 units} -60 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 440 0 0 {name=M8 L=0.5 W=48 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 410 0 1 {name=l44 lab=pgatep}
C {devices/lab_pin.sym} 280 470 0 1 {name=l45 lab=ngatep}
C {devices/lab_pin.sym} 240 440 0 0 {name=l46 lab=vbfp}
C {devices/lab_pin.sym} 280 440 0 1 {name=l47 lab=pgatep}
T {class-AB pair} 200 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 440 0 0 {name=M9 L=0.5 W=48 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 410 0 1 {name=l48 lab=pgaten}
C {devices/lab_pin.sym} 540 470 0 1 {name=l49 lab=ngaten}
C {devices/lab_pin.sym} 500 440 0 0 {name=l50 lab=vbfp}
C {devices/lab_pin.sym} 540 440 0 1 {name=l51 lab=pgaten}
T {class-AB pair} 460 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 440 0 0 {name=M10 L=0.5 W=24 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 410 0 1 {name=l52 lab=pgatep}
C {devices/lab_pin.sym} 800 470 0 1 {name=l53 lab=ngatep}
C {devices/lab_pin.sym} 760 440 0 0 {name=l54 lab=vbfn}
C {devices/lab_pin.sym} 800 440 0 1 {name=l55 lab=vssa}
T {class-AB pair} 720 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 440 0 0 {name=M11 L=0.5 W=24 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 410 0 1 {name=l56 lab=pgaten}
C {devices/lab_pin.sym} 1060 470 0 1 {name=l57 lab=ngaten}
C {devices/lab_pin.sym} 1020 440 0 0 {name=l58 lab=vbfn}
C {devices/lab_pin.sym} 1060 440 0 1 {name=l59 lab=vssa}
T {class-AB pair} 980 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 440 0 0 {name=M12 L=0.5 W=48 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 410 0 1 {name=l60 lab=ngatep}
C {devices/lab_pin.sym} 1320 470 0 1 {name=l61 lab=botp}
C {devices/lab_pin.sym} 1280 440 0 0 {name=l62 lab=vbcl}
C {devices/lab_pin.sym} 1320 440 0 1 {name=l63 lab=vssa}
T {cascode, M69 x 4} 1240 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 440 0 0 {name=M13 L=0.5 W=48 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 410 0 1 {name=l64 lab=ngaten}
C {devices/lab_pin.sym} 1580 470 0 1 {name=l65 lab=botn}
C {devices/lab_pin.sym} 1540 440 0 0 {name=l66 lab=vbcl}
C {devices/lab_pin.sym} 1580 440 0 1 {name=l67 lab=vssa}
T {cascode, M69 x 4} 1500 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 440 0 0 {name=M14 L=2 W=96 nf=24 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 410 0 1 {name=l68 lab=botp}
C {devices/lab_pin.sym} 1840 470 0 1 {name=l69 lab=vssa}
C {devices/lab_pin.sym} 1800 440 0 0 {name=l70 lab=vbl}
C {devices/lab_pin.sym} 1840 440 0 1 {name=l71 lab=vssa}
T {3 units, M70 x 4} 1760 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 440 0 0 {name=M15 L=2 W=96 nf=24 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2100 410 0 1 {name=l72 lab=botn}
C {devices/lab_pin.sym} 2100 470 0 1 {name=l73 lab=vssa}
C {devices/lab_pin.sym} 2060 440 0 0 {name=l74 lab=vbl}
C {devices/lab_pin.sym} 2100 440 0 1 {name=l75 lab=vssa}
T {3 units, M70 x 4} 2020 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2340 440 0 0 {name=M16 L=0.5 W=80 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2360 410 0 1 {name=l76 lab=vdda}
C {devices/lab_pin.sym} 2360 470 0 1 {name=l77 lab=outp}
C {devices/lab_pin.sym} 2320 440 0 0 {name=l78 lab=pgatep}
C {devices/lab_pin.sym} 2360 440 0 1 {name=l79 lab=vdda}
T {high Vov keeps M4 and M6 out of triode at ff} 2280 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 880 0 0 {name=M17 L=0.5 W=80 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 850 0 1 {name=l80 lab=vdda}
C {devices/lab_pin.sym} 20 910 0 1 {name=l81 lab=outn}
C {devices/lab_pin.sym} -20 880 0 0 {name=l82 lab=pgaten}
C {devices/lab_pin.sym} 20 880 0 1 {name=l83 lab=vdda}
T {high Vov keeps M4 and M6 out of triode at ff} -60 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 880 0 0 {name=M18 L=0.25 W=100 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 850 0 1 {name=l84 lab=outp}
C {devices/lab_pin.sym} 280 910 0 1 {name=l85 lab=footp}
C {devices/lab_pin.sym} 240 880 0 0 {name=l86 lab=ngatep}
C {devices/lab_pin.sym} 280 880 0 1 {name=l87 lab=vssa}
T {low Vov leaves room for M8 at ss} 200 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 880 0 0 {name=M19 L=0.25 W=100 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 850 0 1 {name=l88 lab=outn}
C {devices/lab_pin.sym} 540 910 0 1 {name=l89 lab=footn}
C {devices/lab_pin.sym} 500 880 0 0 {name=l90 lab=ngaten}
C {devices/lab_pin.sym} 540 880 0 1 {name=l91 lab=vssa}
T {low Vov leaves room for M8 at ss} 460 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 880 0 0 {name=M54 L=0.15 W=22 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 850 0 1 {name=l92 lab=footp}
C {devices/lab_pin.sym} 800 910 0 1 {name=l93 lab=vssa}
C {devices/lab_pin.sym} 760 880 0 0 {name=l94 lab=pd_b}
C {devices/lab_pin.sym} 800 880 0 1 {name=l95 lab=vssa}
T {cuts output leakage in pd} 720 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 880 0 0 {name=M55 L=0.15 W=22 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 850 0 1 {name=l96 lab=footn}
C {devices/lab_pin.sym} 1060 910 0 1 {name=l97 lab=vssa}
C {devices/lab_pin.sym} 1020 880 0 0 {name=l98 lab=pd_b}
C {devices/lab_pin.sym} 1060 880 0 1 {name=l99 lab=vssa}
T {cuts output leakage in pd} 980 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 880 0 0 {name=C1 W=22.5 L=22.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 850 0 1 {name=l100 lab=outp}
C {devices/lab_pin.sym} 1300 910 0 1 {name=l101 lab=millerpp}
T {Miller, PMOS side} 1240 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 880 0 0 {name=R7 W=1.41 L=14 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 850 0 1 {name=l102 lab=millerpp}
C {devices/lab_pin.sym} 1560 910 0 1 {name=l103 lab=pgatep}
C {devices/lab_pin.sym} 1540 880 0 0 {name=l104 lab=vssa}
T {3.5k, zero near the output pole} 1500 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 880 0 0 {name=C2 W=22.5 L=22.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 850 0 1 {name=l105 lab=outn}
C {devices/lab_pin.sym} 1820 910 0 1 {name=l106 lab=millerpn}
T {Miller, PMOS side} 1760 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2080 880 0 0 {name=R8 W=1.41 L=14 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2080 850 0 1 {name=l107 lab=millerpn}
C {devices/lab_pin.sym} 2080 910 0 1 {name=l108 lab=pgaten}
C {devices/lab_pin.sym} 2060 880 0 0 {name=l109 lab=vssa}
T {3.5k, zero near the output pole} 2020 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 880 0 0 {name=C3 W=22.5 L=22.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2340 850 0 1 {name=l110 lab=outp}
C {devices/lab_pin.sym} 2340 910 0 1 {name=l111 lab=millernp}
T {Miller, NMOS side} 2280 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1320 0 0 {name=R9 W=1.41 L=14 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1290 0 1 {name=l112 lab=millernp}
C {devices/lab_pin.sym} 0 1350 0 1 {name=l113 lab=ngatep}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l114 lab=vssa}
T {3.5k, zero near the output pole} -60 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 1320 0 0 {name=C4 W=22.5 L=22.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 260 1290 0 1 {name=l115 lab=outn}
C {devices/lab_pin.sym} 260 1350 0 1 {name=l116 lab=millernn}
T {Miller, NMOS side} 200 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 1320 0 0 {name=R10 W=1.41 L=14 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 1290 0 1 {name=l117 lab=millernn}
C {devices/lab_pin.sym} 520 1350 0 1 {name=l118 lab=ngaten}
C {devices/lab_pin.sym} 500 1320 0 0 {name=l119 lab=vssa}
T {3.5k, zero near the output pole} 460 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1320 0 0 {name=M28 L=4 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 1290 0 1 {name=l120 lab=vbr}
C {devices/lab_pin.sym} 800 1350 0 1 {name=l121 lab=vssa}
C {devices/lab_pin.sym} 760 1320 0 0 {name=l122 lab=vbn}
C {devices/lab_pin.sym} 800 1320 0 1 {name=l123 lab=vssa}
T {half unit, two segments} 720 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1320 0 0 {name=M66 L=0.5 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 1290 0 1 {name=l124 lab=vdda}
C {devices/lab_pin.sym} 1060 1350 0 1 {name=l125 lab=vbr}
C {devices/lab_pin.sym} 1020 1320 0 0 {name=l126 lab=vbr}
C {devices/lab_pin.sym} 1060 1320 0 1 {name=l127 lab=vdda}
T {half unit} 980 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1320 0 0 {name=M57 L=0.5 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 1290 0 1 {name=l128 lab=vdda}
C {devices/lab_pin.sym} 1320 1350 0 1 {name=l129 lab=vbl}
C {devices/lab_pin.sym} 1280 1320 0 0 {name=l130 lab=vbr}
C {devices/lab_pin.sym} 1320 1320 0 1 {name=l131 lab=vdda}
T {half unit} 1240 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1320 0 0 {name=M60 L=2 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 1290 0 1 {name=l132 lab=vbl}
C {devices/lab_pin.sym} 1580 1350 0 1 {name=l133 lab=vssa}
C {devices/lab_pin.sym} 1540 1320 0 0 {name=l134 lab=vbl}
C {devices/lab_pin.sym} 1580 1320 0 1 {name=l135 lab=vssa}
T {half unit} 1500 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1320 0 0 {name=M61 L=0.5 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 1290 0 1 {name=l136 lab=vdda}
C {devices/lab_pin.sym} 1840 1350 0 1 {name=l137 lab=vbcl}
C {devices/lab_pin.sym} 1800 1320 0 0 {name=l138 lab=vbr}
C {devices/lab_pin.sym} 1840 1320 0 1 {name=l139 lab=vdda}
T {half unit} 1760 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1320 0 0 {name=M63 L=1 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2100 1290 0 1 {name=l140 lab=vbcl}
C {devices/lab_pin.sym} 2100 1350 0 1 {name=l141 lab=vssa}
C {devices/lab_pin.sym} 2060 1320 0 0 {name=l142 lab=vbcl}
C {devices/lab_pin.sym} 2100 1320 0 1 {name=l143 lab=vssa}
T {narrow, sets M14 vds} 2020 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1320 0 0 {name=M31 L=4 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2360 1290 0 1 {name=l144 lab=vbpc}
C {devices/lab_pin.sym} 2360 1350 0 1 {name=l145 lab=vssa}
C {devices/lab_pin.sym} 2320 1320 0 0 {name=l146 lab=vbn}
C {devices/lab_pin.sym} 2360 1320 0 1 {name=l147 lab=vssa}
T {half unit, two segments} 2280 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1760 0 0 {name=M29 L=0.5 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l148 lab=vdda}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l149 lab=vbpc}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l150 lab=vbpc}
C {devices/lab_pin.sym} 20 1760 0 1 {name=l151 lab=vdda}
T {narrow, sets M4 vds} -60 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1760 0 0 {name=M26 L=0.5 W=48 nf=12 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 1730 0 1 {name=l152 lab=vdda}
C {devices/lab_pin.sym} 280 1790 0 1 {name=l153 lab=pref}
C {devices/lab_pin.sym} 240 1760 0 0 {name=l154 lab=vbp}
C {devices/lab_pin.sym} 280 1760 0 1 {name=l155 lab=vdda}
T {M4 over 4} 200 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1760 0 0 {name=M52 L=0.5 W=96 nf=24 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 1730 0 1 {name=l156 lab=pref}
C {devices/lab_pin.sym} 540 1790 0 1 {name=l157 lab=vbp}
C {devices/lab_pin.sym} 500 1760 0 0 {name=l158 lab=vbpc}
C {devices/lab_pin.sym} 540 1760 0 1 {name=l159 lab=vdda}
T {density of M6} 460 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 1760 0 0 {name=M67 L=0.5 W=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 1730 0 1 {name=l160 lab=vbp}
C {devices/lab_pin.sym} 800 1790 0 1 {name=l161 lab=rtail}
C {devices/lab_pin.sym} 760 1760 0 0 {name=l162 lab=inp}
C {devices/lab_pin.sym} 800 1760 0 1 {name=l163 lab=vssa}
T {M1 over 8} 720 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1760 0 0 {name=M73 L=0.5 W=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 1730 0 1 {name=l164 lab=vbp}
C {devices/lab_pin.sym} 1060 1790 0 1 {name=l165 lab=rtail}
C {devices/lab_pin.sym} 1020 1760 0 0 {name=l166 lab=inn}
C {devices/lab_pin.sym} 1060 1760 0 1 {name=l167 lab=vssa}
T {M2 over 8} 980 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1760 0 0 {name=M68 L=2 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 1730 0 1 {name=l168 lab=rtail}
C {devices/lab_pin.sym} 1320 1790 0 1 {name=l169 lab=vssa}
C {devices/lab_pin.sym} 1280 1760 0 0 {name=l170 lab=vbl}
C {devices/lab_pin.sym} 1320 1760 0 1 {name=l171 lab=vssa}
T {M3 over 4} 1240 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1760 0 0 {name=M69 L=0.5 W=12 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 1730 0 1 {name=l172 lab=vbp}
C {devices/lab_pin.sym} 1580 1790 0 1 {name=l173 lab=rbot}
C {devices/lab_pin.sym} 1540 1760 0 0 {name=l174 lab=vbcl}
C {devices/lab_pin.sym} 1580 1760 0 1 {name=l175 lab=vssa}
T {M12 over 4} 1500 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1760 0 0 {name=M70 L=2 W=24 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 1730 0 1 {name=l176 lab=rbot}
C {devices/lab_pin.sym} 1840 1790 0 1 {name=l177 lab=vssa}
C {devices/lab_pin.sym} 1800 1760 0 0 {name=l178 lab=vbl}
C {devices/lab_pin.sym} 1840 1760 0 1 {name=l179 lab=vssa}
T {M14 over 4} 1760 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 1760 0 0 {name=M71 L=0.5 W=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2100 1730 0 1 {name=l180 lab=vbp}
C {devices/lab_pin.sym} 2100 1790 0 1 {name=l181 lab=rcm}
C {devices/lab_pin.sym} 2060 1760 0 0 {name=l182 lab=vcm}
C {devices/lab_pin.sym} 2100 1760 0 1 {name=l183 lab=vssa}
T {M33 over 4} 2020 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1760 0 0 {name=M72 L=2 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2360 1730 0 1 {name=l184 lab=rcm}
C {devices/lab_pin.sym} 2360 1790 0 1 {name=l185 lab=vssa}
C {devices/lab_pin.sym} 2320 1760 0 0 {name=l186 lab=vbl}
C {devices/lab_pin.sym} 2360 1760 0 1 {name=l187 lab=vssa}
T {M35 over 16} 2280 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=M23 L=0.5 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l188 lab=vdda}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l189 lab=vbfn}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l190 lab=vbr}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l191 lab=vdda}
T {half unit} -60 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 2200 0 0 {name=M20 L=0.5 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 2170 0 1 {name=l192 lab=vbfn}
C {devices/lab_pin.sym} 280 2230 0 1 {name=l193 lab=fnmid}
C {devices/lab_pin.sym} 240 2200 0 0 {name=l194 lab=vbfn}
C {devices/lab_pin.sym} 280 2200 0 1 {name=l195 lab=vssa}
T {M10 over 3} 200 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 2200 0 0 {name=M21 L=0.25 W=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 2170 0 1 {name=l196 lab=fnmid}
C {devices/lab_pin.sym} 540 2230 0 1 {name=l197 lab=footr}
C {devices/lab_pin.sym} 500 2200 0 0 {name=l198 lab=fnmid}
C {devices/lab_pin.sym} 540 2200 0 1 {name=l199 lab=vssa}
T {M18 over 20} 460 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 2200 0 0 {name=M56 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 2170 0 1 {name=l200 lab=footr}
C {devices/lab_pin.sym} 800 2230 0 1 {name=l201 lab=vssa}
C {devices/lab_pin.sym} 760 2200 0 0 {name=l202 lab=pd_b}
C {devices/lab_pin.sym} 800 2200 0 1 {name=l203 lab=vssa}
T {M54 over 22} 720 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 2200 0 0 {name=M24 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 2170 0 1 {name=l204 lab=vdda}
C {devices/lab_pin.sym} 1060 2230 0 1 {name=l205 lab=fpmid}
C {devices/lab_pin.sym} 1020 2200 0 0 {name=l206 lab=fpmid}
C {devices/lab_pin.sym} 1060 2200 0 1 {name=l207 lab=vdda}
T {M16 over 40} 980 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 2200 0 0 {name=M22 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 2170 0 1 {name=l208 lab=fpmid}
C {devices/lab_pin.sym} 1320 2230 0 1 {name=l209 lab=vbfp}
C {devices/lab_pin.sym} 1280 2200 0 0 {name=l210 lab=vbfp}
C {devices/lab_pin.sym} 1320 2200 0 1 {name=l211 lab=fpmid}
T {M8 over 6} 1240 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2200 0 0 {name=M25 L=2 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 2170 0 1 {name=l212 lab=vbfp}
C {devices/lab_pin.sym} 1580 2230 0 1 {name=l213 lab=vssa}
C {devices/lab_pin.sym} 1540 2200 0 0 {name=l214 lab=vbl}
C {devices/lab_pin.sym} 1580 2200 0 1 {name=l215 lab=vssa}
T {quarter unit} 1500 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1820 2200 0 0 {name=R1 W=0.35 L=49.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 2170 0 1 {name=l216 lab=senp}
C {devices/lab_pin.sym} 1820 2230 0 1 {name=l217 lab=vsense}
C {devices/lab_pin.sym} 1800 2200 0 0 {name=l218 lab=vssa}
T {50k sense} 1760 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2080 2200 0 0 {name=R2 W=0.35 L=49.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2080 2170 0 1 {name=l219 lab=senn}
C {devices/lab_pin.sym} 2080 2230 0 1 {name=l220 lab=vsense}
C {devices/lab_pin.sym} 2060 2200 0 0 {name=l221 lab=vssa}
T {50k sense} 2020 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 2200 0 0 {name=C5 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2340 2170 0 1 {name=l222 lab=senp}
C {devices/lab_pin.sym} 2340 2230 0 1 {name=l223 lab=vsense}
T {sense bypass} 2280 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2640 0 0 {name=C6 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2610 0 1 {name=l224 lab=senn}
C {devices/lab_pin.sym} 0 2670 0 1 {name=l225 lab=vsense}
T {sense bypass} -60 2685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 2640 0 0 {name=M32 L=0.5 W=24 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 2610 0 1 {name=l226 lab=vdda}
C {devices/lab_pin.sym} 280 2670 0 1 {name=l227 lab=cmtail}
C {devices/lab_pin.sym} 240 2640 0 0 {name=l228 lab=vsense}
C {devices/lab_pin.sym} 280 2640 0 1 {name=l229 lab=vssa}
T {CMFB sense} 200 2685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 2640 0 0 {name=M33 L=0.5 W=12 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 2610 0 1 {name=l230 lab=foldp}
C {devices/lab_pin.sym} 540 2670 0 1 {name=l231 lab=cmtail}
C {devices/lab_pin.sym} 500 2640 0 0 {name=l232 lab=vcm}
C {devices/lab_pin.sym} 540 2640 0 1 {name=l233 lab=vssa}
T {CMFB reference} 460 2685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 2640 0 0 {name=M34 L=0.5 W=12 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 2610 0 1 {name=l234 lab=foldn}
C {devices/lab_pin.sym} 800 2670 0 1 {name=l235 lab=cmtail}
C {devices/lab_pin.sym} 760 2640 0 0 {name=l236 lab=vcm}
C {devices/lab_pin.sym} 800 2640 0 1 {name=l237 lab=vssa}
T {CMFB reference} 720 2685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2640 0 0 {name=M35 L=2 W=128 nf=32 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 2610 0 1 {name=l238 lab=cmtail}
C {devices/lab_pin.sym} 1060 2670 0 1 {name=l239 lab=vssa}
C {devices/lab_pin.sym} 1020 2640 0 0 {name=l240 lab=vbl}
C {devices/lab_pin.sym} 1060 2640 0 1 {name=l241 lab=vssa}
T {4 units} 980 2685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 2640 0 0 {name=M36 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 2610 0 1 {name=l242 lab=vdda}
C {devices/lab_pin.sym} 1320 2670 0 1 {name=l243 lab=vcmtop}
C {devices/lab_pin.sym} 1280 2640 0 0 {name=l244 lab=pd_a}
C {devices/lab_pin.sym} 1320 2640 0 1 {name=l245 lab=vdda}
T {opens divider in pd} 1240 2685 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 2640 0 0 {name=R3 W=0.35 L=153 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 2610 0 1 {name=l246 lab=vcmtop}
C {devices/lab_pin.sym} 1560 2670 0 1 {name=l247 lab=vcm}
C {devices/lab_pin.sym} 1540 2640 0 0 {name=l248 lab=vssa}
T {153k} 1500 2685 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1820 2640 0 0 {name=R4 W=0.35 L=8.57 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 2610 0 1 {name=l249 lab=vcm}
C {devices/lab_pin.sym} 1820 2670 0 1 {name=l250 lab=vclamp}
C {devices/lab_pin.sym} 1800 2640 0 0 {name=l251 lab=vssa}
T {9.3k} 1760 2685 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2080 2640 0 0 {name=R5 W=0.35 L=146.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2080 2610 0 1 {name=l252 lab=vclamp}
C {devices/lab_pin.sym} 2080 2670 0 1 {name=l253 lab=vssa}
C {devices/lab_pin.sym} 2060 2640 0 0 {name=l254 lab=vssa}
T {144k, clamp at 0.47 vdda} 2020 2685 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 2640 0 0 {name=C7 W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2340 2610 0 1 {name=l255 lab=vcm}
C {devices/lab_pin.sym} 2340 2670 0 1 {name=l256 lab=vssa}
T {1 pF, 80 ns} 2280 2685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3080 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 3050 0 1 {name=l257 lab=vdda}
C {devices/lab_pin.sym} 20 3110 0 1 {name=l258 lab=pd_b}
C {devices/lab_pin.sym} -20 3080 0 0 {name=l259 lab=pd_a}
C {devices/lab_pin.sym} 20 3080 0 1 {name=l260 lab=vdda}
T {pd inverter} -60 3125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 3080 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 3050 0 1 {name=l261 lab=pd_b}
C {devices/lab_pin.sym} 280 3110 0 1 {name=l262 lab=vssa}
C {devices/lab_pin.sym} 240 3080 0 0 {name=l263 lab=pd_a}
C {devices/lab_pin.sym} 280 3080 0 1 {name=l264 lab=vssa}
T {pd inverter} 200 3125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 3080 0 0 {name=M74 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 3050 0 1 {name=l265 lab=vdda}
C {devices/lab_pin.sym} 540 3110 0 1 {name=l266 lab=vbp}
C {devices/lab_pin.sym} 500 3080 0 0 {name=l267 lab=pd_b}
C {devices/lab_pin.sym} 540 3080 0 1 {name=l268 lab=vdda}
T {pull up in pd} 460 3125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 3080 0 0 {name=M75 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 3050 0 1 {name=l269 lab=vdda}
C {devices/lab_pin.sym} 800 3110 0 1 {name=l270 lab=vbpc}
C {devices/lab_pin.sym} 760 3080 0 0 {name=l271 lab=pd_b}
C {devices/lab_pin.sym} 800 3080 0 1 {name=l272 lab=vdda}
T {pull up in pd} 720 3125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 3080 0 0 {name=M76 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 3050 0 1 {name=l273 lab=vdda}
C {devices/lab_pin.sym} 1060 3110 0 1 {name=l274 lab=fpmid}
C {devices/lab_pin.sym} 1020 3080 0 0 {name=l275 lab=pd_b}
C {devices/lab_pin.sym} 1060 3080 0 1 {name=l276 lab=vdda}
T {pull up in pd} 980 3125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 3080 0 0 {name=M77 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 3050 0 1 {name=l277 lab=vdda}
C {devices/lab_pin.sym} 1320 3110 0 1 {name=l278 lab=vbfp}
C {devices/lab_pin.sym} 1280 3080 0 0 {name=l279 lab=pd_b}
C {devices/lab_pin.sym} 1320 3080 0 1 {name=l280 lab=vdda}
T {pull up in pd} 1240 3125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 3080 0 0 {name=M78 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 3050 0 1 {name=l281 lab=vdda}
C {devices/lab_pin.sym} 1580 3110 0 1 {name=l282 lab=pgatep}
C {devices/lab_pin.sym} 1540 3080 0 0 {name=l283 lab=pd_b}
C {devices/lab_pin.sym} 1580 3080 0 1 {name=l284 lab=vdda}
T {pull up in pd} 1500 3125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 3080 0 0 {name=M79 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 3050 0 1 {name=l285 lab=vdda}
C {devices/lab_pin.sym} 1840 3110 0 1 {name=l286 lab=pgaten}
C {devices/lab_pin.sym} 1800 3080 0 0 {name=l287 lab=pd_b}
C {devices/lab_pin.sym} 1840 3080 0 1 {name=l288 lab=vdda}
T {pull up in pd} 1760 3125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 3080 0 0 {name=M80 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2100 3050 0 1 {name=l289 lab=vdda}
C {devices/lab_pin.sym} 2100 3110 0 1 {name=l290 lab=ngatep}
C {devices/lab_pin.sym} 2060 3080 0 0 {name=l291 lab=pd_b}
C {devices/lab_pin.sym} 2100 3080 0 1 {name=l292 lab=vdda}
T {pull up in pd} 2020 3125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 3080 0 0 {name=M81 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2360 3050 0 1 {name=l293 lab=vdda}
C {devices/lab_pin.sym} 2360 3110 0 1 {name=l294 lab=ngaten}
C {devices/lab_pin.sym} 2320 3080 0 0 {name=l295 lab=pd_b}
C {devices/lab_pin.sym} 2360 3080 0 1 {name=l296 lab=vdda}
T {pull up in pd} 2280 3125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3520 0 0 {name=M82 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 3490 0 1 {name=l297 lab=vdda}
C {devices/lab_pin.sym} 20 3550 0 1 {name=l298 lab=outp}
C {devices/lab_pin.sym} -20 3520 0 0 {name=l299 lab=pd_b}
C {devices/lab_pin.sym} 20 3520 0 1 {name=l300 lab=vdda}
T {pull up in pd} -60 3565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 3520 0 0 {name=M83 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 3490 0 1 {name=l301 lab=vdda}
C {devices/lab_pin.sym} 280 3550 0 1 {name=l302 lab=outn}
C {devices/lab_pin.sym} 240 3520 0 0 {name=l303 lab=pd_b}
C {devices/lab_pin.sym} 280 3520 0 1 {name=l304 lab=vdda}
T {pull up in pd} 200 3565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 3520 0 0 {name=M84 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 3490 0 1 {name=l305 lab=vdda}
C {devices/lab_pin.sym} 540 3550 0 1 {name=l306 lab=vbr}
C {devices/lab_pin.sym} 500 3520 0 0 {name=l307 lab=pd_b}
C {devices/lab_pin.sym} 540 3520 0 1 {name=l308 lab=vdda}
T {pull up in pd} 460 3565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 3520 0 0 {name=M47 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 3490 0 1 {name=l309 lab=vbfn}
C {devices/lab_pin.sym} 800 3550 0 1 {name=l310 lab=vssa}
C {devices/lab_pin.sym} 760 3520 0 0 {name=l311 lab=pd_a}
C {devices/lab_pin.sym} 800 3520 0 1 {name=l312 lab=vssa}
T {pull down in pd} 720 3565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 3520 0 0 {name=M64 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 3490 0 1 {name=l313 lab=vbl}
C {devices/lab_pin.sym} 1060 3550 0 1 {name=l314 lab=vssa}
C {devices/lab_pin.sym} 1020 3520 0 0 {name=l315 lab=pd_a}
C {devices/lab_pin.sym} 1060 3520 0 1 {name=l316 lab=vssa}
T {pull down in pd} 980 3565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 3520 0 0 {name=M65 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 3490 0 1 {name=l317 lab=vbcl}
C {devices/lab_pin.sym} 1320 3550 0 1 {name=l318 lab=vssa}
C {devices/lab_pin.sym} 1280 3520 0 0 {name=l319 lab=pd_a}
C {devices/lab_pin.sym} 1320 3520 0 1 {name=l320 lab=vssa}
T {pull down in pd} 1240 3565 0 0 0.2 0.2 {}
T {The top sources are set by a quarter-size replica of everything that a folding node feeds:} 0 -420 0 0 0.2 0.2 {}
T {the input device and its tail (gates on inp and inn, so the tail sits where the real one does),} 0 -400 0 0 0.2 0.2 {}
T {the bottom source under its cascode and a quarter of the CMFB reference. The CMFB pair then} 0 -380 0 0 0.2 0.2 {}
T {rests balanced at every corner, whatever the ratio of the pmos and nmos units.} 0 -360 0 0 0.2 0.2 {}
T {Tails, bottom sources and the CMFB tail run from vbl at low vdsat and L = 2, because at ss and} 0 -340 0 0 0.2 0.2 {}
T {-40 C the tails have only vcm less the input vgs, about 0.2 V, and a segment on vbn needs 0.25 V.} 0 -320 0 0 0.2 0.2 {}
T {vds - vdsat is 65 mV or more on every analog device at code 0, 128 and 255 at every corner and crossing.} 0 -300 0 0 0.2 0.2 {}
