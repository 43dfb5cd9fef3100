pump source and sink currents through the closed loop switch
.param vctrl=0.8
.param tup=100n
.param tdn=500n
.param tpulse=300n
.param tstop=850n

xsupply vdd 0 supply
xbias ibias vdd ibias_source
vhold vctrl 0 dc {vctrl}

* controls through kit buffers
vup up_in 0 pwl(0 0 {tup} 0 {tup+100p} {vdd} {tup+tpulse} {vdd} {tup+tpulse+100p} 0)
vupb upb_in 0 pwl(0 {vdd} {tup} {vdd} {tup+100p} 0 {tup+tpulse} 0 {tup+tpulse+100p} {vdd})
vdn dn_in 0 pwl(0 0 {tdn} 0 {tdn+100p} {vdd} {tdn+tpulse} {vdd} {tdn+tpulse+100p} 0)
vdnb dnb_in 0 pwl(0 {vdd} {tdn} {vdd} {tdn+100p} 0 {tdn+tpulse} 0 {tdn+tpulse+100p} {vdd})
ven en_in 0 dc {vdd}
vpreset preset_in 0 dc 0
xbuf_up up up_in vdd 0 sg13g2_buf_2
xbuf_upb upb upb_in vdd 0 sg13g2_buf_2
xbuf_dn dn dn_in vdd 0 sg13g2_buf_2
xbuf_dnb dnb dnb_in vdd 0 sg13g2_buf_2
xbuf_en en en_in vdd 0 sg13g2_buf_2
xbuf_preset preset preset_in vdd 0 sg13g2_buf_2

xcp up upb dn dnb en en preset ibias nbias cp vctrl vdd 0 cp
cnbias nbias 0 100f

.options method=gear reltol=1e-4
.tran 0.2n {tstop}
.save i(vhold)
.control
run
wrdata pump.txt i(vhold)
quit
.endc
.end
