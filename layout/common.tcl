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
