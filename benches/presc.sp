aucuba-loop prescaler input capacitance at the tank

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2
.include sg13g2_stdcell.spice
.include build/netlist/presc.spice

* tank side at its dc level, ac on in_p alone
vinp in_p 0 dc 0.61 ac 1
vinn in_n 0 dc 0.61
xpresc in_p in_n en out vdd 0 presc
vdd vdd 0 dc {vdd}
ven en_src 0 dc {vdd}
xbuf en en_src vdd 0 sg13g2_buf_2
xdiv div_q div_qn out div_qn vdd vdd 0 sg13g2_dfrbp_1
xcount count_in out vdd 0 sg13g2_inv_1

* small signal about the self-bias point, which stands for the large-signal operating state
.control
ac lin 1 2.45e9 2.45e9
let cin_on = imag(-i(vinp)) / (2 * pi * 2.45e9)
let presc_cin_on_ff = cin_on * 1e15
alter ven dc=0
ac lin 1 2.45e9 2.45e9
let cin_off = imag(-i(vinp)) / (2 * pi * 2.45e9)
let presc_cin_off_ff = cin_off * 1e15
let presc_dcin_af = (ac1.cin_on - cin_off) * 1e18
echo "presc_cin_on_ff = $&ac1.presc_cin_on_ff"
echo "presc_cin_off_ff = $&presc_cin_off_ff"
echo "presc_dcin_af = $&presc_dcin_af"
.endc
.end
