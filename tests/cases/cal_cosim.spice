aucuba_cal in ngspice d_cosim: band override, open sequence, FSK, and CAL_FAIL after a search with PRESC silent

.param vdd=1.2 tref={1/76.5625e6}

* stimulus
vref ref 0 pulse(0 {vdd} 2n 100p 100p {tref/2-100p} {tref})
vpresc presc 0 0
vdiv div 0 0
vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd} 3.6u {vdd} 3.6001u 0 3.8u 0 3.8001u {vdd})
vovr_en ovr_en 0 pwl(0 {vdd} 3.7u {vdd} 3.7001u 0)
vovr3 ovr3 0 {vdd}
vovr2 ovr2 0 0
vovr1 ovr1 0 {vdd}
vovr0 ovr0 0 0
vtxd txd 0 pwl(0 {vdd} 3.40u {vdd} 3.4001u 0 3.45u 0 3.4501u {vdd} 3.5u {vdd} 3.5001u 0)

* logic under test
abridge [ref presc div rst_n ovr_en ovr3 ovr2 ovr1 ovr0 txd]
+ [d_ref d_presc d_div d_rst_n d_ovr_en d_ovr3 d_ovr2 d_ovr1 d_ovr0 d_txd] to_digital
acal [d_ref d_presc d_div d_rst_n d_ovr_en d_ovr3 d_ovr2 d_ovr1 d_ovr0 d_txd]
+ [d_vco_en d_b3 d_b2 d_b1 d_b0 d_preset d_cp_en d_loop_en d_lbuf_en d_div_en d_div_run
+ d_fsk d_tx_ready d_cal_fail d_band3 d_band2 d_band1 d_band0] aucuba_cal
adrive [d_vco_en d_b3 d_b2 d_b1 d_b0 d_preset d_cp_en d_loop_en d_lbuf_en d_div_en d_div_run
+ d_fsk d_tx_ready d_cal_fail d_band3 d_band2 d_band1 d_band0]
+ [vco_en b3 b2 b1 b0 preset cp_en loop_en lbuf_en div_en div_run
+ fsk tx_ready cal_fail band3 band2 band1 band0] to_analog

* bridges and d_cosim default to 1 ns delays, which would move every control
* 2 ns off the REF edge it is timed from
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.model aucuba_cal d_cosim simulation="ivlng" delay=10p
+ sim_args=["build/rtl/aucuba_cal.vvp"]

.control
set wr_singlescale
set wr_vecnames
tran 50p 16.6u
wrdata build/rtl/cal_cosim.txt v(ref) v(rst_n) v(ovr_en) v(txd) v(vco_en) v(b3) v(b2) v(b1) v(b0)
+ v(preset) v(cp_en) v(loop_en) v(lbuf_en) v(div_en) v(div_run) v(fsk) v(tx_ready) v(cal_fail)
+ v(band3) v(band2) v(band1) v(band0)
.endc

.end
