aucuba-loop static phase offset of pfd and cp

* Two copies of pfd and cp, one with DIV 20 ps late and one with DIV 20 ps early,
* each into a source at {vcp} on VCTRL through its loop switch. The loop settles
* where the net charge per REF cycle is zero; the zero is interpolated between the
* two copies and printed as the divided clock's lag behind REF at the pfd inputs.
.param vcp=0.8
.param skew=20p
.param tref={1/76.5625e6}
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include sg13g2_stdcell.spice
.include benches/fixtures.spice
.include build/netlist/pfd.spice
.include build/netlist/cp.spice

vref ref_src 0 pulse(0 {vdd} 2n 100p 100p {tref/2-100p} {tref})
vlate late_src 0 pulse(0 {vdd} {2n+skew} 100p 100p {tref/2-100p} {tref})
vearly early_src 0 pulse(0 {vdd} {2n-skew} 100p 100p {tref/2-100p} {tref})
ven en_src 0 dc {vdd}
vpreset preset_src 0 dc 0
* half supply, the level at which the loop bench reads its edges
vhalf half 0 dc {vdd/2}

* DIV LATE, on its own supply
xsupply1 vdd1 0 supply
xbias1 ibias1 vdd1 ibias_source
vhold1 vctrl1 0 dc {vcp}
xr1 ref1 ref_src vdd1 0 sg13g2_buf_2
xd1 div1 late_src vdd1 0 sg13g2_buf_2
xl1 div1_load div1 vdd1 0 sg13g2_buf_2
xe1 cp_en1 en_src vdd1 0 sg13g2_buf_2
xo1 loop_en1 en_src vdd1 0 sg13g2_buf_2
xp1 preset1 preset_src vdd1 0 sg13g2_buf_2
* KVCO is negative: the pfd output that REF leading raises drives the sink
xpfd1 ref1 div1 cp_en1 up1 upb1 dn1 dnb1 vdd1 0 pfd
xcp1 dn1 dnb1 up1 upb1 loop_en1 loop_en1 preset1 ibias1 nbias1 cp1 vctrl1 vdd1 0 cp
cnb1 nbias1 0 100f

* DIV EARLY, on its own supply
xsupply2 vdd2 0 supply
xbias2 ibias2 vdd2 ibias_source
vhold2 vctrl2 0 dc {vcp}
xr2 ref2 ref_src vdd2 0 sg13g2_buf_2
xd2 div2 early_src vdd2 0 sg13g2_buf_2
xl2 div2_load div2 vdd2 0 sg13g2_buf_2
xe2 cp_en2 en_src vdd2 0 sg13g2_buf_2
xo2 loop_en2 en_src vdd2 0 sg13g2_buf_2
xp2 preset2 preset_src vdd2 0 sg13g2_buf_2
xpfd2 ref2 div2 cp_en2 up2 upb2 dn2 dnb2 vdd2 0 pfd
xcp2 dn2 dnb2 up2 upb2 loop_en2 loop_en2 preset2 ibias2 nbias2 cp2 vctrl2 vdd2 0 cp
cnb2 nbias2 0 100f

* the 1 Tohm shunts let the operating point converge at slow with reltol 1e-5
.option reltol=1e-5 rshunt=1e12
.tran 2p {12*tref} 0 5p
* cycles 4 to 12: the follower and the pump have settled
.control
run
meas tran q_late integ i(vhold1) from=52.245n to=156.735n
meas tran q_early integ i(vhold2) from=52.245n to=156.735n
meas tran t_ref1 when v(ref1)=v(half) rise=6
meas tran t_ref2 when v(ref2)=v(half) rise=6
meas tran t_late when v(div1)=v(half) rise=6
meas tran t_early when v(div2)=v(half) rise=6
let lag_late = t_late - t_ref1
let lag_early = t_early - t_ref2
* charge into vhold per REF cycle: positive is net up current into VCTRL
let q_late_fc = q_late / 8 * 1e15
let q_early_fc = q_early / 8 * 1e15
let offset_ps = (lag_early + (lag_late - lag_early) * q_early / (q_early - q_late)) * 1e12
let gain_ua = (q_early - q_late) / 8 / (lag_late - lag_early) * 1e6
echo "q_early_fc = $&q_early_fc"
echo "q_late_fc = $&q_late_fc"
echo "pump_gain_ua = $&gain_ua"
echo "offset_ps = $&offset_ps"
quit
.endc
.end
