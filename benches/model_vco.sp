vco and prescaler on one band, VCTRL stepped through up to three levels
.param band=7
.param fsk=0
.param vctrl1=0.74
.param vctrl2=0.8
.param vctrl3=0.86
.param tstart=20n
.param trecord=477n
.param tsettle=30n
.param tstop={tstart + 3*trecord + 2*tsettle}
.param tstep=7p

.param t1={tstart + trecord}
.param t2={t1 + tsettle + trecord}
.param bit0={band - 2*floor(band/2)}
.param bit1={floor(band/2) - 2*floor(band/4)}
.param bit2={floor(band/4) - 2*floor(band/8)}
.param bit3={floor(band/8)}

xsupply vdd vddv 0 supply_split
xantenna la_p la_n 0 loop_antenna
vctrl vctrl 0 pwl(0 {vctrl1} {t1} {vctrl1} {t1+1n} {vctrl2} {t2} {vctrl2} {t2+1n} {vctrl3})
vb0 b0 0 dc {bit0*vdd}
vb1 b1 0 dc {bit1*vdd}
vb2 b2 0 dc {bit2*vdd}
vb3 b3 0 dc {bit3*vdd}
vfsk fsk 0 dc {fsk*vdd}
xvco la_p la_n vctrl b0 b1 b2 b3 fsk vddv vddv 0 vco
xpresc la_p la_n vdd presc_out vdd 0 presc
xload presc_load presc_out vdd 0 sg13g2_buf_2
xdecap vdd 0 vdd_decap
xdecapv vddv 0 vddv_decap
.ic v(la_p)=0.9 v(la_n)=0.3

.tran {tstep} {tstop} 0 {tstep}
.save v(la_p) v(la_n)
.control
run
wrdata tank.txt v(la_p)-v(la_n)
quit
.endc
.end
