v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=REF}
C {ipin.sym} -400 40 0 0 {name=p2 lab=DIV}
C {ipin.sym} -400 80 0 0 {name=p3 lab=EN}
C {opin.sym} -400 120 0 0 {name=p4 lab=UP}
C {opin.sym} -400 160 0 0 {name=p5 lab=UPB}
C {opin.sym} -400 200 0 0 {name=p6 lab=DN}
C {opin.sym} -400 240 0 0 {name=p7 lab=DNB}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 320 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mup_pre1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=up_n1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {series with the clock pmos, so a stays low after reset} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=Mup_pre2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l5 sig_type=std_logic lab=up_a}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=REF}
C {lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=up_n1}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=Mup_clr l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=up_a}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=rst}
C {lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {1u clear and 2u hold end the reset fast} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=Mup_hold l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l13 sig_type=std_logic lab=up_b}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=up_a}
C {lab_pin.sym} 920 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=Mup_eval1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=up_b}
C {lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=up_n2}
C {lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {2x evaluate stack for a fast set} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=Mup_eval2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 sig_type=std_logic lab=up_n2}
C {lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=up_a}
C {lab_pin.sym} 1520 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=Mup_inv1p l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l25 sig_type=std_logic lab=up_c}
C {lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=up_b}
C {lab_pin.sym} 20 170 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=Mup_inv1n l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l29 sig_type=std_logic lab=up_c}
C {lab_pin.sym} 280 200 0 0 {name=l30 sig_type=std_logic lab=up_b}
C {lab_pin.sym} 320 230 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 200 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=Mup_inv2p l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l33 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 580 200 0 0 {name=l34 sig_type=std_logic lab=up_q}
C {lab_pin.sym} 620 170 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 200 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=Mup_inv2n l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l37 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 880 200 0 0 {name=l38 sig_type=std_logic lab=up_q}
C {lab_pin.sym} 920 230 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 200 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {drives m5d and m22 of cp (about 30 fF)} 840 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=Mup_tgn l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l41 sig_type=std_logic lab=UP}
C {lab_pin.sym} 1180 200 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 230 0 0 {name=l43 sig_type=std_logic lab=up_q}
C {lab_pin.sym} 1220 200 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {pass gate, delay matched to the upb inverter, drives m5 of cp (about 20 fF)} 1140 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=Mup_tgp l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 230 0 0 {name=l45 sig_type=std_logic lab=UP}
C {lab_pin.sym} 1480 200 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 170 0 0 {name=l47 sig_type=std_logic lab=up_q}
C {lab_pin.sym} 1520 200 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=Mdn_pre1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l49 sig_type=std_logic lab=dn_n1}
C {lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 370 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 400 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=Mdn_pre2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 430 0 0 {name=l53 sig_type=std_logic lab=dn_a}
C {lab_pin.sym} 280 400 0 0 {name=l54 sig_type=std_logic lab=DIV}
C {lab_pin.sym} 320 370 0 0 {name=l55 sig_type=std_logic lab=dn_n1}
C {lab_pin.sym} 320 400 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=Mdn_clr l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l57 sig_type=std_logic lab=dn_a}
C {lab_pin.sym} 580 400 0 0 {name=l58 sig_type=std_logic lab=rst}
C {lab_pin.sym} 620 430 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 400 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=Mdn_hold l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 430 0 0 {name=l61 sig_type=std_logic lab=dn_b}
C {lab_pin.sym} 880 400 0 0 {name=l62 sig_type=std_logic lab=dn_a}
C {lab_pin.sym} 920 370 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 400 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=Mdn_eval1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l65 sig_type=std_logic lab=dn_b}
C {lab_pin.sym} 1180 400 0 0 {name=l66 sig_type=std_logic lab=DIV}
C {lab_pin.sym} 1220 430 0 0 {name=l67 sig_type=std_logic lab=dn_n2}
C {lab_pin.sym} 1220 400 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=Mdn_eval2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l69 sig_type=std_logic lab=dn_n2}
C {lab_pin.sym} 1480 400 0 0 {name=l70 sig_type=std_logic lab=dn_a}
C {lab_pin.sym} 1520 430 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 400 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=Mdn_inv1p l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l73 sig_type=std_logic lab=dn_c}
C {lab_pin.sym} -20 600 0 0 {name=l74 sig_type=std_logic lab=dn_b}
C {lab_pin.sym} 20 570 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 600 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=Mdn_inv1n l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l77 sig_type=std_logic lab=dn_c}
C {lab_pin.sym} 280 600 0 0 {name=l78 sig_type=std_logic lab=dn_b}
C {lab_pin.sym} 320 630 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 600 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=Mdn_inv2p l=0.13u w=30u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 0 {name=l81 sig_type=std_logic lab=DNB}
C {lab_pin.sym} 580 600 0 0 {name=l82 sig_type=std_logic lab=dn_q}
C {lab_pin.sym} 620 570 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 600 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=Mdn_inv2n l=0.13u w=15u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l85 sig_type=std_logic lab=DNB}
C {lab_pin.sym} 880 600 0 0 {name=l86 sig_type=std_logic lab=dn_q}
C {lab_pin.sym} 920 630 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 600 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=Mdn_tgn l=0.13u w=15u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l89 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1180 600 0 0 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 630 0 0 {name=l91 sig_type=std_logic lab=dn_q}
C {lab_pin.sym} 1220 600 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=Mdn_tgp l=0.13u w=30u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 630 0 0 {name=l93 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1480 600 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 570 0 0 {name=l95 sig_type=std_logic lab=dn_q}
C {lab_pin.sym} 1520 600 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=Mrst_upb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l97 sig_type=std_logic lab=rst_m}
C {lab_pin.sym} -20 800 0 0 {name=l98 sig_type=std_logic lab=up_b}
C {lab_pin.sym} 20 770 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 800 0 0 {name=l100 sig_type=std_logic lab=VDD}
T {oai from the b nodes, about 200 ps reset pulse at tt} -60 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=Mrst_dnb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 830 0 0 {name=l101 sig_type=std_logic lab=rst}
C {lab_pin.sym} 280 800 0 0 {name=l102 sig_type=std_logic lab=dn_b}
C {lab_pin.sym} 320 770 0 0 {name=l103 sig_type=std_logic lab=rst_m}
C {lab_pin.sym} 320 800 0 0 {name=l104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=Mrst_en l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 830 0 0 {name=l105 sig_type=std_logic lab=rst}
C {lab_pin.sym} 580 800 0 0 {name=l106 sig_type=std_logic lab=EN}
C {lab_pin.sym} 620 770 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 800 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {en low holds both flip-flops in reset} 540 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=Mrst_en_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l109 sig_type=std_logic lab=rst}
C {lab_pin.sym} 880 800 0 0 {name=l110 sig_type=std_logic lab=EN}
C {lab_pin.sym} 920 830 0 0 {name=l111 sig_type=std_logic lab=rst_x}
C {lab_pin.sym} 920 800 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=Mrst_upb_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l113 sig_type=std_logic lab=rst_x}
C {lab_pin.sym} 1180 800 0 0 {name=l114 sig_type=std_logic lab=up_b}
C {lab_pin.sym} 1220 830 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 800 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=Mrst_dnb_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 0 {name=l117 sig_type=std_logic lab=rst_x}
C {lab_pin.sym} 1480 800 0 0 {name=l118 sig_type=std_logic lab=dn_b}
C {lab_pin.sym} 1520 830 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 800 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=Mup_inv3p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 0 {name=l2001 sig_type=std_logic lab=up_d}
C {lab_pin.sym} -20 1100 0 0 {name=l2002 sig_type=std_logic lab=up_c}
C {lab_pin.sym} 20 1070 0 0 {name=l2003 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1100 0 0 {name=l2004 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1100 0 0 {name=Mup_inv3n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1070 0 0 {name=l2005 sig_type=std_logic lab=up_d}
C {lab_pin.sym} 280 1100 0 0 {name=l2006 sig_type=std_logic lab=up_c}
C {lab_pin.sym} 320 1130 0 0 {name=l2007 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1100 0 0 {name=l2008 sig_type=std_logic lab=VSS}
T {taper from the 1.5 um first inverter} -60 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1100 0 0 {name=Mup_inv4p l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1130 0 0 {name=l2009 sig_type=std_logic lab=up_q}
C {lab_pin.sym} 580 1100 0 0 {name=l2010 sig_type=std_logic lab=up_d}
C {lab_pin.sym} 620 1070 0 0 {name=l2011 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1100 0 0 {name=l2012 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1100 0 0 {name=Mup_inv4n l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1070 0 0 {name=l2013 sig_type=std_logic lab=up_q}
C {lab_pin.sym} 880 1100 0 0 {name=l2014 sig_type=std_logic lab=up_d}
C {lab_pin.sym} 920 1130 0 0 {name=l2015 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1100 0 0 {name=l2016 sig_type=std_logic lab=VSS}
T {drives the upb inverter and the pass gate} 540 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=Mdn_inv3p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 0 {name=l2017 sig_type=std_logic lab=dn_d}
C {lab_pin.sym} -20 1400 0 0 {name=l2018 sig_type=std_logic lab=dn_c}
C {lab_pin.sym} 20 1370 0 0 {name=l2019 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1400 0 0 {name=l2020 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1400 0 0 {name=Mdn_inv3n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1370 0 0 {name=l2021 sig_type=std_logic lab=dn_d}
C {lab_pin.sym} 280 1400 0 0 {name=l2022 sig_type=std_logic lab=dn_c}
C {lab_pin.sym} 320 1430 0 0 {name=l2023 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1400 0 0 {name=l2024 sig_type=std_logic lab=VSS}
T {taper for the heavy down-side load} -60 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1400 0 0 {name=Mdn_inv4p l=0.13u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1430 0 0 {name=l2025 sig_type=std_logic lab=dn_q}
C {lab_pin.sym} 580 1400 0 0 {name=l2026 sig_type=std_logic lab=dn_d}
C {lab_pin.sym} 620 1370 0 0 {name=l2027 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1400 0 0 {name=l2028 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1400 0 0 {name=Mdn_inv4n l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1370 0 0 {name=l2029 sig_type=std_logic lab=dn_q}
C {lab_pin.sym} 880 1400 0 0 {name=l2030 sig_type=std_logic lab=dn_d}
C {lab_pin.sym} 920 1430 0 0 {name=l2031 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1400 0 0 {name=l2032 sig_type=std_logic lab=VSS}
T {drives the dnb inverter and the pass gate} 540 1450 0 0 0.2 0.2 {}
T {dn side: the dnb inverter (30u/15u) drives m4 of cp (55 um, about 100 fF), its pass gate (15u/30u) m4d and m21 (82.5 um of gate); the offset bench on the extracted cp reads up to 57 ps with these sizes (design notes, Layout)} 840 650 0 0 0.2 0.2 {}
T {up and dn sides are sized for their loads in cp} -60 1750 0 0 0.2 0.2 {}
