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
T {binary cells 8, 4, 2 and 1 uA on cb[3] to cb[0]} -400 -220 0 0 0.2 0.2 {}
T {A replica of twelve units at the mean trim of 1.5 sinks 197 uA into a degenerated PMOS mirror.} -400 -180 0 0 0.2 0.2 {}
T {A quarter of it feeds a splitter of 48 equal stacks, and the outputs take 8, 4, 2 and 1 of them,} -400 -160 0 0 0.2 0.2 {}
T {so the four weights sum to 15/16 of a mean-trim unit at every corner. The replica's segment count,} -400 -140 0 0 0.2 0.2 {}
T {the mirror's degeneration and the splitter's stack length set how closely that sum follows the units.} -400 -120 0 0 0.2 0.2 {}
T {replica of twelve units, 48 segments} 0 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=Mrep L=4 W=2 nf=1 mult=48 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 220 0 0 {name=l1 lab=rs}
C {devices/lab_pin.sym} 20 280 0 0 {name=l2 lab=vssa}
C {devices/lab_pin.sym} -20 250 0 0 {name=l3 lab=vbn}
C {devices/lab_pin.sym} 20 250 0 0 {name=l4 lab=vssa}
T {main segments} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 650 0 0 {name=Mrept1 L=4 W=2 nf=1 mult=6 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 620 0 0 {name=l5 lab=rt1}
C {devices/lab_pin.sym} 20 680 0 0 {name=l6 lab=vssa}
C {devices/lab_pin.sym} -20 650 0 0 {name=l7 lab=vbt}
C {devices/lab_pin.sym} 20 650 0 0 {name=l8 lab=vssa}
T {18 trim segments, 1.5 steps a unit} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 650 0 0 {name=Mrept2 L=4 W=2 nf=1 mult=12 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 620 0 0 {name=l9 lab=rt2}
C {devices/lab_pin.sym} 320 680 0 0 {name=l10 lab=vssa}
C {devices/lab_pin.sym} 280 650 0 0 {name=l11 lab=vbt}
C {devices/lab_pin.sym} 320 650 0 0 {name=l12 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=Mrepsw1 L=0.15 W=0.42 nf=1 mult=6 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 420 0 0 {name=l13 lab=rs}
C {devices/lab_pin.sym} 20 480 0 0 {name=l14 lab=rt1}
C {devices/lab_pin.sym} -20 450 0 0 {name=l15 lab=vdda}
C {devices/lab_pin.sym} 20 450 0 0 {name=l16 lab=vssa}
T {trim switches held on, one a trim source} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 450 0 0 {name=Mrepsw2 L=0.15 W=0.42 nf=1 mult=6 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 420 0 0 {name=l17 lab=rs}
C {devices/lab_pin.sym} 320 480 0 0 {name=l18 lab=rt2}
C {devices/lab_pin.sym} 280 450 0 0 {name=l19 lab=vdda}
C {devices/lab_pin.sym} 320 450 0 0 {name=l20 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=Mrepcasc L=0.5 W=4.2 nf=1 mult=12 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 20 0 0 {name=l21 lab=rp}
C {devices/lab_pin.sym} 20 80 0 0 {name=l22 lab=rs}
C {devices/lab_pin.sym} -20 50 0 0 {name=l23 lab=vbnc}
C {devices/lab_pin.sym} 20 50 0 0 {name=l24 lab=vssa}
T {unit cascodes, 5% wider than a unit's} 60 40 0 0 0.2 0.2 {}
T {The replica drain sits below a unit output at low supply. The wider cascode holds the segments at the} 60 60 0 0 0.2 0.2 {}
T {units' drain voltage there and centers the binary sum on the units over the corners.} 60 80 0 0 0.2 0.2 {}
T {PMOS mirror, 4:1, degenerated} 0 -1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -900 0 0 {name=Mtd L=10 W=2 nf=1 mult=48 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -930 0 0 {name=l25 lab=vdda}
C {devices/lab_pin.sym} 20 -870 0 0 {name=l26 lab=ps}
C {devices/lab_pin.sym} -20 -900 0 0 {name=l27 lab=vssa}
C {devices/lab_pin.sym} 20 -900 0 0 {name=l28 lab=vdda}
T {degeneration in triode, 0.22 to 0.27 V} 60 -910 0 0 0.2 0.2 {}
T {It divides the mirror's threshold mismatch by about four, the largest term of the copy. The devices are longer, not wider, because a wider one would lower the drop and the degeneration with it.} 60 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -900 0 0 {name=Mtc L=10 W=2 nf=1 mult=12 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -930 0 0 {name=l29 lab=vdda}
C {devices/lab_pin.sym} 420 -870 0 0 {name=l30 lab=pt}
C {devices/lab_pin.sym} 380 -900 0 0 {name=l31 lab=vssa}
C {devices/lab_pin.sym} 420 -900 0 0 {name=l32 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -650 0 0 {name=Mpdiode L=4 W=32 nf=1 mult=48 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -680 0 0 {name=l33 lab=ps}
C {devices/lab_pin.sym} 20 -620 0 0 {name=l34 lab=pa}
C {devices/lab_pin.sym} -20 -650 0 0 {name=l35 lab=rp}
C {devices/lab_pin.sym} 20 -650 0 0 {name=l36 lab=vdda}
T {near weak inversion, so rp stays above 0.5 V at ss and 1.62 V} 60 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -650 0 0 {name=Mpmirror L=4 W=32 nf=1 mult=12 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -680 0 0 {name=l37 lab=pt}
C {devices/lab_pin.sym} 420 -620 0 0 {name=l38 lab=pb}
C {devices/lab_pin.sym} 380 -650 0 0 {name=l39 lab=rp}
C {devices/lab_pin.sym} 420 -650 0 0 {name=l40 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=Mpdcasc L=1 W=32 nf=1 mult=12 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l41 lab=pa}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l42 lab=rp}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l43 lab=vpc}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l44 lab=vdda}
T {one cascode per four mirror devices on both sides} 60 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=Mpmcasc L=1 W=32 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l45 lab=pb}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l46 lab=sg}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l47 lab=vpc}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l48 lab=vdda}
T {cascode gate} 900 -1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -900 0 0 {name=Mpbt L=7 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -930 0 0 {name=l49 lab=vdda}
C {devices/lab_pin.sym} 920 -870 0 0 {name=l50 lab=bt}
C {devices/lab_pin.sym} 880 -900 0 0 {name=l51 lab=vssa}
C {devices/lab_pin.sym} 920 -900 0 0 {name=l52 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -650 0 0 {name=Mpbd L=8 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -680 0 0 {name=l53 lab=bt}
C {devices/lab_pin.sym} 920 -620 0 0 {name=l54 lab=vpc}
C {devices/lab_pin.sym} 880 -650 0 0 {name=l55 lab=vpc}
C {devices/lab_pin.sym} 920 -650 0 0 {name=l56 lab=vdda}
T {diode at 16 times the mirror's current per square, which leaves about 0.19 V across the mirror devices at ss} 960 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -400 0 0 {name=Mpcsink L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -430 0 0 {name=l57 lab=vpc}
C {devices/lab_pin.sym} 920 -370 0 0 {name=l58 lab=vssa}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l59 lab=vbn}
C {devices/lab_pin.sym} 920 -400 0 0 {name=l60 lab=vssa}
T {one segment} 960 -410 0 0 0.2 0.2 {}
T {splitter, 1 uA a stack at a segment's current per square} 3000 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 250 0 0 {name=Mdiode L=20 W=5 nf=1 mult=48 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 220 0 0 {name=l61 lab=sdm}
C {devices/lab_pin.sym} 3020 280 0 0 {name=l62 lab=vssa}
C {devices/lab_pin.sym} 2980 250 0 0 {name=l63 lab=sg}
C {devices/lab_pin.sym} 3020 250 0 0 {name=l64 lab=vssa}
T {diode, 48 stacks} 3060 240 0 0 0.2 0.2 {}
T {L 20 is the longest the kit models, so each stack puts two devices in series. At a fixed current per square the threshold term falls with the stack's length, not its width.} 3060 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 250 0 0 {name=M8 L=20 W=5 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3420 220 0 0 {name=l65 lab=sm3}
C {devices/lab_pin.sym} 3420 280 0 0 {name=l66 lab=vssa}
C {devices/lab_pin.sym} 3380 250 0 0 {name=l67 lab=sg}
C {devices/lab_pin.sym} 3420 250 0 0 {name=l68 lab=vssa}
T {8 uA, 8 stacks} 3460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 250 0 0 {name=M4 L=20 W=5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3820 220 0 0 {name=l69 lab=sm2}
C {devices/lab_pin.sym} 3820 280 0 0 {name=l70 lab=vssa}
C {devices/lab_pin.sym} 3780 250 0 0 {name=l71 lab=sg}
C {devices/lab_pin.sym} 3820 250 0 0 {name=l72 lab=vssa}
T {4 uA, 4 stacks} 3860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 250 0 0 {name=M2 L=20 W=5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4220 220 0 0 {name=l73 lab=sm1}
C {devices/lab_pin.sym} 4220 280 0 0 {name=l74 lab=vssa}
C {devices/lab_pin.sym} 4180 250 0 0 {name=l75 lab=sg}
C {devices/lab_pin.sym} 4220 250 0 0 {name=l76 lab=vssa}
T {2 uA, 2 stacks} 4260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 250 0 0 {name=M1 L=20 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4620 220 0 0 {name=l77 lab=sm0}
C {devices/lab_pin.sym} 4620 280 0 0 {name=l78 lab=vssa}
C {devices/lab_pin.sym} 4580 250 0 0 {name=l79 lab=sg}
C {devices/lab_pin.sym} 4620 250 0 0 {name=l80 lab=vssa}
T {1 uA, 1 stack} 4660 240 0 0 0.2 0.2 {}
T {one cascode per stack, so every stack's drain matches the diode's} 3000 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 50 0 0 {name=Mdcasc L=0.5 W=0.5 nf=1 mult=48 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 20 0 0 {name=l81 lab=sg}
C {devices/lab_pin.sym} 3020 80 0 0 {name=l82 lab=sd}
C {devices/lab_pin.sym} 2980 50 0 0 {name=l83 lab=vbnc}
C {devices/lab_pin.sym} 3020 50 0 0 {name=l84 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 3400 50 0 0 {name=Mc8 L=0.5 W=0.5 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3420 20 0 0 {name=l85 lab=cb[3]}
C {devices/lab_pin.sym} 3420 80 0 0 {name=l86 lab=sb3}
C {devices/lab_pin.sym} 3380 50 0 0 {name=l87 lab=vbnc}
C {devices/lab_pin.sym} 3420 50 0 0 {name=l88 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 3800 50 0 0 {name=Mc4 L=0.5 W=0.5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3820 20 0 0 {name=l89 lab=cb[2]}
C {devices/lab_pin.sym} 3820 80 0 0 {name=l90 lab=sb2}
C {devices/lab_pin.sym} 3780 50 0 0 {name=l91 lab=vbnc}
C {devices/lab_pin.sym} 3820 50 0 0 {name=l92 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 4200 50 0 0 {name=Mc2 L=0.5 W=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4220 20 0 0 {name=l93 lab=cb[1]}
C {devices/lab_pin.sym} 4220 80 0 0 {name=l94 lab=sb1}
C {devices/lab_pin.sym} 4180 50 0 0 {name=l95 lab=vbnc}
C {devices/lab_pin.sym} 4220 50 0 0 {name=l96 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 4600 50 0 0 {name=Mc1 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4620 20 0 0 {name=l97 lab=cb[0]}
C {devices/lab_pin.sym} 4620 80 0 0 {name=l98 lab=sb0}
C {devices/lab_pin.sym} 4580 50 0 0 {name=l99 lab=vbnc}
C {devices/lab_pin.sym} 4620 50 0 0 {name=l100 lab=vssa}
T {upper devices of the stacks, last in the file so that every other device keeps its mismatch draw} 3000 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 550 0 0 {name=Mdiodet L=20 W=5 nf=1 mult=48 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 520 0 0 {name=l101 lab=sd}
C {devices/lab_pin.sym} 3020 580 0 0 {name=l102 lab=sdm}
C {devices/lab_pin.sym} 2980 550 0 0 {name=l103 lab=sg}
C {devices/lab_pin.sym} 3020 550 0 0 {name=l104 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 3400 550 0 0 {name=M8t L=20 W=5 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3420 520 0 0 {name=l105 lab=sb3}
C {devices/lab_pin.sym} 3420 580 0 0 {name=l106 lab=sm3}
C {devices/lab_pin.sym} 3380 550 0 0 {name=l107 lab=sg}
C {devices/lab_pin.sym} 3420 550 0 0 {name=l108 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 3800 550 0 0 {name=M4t L=20 W=5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3820 520 0 0 {name=l109 lab=sb2}
C {devices/lab_pin.sym} 3820 580 0 0 {name=l110 lab=sm2}
C {devices/lab_pin.sym} 3780 550 0 0 {name=l111 lab=sg}
C {devices/lab_pin.sym} 3820 550 0 0 {name=l112 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 4200 550 0 0 {name=M2t L=20 W=5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4220 520 0 0 {name=l113 lab=sb1}
C {devices/lab_pin.sym} 4220 580 0 0 {name=l114 lab=sm1}
C {devices/lab_pin.sym} 4180 550 0 0 {name=l115 lab=sg}
C {devices/lab_pin.sym} 4220 550 0 0 {name=l116 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 4600 550 0 0 {name=M1t L=20 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4620 520 0 0 {name=l117 lab=sb0}
C {devices/lab_pin.sym} 4620 580 0 0 {name=l118 lab=sm0}
C {devices/lab_pin.sym} 4580 550 0 0 {name=l119 lab=sg}
C {devices/lab_pin.sym} 4620 550 0 0 {name=l120 lab=vssa}
