held control voltage over 500 us with the loop open
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include benches/fixtures.spice
.include build/netlist/vco.spice
.include build/netlist/cp.spice
.include build/netlist/lbuf.spice
.include build/netlist/lpf.spice
.include cells/aucuba_analog.spice

.param tstep=52.2n
* LOOP_EN to LBUF_EN, RELEASE_CYCLES of aucuba_cal (16 REF cycles)
.param trelease=209n
.param tpreset=1.5u
.param topen=2u
.param thold=500u
.param tend={topen + tstep + thold}

* vlock = 0 leaves VCTRL at the pump's own VMID; any other value is forced onto VCTRL until PRESET falls
.param vlock=0
.param force_level={vlock > 0 ? vdd : 0}

xsupply vdd 0 supply
xdecap vdd 0 vdd_decap
xbias ibias vdd ibias_source
xantenna la_p la_n 0 antenna_dc

* preset, a short lock phase with the pump idle, then the open order; CP_EN only
* enables the pfd, which this bench leaves out (UP and DN held low), so its step is not here
vpreset preset_in 0 pwl(0 {vdd} {tpreset} {vdd} {tpreset+100p} 0)
vloop_en loop_en_in 0 pwl(0 {vdd} {topen+tstep} {vdd} {topen+tstep+100p} 0)
vpump_en pump_en_in 0 pwl(0 {vdd} {topen+2*tstep+trelease} {vdd} {topen+2*tstep+trelease+100p} 0)
vlbuf_en lbuf_en_in 0 pwl(0 0 {topen+tstep+trelease} 0 {topen+tstep+trelease+100p} {vdd})
vlow low_in 0 dc 0
vforce_on force_on 0 pwl(0 {force_level} {tpreset} {force_level} {tpreset+100p} 0)
vhigh high_in 0 dc {vdd}

* band 1000 and FSK at its bit-0 level
xbuf_preset preset preset_in vdd 0 sg13g2_buf_2
xbuf_loop_en loop_en loop_en_in vdd 0 sg13g2_buf_2
xbuf_pump_en pump_en pump_en_in vdd 0 sg13g2_buf_2
xbuf_lbuf_en lbuf_en lbuf_en_in vdd 0 sg13g2_buf_2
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

* locked level, forced beside the pump's preset switch and released with it
vforce force 0 dc {vlock}
sforce vctrl force force_on 0 force_switch
.model force_switch sw vt={vdd/2} vh=0 ron=10 roff=1e15

.options method=gear reltol=1e-4
.save v(vctrl)
.tran 1n {tend} 0 200n
.meas tran vmid find v(vctrl) at={tpreset-50n}
.meas tran vlocked find v(vctrl) at={topen+tstep}
.meas tran vhigh max v(vctrl) from={topen+tstep} to={tend}
.meas tran vlow min v(vctrl) from={topen+tstep} to={tend}
.meas tran vend find v(vctrl) at={tend}
.meas tran droop_mv param='1e3*max(vhigh - vlocked, vlocked - vlow)'
.meas tran end_mv param='1e3*(vend - vlocked)'

* VCTRL when the switch opens, against vlock (or the pump's own VMID at vlock = 0).
* More than 10 mV off fails the run: ngspice prints an error and vlock_ok fails. The VMID
* path's release with PRESET alone moves VCTRL by up to 8 mV (ss, 0 C, bcs passives).
.meas tran vlock_err_mv param='1e3*(vlocked - (vlock > 0 ? vlock : vmid))'
.meas tran vlock_ok param='abs(vlock_err_mv) <= 10 ? 1 : 1/0'
.end
