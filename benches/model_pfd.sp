pfd reset pulse with REF and DIV edges together, its outputs loaded by cp
.param vctrl=0.8
.param cycles=6
.param tref={1/76.5625e6}
.param tstop={cycles*tref}

xsupply vdd 0 supply
xbias ibias vdd ibias_source
vhold vctrl 0 dc {vctrl}
vhalf half 0 dc {vdd/2}

* one source for both inputs, each through a kit buffer, DIV's also loaded as div8 loads it
vclk clk 0 pulse(0 {vdd} 2n 100p 100p {tref/2-100p} {tref})
ven en_in 0 dc {vdd}
vpreset preset_in 0 dc 0
xbuf_ref ref clk vdd 0 sg13g2_buf_2
xbuf_div div clk vdd 0 sg13g2_buf_2
xload div_load div vdd 0 sg13g2_buf_2
xbuf_cp_en cp_en en_in vdd 0 sg13g2_buf_2
xbuf_loop_en loop_en en_in vdd 0 sg13g2_buf_2
xbuf_preset preset preset_in vdd 0 sg13g2_buf_2

* KVCO is negative: the pfd output that REF leading raises drives the sink
xpfd ref div cp_en up upb dn dnb vdd 0 pfd
xcp dn dnb up upb loop_en loop_en preset ibias nbias cp vctrl vdd 0 cp
cnbias nbias 0 100f

* the 1 Tohm shunts let the operating point converge with VCTRL far below VMID
.options method=gear reltol=1e-4 rshunt=1e12
.tran 2p {tstop} 0 5p
.save v(up) v(dn) v(half)
.control
run
wrdata up.txt v(up)-v(half)
wrdata dn.txt v(dn)-v(half)
quit
.endc
.end
