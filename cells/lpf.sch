v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VCTRL}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1u l=22.94u model=rppd body=VSS spiceprefix=X b=0 m=1 value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=zero}
T {6 kohm zero, 3 MHz and 60 deg at 400 uA} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C1 model=cap_cmim w=148.3u l=148.3u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l3 sig_type=std_logic lab=zero}
C {lab_pin.sym} 300 30 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {33 pF, holds VCTRL with c2 for 500 us} 240 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C2 model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l5 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 600 30 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {0.5 pF, with the vco's 2 pF return the 2.5 pF ripple pole} 540 60 0 0 0.2 0.2 {}
C {capa.sym} 900 0 0 0 {name=Cwire_VCTRL m=1 value=20f}
C {lab_pin.sym} 900 -30 0 0 {name=l7 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 900 30 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {wire load estimate} 840 60 0 0 0.2 0.2 {}
