pump preset level on VCTRL during the band search
.param tstop=3u

xsupply vdd 0 supply
xbias ibias vdd ibias_source

* search state: preset and loop switch on, pump enabled with the pfd idle, lbuf off
vlow low_in 0 dc 0
vhigh high_in 0 dc {vdd}
xbuf_preset preset high_in vdd 0 sg13g2_buf_2
xbuf_loop_en loop_en high_in vdd 0 sg13g2_buf_2
xbuf_pump_en pump_en high_in vdd 0 sg13g2_buf_2
xbuf_lbuf_en lbuf_en low_in vdd 0 sg13g2_buf_2
xbuf_up up low_in vdd 0 sg13g2_buf_2
xbuf_upb upb high_in vdd 0 sg13g2_buf_2
xbuf_dn dn low_in vdd 0 sg13g2_buf_2
xbuf_dnb dnb high_in vdd 0 sg13g2_buf_2

xcp up upb dn dnb pump_en loop_en preset ibias nbias cp vctrl vdd 0 cp
xlbuf vctrl cp cp lbuf_en nbias vdd 0 lbuf
xlpf vctrl 0 lpf

.options method=gear reltol=1e-4
.tran 1n {tstop} 0 10n
.save v(vctrl)
.control
run
wrdata vmid.txt v(vctrl)
quit
.endc
.end
