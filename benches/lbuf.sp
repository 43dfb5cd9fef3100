leakage buffer loop gain in unity gain, loaded by the pump side of the open switch
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include sg13g2_stdcell.spice
.include benches/fixtures.spice
.include build/netlist/cp.spice
.include build/netlist/lbuf.spice

xsupply vdd 0 supply
xbias ibias vdd ibias_source
vhold vctrl 0 dc 0.8

* controls as in TX, through kit buffers
vlow low_in 0 dc 0
vhigh high_in 0 dc {vdd}
xbuf1 up low_in vdd 0 sg13g2_buf_2
xbuf2 upb high_in vdd 0 sg13g2_buf_2
xbuf3 dn low_in vdd 0 sg13g2_buf_2
xbuf4 dnb high_in vdd 0 sg13g2_buf_2
xbuf6 loop_en low_in vdd 0 sg13g2_buf_2
xbuf7 preset low_in vdd 0 sg13g2_buf_2
xbuf8 lbuf_en high_in vdd 0 sg13g2_buf_2

xcp up upb dn dnb loop_en loop_en preset ibias nbias cp vctrl vdd 0 cp
xdut vctrl inn cp lbuf_en nbias vdd 0 lbuf

* loop broken between OUT and INN: closed at DC, driven at AC
lbreak cp inn 1k
cbreak inject inn 1k
vinject inject 0 dc 0 ac 1

.control
option method=gear reltol=1e-4
ac dec 40 1k 10g
let gain = -v(cp)/v(inn)
let gain_db = db(gain)
let phase_deg = 180*cph(gain)/pi
meas ac ugf when gain_db=0
meas ac phase_ugf find phase_deg when gain_db=0
meas ac dc_gain_db find gain_db at=1k
let pm_deg = 180 + phase_ugf
let ugf_mhz = ugf/1e6
print pm_deg ugf_mhz dc_gain_db
.endc
.end
