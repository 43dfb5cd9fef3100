v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 40 0 0 {name=p2 lab=INN}
C {opin.sym} -400 80 0 0 {name=p3 lab=OUT}
C {ipin.sym} -400 120 0 0 {name=p4 lab=EN}
C {ipin.sym} -400 160 0 0 {name=p5 lab=NBIAS}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=mirror}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {thick oxide on VCTRL: thin gates tunnel pA; wide for low vgs at 0.7 V} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=M2 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=core}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=INN}
C {lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M3 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l9 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 620 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {short, keeps the mirror pole above 3x ugf} 540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M4 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l13 sig_type=std_logic lab=core}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 920 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M5 l=2.8u w=4.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {always on: m1 keeps its bias, so EN does not kick INP} 1140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l21 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1520 -30 0 0 {name=l23 sig_type=std_logic lab=core}
C {lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {output switch, opens the buffer from CP} 1440 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l25 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 270 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 300 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l29 sig_type=std_logic lab=enb}
C {lab_pin.sym} 280 300 0 0 {name=l30 sig_type=std_logic lab=EN}
C {lab_pin.sym} 320 330 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 300 0 0 {name=l32 sig_type=std_logic lab=VSS}
