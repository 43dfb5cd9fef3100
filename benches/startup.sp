aucuba-loop vco and prescaler start-up

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2
.include sg13g2_stdcell.spice
.include benches/fixtures.spice
.include build/netlist/vco.spice
.include build/netlist/presc.spice
.include build/netlist/lpf.spice

xsup vdd 0 supply
xant la_p la_n 0 loop_antenna
* VCTRL floats on the filter as in TX: 1 Gohm against 36 pF is far longer than the run
vctrl vctrl_src 0 dc 0.8
rctrl vctrl_src vctrl 1g
xlpf vctrl 0 lpf
.ic v(vctrl)=0.8 v(xlpf.zero)=0.8

* band 7, fsk at its bit-0 level
xvco la_p la_n vctrl vdd vdd vdd 0 0 vco_en vdd 0 vco

* a .noise run of the tank gives 3.5 nV/rtHz across 742 ohm at resonance,
* so 4.7 pA/rtHz, held for 10 ps (50 GHz) gives 1.05 uA rms
inoise la_p la_n dc 0 trrandom(2 10p 0 1.05u 0)

vvco_en vco_en_src 0 pwl(0 0 5n 0 5.1n {vdd})
xbuf_vco vco_en vco_en_src vdd 0 sg13g2_buf_2

xpresc la_p la_n presc_en presc_out vdd 0 presc
ven en_src 0 pwl(0 0 120n 0 120.1n {vdd})
xbuf_en presc_en en_src vdd 0 sg13g2_buf_2

* loads of presc_out: first divide-by-8 flop and the search counter input
xdiv div_q div_qn presc_out div_qn vdd vdd 0 sg13g2_dfrbp_1
xcount count_in presc_out vdd 0 sg13g2_inv_1

.options method=trap
.save v(la_p) v(la_n) v(vco_en) v(presc_en) v(presc_out) v(vdd)

.control
set rndseed=7
tran 4p 220n 0 4p
let vdiff = v(la_p) - v(la_n)
meas tran vdd_level avg v(vdd) from=2n to=4n
let vh = 0.5 * vdd_level
meas tran t_vco_en when v(vco_en)=$&vh rise=1
meas tran amp_final max vdiff from=90n to=120n
let a90 = 0.9 * amp_final
meas tran t_vco90 when vdiff=$&a90 rise=1
let vco_ns = (t_vco90 - t_vco_en) * 1e9
echo "vco_ns = $&vco_ns"

meas tran t_en when v(presc_en)=$&vh rise=1
meas tran t_ref1 when vdiff=0 rise=1 td=150n
meas tran t_ref41 when vdiff=0 rise=41 td=150n
let period4 = 4 * (t_ref41 - t_ref1) / 40
let found = 0
let k = 1
while k lt 20
  let k1 = k + 1
  let k2 = k + 2
  meas tran ta when v(presc_out)=$&vh rise=$&k td=120n
  meas tran tb when v(presc_out)=$&vh rise=$&k1 td=120n
  meas tran tc when v(presc_out)=$&vh rise=$&k2 td=120n
  let ok1 = abs((tb - ta) / period4 - 1) lt 0.05
  let ok2 = abs((tc - tb) / period4 - 1) lt 0.05
  if ok1 & ok2
    let presc_ns = (tc - t_en) * 1e9
    let found = 1
    break
  end
  unlet ta tb tc
  let k = k + 1
end
if found
  echo "presc_ns = $&presc_ns"
else
  echo "no divide-by-4 period found after the prescaler enable"
end
.endc
.end
