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
C {devices/opin.sym} -400 200 0 0 {name=p5 lab=vbt}
C {devices/iopin.sym} -400 240 0 0 {name=p6 lab=vdda}
C {devices/iopin.sym} -400 280 0 0 {name=p7 lab=vssa}
T {The mirror input is a replica of a unit at the mean trim of 1.5: four main segments and a trim} 0 -440 0 0 0.2 0.2 {}
T {step and a half on vbt, all under the unit cascode. A mean-trim unit then carries iref, and full} 0 -420 0 0 0.2 0.2 {}
T {scale at the mean trim is 16 iref (256 uA). A trim step is a sixty-fourth of a main source (3.9 f).} 0 -400 0 0 0.2 0.2 {}
T {The switch sits in the gate line, where it carries no current, because a series} 0 -340 0 0 0.2 0.2 {}
T {switch in the 16 uA path ran out of gate drive at ss, 1.62 V, -40 C.} 0 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=Mcasc L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 20 0 0 {name=l1 lab=iref}
C {devices/lab_pin.sym} 20 80 0 0 {name=l2 lab=sb}
C {devices/lab_pin.sym} -20 50 0 0 {name=l3 lab=vbnc}
C {devices/lab_pin.sym} 20 50 0 0 {name=l4 lab=vssa}
T {unit cascode copy} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=Mdiode L=4 W=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 220 0 0 {name=l5 lab=sb}
C {devices/lab_pin.sym} 20 280 0 0 {name=l6 lab=vssa}
C {devices/lab_pin.sym} -20 250 0 0 {name=l7 lab=vbn}
C {devices/lab_pin.sym} 20 250 0 0 {name=l8 lab=vssa}
T {main segments, 3.9 uA each} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=Mrepsw L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 220 0 0 {name=l101 lab=sb}
C {devices/lab_pin.sym} 320 280 0 0 {name=l102 lab=rt}
C {devices/lab_pin.sym} 280 250 0 0 {name=l103 lab=pdb}
C {devices/lab_pin.sym} 320 250 0 0 {name=l104 lab=vssa}
T {the units' trim switch} 360 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 450 0 0 {name=Mrept1 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 420 0 0 {name=l105 lab=rt}
C {devices/lab_pin.sym} 320 480 0 0 {name=l106 lab=vssa}
C {devices/lab_pin.sym} 280 450 0 0 {name=l107 lab=vbt}
C {devices/lab_pin.sym} 320 450 0 0 {name=l108 lab=vssa}
T {one trim step} 360 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 650 0 0 {name=Mrephb L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 620 0 0 {name=l109 lab=rt}
C {devices/lab_pin.sym} 320 680 0 0 {name=l110 lab=rh}
C {devices/lab_pin.sym} 280 650 0 0 {name=l111 lab=vbt}
C {devices/lab_pin.sym} 320 650 0 0 {name=l112 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 300 850 0 0 {name=Mrepha L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 820 0 0 {name=l113 lab=rh}
C {devices/lab_pin.sym} 320 880 0 0 {name=l114 lab=vssa}
C {devices/lab_pin.sym} 280 850 0 0 {name=l115 lab=vbt}
C {devices/lab_pin.sym} 320 850 0 0 {name=l116 lab=vssa}
T {half step, two segments in series} 360 740 0 0 0.2 0.2 {}
T {A half-width segment put full scale about 0.1% further off.} 360 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 50 0 0 {name=Mswitch L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 20 0 0 {name=l21 lab=iref}
C {devices/lab_pin.sym} 1220 80 0 0 {name=l22 lab=vbn}
C {devices/lab_pin.sym} 1180 50 0 0 {name=l23 lab=pdb}
C {devices/lab_pin.sym} 1220 50 0 0 {name=l24 lab=vssa}
T {opens the mirror in power-down} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -150 0 0 {name=Mpullup L=0.35 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -180 0 0 {name=l25 lab=vdda}
C {devices/lab_pin.sym} 1220 -120 0 0 {name=l26 lab=iref}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l27 lab=pdb}
C {devices/lab_pin.sym} 1220 -150 0 0 {name=l28 lab=vdda}
T {stops the upstream mirror} 1260 -160 0 0 0.2 0.2 {}
T {Clamps that stay off while active are standard threshold. Low-threshold ones at L = 0.35 um} 3100 -340 0 0 0.2 0.2 {}
T {leaked 0.17 to 0.27 uA at ff, 85 C, and these leak a few pA.} 3100 -320 0 0 0.2 0.2 {}
T {cascode gate, one segment into a long diode} 1500 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 250 0 0 {name=Msink L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 220 0 0 {name=l29 lab=pg}
C {devices/lab_pin.sym} 1520 280 0 0 {name=l30 lab=vssa}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l31 lab=vbn}
C {devices/lab_pin.sym} 1520 250 0 0 {name=l32 lab=vssa}
T {one segment} 1560 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -150 0 0 {name=Mpdiode L=2 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -180 0 0 {name=l33 lab=vdda}
C {devices/lab_pin.sym} 1520 -120 0 0 {name=l34 lab=pg}
C {devices/lab_pin.sym} 1480 -150 0 0 {name=l35 lab=pg}
C {devices/lab_pin.sym} 1520 -150 0 0 {name=l36 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -150 0 0 {name=Mpmirror L=2 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 -180 0 0 {name=l37 lab=vdda}
C {devices/lab_pin.sym} 1820 -120 0 0 {name=l38 lab=vbnc}
C {devices/lab_pin.sym} 1780 -150 0 0 {name=l39 lab=pg}
C {devices/lab_pin.sym} 1820 -150 0 0 {name=l40 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1800 250 0 0 {name=Mcdiode L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 220 0 0 {name=l41 lab=vbnc}
C {devices/lab_pin.sym} 1820 280 0 0 {name=l42 lab=vssa}
C {devices/lab_pin.sym} 1780 250 0 0 {name=l43 lab=vbnc}
C {devices/lab_pin.sym} 1820 250 0 0 {name=l44 lab=vssa}
T {sets vbnc near 1.1 V} 1860 240 0 0 0.2 0.2 {}
T {Two segments' current is split 32 ways by 32 diode segments in parallel, so a trim segment} 2100 -380 0 0 0.2 0.2 {}
T {on vbt carries a sixteenth of a main segment at every corner. Two segments rather than one} 2100 -360 0 0 0.2 0.2 {}
T {charge the arrays' trim gates twice as fast at wake, which the replica's trim share waits for.} 2100 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 450 0 0 {name=Mtsource L=4 W=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 420 0 0 {name=l45 lab=ts}
C {devices/lab_pin.sym} 2120 480 0 0 {name=l46 lab=vssa}
C {devices/lab_pin.sym} 2080 450 0 0 {name=l47 lab=vbn}
C {devices/lab_pin.sym} 2120 450 0 0 {name=l48 lab=vssa}
T {two main segments} 2160 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 250 0 0 {name=Mtcasc L=0.5 W=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 220 0 0 {name=l49 lab=tp}
C {devices/lab_pin.sym} 2120 280 0 0 {name=l50 lab=ts}
C {devices/lab_pin.sym} 2080 250 0 0 {name=l51 lab=vbnc}
C {devices/lab_pin.sym} 2120 250 0 0 {name=l52 lab=vssa}
T {unit cascode, so the segment sees a unit's drain} 2160 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -150 0 0 {name=Mtpdiode L=8 W=4 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 -180 0 0 {name=l53 lab=vdda}
C {devices/lab_pin.sym} 2120 -120 0 0 {name=l54 lab=tp}
C {devices/lab_pin.sym} 2080 -150 0 0 {name=l55 lab=tp}
C {devices/lab_pin.sym} 2120 -150 0 0 {name=l56 lab=vdda}
T {long, so the copy keeps its ratio} 2160 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -150 0 0 {name=Mtpmirror L=8 W=4 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 -180 0 0 {name=l57 lab=vdda}
C {devices/lab_pin.sym} 2420 -120 0 0 {name=l58 lab=vbt}
C {devices/lab_pin.sym} 2380 -150 0 0 {name=l59 lab=tp}
C {devices/lab_pin.sym} 2420 -150 0 0 {name=l60 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2400 50 0 0 {name=Mtdcasc L=0.5 W=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 20 0 0 {name=l61 lab=vbt}
C {devices/lab_pin.sym} 2420 80 0 0 {name=l62 lab=td}
C {devices/lab_pin.sym} 2380 50 0 0 {name=l63 lab=vbnc}
C {devices/lab_pin.sym} 2420 50 0 0 {name=l64 lab=vssa}
T {cascode at a unit's current per micron, so the diodes' drains sit at a unit's trim drain voltage} 2460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 250 0 0 {name=Mtdiode L=4 W=2 nf=1 mult=32 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 220 0 0 {name=l65 lab=td}
C {devices/lab_pin.sym} 2420 280 0 0 {name=l66 lab=vssa}
C {devices/lab_pin.sym} 2380 250 0 0 {name=l67 lab=vbt}
C {devices/lab_pin.sym} 2420 250 0 0 {name=l68 lab=vssa}
T {32 diode segments, 0.24 uA each} 2460 240 0 0 0.2 0.2 {}
T {power-down clamps} 2800 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -150 0 0 {name=Mpdp L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 -180 0 0 {name=l69 lab=vdda}
C {devices/lab_pin.sym} 2820 -120 0 0 {name=l70 lab=pdb}
C {devices/lab_pin.sym} 2780 -150 0 0 {name=l71 lab=pd_a}
C {devices/lab_pin.sym} 2820 -150 0 0 {name=l72 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2800 50 0 0 {name=Mpdn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 20 0 0 {name=l73 lab=pdb}
C {devices/lab_pin.sym} 2820 80 0 0 {name=l74 lab=vssa}
C {devices/lab_pin.sym} 2780 50 0 0 {name=l75 lab=pd_a}
C {devices/lab_pin.sym} 2820 50 0 0 {name=l76 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 3100 50 0 0 {name=Mclampn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3120 20 0 0 {name=l77 lab=vbn}
C {devices/lab_pin.sym} 3120 80 0 0 {name=l78 lab=vssa}
C {devices/lab_pin.sym} 3080 50 0 0 {name=l79 lab=pd_a}
C {devices/lab_pin.sym} 3120 50 0 0 {name=l80 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 3400 50 0 0 {name=Mclampc L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3420 20 0 0 {name=l81 lab=vbnc}
C {devices/lab_pin.sym} 3420 80 0 0 {name=l82 lab=vssa}
C {devices/lab_pin.sym} 3380 50 0 0 {name=l83 lab=pd_a}
C {devices/lab_pin.sym} 3420 50 0 0 {name=l84 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 3700 50 0 0 {name=Mclampt L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3720 20 0 0 {name=l85 lab=vbt}
C {devices/lab_pin.sym} 3720 80 0 0 {name=l86 lab=vssa}
C {devices/lab_pin.sym} 3680 50 0 0 {name=l87 lab=pd_a}
C {devices/lab_pin.sym} 3720 50 0 0 {name=l88 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -150 0 0 {name=Mclampp L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3120 -180 0 0 {name=l89 lab=vdda}
C {devices/lab_pin.sym} 3120 -120 0 0 {name=l90 lab=pg}
C {devices/lab_pin.sym} 3080 -150 0 0 {name=l91 lab=pdb}
C {devices/lab_pin.sym} 3120 -150 0 0 {name=l92 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -150 0 0 {name=Mclamptp L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3420 -180 0 0 {name=l93 lab=vdda}
C {devices/lab_pin.sym} 3420 -120 0 0 {name=l94 lab=tp}
C {devices/lab_pin.sym} 3380 -150 0 0 {name=l95 lab=pdb}
C {devices/lab_pin.sym} 3420 -150 0 0 {name=l96 lab=vdda}
