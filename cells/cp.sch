v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=UP}
C {ipin.sym} -400 40 0 0 {name=p2 lab=UPB}
C {ipin.sym} -400 80 0 0 {name=p3 lab=DN}
C {ipin.sym} -400 120 0 0 {name=p4 lab=DNB}
C {ipin.sym} -400 160 0 0 {name=p5 lab=PUMP_EN}
C {ipin.sym} -400 200 0 0 {name=p6 lab=LOOP_EN}
C {ipin.sym} -400 240 0 0 {name=p7 lab=PRESET}
C {iopin.sym} -400 280 0 0 {name=p8 lab=IBIAS}
C {opin.sym} -400 320 0 0 {name=p9 lab=NBIAS}
C {iopin.sym} -400 360 0 0 {name=p10 lab=CP}
C {iopin.sym} -400 400 0 0 {name=p11 lab=VCTRL}
C {iopin.sym} -400 440 0 0 {name=p12 lab=VDD}
C {iopin.sym} -400 480 0 0 {name=p13 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=2.8u w=17u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=bgate}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=bgate}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {ibias diode, long for matching and lbuf tail} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M24 l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=bgate}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {lifts IBIAS by one vgs to bias m25} 240 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M2 l=1.5u w=85.6u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l9 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 620 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {up mirror input, 8 units of 10.7u, 40 uA, 1.5u long for output resistance} 540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M3 l=1.5u w=770.4u ng=72 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l13 sig_type=std_logic lab=upsrc}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 920 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {72 units of 10.7u, 9x m2, an even count because the units of one row pair on their drain stripes; a longer pair settles past 100 ns after LOOP_EN} 840 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M4 l=0.13u w=55u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l17 sig_type=std_logic lab=CP}
C {lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 sig_type=std_logic lab=upsrc}
C {lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {up switch, 22 mV at ss and 0.9 V} 1140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M5 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 sig_type=std_logic lab=CP}
C {lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1520 30 0 0 {name=l23 sig_type=std_logic lab=dnsw}
C {lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {down switch} 1440 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M6 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 sig_type=std_logic lab=dnsw}
C {lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=pen}
C {lab_pin.sym} 20 330 0 0 {name=l27 sig_type=std_logic lab=dnsrc}
C {lab_pin.sym} 20 300 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {pump enable, down side: the pump runs steered into vdump whenever the loop switch is closed (pen)} -60 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M7 l=2.8u w=306u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l29 sig_type=std_logic lab=dnsrc}
C {lab_pin.sym} 280 300 0 0 {name=l30 sig_type=std_logic lab=bgate}
C {lab_pin.sym} 320 330 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 300 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {36 units of the 8.5u m1 finger, 18x m1, equal to the up side} 240 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M8 l=2.8u w=34u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l33 sig_type=std_logic lab=leg}
C {lab_pin.sym} 580 300 0 0 {name=l34 sig_type=std_logic lab=bgate}
C {lab_pin.sym} 620 330 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 300 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {4 units, 2x m1 into m2, whole units of the m1 finger} 540 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=M9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l37 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 880 300 0 0 {name=l38 sig_type=std_logic lab=pen}
C {lab_pin.sym} 920 330 0 0 {name=l39 sig_type=std_logic lab=leg}
C {lab_pin.sym} 920 300 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {pump enable, up side} 840 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l41 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1180 300 0 0 {name=l42 sig_type=std_logic lab=pen}
C {lab_pin.sym} 1220 270 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 300 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {holds the up mirror off} 1140 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M11 l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l49 sig_type=std_logic lab=CP}
C {lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 20 630 0 0 {name=l51 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 20 600 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {as wide as m12, so the two halves carry the pump current alike over 0.7 to 0.9 V} -60 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=M12 l=0.13u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 0 {name=l53 sig_type=std_logic lab=CP}
C {lab_pin.sym} 280 600 0 0 {name=l54 sig_type=std_logic lab=pgate_sw}
C {lab_pin.sym} 320 570 0 0 {name=l55 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 320 600 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {loop switch p, 150 ohm at ss 0 C} 240 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=M13 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 0 {name=l57 sig_type=std_logic lab=LOOP_ENB}
C {lab_pin.sym} 580 600 0 0 {name=l58 sig_type=std_logic lab=LOOP_EN}
C {lab_pin.sym} 620 570 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 600 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=M14 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l61 sig_type=std_logic lab=LOOP_ENB}
C {lab_pin.sym} 880 600 0 0 {name=l62 sig_type=std_logic lab=LOOP_EN}
C {lab_pin.sym} 920 630 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 600 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 1200 600 0 0 {name=R3 w=0.5u l=700u model=rhigh body=VSS spiceprefix=X b=0 m=1 value="expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )"}
C {lab_pin.sym} 1200 570 0 0 {name=l65 sig_type=std_logic lab=LOOP_EN}
C {lab_pin.sym} 1200 630 0 0 {name=l66 sig_type=std_logic lab=ngate}
T {2 Mohm: the n gate ramps over about 100 ns, so the switch's charge reaches C1 through r1 as it lets go} 1140 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 600 0 0 {name=R4 w=0.5u l=700u model=rhigh body=VSS spiceprefix=X b=0 m=1 value="expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )"}
C {lab_pin.sym} 1500 570 0 0 {name=l67 sig_type=std_logic lab=LOOP_ENB}
C {lab_pin.sym} 1500 630 0 0 {name=l68 sig_type=std_logic lab=pgate_sw}
T {2 Mohm, as r3} 1440 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M15 l=2.8u w=17u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l69 sig_type=std_logic lab=vleg}
C {lab_pin.sym} -20 900 0 0 {name=l70 sig_type=std_logic lab=bgate}
C {lab_pin.sym} 20 930 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 900 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {1x m1 for vmid} -60 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=M25 l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l73 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 280 900 0 0 {name=l74 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 320 930 0 0 {name=l75 sig_type=std_logic lab=vleg}
C {lab_pin.sym} 320 900 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {copy of m24, holds m15 drain at the m1 vgs} 240 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=M16 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l77 sig_type=std_logic lab=vgate}
C {lab_pin.sym} 580 900 0 0 {name=l78 sig_type=std_logic lab=PRESET}
C {lab_pin.sym} 620 930 0 0 {name=l79 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 620 900 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 900 0 0 {name=M17 l=4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 930 0 0 {name=l81 sig_type=std_logic lab=vgate}
C {lab_pin.sym} 880 900 0 0 {name=l82 sig_type=std_logic lab=vgate}
C {lab_pin.sym} 920 870 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 900 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {4u fingers as in m18, 4u long against their vds difference} 840 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=M18 l=4u w=160u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l85 sig_type=std_logic lab=CP}
C {lab_pin.sym} 1180 900 0 0 {name=l86 sig_type=std_logic lab=vgate}
C {lab_pin.sym} 1220 870 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 900 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {10x ibias into r1} 1140 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 900 0 0 {name=M19 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 930 0 0 {name=l89 sig_type=std_logic lab=vgate}
C {lab_pin.sym} 1480 900 0 0 {name=l90 sig_type=std_logic lab=PRESET}
C {lab_pin.sym} 1520 870 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 900 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {stops m18 within a few ns of PRESET falling} 1440 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M20 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l93 sig_type=std_logic lab=vbot}
C {lab_pin.sym} -20 1200 0 0 {name=l94 sig_type=std_logic lab=preset_slow}
C {lab_pin.sym} 20 1230 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1200 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {a few ohm, counted in r1} -60 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1200 0 0 {name=R6 w=0.5u l=140u model=rppd body=VSS spiceprefix=X b=0 m=1 value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
C {lab_pin.sym} 300 1170 0 0 {name=l97 sig_type=std_logic lab=PRESET}
C {lab_pin.sym} 300 1230 0 0 {name=l98 sig_type=std_logic lab=preset_slow}
T {72 kohm lets r1 go as m18 stops, since an earlier release leaves m18 current on VCTRL and a later one drains VCTRL through r1} 240 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=M21 l=0.13u w=27.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1230 0 0 {name=l99 sig_type=std_logic lab=CP}
C {lab_pin.sym} 580 1200 0 0 {name=l100 sig_type=std_logic lab=UP}
C {lab_pin.sym} 620 1170 0 0 {name=l101 sig_type=std_logic lab=CP}
C {lab_pin.sym} 620 1200 0 0 {name=l102 sig_type=std_logic lab=VDD}
T {half of m4, as m22 is half of m5} 540 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=M22 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=l103 sig_type=std_logic lab=CP}
C {lab_pin.sym} 880 1200 0 0 {name=l104 sig_type=std_logic lab=DNB}
C {lab_pin.sym} 920 1230 0 0 {name=l105 sig_type=std_logic lab=CP}
C {lab_pin.sym} 920 1200 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {half of m5} 840 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1200 0 0 {name=R1 w=1u l=15.35u model=rppd body=VSS spiceprefix=X b=0 m=1 value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
C {lab_pin.sym} 1200 1170 0 0 {name=l107 sig_type=std_logic lab=CP}
C {lab_pin.sym} 1200 1230 0 0 {name=l108 sig_type=std_logic lab=vbot}
T {4 kohm with m20, same kind as the ibias reference} 1140 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1200 0 0 {name=R2 w=0.5u l=5u model=rppd body=VSS spiceprefix=X b=0 m=1 value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
C {lab_pin.sym} 1500 1170 0 0 {name=l109 sig_type=std_logic lab=bgate}
C {lab_pin.sym} 1500 1230 0 0 {name=l110 sig_type=std_logic lab=NBIAS}
T {keeps pump gate kicks off the lbuf tail} 1440 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=M4d l=0.13u w=55u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1830 0 0 {name=l1001 sig_type=std_logic lab=vdump}
C {lab_pin.sym} -20 1800 0 0 {name=l1002 sig_type=std_logic lab=UP}
C {lab_pin.sym} 20 1770 0 0 {name=l1003 sig_type=std_logic lab=upsrc}
C {lab_pin.sym} 20 1800 0 0 {name=l1004 sig_type=std_logic lab=VDD}
T {steers the up current into vdump between pulses, same size as m4 so upsrc does not move} -60 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1800 0 0 {name=M5d l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1770 0 0 {name=l1005 sig_type=std_logic lab=vdump}
C {lab_pin.sym} 280 1800 0 0 {name=l1006 sig_type=std_logic lab=DNB}
C {lab_pin.sym} 320 1830 0 0 {name=l1007 sig_type=std_logic lab=dnsw}
C {lab_pin.sym} 320 1800 0 0 {name=l1008 sig_type=std_logic lab=VSS}
T {steers the down current from vdump between pulses, same size as m5} 240 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1800 0 0 {name=Mf1 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1770 0 0 {name=l1009 sig_type=std_logic lab=fd}
C {lab_pin.sym} 580 1800 0 0 {name=l1010 sig_type=std_logic lab=fin}
C {lab_pin.sym} 620 1830 0 0 {name=l1011 sig_type=std_logic lab=ftail}
C {lab_pin.sym} 620 1800 0 0 {name=l1012 sig_type=std_logic lab=VSS}
T {dump follower input, from CP through rf, so nothing is added on VCTRL} 540 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1800 0 0 {name=Mf2 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1770 0 0 {name=l1013 sig_type=std_logic lab=vdump}
C {lab_pin.sym} 880 1800 0 0 {name=l1014 sig_type=std_logic lab=vdump}
C {lab_pin.sym} 920 1830 0 0 {name=l1015 sig_type=std_logic lab=ftail}
C {lab_pin.sym} 920 1800 0 0 {name=l1016 sig_type=std_logic lab=VSS}
T {unity feedback, wide pair for a small offset at the steered mismatch current} 840 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=Mf3 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1830 0 0 {name=l1017 sig_type=std_logic lab=fd}
C {lab_pin.sym} 1180 1800 0 0 {name=l1018 sig_type=std_logic lab=fd}
C {lab_pin.sym} 1220 1770 0 0 {name=l1019 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1800 0 0 {name=l1020 sig_type=std_logic lab=VDD}
T {follower mirror diode} 1140 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1800 0 0 {name=Mf4 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1830 0 0 {name=l1021 sig_type=std_logic lab=vdump}
C {lab_pin.sym} 1480 1800 0 0 {name=l1022 sig_type=std_logic lab=fd}
C {lab_pin.sym} 1520 1770 0 0 {name=l1023 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 1800 0 0 {name=l1024 sig_type=std_logic lab=VDD}
T {follower mirror output} 1440 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=Mf6 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l1025 sig_type=std_logic lab=ftail}
C {lab_pin.sym} -20 2100 0 0 {name=l1026 sig_type=std_logic lab=pen}
C {lab_pin.sym} 20 2130 0 0 {name=l1027 sig_type=std_logic lab=fsw}
C {lab_pin.sym} 20 2100 0 0 {name=l1028 sig_type=std_logic lab=VSS}
T {follower on with the pump from SETTLE, so vdump sits at VMID when the pfd starts} -60 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2100 0 0 {name=Mf5 l=2.8u w=68u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2070 0 0 {name=l1029 sig_type=std_logic lab=fsw}
C {lab_pin.sym} 280 2100 0 0 {name=l1030 sig_type=std_logic lab=bgate}
C {lab_pin.sym} 320 2130 0 0 {name=l1031 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 2100 0 0 {name=l1032 sig_type=std_logic lab=VSS}
T {4x m1, 80 uA tail: sinks or sources the steered mismatch} 240 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 2100 0 0 {name=Cd model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
C {lab_pin.sym} 600 2070 0 0 {name=l1033 sig_type=std_logic lab=vdump}
C {lab_pin.sym} 600 2130 0 0 {name=l1034 sig_type=std_logic lab=VSS}
T {4 pF: holds vdump while the two pairs steer at different times} 540 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 2100 0 0 {name=Rf w=0.5u l=68u model=rhigh body=VSS spiceprefix=X b=0 m=1 value="expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )"}
C {lab_pin.sym} 900 2070 0 0 {name=l1100 sig_type=std_logic lab=CP}
C {lab_pin.sym} 900 2130 0 0 {name=l1101 sig_type=std_logic lab=fin}
T {200 kohm: with the mf1 gate, 14 ns, slows the follower's kick onto CP when vdump moves} 840 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 2100 0 0 {name=Rpen w=0.5u l=34u model=rhigh body=VSS spiceprefix=X b=0 m=1 value="expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )"}
C {lab_pin.sym} 1200 2070 0 0 {name=l1102 sig_type=std_logic lab=PUMP_EN}
C {lab_pin.sym} 1200 2130 0 0 {name=l1103 sig_type=std_logic lab=pen}
T {100 kohm into the enable gates} 1140 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 2100 0 0 {name=Cpen model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 2070 0 0 {name=l1104 sig_type=std_logic lab=pen}
C {lab_pin.sym} 1500 2130 0 0 {name=l1105 sig_type=std_logic lab=VSS}
T {1 pF with rpen, 100 ns: PUMP_EN falls with DIV_EN, after the switch has let go and lbuf holds CP, so the pump's stop never reaches VCTRL} 1440 2160 0 0 0.2 0.2 {}
