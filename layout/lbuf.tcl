new_cell lbuf

# nmos row, the input pair as one ABBA row between dummies
set rows(pair) {dummy m1 m1 m2 m2 m2 m2 m1 m1 dummy}
set x 0
foreach {name model w l nf} {
    m8 sg13_lv_nmos 0.5 0.13 1
    m5 sg13_lv_nmos 4.25 2.8 1
} {
    set x [expr {[place $name $model $w $l $nf $x 0] + 1.5}]
}
set right [expr {[unit_row pair sg13_hv_nmos 10 1 $x 0 $rows(pair) tail tail {m1 {INP mirror} m2 {INN core}} top] + 1.5}]

# pmos row
set x 0
foreach {name model w l nf} {
    m7 sg13_lv_pmos 1 0.13 1
    m3 sg13_lv_pmos 2 1 1
    m4 sg13_lv_pmos 2 1 1
    m6 sg13_lv_pmos 2 0.13 1
} {
    set x [expr {[place $name $model $w $l $nf $x 20.4 bottom] + 2.0}]
}

# tracks; EN and enb run between grounded tracks, because their edge as LBUF_EN rises
# reached the mirror, NBIAS and OUT, and through them CP and VCTRL
array set bot {tail -1.2 mirror -2.0 core -2.8 VSS -3.6 enb -4.4}
array set mid {INP 12.6 INN 13.4 NBIAS 14.2 shield1 15.0 EN 15.8 shield2 16.6 mirror 17.4 shield3 18.2 enb 19.0}
array set top {VDD 25.0 mirror 25.8 core 26.6 OUT 27.4 shield4 28.2 enb 29.0}
set left -1.5
set end [expr {$right + 4.5}]
foreach t {bot mid top} {
    foreach {net y} [array get $t] { track $y $left $end }
}

# nmos terminals
sd m8 0 $bot(enb)
sd m8 1 $bot(VSS)
gate m8 $mid(EN)
sd m5 0 $bot(tail)
sd m5 1 $bot(VSS)
gate m5 $mid(NBIAS)
lassign $cells(pair) stripes gates
set i 0
foreach net $stripes { sd pair $i $bot($net); incr i }
set k 0
foreach net $gates {
    if {$net eq "tail"} { finger pair $k $bot(tail) tail bottom } else { finger pair $k $mid($net) }
    incr k
}
foreach name {m8 m5 pair} { ring $name $bot(VSS) }

# pmos terminals
sd m7 0 $top(enb)
sd m7 1 $top(VDD)
gate m7 $mid(EN)
sd m3 0 $top(mirror)
sd m3 1 $top(VDD)
gate m3 $mid(mirror)
sd m4 0 $top(core)
sd m4 1 $top(VDD)
gate m4 $mid(mirror)
sd m6 0 $top(OUT)
sd m6 1 $top(core)
gate m6 $mid(enb)
foreach name {m7 m3 m4 m6} { ring $name $top(VDD) }

# links between channels
link [expr {$right + 0.5}] [list $bot(mirror) $mid(mirror) $top(mirror)]
link [expr {$right + 1.5}] [list $bot(core) $top(core)]
link [expr {$right + 2.5}] [list $bot(enb) $mid(enb) $top(enb)]
link [expr {$right + 3.5}] [list $bot(VSS) $mid(shield1) $mid(shield2) $mid(shield3) $top(shield4)]

# ports
pin INP $mid(INP) $left
pin INN $mid(INN) $left
pin OUT $top(OUT) $left
pin EN $mid(EN) $left
pin NBIAS $mid(NBIAS) $left
pin VDD $top(VDD) $left
pin VSS $bot(VSS) $left

finish lbuf {INP INN OUT EN NBIAS VDD VSS}
