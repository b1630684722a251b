# SIZES AND NETS
# Every device is read from the schematic's netlist, so the layout follows a change there. A MOS
# gives one finger's width to the generator, while the netlist's W is the total.
set FAIL 0
proc fail {msg} { puts stderr "LAYOUT ERROR: $msg"; set ::FAIL 1 }
proc num {line key} {
    if {![regexp "\\s$key=(\[0-9.eE+-\]+)(\\s|$)" $line -> v] || ![string is double -strict $v]} {
        return ""
    }
    return $v
}
set f [open build/xschem/lna_bias.spice]
regsub -all {\n\+} [read $f] " " netlist
close $f
foreach line [split $netlist \n] {
    if {![regexp {^X(\S+)\s+(.*?)\s+sky130_fd_pr__(\S+)\s} $line -> name nets model]} continue
    set NETS($name) $nets
    set MODEL($name) $model
    if {[string match {[np]fet_01v8} $model]} {
        set w [num $line W]; set l [num $line L]; set nf [num $line nf]
        if {$w eq "" || $l eq "" || $nf eq "" || $nf < 1 || [llength $nets] != 4} { fail "no W, L, nf or four nets for X$name"; continue }
        # The generator takes 2.0 for another device than 2, so widths are written as %g.
        set SZ($name) [list [format %g [expr {double($w) / $nf}]] $l [expr {int($nf)}]]
        if {[num $line m] ni {"" 1}} { fail "X$name has m=[num $line m], which is not drawn" }
    } elseif {[string match res_high_po_* $model]} {
        set l [num $line L]
        if {$l eq "" || [llength $nets] != 3} { fail "no L or three nets for X$name"; continue }
        set SZ($name) [list $l]
        if {[num $line m] ni {"" 1}} { fail "X$name has m=[num $line m], which is not drawn" }
    } elseif {$model eq "cap_mim_m3_1"} {
        set w [num $line W]; set l [num $line L]; set m [num $line m]
        if {$w eq "" || $l eq "" || $m eq "" || [llength $nets] != 2} { fail "no W, L, m or two nets for X$name"; continue }
        set SZ($name) [list $w $l [expr {int($m)}]]
    } else {
        fail "no drawing for X$name ($model)"
    }
}
if {[array size SZ] == 0} { fail "no devices read from build/xschem/lna_bias.spice" }
if {$FAIL} { puts stderr "LAYOUT ERROR: not written"; quit -noprompt }
# MIM units stacked in columns of this many
set MIMROWS 2

# DRAWING HELPERS
proc g {v} { return [format %.3fum [expr {round($v * 200.0) / 200.0}]] }
proc bx {x1 y1 x2 y2} { box [g $x1] [g $y1] [g $x2] [g $y2] }
proc rect {layer x1 y1 x2 y2} { bx $x1 $y1 $x2 $y2; paint $layer }
proc cbox {x y s} {
    set h [expr {$s / 2.0}]
    set x [expr {round($x * 200.0) / 200.0}]; set y [expr {round($y * 200.0) / 200.0}]
    bx [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# via stack to a metal4 pin, which drops to its net's track in the row's band
proc pin {from x y net} {
    if {$from eq "m1"} { cbox $x $y 0.26; sky130::via1_draw }
    rect m2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    cbox $x $y 0.28; sky130::via2_draw
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    cbox $x $y 0.32; sky130::via3_draw
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    lappend ::pins [list $net $x $y $::BAND]
}
proc top {y} { if {$y > $::YTOP} { set ::YTOP $y } }

set X 0.0
set ROW 0
set BAND b0
set DRY 0         ;# a dry pass only lists the nets that a row will have
set PRED {}
set BANDS {}
set UP 1          ;# the row lies under its band
set ROWY 0.0     ;# bottom of every device in the row (its guard ring's lower side lies on the rail)
set YTOP 0.0
set pins {}
set rails {}
set blocks {}

# substrate rails
proc rail_start {net} {
    if {$::X > 0} { set ::X [expr {$::X + 2.0}] }
    set ::RAILNET $net
    set ::RAILX $::X
}
proc rail_end {} {
    if {$::DRY} { lappend ::PRED $::RAILNET; return }
    railtap
    lappend ::rails [list $::RAILNET $::RAILX $::X $::ROWY]
}
proc railtap {} {
    pin m1 [expr {$::X + 0.6}] [expr {$::ROWY - 0.25}] $::RAILNET
    set ::X [expr {$::X + 2.1}]
}

# MOS in its own guard ring
# The generator puts the gate contacts of a multi-finger nfet under L 0.26 alternately at
# the top and the bottom, so both gate rows are strapped on every device.
proc mos {name type w l nf d gnet s {gpin 1}} {
    global X ROWY
    set xl [expr {$X + 1.5}]
    bx $xl $ROWY $xl $ROWY
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf guard 1 viagb 100
    select clear
    lassign [cellname list property [instance list celldef $name] FIXED_BBOX] a b c e
    set fw [expr {($c - $a) / 200.0}]
    set fh [expr {($e - $b) / 200.0}]
    set yc [expr {$ROWY + $fh / 2.0}]
    set yt [expr {$ROWY + $fh}]
    set p [expr {($fw - 1.14) / $nf}]
    set x0 [expr {$xl + 0.57}]
    # gate straps
    set ph [expr {$l / 2.0 - 0.02}]
    if {$ph < 0.145} { set ph 0.145 }
    set xge [expr {$x0 + ($nf - 0.5) * $p + $ph}]
    set xg [expr {$xl - 0.9}]
    foreach yg [list [expr {$yt - 0.51}] [expr {$ROWY + 0.51}]] {
        rect m1 $xg [expr {$yg - 0.115}] $xge [expr {$yg + 0.115}]
    }
    rect m1 $xg [expr {$ROWY + 0.395}] [expr {$xg + 0.3}] [expr {$yt - 0.395}]
    if {$gpin} { pin m1 [expr {$xl - 0.75}] $yc $gnet }
    # drain and source combs
    # Metal1 is widened to the via and runs 0.03 past it, because a via1 on a thin finger
    # fails via.5a otherwise.
    set xd [expr {$xl + $fw + 0.9}]
    set xs [expr {$xd + 1.2}]
    set srail [expr {$s eq $::RAILNET}]
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$x0 + $k * $p}]
        set isd [expr {$k % 2 == 0}]
        if {$w >= 1.0} {
            if {$isd} { set v1 [expr {$yc + 0.1}]; set v2 [expr {$yc + $w / 2.0 - 0.05}]
            } else { set v1 [expr {$yc - $w / 2.0 + 0.05}]; set v2 [expr {$yc - 0.1}] }
        } else { set v1 [expr {$yc - 0.13}]; set v2 [expr {$yc + 0.13}] }
        rect m1 [expr {$xk - 0.13}] [expr {$v1 - 0.03}] [expr {$xk + 0.13}] [expr {$v2 + 0.03}]
        rect via1 [expr {$xk - 0.13}] $v1 [expr {$xk + 0.13}] $v2
        if {$isd} { rect m2 [expr {$xk - 0.13}] [expr {$v1 - 0.05}] [expr {$xk + 0.13}] [expr {$yt + 1.05}]
        } else { rect m2 [expr {$xk - 0.13}] [expr {$ROWY - 0.6}] [expr {$xk + 0.13}] [expr {$v2 + 0.05}] }
    }
    rect m2 [expr {$x0 - 0.13}] [expr {$yt + 0.45}] [expr {$xd + 0.3}] [expr {$yt + 1.05}]
    pin m2 $xd [expr {$yt + 0.75}] $d
    set xs1 [expr {$x0 + $p - 0.13}]
    set xsl [expr {$x0 + ($nf - ($nf % 2 == 0)) * $p + 0.13}]
    if {$srail} {
        rect m2 $xs1 [expr {$ROWY - 0.6}] $xsl $ROWY
        rect via1 $xs1 [expr {$ROWY - 0.55}] $xsl [expr {$ROWY - 0.29}]
        set X [expr {$xd + 1.2}]
    } else {
        rect m2 $xs1 [expr {$ROWY - 0.6}] [expr {$xs + 0.3}] $ROWY
        pin m2 $xs [expr {$ROWY - 0.3}] $s
        set X [expr {$xs + 1.2}]
    }
    top [expr {$yt + 1.05}]
}

# The bulk of a MOS is its guard ring, which lies on the row's rail.
proc netsof {name} {
    if {![info exists ::NETS($name)]} { fail "X$name is not in the netlist"; return {} }
    lassign $::NETS($name) d g s b
    set type $::MODEL($name)
    if {$b ne $::RAILNET} { fail "X$name has its bulk on $b, not on the rail $::RAILNET" }
    return [list $type $d $g $s]
}
proc dev {name} {
    lassign [netsof $name] type d g s
    if {$::DRY} { lappend ::PRED $d $g $s; return }
    if {$type eq ""} return
    lassign $::SZ($name) w l nf
    mos $name $type $w $l $nf $d $g $s
    set ::DRAWN($name) $nf
}

# Pieces of matched devices in a row, each in its own ring. PIECES lists {name fingers} in
# drawing order; the fingers of each device must add up to its own. With SHARE one metal1
# line joins all the gates, which must then be one net.
proc ccrow {pieces {share 0}} {
    if {$::DRY} {
        foreach it $pieces { lappend ::PRED {*}[lrange [netsof [lindex $it 0]] 1 3] }
        return
    }
    set x1 $::X
    set i 0
    foreach it $pieces {
        lassign $it name nf
        lassign [netsof $name] type d g s
        if {$type eq ""} return
        lassign $::SZ($name) w l
        mos ${name}_$i $type $w $l $nf $d $g $s [expr {!$share || $i == 0}]
        if {![info exists ::DRAWN($name)]} { set ::DRAWN($name) 0 }
        incr ::DRAWN($name) $nf
        lappend gates $g
        incr i
    }
    if {$share} {
        if {[llength [lsort -unique $gates]] != 1} { fail "shared gate line over [lsort -unique $gates]" }
        rect m1 [expr {$x1 + 0.6}] [expr {$::ROWY + 0.395}] $::X [expr {$::ROWY + 0.625}]
    }
}

# one-finger dummy of a device's unit, every terminal on the rail
proc dummy {name like} {
    if {$::DRY} return
    lassign $::SZ($like) w l
    mos $name $::MODEL($like) $w $l 1 $::RAILNET $::RAILNET $::RAILNET
}

# high-po strip in its own guard ring, with its first net at the top or, with FLIP, at the foot
# L, INST and ENDS override the netlist's length, name and nets for one of several strips in series.
proc res1 {name {flip 0} {l {}} {inst {}} {ends {}}} {
    global X ROWY
    if {![info exists ::NETS($name)]} { fail "X$name is not in the netlist"; return }
    lassign $::NETS($name) n1 n2 b
    if {$ends ne ""} { lassign $ends n1 n2 }
    if {$::DRY} { lappend ::PRED $n1 $n2; return }
    if {$b ne $::RAILNET} { fail "X$name has its body on $b, not on the rail $::RAILNET" }
    if {$l eq ""} { set l [lindex $::SZ($name) 0] }
    if {$inst eq ""} { set inst $name }
    if {$flip} { lassign [list $n1 $n2] n2 n1 }
    bx [expr {$X + 1.0}] $ROWY [expr {$X + 1.0}] $ROWY
    magic::gencell sky130::sky130_fd_pr__$::MODEL($name) $inst l $l guard 1 viagb 100
    lassign [select bbox] a b c e
    select clear
    set xc [expr {($a + $c) / 400.0}]; set yc [expr {($b + $e) / 400.0}]
    set yp [expr {$l / 2.0 - 0.08 + 1.0775}]
    pin m1 $xc [expr {$yc + $yp}] $n1
    set yb [expr {$yc - $yp}]
    rect m1 $xc [expr {$yb - 0.15}] [expr {$xc + 1.2}] [expr {$yb + 0.15}]
    pin m1 [expr {$xc + 1.2}] $yb $n2
    set X [expr {$xc + 2.7}]
    top [expr {$e / 200.0}]
    if {![info exists ::DRAWN($name)]} { set ::DRAWN($name) 0 }
    set ::DRAWN($name) [expr {$::DRAWN($name) + $l}]
}

# TRACK BANDS
# Every two rows share a band of metal3 tracks, one a net, and metal4 drops join the pins to
# them. Jumpers on metal4 join the tracks of a net in the two bands.
proc tw {net} { if {$net in {VSS VDD}} { return 2.0 } else { return 0.6 } }
# The band's height follows from its nets alone. Their order is set once both rows stand: where
# a pin of the lower row and one of the upper row share an x, the lower pin's net goes below,
# so that the two drops never overlap.
proc band {name y {more {}}} {
    set nets {}
    foreach p $::pins {
        lassign $p net x py b
        if {$b eq $name && $net ni $nets} { lappend nets $net }
    }
    foreach net $more { if {$net ni $nets} { lappend nets $net } }
    set ::BANDNETS($name) $nets
    set ::BANDY($name) $y
    foreach n $nets { set y [expr {$y + [tw $n] + 0.9}] }
    return $y
}
proc bandorder {name split} {
    set nets $::BANDNETS($name)
    foreach n $nets { set below($n) {} }
    foreach p $::pins {
        lassign $p a xa ya ba
        if {$ba ne $name || $ya > $split} continue
        foreach q $::pins {
            lassign $q b xb yb bb
            if {$bb eq $name && $yb > $split && $a ne $b && abs($xa - $xb) <= 1.15 && $a ni $below($b)} {
                lappend below($b) $a
            }
        }
    }
    set order {}
    while {[llength $nets]} {
        set next ""
        foreach n $nets {
            set free 1
            foreach m $below($n) { if {$m in $nets} { set free 0; break } }
            if {$free} { set next $n; break }
        }
        if {$next eq ""} { fail "no order of the tracks in $name for [join $nets]"; set next [lindex $nets 0] }
        lappend order $next
        set nets [lsearch -all -inline -not -exact $nets $next]
    }
    set y $::BANDY($name)
    foreach n $order {
        set y [expr {$y + [tw $n] / 2.0}]
        set ::TY($name,$n) $y
        set y [expr {$y + [tw $n] / 2.0 + 0.9}]
    }
}
proc rowsize {} {
    puts "ROW $::ROW [format %.1f $::X] x [format %.1f [expr {$::YTOP - $::ROWY}]] um"
    incr ::ROW
}
# Two rows share a band: the lower one drops up to it and the upper one down. The upper row is
# run dry first for its nets, because the band's height sets where that row stands. SHIFT moves
# the upper row right where two nets would each need their track below the other's.
proc rowpair {lower upper {shift 0.0}} {
    set ::X 0.0
    set ::UP 1
    uplevel #0 $lower
    rowsize
    set ::DRY 1
    set ::PRED {}
    uplevel #0 $upper
    set ::DRY 0
    set y [band $::BAND [expr {$::YTOP + 3.0}] $::PRED]
    lappend ::BANDS $::BAND
    set ::ROWY [expr {$y + 3.0}]
    set ::YTOP $::ROWY
    set ::X $shift
    set ::UP 0
    uplevel #0 $upper
    rowsize
    bandorder $::BAND [expr {$::ROWY - 1.0}]
    set ::ROWY [expr {$::YTOP + 3.0}]
    set ::YTOP $::ROWY
    set ::BAND b[llength $::BANDS]
}

# MIM arrays in the row
# The generator keeps the FIXED_BBOX of an array's last unit only, so an array is placed by
# its selection box. It also caps L at 30 um unless lmax is raised. The pins sit on the unit
# of each column that is nearest the band, so that no drop crosses another unit, and jumpers
# keep off the arrays.
proc mim {name} {
    global X ROWY
    if {![info exists ::NETS($name)]} { fail "X$name is not in the netlist"; return }
    lassign $::NETS($name) topnet botnet
    if {$::DRY} { lappend ::PRED $topnet $botnet; return }
    lassign $::SZ($name) w l n
    set parts {}
    if {$n / $::MIMROWS > 0} { lappend parts [list [expr {$n / $::MIMROWS}] $::MIMROWS] }
    if {$n % $::MIMROWS} { lappend parts [list 1 [expr {$n % $::MIMROWS}]] }
    set k 0
    foreach pt $parts {
        lassign $pt nx ny
        set inst ${name}_$k
        set x1 [expr {$X + 1.5}]
        bx $x1 $ROWY $x1 $ROWY
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $inst w $w l $l nx $nx ny $ny lmax 40 wmax 40
        lassign [select bbox] a b c e
        move e [g [expr {$x1 - $a / 200.0}]]
        move n [g [expr {$ROWY - $b / 200.0}]]
        lassign [select bbox] a b c e
        select clear
        foreach v {a b c e} { set $v [expr {[set $v] / 200.0}] }
        set fw [expr {($c - $a - ($nx - 1) * 1.2) / $nx}]
        if {$::UP} { set cy [expr {$e - ($e - $b) / $ny / 2.0}] } else { set cy [expr {$b + ($e - $b) / $ny / 2.0}] }
        for {set i 0} {$i < $nx} {incr i} {
            set cx [expr {$a + 0.2 + $w / 2.0 + $i * ($fw + 1.2)}]
            lappend ::pins [list $topnet $cx $cy $::BAND]
            lappend ::pins [list $botnet [expr {$cx + $w / 2.0 + 1.4}] $cy $::BAND]
        }
        lappend ::blocks [list $a $b $c $e]
        set X $c
        top $e
        incr k
    }
    set ::DRAWN($name) $n
}

file mkdir build/layout_bias
cd build/layout_bias
load lna_bias

# ROW 0: NMOS CORE, UNDER THE FIRST BAND
rowpair {
    rail_start VSS
    # MN2 is four times MN1. Both are cut into two-finger units, so that every unit has the same
    # diffusion ends, and interleaved symmetrically about the centre, so that a gradient moves
    # both centroids alike. A dummy at each end gives the outer units the neighbours of the rest.
    dummy MND1 MN1
    ccrow {{MN2 2} {MN2 2} {MN1 2} {MN2 2} {MN2 2} {MN2 2} {MN2 2} {MN1 2} {MN2 2} {MN2 2}} 1
    dummy MND2 MN1
    # cascodes in the same symmetric order, one finger of MN1C on each side of the centre
    ccrow {{MN2C 2} {MN1C 1} {MN2C 2} {MN2C 2} {MN1C 1} {MN2C 2}} 1
    dev MN3
    dev MN5
    rail_end
} {
    # ROW 1: RESISTORS, CAPACITORS AND SWITCHES, OVER THE FIRST BAND
    rail_start VSS
    # R1 alone sets IREF and is matched to nothing, so it stays one strip as in the schematic.
    # Two strips in series add a pair of heads and lowered IREF by 5% (41.0 against 43.2 uA at tt).
    res1 R1
    foreach r {R2 R3 R4 R5 R6 R7} flip {0 1 0 1 0 1} { res1 $r $flip }
    res1 RC
    rail_end
    mim CR
    mim C1
    rail_start VSS
    dev MNNC
    dev MN4
    dev MN4C
    dev MN10
    dev MN11
    rail_end
}

# ROW 2: PMOS MIRRORS, VGS-OVER-R NMOS, UNDER THE SECOND BAND
rowpair {
    rail_start VDD
    # MP1 and MP2 set the loop's current ratio, so they stand in an ABBA pattern of one-finger
    # units. MP4 and MP16 copy them into IREF and ICAS, so their halves flank the pair on both
    # sides and all four share one centroid.
    ccrow {{MP4 4} {MP16 4} {MP1 1} {MP2 1} {MP2 1} {MP1 1} {MP16 4} {MP4 4}} 1
    dev MP1C
    dev MP2C
    dev MP4C
    dev MP16C
    dev MP3
    dev MFC
    dev MFCC
    rail_end
    rail_start VSS
    dev MC1
    dev MCD
    dev MC2
    dev MPDC
    dev MN6
    dev MN7
    dev MN8
    dev MN9
    rail_end
} {
    # ROW 3: PMOS OUTPUTS, SENSE AND SCHMITT, OVER THE SECOND BAND
    rail_start VDD
    # MPC0 sets the VGS-over-R shares of RC, IREF and ICAS, so it stands at the centre with
    # its three copies split symmetrically about it.
    ccrow {{MPCC 2} {MPCR 2} {MPCI 2} {MPC0 2} {MPC0 2} {MPCI 2} {MPCR 2} {MPCC 2}} 1
    dev MPCRC
    dev MPCIC
    dev MPNC
    dev MP5
    dev MP6
    dev MP7
    dev MP8
    dev MP9
    dev MP10
    dev MP11
    dev MP12
    dev MP13
    dev MP14
    dev MP15
    dev MPUC
    rail_end
    rail_start VSS
    dev MN12
    dev MN13
    dev MN14
    dev MN15
    dev MN16
    rail_end
} 0.6

foreach r $rails {
    lassign $r net x1 x2 y
    rect m1 $x1 [expr {$y - 0.6}] $x2 [expr {$y + 0.15}]
}

# every device of the netlist drawn whole
foreach name [array names SZ] {
    if {![info exists DRAWN($name)]} { fail "X$name is not drawn"; continue }
    set want [lindex $SZ($name) [expr {[llength $SZ($name)] == 1 ? 0 : 2}]]
    if {abs($DRAWN($name) - $want) > 0.001} { fail "X$name drawn with $DRAWN($name), not $want" }
}

# DROPS, JUMPERS AND TRACKS
set segs {}
foreach p $pins {
    lassign $p net x y b
    if {![info exists TY($b,$net)]} { fail "no $b track for $net"; continue }
    lappend segs [list $net $x $y $TY($b,$net)]
}
proc clash {net x y1 y2 {own 0}} {
    if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
    if {$own} { set bks $::blocks } else { set bks {} }
    foreach bk $bks {
        lassign $bk a b c e
        if {$x > $a - 0.6 && $x < $c + 0.6 && $y1 < $e + 0.6 && $y2 > $b - 0.6} { return "a MIM array" }
    }
    foreach s $::segs {
        lassign $s n sx sa sb
        if {($n eq $net && !$own) || abs($sx - $x) > 1.15} continue
        if {$sa > $sb} { lassign [list $sa $sb] sb sa }
        if {$sa < $y2 + 0.6 && $sb > $y1 - 0.6} { return "$n at $sx" }
    }
    return ""
}
set n [llength $segs]
for {set i 0} {$i < $n} {incr i} {
    lassign [lindex $segs $i] net x y1 y2
    set c [clash $net $x $y1 $y2]
    if {$c ne ""} { fail "drop of $net at $x meets $c" }
}
# one jumper between each two bands that a net has, in order
# The jumper stands where the pins of the two bands overlap in x, or in the gap between them,
# so that neither track runs further than it must. It keeps clear of its own net's drops too,
# because two via3 a few nm apart break via3.2.
set nets {}
foreach p $pins { if {[lindex $p 0] ni $nets} { lappend nets [lindex $p 0] } }
foreach net $nets {
    set have {}
    foreach b $BANDS { set xs($b) {} }
    foreach p $pins {
        lassign $p n x y b
        if {$n eq $net} { lappend xs($b) $x; if {$b ni $have} { lappend have $b } }
    }
    set have [lsort -command {apply {{a b} { expr {[lsearch $::BANDS $a] - [lsearch $::BANDS $b]} }}} $have]
    for {set k 1} {$k < [llength $have]} {incr k} {
        set ba [lindex $have [expr {$k - 1}]]
        set bb [lindex $have $k]
        set lo [expr {max([tcl::mathfunc::min {*}$xs($ba)], [tcl::mathfunc::min {*}$xs($bb)])}]
        set hi [expr {min([tcl::mathfunc::max {*}$xs($ba)], [tcl::mathfunc::max {*}$xs($bb)])}]
        set x0 [expr {($lo + $hi) / 2.0}]
        set found 0
        for {set j 0} {$j < 2000} {incr j} {
            set x [expr {$x0 + (($j % 2) ? 1 : -1) * (($j + 1) / 2) * 0.6}]
            if {$x > 1.0 && [clash $net $x $TY($ba,$net) $TY($bb,$net) 1] eq ""} { set found 1; break }
        }
        if {!$found} { fail "no place for a jumper of $net from $ba to $bb"; continue }
        lappend segs [list $net $x $TY($ba,$net) $TY($bb,$net)]
    }
}
foreach s $segs {
    lassign $s net x y1 y2
    if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
    rect m4 [expr {$x - 0.3}] [expr {$y1 - 0.3}] [expr {$x + 0.3}] [expr {$y2 + 0.3}]
}
foreach s $segs {
    lassign $s net x y1 y2
    foreach y [list $y1 $y2] {
        foreach b $BANDS {
            if {[info exists TY($b,$net)] && abs($TY($b,$net) - $y) < 0.001} {
                cbox $x $y 0.32; sky130::via3_draw
                lappend XS($b,$net) $x
            }
        }
    }
}
foreach key [array names XS] {
    lassign [split $key ,] b net
    set h [expr {[tw $net] / 2.0}]
    set x1 [expr {[tcl::mathfunc::min {*}$XS($key)] - 0.5}]
    set x2 [expr {[tcl::mathfunc::max {*}$XS($key)] + 0.5}]
    rect m3 $x1 [expr {$TY($key) - $h}] $x2 [expr {$TY($key) + $h}]
    set XL($key) $x1
}

# PORTS
set idx 1
foreach net {VDD VSS IREF ICAS EN EN_B FC_DONE} {
    set b ""
    foreach bn $BANDS { if {[info exists XL($bn,$net)]} { set b $bn; break } }
    if {$b eq ""} { fail "no track for the port $net"; continue }
    set x [expr {$XL($b,$net) + 0.3}]
    set y $TY($b,$net)
    bx [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    label $net c metal3
    port make $idx
    incr idx
}

select top cell
set bb [box values]
puts "LAYOUT SIZE [expr {([lindex $bb 2] - [lindex $bb 0]) / 200.0}] x [expr {([lindex $bb 3] - [lindex $bb 1]) / 200.0}] um"
if {$FAIL} {
    puts stderr "LAYOUT ERROR: not written"
} else {
    writeall force
    gds write lna_bias
}
quit -noprompt
