# lbuf and cp from the kit's Magic device generators, written as GDS to the folder given
#
# Source and drain stripes leave on metal2 stubs into a channel of metal3 tracks, one
# track a net, and metal4 links at listed places join a net's tracks in different
# channels. Nets whose tracks never overlap may share a level of a channel. A channel
# may be entered from both sides when the nets entered from above all lie above those
# entered from below.
#
# Each mirror is one generated device with one guard ring, drawn from a list of its
# fingers' owners. Its gates and stripes are wired finger by finger.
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
    lassign [box values] left bottom right
    set dev($name) [list $x $y $w $l $nf $gates $model $left]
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

# right edge of a lv device of nf fingers placed at x, as the generator draws it
proc right_of {model l nf x} {
    return [expr {$x + $nf * ($l + 0.38) + 1.48}]
}

# a lv device placed with its right edge at xr; returns its left edge
proc place_left {name model w l nf xr y {gates top}} {
    set x [expr {$xr - [right_of $model $l $nf 0]}]
    set right [place $name $model $w $l $nf $x $y $gates]
    if {abs($right - $xr) > 0.01} { error "$name ends at $right, not at $xr" }
    return [lindex $::dev($name) 7]
}

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# metal2 stub from y0 to a metal3 track at yt, with its via2
set stubs {}
proc stub {x y0 yt {net ""}} {
    if {$yt < $y0} { set a [expr {$yt - 0.2}]; set b $y0 } else { set a $y0; set b [expr {$yt + 0.2}] }
    rect metal2 [expr {$x - 0.1}] $a [expr {$x + 0.1}] $b
    via via2 $x $yt
    lappend ::stubs [list $x $a $b $net]
}

proc sd {name i yt {net ""}} {
    global dev
    lassign $dev($name) x y w
    stub [stripe_x $name $i] [expr {$y + 0.59 + $w / 2.0}] $yt $net
}

# gate pads carry metal1 only and are widened to the area rule; a via1 on the
# used pad, with metal2 endcaps to the sides, takes the gate to its stub
proc finger {name k yt {net ""} {side ""}} {
    global dev
    lassign $dev($name) x y w l nf gates
    if {$side ne ""} { set gates $side }
    set top [expr {$y + $w + 0.81}]
    set bottom [expr {$y + 0.37}]
    set gx [gate_x $name $k]
    foreach yp [list $top $bottom] {
        rect metal1 [expr {$gx - 0.3}] [expr {$yp - 0.105}] [expr {$gx + 0.3}] [expr {$yp + 0.105}]
    }
    if {$gates eq "top"} { set yp $top } else { set yp $bottom }
    via via1 $gx $yp
    rect metal2 [expr {$gx - 0.15}] [expr {$yp - 0.1}] [expr {$gx + 0.15}] [expr {$yp + 0.1}]
    stub $gx $yp $yt $net
}

proc gate {name yt} {
    for {set k 0} {$k < [lindex $::dev($name) 4]} {incr k} { finger $name $k $yt }
}

# ring tap: metal1 tongue out of the ring's lower (or upper) left corner, via1, stub
proc ring {name yt {net ""}} {
    global dev
    lassign $dev($name) x y w
    if {$yt < $y} {
        rect metal1 [expr {$x - 0.2}] [expr {$y - 0.5}] [expr {$x + 0.2}] $y
        via via1 $x [expr {$y - 0.35}]
        stub $x [expr {$y - 0.2}] $yt $net
    } else {
        set top [expr {$y + $w + 1.26}]
        rect metal1 [expr {$x - 0.2}] [expr {$top - 0.16}] [expr {$x + 0.2}] [expr {$top + 0.5}]
        via via1 $x [expr {$top + 0.35}]
        stub $x [expr {$top + 0.2}] $yt $net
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
    set ::stubs {}
    set ::metal4 {}
    array unset ::chan
    array unset ::span
    load $name -silent
    select top cell
    erase
}

proc finish {name ports} {
    global out
    check_stubs
    set i 1
    foreach p $ports {
        port $p index $i
        incr i
    }
    select top cell
    gds write $out/$name.gds
}

# stubs must keep metal2 and via2 spacing, those of one net too unless they coincide
proc check_stubs {} {
    set sorted [lsort -real -index 0 $::stubs]
    set n [llength $sorted]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $sorted $i] x a b net
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $sorted $j] x2 a2 b2 net2
            if {$x2 - $x >= 0.41} break
            if {($net ne $net2 || $x2 - $x > 0.005) && $a2 < $b + 0.21 && $a < $b2 + 0.21} {
                error "stubs of $net and $net2 meet at x $x, y $a to $b"
            }
        }
    }
}

# channels whose levels are listed bottom up; a level is a net, or several nets whose
# tracks lie apart
array set chan {}
array set span {}

proc channel {name y0 levels} {
    global chan
    set i 0
    foreach level $levels {
        foreach net $level { set chan($name,$net) [expr {$y0 + 0.6 + 0.8 * $i}] }
        incr i
    }
    return [expr {$y0 + 0.4 + 0.8 * $i}]
}

proc at {c net x} {
    global chan span
    if {![info exists chan($c,$net)]} { error "no track $net in channel $c" }
    lappend span($c,$net) $x
    return $chan($c,$net)
}

proc sd_to {name i c net} { sd $name $i [at $c $net [stripe_x $name $i]] [lindex [split $net ~] 0] }
proc finger_to {name k c net} { finger $name $k [at $c $net [gate_x $name $k]] [lindex [split $net ~] 0] }
proc gate_to {name c net} {
    for {set k 0} {$k < [lindex $::dev($name) 4]} {incr k} { finger_to $name $k $c $net }
}
proc ring_to {name c net} { ring $name [at $c $net [lindex $::dev($name) 0]] [lindex [split $net ~] 0] }

# stubs wait until the channel beside a row is placed
set todo {}
proc flush {} {
    foreach command $::todo { {*}$command }
    set ::todo {}
}

# a row of single devices, each {name model w l nf drain source gate}, with the drain
# and source nets alternating along the stripes; returns the right edge
proc devices {x gap y gates c_gate c_sd list {rails {VSS VDD}}} {
    foreach d $list {
        lassign $d name model w l nf dn sn g
        set x [expr {[place $name $model $w $l $nf $x $y $gates] + $gap}]
        wire_later $name $c_gate $c_sd $dn $sn $g $rails
    }
    return $x
}

# rails names the tracks that take the rings of nmos and pmos
proc wire_later {name c_gate c_sd dn sn g {rails {VSS VDD}}} {
    set nf [lindex $::dev($name) 4]
    for {set i 0} {$i <= $nf} {incr i} {
        lappend ::todo [list sd_to $name $i $c_sd [expr {$i % 2 ? $sn : $dn}]]
    }
    lappend ::todo [list gate_to $name $c_gate $g]
    set ring [lindex $rails [string match *pmos [lindex $::dev($name) 6]]]
    lappend ::todo [list ring_to $name $c_sd $ring]
}

# a mirror row drawn as one device from its fingers' owners in drawing order. units
# gives each owner its gate and drain; a dummy takes the rail on its gate and the
# source net on both stripes. The stripes alternate source and drain from the first
# finger's inner side, so a unit's fingers pair about their drain stripe.
array set cells {}
proc unit_row {name model w l x y fingers rail source units gates} {
    set n [llength $fingers]
    if {[lindex $fingers 0] ne "dummy" || [lindex $fingers end] ne "dummy"} {
        error "row $name does not start and end with a dummy"
    }
    set stripes {}
    for {set i 0} {$i <= $n} {incr i} {
        set left [lindex $fingers [expr {$i - 1}]]
        set right [lindex $fingers $i]
        if {$i == 0 || $i == $n || $i % 2 || ($left eq "dummy" && $right eq "dummy")} {
            lappend stripes $source
        } elseif {$left ne $right || $left eq "dummy"} {
            error "row $name puts $left and $right on drain stripe $i"
        } else {
            lappend stripes [lindex [dict get $units $left] 1]
        }
    }
    set nets {}
    foreach owner $fingers {
        if {$owner eq "dummy"} {
            lappend nets $rail
        } elseif {[dict exists $units $owner]} {
            lappend nets [lindex [dict get $units $owner] 0]
        } else {
            error "row $name has no unit $owner"
        }
    }
    set right [place $name $model $w $l $n $x $y $gates]
    set ::cells($name) [list $stripes $nets]
    return $right
}

proc unit_wire {name c_gate c_sd ring} {
    lassign $::cells($name) stripes nets
    set i 0
    foreach net $stripes { lappend ::todo [list sd_to $name $i $c_sd $net]; incr i }
    set k 0
    foreach net $nets { lappend ::todo [list finger_to $name $k $c_gate $net]; incr k }
    lappend ::todo [list ring_to $name $c_sd $ring]
}

# metal4 drawn so far, as {x1 y1 x2 y2 net}
set metal4 {}
proc claim {x1 y1 x2 y2 net} {
    foreach r $::metal4 {
        lassign $r a1 b1 a2 b2 other
        if {$other ne $net && $x1 < $a2 + 0.3 && $a1 < $x2 + 0.3 && $y1 < $b2 + 0.3 && $b1 < $y2 + 0.3} {
            error "metal4 of $net at $x1 $y1 meets $other"
        }
    }
    lappend ::metal4 [list $x1 $y1 $x2 $y2 $net]
}

# links as {x net {channel ...}}, where a channel may name a track as channel:track
proc links {list} {
    global chan
    foreach entry $list {
        lassign $entry x net channels
        set ys {}
        foreach c $channels {
            lassign [split $c :] c key
            if {$key eq ""} { set key $net }
            lappend ys [at $c $key $x]
        }
        set lo [tcl::mathfunc::min {*}$ys]
        set hi [tcl::mathfunc::max {*}$ys]
        claim [expr {$x - 0.15}] [expr {$lo - 0.2}] [expr {$x + 0.15}] [expr {$hi + 0.2}] $net
        link $x $ys
    }
}

# every track over its stubs, links and pin; tracks sharing a level must lie apart
proc tracks {} {
    global chan span
    array set level {}
    foreach key [lsort [array names span]] {
        set a [expr {[tcl::mathfunc::min {*}$span($key)] - 0.3}]
        set b [expr {[tcl::mathfunc::max {*}$span($key)] + 0.3}]
        lassign [split $key ,] c net
        set y $chan($key)
        if {[info exists level($c,$y)]} {
            foreach other $level($c,$y) {
                lassign $other a2 b2 net2
                if {$a < $b2 + 0.3 && $a2 < $b + 0.3} { error "tracks $net and $net2 meet in channel $c" }
            }
        }
        lappend level($c,$y) [list $a $b $net]
        track $y $a $b
    }
}

# a port's pin on its track at x, with the track drawn through it
proc port_at {c net x} {
    at $c $net $x
    at $c $net [expr {$x + 0.4}]
    lappend ::pins [list [lindex [split $net ~] 0] $::chan($c,$net) $x]
}

proc pins {} {
    foreach p $::pins { pin {*}$p }
    set ::pins {}
}
set pins {}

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

# a MIM array of nx units with its lower left at x y; returns its outline
proc mim {name w l nx x y} {
    box $x $y $x $y
    magic::gencell sg13g2::cap_cmim $name w $w l $l nx $nx ny 1
    select cell $name
    move to $x $y
    set outline [box values]
    select clear

    # the generator leaves an array's plates apart: metal5 joins the bottom plates
    # along their margin, TopMetal1 the top plates along their upper edge
    lassign $outline x1 y1 x2 y2
    if {$nx > 1} {
        rect metal5 $x1 $y1 $x2 [expr {$y1 + 0.4}]
        rect metal6 [expr {$x1 + 1}] [expr {$y2 - 2.9}] [expr {$x2 - 1}] [expr {$y2 - 1.0}]
    }
    return $outline
}

# bottom plate tab at x on the edge at y, out in direction s to a track
proc mim_ground {x e s c net} {
    box_of metal5 [expr {$x - 1}] [expr {$e + $s * 1.6}] [expr {$x + 1}] $e
    box_of via4 [expr {$x - 0.5}] [expr {$e + $s * 1.3}] [expr {$x + 0.5}] [expr {$e + $s * 0.3}]
    set yt [at $c $net $x]
    box_of metal4 [expr {$x - 0.5}] [expr {$yt + $s * 0.2}] [expr {$x + 0.5}] [expr {$e + $s * 0.3}]
    claim [expr {$x - 0.5}] [expr {min($yt - 0.2, $e)}] [expr {$x + 0.5}] [expr {max($yt + 0.2, $e)}] $net
    via via3 $x $yt
}

# top plate on TopMetal1 from inside the edge at y to an island d beyond it, and down
# through metal5 and metal4 to a track
proc mim_plate {x e s d c net} {
    box_of metal6 [expr {$x - 1}] [expr {$e - $s * 1.5}] [expr {$x + 1}] [expr {$e + $s * ($d + 1.4)}]
    box_of metal5 [expr {$x - 0.4}] [expr {$e + $s * $d}] [expr {$x + 0.4}] [expr {$e + $s * ($d + 2)}]
    box_of via5 [expr {$x - 0.4}] [expr {$e + $s * $d}] [expr {$x + 0.4}] [expr {$e + $s * ($d + 0.8)}]
    box_of via4 [expr {$x - 0.3}] [expr {$e + $s * ($d + 1.3)}] [expr {$x + 0.3}] [expr {$e + $s * ($d + 1.9)}]
    set yt [at $c $net $x]
    box_of metal4 [expr {$x - 0.3}] [expr {$yt + $s * 0.2}] [expr {$x + 0.3}] [expr {$e + $s * ($d + 1.3)}]
    claim [expr {$x - 0.3}] [expr {min($yt - 0.2, $e + $s * ($d + 1.3))}] [expr {$x + 0.3}] [expr {max($yt + 0.2, $e + $s * ($d + 1.3))}] $net
    via via3 $x $yt
}
