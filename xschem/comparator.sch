v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SAR comparator} -40 -300 0 0 0.5 0.5 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p_inp lab=inp}
C {devices/ipin.sym} -300 -160 0 0 {name=p_inn lab=inn}
C {devices/ipin.sym} -300 -120 0 0 {name=p_strobe lab=strobe}
C {devices/opin.sym} -300 -80 0 0 {name=p_cmp lab=cmp}
C {devices/ipin.sym} -300 -40 0 0 {name=p_pd_a lab=pd_a}
C {devices/ipin.sym} -300 0 0 0 {name=p_vbn lab=vbn}
C {devices/ipin.sym} -300 40 0 0 {name=p_vbnc lab=vbnc}
C {devices/iopin.sym} -300 80 0 0 {name=p_vdda lab=vdda}
C {devices/iopin.sym} -300 120 0 0 {name=p_vssa lab=vssa}
T {preamplifier, two resistor-loaded stages} -40 -30 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=Mt L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=tail}
C {devices/lab_pin.sym} -20 60 0 0 {name=l2 lab=vbn}
C {devices/lab_pin.sym} 20 90 0 1 {name=l3 lab=vssa}
C {devices/lab_pin.sym} 20 60 0 1 {name=l4 lab=vssa}
T {7 uA from vbn} -40 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 60 0 0 {name=M1 L=0.25 W=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 30 0 1 {name=l5 lab=a1}
C {devices/lab_pin.sym} 240 60 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 280 90 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 280 60 0 1 {name=l8 lab=vssa}
T {weak inversion, little load on cal} 220 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 60 0 0 {name=M2 L=0.25 W=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 30 0 1 {name=l9 lab=a2}
C {devices/lab_pin.sym} 500 60 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 540 90 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 540 60 0 1 {name=l12 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 0 220 0 0 {name=R10 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 190 0 1 {name=l13 lab=vdda}
C {devices/lab_pin.sym} 0 250 0 1 {name=l14 lab=r1a}
C {devices/lab_pin.sym} -20 220 0 0 {name=l15 lab=vssa}
T {196 kOhm, 0.7 V drop, gain 13} -40 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 220 0 0 {name=R11 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 190 0 1 {name=l16 lab=r1a}
C {devices/lab_pin.sym} 260 250 0 1 {name=l17 lab=r1b}
C {devices/lab_pin.sym} 240 220 0 0 {name=l18 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 520 220 0 0 {name=R12 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 190 0 1 {name=l19 lab=r1b}
C {devices/lab_pin.sym} 520 250 0 1 {name=l20 lab=r1c}
C {devices/lab_pin.sym} 500 220 0 0 {name=l21 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 780 220 0 0 {name=R13 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 190 0 1 {name=l22 lab=r1c}
C {devices/lab_pin.sym} 780 250 0 1 {name=l23 lab=a1}
C {devices/lab_pin.sym} 760 220 0 0 {name=l24 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 0 380 0 0 {name=R20 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 350 0 1 {name=l25 lab=vdda}
C {devices/lab_pin.sym} 0 410 0 1 {name=l26 lab=r2a}
C {devices/lab_pin.sym} -20 380 0 0 {name=l27 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 260 380 0 0 {name=R21 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 350 0 1 {name=l28 lab=r2a}
C {devices/lab_pin.sym} 260 410 0 1 {name=l29 lab=r2b}
C {devices/lab_pin.sym} 240 380 0 0 {name=l30 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 520 380 0 0 {name=R22 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 350 0 1 {name=l31 lab=r2b}
C {devices/lab_pin.sym} 520 410 0 1 {name=l32 lab=r2c}
C {devices/lab_pin.sym} 500 380 0 0 {name=l33 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 780 380 0 0 {name=R23 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 350 0 1 {name=l34 lab=r2c}
C {devices/lab_pin.sym} 780 410 0 1 {name=l35 lab=a2}
C {devices/lab_pin.sym} 760 380 0 0 {name=l36 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 540 0 0 {name=Mt2 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 510 0 1 {name=l37 lab=tail2}
C {devices/lab_pin.sym} -20 540 0 0 {name=l38 lab=vbn}
C {devices/lab_pin.sym} 20 570 0 1 {name=l39 lab=vssa}
C {devices/lab_pin.sym} 20 540 0 1 {name=l40 lab=vssa}
T {3.8 uA from vbn} -40 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 540 0 0 {name=M3 L=0.25 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 510 0 1 {name=l41 lab=d2}
C {devices/lab_pin.sym} 240 540 0 0 {name=l42 lab=a1}
C {devices/lab_pin.sym} 280 570 0 1 {name=l43 lab=tail2}
C {devices/lab_pin.sym} 280 540 0 1 {name=l44 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 540 0 0 {name=M4 L=0.25 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 510 0 1 {name=l45 lab=d1}
C {devices/lab_pin.sym} 500 540 0 0 {name=l46 lab=a2}
C {devices/lab_pin.sym} 540 570 0 1 {name=l47 lab=tail2}
C {devices/lab_pin.sym} 540 540 0 1 {name=l48 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 780 540 0 0 {name=R14 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 510 0 1 {name=l49 lab=vdda}
C {devices/lab_pin.sym} 780 570 0 1 {name=l50 lab=r1d}
C {devices/lab_pin.sym} 760 540 0 0 {name=l51 lab=vssa}
T {98 kOhm, gain 3.5, latch input high} 740 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 540 0 0 {name=R15 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 510 0 1 {name=l52 lab=r1d}
C {devices/lab_pin.sym} 1040 570 0 1 {name=l53 lab=d1}
C {devices/lab_pin.sym} 1020 540 0 0 {name=l54 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1300 540 0 0 {name=R24 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 510 0 1 {name=l55 lab=vdda}
C {devices/lab_pin.sym} 1300 570 0 1 {name=l56 lab=r2d}
C {devices/lab_pin.sym} 1280 540 0 0 {name=l57 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1560 540 0 0 {name=R25 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 510 0 1 {name=l58 lab=r2d}
C {devices/lab_pin.sym} 1560 570 0 1 {name=l59 lab=d2}
C {devices/lab_pin.sym} 1540 540 0 0 {name=l60 lab=vssa}
T {strobe gated by power-down, PMOS at 0.35 um against leakage} -40 610 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MIpdp L=0.35 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 670 0 1 {name=l61 lab=vdda}
C {devices/lab_pin.sym} -20 700 0 0 {name=l62 lab=pd_a}
C {devices/lab_pin.sym} 20 730 0 1 {name=l63 lab=pd_b}
C {devices/lab_pin.sym} 20 700 0 1 {name=l64 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 260 700 0 0 {name=MIpdn L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 670 0 1 {name=l65 lab=pd_b}
C {devices/lab_pin.sym} 240 700 0 0 {name=l66 lab=pd_a}
C {devices/lab_pin.sym} 280 730 0 1 {name=l67 lab=vssa}
C {devices/lab_pin.sym} 280 700 0 1 {name=l68 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 520 700 0 0 {name=Mgp1 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 670 0 1 {name=l69 lab=vdda}
C {devices/lab_pin.sym} 500 700 0 0 {name=l70 lab=strobe}
C {devices/lab_pin.sym} 540 730 0 1 {name=l71 lab=clk_b}
C {devices/lab_pin.sym} 540 700 0 1 {name=l72 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 780 700 0 0 {name=Mgp2 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 670 0 1 {name=l73 lab=vdda}
C {devices/lab_pin.sym} 760 700 0 0 {name=l74 lab=pd_b}
C {devices/lab_pin.sym} 800 730 0 1 {name=l75 lab=clk_b}
C {devices/lab_pin.sym} 800 700 0 1 {name=l76 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1040 700 0 0 {name=Mgn1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 670 0 1 {name=l77 lab=clk_b}
C {devices/lab_pin.sym} 1020 700 0 0 {name=l78 lab=strobe}
C {devices/lab_pin.sym} 1060 730 0 1 {name=l79 lab=gx}
C {devices/lab_pin.sym} 1060 700 0 1 {name=l80 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1300 700 0 0 {name=Mgn2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 670 0 1 {name=l81 lab=gx}
C {devices/lab_pin.sym} 1280 700 0 0 {name=l82 lab=pd_b}
C {devices/lab_pin.sym} 1320 730 0 1 {name=l83 lab=vssa}
C {devices/lab_pin.sym} 1320 700 0 1 {name=l84 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1560 700 0 0 {name=Mkp L=0.35 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 670 0 1 {name=l85 lab=vdda}
C {devices/lab_pin.sym} 1540 700 0 0 {name=l86 lab=clk_b}
C {devices/lab_pin.sym} 1580 730 0 1 {name=l87 lab=clk}
C {devices/lab_pin.sym} 1580 700 0 1 {name=l88 lab=vdda}
T {latch clock driver} 1520 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 700 0 0 {name=Mkn L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1840 670 0 1 {name=l89 lab=clk}
C {devices/lab_pin.sym} 1800 700 0 0 {name=l90 lab=clk_b}
C {devices/lab_pin.sym} 1840 730 0 1 {name=l91 lab=vssa}
C {devices/lab_pin.sym} 1840 700 0 1 {name=l92 lab=vssa}
T {StrongARM latch, evaluates while strobe is high} -40 770 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 860 0 0 {name=Ml0 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 830 0 1 {name=l93 lab=ltail}
C {devices/lab_pin.sym} -20 860 0 0 {name=l94 lab=clk}
C {devices/lab_pin.sym} 20 890 0 1 {name=l95 lab=vssa}
C {devices/lab_pin.sym} 20 860 0 1 {name=l96 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 860 0 0 {name=Ml1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 830 0 1 {name=l97 lab=lp}
C {devices/lab_pin.sym} 240 860 0 0 {name=l98 lab=d1}
C {devices/lab_pin.sym} 280 890 0 1 {name=l99 lab=ltail}
C {devices/lab_pin.sym} 280 860 0 1 {name=l100 lab=vssa}
T {input near 0.8 V at ss} 220 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 860 0 0 {name=Ml2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 830 0 1 {name=l101 lab=lq}
C {devices/lab_pin.sym} 500 860 0 0 {name=l102 lab=d2}
C {devices/lab_pin.sym} 540 890 0 1 {name=l103 lab=ltail}
C {devices/lab_pin.sym} 540 860 0 1 {name=l104 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 780 860 0 0 {name=Ml3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 830 0 1 {name=l105 lab=la}
C {devices/lab_pin.sym} 760 860 0 0 {name=l106 lab=lb}
C {devices/lab_pin.sym} 800 890 0 1 {name=l107 lab=lp}
C {devices/lab_pin.sym} 800 860 0 1 {name=l108 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1040 860 0 0 {name=Ml4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 830 0 1 {name=l109 lab=lb}
C {devices/lab_pin.sym} 1020 860 0 0 {name=l110 lab=la}
C {devices/lab_pin.sym} 1060 890 0 1 {name=l111 lab=lq}
C {devices/lab_pin.sym} 1060 860 0 1 {name=l112 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1300 860 0 0 {name=Ml5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 830 0 1 {name=l113 lab=vdda}
C {devices/lab_pin.sym} 1280 860 0 0 {name=l114 lab=lb}
C {devices/lab_pin.sym} 1320 890 0 1 {name=l115 lab=la}
C {devices/lab_pin.sym} 1320 860 0 1 {name=l116 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1560 860 0 0 {name=Ml6 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 830 0 1 {name=l117 lab=vdda}
C {devices/lab_pin.sym} 1540 860 0 0 {name=l118 lab=la}
C {devices/lab_pin.sym} 1580 890 0 1 {name=l119 lab=lb}
C {devices/lab_pin.sym} 1580 860 0 1 {name=l120 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 0 1020 0 0 {name=Mr0 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 990 0 1 {name=l121 lab=vdda}
C {devices/lab_pin.sym} -20 1020 0 0 {name=l122 lab=clk}
C {devices/lab_pin.sym} 20 1050 0 1 {name=l123 lab=la}
C {devices/lab_pin.sym} 20 1020 0 1 {name=l124 lab=vdda}
T {precharge} -40 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1020 0 0 {name=Mr1 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 990 0 1 {name=l125 lab=vdda}
C {devices/lab_pin.sym} 240 1020 0 0 {name=l126 lab=clk}
C {devices/lab_pin.sym} 280 1050 0 1 {name=l127 lab=lb}
C {devices/lab_pin.sym} 280 1020 0 1 {name=l128 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 520 1020 0 0 {name=Mr2 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 990 0 1 {name=l129 lab=vdda}
C {devices/lab_pin.sym} 500 1020 0 0 {name=l130 lab=clk}
C {devices/lab_pin.sym} 540 1050 0 1 {name=l131 lab=lp}
C {devices/lab_pin.sym} 540 1020 0 1 {name=l132 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 780 1020 0 0 {name=Mr3 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 990 0 1 {name=l133 lab=vdda}
C {devices/lab_pin.sym} 760 1020 0 0 {name=l134 lab=clk}
C {devices/lab_pin.sym} 800 1050 0 1 {name=l135 lab=lq}
C {devices/lab_pin.sym} 800 1020 0 1 {name=l136 lab=vdda}
T {equal loads on both latch outputs} -40 1090 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1180 0 0 {name=MIsap L=0.35 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l137 lab=vdda}
C {devices/lab_pin.sym} -20 1180 0 0 {name=l138 lab=la}
C {devices/lab_pin.sym} 20 1210 0 1 {name=l139 lab=sa}
C {devices/lab_pin.sym} 20 1180 0 1 {name=l140 lab=vdda}
T {state-independent load} -40 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1180 0 0 {name=MIsan L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 1150 0 1 {name=l141 lab=sa}
C {devices/lab_pin.sym} 240 1180 0 0 {name=l142 lab=la}
C {devices/lab_pin.sym} 280 1210 0 1 {name=l143 lab=vssa}
C {devices/lab_pin.sym} 280 1180 0 1 {name=l144 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 520 1180 0 0 {name=MIsbp L=0.35 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 1150 0 1 {name=l145 lab=vdda}
C {devices/lab_pin.sym} 500 1180 0 0 {name=l146 lab=lb}
C {devices/lab_pin.sym} 540 1210 0 1 {name=l147 lab=sb}
C {devices/lab_pin.sym} 540 1180 0 1 {name=l148 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 780 1180 0 0 {name=MIsbn L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 1150 0 1 {name=l149 lab=sb}
C {devices/lab_pin.sym} 760 1180 0 0 {name=l150 lab=lb}
C {devices/lab_pin.sym} 800 1210 0 1 {name=l151 lab=vssa}
C {devices/lab_pin.sym} 800 1180 0 1 {name=l152 lab=vssa}
T {SR latch holds cmp through reset, cleared in power-down} -40 1250 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1340 0 0 {name=Msp1 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l153 lab=vdda}
C {devices/lab_pin.sym} -20 1340 0 0 {name=l154 lab=sb}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l155 lab=qx}
C {devices/lab_pin.sym} 20 1340 0 1 {name=l156 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 260 1340 0 0 {name=Msp2 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 1310 0 1 {name=l157 lab=qx}
C {devices/lab_pin.sym} 240 1340 0 0 {name=l158 lab=qb}
C {devices/lab_pin.sym} 280 1370 0 1 {name=l159 lab=qy}
C {devices/lab_pin.sym} 280 1340 0 1 {name=l160 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 520 1340 0 0 {name=Msp3 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 1310 0 1 {name=l161 lab=qy}
C {devices/lab_pin.sym} 500 1340 0 0 {name=l162 lab=pd_a}
C {devices/lab_pin.sym} 540 1370 0 1 {name=l163 lab=q}
C {devices/lab_pin.sym} 540 1340 0 1 {name=l164 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 780 1340 0 0 {name=Msn1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 1310 0 1 {name=l165 lab=q}
C {devices/lab_pin.sym} 760 1340 0 0 {name=l166 lab=sb}
C {devices/lab_pin.sym} 800 1370 0 1 {name=l167 lab=vssa}
C {devices/lab_pin.sym} 800 1340 0 1 {name=l168 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1340 0 0 {name=Msn2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 1310 0 1 {name=l169 lab=q}
C {devices/lab_pin.sym} 1020 1340 0 0 {name=l170 lab=qb}
C {devices/lab_pin.sym} 1060 1370 0 1 {name=l171 lab=vssa}
C {devices/lab_pin.sym} 1060 1340 0 1 {name=l172 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1340 0 0 {name=Msn3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 1310 0 1 {name=l173 lab=q}
C {devices/lab_pin.sym} 1280 1340 0 0 {name=l174 lab=pd_a}
C {devices/lab_pin.sym} 1320 1370 0 1 {name=l175 lab=vssa}
C {devices/lab_pin.sym} 1320 1340 0 1 {name=l176 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=Msp4 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l177 lab=vdda}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l178 lab=sa}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l179 lab=qz}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l180 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 260 1500 0 0 {name=Msp5 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 1470 0 1 {name=l181 lab=qz}
C {devices/lab_pin.sym} 240 1500 0 0 {name=l182 lab=q}
C {devices/lab_pin.sym} 280 1530 0 1 {name=l183 lab=qb}
C {devices/lab_pin.sym} 280 1500 0 1 {name=l184 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 520 1500 0 0 {name=Msn4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 1470 0 1 {name=l185 lab=qb}
C {devices/lab_pin.sym} 500 1500 0 0 {name=l186 lab=sa}
C {devices/lab_pin.sym} 540 1530 0 1 {name=l187 lab=vssa}
C {devices/lab_pin.sym} 540 1500 0 1 {name=l188 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 780 1500 0 0 {name=Msn5 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 1470 0 1 {name=l189 lab=qb}
C {devices/lab_pin.sym} 760 1500 0 0 {name=l190 lab=q}
C {devices/lab_pin.sym} 800 1530 0 1 {name=l191 lab=vssa}
C {devices/lab_pin.sym} 800 1500 0 1 {name=l192 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 1660 0 0 {name=Mop L=0.35 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l193 lab=vdda}
C {devices/lab_pin.sym} -20 1660 0 0 {name=l194 lab=qb}
C {devices/lab_pin.sym} 20 1690 0 1 {name=l195 lab=cmp}
C {devices/lab_pin.sym} 20 1660 0 1 {name=l196 lab=vdda}
T {output driver} -40 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1660 0 0 {name=Mon L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 1630 0 1 {name=l197 lab=cmp}
C {devices/lab_pin.sym} 240 1660 0 0 {name=l198 lab=qb}
C {devices/lab_pin.sym} 280 1690 0 1 {name=l199 lab=vssa}
C {devices/lab_pin.sym} 280 1660 0 1 {name=l200 lab=vssa}
