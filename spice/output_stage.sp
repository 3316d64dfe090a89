* output stage

.subckt output_stage sump sumn oup oun fbp fbn senp senn vbn vbnc pd_a vdda vssa

* transimpedance amplifier, sump on the inverting input
xota sumn sump oup oun senp senn vbn vbnc pd_a vdda vssa ota

* common-mode current, 127.5 uA per side
xcm sump sumn vbn vbnc pd_a vdda vssa cm_source

* feedback networks, 1 kOhm at tt
xrfp fbp sump vssa sky130_fd_pr__res_high_po w=2.85 l=7.54 mult=1 m=1
xrfn fbn sumn vssa sky130_fd_pr__res_high_po w=2.85 l=7.54 mult=1 m=1
xcfp fbp sump sky130_fd_pr__cap_mim_m3_1 w=27 l=27 mf=1 m=1
xcfn fbn sumn sky130_fd_pr__cap_mim_m3_1 w=27 l=27 mf=1 m=1

* estimated wire loads
cwirep sump vssa 50f
cwiren sumn vssa 50f

.ends output_stage
