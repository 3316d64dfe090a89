v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SAR front end} -40 -300 0 0 0.5 0.5 {}
C {devices/iopin.sym} -300 -200 0 0 {name=p_cal lab=cal}
C {devices/iopin.sym} -300 -160 0 0 {name=p_vref_sar lab=vref_sar}
C {devices/ipin.sym} -300 -120 0 0 {name=p_fine lab=fine[5:0]}
C {devices/ipin.sym} -300 -80 0 0 {name=p_sar_rst lab=sar_rst}
C {devices/ipin.sym} -300 -40 0 0 {name=p_vbn lab=vbn}
C {devices/ipin.sym} -300 0 0 0 {name=p_vbnc lab=vbnc}
C {devices/ipin.sym} -300 20 0 0 {name=p_vbt lab=vbt}
C {devices/ipin.sym} -300 40 0 0 {name=p_pd_a lab=pd_a}
C {devices/iopin.sym} -300 80 0 0 {name=p_vdda lab=vdda}
C {devices/iopin.sym} -300 120 0 0 {name=p_vssa lab=vssa}
T {control logic, PMOS at 0.35 um against leakage} -40 -30 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 60 0 0 {name=MIpdp L=0.35 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=vdda}
C {devices/lab_pin.sym} -20 60 0 0 {name=l2 lab=pd_a}
C {devices/lab_pin.sym} 20 90 0 1 {name=l3 lab=pd_b}
C {devices/lab_pin.sym} 20 60 0 1 {name=l4 lab=vdda}
T {power-down complement} -40 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 60 0 0 {name=MIpdn L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 30 0 1 {name=l5 lab=pd_b}
C {devices/lab_pin.sym} 240 60 0 0 {name=l6 lab=pd_a}
C {devices/lab_pin.sym} 280 90 0 1 {name=l7 lab=vssa}
C {devices/lab_pin.sym} 280 60 0 1 {name=l8 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 520 60 0 0 {name=Mnr1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 30 0 1 {name=l9 lab=rst_b}
C {devices/lab_pin.sym} 500 60 0 0 {name=l10 lab=sar_rst}
C {devices/lab_pin.sym} 540 90 0 1 {name=l11 lab=vssa}
C {devices/lab_pin.sym} 540 60 0 1 {name=l12 lab=vssa}
T {reset or power-down} 480 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 60 0 0 {name=Mnr2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 30 0 1 {name=l13 lab=rst_b}
C {devices/lab_pin.sym} 760 60 0 0 {name=l14 lab=pd_a}
C {devices/lab_pin.sym} 800 90 0 1 {name=l15 lab=vssa}
C {devices/lab_pin.sym} 800 60 0 1 {name=l16 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1040 60 0 0 {name=Mpr1 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l17 lab=vdda}
C {devices/lab_pin.sym} 1020 60 0 0 {name=l18 lab=sar_rst}
C {devices/lab_pin.sym} 1060 90 0 1 {name=l19 lab=rst_x}
C {devices/lab_pin.sym} 1060 60 0 1 {name=l20 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1300 60 0 0 {name=Mpr2 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l21 lab=rst_x}
C {devices/lab_pin.sym} 1280 60 0 0 {name=l22 lab=pd_a}
C {devices/lab_pin.sym} 1320 90 0 1 {name=l23 lab=rst_b}
C {devices/lab_pin.sym} 1320 60 0 1 {name=l24 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1560 60 0 0 {name=MIrsp L=0.35 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l25 lab=vdda}
C {devices/lab_pin.sym} 1540 60 0 0 {name=l26 lab=rst_b}
C {devices/lab_pin.sym} 1580 90 0 1 {name=l27 lab=rst_on}
C {devices/lab_pin.sym} 1580 60 0 1 {name=l28 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1820 60 0 0 {name=MIrsn L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 30 0 1 {name=l29 lab=rst_on}
C {devices/lab_pin.sym} 1800 60 0 0 {name=l30 lab=rst_b}
C {devices/lab_pin.sym} 1840 90 0 1 {name=l31 lab=vssa}
C {devices/lab_pin.sym} 1840 60 0 1 {name=l32 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MIf0ap L=0.35 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 190 0 1 {name=l33 lab=vdda}
C {devices/lab_pin.sym} -20 220 0 0 {name=l34 lab=fine[0]}
C {devices/lab_pin.sym} 20 250 0 1 {name=l35 lab=fine_b0}
C {devices/lab_pin.sym} 20 220 0 1 {name=l36 lab=vdda}
T {local complement} -40 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 220 0 0 {name=MIf0an L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 190 0 1 {name=l37 lab=fine_b0}
C {devices/lab_pin.sym} 240 220 0 0 {name=l38 lab=fine[0]}
C {devices/lab_pin.sym} 280 250 0 1 {name=l39 lab=vssa}
C {devices/lab_pin.sym} 280 220 0 1 {name=l40 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 520 220 0 0 {name=MIf0bp L=0.35 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 190 0 1 {name=l41 lab=vdda}
C {devices/lab_pin.sym} 500 220 0 0 {name=l42 lab=fine_b0}
C {devices/lab_pin.sym} 540 250 0 1 {name=l43 lab=fine_t0}
C {devices/lab_pin.sym} 540 220 0 1 {name=l44 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 780 220 0 0 {name=MIf0bn L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 190 0 1 {name=l45 lab=fine_t0}
C {devices/lab_pin.sym} 760 220 0 0 {name=l46 lab=fine_b0}
C {devices/lab_pin.sym} 800 250 0 1 {name=l47 lab=vssa}
C {devices/lab_pin.sym} 800 220 0 1 {name=l48 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1040 220 0 0 {name=MIf1ap L=0.35 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 190 0 1 {name=l49 lab=vdda}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l50 lab=fine[1]}
C {devices/lab_pin.sym} 1060 250 0 1 {name=l51 lab=fine_b1}
C {devices/lab_pin.sym} 1060 220 0 1 {name=l52 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1300 220 0 0 {name=MIf1an L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 190 0 1 {name=l53 lab=fine_b1}
C {devices/lab_pin.sym} 1280 220 0 0 {name=l54 lab=fine[1]}
C {devices/lab_pin.sym} 1320 250 0 1 {name=l55 lab=vssa}
C {devices/lab_pin.sym} 1320 220 0 1 {name=l56 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1560 220 0 0 {name=MIf1bp L=0.35 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 190 0 1 {name=l57 lab=vdda}
C {devices/lab_pin.sym} 1540 220 0 0 {name=l58 lab=fine_b1}
C {devices/lab_pin.sym} 1580 250 0 1 {name=l59 lab=fine_t1}
C {devices/lab_pin.sym} 1580 220 0 1 {name=l60 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1820 220 0 0 {name=MIf1bn L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 190 0 1 {name=l61 lab=fine_t1}
C {devices/lab_pin.sym} 1800 220 0 0 {name=l62 lab=fine_b1}
C {devices/lab_pin.sym} 1840 250 0 1 {name=l63 lab=vssa}
C {devices/lab_pin.sym} 1840 220 0 1 {name=l64 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2080 220 0 0 {name=MIf2ap L=0.35 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2100 190 0 1 {name=l65 lab=vdda}
C {devices/lab_pin.sym} 2060 220 0 0 {name=l66 lab=fine[2]}
C {devices/lab_pin.sym} 2100 250 0 1 {name=l67 lab=fine_b2}
C {devices/lab_pin.sym} 2100 220 0 1 {name=l68 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2340 220 0 0 {name=MIf2an L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2360 190 0 1 {name=l69 lab=fine_b2}
C {devices/lab_pin.sym} 2320 220 0 0 {name=l70 lab=fine[2]}
C {devices/lab_pin.sym} 2360 250 0 1 {name=l71 lab=vssa}
C {devices/lab_pin.sym} 2360 220 0 1 {name=l72 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2600 220 0 0 {name=MIf2bp L=0.35 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 190 0 1 {name=l73 lab=vdda}
C {devices/lab_pin.sym} 2580 220 0 0 {name=l74 lab=fine_b2}
C {devices/lab_pin.sym} 2620 250 0 1 {name=l75 lab=fine_t2}
C {devices/lab_pin.sym} 2620 220 0 1 {name=l76 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2860 220 0 0 {name=MIf2bn L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2880 190 0 1 {name=l77 lab=fine_t2}
C {devices/lab_pin.sym} 2840 220 0 0 {name=l78 lab=fine_b2}
C {devices/lab_pin.sym} 2880 250 0 1 {name=l79 lab=vssa}
C {devices/lab_pin.sym} 2880 220 0 1 {name=l80 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 380 0 0 {name=MIf3ap L=0.35 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 350 0 1 {name=l81 lab=vdda}
C {devices/lab_pin.sym} -20 380 0 0 {name=l82 lab=fine[3]}
C {devices/lab_pin.sym} 20 410 0 1 {name=l83 lab=fine_b3}
C {devices/lab_pin.sym} 20 380 0 1 {name=l84 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 260 380 0 0 {name=MIf3an L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 350 0 1 {name=l85 lab=fine_b3}
C {devices/lab_pin.sym} 240 380 0 0 {name=l86 lab=fine[3]}
C {devices/lab_pin.sym} 280 410 0 1 {name=l87 lab=vssa}
C {devices/lab_pin.sym} 280 380 0 1 {name=l88 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 520 380 0 0 {name=MIf3bp L=0.35 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 350 0 1 {name=l89 lab=vdda}
C {devices/lab_pin.sym} 500 380 0 0 {name=l90 lab=fine_b3}
C {devices/lab_pin.sym} 540 410 0 1 {name=l91 lab=fine_t3}
C {devices/lab_pin.sym} 540 380 0 1 {name=l92 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 780 380 0 0 {name=MIf3bn L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 350 0 1 {name=l93 lab=fine_t3}
C {devices/lab_pin.sym} 760 380 0 0 {name=l94 lab=fine_b3}
C {devices/lab_pin.sym} 800 410 0 1 {name=l95 lab=vssa}
C {devices/lab_pin.sym} 800 380 0 1 {name=l96 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1040 380 0 0 {name=MIf4ap L=0.35 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 350 0 1 {name=l97 lab=vdda}
C {devices/lab_pin.sym} 1020 380 0 0 {name=l98 lab=fine[4]}
C {devices/lab_pin.sym} 1060 410 0 1 {name=l99 lab=fine_b4}
C {devices/lab_pin.sym} 1060 380 0 1 {name=l100 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1300 380 0 0 {name=MIf4an L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 350 0 1 {name=l101 lab=fine_b4}
C {devices/lab_pin.sym} 1280 380 0 0 {name=l102 lab=fine[4]}
C {devices/lab_pin.sym} 1320 410 0 1 {name=l103 lab=vssa}
C {devices/lab_pin.sym} 1320 380 0 1 {name=l104 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1560 380 0 0 {name=MIf4bp L=0.35 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 350 0 1 {name=l105 lab=vdda}
C {devices/lab_pin.sym} 1540 380 0 0 {name=l106 lab=fine_b4}
C {devices/lab_pin.sym} 1580 410 0 1 {name=l107 lab=fine_t4}
C {devices/lab_pin.sym} 1580 380 0 1 {name=l108 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1820 380 0 0 {name=MIf4bn L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 350 0 1 {name=l109 lab=fine_t4}
C {devices/lab_pin.sym} 1800 380 0 0 {name=l110 lab=fine_b4}
C {devices/lab_pin.sym} 1840 410 0 1 {name=l111 lab=vssa}
C {devices/lab_pin.sym} 1840 380 0 1 {name=l112 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2080 380 0 0 {name=MIf5ap L=0.35 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2100 350 0 1 {name=l113 lab=vdda}
C {devices/lab_pin.sym} 2060 380 0 0 {name=l114 lab=fine[5]}
C {devices/lab_pin.sym} 2100 410 0 1 {name=l115 lab=fine_b5}
C {devices/lab_pin.sym} 2100 380 0 1 {name=l116 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2340 380 0 0 {name=MIf5an L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2360 350 0 1 {name=l117 lab=fine_b5}
C {devices/lab_pin.sym} 2320 380 0 0 {name=l118 lab=fine[5]}
C {devices/lab_pin.sym} 2360 410 0 1 {name=l119 lab=vssa}
C {devices/lab_pin.sym} 2360 380 0 1 {name=l120 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2600 380 0 0 {name=MIf5bp L=0.35 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 350 0 1 {name=l121 lab=vdda}
C {devices/lab_pin.sym} 2580 380 0 0 {name=l122 lab=fine_b5}
C {devices/lab_pin.sym} 2620 410 0 1 {name=l123 lab=fine_t5}
C {devices/lab_pin.sym} 2620 380 0 1 {name=l124 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2860 380 0 0 {name=MIf5bn L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2880 350 0 1 {name=l125 lab=fine_t5}
C {devices/lab_pin.sym} 2840 380 0 0 {name=l126 lab=fine_b5}
C {devices/lab_pin.sym} 2880 410 0 1 {name=l127 lab=vssa}
C {devices/lab_pin.sym} 2880 380 0 1 {name=l128 lab=vssa}
T {reference cell at trim code 2} -40 450 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 540 0 0 {name=Mrw L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 510 0 1 {name=l141 lab=rsrc}
C {devices/lab_pin.sym} 760 540 0 0 {name=l142 lab=vdda}
C {devices/lab_pin.sym} 800 570 0 1 {name=l143 lab=rtrim}
C {devices/lab_pin.sym} 800 540 0 1 {name=l144 lab=vssa}
T {trim switch held on} 740 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 540 0 0 {name=Mrc L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 510 0 1 {name=l145 lab=vgp}
C {devices/lab_pin.sym} 1020 540 0 0 {name=l146 lab=vbnc}
C {devices/lab_pin.sym} 1060 570 0 1 {name=l147 lab=rsrc}
C {devices/lab_pin.sym} 1060 540 0 1 {name=l148 lab=vssa}
T {unit cascode} 1000 580 0 0 0.2 0.2 {}
T {mirror returns I_ref less 40 f} -40 610 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 700 0 0 {name=Mpd L=5 W=5 nf=1 mult=13 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 670 0 1 {name=l149 lab=vdda}
C {devices/lab_pin.sym} -20 700 0 0 {name=l150 lab=vgp}
C {devices/lab_pin.sym} 20 730 0 1 {name=l151 lab=vgp}
C {devices/lab_pin.sym} 20 700 0 1 {name=l152 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 860 0 0 {name=Mpo L=5 W=5 nf=1 mult=11 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 830 0 1 {name=l201 lab=vdda}
C {devices/lab_pin.sym} -20 860 0 0 {name=l202 lab=vgp}
C {devices/lab_pin.sym} 20 890 0 1 {name=l203 lab=cal}
C {devices/lab_pin.sym} 20 860 0 1 {name=l204 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 2860 860 0 0 {name=Mpu0 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2880 830 0 1 {name=l245 lab=vdda}
C {devices/lab_pin.sym} 2840 860 0 0 {name=l246 lab=pd_b}
C {devices/lab_pin.sym} 2880 890 0 1 {name=l247 lab=vgp}
C {devices/lab_pin.sym} 2880 860 0 1 {name=l248 lab=vdda}
T {off in power-down} 2820 900 0 0 0.2 0.2 {}
T {fine DAC bias} -40 930 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1180 0 0 {name=Mca L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l281 lab=vgf}
C {devices/lab_pin.sym} -20 1180 0 0 {name=l282 lab=vbnc}
C {devices/lab_pin.sym} 20 1210 0 1 {name=l283 lab=nfa}
C {devices/lab_pin.sym} 20 1180 0 1 {name=l284 lab=vssa}
T {cascode at a unit's current per micron} -40 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1180 0 0 {name=Mcb L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 1150 0 1 {name=l285 lab=vcp}
C {devices/lab_pin.sym} 240 1180 0 0 {name=l286 lab=vbnc}
C {devices/lab_pin.sym} 280 1210 0 1 {name=l287 lab=nfb}
C {devices/lab_pin.sym} 280 1180 0 1 {name=l288 lab=vssa}
T {stack cascode} 220 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1180 0 0 {name=Mpcb L=4 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 1150 0 1 {name=l289 lab=vdda}
C {devices/lab_pin.sym} 500 1180 0 0 {name=l290 lab=vcp}
C {devices/lab_pin.sym} 540 1210 0 1 {name=l291 lab=vcp}
C {devices/lab_pin.sym} 540 1180 0 1 {name=l292 lab=vdda}
T {0.5 V across units} 480 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 1180 0 0 {name=Mpcd L=1 W=48 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 1150 0 1 {name=l293 lab=ybias}
C {devices/lab_pin.sym} 760 1180 0 0 {name=l294 lab=vcp}
C {devices/lab_pin.sym} 800 1210 0 1 {name=l295 lab=vgf}
C {devices/lab_pin.sym} 800 1180 0 1 {name=l296 lab=vdda}
T {24 unit cascodes} 740 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1180 0 0 {name=Mpu1 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 1150 0 1 {name=l297 lab=vdda}
C {devices/lab_pin.sym} 1020 1180 0 0 {name=l298 lab=pd_b}
C {devices/lab_pin.sym} 1060 1210 0 1 {name=l299 lab=vgf}
C {devices/lab_pin.sym} 1060 1180 0 1 {name=l300 lab=vdda}
T {off in power-down} 1000 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1180 0 0 {name=Mpu2 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 1150 0 1 {name=l301 lab=vdda}
C {devices/lab_pin.sym} 1280 1180 0 0 {name=l302 lab=pd_b}
C {devices/lab_pin.sym} 1320 1210 0 1 {name=l303 lab=vcp}
C {devices/lab_pin.sym} 1320 1180 0 1 {name=l304 lab=vdda}
T {off in power-down} 1260 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1340 0 0 {name=Mfd L=20 W=2 nf=1 mult=24 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l305 lab=vdda}
C {devices/lab_pin.sym} -20 1340 0 0 {name=l306 lab=vgf}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l307 lab=ybias}
C {devices/lab_pin.sym} 20 1340 0 1 {name=l308 lab=vdda}
T {24 units of 62.5 nA, a quarter trim step each} -40 1380 0 0 0.2 0.2 {}
T {fine DAC, 63 equal units} -40 1570 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1660 0 0 {name=Mu0_0 L=20 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l409 lab=vdda}
C {devices/lab_pin.sym} -20 1660 0 0 {name=l410 lab=vgf}
C {devices/lab_pin.sym} 20 1690 0 1 {name=l411 lab=y0}
C {devices/lab_pin.sym} 20 1660 0 1 {name=l412 lab=vdda}
T {bit 0, 40 um2, long for a low gm/I, for 0.5 f of DNL at -40 C} -40 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1820 0 0 {name=Mu1 L=20 W=2 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l413 lab=vdda}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l414 lab=vgf}
C {devices/lab_pin.sym} 20 1850 0 1 {name=l415 lab=y1}
C {devices/lab_pin.sym} 20 1820 0 1 {name=l416 lab=vdda}
T {bit 1} -40 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1980 0 0 {name=Mu2 L=20 W=2 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l421 lab=vdda}
C {devices/lab_pin.sym} -20 1980 0 0 {name=l422 lab=vgf}
C {devices/lab_pin.sym} 20 2010 0 1 {name=l423 lab=y2}
C {devices/lab_pin.sym} 20 1980 0 1 {name=l424 lab=vdda}
T {bit 2} -40 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2140 0 0 {name=Mu3 L=20 W=2 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2110 0 1 {name=l437 lab=vdda}
C {devices/lab_pin.sym} -20 2140 0 0 {name=l438 lab=vgf}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l439 lab=y3}
C {devices/lab_pin.sym} 20 2140 0 1 {name=l440 lab=vdda}
T {bit 3} -40 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2300 0 0 {name=Mu4 L=20 W=2 nf=1 mult=16 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2270 0 1 {name=l469 lab=vdda}
C {devices/lab_pin.sym} -20 2300 0 0 {name=l470 lab=vgf}
C {devices/lab_pin.sym} 20 2330 0 1 {name=l471 lab=y4}
C {devices/lab_pin.sym} 20 2300 0 1 {name=l472 lab=vdda}
T {bit 4} -40 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2620 0 0 {name=Mu5 L=20 W=2 nf=1 mult=32 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2590 0 1 {name=l533 lab=vdda}
C {devices/lab_pin.sym} -20 2620 0 0 {name=l534 lab=vgf}
C {devices/lab_pin.sym} 20 2650 0 1 {name=l535 lab=y5}
C {devices/lab_pin.sym} 20 2620 0 1 {name=l536 lab=vdda}
T {bit 5} -40 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3100 0 0 {name=Muc0 L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 3070 0 1 {name=l661 lab=y0}
C {devices/lab_pin.sym} -20 3100 0 0 {name=l662 lab=vcp}
C {devices/lab_pin.sym} 20 3130 0 1 {name=l663 lab=x0}
C {devices/lab_pin.sym} 20 3100 0 1 {name=l664 lab=vdda}
T {holds unit drains} -40 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 3100 0 0 {name=Muc1 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 3070 0 1 {name=l665 lab=y1}
C {devices/lab_pin.sym} 240 3100 0 0 {name=l666 lab=vcp}
C {devices/lab_pin.sym} 280 3130 0 1 {name=l667 lab=x1}
C {devices/lab_pin.sym} 280 3100 0 1 {name=l668 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 3100 0 0 {name=Muc2 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 3070 0 1 {name=l669 lab=y2}
C {devices/lab_pin.sym} 500 3100 0 0 {name=l670 lab=vcp}
C {devices/lab_pin.sym} 540 3130 0 1 {name=l671 lab=x2}
C {devices/lab_pin.sym} 540 3100 0 1 {name=l672 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 3100 0 0 {name=Muc3 L=1 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 3070 0 1 {name=l673 lab=y3}
C {devices/lab_pin.sym} 760 3100 0 0 {name=l674 lab=vcp}
C {devices/lab_pin.sym} 800 3130 0 1 {name=l675 lab=x3}
C {devices/lab_pin.sym} 800 3100 0 1 {name=l676 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 3100 0 0 {name=Muc4 L=1 W=32 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 3070 0 1 {name=l677 lab=y4}
C {devices/lab_pin.sym} 1020 3100 0 0 {name=l678 lab=vcp}
C {devices/lab_pin.sym} 1060 3130 0 1 {name=l679 lab=x4}
C {devices/lab_pin.sym} 1060 3100 0 1 {name=l680 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 3100 0 0 {name=Muc5 L=1 W=64 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 3070 0 1 {name=l681 lab=y5}
C {devices/lab_pin.sym} 1280 3100 0 0 {name=l682 lab=vcp}
C {devices/lab_pin.sym} 1320 3130 0 1 {name=l683 lab=x5}
C {devices/lab_pin.sym} 1320 3100 0 1 {name=l684 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3260 0 0 {name=Msc0 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 3230 0 1 {name=l685 lab=x0}
C {devices/lab_pin.sym} -20 3260 0 0 {name=l686 lab=fine_b0}
C {devices/lab_pin.sym} 20 3290 0 1 {name=l687 lab=cal}
C {devices/lab_pin.sym} 20 3260 0 1 {name=l688 lab=vdda}
T {bit into cal} -40 3300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 3260 0 0 {name=Msd0 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 3230 0 1 {name=l689 lab=x0}
C {devices/lab_pin.sym} 240 3260 0 0 {name=l690 lab=fine_t0}
C {devices/lab_pin.sym} 280 3290 0 1 {name=l691 lab=vssa}
C {devices/lab_pin.sym} 280 3260 0 1 {name=l692 lab=vdda}
T {bit into dump} 220 3300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 3260 0 0 {name=Msc1 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 3230 0 1 {name=l693 lab=x1}
C {devices/lab_pin.sym} 500 3260 0 0 {name=l694 lab=fine_b1}
C {devices/lab_pin.sym} 540 3290 0 1 {name=l695 lab=cal}
C {devices/lab_pin.sym} 540 3260 0 1 {name=l696 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 3260 0 0 {name=Msd1 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 3230 0 1 {name=l697 lab=x1}
C {devices/lab_pin.sym} 760 3260 0 0 {name=l698 lab=fine_t1}
C {devices/lab_pin.sym} 800 3290 0 1 {name=l699 lab=vssa}
C {devices/lab_pin.sym} 800 3260 0 1 {name=l700 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 3260 0 0 {name=Msc2 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 3230 0 1 {name=l701 lab=x2}
C {devices/lab_pin.sym} 1020 3260 0 0 {name=l702 lab=fine_b2}
C {devices/lab_pin.sym} 1060 3290 0 1 {name=l703 lab=cal}
C {devices/lab_pin.sym} 1060 3260 0 1 {name=l704 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 3260 0 0 {name=Msd2 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 3230 0 1 {name=l705 lab=x2}
C {devices/lab_pin.sym} 1280 3260 0 0 {name=l706 lab=fine_t2}
C {devices/lab_pin.sym} 1320 3290 0 1 {name=l707 lab=vssa}
C {devices/lab_pin.sym} 1320 3260 0 1 {name=l708 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3420 0 0 {name=Msc3 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 3390 0 1 {name=l709 lab=x3}
C {devices/lab_pin.sym} -20 3420 0 0 {name=l710 lab=fine_b3}
C {devices/lab_pin.sym} 20 3450 0 1 {name=l711 lab=cal}
C {devices/lab_pin.sym} 20 3420 0 1 {name=l712 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 3420 0 0 {name=Msd3 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 3390 0 1 {name=l713 lab=x3}
C {devices/lab_pin.sym} 240 3420 0 0 {name=l714 lab=fine_t3}
C {devices/lab_pin.sym} 280 3450 0 1 {name=l715 lab=vssa}
C {devices/lab_pin.sym} 280 3420 0 1 {name=l716 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 3420 0 0 {name=Msc4 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 3390 0 1 {name=l717 lab=x4}
C {devices/lab_pin.sym} 500 3420 0 0 {name=l718 lab=fine_b4}
C {devices/lab_pin.sym} 540 3450 0 1 {name=l719 lab=cal}
C {devices/lab_pin.sym} 540 3420 0 1 {name=l720 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 3420 0 0 {name=Msd4 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 3390 0 1 {name=l721 lab=x4}
C {devices/lab_pin.sym} 760 3420 0 0 {name=l722 lab=fine_t4}
C {devices/lab_pin.sym} 800 3450 0 1 {name=l723 lab=vssa}
C {devices/lab_pin.sym} 800 3420 0 1 {name=l724 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 3420 0 0 {name=Msc5 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 3390 0 1 {name=l725 lab=x5}
C {devices/lab_pin.sym} 1020 3420 0 0 {name=l726 lab=fine_b5}
C {devices/lab_pin.sym} 1060 3450 0 1 {name=l727 lab=cal}
C {devices/lab_pin.sym} 1060 3420 0 1 {name=l728 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 3420 0 0 {name=Msd5 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 3390 0 1 {name=l729 lab=x5}
C {devices/lab_pin.sym} 1280 3420 0 0 {name=l730 lab=fine_t5}
C {devices/lab_pin.sym} 1320 3450 0 1 {name=l731 lab=vssa}
C {devices/lab_pin.sym} 1320 3420 0 1 {name=l732 lab=vdda}
T {reset switch and cal capacitor} -40 3490 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3580 0 0 {name=Mrn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 3550 0 1 {name=l733 lab=cal}
C {devices/lab_pin.sym} -20 3580 0 0 {name=l734 lab=rst_on}
C {devices/lab_pin.sym} 20 3610 0 1 {name=l735 lab=vref_sar}
C {devices/lab_pin.sym} 20 3580 0 1 {name=l736 lab=vssa}
T {low threshold, 0.81 V at ss} -40 3620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 3580 0 0 {name=Mrp L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 3550 0 1 {name=l737 lab=cal}
C {devices/lab_pin.sym} 240 3580 0 0 {name=l738 lab=rst_b}
C {devices/lab_pin.sym} 280 3610 0 1 {name=l739 lab=vref_sar}
C {devices/lab_pin.sym} 280 3580 0 1 {name=l740 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 3580 0 0 {name=Ccal model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 3550 0 1 {name=l741 lab=cal}
C {devices/lab_pin.sym} 520 3610 0 1 {name=l742 lab=vssa}
T {0.21 pF, 0.36 pF in all} 480 3620 0 0 0.2 0.2 {}
T {vref_sar tap, open in power-down} -40 3650 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3740 0 0 {name=Mdt L=0.35 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 3710 0 1 {name=l743 lab=rtop}
C {devices/lab_pin.sym} -20 3740 0 0 {name=l744 lab=pd_a}
C {devices/lab_pin.sym} 20 3770 0 1 {name=l745 lab=vdda}
C {devices/lab_pin.sym} 20 3740 0 1 {name=l746 lab=vdda}
T {opens the divider} -40 3780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 3740 0 0 {name=Rd0 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 3710 0 1 {name=l747 lab=rtop}
C {devices/lab_pin.sym} 260 3770 0 1 {name=l748 lab=rd1}
C {devices/lab_pin.sym} 240 3740 0 0 {name=l749 lab=vssa}
T {49 kOhm each, 9 uA} 220 3780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 3740 0 0 {name=Rd1 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 3710 0 1 {name=l750 lab=rd1}
C {devices/lab_pin.sym} 520 3770 0 1 {name=l751 lab=vref_sar}
C {devices/lab_pin.sym} 500 3740 0 0 {name=l752 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 780 3740 0 0 {name=Rd2 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 3710 0 1 {name=l753 lab=vref_sar}
C {devices/lab_pin.sym} 780 3770 0 1 {name=l754 lab=rd3}
C {devices/lab_pin.sym} 760 3740 0 0 {name=l755 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1040 3740 0 0 {name=Rd3 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 3710 0 1 {name=l756 lab=rd3}
C {devices/lab_pin.sym} 1040 3770 0 1 {name=l757 lab=vssa}
C {devices/lab_pin.sym} 1020 3740 0 0 {name=l758 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3900 0 0 {name=Cd0 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 3870 0 1 {name=l759 lab=vref_sar}
C {devices/lab_pin.sym} 0 3930 0 1 {name=l760 lab=vssa}
T {absorbs the reset kick} -40 3940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 3900 0 0 {name=Cd1 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 3870 0 1 {name=l761 lab=vref_sar}
C {devices/lab_pin.sym} 260 3930 0 1 {name=l762 lab=vssa}
T {mirror of 13 to 11 fingers, balance near code 40} 5000 450 0 0 0.2 0.2 {}
T {reference cell, a unit at trim code 2 of the same segments} 5000 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 600 0 0 {name=Mrm L=4 W=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5020 570 0 0 {name=l1 lab=rsrc}
C {devices/lab_pin.sym} 5020 630 0 0 {name=l2 lab=vssa}
C {devices/lab_pin.sym} 4980 600 0 0 {name=l3 lab=vbn}
C {devices/lab_pin.sym} 5020 600 0 0 {name=l4 lab=vssa}
T {main segments} 5060 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 800 0 0 {name=Mrta L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5020 770 0 0 {name=l17 lab=rtrim}
C {devices/lab_pin.sym} 5020 830 0 0 {name=l18 lab=vssa}
C {devices/lab_pin.sym} 4980 800 0 0 {name=l19 lab=vbt}
C {devices/lab_pin.sym} 5020 800 0 0 {name=l20 lab=vssa}
T {two trim segments} 5060 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5300 800 0 0 {name=Mrtb L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5320 770 0 0 {name=l21 lab=rtrim}
C {devices/lab_pin.sym} 5320 830 0 0 {name=l22 lab=vssa}
C {devices/lab_pin.sym} 5280 800 0 0 {name=l23 lab=vbt}
C {devices/lab_pin.sym} 5320 800 0 0 {name=l24 lab=vssa}
T {Fine DAC bias from trim segments, so a fine unit is a quarter of a trim step at every corner.} 5000 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 1100 0 0 {name=Msa L=4 W=2 nf=1 mult=6 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5020 1070 0 0 {name=l25 lab=nfa}
C {devices/lab_pin.sym} 5020 1130 0 0 {name=l26 lab=vssa}
C {devices/lab_pin.sym} 4980 1100 0 0 {name=l27 lab=vbt}
C {devices/lab_pin.sym} 5020 1100 0 0 {name=l28 lab=vssa}
T {six trim segments, 1.5 uA into 24 units} 5060 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 1300 0 0 {name=Msb L=4 W=2 nf=1 mult=6 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5020 1270 0 0 {name=l49 lab=nfb}
C {devices/lab_pin.sym} 5020 1330 0 0 {name=l50 lab=vssa}
C {devices/lab_pin.sym} 4980 1300 0 0 {name=l51 lab=vbt}
C {devices/lab_pin.sym} 5020 1300 0 0 {name=l52 lab=vssa}
T {six trim segments for the cascode gate} 5060 1290 0 0 0.2 0.2 {}
