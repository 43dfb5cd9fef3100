aucuba-loop carrier through the opening order, VCTRL held by the real hold path

* the cells, the kit's buffers and the fixtures are included by benches/opening.py
.param vlock=0.8
.param bit0=1
.param bit1=1
.param bit2=1
.param bit3=0
.param tpreset=40n
.param tforce=140n
.param tloop=500n
.param tlbuf=709n
.param tdiv=761n
.param tstop=1.27u
.param maxstep=6p
.param reltol=5e-5

xsupply vdd vddv 0 supply_split
xantenna la_p la_n 0 loop_antenna
xbias ibias vdd ibias_source
xdecap vdd 0 vdd_decap
xdecapv vddv 0 vddv_decap

* controls; CP_EN stays low, so the pfd is left out and UP and DN idle
* every block starts off as in IDLE and is enabled 1 ns in, because at slow with
* reltol 3e-5 the operating point converges only with the blocks off
vhigh high 0 dc {vdd}
vlow low 0 dc 0
vstart start_in 0 pwl(0 0 1n 0 1.1n {vdd})
vpreset preset_in 0 pwl(0 0 1n 0 1.1n {vdd} {tpreset} {vdd} {tpreset+100p} 0)
vloop_en loop_en_in 0 pwl(0 0 1n 0 1.1n {vdd} {tloop} {vdd} {tloop+100p} 0)
vlbuf_en lbuf_en_in 0 pwl(0 0 {tlbuf} 0 {tlbuf+100p} {vdd})
vdiv_en div_en_in 0 pwl(0 0 1n 0 1.1n {vdd} {tdiv} {vdd} {tdiv+100p} 0)
vb0 b0_in 0 dc {bit0*vdd}
vb1 b1_in 0 dc {bit1*vdd}
vb2 b2_in 0 dc {bit2*vdd}
vb3 b3_in 0 dc {bit3*vdd}

* control buffers as in aucuba_analog, those of the vco on VDDV
xbuf_vco_en vco_en start_in vddv 0 sg13g2_buf_2
xbuf_b0 b0 b0_in vddv 0 sg13g2_buf_2
xbuf_b1 b1 b1_in vddv 0 sg13g2_buf_2
xbuf_b2 b2 b2_in vddv 0 sg13g2_buf_2
xbuf_b3 b3 b3_in vddv 0 sg13g2_buf_2
xbuf_fsk fsk low vddv 0 sg13g2_buf_2
xbuf_preset preset preset_in vdd 0 sg13g2_buf_2
xbuf_loop_en loop_en loop_en_in vdd 0 sg13g2_buf_2
xbuf_lbuf_en lbuf_en lbuf_en_in vdd 0 sg13g2_buf_2
xbuf_div_en div_en div_en_in vdd 0 sg13g2_buf_2
xbuf_div_run div_run div_en_in vdd 0 sg13g2_buf_2
xbuf_up up low vdd 0 sg13g2_buf_2
xbuf_upb upb high vdd 0 sg13g2_buf_2
xbuf_dn dn low vdd 0 sg13g2_buf_2
xbuf_dnb dnb high vdd 0 sg13g2_buf_2

* oscillator and divider chain, with the PRESC and DIV pins' buffers
xvco la_p la_n vctrl b0 b1 b2 b3 fsk vco_en vddv 0 vco
xpresc la_p la_n div_en presc_out vdd 0 presc
xdiv8 presc_out div_run div_out vdd 0 div8
xbuf_presc presc_pin presc_out vdd 0 sg13g2_buf_2
xbuf_div div_pin div_out vdd 0 sg13g2_buf_2

* hold path, joined as in benches/hold.sp
xcp up upb dn dnb div_en loop_en preset ibias nbias cp vctrl vdd 0 cp
xlbuf vctrl cp cp lbuf_en nbias vdd 0 lbuf
xlpf vctrl 0 lpf

* locked level, forced beside the pump's preset switch and released after it
vforce force 0 dc {vlock}
vforce_on force_on 0 pwl(0 {vdd} {tforce} {vdd} {tforce+100p} 0)
sforce vctrl force force_on 0 force_switch
.model force_switch sw vt={vdd/2} vh=0 ron=10 roff=1e15

.ic v(la_p)=0.9 v(la_n)=0.3
* reltol chosen against a run at half of it (doc/design-notes.md, opening bench)
.option klu reltol={reltol} rshunt=1e12
.tran {maxstep} {tstop} 0 {maxstep}
.save v(la_p) v(la_n) v(vctrl)

.control
run
wrdata tank.txt v(la_p)-v(la_n)
wrdata vctrl.txt v(vctrl)
quit
.endc
.end
