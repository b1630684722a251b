# lna_core layout: lna_cg, lna_cs, lna_comb, lna_trim and lna_mirror drawn as one cell.
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lna_core.tcl
# It writes build/layout/lna_core.mag (with the generated device cells beside it) and lna_core.gds.
#
# Floor plan, bottom to top: one row of devices on a substrate rail (VSS, then VDD under the
# pfets), the device band of metal3 tracks (one track a net), the MIM band of metal3 tracks
# (nets that reach a MIM), and the MIM shelf. Every pin is a via stack to metal4 and drops
# straight onto its net's track; a metal4 jumper joins a net's two tracks.

# ---------------------------------------------------------------------------------------
# SIZES: one line a device. MOS: W of one finger, L, fingers (the schematic's W is W*nf).
# Resistors: L of one strip. MIM: unit W, unit L, number of units.
# ---------------------------------------------------------------------------------------
proc sz {name args} { set ::SZ($name) $args }
# lna_cg
sz M1    10   0.15 14
sz MC1   10   0.15 7
sz MPD1  2    0.15 1
sz MFC1  4    0.15 1
sz RL1   10.4
sz RF1   9.73
sz CG1   30 27.5 6
# lna_cs
sz M2    10   0.15 140
sz MPD2  2    0.15 1
sz MFC2  4    0.15 1
sz RL2   6.42
sz RB2   9.73
sz CIN2  30 27.5 6
# lna_comb
sz M3    10   0.15 30
sz M4    8    0.15 2
sz RG3   20.6
sz RG4   20.6
sz RS3   4.11
sz RS4   10.4
sz RD3   1.46
sz RD4   1.46
sz CC3   30 25 2
sz CC4   30 25 2
sz CX2   30 30 22
sz CX1   30 33 3
sz CT3   30 30 8
sz CT4   30 33 2
# lna_trim
sz MS3B  5    0.15 7
sz MU3B  15   0.5  7
sz MS30  5    0.15 1
sz MU30  15   0.5  1
sz MS31  5    0.15 2
sz MU31  15   0.5  2
sz MS32  5    0.15 4
sz MU32  15   0.5  4
sz MS33  5    0.15 8
sz MU33  15   0.5  8
sz MS4B  0.7  0.15 7
sz MU4B  2    0.5  7
sz MS40  0.7  0.15 1
sz MU40  2    0.5  1
sz MS41  0.7  0.15 2
sz MU41  2    0.5  2
sz MS42  0.7  0.15 4
sz MU42  2    0.5  4
sz MS43  0.7  0.15 8
sz MU43  2    0.5  8
# lna_mirror
sz MN0   4.5  0.5  1
sz MN1   4.5  0.5  1
sz MN1C  6    0.15 1
sz MP0   8    1    2
sz MP1   19   1    2
sz MP2   8.25 1    2
sz MCR1  5    0.15 1
sz MR1   10   0.15 1
sz MR2   10   0.15 1
sz MP2F  8.25 1    10
sz MSF2  4    0.15 1
sz MR2F  10   0.15 5
sz MSR2  4    0.15 1
sz RCAS  19.5
sz MNC   6    0.5  1
sz CCAS  30 30 1
sz MPDC  1    0.15 1
sz MPDN  1    0.15 1
sz MPDP  1    0.15 1
sz MPDG  1    0.15 1
sz MPDS  1    0.15 1
# MIM units stacked in columns of this many
set MIMROWS 4

# ---------------------------------------------------------------------------------------
# Drawing helpers (um; the grid is 5 nm)
# ---------------------------------------------------------------------------------------
proc g {v} { return [format %.3fum [expr {round($v * 200.0) / 200.0}]] }
proc bx {x1 y1 x2 y2} { box [g $x1] [g $y1] [g $x2] [g $y2] }
proc rect {layer x1 y1 x2 y2} { bx $x1 $y1 $x2 $y2; paint $layer }
proc cbox {x y s} {
    set h [expr {$s / 2.0}]
    set x [expr {round($x * 200.0) / 200.0}]; set y [expr {round($y * 200.0) / 200.0}]
    bx [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# via stack from m1 or m2 up to a metal4 pad, and a pin of NET there for the given band
proc pin {from x y net {band dev}} {
    if {$from eq "m1"} { cbox $x $y 0.26; sky130::via1_draw }
    rect m2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    cbox $x $y 0.28; sky130::via2_draw
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    cbox $x $y 0.32; sky130::via3_draw
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    lappend ::pins [list $net $x $y $band]
}
proc top {y} { if {$y > $::YTOP} { set ::YTOP $y } }

set X 0.0        ;# cursor along the device row
set ROWY 0.0     ;# bottom of every device (its guard ring's lower side lies on the rail)
set YTOP 0.0
set pins {}
set rails {}

# the rail under a run of devices: metal1 on the guard rings' lower sides
proc rail_start {net} { set ::RAILNET $net; set ::RAILX $::X }
proc rail_end {} {
    railtap
    lappend ::rails [list $::RAILNET $::RAILX $::X]
}
proc railtap {} {
    pin m1 [expr {$::X + 0.6}] [expr {$::ROWY - 0.25}] $::RAILNET
    set ::X [expr {$::X + 2.1}]
}

# MOS with its own guard ring. Fingers' drains rise on metal2 to a strip above the device,
# sources fall to a strip on the rail (joined to the rail by vias when the source is the
# rail's net); the gate contacts are joined by metal1 rows above and below the fingers.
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
    # gate rows and the joint on the left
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

# pieces of one half of a common-centroid device: even fingers split in two, an odd finger
# split into two half-width fingers, so that every device is mirrored about the group's axis
proc halves {name} {
    lassign $::SZ($name) w l nf
    set out {}
    if {$nf / 2 > 0} { lappend out [list [expr {$nf / 2}] $w] }
    if {$nf % 2} { lappend out [list 1 [expr {$w / 2.0}]] }
    return $out
}
# a group mirrored about its axis: LIST holds {name d s} from the outside in, CENTER (a
# script) draws what stands on the axis; with SHARE one metal1 line joins all the gates
proc ccgroup {list gnet {center {}} {share 0}} {
    set seq {}
    foreach it $list { foreach pc [halves [lindex $it 0]] { lappend seq [concat $it $pc] } }
    set rev {}
    foreach it $seq { set rev [linsert $rev 0 $it] }
    set x1 $::X
    set i 0
    foreach it [concat $seq [list CENTER] $rev] {
        if {$it eq "CENTER"} { uplevel #0 $center; continue }
        lassign $it name d s nf w
        mos ${name}_$i nfet_01v8 $w [lindex $::SZ($name) 1] $nf $d $gnet $s [expr {!$share || $i == 0}]
        incr i
    }
    if {$share} { rect m1 [expr {$x1 + 0.6}] [expr {$::ROWY + 0.395}] $::X [expr {$::ROWY + 0.625}] }
}
proc dev {name type d gnet s} {
    lassign $::SZ($name) w l nf
    mos $name $type $w $l $nf $d $gnet $s
}

# high-po resistor with its own guard ring on the rail
proc res1 {name type n1 n2} {
    global X ROWY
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
# a row of 5.73 um strips in one tap ring; LIST holds {instance L n1 n2}
proc resrow {list} {
    global X ROWY
    set x1 [expr {$X + 1.0}]
    set xs [expr {$x1 + 1.5}]
    set hmax 0
    foreach it $list {
        lassign $it name l n1 n2
        bx $xs [expr {$ROWY + 1.2}] $xs [expr {$ROWY + 1.2}]
        magic::gencell sky130::sky130_fd_pr__res_high_po_5p73 $name l $l guard 0
        lassign [select bbox] a b c e
        select clear
        set xc [expr {($a + $c) / 400.0}]; set yc [expr {($b + $e) / 400.0}]
        set yp [expr {$l / 2.0 - 0.08 + 1.0775}]
        pin m1 [expr {$xc - 1.2}] [expr {$yc + $yp}] $n1
        pin m1 [expr {$xc + 1.2}] [expr {$yc - $yp}] $n2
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

# ---------------------------------------------------------------------------------------
# The device row
# ---------------------------------------------------------------------------------------
file mkdir build/layout
cd build/layout
load lna_core

rail_start VSS
# M2 with its replica MR2 on the axis between its halves: the mirror ratio sets M2's current
ccgroup {{M2 Y VSS}} G2 {dev MR2 nfet_01v8 VBCS VBCS VSS}
dev MPD2 nfet_01v8 G2 EN_B VSS
dev MFC2 nfet_01v8 VBCS FC G2
res1 RB2 0p69 G2 VBCS
railtap
# M1 with its replica MR1 on the axis between its halves: the mirror ratio sets M1's current
ccgroup {{M1 D1 RFIN}} G1 {dev MR1 nfet_01v8 DR1 VBCG VSS}
dev MC1 nfet_01v8 X ICAS D1
dev MPD1 nfet_01v8 G1 EN_B VSS
dev MFC1 nfet_01v8 VBCG FC G1
res1 RF1 0p69 G1 VBCG
railtap
# RL1 against RS4 and RL2 against RS3 set the noise-cancellation condition: interdigitated
# strips with a dummy at each end of the row, so that both see the same etch and gradient;
# RL2 and RS3 run A B A A B A, which puts both centroids on the row's middle
set l1 [lindex $SZ(RL1) 0]; set l4 [lindex $SZ(RS4) 0]
resrow [list [list RDM1 $l1 VSS VSS] [list RL1 $l1 X VDD] [list RS4 $l4 T4 S4] [list RDM2 $l4 VSS VSS]]
set l2 [lindex $SZ(RL2) 0]; set l3 [lindex $SZ(RS3) 0]
resrow [list [list RDM3 $l2 VSS VSS] [list RL2A $l2 Y VDD] [list RS3A $l3 T3 S3] [list RL2B $l2 Y VDD] \
    [list RL2C $l2 Y VDD] [list RS3B $l3 T3 S3] [list RL2D $l2 Y VDD] [list RDM4 $l2 VSS VSS]]
# the two output loads alternate, so that OUTP and OUTN stay balanced
set ld3 [lindex $SZ(RD3) 0]; set ld4 [lindex $SZ(RD4) 0]
resrow [list [list RD3A $ld3 OUTN VDD] [list RD4A $ld4 OUTP VDD] [list RD3B $ld3 OUTN VDD] \
    [list RD4B $ld4 OUTP VDD] [list RD3C $ld3 OUTN VDD] [list RD4C $ld4 OUTP VDD]]
railtap
dev M3 nfet_01v8 OUTN G3 S3
dev M4 nfet_01v8 OUTP G4 S4
res1 RG3 0p69 G3 VDD
res1 RG4 0p69 G4 VDD
railtap
foreach b {B 0 1 2 3} gate {EN TR0 TR1 TR2 TR3} {
    dev MS3$b nfet_01v8 T3 $gate D3$b
    dev MS4$b nfet_01v8 T4 $gate D4$b
}
railtap
# Trim DAC unit sinks of T3 and T4 with their reference MN0, all gated by VNT = IREF: one
# row mirrored about MN0, so that every unit shares MN0's centroid and the steps track it
ccgroup {{MU33 D33 VSS} {MU43 D43 VSS} {MU32 D32 VSS} {MU42 D42 VSS} {MU31 D31 VSS} {MU41 D41 VSS}
    {MU3B D3B VSS} {MU4B D4B VSS} {MU30 D30 VSS} {MU40 D40 VSS} {MN0 IREF VSS}} IREF {} 1
railtap
dev MN1 nfet_01v8 DN1 IREF VSS
dev MN1C nfet_01v8 VP ICAS DN1
dev MCR1 nfet_01v8 VBCG ICAS DR1
dev MSF2 nfet_01v8 NF2 FC VBCS
dev MR2F nfet_01v8 NR2 VBCS VSS
dev MSR2 nfet_01v8 VBCS FC NR2
dev MNC nfet_01v8 NCAS NCAS VSS
dev MPDC nfet_01v8 ICAS EN_B VSS
dev MPDN nfet_01v8 IREF EN_B VSS
dev MPDG nfet_01v8 VBCG EN_B VSS
dev MPDS nfet_01v8 VBCS EN_B VSS
res1 RCAS 0p69 NCAS ICAS
rail_end
set X [expr {$X + 2.0}]
rail_start VDD
dev MP0 pfet_01v8 VP VP VDD
dev MP1 pfet_01v8 VBCG VP VDD
dev MP2 pfet_01v8 VBCS VP VDD
dev MP2F pfet_01v8 NF2 VP VDD
dev MPDP pfet_01v8 VP EN VDD
rail_end
set XROW $X

foreach r $rails {
    lassign $r net x1 x2
    rect m1 $x1 [expr {$ROWY - 0.6}] $x2 [expr {$ROWY + 0.15}]
}

# ---------------------------------------------------------------------------------------
# Tracks: device band (bottom to top), then the MIM band. Quiet nets stand between the RF ones.
# ---------------------------------------------------------------------------------------
set DEVNETS {VSS D3B OUTP D30 OUTN D31 D32 D33 D4B D40 D41 D42 D43 D1 DR1 DN1 VP NF2 NR2 NCAS
    EN TR0 TR1 TR2 TR3 EN_B FC IREF VBCG VBCS VDD ICAS G1 RFIN G2 X G3 Y G4 S3 T3 S4 T4}
set MIMNETS {VSS ICAS G1 RFIN G2 X G3 Y G4 S3 T3 S4 T4}
proc tw {net} { if {$net in {VSS VDD}} { return 2.0 } else { return 0.6 } }
set y [expr {$YTOP + 3.0}]
foreach n $DEVNETS { set y [expr {$y + [tw $n] / 2.0}]; set TY(dev,$n) $y; set y [expr {$y + [tw $n] / 2.0 + 0.9}] }
set y [expr {$y + 2.0}]
foreach n $MIMNETS { set y [expr {$y + [tw $n] / 2.0}]; set TY(mim,$n) $y; set y [expr {$y + [tw $n] / 2.0 + 0.9}] }
set SHELFY [expr {$y + 4.0}]

# ---------------------------------------------------------------------------------------
# MIM shelf: each capacitor an array of equal units in columns of MIMROWS; every column's
# top plate and bottom plate drop on metal4 to the MIM band
# ---------------------------------------------------------------------------------------
set MX 0.0
proc mim {name topnet botnet} {
    lassign $::SZ($name) w l n
    set parts {}
    if {$n / $::MIMROWS > 0} { lappend parts [list [expr {$n / $::MIMROWS}] $::MIMROWS] }
    if {$n % $::MIMROWS} { lappend parts [list 1 [expr {$n % $::MIMROWS}]] }
    set k 0
    foreach pt $parts {
        lassign $pt nx ny
        set inst ${name}_$k
        bx $::MX $::SHELFY $::MX $::SHELFY
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $inst w $w l $l nx $nx ny $ny lmax 40 wmax 40
        lassign [select bbox] a b c e
        move e [g [expr {$::MX - $a / 200.0}]]
        move n [g [expr {$::SHELFY - $b / 200.0}]]
        lassign [select bbox] a b c e
        select clear
        foreach v {a b c e} { set $v [expr {[set $v] / 200.0}] }
        set fw [expr {($c - $a - ($nx - 1) * 1.2) / $nx}]
        set cy [expr {$b + ($e - $b) / $ny / 2.0}]
        for {set i 0} {$i < $nx} {incr i} {
            set cx [expr {$a + 0.2 + $w / 2.0 + $i * ($fw + 1.2)}]
            lappend ::pins [list $topnet $cx $cy mim]
            lappend ::pins [list $botnet [expr {$cx + $w / 2.0 + 1.4}] $cy mim]
        }
        set ::MX [expr {$c + 3.0}]
        incr k
    }
}
mim CIN2 G2 RFIN
mim CG1 G1 VSS
mim CX2 S3 Y
mim CX1 S4 X
mim CC3 G3 X
mim CC4 G4 Y
mim CT3 T3 VSS
mim CT4 T4 VSS
mim CCAS ICAS VSS

# ---------------------------------------------------------------------------------------
# Drops, jumpers and tracks
# ---------------------------------------------------------------------------------------
set segs {}
foreach p $pins {
    lassign $p net x y band
    if {![info exists TY($band,$net)]} { puts stderr "LAYOUT ERROR: no $band track for $net"; set FAIL 1; continue }
    lappend segs [list $net $x $y $TY($band,$net)]
}
proc clash {net x y1 y2} {
    if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
    foreach s $::segs {
        lassign $s n sx sa sb
        if {$n eq $net || abs($sx - $x) > 1.15} continue
        if {$sa > $sb} { lassign [list $sa $sb] sb sa }
        if {$sa < $y2 + 0.6 && $sb > $y1 - 0.6} { return "$n at $sx" }
    }
    return ""
}
set FAIL 0
set n [llength $segs]
for {set i 0} {$i < $n} {incr i} {
    lassign [lindex $segs $i] net x y1 y2
    set c [clash $net $x $y1 $y2]
    if {$c ne ""} { puts stderr "LAYOUT ERROR: drop of $net at $x meets $c"; set FAIL 1 }
}
# one jumper a net that has both tracks, at the nearest free column to its MIM pins
foreach net $MIMNETS {
    set xs {}
    foreach p $pins { if {[lindex $p 0] eq $net && [lindex $p 3] eq "mim"} { lappend xs [lindex $p 1] } }
    set x0 [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    for {set k 0} {$k < 2000} {incr k} {
        set x [expr {$x0 + (($k % 2) ? 1 : -1) * (($k + 1) / 2) * 0.6}]
        if {$x > 1.0 && [clash $net $x $TY(dev,$net) $TY(mim,$net)] eq ""} break
    }
    lappend segs [list $net $x $TY(dev,$net) $TY(mim,$net)]
}
foreach s $segs {
    lassign $s net x y1 y2
    if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
    rect m4 [expr {$x - 0.3}] [expr {$y1 - 0.3}] [expr {$x + 0.3}] [expr {$y2 + 0.3}]
}
foreach s $segs {
    lassign $s net x y1 y2
    foreach y [list $y1 $y2] {
        foreach band {dev mim} {
            if {[info exists TY($band,$net)] && abs($TY($band,$net) - $y) < 0.001} {
                cbox $x $y 0.32; sky130::via3_draw
                lappend XS($band,$net) $x
            }
        }
    }
}
foreach key [array names XS] {
    lassign [split $key ,] band net
    set h [expr {[tw $net] / 2.0}]
    set x1 [expr {[tcl::mathfunc::min {*}$XS($key)] - 0.5}]
    set x2 [expr {[tcl::mathfunc::max {*}$XS($key)] + 0.5}]
    rect m3 $x1 [expr {$TY($key) - $h}] $x2 [expr {$TY($key) + $h}]
    set XL($key) $x1
}

# ---------------------------------------------------------------------------------------
# Ports in order, and the inner nets that benches probe, labelled on their metal3 tracks
# ---------------------------------------------------------------------------------------
set idx 1
foreach net {VDD VSS RFIN OUTP OUTN IREF ICAS EN EN_B FC TR0 TR1 TR2 TR3 X Y T3 T4} {
    set x [expr {$XL(dev,$net) + 0.3}]
    set y $TY(dev,$net)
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
