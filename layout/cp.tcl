source $out/parts/bent.tcl
gds readonly true
gds read $out/parts/rhigh_700.gds
gds readonly false

new_cell cp
array unset chan
array unset span

# pump down mirror and its copies, 8.5u x 2.8u units; m1, m8 and m7 common-centroid between dummies
set y [channel ga -3 {VSS bgate}]
set n 8.5
set l 2.8
lassign [row [expr {$y + 1.5}] 0 1.0 ga sa [list \
    [list dna sg13_lv_nmos $n $l 2 VSS VSS VSS] \
    [list m7a sg13_lv_nmos $n $l 9 bgate dnsrc VSS] \
    [list m8a sg13_lv_nmos $n $l 2 bgate leg VSS] \
    [list m7b sg13_lv_nmos $n $l 9 bgate dnsrc VSS] \
    [list m1a sg13_lv_nmos $n $l 1 bgate bgate VSS] \
    [list m1b sg13_lv_nmos $n $l 1 bgate bgate VSS] \
    [list m7d sg13_lv_nmos $n $l 9 bgate dnsrc VSS] \
    [list m8b sg13_lv_nmos $n $l 2 bgate leg VSS] \
    [list m7e sg13_lv_nmos $n $l 9 bgate dnsrc VSS] \
    [list dnb sg13_lv_nmos $n $l 2 VSS VSS VSS] \
    [list m15 sg13_lv_nmos $n $l 2 bgate vleg VSS] \
    [list mf5 sg13_lv_nmos $n $l 8 bgate fsw VSS] \
    ]] xa high
set y [channel sa [expr {$high + 0.5}] {VSS dnsrc leg bgate vleg fsw}]
flush

# pump up mirror, 10.7u x 1.5u units; m2 and m3 common-centroid between dummies
set y [channel gb [expr {$y + 0.5}] {VDD pgate}]
set p 10.7
set l 1.5
lassign [row [expr {$y + 1.5}] 0 1.5 gb sb [list \
    [list dpa sg13_lv_pmos $p $l 2 VDD VDD VDD] \
    [list m3a sg13_lv_pmos $p $l 18 pgate upsrc VDD] \
    [list m2a sg13_lv_pmos $p $l 4 pgate pgate VDD] \
    [list m3b sg13_lv_pmos $p $l 36 pgate upsrc VDD] \
    [list m2b sg13_lv_pmos $p $l 4 pgate pgate VDD] \
    [list m3c sg13_lv_pmos $p $l 18 pgate upsrc VDD] \
    [list dpb sg13_lv_pmos $p $l 2 VDD VDD VDD] \
    ]] xb high
set ysb [expr {$high + 0.5}]
set y [channel sb $ysb {VDD upsrc pgate}]
flush
set centre [expr {[stripe_x m3b 18]}]

# switches, loop switch, VMID and dump follower
# LOOP_EN and PUMP_EN low in the gate channel, away from UP and DN; the loop switch's
# slow gates apart from LOOP_EN, LOOP_ENB and each other by grounded tracks
set y [channel gc [expr {$y + 0.5}] {IBIAS PRESET VSS~1 PUMP_EN pen LOOP_EN LOOP_ENB VSS~2 ngate VSS~3 pgate_sw preset_slow DN DNB UP UPB vgate fd fin vdump}]
set s 0.13
lassign [row [expr {$y + 1.5}] 0 1.5 gc sc [list \
    [list m24 sg13_lv_nmos 8 1 2 IBIAS IBIAS bgate] \
    [list m25 sg13_lv_nmos 8 1 2 IBIAS vcas vleg] \
    [list m16 sg13_lv_nmos 5 $s 4 PRESET vgate vcas] \
    [list m20 sg13_lv_nmos 5 $s 4 preset_slow vbot VSS] \
    [list m14 sg13_lv_nmos 4 $s 1 LOOP_EN LOOP_ENB VSS] \
    [list m13 sg13_lv_pmos 4 $s 2 LOOP_EN LOOP_ENB VDD] \
    [list m9 sg13_lv_nmos 4 $s 1 pen pgate leg] \
    [list m6 sg13_lv_nmos 5 $s 4 pen dnsw dnsrc] \
    [list m5 sg13_lv_nmos 5 $s 2 DN CP dnsw] \
    [list m5d sg13_lv_nmos 5 $s 2 DNB vdump dnsw] \
    [list m22 sg13_lv_nmos 5 $s 1 DNB CP CP] \
    [list mf6 sg13_lv_nmos 4 $s 2 pen ftail fsw] \
    [list mf1 sg13_lv_nmos 5 0.5 4 fin fd ftail] \
    [list mf2 sg13_lv_nmos 5 0.5 4 vdump vdump ftail] \
    [list m11 sg13_lv_nmos 5 $s 6 ngate CP VCTRL] \
    [list m12 sg13_lv_pmos 5 $s 6 pgate_sw CP VCTRL] \
    [list m21 sg13_lv_pmos 5.5 $s 5 UP CP CP] \
    [list m4 sg13_lv_pmos 5 $s 11 UPB CP upsrc] \
    [list m4d sg13_lv_pmos 5 $s 11 UP vdump upsrc] \
    [list m10 sg13_lv_pmos 0.5 $s 1 pen pgate VDD] \
    [list m19 sg13_lv_pmos 4 $s 2 PRESET vgate VDD] \
    [list mf3 sg13_lv_pmos 5 0.5 2 fd fd VDD] \
    [list mf4 sg13_lv_pmos 5 0.5 2 fd vdump VDD] \
    [list m17 sg13_lv_pmos 4 4 4 vgate vgate VDD] \
    [list m18 sg13_lv_pmos 4 4 40 vgate CP VDD] \
    ]] xc high
set gc_end $xc
foreach name {VSS~1 VSS~2 VSS~3} { shield gc $name 0 $gc_end }

# LOOP_ENB comes down to the gate channel beside its inverter; left to itself its link
# would go to r4 and take the track above the switches, across every CP stub
at gc LOOP_ENB [stripe_x m13 2]

# VCTRL on the bottom track, with ground above it, so its own stubs are short and cross
# nothing; only the loop switch's CP stubs cross it
set y [channel sc [expr {$high + 0.5}] {VCTRL VSS LOOP_ENB IBIAS bgate vcas vleg vgate vbot pgate leg dnsw dnsrc ftail fsw fd vdump upsrc CP VDD}]
flush
set vctrl_lo [expr {[tcl::mathfunc::min {*}$span(sc,VCTRL)] - 2.5}]
set vctrl_hi [expr {[tcl::mathfunc::max {*}$span(sc,VCTRL)] + 2.5}]
shield sc VSS $vctrl_lo $vctrl_hi

# the loop switch's gate resistors, rpen and cpen beside the mirrors, under the gate
# channel, so that LOOP_EN, LOOP_ENB, PUMP_EN and pen never come near CP or VCTRL
set x [expr {$xa + 1.0}]
foreach {name a b} {r3 LOOP_EN ngate r4 LOOP_ENB pgate_sw} {
    lassign [folded $name rhigh_700 $x -2] xl xr ye x2
    stub $xl $ye [at gc $a $xl]
    stub $xr $ye [at gc $b $xr]
    set x [expr {$x2 + 2.0}]
}
lassign [resistor rpen rhigh 0.5 34 $x -2] xl xr yc x2 y2
stub $xl $yc [at gc PUMP_EN $xl]
stub $xr $yc [at gc pen $xr]
mim cpen 25.8 [expr {$x + 5}] [expr {$y2 + 1.5}] gc VSS~1 pen 1

# r6 comes first with its slow end at the left, next to m20, because wiring on
# preset_slow slows m20's release and lets VCTRL sag after PRESET falls
set yr [expr {$y + 2.0}]
set x 0
set rtop $yr
foreach {name model w l a b} {
    r6 rppd 0.5 140 preset_slow PRESET
    r2 rppd 0.5 5 bgate NBIAS
    r1 rppd 1 15.35 CP vbot
    rf rhigh 0.5 68 CP fin
} {
    lassign [resistor $name $model $w $l $x $yr] xl xr yc x2 y2
    set res($name) [list $xl $xr $yc $a $b]
    set rtop [expr {max($rtop, $y2)}]
    set x [expr {$x2 + 2.0}]
}
set xd $x
set y [channel sr [expr {$rtop + 0.5}] {PRESET preset_slow VSS~1 CP vbot bgate NBIAS fin}]
foreach name [array names res] {
    lassign $res($name) xl xr yc a b
    stub $xl $yc [at sr $a $xl]
    stub $xr $yc [at sr $b $xr]
}
shield sr VSS~1 0 $xd

# MIM capacitors over a channel of their own
set y [channel cm [expr {$y + 0.5}] {VSS vdump}]
set x 0
foreach name {cd1 cd2 cd3 cd4} {
    set x [expr {[mim $name 26 $x [expr {$y + 6.0}] cm VSS vdump] + 3.0}]
}

# wide strap at the up mirror's centre, from its source track to the supply above
rect metal4 [expr {$centre - 2}] [expr {$chan(sb,VDD) - 0.2}] [expr {$centre + 2}] [expr {$chan(sc,VDD) + 0.2}]
foreach c {sb sc} {
    rect metal3 [expr {$centre - 2}] [expr {$chan($c,VDD) - 0.2}] [expr {$centre + 2}] [expr {$chan($c,VDD) + 0.2}]
    rect via3 [expr {$centre - 1.8}] [expr {$chan($c,VDD) - 0.1}] [expr {$centre + 1.8}] [expr {$chan($c,VDD) + 0.1}]
}
lappend taken [list [expr {$centre - 2}] $chan(sb,VDD) [expr {$centre + 2}] $chan(sc,VDD)]

# the up mirror's source track widened over the tops of its devices, where metal3 is free
rect metal3 [expr {[stripe_x dpa 0] - 0.3}] [expr {$chan(sb,VDD) - 3.2}] [expr {[stripe_x dpb 2] + 0.3}] [expr {$chan(sb,VDD) + 0.2}]

# no link crosses VCTRL or passes near it
lappend taken [list $vctrl_lo [expr {$chan(sc,VCTRL) - 0.2}] $vctrl_hi [expr {$chan(sc,VCTRL) + 0.2}]]

# CP takes its pin where its track starts, so that it runs no further than its devices
set ports {UP UPB DN DNB PUMP_EN LOOP_EN PRESET IBIAS NBIAS CP VCTRL VDD VSS}
wire_up -2 $ports {VCTRL CP}

finish cp $ports
