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
T {weak inversion at ss} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 0 0 0 {name=M2 L=0.5 W=48 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 lab=foldn}
C {devices/lab_pin.sym} 280 30 0 1 {name=l6 lab=tailn}
C {devices/lab_pin.sym} 240 0 0 0 {name=l7 lab=inn}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 lab=vssa}
T {weak inversion at ss} 200 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M3 L=4 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l9 lab=tailp}
C {devices/lab_pin.sym} 540 30 0 1 {name=l10 lab=vssa}
C {devices/lab_pin.sym} 500 0 0 0 {name=l11 lab=vbn}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 lab=vssa}
T {2 units, 31 uA} 460 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=M53 L=4 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l13 lab=tailn}
C {devices/lab_pin.sym} 800 30 0 1 {name=l14 lab=vssa}
C {devices/lab_pin.sym} 760 0 0 0 {name=l15 lab=vbn}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 lab=vssa}
T {2 units, 31 uA} 720 45 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 0 0 0 {name=M4 L=1 W=44 nf=11 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 -30 0 1 {name=l28 lab=vdda}
C {devices/lab_pin.sym} 1840 30 0 1 {name=l29 lab=foldp}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l30 lab=vbp}
C {devices/lab_pin.sym} 1840 0 0 1 {name=l31 lab=vdda}
T {5.5 units, 86 uA} 1760 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 0 0 0 {name=M5 L=1 W=44 nf=11 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=l32 lab=vdda}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l33 lab=foldn}
C {devices/lab_pin.sym} 2060 0 0 0 {name=l34 lab=vbp}
C {devices/lab_pin.sym} 2100 0 0 1 {name=l35 lab=vdda}
T {5.5 units, 86 uA} 2020 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2340 0 0 0 {name=M6 L=0.5 W=24 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2360 -30 0 1 {name=l36 lab=foldp}
C {devices/lab_pin.sym} 2360 30 0 1 {name=l37 lab=pgatep}
C {devices/lab_pin.sym} 2320 0 0 0 {name=l38 lab=vbpc}
C {devices/lab_pin.sym} 2360 0 0 1 {name=l39 lab=vdda}
T {folding cascode} 2280 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 0 0 0 {name=M7 L=0.5 W=24 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 -30 0 1 {name=l40 lab=foldn}
C {devices/lab_pin.sym} 2620 30 0 1 {name=l41 lab=pgaten}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l42 lab=vbpc}
C {devices/lab_pin.sym} 2620 0 0 1 {name=l43 lab=vdda}
T {folding cascode} 2540 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 440 0 0 {name=M8 L=0.5 W=48 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 410 0 1 {name=l44 lab=pgatep}
C {devices/lab_pin.sym} 20 470 0 1 {name=l45 lab=ngatep}
C {devices/lab_pin.sym} -20 440 0 0 {name=l46 lab=vbfp}
C {devices/lab_pin.sym} 20 440 0 1 {name=l47 lab=pgatep}
T {6x M22, weak inversion} -60 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 440 0 0 {name=M9 L=0.5 W=48 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 410 0 1 {name=l48 lab=pgaten}
C {devices/lab_pin.sym} 280 470 0 1 {name=l49 lab=ngaten}
C {devices/lab_pin.sym} 240 440 0 0 {name=l50 lab=vbfp}
C {devices/lab_pin.sym} 280 440 0 1 {name=l51 lab=pgaten}
T {6x M22, weak inversion} 200 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 440 0 0 {name=M10 L=0.5 W=24 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 410 0 1 {name=l52 lab=pgatep}
C {devices/lab_pin.sym} 540 470 0 1 {name=l53 lab=ngatep}
C {devices/lab_pin.sym} 500 440 0 0 {name=l54 lab=vbfn}
C {devices/lab_pin.sym} 540 440 0 1 {name=l55 lab=vssa}
T {3x M20} 460 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 440 0 0 {name=M11 L=0.5 W=24 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 410 0 1 {name=l56 lab=pgaten}
C {devices/lab_pin.sym} 800 470 0 1 {name=l57 lab=ngaten}
C {devices/lab_pin.sym} 760 440 0 0 {name=l58 lab=vbfn}
C {devices/lab_pin.sym} 800 440 0 1 {name=l59 lab=vssa}
T {3x M20} 720 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 440 0 0 {name=M12 L=0.5 W=12 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 410 0 1 {name=l60 lab=ngatep}
C {devices/lab_pin.sym} 1060 470 0 1 {name=l61 lab=botp}
C {devices/lab_pin.sym} 1020 440 0 0 {name=l62 lab=vbnc}
C {devices/lab_pin.sym} 1060 440 0 1 {name=l63 lab=vssa}
T {cascode} 980 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 440 0 0 {name=M13 L=0.5 W=12 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 410 0 1 {name=l64 lab=ngaten}
C {devices/lab_pin.sym} 1320 470 0 1 {name=l65 lab=botn}
C {devices/lab_pin.sym} 1280 440 0 0 {name=l66 lab=vbnc}
C {devices/lab_pin.sym} 1320 440 0 1 {name=l67 lab=vssa}
T {cascode} 1240 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 440 0 0 {name=M14 L=4 W=24 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 410 0 1 {name=l68 lab=botp}
C {devices/lab_pin.sym} 1580 470 0 1 {name=l69 lab=vssa}
C {devices/lab_pin.sym} 1540 440 0 0 {name=l70 lab=vbn}
C {devices/lab_pin.sym} 1580 440 0 1 {name=l71 lab=vssa}
T {3 units, 47 uA} 1500 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 440 0 0 {name=M15 L=4 W=24 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 410 0 1 {name=l72 lab=botn}
C {devices/lab_pin.sym} 1840 470 0 1 {name=l73 lab=vssa}
C {devices/lab_pin.sym} 1800 440 0 0 {name=l74 lab=vbn}
C {devices/lab_pin.sym} 1840 440 0 1 {name=l75 lab=vssa}
T {3 units, 47 uA} 1760 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 660 0 0 {name=M16 L=0.35 W=40.8 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 630 0 1 {name=l76 lab=vdda}
C {devices/lab_pin.sym} 20 690 0 1 {name=l77 lab=outp}
C {devices/lab_pin.sym} -20 660 0 0 {name=l78 lab=pgatep}
C {devices/lab_pin.sym} 20 660 0 1 {name=l79 lab=vdda}
T {keeps M6 saturated at ff} -60 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 660 0 0 {name=M17 L=0.35 W=40.8 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 630 0 1 {name=l80 lab=vdda}
C {devices/lab_pin.sym} 280 690 0 1 {name=l81 lab=outn}
C {devices/lab_pin.sym} 240 660 0 0 {name=l82 lab=pgaten}
C {devices/lab_pin.sym} 280 660 0 1 {name=l83 lab=vdda}
T {keeps M6 saturated at ff} 200 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 660 0 0 {name=M18 L=0.25 W=50.82 nf=22 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 630 0 1 {name=l84 lab=outp}
C {devices/lab_pin.sym} 540 690 0 1 {name=l85 lab=footp}
C {devices/lab_pin.sym} 500 660 0 0 {name=l86 lab=ngatep}
C {devices/lab_pin.sym} 540 660 0 1 {name=l87 lab=vssa}
T {220 uA quiescent} 460 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 660 0 0 {name=M19 L=0.25 W=50.82 nf=22 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 630 0 1 {name=l88 lab=outn}
C {devices/lab_pin.sym} 800 690 0 1 {name=l89 lab=footn}
C {devices/lab_pin.sym} 760 660 0 0 {name=l90 lab=ngaten}
C {devices/lab_pin.sym} 800 660 0 1 {name=l91 lab=vssa}
T {220 uA quiescent} 720 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 660 0 0 {name=M54 L=0.15 W=22 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 630 0 1 {name=l92 lab=footp}
C {devices/lab_pin.sym} 1060 690 0 1 {name=l93 lab=vssa}
C {devices/lab_pin.sym} 1020 660 0 0 {name=l94 lab=pd_b}
C {devices/lab_pin.sym} 1060 660 0 1 {name=l95 lab=vssa}
T {cuts output leakage in pd} 980 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 660 0 0 {name=M55 L=0.15 W=22 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l96 lab=footn}
C {devices/lab_pin.sym} 1320 690 0 1 {name=l97 lab=vssa}
C {devices/lab_pin.sym} 1280 660 0 0 {name=l98 lab=pd_b}
C {devices/lab_pin.sym} 1320 660 0 1 {name=l99 lab=vssa}
T {cuts output leakage in pd} 1240 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 660 0 0 {name=C1 W=18.5 L=18.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 630 0 1 {name=l100 lab=outp}
C {devices/lab_pin.sym} 1560 690 0 1 {name=l101 lab=millerpp}
T {Miller, PMOS side} 1500 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 660 0 0 {name=C2 W=18.5 L=18.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l102 lab=outn}
C {devices/lab_pin.sym} 1820 690 0 1 {name=l103 lab=millerpn}
T {Miller, PMOS side} 1760 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 660 0 0 {name=C3 W=18.5 L=18.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2080 630 0 1 {name=l104 lab=outp}
C {devices/lab_pin.sym} 2080 690 0 1 {name=l105 lab=millernp}
T {Miller, NMOS side} 2020 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 660 0 0 {name=C4 W=18.5 L=18.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2340 630 0 1 {name=l106 lab=outn}
C {devices/lab_pin.sym} 2340 690 0 1 {name=l107 lab=millernn}
T {Miller, NMOS side} 2280 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2600 660 0 0 {name=R7 W=1.41 L=9.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2600 630 0 1 {name=l108 lab=millerpp}
C {devices/lab_pin.sym} 2600 690 0 1 {name=l109 lab=pgatep}
C {devices/lab_pin.sym} 2580 660 0 0 {name=l110 lab=vssa}
T {2.3k, zero near 100 MHz} 2540 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 880 0 0 {name=R8 W=1.41 L=9.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 850 0 1 {name=l111 lab=millerpn}
C {devices/lab_pin.sym} 0 910 0 1 {name=l112 lab=pgaten}
C {devices/lab_pin.sym} -20 880 0 0 {name=l113 lab=vssa}
T {2.3k, zero near 100 MHz} -60 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 880 0 0 {name=R9 W=1.41 L=9.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 850 0 1 {name=l114 lab=millernp}
C {devices/lab_pin.sym} 260 910 0 1 {name=l115 lab=ngatep}
C {devices/lab_pin.sym} 240 880 0 0 {name=l116 lab=vssa}
T {2.3k, zero near 100 MHz} 200 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 880 0 0 {name=R10 W=1.41 L=9.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 850 0 1 {name=l117 lab=millernn}
C {devices/lab_pin.sym} 520 910 0 1 {name=l118 lab=ngaten}
C {devices/lab_pin.sym} 500 880 0 0 {name=l119 lab=vssa}
T {2.3k, zero near 100 MHz} 460 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1100 0 0 {name=M20 L=0.5 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l120 lab=vbfn}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l121 lab=fnmid}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l122 lab=vbfn}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l123 lab=vssa}
T {replica of M10} -60 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 1100 0 0 {name=M21 L=0.25 W=2.31 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 1070 0 1 {name=l124 lab=fnmid}
C {devices/lab_pin.sym} 280 1130 0 1 {name=l125 lab=footr}
C {devices/lab_pin.sym} 240 1100 0 0 {name=l126 lab=fnmid}
C {devices/lab_pin.sym} 280 1100 0 1 {name=l127 lab=vssa}
T {M18 over 22} 200 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1100 0 0 {name=M56 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 1070 0 1 {name=l128 lab=footr}
C {devices/lab_pin.sym} 540 1130 0 1 {name=l129 lab=vssa}
C {devices/lab_pin.sym} 500 1100 0 0 {name=l130 lab=pd_b}
C {devices/lab_pin.sym} 540 1100 0 1 {name=l131 lab=vssa}
T {M54 over 22} 460 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 1100 0 0 {name=M23 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 1070 0 1 {name=l132 lab=vdda}
C {devices/lab_pin.sym} 800 1130 0 1 {name=l133 lab=vbfn}
C {devices/lab_pin.sym} 760 1100 0 0 {name=l134 lab=vbp}
C {devices/lab_pin.sym} 800 1100 0 1 {name=l135 lab=vdda}
T {half unit, 7.8 uA} 720 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1100 0 0 {name=M24 L=0.35 W=0.8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 1070 0 1 {name=l136 lab=vdda}
C {devices/lab_pin.sym} 1060 1130 0 1 {name=l137 lab=fpmid}
C {devices/lab_pin.sym} 1020 1100 0 0 {name=l138 lab=fpmid}
C {devices/lab_pin.sym} 1060 1100 0 1 {name=l139 lab=vdda}
T {M16 over 51} 980 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1100 0 0 {name=M22 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 1070 0 1 {name=l140 lab=fpmid}
C {devices/lab_pin.sym} 1320 1130 0 1 {name=l141 lab=vbfp}
C {devices/lab_pin.sym} 1280 1100 0 0 {name=l142 lab=vbfp}
C {devices/lab_pin.sym} 1320 1100 0 1 {name=l143 lab=fpmid}
T {replica of M8} 1240 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1100 0 0 {name=M25 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 1070 0 1 {name=l144 lab=vbfp}
C {devices/lab_pin.sym} 1580 1130 0 1 {name=l145 lab=vssa}
C {devices/lab_pin.sym} 1540 1100 0 0 {name=l146 lab=vbn}
C {devices/lab_pin.sym} 1580 1100 0 1 {name=l147 lab=vssa}
T {quarter unit, 3.9 uA} 1500 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 1100 0 0 {name=M26 L=1 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 1070 0 1 {name=l148 lab=vdda}
C {devices/lab_pin.sym} 1840 1130 0 1 {name=l149 lab=pref}
C {devices/lab_pin.sym} 1800 1100 0 0 {name=l150 lab=vbp}
C {devices/lab_pin.sym} 1840 1100 0 1 {name=l151 lab=vdda}
T {one unit} 1760 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 1100 0 0 {name=M52 L=0.5 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2100 1070 0 1 {name=l152 lab=pref}
C {devices/lab_pin.sym} 2100 1130 0 1 {name=l153 lab=vbp}
C {devices/lab_pin.sym} 2060 1100 0 0 {name=l154 lab=vbpc}
C {devices/lab_pin.sym} 2100 1100 0 1 {name=l155 lab=vdda}
T {matches M4 drain} 2020 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1100 0 0 {name=M27 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2360 1070 0 1 {name=l156 lab=vbp}
C {devices/lab_pin.sym} 2360 1130 0 1 {name=l157 lab=bias1}
C {devices/lab_pin.sym} 2320 1100 0 0 {name=l158 lab=vbnc}
C {devices/lab_pin.sym} 2360 1100 0 1 {name=l159 lab=vssa}
T {cascode} 2280 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1100 0 0 {name=M28 L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 1070 0 1 {name=l160 lab=bias1}
C {devices/lab_pin.sym} 2620 1130 0 1 {name=l161 lab=vssa}
C {devices/lab_pin.sym} 2580 1100 0 0 {name=l162 lab=vbn}
C {devices/lab_pin.sym} 2620 1100 0 1 {name=l163 lab=vssa}
T {one unit} 2540 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1540 0 0 {name=M29 L=0.5 W=0.75 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1510 0 1 {name=l164 lab=vdda}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l165 lab=vbpc}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l166 lab=vbpc}
C {devices/lab_pin.sym} 20 1540 0 1 {name=l167 lab=vdda}
T {0.35 V above M6} -60 1585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1540 0 0 {name=M30 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 1510 0 1 {name=l168 lab=vbpc}
C {devices/lab_pin.sym} 280 1570 0 1 {name=l169 lab=bias2}
C {devices/lab_pin.sym} 240 1540 0 0 {name=l170 lab=vbnc}
C {devices/lab_pin.sym} 280 1540 0 1 {name=l171 lab=vssa}
T {cascode} 200 1585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1540 0 0 {name=M31 L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 1510 0 1 {name=l172 lab=bias2}
C {devices/lab_pin.sym} 540 1570 0 1 {name=l173 lab=vssa}
C {devices/lab_pin.sym} 500 1540 0 0 {name=l174 lab=vbn}
C {devices/lab_pin.sym} 540 1540 0 1 {name=l175 lab=vssa}
T {one unit} 460 1585 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 780 1540 0 0 {name=R1 W=0.35 L=49.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 1510 0 1 {name=l176 lab=senp}
C {devices/lab_pin.sym} 780 1570 0 1 {name=l177 lab=vsense}
C {devices/lab_pin.sym} 760 1540 0 0 {name=l178 lab=vssa}
T {50k sense} 720 1585 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 1540 0 0 {name=R2 W=0.35 L=49.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 1510 0 1 {name=l179 lab=senn}
C {devices/lab_pin.sym} 1040 1570 0 1 {name=l180 lab=vsense}
C {devices/lab_pin.sym} 1020 1540 0 0 {name=l181 lab=vssa}
T {50k sense} 980 1585 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1540 0 0 {name=C5 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1510 0 1 {name=l182 lab=senp}
C {devices/lab_pin.sym} 1300 1570 0 1 {name=l183 lab=vsense}
T {sense bypass} 1240 1585 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1540 0 0 {name=C6 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 1510 0 1 {name=l184 lab=senn}
C {devices/lab_pin.sym} 1560 1570 0 1 {name=l185 lab=vsense}
T {sense bypass} 1500 1585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 1540 0 0 {name=M32 L=0.5 W=24 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 1510 0 1 {name=l186 lab=vdda}
C {devices/lab_pin.sym} 1840 1570 0 1 {name=l187 lab=cmtail}
C {devices/lab_pin.sym} 1800 1540 0 0 {name=l188 lab=vsense}
C {devices/lab_pin.sym} 1840 1540 0 1 {name=l189 lab=vssa}
T {CMFB pair} 1760 1585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 1540 0 0 {name=M33 L=0.5 W=12 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2100 1510 0 1 {name=l190 lab=foldp}
C {devices/lab_pin.sym} 2100 1570 0 1 {name=l191 lab=cmtail}
C {devices/lab_pin.sym} 2060 1540 0 0 {name=l192 lab=vcm}
C {devices/lab_pin.sym} 2100 1540 0 1 {name=l193 lab=vssa}
T {CMFB, half to each side} 2020 1585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2340 1540 0 0 {name=M34 L=0.5 W=12 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2360 1510 0 1 {name=l194 lab=foldn}
C {devices/lab_pin.sym} 2360 1570 0 1 {name=l195 lab=cmtail}
C {devices/lab_pin.sym} 2320 1540 0 0 {name=l196 lab=vcm}
C {devices/lab_pin.sym} 2360 1540 0 1 {name=l197 lab=vssa}
T {CMFB, half to each side} 2280 1585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1540 0 0 {name=M35 L=4 W=24 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 1510 0 1 {name=l198 lab=cmtail}
C {devices/lab_pin.sym} 2620 1570 0 1 {name=l199 lab=vssa}
C {devices/lab_pin.sym} 2580 1540 0 0 {name=l200 lab=vbn}
C {devices/lab_pin.sym} 2620 1540 0 1 {name=l201 lab=vssa}
T {3 units, 47 uA} 2540 1585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1980 0 0 {name=M36 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l202 lab=vdda}
C {devices/lab_pin.sym} 20 2010 0 1 {name=l203 lab=vcmtop}
C {devices/lab_pin.sym} -20 1980 0 0 {name=l204 lab=pd_a}
C {devices/lab_pin.sym} 20 1980 0 1 {name=l205 lab=vdda}
T {opens divider in pd} -60 2025 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 1980 0 0 {name=R3 W=0.35 L=153 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 1950 0 1 {name=l206 lab=vcmtop}
C {devices/lab_pin.sym} 260 2010 0 1 {name=l207 lab=vcm}
C {devices/lab_pin.sym} 240 1980 0 0 {name=l208 lab=vssa}
T {153k} 200 2025 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 1980 0 0 {name=R4 W=0.35 L=8.57 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 1950 0 1 {name=l209 lab=vcm}
C {devices/lab_pin.sym} 520 2010 0 1 {name=l210 lab=vclamp}
C {devices/lab_pin.sym} 500 1980 0 0 {name=l211 lab=vssa}
T {9.3k} 460 2025 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 780 1980 0 0 {name=R5 W=0.35 L=146.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 1950 0 1 {name=l212 lab=vclamp}
C {devices/lab_pin.sym} 780 2010 0 1 {name=l213 lab=vssa}
C {devices/lab_pin.sym} 760 1980 0 0 {name=l214 lab=vssa}
T {144k, clamp at 0.47 vdda} 720 2025 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1980 0 0 {name=C7 W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1950 0 1 {name=l215 lab=vcm}
C {devices/lab_pin.sym} 1040 2010 0 1 {name=l216 lab=vssa}
T {1 pF, 80 ns} 980 2025 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1980 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 1950 0 1 {name=l217 lab=vdda}
C {devices/lab_pin.sym} 1320 2010 0 1 {name=l218 lab=pd_b}
C {devices/lab_pin.sym} 1280 1980 0 0 {name=l219 lab=pd_a}
C {devices/lab_pin.sym} 1320 1980 0 1 {name=l220 lab=vdda}
T {pd inverter} 1240 2025 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1980 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 1950 0 1 {name=l221 lab=pd_b}
C {devices/lab_pin.sym} 1580 2010 0 1 {name=l222 lab=vssa}
C {devices/lab_pin.sym} 1540 1980 0 0 {name=l223 lab=pd_a}
C {devices/lab_pin.sym} 1580 1980 0 1 {name=l224 lab=vssa}
T {pd inverter} 1500 2025 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1980 0 0 {name=M39 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 1950 0 1 {name=l225 lab=vdda}
C {devices/lab_pin.sym} 1840 2010 0 1 {name=l226 lab=vbp}
C {devices/lab_pin.sym} 1800 1980 0 0 {name=l227 lab=pd_b}
C {devices/lab_pin.sym} 1840 1980 0 1 {name=l228 lab=vdda}
T {pull up in pd} 1760 2025 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 1980 0 0 {name=M40 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2100 1950 0 1 {name=l229 lab=vdda}
C {devices/lab_pin.sym} 2100 2010 0 1 {name=l230 lab=vbpc}
C {devices/lab_pin.sym} 2060 1980 0 0 {name=l231 lab=pd_b}
C {devices/lab_pin.sym} 2100 1980 0 1 {name=l232 lab=vdda}
T {pull up in pd} 2020 2025 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 1980 0 0 {name=M41 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2360 1950 0 1 {name=l233 lab=vdda}
C {devices/lab_pin.sym} 2360 2010 0 1 {name=l234 lab=fpmid}
C {devices/lab_pin.sym} 2320 1980 0 0 {name=l235 lab=pd_b}
C {devices/lab_pin.sym} 2360 1980 0 1 {name=l236 lab=vdda}
T {pull up in pd} 2280 2025 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1980 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 1950 0 1 {name=l237 lab=vdda}
C {devices/lab_pin.sym} 2620 2010 0 1 {name=l238 lab=vbfp}
C {devices/lab_pin.sym} 2580 1980 0 0 {name=l239 lab=pd_b}
C {devices/lab_pin.sym} 2620 1980 0 1 {name=l240 lab=vdda}
T {pull up in pd} 2540 2025 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2420 0 0 {name=M43 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2390 0 1 {name=l241 lab=vdda}
C {devices/lab_pin.sym} 20 2450 0 1 {name=l242 lab=pgatep}
C {devices/lab_pin.sym} -20 2420 0 0 {name=l243 lab=pd_b}
C {devices/lab_pin.sym} 20 2420 0 1 {name=l244 lab=vdda}
T {pull up in pd} -60 2465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 2420 0 0 {name=M44 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 2390 0 1 {name=l245 lab=vdda}
C {devices/lab_pin.sym} 280 2450 0 1 {name=l246 lab=pgaten}
C {devices/lab_pin.sym} 240 2420 0 0 {name=l247 lab=pd_b}
C {devices/lab_pin.sym} 280 2420 0 1 {name=l248 lab=vdda}
T {pull up in pd} 200 2465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 2420 0 0 {name=M45 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 2390 0 1 {name=l249 lab=vdda}
C {devices/lab_pin.sym} 540 2450 0 1 {name=l250 lab=ngatep}
C {devices/lab_pin.sym} 500 2420 0 0 {name=l251 lab=pd_b}
C {devices/lab_pin.sym} 540 2420 0 1 {name=l252 lab=vdda}
T {pull up in pd} 460 2465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 2420 0 0 {name=M46 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 2390 0 1 {name=l253 lab=vdda}
C {devices/lab_pin.sym} 800 2450 0 1 {name=l254 lab=ngaten}
C {devices/lab_pin.sym} 760 2420 0 0 {name=l255 lab=pd_b}
C {devices/lab_pin.sym} 800 2420 0 1 {name=l256 lab=vdda}
T {pull up in pd} 720 2465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2420 0 0 {name=M47 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 2390 0 1 {name=l257 lab=vbfn}
C {devices/lab_pin.sym} 1060 2450 0 1 {name=l258 lab=vssa}
C {devices/lab_pin.sym} 1020 2420 0 0 {name=l259 lab=pd_a}
C {devices/lab_pin.sym} 1060 2420 0 1 {name=l260 lab=vssa}
T {pull down in pd} 980 2465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 2420 0 0 {name=M48 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 2390 0 1 {name=l261 lab=vdda}
C {devices/lab_pin.sym} 1320 2450 0 1 {name=l262 lab=outp}
C {devices/lab_pin.sym} 1280 2420 0 0 {name=l263 lab=pd_b}
C {devices/lab_pin.sym} 1320 2420 0 1 {name=l264 lab=vdda}
T {pull up in pd} 1240 2465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 2420 0 0 {name=M49 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 2390 0 1 {name=l265 lab=vdda}
C {devices/lab_pin.sym} 1580 2450 0 1 {name=l266 lab=outn}
C {devices/lab_pin.sym} 1540 2420 0 0 {name=l267 lab=pd_b}
C {devices/lab_pin.sym} 1580 2420 0 1 {name=l268 lab=vdda}
T {pull up in pd} 1500 2465 0 0 0.2 0.2 {}
