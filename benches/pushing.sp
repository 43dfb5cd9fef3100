aucuba-loop vco supply pushing with VCTRL held
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include benches/fixtures.spice
.include build/netlist/vco.spice
.include build/netlist/lpf.spice

* 5 mV reads within 0.4 % of a run at 2.5 mV at tt, where the carrier moves 1.5 MHz
.param dv=5m
.param tstep=500n

* stiff VDDV stepped between the two 420 ns windows of benches/pushing.py
vsupply vddv 0 pwl(0 {vdd} {tstep} {vdd} {tstep+100p} {vdd+dv})
* VCTRL floats on the filter as in TX: 1 Gohm against 36 pF is far longer than the run
vctrl vctrl_src 0 dc 0.8
rctrl vctrl_src vctrl 1g
xlpf vctrl 0 lpf
xantenna la_p la_n 0 loop_antenna

* band 7, FSK at its bit-0 level
xvco la_p la_n vctrl vddv vddv vddv 0 0 vddv vddv 0 vco

.ic v(la_p)=0.9 v(la_n)=0.3 v(vctrl)=0.8 v(xlpf.zero)=0.8
.options reltol=1e-5 rshunt=1e12
.save v(la_p) v(la_n) v(vddv)

.control
tran 5p 960n 0 5p
wrdata tank.txt v(la_p)-v(la_n)
wrdata supply.txt v(vddv)
.endc
.end
