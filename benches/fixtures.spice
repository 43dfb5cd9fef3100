* bench fixtures around aucuba-loop: antenna, supply, bias, reference

.subckt loop_antenna LA_P LA_N VSS
lant LA_P mid 6n
rant mid LA_N 11.5
cpad_p LA_P VSS 100f
cpad_n LA_N VSS 100f
.ends

* the antenna's DC path alone, which holds the tank at its bias without oscillation
.subckt antenna_dc LA_P LA_N VSS
rant LA_P LA_N 11.5
cpad_p LA_P VSS 100f
cpad_n LA_N VSS 100f
.ends

.subckt supply VDD VSS
vsup src VSS dc {vdd}
rsup src mid 0.5
lsup mid VDD 1n
.ends

* one source, a board path shared by both pins, then a bond wire to each
.subckt supply_split VDD VDDV VSS
vsup src VSS dc {vdd}
rboard src board 50m
rsup board mid 0.5
lsup mid VDD 1n
rsupv board midv 0.5
lsupv midv VDDV 1n
.ends

* the SoC's bandgap-over-rppd bias, sunk by the macro
.subckt ibias_source IBIAS VDD
iref VDD IBIAS dc {20u*260/rsh_rppd}
rout VDD IBIAS 10meg
.ends

* 76.5625 MHz reference with 100 ps edges through 50 ohm
.subckt ref_clock REF VSS params: delay=2n
vclk src VSS pulse(0 {vdd} {delay} 100p 100p {0.5/76.5625e6-100p} {1/76.5625e6})
rsrc src REF 50
.ends
