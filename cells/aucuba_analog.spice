* aucuba-loop analog level: the leaf cells joined, each digital control through a kit buffer

.subckt aucuba_analog LA_P LA_N IBIAS REF VCO_EN B0 B1 B2 B3 FSK PRESET CP_EN LOOP_EN LBUF_EN DIV_EN DIV_RUN
+ DIV PRESC VDD VDDV VSS

* control buffers, those of the vco on its own rail
xbuf_ref ref_buf REF VDD VSS sg13g2_buf_2
xbuf_vco_en vco_en_buf VCO_EN VDDV VSS sg13g2_buf_2
xbuf_b0 b0_buf B0 VDDV VSS sg13g2_buf_2
xbuf_b1 b1_buf B1 VDDV VSS sg13g2_buf_2
xbuf_b2 b2_buf B2 VDDV VSS sg13g2_buf_2
xbuf_b3 b3_buf B3 VDDV VSS sg13g2_buf_2
xbuf_fsk fsk_buf FSK VDDV VSS sg13g2_buf_2
xbuf_preset preset_buf PRESET VDD VSS sg13g2_buf_2
xbuf_cp_en cp_en_buf CP_EN VDD VSS sg13g2_buf_2
xbuf_loop_en loop_en_buf LOOP_EN VDD VSS sg13g2_buf_2
xbuf_lbuf_en lbuf_en_buf LBUF_EN VDD VSS sg13g2_buf_2
xbuf_div_en div_en_buf DIV_EN VDD VSS sg13g2_buf_2
xbuf_div_run div_run_buf DIV_RUN VDD VSS sg13g2_buf_2

* oscillator and divider chain
xvco LA_P LA_N vctrl b0_buf b1_buf b2_buf b3_buf fsk_buf vco_en_buf VDDV VSS vco
xpresc LA_P LA_N div_en_buf presc_out VDD VSS presc
xdiv8 presc_out div_run_buf div_out VDD VSS div8
xbuf_presc PRESC presc_out VDD VSS sg13g2_buf_2
xbuf_div DIV div_out VDD VSS sg13g2_buf_2

* KVCO is negative, so the PFD output that REF leading raises drives the pump's sink
xpfd ref_buf div_out cp_en_buf up upb dn dnb VDD VSS pfd
* the pump stops with the divider, after lbuf has taken CP over from the released switch
xcp dn dnb up upb div_en_buf loop_en_buf preset_buf IBIAS nbias cp vctrl VDD VSS cp

* hold path
xlbuf vctrl cp cp lbuf_en_buf nbias VDD VSS lbuf
xlpf vctrl VSS lpf

* decoupling
xdecap VDD VSS vdd_decap
xdecapv VDDV VSS vddv_decap

.ends

* VDD decoupling, damped by rsil against the bond wire (7.5 to 8.5 ohm peak over cap corners)
.subckt vdd_decap VDD VSS
xc1 VDD mid cap_cmim w=80u l=80u
xc2 VDD mid cap_cmim w=80u l=80u
xc3 VDD mid cap_cmim w=80u l=80u
xr mid VSS VSS rsil w=6u l=4u
.ends

* VDDV decoupling beside the VCO's own 14.7 pF, which stays undamped as the return of its
* twice-carrier current; four plates hold the 1.31 GHz resonance of that 14.7 pF with the bond wire
* under 8.1 ohm at every cap corner, where three leave it at 9.9
.subckt vddv_decap VDDV VSS
xc1 VDDV mid cap_cmim w=80u l=80u
xc2 VDDV mid cap_cmim w=80u l=80u
xc3 VDDV mid cap_cmim w=80u l=80u
xc4 VDDV mid cap_cmim w=80u l=80u
* about 5 ohm, near sqrt(1 nH / 53 pF); narrower for more damping lets the upper peak through
xr mid VSS VSS rsil w=6u l=4u
.ends
