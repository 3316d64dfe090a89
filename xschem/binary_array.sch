v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 40 0 0 {name=p1 lab=vbn}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=vbnc}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=vbt}
C {devices/iopin.sym} -400 160 0 0 {name=p4 lab=cb[3:0]}
C {devices/iopin.sym} -400 200 0 0 {name=p5 lab=vdda}
C {devices/iopin.sym} -400 240 0 0 {name=p6 lab=vssa}
T {binary cells 8, 4, 2 and 1 uA on cb[3] to cb[0]} -400 -160 0 0 0.2 0.2 {}
T {A replica of two units at the mean trim of 1.5 feeds a mirror of 64 equal splitter devices,} -400 -120 0 0 0.2 0.2 {}
T {and the outputs take 16, 8, 4 and 2 of them, so the four weights sum to 15/16 of a} -400 -100 0 0 0.2 0.2 {}
T {mean-trim unit at every corner. Splitter devices run at a segment's current density,} -400 -80 0 0 0.2 0.2 {}
T {so their gate sits at vbn, and are twice a segment's area for the 0.25% of the 8 uA weight.} -400 -60 0 0 0.2 0.2 {}
T {replica of two units} 0 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=Mrep L=4 W=2 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 220 0 0 {name=l1 lab=rs}
C {devices/lab_pin.sym} 20 280 0 0 {name=l2 lab=vssa}
C {devices/lab_pin.sym} -20 250 0 0 {name=l3 lab=vbn}
C {devices/lab_pin.sym} 20 250 0 0 {name=l4 lab=vssa}
T {main segments} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 650 0 0 {name=Mrept1 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 620 0 0 {name=l33 lab=rt1}
C {devices/lab_pin.sym} 20 680 0 0 {name=l34 lab=vssa}
C {devices/lab_pin.sym} -20 650 0 0 {name=l35 lab=vbt}
C {devices/lab_pin.sym} 20 650 0 0 {name=l36 lab=vssa}
T {three trim segments, trim 1.5 each} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 650 0 0 {name=Mrept2a L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 620 0 0 {name=l37 lab=rt2}
C {devices/lab_pin.sym} 320 680 0 0 {name=l38 lab=vssa}
C {devices/lab_pin.sym} 280 650 0 0 {name=l39 lab=vbt}
C {devices/lab_pin.sym} 320 650 0 0 {name=l40 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 600 650 0 0 {name=Mrept2b L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 620 0 0 {name=l41 lab=rt2}
C {devices/lab_pin.sym} 620 680 0 0 {name=l42 lab=vssa}
C {devices/lab_pin.sym} 580 650 0 0 {name=l43 lab=vbt}
C {devices/lab_pin.sym} 620 650 0 0 {name=l44 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=Mrepsw1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 420 0 0 {name=l45 lab=rs}
C {devices/lab_pin.sym} 20 480 0 0 {name=l46 lab=rt1}
C {devices/lab_pin.sym} -20 450 0 0 {name=l47 lab=vdda}
C {devices/lab_pin.sym} 20 450 0 0 {name=l48 lab=vssa}
T {trim switches held on} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 450 0 0 {name=Mrepsw2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 420 0 0 {name=l49 lab=rs}
C {devices/lab_pin.sym} 320 480 0 0 {name=l50 lab=rt2}
C {devices/lab_pin.sym} 280 450 0 0 {name=l51 lab=vdda}
C {devices/lab_pin.sym} 320 450 0 0 {name=l52 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=Mrepcasc L=0.5 W=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 20 0 0 {name=l53 lab=rp}
C {devices/lab_pin.sym} 20 80 0 0 {name=l54 lab=rs}
C {devices/lab_pin.sym} -20 50 0 0 {name=l55 lab=vbnc}
C {devices/lab_pin.sym} 20 50 0 0 {name=l56 lab=vssa}
T {two unit cascodes} 60 40 0 0 0.2 0.2 {}
T {cascoded PMOS copy of the replica current} 0 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -250 0 0 {name=Mpdiode L=8 W=64 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -280 0 0 {name=l61 lab=vdda}
C {devices/lab_pin.sym} 20 -220 0 0 {name=l62 lab=pa}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l63 lab=rp}
C {devices/lab_pin.sym} 20 -250 0 0 {name=l64 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -450 0 0 {name=Mpdcasc L=2 W=128 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -480 0 0 {name=l65 lab=pa}
C {devices/lab_pin.sym} 20 -420 0 0 {name=l66 lab=rp}
C {devices/lab_pin.sym} -20 -450 0 0 {name=l67 lab=vpc}
C {devices/lab_pin.sym} 20 -450 0 0 {name=l68 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -250 0 0 {name=Mpmirror L=8 W=64 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -280 0 0 {name=l69 lab=vdda}
C {devices/lab_pin.sym} 320 -220 0 0 {name=l70 lab=pb}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l71 lab=rp}
C {devices/lab_pin.sym} 320 -250 0 0 {name=l72 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -450 0 0 {name=Mpmcasc L=2 W=128 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -480 0 0 {name=l73 lab=pb}
C {devices/lab_pin.sym} 320 -420 0 0 {name=l74 lab=sg}
C {devices/lab_pin.sym} 280 -450 0 0 {name=l75 lab=vpc}
C {devices/lab_pin.sym} 320 -450 0 0 {name=l76 lab=vdda}
T {both copies see the same drain, so the ratio holds as vdda moves} 360 -460 0 0 0.2 0.2 {}
T {Cascode gate. The top diode is wide, so the copy keeps about 0.45 V across it at ff,} 600 -700 0 0 0.2 0.2 {}
T {where a narrower one left 0.2% of error at 85 C. At ss, -40 C the pair leaves the} 600 -680 0 0 0.2 0.2 {}
T {sink in triode, which only lowers vpc and still leaves the output cascode saturated.} 600 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -450 0 0 {name=Mpb1 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -480 0 0 {name=l77 lab=vdda}
C {devices/lab_pin.sym} 620 -420 0 0 {name=l78 lab=q1}
C {devices/lab_pin.sym} 580 -450 0 0 {name=l79 lab=q1}
C {devices/lab_pin.sym} 620 -450 0 0 {name=l80 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -250 0 0 {name=Mpb2 L=2 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -280 0 0 {name=l81 lab=q1}
C {devices/lab_pin.sym} 620 -220 0 0 {name=l82 lab=vpc}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l83 lab=vpc}
C {devices/lab_pin.sym} 620 -250 0 0 {name=l84 lab=vdda}
T {cascode at its current per micron} 660 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -50 0 0 {name=Mpcsink L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -80 0 0 {name=l85 lab=vpc}
C {devices/lab_pin.sym} 920 -20 0 0 {name=l86 lab=vssa}
C {devices/lab_pin.sym} 880 -50 0 0 {name=l87 lab=vbn}
C {devices/lab_pin.sym} 920 -50 0 0 {name=l88 lab=vssa}
T {one segment} 960 -60 0 0 0.2 0.2 {}
T {splitter, 0.51 uA a device} 3000 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 250 0 0 {name=Mdiode L=16 W=1 nf=1 mult=64 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 220 0 0 {name=l89 lab=sd}
C {devices/lab_pin.sym} 3020 280 0 0 {name=l90 lab=vssa}
C {devices/lab_pin.sym} 2980 250 0 0 {name=l91 lab=sg}
C {devices/lab_pin.sym} 3020 250 0 0 {name=l92 lab=vssa}
T {splitter diode, 64 devices} 3060 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 250 0 0 {name=M8 L=16 W=1 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3420 220 0 0 {name=l93 lab=sb3}
C {devices/lab_pin.sym} 3420 280 0 0 {name=l94 lab=vssa}
C {devices/lab_pin.sym} 3380 250 0 0 {name=l95 lab=sg}
C {devices/lab_pin.sym} 3420 250 0 0 {name=l96 lab=vssa}
T {8 uA, 16 devices} 3460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 250 0 0 {name=M4 L=16 W=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3820 220 0 0 {name=l97 lab=sb2}
C {devices/lab_pin.sym} 3820 280 0 0 {name=l98 lab=vssa}
C {devices/lab_pin.sym} 3780 250 0 0 {name=l99 lab=sg}
C {devices/lab_pin.sym} 3820 250 0 0 {name=l100 lab=vssa}
T {4 uA, 8 devices} 3860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 250 0 0 {name=M2 L=16 W=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4220 220 0 0 {name=l101 lab=sb1}
C {devices/lab_pin.sym} 4220 280 0 0 {name=l102 lab=vssa}
C {devices/lab_pin.sym} 4180 250 0 0 {name=l103 lab=sg}
C {devices/lab_pin.sym} 4220 250 0 0 {name=l104 lab=vssa}
T {2 uA, 4 devices} 4260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 250 0 0 {name=M1 L=16 W=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4620 220 0 0 {name=l105 lab=sb0}
C {devices/lab_pin.sym} 4620 280 0 0 {name=l106 lab=vssa}
C {devices/lab_pin.sym} 4580 250 0 0 {name=l107 lab=sg}
C {devices/lab_pin.sym} 4620 250 0 0 {name=l108 lab=vssa}
T {1 uA, 2 devices} 4660 240 0 0 0.2 0.2 {}
T {one cascode per four splitter devices, so every splitter drain matches the diode's} 3000 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 50 0 0 {name=Mdcasc L=0.5 W=0.5 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 20 0 0 {name=l109 lab=sg}
C {devices/lab_pin.sym} 3020 80 0 0 {name=l110 lab=sd}
C {devices/lab_pin.sym} 2980 50 0 0 {name=l111 lab=vbnc}
C {devices/lab_pin.sym} 3020 50 0 0 {name=l112 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 3400 50 0 0 {name=Mc8 L=0.5 W=0.5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3420 20 0 0 {name=l113 lab=cb[3]}
C {devices/lab_pin.sym} 3420 80 0 0 {name=l114 lab=sb3}
C {devices/lab_pin.sym} 3380 50 0 0 {name=l115 lab=vbnc}
C {devices/lab_pin.sym} 3420 50 0 0 {name=l116 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 3800 50 0 0 {name=Mc4 L=0.5 W=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3820 20 0 0 {name=l117 lab=cb[2]}
C {devices/lab_pin.sym} 3820 80 0 0 {name=l118 lab=sb2}
C {devices/lab_pin.sym} 3780 50 0 0 {name=l119 lab=vbnc}
C {devices/lab_pin.sym} 3820 50 0 0 {name=l120 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 4200 50 0 0 {name=Mc2 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4220 20 0 0 {name=l121 lab=cb[1]}
C {devices/lab_pin.sym} 4220 80 0 0 {name=l122 lab=sb1}
C {devices/lab_pin.sym} 4180 50 0 0 {name=l123 lab=vbnc}
C {devices/lab_pin.sym} 4220 50 0 0 {name=l124 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 4600 50 0 0 {name=Mc1 L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4620 20 0 0 {name=l125 lab=cb[0]}
C {devices/lab_pin.sym} 4620 80 0 0 {name=l126 lab=sb0}
C {devices/lab_pin.sym} 4580 50 0 0 {name=l127 lab=vbnc}
C {devices/lab_pin.sym} 4620 50 0 0 {name=l128 lab=vssa}
