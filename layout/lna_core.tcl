# SIZES
# Every device is read from the blocks' netlists that `make netlists` writes and from the core's
# own netlist, which adds the supply decoupling. A MOS gives one finger's W (the generator's w),
# L and the fingers, a resistor one strip's L, and a MIM the unit's W and L and the units.
set NETLISTS {build/xschem/lna_cg.spice build/xschem/lna_cs.spice build/xschem/lna_comb.spice
    build/xschem/lna_trim.spice build/xschem/lna_mirror.spice spice/lna_core.spice}
set FAIL 0
proc fail {text} { puts stderr "LAYOUT ERROR: $text"; set ::FAIL 1 }
proc param {line key} {
    if {![regexp "\\s${key}=(\[0-9.\]+)" $line -> v]} { fail "no $key in: $line"; return 1 }
    return $v
}
foreach file $NETLISTS {
    if {[catch {open $file} fh]} { fail "cannot read $file"; continue }
    set text [read $fh]
    close $fh
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        if {![regexp {^X(\S+)\s} $line -> name]} continue
        if {[regexp {sky130_fd_pr__[np]fet_01v8\s} $line]} {
            set nf [param $line nf]
            # The generator takes 2.0 for another device than 2, so widths are written as %g.
            set SZ($name) [list [format %g [expr {round(double([param $line W]) / $nf * 1000.0) / 1000.0}]] [param $line L] $nf]
        } elseif {[regexp {sky130_fd_pr__res_high_po_\S+\s} $line]} {
            set SZ($name) [list [param $line L]]
        } elseif {[regexp {sky130_fd_pr__cap_mim_m3_1\s} $line]} {
            set SZ($name) [list [param $line W] [param $line L] [param $line MF]]
        } else {
            fail "no drawing for $line"
        }
    }
}
proc drawn {name} {
    if {![info exists ::SZ($name)]} { fail "$name is not in the netlists" }
    lappend ::DRAWN $name
}
set DRAWN {}

# DC CURRENTS
# Largest branch currents in mA, fast devices at 85 C, 1.98 V and code 15, with about 20% on
# top. A path is given via cuts at 0.48 mA each for via2 and via3 and 0.29 mA for via1. The
# trim sinks (MU) carry 0.1 to 1.3 mA but are sized four times over, so that their source
# drop stays under 1 mV and the DAC's steps keep their ratios.
array set MA {
    M2 8.0  M2P 7.0  M3 4.0  M1 4.0  MC1 2.2  D1 2.2
    MS3B 1.5  MS33 1.4  MS32 0.7  MS31 0.35  MS30 0.2
    MU3B 6.0  MU33 6.0  MU32 3.0  MU31 1.5  MU30 0.3
    Y 8.0  X 2.2  T3 4.0  VDD 15.0  VSS 15.0
}
proc cuts {ma} { return [expr {max(1, int(ceil($ma / 0.48)))}] }
# M1 carries 1.8 mA but is sized as 4 mA, so that RFIN stays near 2 ohm from the pin to its
# sources, and RFIN gets two wide jumpers between its two tracks for the same reason.
array set RF {RFIN 2}

# DRAWING HELPERS
proc g {v} { return [format %.3fum [expr {round($v * 200.0) / 200.0}]] }
proc bx {x1 y1 x2 y2} { box [g $x1] [g $y1] [g $x2] [g $y2] }
proc rect {layer x1 y1 x2 y2} { bx $x1 $y1 $x2 $y2; paint $layer }
proc cbox {x y s} {
    set h [expr {$s / 2.0}]
    set x [expr {round($x * 200.0) / 200.0}]; set y [expr {round($y * 200.0) / 200.0}]
    bx [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
proc vbox {x y sx sy} {
    set x [expr {round($x * 200.0) / 200.0}]; set y [expr {round($y * 200.0) / 200.0}]
    bx [expr {$x - $sx / 2.0}] [expr {$y - $sy / 2.0}] [expr {$x + $sx / 2.0}] [expr {$y + $sy / 2.0}]
}

# via stack to a metal4 drop, N via2 and via3 cuts in a row and ROWS rows
# From metal1 the via1 row fills the same length, so it holds a cut less for every three.
proc pin {from x y net {n 1} {rows 1}} {
    set len [expr {0.6 + ($n - 1) * 0.4}]
    set h [expr {$len / 2.0}]
    set v [expr {0.3 + ($rows - 1) * 0.2}]
    if {$from eq "m1"} {
        set n1 [expr {int(floor(($len - 0.34) / 0.32)) + 1}]
        vbox $x $y [expr {0.26 + ($n1 - 1) * 0.32}] 0.26; sky130::via1_draw
    }
    if {$from ne "m3"} {
        rect m2 [expr {$x - $h}] [expr {$y - $v}] [expr {$x + $h}] [expr {$y + $v}]
        vbox $x $y [expr {0.28 + ($n - 1) * 0.4}] [expr {0.28 + ($rows - 1) * 0.4}]; sky130::via2_draw
    }
    rect m3 [expr {$x - $h}] [expr {$y - $v}] [expr {$x + $h}] [expr {$y + $v}]
    vbox $x $y [expr {0.32 + ($n - 1) * 0.4}] [expr {0.32 + ($rows - 1) * 0.4}]; sky130::via3_draw
    rect m4 [expr {$x - $h}] [expr {$y - $v}] [expr {$x + $h}] [expr {$y + $v}]
    lappend ::pins [list $net $x $y $::TIER $len]
}
proc top {y} { if {$y > $::YTOP} { set ::YTOP $y } }

# K drops of N cuts spread along a strap from X1 to X2, the drain's a quarter pitch in and
# the source's three quarters. They are placed after every fixed pin, each moved along its
# strap to the nearest place where it meets no other drop.
proc drops {x1 x2 y net k n side name} {
    lappend ::flex [list $x1 $x2 $y $net $k $n $side $::TIER $name [expr {$side ? "source" : "drain"}]]
}
set flex {}
set budget {}

set X 0.0
set ROWY 0.0
set YTOP 0.0
set TIER -1
set NEXTY 0.0
set pins {}
set rails {}
set caps {}

# substrate rails
proc rail_start {net} { set ::RAILNET $net; set ::RAILX $::X }
proc rail_end {} {
    railtap
    lappend ::rails [list $::RAILNET $::RAILX $::X $::ROWY]
}
proc railtap {} {
    pin m1 [expr {$::X + 0.6}] [expr {$::ROWY - 0.25}] $::RAILNET
    set ::X [expr {$::X + 2.1}]
}

# MOS in its own guard ring
# The generator puts the gate contacts of a multi-finger nfet under L 0.26 alternately at
# the top and the bottom, so both gate rows are strapped on every device. A device with a DC
# current given in MA gets drops along its drain and source straps sized for it.
proc mos {name type w l nf d gnet s {gpin 1} {ma 0}} {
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
    set xs1 [expr {$x0 + $p - 0.13}]
    set xsl [expr {$x0 + ($nf - ($nf % 2 == 0)) * $p + 0.13}]
    if {$ma > 0.15} {
        # a drop for every 1.44 mA, with the cuts for its share, or one drop on a short device
        set k [expr {max(1, int(ceil($ma / 1.44)))}]
        if {($xd - $x0) / $k < 4.0} { set k 1 }
        set nc [cuts [expr {$ma / $k}]]
        drops $x0 [expr {$xd + 0.3}] [expr {$yt + 0.75}] $d $k $nc 0 $name
        if {$srail} {
            rect m2 $xs1 [expr {$ROWY - 0.6}] $xsl $ROWY
            rect via1 $xs1 [expr {$ROWY - 0.55}] $xsl [expr {$ROWY - 0.29}]
            drops $xs1 $xsl [expr {$ROWY - 0.3}] $s $k $nc 1 $name
            set X [expr {$xd + 1.2}]
        } else {
            rect m2 $xs1 [expr {$ROWY - 0.6}] [expr {$xs + 0.3}] $ROWY
            drops $xs1 [expr {$xs + 0.3}] [expr {$ROWY - 0.3}] $s $k $nc 1 $name
            set X [expr {$xs + 1.2}]
        }
    } else {
        pin m2 $xd [expr {$yt + 0.75}] $d
        if {$srail} {
            rect m2 $xs1 [expr {$ROWY - 0.6}] $xsl $ROWY
            rect via1 $xs1 [expr {$ROWY - 0.55}] $xsl [expr {$ROWY - 0.29}]
            set X [expr {$xd + 1.2}]
        } else {
            rect m2 $xs1 [expr {$ROWY - 0.6}] [expr {$xs + 0.3}] $ROWY
            pin m2 $xs [expr {$ROWY - 0.3}] $s
            set X [expr {$xs + 1.2}]
        }
    }
    top [expr {$yt + 1.05}]
}

# A group mirrored about its axis. LIST holds {name d s} from the outside in, with the gate
# net as a fourth item where it is not GNET, and each side gets half of every device's
# fingers. Only the devices named in ODD may have an odd count, and their odd finger is
# drawn whole on the axis after the CENTER script, because a half-width finger has another
# threshold. With SHARE one metal1 line joins all the gates, and with KELVIN one metal2
# strap joins every source in the group at the fingers, so that a replica at the centre
# holds its device's own VGS. DUMMIES puts two fingers of the outer device, tied to the rail,
# at both ends, so that the outer fingers see the same neighbours as the inner ones.
proc dummy {type name} {
    lassign $::SZ($name) w l
    mos D$name$::X $type $w $l 2 $::RAILNET $::RAILNET $::RAILNET
}
proc ccgroup {type list gnet {center {}} {share 0} {odd {}} {kelvin 0} {dummies 0}} {
    set side {}
    set axis {}
    foreach it $list {
        lassign $it name d s g
        if {$g eq ""} { set g $gnet }
        drawn $name
        set nf [lindex $::SZ($name) 2]
        if {$nf % 2 && $name ni $odd} { fail "$name has $nf fingers, which a centroid cannot split" }
        if {$nf / 2 > 0} { lappend side [list $name $d $s $g [expr {$nf / 2}]] }
        if {$nf % 2} { lappend axis [list $name $d $s $g 1] }
    }
    if {$dummies} { dummy $type [lindex $list 0 0] }
    set x1 $::X
    set i 0
    foreach it [concat $side [list CENTER] $axis [lreverse $side]] {
        if {$it eq "CENTER"} { uplevel #0 $center; continue }
        lassign $it name d s g nf
        lassign $::SZ($name) w l
        set ma 0
        if {[info exists ::MA($name)]} { set ma [expr {$::MA($name) / 2.0}] }
        mos ${name}_$i $type $w $l $nf $d $g $s [expr {!$share || $i == 0}] $ma
        incr i
    }
    if {$share} { rect m1 [expr {$x1 + 0.6}] [expr {$::ROWY + 0.395}] $::X [expr {$::ROWY + 0.625}] }
    if {$kelvin} { rect m2 [expr {$x1 + 2.0}] [expr {$::ROWY - 0.6}] [expr {$::X - 1.5}] $::ROWY }
    if {$dummies} { dummy $type [lindex $list 0 0] }
}
proc dev {name type d gnet s} {
    drawn $name
    lassign $::SZ($name) w l nf
    set ma 0
    if {[info exists ::MA($name)]} { set ma $::MA($name) }
    mos $name $type $w $l $nf $d $gnet $s 1 $ma
}

# high-po strip in its own guard ring
proc res1 {name type n1 n2} {
    global X ROWY
    drawn $name
    bx [expr {$X + 1.0}] $ROWY [expr {$X + 1.0}] $ROWY
    magic::gencell sky130::sky130_fd_pr__res_high_po_$type $name l [lindex $::SZ($name) 0] guard 1 viagb 100
    lassign [select bbox] a b c e
    select clear
    set xc [expr {($a + $c) / 400.0}]; set yc [expr {($b + $e) / 400.0}]
    set yp [expr {[lindex $::SZ($name) 0] / 2.0 - 0.08 + 1.0775}]
    pin m1 $xc [expr {$yc + $yp}] $n1
    set yb [expr {$yc - $yp}]
    rect m1 $xc [expr {$yb - 0.15}] [expr {$xc + 1.2}] [expr {$yb + 0.15}]
    pin m1 [expr {$xc + 1.2}] $yb $n2
    set X [expr {$xc + 2.7}]
    top [expr {$e / 200.0}]
}
# long high-po strip laid on its side in its own guard ring, so that it fits a short row
proc res1h {name type n1 n2} {
    global X ROWY
    drawn $name
    bx [expr {$X + 1.0}] $ROWY [expr {$X + 1.0}] $ROWY
    magic::gencell sky130::sky130_fd_pr__res_high_po_$type $name l [lindex $::SZ($name) 0] guard 1 viagb 100
    clockwise 90
    lassign [select bbox] a b c e
    move e [g [expr {$X + 1.0 - $a / 200.0}]]
    move n [g [expr {$ROWY - $b / 200.0}]]
    lassign [select bbox] a b c e
    select clear
    set xc [expr {($a + $c) / 400.0}]; set yc [expr {($b + $e) / 400.0}]
    set yp [expr {[lindex $::SZ($name) 0] / 2.0 - 0.08 + 1.0775}]
    pin m1 [expr {$xc + $yp}] $yc $n1
    pin m1 [expr {$xc - $yp}] $yc $n2
    set X [expr {$c / 200.0 + 1.0}]
    top [expr {$e / 200.0}]
}

# 5.73 um strips in one tap ring, LIST of {instance L n1 n2}
# With N above one, each head gets a metal2 strap on a row of 14 via1 cuts (4 mA) across its
# width, and a drop of three rows of N cuts on its own half of the strip, so that the lower
# head's drop passes the upper one's. The cuts keep an RD strip's wiring near 2% of its value.
proc resrow {list {n 1}} {
    global X ROWY
    set x1 [expr {$X + 1.0}]
    set xs [expr {$x1 + 1.5}]
    set hmax 0
    set dx [expr {$n > 1 ? 1.4325 : 1.2}]
    foreach it $list {
        lassign $it name l n1 n2
        if {[info exists ::SZ($name)]} { drawn $name }
        bx $xs [expr {$ROWY + 1.2}] $xs [expr {$ROWY + 1.2}]
        magic::gencell sky130::sky130_fd_pr__res_high_po_5p73 $name l $l guard 0
        lassign [select bbox] a b c e
        select clear
        set xc [expr {($a + $c) / 400.0}]; set yc [expr {($b + $e) / 400.0}]
        set yp [expr {$l / 2.0 - 0.08 + 1.0775}]
        if {$n > 1} {
            foreach yh [list [expr {$yc + $yp}] [expr {$yc - $yp}]] {
                vbox $xc $yh [expr {0.26 + 13 * 0.32}] 0.26; sky130::via1_draw
                rect m2 [expr {$xc - 2.5}] [expr {$yh - 0.7}] [expr {$xc + 2.5}] [expr {$yh + 0.7}]
                vbox $xc $yh [expr {0.28 + 10 * 0.4}] 1.08; sky130::via2_draw
                rect m3 [expr {$xc - 2.5}] [expr {$yh - 0.7}] [expr {$xc + 2.5}] [expr {$yh + 0.7}]
            }
            pin m3 [expr {$xc - $dx}] [expr {$yc + $yp}] $n1 $n 3
            pin m3 [expr {$xc + $dx}] [expr {$yc - $yp}] $n2 $n 3
            # via1 14 cuts, via2 33, via3 3 rows of N
            set r [expr {4.5 / 14 + 3.41 / 33 + 3.41 / (3 * $n)}]
            lappend ::budget [list $name upper $n1 [expr {$xc - $dx}] [expr {$yc + $yp}] $::TIER $r $n] \
                [list $name lower $n2 [expr {$xc + $dx}] [expr {$yc - $yp}] $::TIER $r $n]
        } else {
            pin m1 [expr {$xc - $dx}] [expr {$yc + $yp}] $n1
            pin m1 [expr {$xc + $dx}] [expr {$yc - $yp}] $n2
        }
        if {$e / 200.0 > $hmax} { set hmax [expr {$e / 200.0}] }
        set xs [expr {$c / 200.0 + 0.48}]
    }
    set x2 [expr {$xs - 0.48 + 1.5}]
    set yr [expr {$hmax + 1.5}]
    bx $x1 $ROWY $x2 $yr
    sky130::subconn_guard_draw
    bx [expr {$x1 + 0.4}] [expr {$ROWY - 0.085}] [expr {$x2 - 0.4}] [expr {$ROWY + 0.085}]
    sky130::mcon_draw
    set X [expr {$x2 + 1.0}]
    top $yr
}

# MIM over the channel of its tier, placed when the channel is known. The arrays of a shelf are
# packed from the left in the order given, NY units to a column. UNITS draws part of a MIM's
# units there, and the rest goes on another shelf.
proc cap {name topnet botnet {ny 2} {units {}}} {
    if {[lsearch -exact $::DRAWN $name] < 0} { drawn $name }
    if {$units eq ""} { set units [lindex $::SZ($name) 2] }
    if {![info exists ::UNITS($name)]} { set ::UNITS($name) 0 }
    incr ::UNITS($name) $units
    lappend ::caps [list $name $topnet $botnet $ny $units]
}

# TIERS
# Each tier is a device row, a channel of metal3 tracks above it for the nets of that row, and
# a shelf of MIM arrays above the channel whose drops come down into the same channel.
# Track order, bottom to top. A bias line stands between each CS gate and Y, and ICAS between
# G3 and Y, to keep the gates apart from the CS stage's output.
set ORDER {VSS VDD OUTP OUTN D3B D30 D31 D32 D33 D4B D40 D41 D42 D43 D1 DR1 DN1 DR2 VP SF2 NR2 NFP
    NRP NA SA SB NT VO VZ NPC NSPC YS NCAS VCN EN TR0 TR1 TR2 TR3 TRB0 TRB1 TRB2 TRB3 EN_B FC FCB
    IREF VBCG G1 RFIN G2 VBCS G2P VBCP X G3 ICAS Y G4 S3 T3 S4 T4}
# The MIM arrays' tracks carry no DC, so only RFIN's is wide there.
proc tw {net {band 0}} {
    if {[string match c* $band]} { return [expr {$net eq "RFIN" ? 2.0 : 0.6}] }
    switch -- $net {
        VSS - VDD { return [expr {$band < 2 ? 3.0 : 1.6}] }
        RFIN { return 2.0 }
        Y { return 1.2 }
        default { return 0.6 }
    }
}
set LEFT -3.0
set BANDS {}
set CAPN 0
set RIGHT 0.0

proc tier {} {
    if {$::TIER >= 0} { tier_end }
    incr ::TIER
    set ::X 0.0
    set ::ROWY $::NEXTY
    set ::YTOP $::ROWY
    set ::caps {}
}
proc tier_end {} {
    global TIER TY
    if {$::X > $::RIGHT} { set ::RIGHT $::X }
    set nets {}
    foreach p $::pins { if {[lindex $p 3] eq $TIER} { lappend nets [lindex $p 0] } }
    foreach f $::flex { if {[lindex $f 7] eq $TIER} { lappend nets [lindex $f 3] } }
    set capnets {}
    foreach c $::caps { lappend capnets [lindex $c 1] [lindex $c 2] }
    # the device pins' tracks first, then the MIM arrays' above them
    set y [expr {$::YTOP + 2.0}]
    foreach band [list $TIER c$TIER] list [list $nets $capnets] {
        foreach n $::ORDER {
            if {$n ni $list} continue
            set y [expr {$y + [tw $n $band] / 2.0}]
            set TY($band,$n) $y
            set y [expr {$y + [tw $n $band] / 2.0 + 0.3}]
        }
        lappend ::BANDS $band
    }
    foreach n [concat $nets $capnets] { if {$n ni $::ORDER} { fail "no track order for $n" } }
    set shelf [expr {$y + 2.0}]
    set top $shelf
    set mx 0.0
    foreach c $::caps {
        lassign $c name topnet botnet ny n
        lassign $::SZ($name) w l
        set parts {}
        if {$n / $ny > 0} { lappend parts [list [expr {$n / $ny}] $ny] }
        if {$n % $ny} { lappend parts [list 1 [expr {$n % $ny}]] }
        foreach pt $parts {
            lassign $pt nx nyk
            set inst ${name}_[incr ::CAPN]
            bx $mx $shelf $mx $shelf
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $inst w $w l $l nx $nx ny $nyk lmax 40 wmax 40
            lassign [select bbox] a b c e
            move e [g [expr {$mx - $a / 200.0}]]
            move n [g [expr {$shelf - $b / 200.0}]]
            lassign [select bbox] a b c e
            select clear
            foreach v {a b c e} { set $v [expr {[set $v] / 200.0}] }
            set fw [expr {($c - $a - ($nx - 1) * 1.2) / $nx}]
            set cy [expr {$b + ($e - $b) / $nyk / 2.0}]
            for {set i 0} {$i < $nx} {incr i} {
                set cx [expr {$a + 0.2 + $w / 2.0 + $i * ($fw + 1.2)}]
                lappend ::pins [list $topnet $cx $cy c$TIER 0.6]
                lappend ::pins [list $botnet [expr {$cx + $w / 2.0 + 1.4}] $cy c$TIER 0.6]
            }
            if {$e > $top} { set top $e }
            set mx [expr {$c + 3.0}]
        }
        if {$mx > $::RIGHT} { set ::RIGHT $mx }
    }
    set ::NEXTY [expr {$top + 3.0}]
    puts "TIER $TIER row [format %.1f $::X] x [format %.1f [expr {$::YTOP - $::ROWY}]], channel [format %.1f [expr {$shelf - $::YTOP}]], shelf [format %.1f $mx] x [format %.1f [expr {$top - $shelf}]]"
}

# DEVICE ROWS
file mkdir build/layout
cd build/layout
load lna_core

# TIER 0: CG stage, CS nfet and the replica loop's OTA beside MR2
tier
rail_start VSS
# M1 split about its replica MR1, because the mirror ratio sets M1's current. M1's source is
# RFIN, so MR1 keeps its own strap to VSS.
ccgroup nfet_01v8 {{M1 D1 RFIN}} G1 {dev MR1 nfet_01v8 DR1 VBCG VSS} 0 {} 0 1
dev MPD1 nfet_01v8 G1 EN_B VSS
dev MFC1 nfet_01v8 VBCG FC G1
res1 RF1 0p69 G1 VBCG
railtap
# M2 split about its replica MR2, because the mirror ratio sets M2's current
ccgroup nfet_01v8 {{M2 Y VSS}} G2 {dev MR2 nfet_01v8 DR2 VBCS VSS} 0 {} 1 1
dev MPD2 nfet_01v8 G2 EN_B VSS
dev MFC2 nfet_01v8 VBCS FC G2
res1 RB2 0p69 G2 VBCS
railtap
# OTA inputs and their loads each mirrored, beside MR2 so that DR2 stays short
ccgroup nfet_01v8 {{MA NA SA YS} {MB VO SB DR2}} {}
res1 RSA 0p69 NT SA
res1 RSB 0p69 NT SB
res1 RZ 0p69 VZ VO
rail_end
set X [expr {$X + 2.0}]
rail_start VDD
ccgroup pfet_01v8 {{MLA NA VDD} {MLB VO VDD}} NA {} 1
dev MPC pfet_01v8 VBCS VO VDD
dev MP2 pfet_01v8 DR2 VP VDD
rail_end
cap CG1 G1 VSS 2
cap CIN2 G2 RFIN 2
cap CIN2P G2P RFIN 2
cap CCO VZ VDD 2

# TIER 1: combiner, loads and the CS pfet
tier
rail_start VSS
dev M3 nfet_01v8 OUTN G3 S3
dev M4 nfet_01v8 OUTP G4 S4
# the cascode beside RL1, so that X, the CG stage's output, stays in this tier
dev MC1 nfet_01v8 X ICAS D1
# RL1 against RS4 and RL2 against RS3 set the noise-cancellation condition, so each pair is
# interdigitated with a dummy strip at both ends. RS3 stands on both sides of RL2, which puts
# the two centroids together.
set l1 [lindex $SZ(RL1) 0]; set l4 [lindex $SZ(RS4) 0]
resrow [list [list RDM1 $l1 VSS VSS] [list RL1 $l1 X VDD] [list RS4 $l4 T4 S4] [list RDM2 $l4 VSS VSS]] 5
res1 RG3 0p69 G3 VDD
res1 RG4 0p69 G4 VDD
# The output loads set the balance of OUTP and OUTN, so their equal strips stand as ABBA BAAB
# between dummies, which puts both centroids on the row's centre.
set ld [lindex $SZ(RD3A) 0]
resrow [list [list RDM5 $ld VSS VSS] [list RD3A $ld OUTN VDD] [list RD4A $ld OUTP VDD] \
    [list RD4B $ld OUTP VDD] [list RD3B $ld OUTN VDD] [list RD4C $ld OUTP VDD] [list RD3C $ld OUTN VDD] \
    [list RD3D $ld OUTN VDD] [list RD4D $ld OUTP VDD] [list RDM6 $ld VSS VSS]] 5
set l2 [lindex $SZ(RL2) 0]; set l3 [lindex $SZ(RS3A) 0]
resrow [list [list RDM3 $l3 VSS VSS] [list RS3A $l3 T3 S3] [list RL2 $l2 Y VDD] \
    [list RS3B $l3 T3 S3] [list RDM4 $l3 VSS VSS]] 5
# M2P's gate filter and switches, beside it so that G2P stays short
dev MFC2PN nfet_01v8 VBCP FC G2P
res1 RBP 0p69 G2P VBCP
rail_end
set X [expr {$X + 2.0}]
rail_start VDD
# M2P split about its replica MRP, because that ratio sets M2P's share of M2's current
ccgroup pfet_01v8 {{M2P Y VDD}} G2P {dev MRP pfet_01v8 VBCP VBCP VDD} 0 {} 1 1
dev MPU2P pfet_01v8 G2P EN VDD
dev MFC2P pfet_01v8 G2P FCB VBCP
rail_end
cap CC3 G3 X 2
cap CX1 S4 X 2
cap CC4 G4 Y 2
cap CX2 S3 Y 2 18

# TIER 2: trim DAC
tier
rail_start VSS
# The T4 bits switch on the complements of the code, so T4 falls as T3 rises.
foreach b {B 0 1 2 3} gate3 {EN TR0 TR1 TR2 TR3} gate4 {EN TRB0 TRB1 TRB2 TRB3} {
    dev MS3$b nfet_01v8 T3 $gate3 D3$b
    dev MS4$b nfet_01v8 T4 $gate4 D4$b
}
railtap
# The finger ratios to the diode MN0 set the tail currents (MU*), the replica currents (MNP,
# MN1) and the OTA tail (MTO), so all of them are 16/0.5 fingers in one row mirrored about MN0.
# T4's half units are 8/0.5 fingers in the same row. The odd fingers of MU4B, MU40 and MTO
# stand side by side on the axis.
ccgroup nfet_01v8 {{MU33 D33 VSS} {MU43 D43 VSS} {MU32 D32 VSS} {MU42 D42 VSS} {MU31 D31 VSS}
    {MU41 D41 VSS} {MU3B D3B VSS} {MU4B D4B VSS} {MU30 D30 VSS} {MU40 D40 VSS} {MTO NT VSS}
    {MNPF VBCP NFP} {MN1 DN1 VSS} {MNP VBCP VSS} {MN0 IREF VSS}} IREF {} 1 {MU4B MU40 MTO} 0 1
rail_end
cap CT3 T3 VSS 2
cap CT4 T4 VSS 2
# the rest of CX2, whose plates S3 and Y are the combiner's least sensitive nets
cap CX2 S3 Y 2 4
cap CCAS ICAS VSS 1
cap CY YS VSS 1
# supply decoupling in the room left on this shelf
cap CDEC VDD VSS 2

# TIER 3: mirror and bias lines
tier
rail_start VSS
dev MN1C nfet_01v8 VP VCN DN1
dev MCR1 nfet_01v8 VBCG ICAS DR1
dev MRD nfet_01v8 VBCS VBCS VSS
dev MR2F nfet_01v8 VBCS VBCS NR2
dev MSR2 nfet_01v8 NR2 FC VSS
dev MSNP nfet_01v8 NFP FC VSS
dev MNC nfet_01v8 NCAS NCAS VSS
dev MPDC nfet_01v8 ICAS EN_B VSS
dev MPDN nfet_01v8 IREF EN_B VSS
dev MPDG nfet_01v8 VBCG EN_B VSS
dev MPDS nfet_01v8 VBCS EN_B VSS
dev MIFN nfet_01v8 FCB FC VSS
# VO preset, off the IREF row because it only sets VO's start
dev MUPC nfet_01v8 NPC IREF NSPC
dev MSPC nfet_01v8 NSPC FC VSS
dev MTPN nfet_01v8 NPC FC VO
res1 RCASB 0p69 NCAS VCN
res1 RCAS 0p69 VCN ICAS
res1h RY 0p69 YS Y
foreach k {0 1 2 3} { dev MIN$k nfet_01v8 TRB$k TR$k VSS }
rail_end
set X [expr {$X + 2.0}]
rail_start VDD
dev MP0 pfet_01v8 VP VP VDD
dev MP1 pfet_01v8 VBCG VP VDD
dev MPB pfet_01v8 VBCS VP VDD
dev MP2F pfet_01v8 VBCS VP SF2
dev MSF2 pfet_01v8 SF2 FCB VDD
dev MRPF pfet_01v8 VBCP VBCP NRP
dev MSRP pfet_01v8 NRP FCB VDD
dev MPUP pfet_01v8 VBCP EN VDD
dev MPUO pfet_01v8 VO EN VDD
dev MPDP pfet_01v8 VP EN VDD
dev MIFP pfet_01v8 FCB FC VDD
dev MPCD pfet_01v8 NPC VO VDD
dev MTPP pfet_01v8 VO FCB NPC
foreach k {0 1 2 3} { dev MIP$k pfet_01v8 TRB$k TR$k VDD }
rail_end
tier_end

foreach name [array names SZ] { if {$name ni $DRAWN} { fail "$name is in the netlists but not drawn" } }
foreach name [array names UNITS] {
    if {$UNITS($name) != [lindex $SZ($name) 2]} { fail "$name has $UNITS($name) units drawn, not [lindex $SZ($name) 2]" }
}
foreach r $rails {
    lassign $r net x1 x2 y
    rect m1 $x1 [expr {$y - 0.6}] $x2 [expr {$y + 0.15}]
}

# The metal4 of a drop reaches past its ends: over a whole track, or a jumper's pad, where it
# meets one and 0.3 um at a pin.
proc reach {net y} {
    foreach t $::BANDS {
        if {[info exists ::TY($t,$net)] && abs($::TY($t,$net) - $y) < 0.001} { return [expr {max(0.8, [tw $net $t] / 2.0)}] }
    }
    return 0.3
}
proc seg {net x y1 y2 w} {
    if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
    return [list $net $x $y1 $y2 $w [expr {$y1 - [reach $net $y1]}] [expr {$y2 + [reach $net $y2]}]]
}
proc clash {net x y1 y2 w {own 0}} {
    lassign [seg $net $x $y1 $y2 $w] - - y1 y2 - lo hi
    foreach s $::segs {
        lassign $s n sx sa sb sw slo shi
        if {($n eq $net && !$own) || abs($sx - $x) > ($w + $sw) / 2.0 + 0.55} continue
        if {$slo < $hi + 0.6 && $shi > $lo - 0.6} { return "$n at $sx" }
    }
    return ""
}

# DROPS
# A drop runs from its pin to its net's track in the same tier.
set segs {}
foreach p $pins {
    lassign $p net x y t w
    if {![info exists TY($t,$net)]} { fail "no track for $net in band $t"; continue }
    lappend segs [seg $net $x $y $TY($t,$net) $w]
}
set n [llength $segs]
for {set i 0} {$i < $n} {incr i} {
    lassign [lindex $segs $i] net x y1 y2 w
    set c [clash $net $x $y1 $y2 $w]
    if {$c ne ""} { fail "drop of $net at $x meets $c" }
}

# STRAP DROPS
foreach f $flex {
    lassign $f x1 x2 y net k n side t name term
    set len [expr {0.6 + ($n - 1) * 0.4}]
    set lo [expr {$x1 + $len / 2.0}]; set hi [expr {$x2 - $len / 2.0}]
    set p [expr {($x2 - $x1) / $k}]
    for {set i 0} {$i < $k} {incr i} {
        set x0 [expr {$x1 + ($i + 0.25 + $side * 0.5) * $p}]
        set ok 0
        for {set j 0} {$j < 2000} {incr j} {
            set x [expr {$x0 + (($j % 2) ? 1 : -1) * (($j + 1) / 2) * 0.2}]
            if {$x < $lo || $x > $hi} continue
            if {[clash $net $x $y $TY($t,$net) $len 1] eq ""} { set ok 1; break }
        }
        if {!$ok} { fail "no room for a drop of $net at $x0"; continue }
        set TIER $t
        pin m2 $x $y $net $n
        lappend segs [seg $net $x $y $TY($t,$net) $len]
        lappend budget [list $name $term $net $x $y $t [expr {2 * 3.41 / $n}] $n]
    }
}

# JUMPERS
# A net with tracks in two bands is joined between them in metal5, which crosses the rows and
# the MIM arrays freely. Its metal4 pads stand where they meet no drop. A jumper is 1.6 um
# with one via4 cut (2.49 mA). Nets with a DC current get as many as the current needs, spread
# over the width, and VDD and VSS at least four of 3.2 um with two cuts.
set jumps {}
proc jumper {net t1 t2 x0 w} {
    set y1 $::TY($t1,$net); set y2 $::TY($t2,$net)
    for {set k 0} {$k < 4000} {incr k} {
        set x [expr {$x0 + (($k % 2) ? 1 : -1) * (($k + 1) / 2) * 0.4}]
        if {$x < 2.0 || $x > $::RIGHT - 2.0} continue
        if {[clash $net $x $y1 $y1 $w 1] ne "" || [clash $net $x $y2 $y2 $w 1] ne ""} continue
        set free 1
        foreach j $::jumps {
            lassign $j n jx ja jb jw
            # metal5 runs 0.8 um past each end, and two ends keep 1.6 um apart
            if {abs($jx - $x) < ($w + $jw) / 2.0 + 1.7 && $ja < $y2 + 3.5 && $jb > $y1 - 3.5} { set free 0; break }
        }
        if {!$free} continue
        lappend ::segs [seg $net $x $y1 $y1 $w] [seg $net $x $y2 $y2 $w]
        lappend ::jumps [list $net $x $y1 $y2 $w]
        return
    }
    fail "no room for a jumper of $net from band $t1 to $t2"
}
foreach net $ORDER {
    set tiers {}
    foreach t $BANDS { if {[info exists TY($t,$net)]} { lappend tiers $t } }
    for {set i 1} {$i < [llength $tiers]} {incr i} {
        set t1 [lindex $tiers [expr {$i - 1}]]; set t2 [lindex $tiers $i]
        set xs {}
        foreach p $pins { if {[lindex $p 0] eq $net && [lindex $p 3] in [list $t1 $t2]} { lappend xs [lindex $p 1] } }
        if {$xs eq ""} { set xs [list 0.0 $RIGHT] }
        set lo [tcl::mathfunc::min {*}$xs]; set hi [tcl::mathfunc::max {*}$xs]
        if {$net in {VDD VSS}} { set lo 0.0; set hi $RIGHT }
        if {[info exists MA($net)] || [info exists RF($net)]} {
            if {[info exists RF($net)]} { set k $RF($net) } else { set k [expr {int(ceil($MA($net) / 2.49))}] }
            if {$net in {VDD VSS}} { set k [expr {max($k, 4)}] }
            set w [expr {$net in {VDD VSS} || [info exists RF($net)] ? 3.2 : 1.6}]
            for {set j 0} {$j < $k} {incr j} { jumper $net $t1 $t2 [expr {$lo + ($j + 0.5) / $k * ($hi - $lo)}] $w }
        } else {
            jumper $net $t1 $t2 [expr {($lo + $hi) / 2.0}] 1.6
        }
    }
}
foreach j $jumps {
    lassign $j net x y1 y2 w
    rect m5 [expr {$x - $w / 2.0}] [expr {$y1 - 0.8}] [expr {$x + $w / 2.0}] [expr {$y2 + 0.8}]
    foreach y [list $y1 $y2] {
        rect m4 [expr {$x - $w / 2.0}] [expr {$y - 0.8}] [expr {$x + $w / 2.0}] [expr {$y + 0.8}]
        vbox $x $y [expr {$w - 0.42}] 1.18; sky130::via4_draw
    }
}

# METAL4 AND TRACKS
foreach s $segs {
    lassign $s net x y1 y2 w
    if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
    rect m4 [expr {$x - $w / 2.0}] [expr {$y1 - 0.3}] [expr {$x + $w / 2.0}] [expr {$y2 + 0.3}]
}
foreach s $segs {
    lassign $s net x y1 y2 w
    foreach y [list $y1 $y2] {
        foreach t $BANDS {
            if {[info exists TY($t,$net)] && abs($TY($t,$net) - $y) < 0.001} {
                set h [tw $net $t]
                rect m4 [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
                vbox $x $y [expr {$w - 0.28}] [expr {$h - 0.28}]; sky130::via3_draw
                lappend XS($t,$net) $x
            }
        }
    }
}
# RFIN, OUTP and OUTN run to the left edge, where the macro's pins meet them.
foreach key [array names XS] {
    lassign [split $key ,] t net
    set h [expr {[tw $net $t] / 2.0}]
    set x1 [expr {[tcl::mathfunc::min {*}$XS($key)] - 0.9}]
    set x2 [expr {[tcl::mathfunc::max {*}$XS($key)] + 0.9}]
    if {$net in {RFIN OUTP OUTN}} { set x1 $LEFT }
    rect m3 $x1 [expr {$TY($key) - $h}] $x2 [expr {$TY($key) + $h}]
    set XL($key) $x1
}

# ELECTRICAL BUDGET
# Extraction keeps no wire or via resistance, so every path sized for its current is estimated
# here from its cuts and metal4 drops (3.41 ohm a via2 or via3 cut, 4.5 ohm a via1 cut, 0.047
# ohm a square of metal4), drops in parallel, and written to paths.txt beside the GDS.
proc viacuts {size} { return [expr {int(floor(($size - 0.32) / 0.4 + 1e-6)) + 1}] }
foreach b $budget {
    lassign $b name term net x y t r cols
    set w [expr {0.6 + ($cols - 1) * 0.4}]
    set r [expr {$r + 0.047 * abs($TY($t,$net) - $y) / $w \
        + 3.41 / ([viacuts [expr {$w - 0.28}]] * [viacuts [expr {[tw $net $t] - 0.28}]])}]
    set key "$name $term $net"
    if {![info exists PATH($key)]} { set PATH($key) [list 0 0.0 $cols] }
    lassign $PATH($key) k g
    set PATH($key) [list [incr k] [expr {$g + 1.0 / $r}] $cols]
}
set fh [open paths.txt w]
puts $fh "# generated by layout/lna_core.tcl: device terminal net drops via3_columns ohms"
foreach key [lsort -dictionary [array names PATH]] {
    lassign $PATH($key) k g n
    puts $fh [format "%s %d %d %.2f" $key $k $n [expr {1.0 / $g}]]
}
close $fh

# PORTS
# Each port is labelled on its track in the lowest tier that has one, and the inner nets that
# benches probe are labelled after the ports.
set idx 1
foreach net {VDD VSS RFIN OUTP OUTN IREF ICAS EN EN_B FC TR0 TR1 TR2 TR3 X Y T3 T4} {
    set t ""
    foreach b $BANDS { if {[info exists XL($b,$net)]} { set t $b; break } }
    if {$t eq ""} { fail "no track for port $net"; continue }
    set x [expr {$XL($t,$net) + 0.3}]
    set y $TY($t,$net)
    bx [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    label $net c metal3
    if {$idx <= 14} { port make $idx }
    incr idx
}

select top cell
set bb [box values]
puts "LAYOUT SIZE [expr {([lindex $bb 2] - [lindex $bb 0]) / 200.0}] x [expr {([lindex $bb 3] - [lindex $bb 1]) / 200.0}] um"
if {$FAIL} {
    puts stderr "LAYOUT ERROR: not written"
} else {
    writeall force
    gds write lna_core
}
quit -noprompt
