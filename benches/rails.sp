aucuba-loop supply impedance of VDD and VDDV on chip
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include sg13g2_stdcell.spice
.include benches/fixtures.spice
.include build/netlist/vco.spice
.include build/netlist/presc.spice
.include build/netlist/div8.spice
.include build/netlist/pfd.spice
.include build/netlist/cp.spice
.include build/netlist/lbuf.spice
.include build/netlist/lpf.spice
.include cells/aucuba_analog.spice

* the source is a dc source, so it is an ac short behind the board path
xsupply vdd vddv 0 supply_split
xbias ibias vdd ibias_source
xantenna la_p la_n 0 antenna_dc

* locked on band 7, loop closed, every block running as the loop opens
vhigh high 0 dc {vdd}
vlow low 0 dc 0
xmacro la_p la_n ibias low high high high high low low low high high low high high
+ div presc vdd vddv 0 aucuba_analog

* one test current at a time, set in the control block
ivdd 0 vdd dc 0 ac 0
ivddv 0 vddv dc 0 ac 0

.save v(vdd) v(vddv)
.control
alter @ivdd[acmag]=1
ac dec 100 10meg 5g
let zvdd = mag(v(vdd))
let zpeak_vdd_ohm = vecmax(zvdd)
let fpeak_vdd_mhz = vecmax(real(frequency) * (zvdd ge zpeak_vdd_ohm)) / 1e6
echo "zpeak_vdd_ohm = $&zpeak_vdd_ohm"
echo "fpeak_vdd_mhz = $&fpeak_vdd_mhz"

alter @ivdd[acmag]=0
alter @ivddv[acmag]=1
ac dec 100 10meg 5g
let zvddv = mag(v(vddv))
let zpeak_vddv_ohm = vecmax(zvddv)
let fpeak_vddv_mhz = vecmax(real(frequency) * (zvddv ge zpeak_vddv_ohm)) / 1e6
echo "zpeak_vddv_ohm = $&zpeak_vddv_ohm"
echo "fpeak_vddv_mhz = $&fpeak_vddv_mhz"
.endc
.end
