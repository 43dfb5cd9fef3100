# lbuf and cp from the kit's Magic device generators, written as GDS to the folder given
#
# Every device has its own guard ring. Source and drain stripes leave on metal2 stubs
# into a channel of metal3 tracks, one track a net, and metal4 links join a net's
# tracks in different channels. In lbuf the nmos gates leave upwards and the pmos
# gates downwards, into the channel between the rows; in cp every row sends its gates
# down and its stripes up, so each channel is entered from one side only.
#
# Devices keep both gate contacts, since with one side left off the generator puts the
# guard ring's pSD too near the gate. Its gate via is left off too, because at
# 0.13 um it lands within metal2 spacing of the stripes; the pads get their own.

set out [lindex $argv end]
if {![file isdirectory $out]} { set out build/layout }

array set dev {}

# device placement
proc place {name model w l nf x y {gates top}} {
    global dev
    box $x $y $x $y
    magic::gencell sg13g2::$model $name w $w l $l nf $nf guard 1 \
        topc 1 botc 1 viasrc 50 viadrn 50 viagate 0
    select cell $name
    set dev($name) [list $x $y $w $l $nf $gates]
    set right [lindex [box values] 2]
    select clear
    return $right
}

proc pitch {name} {
    global dev
    return [expr {[lindex $dev($name) 3] + 0.38}]
}

# x of source/drain stripe i (0 is a drain, then alternating)
proc stripe_x {name i} {
    global dev
    return [expr {[lindex $dev($name) 0] + 0.51 + $i * [pitch $name]}]
}

proc gate_x {name k} {
    global dev
    return [expr {[lindex $dev($name) 0] + 0.51 + ($k + 0.5) * [pitch $name]}]
}

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# metal2 stub from y0 to a metal3 track at yt, with its via2
proc stub {x y0 yt} {
    if {$yt < $y0} { set a [expr {$yt - 0.2}]; set b $y0 } else { set a $y0; set b [expr {$yt + 0.2}] }
    rect metal2 [expr {$x - 0.1}] $a [expr {$x + 0.1}] $b
    via via2 $x $yt
}

proc sd {name i yt} {
    global dev
    lassign $dev($name) x y w
    stub [stripe_x $name $i] [expr {$y + 0.59 + $w / 2.0}] $yt
}

# gate pads carry metal1 only and are widened to the area rule; a via1 on the
# used pad, with metal2 endcaps to the sides, takes the gate to its stub
proc gate {name yt} {
    global dev
    lassign $dev($name) x y w l nf gates
    set top [expr {$y + $w + 0.81}]
    set bottom [expr {$y + 0.37}]
    for {set k 0} {$k < $nf} {incr k} {
        set gx [expr {[gate_x $name $k]}]
        foreach yp [list $top $bottom] {
            rect metal1 [expr {$gx - 0.3}] [expr {$yp - 0.105}] [expr {$gx + 0.3}] [expr {$yp + 0.105}]
        }
        if {$gates eq "top"} { set yp $top } else { set yp $bottom }
        via via1 $gx $yp
        rect metal2 [expr {$gx - 0.15}] [expr {$yp - 0.1}] [expr {$gx + 0.15}] [expr {$yp + 0.1}]
        stub $gx $yp $yt
    }
}

# ring tap: metal1 tongue out of the ring's lower (or upper) left corner, via1, stub
proc ring {name yt} {
    global dev
    lassign $dev($name) x y w
    if {$yt < $y} {
        rect metal1 [expr {$x - 0.2}] [expr {$y - 0.5}] [expr {$x + 0.2}] $y
        via via1 $x [expr {$y - 0.35}]
        stub $x [expr {$y - 0.2}] $yt
    } else {
        set top [expr {$y + $w + 1.26}]
        rect metal1 [expr {$x - 0.2}] [expr {$top - 0.16}] [expr {$x + 0.2}] [expr {$top + 0.5}]
        via via1 $x [expr {$top + 0.35}]
        stub $x [expr {$top + 0.2}] $yt
    }
}

proc track {y x1 x2} {
    rect metal3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# metal4 link through the tracks at the listed heights
proc link {x ys} {
    set lo [tcl::mathfunc::min {*}$ys]
    set hi [tcl::mathfunc::max {*}$ys]
    rect metal4 [expr {$x - 0.15}] [expr {$lo - 0.2}] [expr {$x + 0.15}] [expr {$hi + 0.2}]
    foreach y $ys { via via3 $x $y }
}

proc pin {name y x} {
    box $x [expr {$y - 0.2}] [expr {$x + 0.4}] [expr {$y + 0.2}]
    label $name c metal3
    port make
}

proc new_cell {name} {
    global dev
    array unset dev
    load $name -silent
    select top cell
    erase
}

proc finish {name ports} {
    global out
    set i 1
    foreach p $ports {
        port $p index $i
        incr i
    }
    select top cell
    gds write $out/$name.gds
}

# channels whose tracks are listed in order, bottom up
array set chan {}
array set span {}

proc channel {name y0 nets} {
    global chan
    set i 0
    foreach net $nets {
        set chan($name,$net) [expr {$y0 + 0.6 + 0.8 * $i}]
        incr i
    }
    return [expr {$y0 + 0.4 + 0.8 * $i}]
}

proc at {c net x} {
    global chan span
    lappend span($c,$net) $x
    return $chan($c,$net)
}

proc sd_to {name i c net} { sd $name $i [at $c $net [stripe_x $name $i]] }
proc gate_to {name c net} { gate $name [at $c $net [gate_x $name 0]]; at $c $net [gate_x $name [expr {[lindex $::dev($name) 4] - 1}]] }
proc ring_to {name c net} { ring $name [at $c $net [lindex $::dev($name) 0]] }

# stubs wait until the channel above a row is placed
set todo {}
proc flush {} {
    foreach command $::todo { {*}$command }
    set ::todo {}
}

# a row of devices, each {name model w l nf gates drain source} with the drain and
# source nets alternating along the stripes; returns the row's top
proc row {y x0 gap c_gate c_sd devices} {
    set x $x0
    set top $y
    foreach d $devices {
        lassign $d name model w l nf g dn sn
        set x [expr {[place $name $model $w $l $nf $x $y bottom] + $gap}]
        set top [expr {max($top, $y + $w + 1.72)}]
        for {set i 0} {$i <= $nf} {incr i} {
            lappend ::todo [list sd_to $name $i $c_sd [expr {$i % 2 ? $sn : $dn}]]
        }
        lappend ::todo [list gate_to $name $c_gate $g]
        lappend ::todo [list ring_to $name $c_sd [expr {[string match *pmos $model] ? "VDD" : "VSS"}]]
    }
    return [list $x $top]
}

# metal4 already drawn, and places that a link must not cross, as {x1 y1 x2 y2}
set taken {}

proc free {x lo hi} {
    foreach r $::taken {
        lassign $r x1 y1 x2 y2
        if {$x + 0.5 > $x1 && $x - 0.5 < $x2 && $hi + 0.5 > $y1 && $lo - 0.5 < $y2} { return 0 }
    }
    return 1
}

# a net in several channels gets one metal4 link, placed where its tracks come out
# shortest; every track is drawn over its stubs, and a port's track runs to the left
# edge and takes its pin there. A track named NET~k is one more track of NET in the
# same channel (used for shields).
proc wire_up {left ports local} {
    global chan span
    set nets {}
    foreach key [lsort [array names span]] {
        lassign [split $key ,] c name
        dict lappend nets [lindex [split $name ~] 0] $c,$name
    }
    dict for {net keys} $nets {
        set ys {}
        set ends {}
        foreach key $keys {
            lappend ys $chan($key)
            lappend ends [tcl::mathfunc::min {*}$span($key)] [tcl::mathfunc::max {*}$span($key)]
        }
        set lo [tcl::mathfunc::min {*}$ys]
        set hi [tcl::mathfunc::max {*}$ys]
        set best {}
        if {[llength $keys] > 1} {
            set cost 1e9
            foreach x0 $ends {
                foreach step {0.8 -0.8} {
                    set x [expr {$x0 + 0.5 * $step / 0.8}]
                    for {set k 0} {$k < 60 && ![free $x $lo $hi]} {incr k} { set x [expr {$x + $step}] }
                    if {![free $x $lo $hi]} continue
                    set length 0
                    foreach key $keys {
                        set a [tcl::mathfunc::min $x {*}$span($key)]
                        set b [tcl::mathfunc::max $x {*}$span($key)]
                        set length [expr {$length + $b - $a}]
                    }
                    if {$length < $cost} { set cost $length; set best $x }
                }
            }
            link $best $ys
            lappend ::taken [list [expr {$best - 0.15}] [expr {$lo - 0.2}] [expr {$best + 0.15}] [expr {$hi + 0.2}]]
        }
        foreach key $keys {
            set a [expr {[tcl::mathfunc::min {*}$best {*}$span($key)] - 0.3}]
            set b [expr {[tcl::mathfunc::max {*}$best {*}$span($key)] + 0.3}]
            if {$net in $ports && $net ni $local} { set a $left }
            track $chan($key) $a $b
        }
    }
    foreach net $ports {
        set key [lindex [dict get $nets $net] 0]
        if {$net in $local} {
            pin $net $chan($key) [expr {[tcl::mathfunc::min {*}$span($key)] - 0.3}]
        } else {
            pin $net $chan($key) $left
        }
    }
}

# a grounded track over x1 to x2, tied in by the net's link
proc shield {c name x1 x2} {
    at $c $name $x1
    at $c $name $x2
}

# lbuf

new_cell lbuf

# nmos row, the input pair as ABBA
set x 0
foreach {name model w l nf} {
    m8 sg13_lv_nmos 0.5 0.13 1
    m5 sg13_lv_nmos 4.25 2.8 1
    m1a sg13_hv_nmos 10 1 2
    m2a sg13_hv_nmos 10 1 2
    m2b sg13_hv_nmos 10 1 2
    m1b sg13_hv_nmos 10 1 2
} {
    set x [expr {[place $name $model $w $l $nf $x 0] + 1.5}]
}
set right $x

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
foreach {name d g} {m1a mirror INP m2a core INN m2b core INN m1b mirror INP} {
    sd $name 0 $bot($d)
    sd $name 1 $bot(tail)
    sd $name 2 $bot($d)
    gate $name $mid($g)
}
foreach name {m8 m5 m1a m2a m2b m1b} { ring $name $bot(VSS) }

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

# cp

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
    [list m7c sg13_lv_nmos $n $l 1 bgate dnsrc VSS] \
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
    [list m3b sg13_lv_pmos $p $l 37 pgate upsrc VDD] \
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
    [list m21 sg13_lv_pmos 5.5 $s 22 UP CP CP] \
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

proc box_of {layer xa ya xb yb} {
    rect $layer [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]
}

# a resistor laid flat with its lower left at x y; returns its ends' x, their y and its
# upper right corner
proc resistor {name model w l x y} {
    box $x $y $x $y
    magic::gencell sg13g2::$model $name w $w l $l bar 0
    select cell $name
    rotate 90
    move to $x $y
    lassign [box values] x1 y1 x2 y2
    select clear
    return [list [expr {$x1 + 1.17}] [expr {$x2 - 1.17}] [expr {($y1 + $y2) / 2.0}] $x2 $y2]
}

# a folded resistor that bent.py drew, its origin placed at x y; returns its ends' x,
# their y and its right edge. Magic's bounding box leaves out the marker layers, so the
# ends are taken from the origin.
proc folded {name part x y} {
    box $x $y $x $y
    getcell $part child 0 0 parent $x $y
    identify $name
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    lassign $::bent($part) xl xr ye
    return [list [expr {$x + $xl}] [expr {$x + $xr}] [expr {$y + $ye}] $x2]
}

# a MIM capacitor whose plates reach tracks of channel c through tabs on its lower
# (or upper) edge: the bottom plate to ground, the top plate through TopVia1 to a
# metal5 island
proc mim {name side x y c ground plate {up 0}} {
    box $x $y $x $y
    magic::gencell sg13g2::cap_cmim $name w $side l $side
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    if {$up} { set s 1; set e $y2 } else { set s -1; set e $y1 }

    box_of metal5 [expr {$x1 + 2}] [expr {$e + $s * 1.6}] [expr {$x1 + 4}] $e
    box_of via4 [expr {$x1 + 2.5}] [expr {$e + $s * 1.3}] [expr {$x1 + 3.5}] [expr {$e + $s * 0.3}]
    set yt [at $c $ground [expr {$x1 + 3}]]
    box_of metal4 [expr {$x1 + 2.5}] [expr {$yt + $s * 0.2}] [expr {$x1 + 3.5}] [expr {$e + $s * 0.3}]
    lappend ::taken [list [expr {$x1 + 2.5}] [expr {min($yt - 0.2, $e)}] [expr {$x1 + 3.5}] [expr {max($yt + 0.2, $e)}]]
    via via3 [expr {$x1 + 3}] $yt

    set xc [expr {($x1 + $x2) / 2.0}]
    box_of metal6 [expr {$xc - 1}] [expr {$e + $s * 4.2}] [expr {$xc + 1}] [expr {$e - $s * 1.5}]
    box_of metal5 [expr {$xc - 0.4}] [expr {$e + $s * 4.8}] [expr {$xc + 0.4}] [expr {$e + $s * 2.8}]
    box_of via5 [expr {$xc - 0.4}] [expr {$e + $s * 3.6}] [expr {$xc + 0.4}] [expr {$e + $s * 2.8}]
    box_of via4 [expr {$xc - 0.3}] [expr {$e + $s * 4.7}] [expr {$xc + 0.3}] [expr {$e + $s * 4.1}]
    set yt [at $c $plate $xc]
    box_of metal4 [expr {$xc - 0.3}] [expr {$yt + $s * 0.2}] [expr {$xc + 0.3}] [expr {$e + $s * 4.1}]
    lappend ::taken [list [expr {$xc - 0.3}] [expr {min($yt - 0.2, $e)}] [expr {$xc + 0.3}] [expr {max($yt + 0.2, $e)}]]
    via via3 $xc $yt
    return $x2
}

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

quit -noprompt
