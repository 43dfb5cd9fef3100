v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=IN}
C {ipin.sym} -400 40 0 0 {name=p2 lab=RUN}
C {opin.sym} -400 80 0 0 {name=p3 lab=OUT}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -90 -20 0 0 {name=l1 sig_type=std_logic lab=IN}
C {lab_pin.sym} -90 0 0 0 {name=l2 sig_type=std_logic lab=q1n}
C {lab_pin.sym} -90 20 0 0 {name=l3 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 90 -20 0 0 {name=l4 sig_type=std_logic lab=q1}
C {lab_pin.sym} 90 0 0 0 {name=l5 sig_type=std_logic lab=q1n}
T {toggle flip-flops, reset while run is low} -60 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 0 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 210 -20 0 0 {name=l6 sig_type=std_logic lab=q1}
C {lab_pin.sym} 210 0 0 0 {name=l7 sig_type=std_logic lab=q2n}
C {lab_pin.sym} 210 20 0 0 {name=l8 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 390 -20 0 0 {name=l9 sig_type=std_logic lab=q2}
C {lab_pin.sym} 390 0 0 0 {name=l10 sig_type=std_logic lab=q2n}
T {clocked on q rising, so the chain counts down} 240 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 600 0 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 510 -20 0 0 {name=l11 sig_type=std_logic lab=q2}
C {lab_pin.sym} 510 0 0 0 {name=l12 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 510 20 0 0 {name=l13 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 690 -20 0 0 {name=l14 sig_type=std_logic lab=q3}
C {lab_pin.sym} 690 0 0 0 {name=l15 sig_type=std_logic lab=OUT}
T {out = q_n rises on the fifth in edge after run} 540 50 0 0 0.2 0.2 {}
C {capa.sym} 900 0 0 0 {name=Cwire_IN m=1 value=2f}
C {lab_pin.sym} 900 -30 0 0 {name=l16 sig_type=std_logic lab=IN}
C {lab_pin.sym} 900 30 0 0 {name=l17 sig_type=std_logic lab=VSS}
T {wire load estimate} 840 50 0 0 0.2 0.2 {}
C {capa.sym} 1200 0 0 0 {name=Cwire_q1 m=1 value=1f}
C {lab_pin.sym} 1200 -30 0 0 {name=l18 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1200 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {wire load estimate} 1140 50 0 0 0.2 0.2 {}
