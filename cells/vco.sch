v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=LA_P}
C {iopin.sym} -300 40 0 0 {name=p2 lab=LA_N}
C {iopin.sym} -300 80 0 0 {name=p3 lab=VCTRL}
C {ipin.sym} -300 120 0 0 {name=p4 lab=B0}
C {ipin.sym} -300 160 0 0 {name=p5 lab=B1}
C {ipin.sym} -300 200 0 0 {name=p6 lab=B2}
C {ipin.sym} -300 240 0 0 {name=p7 lab=B3}
C {ipin.sym} -300 280 0 0 {name=p8 lab=FSK}
C {ipin.sym} -300 320 0 0 {name=p9 lab=VCO_EN}
C {iopin.sym} -300 360 0 0 {name=p10 lab=VDD}
C {iopin.sym} -300 400 0 0 {name=p11 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=60u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=LA_P}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=LA_N}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {pmos twice the nmos width, so the tank sits near vdd/2} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MP2 l=0.13u w=60u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 30 0 0 {name=l5 sig_type=std_logic lab=LA_N}
C {lab_pin.sym} 240 0 0 1 {name=l6 sig_type=std_logic lab=LA_P}
C {lab_pin.sym} 280 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MN1 l=0.13u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 sig_type=std_logic lab=LA_P}
C {lab_pin.sym} 500 0 0 1 {name=l10 sig_type=std_logic lab=LA_N}
C {lab_pin.sym} 540 30 0 0 {name=l11 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {30 um, so that band 15 still starts at ss, 1.14 V, 0 C; about 2 mA at tt} 480 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MN2 l=0.13u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=LA_N}
C {lab_pin.sym} 760 0 0 1 {name=l14 sig_type=std_logic lab=LA_P}
C {lab_pin.sym} 800 30 0 0 {name=l15 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MEN l=0.13u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1020 0 0 1 {name=l18 sig_type=std_logic lab=VCO_EN}
C {lab_pin.sym} 1060 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {wide, so it drops under 20 mV at full current} 1000 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=MV1 l=1u w=112u ng=28 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 30 0 0 {name=l21 sig_type=std_logic lab=vvar}
C {lab_pin.sym} 1280 0 0 1 {name=l22 sig_type=std_logic lab=LA_P}
C {lab_pin.sym} 1320 -30 0 0 {name=l23 sig_type=std_logic lab=vvar}
C {lab_pin.sym} 1320 0 0 0 {name=l24 sig_type=std_logic lab=vvar}
T {thick oxide, 112 um2 a side for 250 MHz/V, no gate tunnelling on vctrl} 1260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 0 0 0 {name=MV2 l=1u w=112u ng=28 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 30 0 0 {name=l25 sig_type=std_logic lab=vvar}
C {lab_pin.sym} 1540 0 0 1 {name=l26 sig_type=std_logic lab=LA_N}
C {lab_pin.sym} 1580 -30 0 0 {name=l27 sig_type=std_logic lab=vvar}
C {lab_pin.sym} 1580 0 0 0 {name=l28 sig_type=std_logic lab=vvar}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 0 0 0 {name=MF1 l=0.3u w=0.70u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 30 0 0 {name=l29 sig_type=std_logic lab=FSK}
C {lab_pin.sym} 1800 0 0 1 {name=l30 sig_type=std_logic lab=LA_P}
C {lab_pin.sym} 1840 -30 0 0 {name=l31 sig_type=std_logic lab=FSK}
C {lab_pin.sym} 1840 0 0 0 {name=l32 sig_type=std_logic lab=FSK}
T {0.70 x 0.3 um centres the FSK step on about 600 kHz over the corners} 1780 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MF2 l=0.3u w=0.70u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l33 sig_type=std_logic lab=FSK}
C {lab_pin.sym} -20 260 0 1 {name=l34 sig_type=std_logic lab=LA_N}
C {lab_pin.sym} 20 230 0 0 {name=l35 sig_type=std_logic lab=FSK}
C {lab_pin.sym} 20 260 0 0 {name=l36 sig_type=std_logic lab=FSK}
C {sg13g2_pr/cap_cmim.sym} 260 260 0 0 {name=CBP0 model=cap_cmim w=4.3u l=4.600u m=1 spiceprefix=X}
C {lab_pin.sym} 260 230 0 0 {name=l37 sig_type=std_logic lab=LA_P}
C {lab_pin.sym} 260 290 0 0 {name=l38 sig_type=std_logic lab=BP0}
T {binary bank, 26 MHz lsb near 2450 MHz} 220 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 260 0 0 {name=CBN0 model=cap_cmim w=4.3u l=4.600u m=1 spiceprefix=X}
C {lab_pin.sym} 520 230 0 0 {name=l39 sig_type=std_logic lab=LA_N}
C {lab_pin.sym} 520 290 0 0 {name=l40 sig_type=std_logic lab=BN0}
C {sg13g2_pr/rppd.sym} 780 260 0 0 {name=RBP0 w=0.5u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 230 0 0 {name=l41 sig_type=std_logic lab=BP0}
C {lab_pin.sym} 780 290 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {holds the switch nodes at vss, so the on switch keeps full gate drive} 740 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 260 0 0 {name=RBN0 w=0.5u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 230 0 0 {name=l43 sig_type=std_logic lab=BN0}
C {lab_pin.sym} 1040 290 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 260 0 0 {name=MB0 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 230 0 0 {name=l45 sig_type=std_logic lab=BP0}
C {lab_pin.sym} 1280 260 0 1 {name=l46 sig_type=std_logic lab=B0}
C {lab_pin.sym} 1320 290 0 0 {name=l47 sig_type=std_logic lab=BN0}
C {lab_pin.sym} 1320 260 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1560 260 0 0 {name=CBP1 model=cap_cmim w=4.3u l=9.200u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 230 0 0 {name=l49 sig_type=std_logic lab=LA_P}
C {lab_pin.sym} 1560 290 0 0 {name=l50 sig_type=std_logic lab=BP1}
C {sg13g2_pr/cap_cmim.sym} 1820 260 0 0 {name=CBN1 model=cap_cmim w=4.3u l=9.200u m=1 spiceprefix=X}
C {lab_pin.sym} 1820 230 0 0 {name=l51 sig_type=std_logic lab=LA_N}
C {lab_pin.sym} 1820 290 0 0 {name=l52 sig_type=std_logic lab=BN1}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=RBP1 w=0.5u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 490 0 0 {name=l53 sig_type=std_logic lab=BP1}
C {lab_pin.sym} 0 550 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 260 520 0 0 {name=RBN1 w=0.5u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 490 0 0 {name=l55 sig_type=std_logic lab=BN1}
C {lab_pin.sym} 260 550 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 520 0 0 {name=MB1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 490 0 0 {name=l57 sig_type=std_logic lab=BP1}
C {lab_pin.sym} 500 520 0 1 {name=l58 sig_type=std_logic lab=B1}
C {lab_pin.sym} 540 550 0 0 {name=l59 sig_type=std_logic lab=BN1}
C {lab_pin.sym} 540 520 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 780 520 0 0 {name=CBP2 model=cap_cmim w=4.3u l=18.400u m=1 spiceprefix=X}
C {lab_pin.sym} 780 490 0 0 {name=l61 sig_type=std_logic lab=LA_P}
C {lab_pin.sym} 780 550 0 0 {name=l62 sig_type=std_logic lab=BP2}
C {sg13g2_pr/cap_cmim.sym} 1040 520 0 0 {name=CBN2 model=cap_cmim w=4.3u l=18.400u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 490 0 0 {name=l63 sig_type=std_logic lab=LA_N}
C {lab_pin.sym} 1040 550 0 0 {name=l64 sig_type=std_logic lab=BN2}
C {sg13g2_pr/rppd.sym} 1300 520 0 0 {name=RBP2 w=0.5u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 490 0 0 {name=l65 sig_type=std_logic lab=BP2}
C {lab_pin.sym} 1300 550 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1560 520 0 0 {name=RBN2 w=0.5u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 490 0 0 {name=l67 sig_type=std_logic lab=BN2}
C {lab_pin.sym} 1560 550 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 520 0 0 {name=MB2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 490 0 0 {name=l69 sig_type=std_logic lab=BP2}
C {lab_pin.sym} 1800 520 0 1 {name=l70 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1840 550 0 0 {name=l71 sig_type=std_logic lab=BN2}
C {lab_pin.sym} 1840 520 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 780 0 0 {name=CBP3 model=cap_cmim w=4.3u l=36.800u m=1 spiceprefix=X}
C {lab_pin.sym} 0 750 0 0 {name=l73 sig_type=std_logic lab=LA_P}
C {lab_pin.sym} 0 810 0 0 {name=l74 sig_type=std_logic lab=BP3}
C {sg13g2_pr/cap_cmim.sym} 260 780 0 0 {name=CBN3 model=cap_cmim w=4.3u l=36.800u m=1 spiceprefix=X}
C {lab_pin.sym} 260 750 0 0 {name=l75 sig_type=std_logic lab=LA_N}
C {lab_pin.sym} 260 810 0 0 {name=l76 sig_type=std_logic lab=BN3}
C {sg13g2_pr/rppd.sym} 520 780 0 0 {name=RBP3 w=0.5u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 750 0 0 {name=l77 sig_type=std_logic lab=BP3}
C {lab_pin.sym} 520 810 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 780 780 0 0 {name=RBN3 w=0.5u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 750 0 0 {name=l79 sig_type=std_logic lab=BN3}
C {lab_pin.sym} 780 810 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 780 0 0 {name=MB3 l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 750 0 0 {name=l81 sig_type=std_logic lab=BP3}
C {lab_pin.sym} 1020 780 0 1 {name=l82 sig_type=std_logic lab=B3}
C {lab_pin.sym} 1060 810 0 0 {name=l83 sig_type=std_logic lab=BN3}
C {lab_pin.sym} 1060 780 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1300 780 0 0 {name=CFIX model=cap_cmim w=14.12u l=14.12u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 750 0 0 {name=l85 sig_type=std_logic lab=LA_P}
C {lab_pin.sym} 1300 810 0 0 {name=l86 sig_type=std_logic lab=LA_N}
T {trims the tank so that 2450 MHz falls on band 7} 1260 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 780 0 0 {name=CDEC1 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 750 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1560 810 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {15 pF against the 1 nH supply at twice the carrier} 1520 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1820 780 0 0 {name=CDEC2 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 1820 750 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 810 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {capa.sym} 0 1040 0 0 {name=Cwire_LA_P m=1 value=10f}
C {lab_pin.sym} 0 1010 0 0 {name=l91 sig_type=std_logic lab=LA_P}
C {lab_pin.sym} 0 1070 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {wire load estimate} -40 1090 0 0 0.2 0.2 {}
C {capa.sym} 260 1040 0 0 {name=Cwire_LA_N m=1 value=10f}
C {lab_pin.sym} 260 1010 0 0 {name=l93 sig_type=std_logic lab=LA_N}
C {lab_pin.sym} 260 1070 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {wire load estimate} 220 1090 0 0 0.2 0.2 {}
C {capa.sym} 520 1040 0 0 {name=Cwire_VCTRL m=1 value=5f}
C {lab_pin.sym} 520 1010 0 0 {name=l95 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 520 1070 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {wire load estimate} 480 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 1040 0 0 {name=RRET w=1u l=3.6u model=rppd body=VSS spiceprefix=X b=0 m=1 value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
C {lab_pin.sym} 780 1010 0 0 {name=l97 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 780 1070 0 0 {name=l98 sig_type=std_logic lab=vvar}
T {1 kohm: the varactors' twice-carrier current returns through cret, so what hangs on the VCTRL pin moves the carrier 60 times less} 720 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1040 0 0 {name=CRET model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1010 0 0 {name=l99 sig_type=std_logic lab=vvar}
C {lab_pin.sym} 1040 1070 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {2 pF, 16 ohm at 4.9 GHz; taken out of the filter's C2, so the loop sees the same ripple pole below 80 MHz} 980 1090 0 0 0.2 0.2 {}
