* lamcaldac macro with its controller co-simulated

.subckt lamcaldac
+ vdda vssa vccd vssd iref clk rst_n pd
+ cal_en code7 code6 code5 code4 code3 code2 code1
+ code0 voutp voutn pass_done we addr4 addr3 addr2
+ addr1 addr0 wdata7 wdata6 wdata5 wdata4 wdata3 wdata2
+ wdata1 wdata0 rdata7 rdata6 rdata5 rdata4 rdata3 rdata2
+ rdata1 rdata0

* controller inputs, thresholds at half the supply
actrl_in [clk rst_n pd cal_en cmp code7 code6 code5 code4 code3 code2 code1 code0
+ we addr4 addr3 addr2 addr1 addr0 wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0]
+ [i_clk i_rst_n i_pd i_cal_en i_cmp i_code_7 i_code_6 i_code_5 i_code_4 i_code_3 i_code_2 i_code_1 i_code_0
+ i_we i_addr_4 i_addr_3 i_addr_2 i_addr_1 i_addr_0 i_wdata_7 i_wdata_6 i_wdata_5 i_wdata_4 i_wdata_3 i_wdata_2 i_wdata_1 i_wdata_0] ctrl_in

* controller, compiled from rtl/ by the build; the node order is that of
* the vectors in rtl/lamcaldac_cosim.sv
actrl [i_clk i_rst_n i_pd i_cal_en i_cmp i_code_7 i_code_6 i_code_5 i_code_4 i_code_3 i_code_2 i_code_1 i_code_0
+ i_we i_addr_4 i_addr_3 i_addr_2 i_addr_1 i_addr_0 i_wdata_7 i_wdata_6 i_wdata_5 i_wdata_4 i_wdata_3 i_wdata_2 i_wdata_1 i_wdata_0]
+ [o_pass_done o_pd_a o_sar_rst o_strobe o_fine_5 o_fine_4 o_fine_3 o_fine_2 o_fine_1 o_fine_0 o_b_3 o_b_2 o_b_1 o_b_0 o_t2_15 o_t2_14 o_t2_13 o_t2_12 o_t2_11 o_t2_10
+ o_t2_9 o_t2_8 o_t2_7 o_t2_6 o_t2_5 o_t2_4 o_t2_3 o_t2_2 o_t2_1 o_t2_0 o_t1_15 o_t1_14 o_t1_13 o_t1_12 o_t1_11 o_t1_10 o_t1_9 o_t1_8 o_t1_7 o_t1_6
+ o_t1_5 o_t1_4 o_t1_3 o_t1_2 o_t1_1 o_t1_0 o_w_15 o_w_14 o_w_13 o_w_12 o_w_11 o_w_10 o_w_9 o_w_8 o_w_7 o_w_6 o_w_5 o_w_4 o_w_3 o_w_2
+ o_w_1 o_w_0 o_d_15 o_d_14 o_d_13 o_d_12 o_d_11 o_d_10 o_d_9 o_d_8 o_d_7 o_d_6 o_d_5 o_d_4 o_d_3 o_d_2 o_d_1 o_d_0
+ o_rdata_7 o_rdata_6 o_rdata_5 o_rdata_4 o_rdata_3 o_rdata_2 o_rdata_1 o_rdata_0] ctrl

* controller outputs, 1 ns edges
actrl_out [o_pass_done o_pd_a o_sar_rst o_strobe o_fine_5 o_fine_4 o_fine_3 o_fine_2 o_fine_1 o_fine_0 o_b_3 o_b_2 o_b_1 o_b_0 o_t2_15 o_t2_14 o_t2_13 o_t2_12 o_t2_11 o_t2_10
+ o_t2_9 o_t2_8 o_t2_7 o_t2_6 o_t2_5 o_t2_4 o_t2_3 o_t2_2 o_t2_1 o_t2_0 o_t1_15 o_t1_14 o_t1_13 o_t1_12 o_t1_11 o_t1_10 o_t1_9 o_t1_8 o_t1_7 o_t1_6
+ o_t1_5 o_t1_4 o_t1_3 o_t1_2 o_t1_1 o_t1_0 o_w_15 o_w_14 o_w_13 o_w_12 o_w_11 o_w_10 o_w_9 o_w_8 o_w_7 o_w_6 o_w_5 o_w_4 o_w_3 o_w_2
+ o_w_1 o_w_0 o_d_15 o_d_14 o_d_13 o_d_12 o_d_11 o_d_10 o_d_9 o_d_8 o_d_7 o_d_6 o_d_5 o_d_4 o_d_3 o_d_2 o_d_1 o_d_0
+ o_rdata_7 o_rdata_6 o_rdata_5 o_rdata_4 o_rdata_3 o_rdata_2 o_rdata_1 o_rdata_0]
+ [dr_pass_done dr_pd_a dr_sar_rst dr_strobe dr_fine_5 dr_fine_4 dr_fine_3 dr_fine_2 dr_fine_1 dr_fine_0 dr_b_3 dr_b_2 dr_b_1 dr_b_0 dr_t2_15 dr_t2_14 dr_t2_13 dr_t2_12 dr_t2_11 dr_t2_10
+ dr_t2_9 dr_t2_8 dr_t2_7 dr_t2_6 dr_t2_5 dr_t2_4 dr_t2_3 dr_t2_2 dr_t2_1 dr_t2_0 dr_t1_15 dr_t1_14 dr_t1_13 dr_t1_12 dr_t1_11 dr_t1_10 dr_t1_9 dr_t1_8 dr_t1_7 dr_t1_6
+ dr_t1_5 dr_t1_4 dr_t1_3 dr_t1_2 dr_t1_1 dr_t1_0 dr_w_15 dr_w_14 dr_w_13 dr_w_12 dr_w_11 dr_w_10 dr_w_9 dr_w_8 dr_w_7 dr_w_6 dr_w_5 dr_w_4 dr_w_3 dr_w_2
+ dr_w_1 dr_w_0 dr_d_15 dr_d_14 dr_d_13 dr_d_12 dr_d_11 dr_d_10 dr_d_9 dr_d_8 dr_d_7 dr_d_6 dr_d_5 dr_d_4 dr_d_3 dr_d_2 dr_d_1 dr_d_0
+ dr_rdata7 dr_rdata6 dr_rdata5 dr_rdata4 dr_rdata3 dr_rdata2 dr_rdata1 dr_rdata0] ctrl_out

* output resistance of the controller's drivers and wires
rdrv_pass_done dr_pass_done pass_done 1k
rdrv_pd_a dr_pd_a pd_a 1k
rdrv_sar_rst dr_sar_rst sar_rst 1k
rdrv_strobe dr_strobe strobe 1k
rdrv_fine_5 dr_fine_5 fine_5 1k
rdrv_fine_4 dr_fine_4 fine_4 1k
rdrv_fine_3 dr_fine_3 fine_3 1k
rdrv_fine_2 dr_fine_2 fine_2 1k
rdrv_fine_1 dr_fine_1 fine_1 1k
rdrv_fine_0 dr_fine_0 fine_0 1k
rdrv_b_3 dr_b_3 b_3 1k
rdrv_b_2 dr_b_2 b_2 1k
rdrv_b_1 dr_b_1 b_1 1k
rdrv_b_0 dr_b_0 b_0 1k
rdrv_t2_15 dr_t2_15 t2_15 1k
rdrv_t2_14 dr_t2_14 t2_14 1k
rdrv_t2_13 dr_t2_13 t2_13 1k
rdrv_t2_12 dr_t2_12 t2_12 1k
rdrv_t2_11 dr_t2_11 t2_11 1k
rdrv_t2_10 dr_t2_10 t2_10 1k
rdrv_t2_9 dr_t2_9 t2_9 1k
rdrv_t2_8 dr_t2_8 t2_8 1k
rdrv_t2_7 dr_t2_7 t2_7 1k
rdrv_t2_6 dr_t2_6 t2_6 1k
rdrv_t2_5 dr_t2_5 t2_5 1k
rdrv_t2_4 dr_t2_4 t2_4 1k
rdrv_t2_3 dr_t2_3 t2_3 1k
rdrv_t2_2 dr_t2_2 t2_2 1k
rdrv_t2_1 dr_t2_1 t2_1 1k
rdrv_t2_0 dr_t2_0 t2_0 1k
rdrv_t1_15 dr_t1_15 t1_15 1k
rdrv_t1_14 dr_t1_14 t1_14 1k
rdrv_t1_13 dr_t1_13 t1_13 1k
rdrv_t1_12 dr_t1_12 t1_12 1k
rdrv_t1_11 dr_t1_11 t1_11 1k
rdrv_t1_10 dr_t1_10 t1_10 1k
rdrv_t1_9 dr_t1_9 t1_9 1k
rdrv_t1_8 dr_t1_8 t1_8 1k
rdrv_t1_7 dr_t1_7 t1_7 1k
rdrv_t1_6 dr_t1_6 t1_6 1k
rdrv_t1_5 dr_t1_5 t1_5 1k
rdrv_t1_4 dr_t1_4 t1_4 1k
rdrv_t1_3 dr_t1_3 t1_3 1k
rdrv_t1_2 dr_t1_2 t1_2 1k
rdrv_t1_1 dr_t1_1 t1_1 1k
rdrv_t1_0 dr_t1_0 t1_0 1k
rdrv_w_15 dr_w_15 w_15 1k
rdrv_w_14 dr_w_14 w_14 1k
rdrv_w_13 dr_w_13 w_13 1k
rdrv_w_12 dr_w_12 w_12 1k
rdrv_w_11 dr_w_11 w_11 1k
rdrv_w_10 dr_w_10 w_10 1k
rdrv_w_9 dr_w_9 w_9 1k
rdrv_w_8 dr_w_8 w_8 1k
rdrv_w_7 dr_w_7 w_7 1k
rdrv_w_6 dr_w_6 w_6 1k
rdrv_w_5 dr_w_5 w_5 1k
rdrv_w_4 dr_w_4 w_4 1k
rdrv_w_3 dr_w_3 w_3 1k
rdrv_w_2 dr_w_2 w_2 1k
rdrv_w_1 dr_w_1 w_1 1k
rdrv_w_0 dr_w_0 w_0 1k
rdrv_d_15 dr_d_15 d_15 1k
rdrv_d_14 dr_d_14 d_14 1k
rdrv_d_13 dr_d_13 d_13 1k
rdrv_d_12 dr_d_12 d_12 1k
rdrv_d_11 dr_d_11 d_11 1k
rdrv_d_10 dr_d_10 d_10 1k
rdrv_d_9 dr_d_9 d_9 1k
rdrv_d_8 dr_d_8 d_8 1k
rdrv_d_7 dr_d_7 d_7 1k
rdrv_d_6 dr_d_6 d_6 1k
rdrv_d_5 dr_d_5 d_5 1k
rdrv_d_4 dr_d_4 d_4 1k
rdrv_d_3 dr_d_3 d_3 1k
rdrv_d_2 dr_d_2 d_2 1k
rdrv_d_1 dr_d_1 d_1 1k
rdrv_d_0 dr_d_0 d_0 1k
rdrv_rdata7 dr_rdata7 rdata7 1k
rdrv_rdata6 dr_rdata6 rdata6 1k
rdrv_rdata5 dr_rdata5 rdata5 1k
rdrv_rdata4 dr_rdata4 rdata4 1k
rdrv_rdata3 dr_rdata3 rdata3 1k
rdrv_rdata2 dr_rdata2 rdata2 1k
rdrv_rdata1 dr_rdata1 rdata1 1k
rdrv_rdata0 dr_rdata0 rdata0 1k

* The outputs cross mid-supply exactly 2 ns after the clk pin, the least delay
* that the flow guarantees, so a steer latch that lets a code through at the
* rising edge shows in the benches: 0.5 ns into the controller, 1 ns in it,
* and half of the 1 ns edge. A shorter input delay forces a tiny time step
* at every clock edge.
.model ctrl_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.5n fall_delay=0.5n)
.model ctrl_out dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/lamcaldac_cosim.vvp"] delay=1n

xanalog vdda vssa iref clk pd_a d_15 d_14 d_13
+ d_12 d_11 d_10 d_9 d_8 d_7 d_6 d_5
+ d_4 d_3 d_2 d_1 d_0 w_15 w_14 w_13
+ w_12 w_11 w_10 w_9 w_8 w_7 w_6 w_5
+ w_4 w_3 w_2 w_1 w_0 t1_15 t1_14 t1_13
+ t1_12 t1_11 t1_10 t1_9 t1_8 t1_7 t1_6 t1_5
+ t1_4 t1_3 t1_2 t1_1 t1_0 t2_15 t2_14 t2_13
+ t2_12 t2_11 t2_10 t2_9 t2_8 t2_7 t2_6 t2_5
+ t2_4 t2_3 t2_2 t2_1 t2_0 b_3 b_2 b_1
+ b_0 fine_5 fine_4 fine_3 fine_2 fine_1 fine_0 sar_rst
+ strobe cmp voutp voutn lamcaldac_analog

* controller load on cmp
cwcmp cmp vssa 5f
.ends lamcaldac
