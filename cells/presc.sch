v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=IN_P}
C {iopin.sym} -300 40 0 0 {name=p2 lab=IN_N}
C {ipin.sym} -300 80 0 0 {name=p3 lab=EN}
C {opin.sym} -300 120 0 0 {name=p4 lab=OUT}
C {iopin.sym} -300 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 200 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CTP model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=IN_P}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=GP}
T {2 x 2 um tap, the smallest that still divides 3 GHz at ss, 1.14 V, 0 C} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 0 0 0 {name=CTN model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l3 sig_type=std_logic lab=IN_N}
C {lab_pin.sym} 260 30 0 0 {name=l4 sig_type=std_logic lab=GN}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=CSP model=cap_cmim w=2.4u l=2.4u m=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 sig_type=std_logic lab=GP}
C {lab_pin.sym} 520 30 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {fixed swamp, so the input gets about 0.3 of the tank swing} 480 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 0 0 0 {name=CSN model=cap_cmim w=2.4u l=2.4u m=1 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 0 {name=l7 sig_type=std_logic lab=GN}
C {lab_pin.sym} 780 30 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MCP l=0.3u w=0.38u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l9 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1020 0 0 1 {name=l10 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1060 30 0 0 {name=l11 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1060 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {inverted only while EN is low; sized on the gating bench under the full tank swing, not on the small-signal deck} 1000 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MCN l=0.3u w=0.29u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l13 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1280 0 0 1 {name=l14 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1320 30 0 0 {name=l15 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1320 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {smaller than mcp, as the n side changes less} 1260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MIN1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l17 sig_type=std_logic lab=A}
C {lab_pin.sym} 1540 0 0 1 {name=l18 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1580 30 0 0 {name=l19 sig_type=std_logic lab=VSSP}
C {lab_pin.sym} 1580 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {resistor-loaded input, so its change on gating barely follows the corner} 1520 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1820 0 0 0 {name=RLA w=0.5u l=9.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 30 0 0 {name=l22 sig_type=std_logic lab=A}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=RFP w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 0 {name=l23 sig_type=std_logic lab=A}
C {lab_pin.sym} 0 290 0 0 {name=l24 sig_type=std_logic lab=GP}
T {self-bias, far above the input reactance} -40 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 260 0 0 {name=MIN2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l25 sig_type=std_logic lab=C}
C {lab_pin.sym} 240 260 0 1 {name=l26 sig_type=std_logic lab=GN}
C {lab_pin.sym} 280 290 0 0 {name=l27 sig_type=std_logic lab=VSSP}
C {lab_pin.sym} 280 260 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 260 0 0 {name=M2N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l29 sig_type=std_logic lab=C}
C {lab_pin.sym} 500 260 0 1 {name=l30 sig_type=std_logic lab=A}
C {lab_pin.sym} 540 290 0 0 {name=l31 sig_type=std_logic lab=VSSP}
C {lab_pin.sym} 540 260 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {adds the inverted p side onto the n side} 480 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 260 0 0 {name=RLC w=0.5u l=4.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 230 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 290 0 0 {name=l34 sig_type=std_logic lab=C}
T {half of rla, as it carries both currents} 740 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 260 0 0 {name=RFN w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 230 0 0 {name=l35 sig_type=std_logic lab=C}
C {lab_pin.sym} 1040 290 0 0 {name=l36 sig_type=std_logic lab=GN}
C {sg13g2_pr/cap_cmim.sym} 1300 260 0 0 {name=CC model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 230 0 0 {name=l37 sig_type=std_logic lab=C}
C {lab_pin.sym} 1300 290 0 0 {name=l38 sig_type=std_logic lab=E}
T {ac coupling, since c sits at vgs and not at the inverter threshold} 1260 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 260 0 0 {name=M3P l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 290 0 0 {name=l39 sig_type=std_logic lab=D}
C {lab_pin.sym} 1540 260 0 1 {name=l40 sig_type=std_logic lab=E}
C {lab_pin.sym} 1580 230 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 260 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 260 0 0 {name=M3N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 230 0 0 {name=l43 sig_type=std_logic lab=D}
C {lab_pin.sym} 1800 260 0 1 {name=l44 sig_type=std_logic lab=E}
C {lab_pin.sym} 1840 290 0 0 {name=l45 sig_type=std_logic lab=VSSP}
C {lab_pin.sym} 1840 260 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=RFD w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 490 0 0 {name=l47 sig_type=std_logic lab=D}
C {lab_pin.sym} 0 550 0 0 {name=l48 sig_type=std_logic lab=E}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 520 0 0 {name=M5P0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 550 0 0 {name=l49 sig_type=std_logic lab=F0}
C {lab_pin.sym} 240 520 0 1 {name=l50 sig_type=std_logic lab=D}
C {lab_pin.sym} 280 490 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 520 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {extra stage for full swing at ss, 0 C, 3 GHz} 220 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 520 0 0 {name=M5N0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 490 0 0 {name=l53 sig_type=std_logic lab=F0}
C {lab_pin.sym} 500 520 0 1 {name=l54 sig_type=std_logic lab=D}
C {lab_pin.sym} 540 550 0 0 {name=l55 sig_type=std_logic lab=VSSP}
C {lab_pin.sym} 540 520 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 520 0 0 {name=M4P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 550 0 0 {name=l57 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 760 520 0 1 {name=l58 sig_type=std_logic lab=F0}
C {lab_pin.sym} 800 490 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 520 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 520 0 0 {name=M4N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 490 0 0 {name=l61 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1020 520 0 1 {name=l62 sig_type=std_logic lab=F0}
C {lab_pin.sym} 1060 550 0 0 {name=l63 sig_type=std_logic lab=VSSP}
C {lab_pin.sym} 1060 520 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 520 0 0 {name=MT1A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 550 0 0 {name=l65 sig_type=std_logic lab=S1_1}
C {lab_pin.sym} 1280 520 0 1 {name=l66 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 1320 490 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 520 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {tspc stage 1} 1260 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 520 0 0 {name=MT1B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 550 0 0 {name=l69 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1540 520 0 1 {name=l70 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1580 490 0 0 {name=l71 sig_type=std_logic lab=S1_1}
C {lab_pin.sym} 1580 520 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 520 0 0 {name=MT1C l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 490 0 0 {name=l73 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1800 520 0 1 {name=l74 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 1840 550 0 0 {name=l75 sig_type=std_logic lab=VSSP}
C {lab_pin.sym} 1840 520 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MT1D l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l77 sig_type=std_logic lab=Y1}
C {lab_pin.sym} -20 780 0 1 {name=l78 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 750 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 780 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 780 0 0 {name=MT1E l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 750 0 0 {name=l81 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 240 780 0 1 {name=l82 sig_type=std_logic lab=X1}
C {lab_pin.sym} 280 810 0 0 {name=l83 sig_type=std_logic lab=S2_1}
C {lab_pin.sym} 280 780 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 780 0 0 {name=MT1F l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 750 0 0 {name=l85 sig_type=std_logic lab=S2_1}
C {lab_pin.sym} 500 780 0 1 {name=l86 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 540 810 0 0 {name=l87 sig_type=std_logic lab=VSSP}
C {lab_pin.sym} 540 780 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 780 0 0 {name=MT1G l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 810 0 0 {name=l89 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 760 780 0 1 {name=l90 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 800 750 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 780 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 780 0 0 {name=MT1H l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 750 0 0 {name=l93 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 1020 780 0 1 {name=l94 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1060 810 0 0 {name=l95 sig_type=std_logic lab=S3_1}
C {lab_pin.sym} 1060 780 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 780 0 0 {name=MT1I l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 750 0 0 {name=l97 sig_type=std_logic lab=S3_1}
C {lab_pin.sym} 1280 780 0 1 {name=l98 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 1320 810 0 0 {name=l99 sig_type=std_logic lab=VSSP}
C {lab_pin.sym} 1320 780 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 780 0 0 {name=MT2A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 810 0 0 {name=l101 sig_type=std_logic lab=S1_2}
C {lab_pin.sym} 1540 780 0 1 {name=l102 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 1580 750 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 780 0 0 {name=l104 sig_type=std_logic lab=VDD}
T {tspc stage 2} 1520 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 780 0 0 {name=MT2B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 810 0 0 {name=l105 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1800 780 0 1 {name=l106 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 1840 750 0 0 {name=l107 sig_type=std_logic lab=S1_2}
C {lab_pin.sym} 1840 780 0 0 {name=l108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MT2C l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l109 sig_type=std_logic lab=X2}
C {lab_pin.sym} -20 1040 0 1 {name=l110 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 20 1070 0 0 {name=l111 sig_type=std_logic lab=VSSP}
C {lab_pin.sym} 20 1040 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1040 0 0 {name=MT2D l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1070 0 0 {name=l113 sig_type=std_logic lab=Y2}
C {lab_pin.sym} 240 1040 0 1 {name=l114 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 280 1010 0 0 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 1040 0 0 {name=l116 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1040 0 0 {name=MT2E l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1010 0 0 {name=l117 sig_type=std_logic lab=Y2}
C {lab_pin.sym} 500 1040 0 1 {name=l118 sig_type=std_logic lab=X2}
C {lab_pin.sym} 540 1070 0 0 {name=l119 sig_type=std_logic lab=S2_2}
C {lab_pin.sym} 540 1040 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1040 0 0 {name=MT2F l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1010 0 0 {name=l121 sig_type=std_logic lab=S2_2}
C {lab_pin.sym} 760 1040 0 1 {name=l122 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 800 1070 0 0 {name=l123 sig_type=std_logic lab=VSSP}
C {lab_pin.sym} 800 1040 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1040 0 0 {name=MT2G l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1070 0 0 {name=l125 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 1020 1040 0 1 {name=l126 sig_type=std_logic lab=Y2}
C {lab_pin.sym} 1060 1010 0 0 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 1040 0 0 {name=l128 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1040 0 0 {name=MT2H l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1010 0 0 {name=l129 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 1280 1040 0 1 {name=l130 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 1320 1070 0 0 {name=l131 sig_type=std_logic lab=S3_2}
C {lab_pin.sym} 1320 1040 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1040 0 0 {name=MT2I l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1010 0 0 {name=l133 sig_type=std_logic lab=S3_2}
C {lab_pin.sym} 1540 1040 0 1 {name=l134 sig_type=std_logic lab=Y2}
C {lab_pin.sym} 1580 1070 0 0 {name=l135 sig_type=std_logic lab=VSSP}
C {lab_pin.sym} 1580 1040 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1040 0 0 {name=MOP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1070 0 0 {name=l137 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1800 1040 0 1 {name=l138 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 1840 1010 0 0 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1840 1040 0 0 {name=l140 sig_type=std_logic lab=VDD}
T {output driver on vss, so out stays low while disabled} 1780 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MON l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l141 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 1300 0 1 {name=l142 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 20 1330 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1300 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1300 0 0 {name=MPU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1330 0 0 {name=l145 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 240 1300 0 1 {name=l146 sig_type=std_logic lab=EN}
C {lab_pin.sym} 280 1270 0 0 {name=l147 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 1300 0 0 {name=l148 sig_type=std_logic lab=VDD}
T {holds q2 high and out low while disabled} 220 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1300 0 0 {name=MEN l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1270 0 0 {name=l149 sig_type=std_logic lab=VSSP}
C {lab_pin.sym} 500 1300 0 1 {name=l150 sig_type=std_logic lab=EN}
C {lab_pin.sym} 540 1330 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 1300 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {footer, cuts every path but the output driver} 480 1350 0 0 0.2 0.2 {}
C {capa.sym} 780 1300 0 0 {name=Cwire_GP m=1 value=1f}
C {lab_pin.sym} 780 1270 0 0 {name=l153 sig_type=std_logic lab=GP}
C {lab_pin.sym} 780 1330 0 0 {name=l154 sig_type=std_logic lab=VSS}
T {wire load estimate} 740 1350 0 0 0.2 0.2 {}
C {capa.sym} 1040 1300 0 0 {name=Cwire_GN m=1 value=1f}
C {lab_pin.sym} 1040 1270 0 0 {name=l155 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1040 1330 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {wire load estimate} 1000 1350 0 0 0.2 0.2 {}
C {capa.sym} 1300 1300 0 0 {name=Cwire_A m=1 value=1f}
C {lab_pin.sym} 1300 1270 0 0 {name=l157 sig_type=std_logic lab=A}
C {lab_pin.sym} 1300 1330 0 0 {name=l158 sig_type=std_logic lab=VSS}
T {wire load estimate} 1260 1350 0 0 0.2 0.2 {}
C {capa.sym} 1560 1300 0 0 {name=Cwire_C m=1 value=1f}
C {lab_pin.sym} 1560 1270 0 0 {name=l159 sig_type=std_logic lab=C}
C {lab_pin.sym} 1560 1330 0 0 {name=l160 sig_type=std_logic lab=VSS}
T {wire load estimate} 1520 1350 0 0 0.2 0.2 {}
C {capa.sym} 1820 1300 0 0 {name=Cwire_CLK m=1 value=2f}
C {lab_pin.sym} 1820 1270 0 0 {name=l161 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1820 1330 0 0 {name=l162 sig_type=std_logic lab=VSS}
T {wire load estimate} 1780 1350 0 0 0.2 0.2 {}
C {capa.sym} 0 1560 0 0 {name=Cwire_Q1 m=1 value=2f}
C {lab_pin.sym} 0 1530 0 0 {name=l163 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 0 1590 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {wire load estimate} -40 1610 0 0 0.2 0.2 {}
