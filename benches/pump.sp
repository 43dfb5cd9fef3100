pump up and down currents through the loop switch
.param vcp=0.8
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include sg13g2_stdcell.spice
.include benches/fixtures.spice
.include build/netlist/cp.spice

xsupply vdd 0 supply
xbias ibias vdd ibias_source
vhold vctrl 0 dc {vcp}

* controls through kit buffers
vup up_in 0 pwl(0 0 100n 0 100.1n {vdd} 400n {vdd} 400.1n 0)
vupb upb_in 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 400n 0 400.1n {vdd})
vdn dn_in 0 pwl(0 0 500n 0 500.1n {vdd} 800n {vdd} 800.1n 0)
vdnb dnb_in 0 pwl(0 {vdd} 500n {vdd} 500.1n 0 800n 0 800.1n {vdd})
ven en_in 0 dc {vdd}
vpreset preset_in 0 dc 0
xbuf1 up up_in vdd 0 sg13g2_buf_2
xbuf2 upb upb_in vdd 0 sg13g2_buf_2
xbuf3 dn dn_in vdd 0 sg13g2_buf_2
xbuf4 dnb dnb_in vdd 0 sg13g2_buf_2
xbuf6 loop_en en_in vdd 0 sg13g2_buf_2
xbuf7 preset preset_in vdd 0 sg13g2_buf_2

xdut up upb dn dnb loop_en loop_en preset ibias nbias cp vctrl vdd 0 cp
cnbias nbias 0 100f

.control
option method=gear reltol=1e-4
save i(vhold)
tran 0.2n 850n
meas tran iup avg i(vhold) from=300n to=400n
meas tran idn avg i(vhold) from=700n to=800n
let iup_ua = iup*1e6
let idn_ua = -idn*1e6
let mismatch_pct = 100*(iup_ua - idn_ua)/((iup_ua + idn_ua)/2)
print iup_ua idn_ua mismatch_pct
.endc
.end
