source $out/parts/bent.tcl
gds readonly true
gds read $out/parts/rhigh_700.gds
gds readonly false

new_cell cp

# mirror rows
set rows(down) {
    dummy m7 m7 m7 m7 m7 m7 m7 m7 m7 m7 m8 m8 m7 m7 m7 m7 m7 m7 m7 m7
    m1 m1
    m7 m7 m7 m7 m7 m7 m7 m7 m8 m8 m7 m7 m7 m7 m7 m7 m7 m7 m7 m7 dummy
}
set rows(fsw) {dummy mf5 mf5 mf5 mf5 m15 m15 mf5 mf5 mf5 mf5 dummy}
set rows(up) {
    dummy m3 m3 m3 m3 m3 m3 m3 m3 m3 m3 m3 m3 m2 m2 m3 m3 m3 m3 m3 m3 m3 m3 m3 m3 m3 m3
    m2 m2 m3 m3 m3 m3 m3 m3 m3 m3 m3 m3 m3 m3 dummy
}
set rows(up2) {
    dummy m3 m3 m3 m3 m3 m3 m3 m3 m3 m3 m3 m3 m2 m2 m3 m3 m3 m3 m3 m3 m3 m3 m3 m3 m3 m3
    m2 m2 m3 m3 m3 m3 m3 m3 m3 m3 m3 m3 m3 m3 dummy
}
set rows(vmid) {dummy m18 m18 m18 m18 m18 m18 m18 m18 m17 m17 m18 m18 m17 m17 m18 m18 m18 m18 m18 m18 m18 m18 dummy}
set rows(vmid2) {dummy m18 m18 m18 m18 m18 m18 m18 m18 m18 m18 m18 m18 m18 m18 m18 m18 m18 m18 m18 m18 m18 m18 dummy}

# r6 along the bottom, PRESET at the left and its slow end at the right beside m20,
# because wiring on preset_slow slows m20's release and lets VCTRL sag after PRESET falls
lassign [resistor r6 rppd 0.5 140 0 -8] r6_preset r6_slow r6_y r6_right r6_top

# pump down mirror, 8.5u x 2.8u units
set y [channel ga [expr {$r6_top + 0.5}] {{PRESET preset_slow} VSS bgate}]
stub $r6_preset $r6_y [at ga PRESET $r6_preset] PRESET
stub $r6_slow $r6_y [at ga preset_slow $r6_slow] preset_slow
set ya [expr {$y + 1.5}]
set xa [unit_row down sg13_lv_nmos 8.5 2.8 0 $ya $rows(down) VSS VSS \
    {m1 {bgate bgate} m7 {bgate dnsrc} m8 {bgate leg}} bottom]
unit_wire down ga sa VSS
set high [expr {$ya + 8.5 + 1.72}]
set y [channel sa [expr {$high + 0.5}] {VSS dnsrc leg bgate VSS~1 {IBIAS preset_slow}}]
flush

# pump up mirror, 10.7u x 1.5u units, folded into two rows that face channel sb;
# the lower row shares its band with m15, mf5, the bias cascode and m20
set x0 5.0
set yb [expr {$y + 1.5}]
set x [unit_row up sg13_lv_pmos 10.7 1.5 $x0 $yb $rows(up) VDD VDD \
    {m2 {pgate pgate} m3 {pgate upsrc}} top]
unit_wire up sb sb VDD
set x [unit_row fsw sg13_lv_nmos 8.5 2.8 [expr {$x + 1.5}] $yb $rows(fsw) VSS~1 VSS \
    {m15 {bgate vleg} mf5 {bgate fsw}} bottom]
unit_wire fsw sa sb VSS
set x [devices [expr {$x + 1.0}] 1.0 $yb bottom sa sb {
    {m24 sg13_lv_nmos 8 1 2 IBIAS bgate IBIAS}
    {m25 sg13_lv_nmos 8 1 2 vcas vleg IBIAS}
}]
devices [expr {$r6_slow - 3.5}] 1.0 $yb bottom sa sb {
    {m20 sg13_lv_nmos 5 0.13 4 vbot VSS preset_slow}
}
set high [expr {$yb + 10.7 + 1.72}]

# upsrc between supply tracks; the upper row enters from above, so its nets lie above
# the lower row's at every shared stripe
set y [channel sb [expr {$high + 0.5}] {
    {VDD VSS} {upsrc vleg} {VDD~1 fsw IBIAS} {pgate bgate} vcas {NBIAS vbot}
}]
flush
set yu [expr {$y + 1.5}]
unit_row up2 sg13_lv_pmos 10.7 1.5 $x0 $yu $rows(up2) VDD~1 VDD~1 \
    {m2 {pgate pgate} m3 {pgate upsrc}} top
unit_wire up2 u sb VDD~1
set high [expr {$yu + 10.7 + 1.72}]
set centre [stripe_x up 21]

# r2 and rpen beside the upper row
lassign [resistor r2 rppd 0.5 5 [expr {[stripe_x up 42] + 3.0}] [expr {$yu + 4}]] r2_a r2_b r2_y r2_right
stub $r2_a $r2_y [at sb bgate $r2_a] bgate
stub $r2_b $r2_y [at sb NBIAS $r2_b] NBIAS
lassign [resistor rpen rhigh 0.5 34 [expr {$r2_right + 2.0}] [expr {$yu + 4}]] rpen_a rpen_b rpen_y

# switches over the up mirror, stripes down and gates up; M4 and M4d beside the
# supply strap at the mirror's centre so that upsrc stays short
set s 0.13
set ys [expr {$high + 0.5 + 0.4 + 0.8 * 11 + 1.5}]
set x [expr {$centre - 2.6}]
foreach d {
    {m4 sg13_lv_pmos 5 0.13 11 CP upsrc~1 UPB}
    {m21 sg13_lv_pmos 5.5 0.13 5 CP CP UP}
    {m12 sg13_lv_pmos 5 0.13 6 CP VCTRL pgate_sw}
    {m11 sg13_lv_nmos 5 0.13 6 CP VCTRL ngate}
    {m9 sg13_lv_nmos 4 0.13 1 pgate leg pen}
    {m10 sg13_lv_pmos 0.5 0.13 1 pgate VDD~1 pen}
    {m16 sg13_lv_nmos 5 0.13 4 vgate vcas PRESET}
    {m19 sg13_lv_pmos 4 0.13 2 vgate VDD~1 PRESET}
} {
    lassign $d name model w l nf dn sn g
    set x [expr {[place_left $name $model $w $l $nf $x $ys top] - 1.5}]
    wire_later $name g u $dn $sn $g {VSS VDD~1}
}
devices [expr {$centre + 2.6 + 0.46}] 1.5 $ys top g u [list \
    {m4d sg13_lv_pmos 5 0.13 11 vdump upsrc~1 UP} \
    {m5d sg13_lv_nmos 5 0.13 2 vdump dnsw DNB} \
    {m5 sg13_lv_nmos 5 0.13 2 CP dnsw DN} \
    {m22 sg13_lv_nmos 5 0.13 1 CP CP DNB} \
    {m6 sg13_lv_nmos 5 0.13 4 dnsw dnsrc pen} \
    {mf6 sg13_lv_nmos 4 0.13 2 ftail fsw pen} \
    {mf1 sg13_lv_nmos 5 0.5 4 fd ftail fin} \
    {mf2 sg13_lv_nmos 5 0.5 4 vdump ftail vdump} \
    {mf3 sg13_lv_pmos 5 0.5 2 fd VDD~1 fd} \
    {mf4 sg13_lv_pmos 5 0.5 2 vdump VDD~1 fd} \
    {m14 sg13_lv_nmos 4 0.13 1 LOOP_ENB VSS LOOP_EN} \
    {m13 sg13_lv_pmos 4 0.13 2 LOOP_ENB VDD~1 LOOP_EN} \
] {VSS VDD~1}

# upsrc between supply tracks, away from CP and vdump; VCTRL on the top track under
# ground, so that its own stubs are short and only the loop switch's CP stubs cross it
set y [channel u [expr {$high + 0.5}] {
    {pgate PUMP_EN pen} VDD~1 upsrc~1 VSS vdump {leg CP} {vgate dnsw ftail} {vcas dnsrc fd}
    {fsw LOOP_ENB} VSS~2 VCTRL
}]
stub $rpen_a $rpen_y [at u PUMP_EN $rpen_a] PUMP_EN
stub $rpen_b $rpen_y [at u pen $rpen_b] pen
set high [expr {$ys + 5.5 + 1.72}]
shield u VSS~2 [expr {[stripe_x m11 0] - 2.5}] [expr {[stripe_x m12 6] + 2.5}]

# loop switch's slow gates apart from LOOP_EN and each other by grounded tracks
set y [channel g [expr {$high + 0.5}] {
    {UPB DNB fd} {PRESET UP fin} {DN vdump LOOP_EN} pen VSS~1 ngate VSS~2 pgate_sw VDD vgate
}]
flush

# VMID mirror, m17 at the centre of m18 folded into two rows that face one channel
set yv [expr {$y + 1.5}]
set xv [unit_row vmid sg13_lv_pmos 4 4 0 $yv $rows(vmid) VDD VDD \
    {m17 {vgate vgate} m18 {vgate CP}} bottom]
unit_wire vmid g v VDD
set high [expr {$yv + 4 + 1.72}]
set y [channel v [expr {$high + 0.5}] {VDD vgate CP VDD~1}]
flush
set yv2 [expr {$y + 1.5}]
set xv2 [unit_row vmid2 sg13_lv_pmos 4 4 [expr {[stripe_x vmid 0] - 0.51}] $yv2 $rows(vmid2) VDD VDD~1 \
    {m18 {vgate CP}} top]
unit_wire vmid2 gv v VDD~1
set high [expr {$yv2 + 4 + 1.72}]

# r1 and rf over the VMID mirror, their CP ends on one track
set yr [expr {$high + 0.5 + 0.4 + 0.8 * 4 + 1.0}]
set x 0
foreach {name model w l a b} {
    rf rhigh 0.5 68 CP fin
    r1 rppd 1 15.35 CP vbot
} {
    lassign [resistor $name $model $w $l $x $yr] xl xr yc x2 y2
    set res($name) [list $xl $xr $yc $a $b]
    set x [expr {$x2 + 2.0}]
}
set rtop $y2
set y [channel gv [expr {$high + 0.5}] {VDD vgate CP {vbot fin}}]
flush
foreach name {r1 rf} {
    lassign $res($name) xl xr yc a b
    stub $xl $yc [at gv $a $xl] $a
    stub $xr $yc [at gv $b $xr] $b
}

# the loop switch's gate resistors beside the switches and the VMID mirror, cpen over them
set x [expr {$xv + 2.0}]
set yf [expr {$ys - 0.5}]
foreach {name a b} {r3 LOOP_EN ngate r4 LOOP_ENB pgate_sw} {
    lassign [folded $name rhigh_700 $x $yf] xl xr ye x2
    set fold($name) [list $xl $xr $ye $a $b]
    set x [expr {$x2 + 2.0}]
}
set y [channel gr [expr {$ye + 0.5}] {LOOP_EN VSS ngate VSS~1 pgate_sw LOOP_ENB}]
foreach name {r3 r4} {
    lassign $fold($name) xl xr ye a b
    stub $xl $ye [at gr $a $xl] $a
    stub $xr $ye [at gr $b $xr] $b
}

# supply strap at the up mirror's centre across the upper row, and the lower row's
# source track widened over the tops of its devices, where metal3 is free
set strap [list [expr {$centre - 2}] [expr {$chan(sb,VDD) - 0.2}] [expr {$centre + 2}] [expr {$chan(u,VDD~1) + 0.2}]]
box_of metal4 {*}$strap
claim {*}$strap VDD
foreach key {sb,VDD sb,VDD~1 u,VDD~1} {
    rect metal3 [expr {$centre - 2}] [expr {$chan($key) - 0.2}] [expr {$centre + 2}] [expr {$chan($key) + 0.2}]
    rect via3 [expr {$centre - 1.8}] [expr {$chan($key) - 0.1}] [expr {$centre + 1.8}] [expr {$chan($key) + 0.1}]
}
rect metal3 [expr {[stripe_x up 0] - 0.3}] [expr {$chan(sb,VDD) - 3.2}] [expr {[stripe_x up 42] + 0.3}] [expr {$chan(sb,VDD) + 0.2}]

# cd over the down mirror and the lower up row, under its grounded bottom plate; its top plate
# reaches vdump on TopMetal1
lassign [mim cd 26 26 4 0.4 -2.0] x1 y1 x2 y2
mim_ground [expr {$x1 + 3}] $y1 -1 ga VSS
mim_plate 100 $y2 1 [expr {$chan(u,vdump) - 1.6 - $y2}] u vdump

# cpen over the loop switch's gate resistors
lassign [mim cpen 25.8 25.8 1 [expr {$xv + 4.64}] [expr {$yv - 2.5}]] x1 y1 x2 y2
mim_ground [expr {$x1 + 3}] $y1 -1 g VSS~1
mim_plate [expr {$x1 + 8}] $y1 -1 [expr {$y1 - $chan(g,pen) - 1.6}] g pen

# links between channels
links [list \
    [list -2.0 VDD {sb u:VDD~1 g v v:VDD~1 gv}] \
    [list -1.0 VSS {ga sa sa:VSS~1 u u:VSS~2 g:VSS~1 g:VSS~2}] \
    [list 86.2 VSS {sa sb}] \
    [list 142.74 VSS {gr gr:VSS~1 g:VSS~1 g:VSS~2}] \
    [list 1.8 PRESET {ga g}] \
    [list [expr {$r6_slow + 0.6}] preset_slow {ga sa}] \
    [list 70.0 bgate {ga sa}] \
    [list 110.0 bgate {sa sb}] \
    [list 129.0 IBIAS {sa sb}] \
    [list 15.4 vcas {sb u}] \
    [list 13.9 leg {sa u}] \
    [list 90.0 fsw {sb u}] \
    [list 27.7 pgate {sb u}] \
    [list 68.6 dnsrc {sa u}] \
    [list 104.0 vbot {sb gv}] \
    [list [expr {$centre - 2.7}] upsrc {sb u:upsrc~1}] \
    [list [expr {$centre + 2.7}] upsrc {sb u:upsrc~1}] \
    [list 31.9 CP {u v gv}] \
    [list 6.0 vgate {u g v gv}] \
    [list 91.8 fd {u g}] \
    [list 75.7 fin {g gv}] \
    [list 85.9 vdump {u g}] \
    [list 132.0 pen {u g}] \
    [list 124.54 LOOP_EN {gr g}] \
    [list 126.54 LOOP_ENB {gr u}] \
    [list 122.74 ngate {gr g}] \
    [list 140.84 pgate_sw {gr g}] \
]

# pins
port_at g UP [expr {[tcl::mathfunc::min {*}$span(g,UP)] - 1.0}]
port_at g UPB [expr {[tcl::mathfunc::min {*}$span(g,UPB)] - 1.0}]
port_at g DN [expr {[tcl::mathfunc::min {*}$span(g,DN)] - 1.0}]
port_at g DNB [expr {[tcl::mathfunc::max {*}$span(g,DNB)] + 0.6}]
port_at u PUMP_EN [expr {$rpen_a - 1.0}]
port_at g LOOP_EN 128.74
port_at ga PRESET 0.2
port_at sa IBIAS 48.9
port_at sb NBIAS [expr {$r2_b + 1.0}]
port_at u CP 16.2
port_at u VCTRL [expr {[stripe_x m11 1] - 1.0}]
port_at u VDD~1 0.0
port_at ga VSS 0.0

tracks
pins
finish cp {UP UPB DN DNB PUMP_EN LOOP_EN PRESET IBIAS NBIAS CP VCTRL VDD VSS}
