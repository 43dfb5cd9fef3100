leakage and capacitance on VCTRL with the loop open and the tank at DC
.param vctrl=0.8
.param thold=20u
.param tramp=10u
.param ramp=10m
.param tstop={thold + tramp}

xsupply vdd 0 supply
xdecap vdd 0 vdd_decap
xbias ibias vdd ibias_source
xantenna la_p la_n 0 antenna_dc
vhold vctrl 0 pwl(0 {vctrl} {thold} {vctrl} {tstop} {vctrl+ramp})

* transmit state: switch open, pump stopped, lbuf on, band 1000
vlow low_in 0 dc 0
vhigh high_in 0 dc {vdd}
xbuf_preset preset low_in vdd 0 sg13g2_buf_2
xbuf_loop_en loop_en low_in vdd 0 sg13g2_buf_2
xbuf_pump_en pump_en low_in vdd 0 sg13g2_buf_2
xbuf_lbuf_en lbuf_en high_in vdd 0 sg13g2_buf_2
xbuf_vco_en vco_en high_in vdd 0 sg13g2_buf_2
xbuf_b0 b0 low_in vdd 0 sg13g2_buf_2
xbuf_b1 b1 low_in vdd 0 sg13g2_buf_2
xbuf_b2 b2 low_in vdd 0 sg13g2_buf_2
xbuf_b3 b3 high_in vdd 0 sg13g2_buf_2
xbuf_fsk fsk low_in vdd 0 sg13g2_buf_2
xbuf_up up low_in vdd 0 sg13g2_buf_2
xbuf_upb upb high_in vdd 0 sg13g2_buf_2
xbuf_dn dn low_in vdd 0 sg13g2_buf_2
xbuf_dnb dnb high_in vdd 0 sg13g2_buf_2

xvco la_p la_n vctrl b0 b1 b2 b3 fsk vco_en vdd 0 vco
xcp up upb dn dnb pump_en loop_en preset ibias nbias cp vctrl vdd 0 cp
xlbuf vctrl cp cp lbuf_en nbias vdd 0 lbuf
xlpf vctrl 0 lpf

* pA on VCTRL: the current tolerance must sit well below it
.options method=gear reltol=1e-5 abstol=1e-14
.tran 10n {tstop} 0 100n
.save i(vhold)
.control
run
wrdata hold.txt i(vhold)
quit
.endc
.end
