* whole-macro fixture: supplies, reference mirror, control drivers, macro and loads
* The deck includes the macro's top and supplies vdda, clk and the digital
* stimulus nodes srst, scal, spd, sc7 to sc0, swe, sa4 to sa0 and sw7 to sw0.

.include ../../spice/lamcaldac_analog.sp
.include ../../spice/dac_core.sp
.include ../../spice/output_stage.sp

* KLU takes about 12% off these long transients
.option klu

* reference current from a PMOS mirror on vdda; the diode side copies vdda
* through its own source so that the supply current leaves the reference out
erefsupply refsupply 0 vdda 0 1
iref0 refdiode 0 16u
xrefdiode refdiode refdiode refsupply refsupply sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefmirror iref refdiode vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* controls, 1 ns edges, 1 kOhm source
adrive [srst scal spd sc7 sc6 sc5 sc4 sc3 sc2 sc1 sc0 swe sa4 sa3 sa2 sa1 sa0 sw7 sw6 sw5 sw4 sw3 sw2 sw1 sw0]
+ [drst dcal dpd dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dwe da4 da3 da2 da1 da0 dw7 dw6 dw5 dw4 dw3 dw2 dw1 dw0] drive
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
rrst drst rst_n 1k
rcal dcal cal_en 1k
rpd dpd pd 1k
rc7 dc7 code7 1k
rc6 dc6 code6 1k
rc5 dc5 code5 1k
rc4 dc4 code4 1k
rc3 dc3 code3 1k
rc2 dc2 code2 1k
rc1 dc1 code1 1k
rc0 dc0 code0 1k
rwe dwe we 1k
ra4 da4 addr4 1k
ra3 da3 addr3 1k
ra2 da2 addr2 1k
ra1 da1 addr1 1k
ra0 da0 addr0 1k
rw7 dw7 wdata7 1k
rw6 dw6 wdata6 1k
rw5 dw5 wdata5 1k
rw4 dw4 wdata4 1k
rw3 dw3 wdata3 1k
rw2 dw2 wdata2 1k
rw1 dw1 wdata1 1k
rw0 dw0 wdata0 1k

* macro and its loads
xdut vdda 0 vdda 0 iref clk rst_n pd cal_en code7 code6 code5 code4 code3 code2 code1 code0
+ voutp voutn pass_done we addr4 addr3 addr2 addr1 addr0
+ wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0
+ rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0 lamcaldac
cloadp voutp 0 10p
cloadn voutn 0 10p
cpass pass_done 0 5f
crdata7 rdata7 0 5f
crdata6 rdata6 0 5f
crdata5 rdata5 0 5f
crdata4 rdata4 0 5f
crdata3 rdata3 0 5f
crdata2 rdata2 0 5f
crdata1 rdata1 0 5f
crdata0 rdata0 0 5f

