pump output range through the closed loop switch, sourcing up to VDD and sinking down to 0
.param vmid=0.8
.param tsettle=300n
.param tramp=2u

.param t1={tsettle + tramp}
.param t2={t1 + tsettle}
.param tstop={t2 + tramp}

xsupply vdd 0 supply
xbias ibias vdd ibias_source
vhold vctrl 0 pwl(0 {vmid} {tsettle} {vmid} {t1} {vdd} {t1+1n} {vmid} {t2} {vmid} {tstop} 0)

* source until t1, then sink
vup up_in 0 pwl(0 {vdd} {t1} {vdd} {t1+100p} 0)
vupb upb_in 0 pwl(0 0 {t1} 0 {t1+100p} {vdd})
vdn dn_in 0 pwl(0 0 {t1} 0 {t1+100p} {vdd})
vdnb dnb_in 0 pwl(0 {vdd} {t1} {vdd} {t1+100p} 0)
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
.tran 1n {tstop} 0 1n
.save i(vhold) v(vctrl)
.control
run
wrdata range_i.txt i(vhold)
wrdata range_v.txt v(vctrl)
quit
.endc
.end
