# SIZES
# A MOS line gives one finger's W, then L and the fingers, because the kit's generator takes
# the finger width while the schematic's W is the total. Resistors give one strip's L, and
# capacitors the unit's W and L and the number of units.
proc sz {name args} { set ::SZ($name) $args }
# lna_cg
sz M1    1.75 0.15 80
sz MC1   10   0.15 7
sz MPD1  2    0.15 1
sz MFC1  4    0.15 1
sz RL1   8.09
sz RF1   9.73
sz CG1   30 27.5 6
# lna_cs
sz M2    2    0.15 450
sz MPD2  2    0.15 1
sz MFC2  4    0.15 1
sz RL2   7.75
sz RB2   9.73
sz CIN2  30 27.5 10
sz M2P   2.5  0.15 280
sz MPU2P 2    0.15 1
sz MFC2P 4    0.15 2
sz MFC2PN 4   0.15 2
sz RBP   9.73
sz CIN2P 30 27.5 6
# lna_comb
sz M3    1.5  0.15 200
sz M4    1    0.15 16
sz RG3   20.6
sz RG4   20.6
sz RS3   4.11
sz RS4   14.36
sz RD3   0.79
sz RD4   0.79
sz CC3   30 25 2
sz CC4   30 25 2
sz CX2   30 30 22
sz CX1   30 33 3
sz CT3   30 30 8
sz CT4   30 33 2
# lna_trim
sz MS3B  4.8  0.15 54
sz MU3B  16   0.5  54
sz MS30  4.8  0.15 6
sz MU30  16   0.5  6
sz MS31  4.8  0.15 12
sz MU31  16   0.5  12
sz MS32  4.8  0.15 24
sz MU32  16   0.5  24
sz MS33  4.8  0.15 48
sz MU33  16   0.5  48
sz MS4B  2.8  0.15 1
sz MU4B  8    0.5  1
sz MS40  2.8  0.15 1
sz MU40  8    0.5  1
sz MS41  2.8  0.15 2
sz MU41  8    0.5  2
sz MS42  2.8  0.15 4
sz MU42  8    0.5  4
sz MS43  2.8  0.15 8
sz MU43  8    0.5  8
sz MIN0  1    0.15 1
sz MIN1  1    0.15 1
sz MIN2  1    0.15 1
sz MIN3  1    0.15 1
sz MIP0  2    0.15 1
sz MIP1  2    0.15 1
sz MIP2  2    0.15 1
sz MIP3  2    0.15 1
# lna_mirror
sz MN0   16   0.5  2
sz MN1   16   0.5  2
sz MN1C  6    0.5  1
sz MP0   7.4  1    4
sz MP1   16.625 1  5
sz MP2   14   1    4
sz MCR1  5    0.15 1
sz MR1   1.75 0.15 5
sz MR2   2    0.15 5
sz MRD   2    0.15 5
sz MPB   6.3  1    2
sz MPC   12.5 0.5  4
sz MA    2    0.5  4
sz MB    2    0.5  4
sz MLA   2    0.5  8
sz MLB   2    0.5  8
sz MTO   16   0.5  1
sz MPCD  12.5 0.5  2
sz MTPN  2    0.15 1
sz MTPP  2    0.15 1
sz MUPC  16   0.5  1
sz MSPC  2    0.15 1
sz RSA   9.75
sz RSB   9.75
sz CCO   30 30 2
sz RY    40
sz RZ    3.2
sz CY    15 15 1
sz MPUO  1    0.15 1
sz MIFN  1    0.15 1
sz MIFP  2    0.15 1
sz MP2F  14   1    20
sz MSF2  4    0.15 2
sz MR2F  2    0.15 25
sz MSR2  4    0.15 2
sz MNP   16   0.5  4
sz MRP   2.5  0.15 4
sz MNPF  16   0.5  20
sz MSNP  4    0.15 2
sz MRPF  2.5  0.15 20
sz MSRP  4    0.15 2
sz MPUP  1    0.15 1
sz RCAS  9.16
sz RCASB 9.2
sz MNC   6    0.5  1
sz CCAS  30 30 1
sz MPDC  1    0.15 1
sz MPDN  1    0.15 1
sz MPDP  1    0.15 1
sz MPDG  1    0.15 1
sz MPDS  1    0.15 1
# MIM units stacked in columns of this many
set MIMROWS 4

# DRAWING HELPERS
proc g {v} { return [format %.3fum [expr {round($v * 200.0) / 200.0}]] }
proc bx {x1 y1 x2 y2} { box [g $x1] [g $y1] [g $x2] [g $y2] }
proc rect {layer x1 y1 x2 y2} { bx $x1 $y1 $x2 $y2; paint $layer }
proc cbox {x y s} {
    set h [expr {$s / 2.0}]
    set x [expr {round($x * 200.0) / 200.0}]; set y [expr {round($y * 200.0) / 200.0}]
    bx [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# via stack to a metal4 pin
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

# substrate rails
proc rail_start {net} { set ::RAILNET $net; set ::RAILX $::X }
proc rail_end {} {
    railtap
    lappend ::rails [list $::RAILNET $::RAILX $::X]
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
    set ::SPAN($name) [list $xl $X]
}

# A group mirrored about its axis. LIST holds {name d s} from the outside in, with the gate
# net as a fourth item where it is not GNET, and each side gets half of every device's
# fingers. An odd finger is drawn whole on the axis, after the CENTER script, because a
# half-width finger has another threshold. With SHARE one metal1 line joins all the gates.
proc ccgroup {type list gnet {center {}} {share 0}} {
    set side {}
    set axis {}
    foreach it $list {
        lassign $it name d s g
        if {$g eq ""} { set g $gnet }
        set nf [lindex $::SZ($name) 2]
        if {$nf / 2 > 0} { lappend side [list $name $d $s $g [expr {$nf / 2}]] }
        if {$nf % 2} { lappend axis [list $name $d $s $g 1] }
    }
    set x1 $::X
    set i 0
    foreach it [concat $side [list CENTER] $axis [lreverse $side]] {
        if {$it eq "CENTER"} { uplevel #0 $center; continue }
        lassign $it name d s g nf
        lassign $::SZ($name) w l
        mos ${name}_$i $type $w $l $nf $d $g $s [expr {!$share || $i == 0}]
        incr i
    }
    if {$share} { rect m1 [expr {$x1 + 0.6}] [expr {$::ROWY + 0.395}] $::X [expr {$::ROWY + 0.625}] }
    foreach it $list { set ::SPAN([lindex $it 0]) [list $x1 $::X] }
}
proc dev {name type d gnet s} {
    lassign $::SZ($name) w l nf
    mos $name $type $w $l $nf $d $gnet $s
}

# high-po strip in its own guard ring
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
# 5.73 um strips in one tap ring, LIST of {instance L n1 n2}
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

# DEVICE ROW
file mkdir build/layout
cd build/layout
load lna_core

# CS stage
rail_start VSS
# M2 split about its replica MR2, because the mirror ratio sets M2's current
ccgroup nfet_01v8 {{M2 Y VSS}} G2 {dev MR2 nfet_01v8 DR2 VBCS VSS}
dev MPD2 nfet_01v8 G2 EN_B VSS
dev MFC2 nfet_01v8 VBCS FC G2
res1 RB2 0p69 G2 VBCS
dev MFC2PN nfet_01v8 VBCP FC G2P
res1 RBP 0p69 G2P VBCP
rail_end
set X [expr {$X + 2.0}]
rail_start VDD
# M2P split about its replica MRP, because that ratio sets M2P's share of M2's current
ccgroup pfet_01v8 {{M2P Y VDD}} G2P {dev MRP pfet_01v8 VBCP VBCP VDD}
dev MPU2P pfet_01v8 G2P EN VDD
dev MFC2P pfet_01v8 G2P FCB VBCP
rail_end
set X [expr {$X + 2.0}]

# CG stage
rail_start VSS
# M1 split about its replica MR1, because the mirror ratio sets M1's current
ccgroup nfet_01v8 {{M1 D1 RFIN}} G1 {dev MR1 nfet_01v8 DR1 VBCG VSS}
dev MC1 nfet_01v8 X ICAS D1
dev MPD1 nfet_01v8 G1 EN_B VSS
dev MFC1 nfet_01v8 VBCG FC G1
res1 RF1 0p69 G1 VBCG
railtap

# Loads and source resistors
# RL1 against RS4 and RL2 against RS3 set the noise-cancellation condition, so each pair is
# interdigitated with a dummy strip at both ends. RS3 stands on both sides of RL2, which puts
# the two centroids together.
set l1 [lindex $SZ(RL1) 0]; set l4 [lindex $SZ(RS4) 0]
resrow [list [list RDM1 $l1 VSS VSS] [list RL1 $l1 X VDD] [list RS4 $l4 T4 S4] [list RDM2 $l4 VSS VSS]]
set l2 [lindex $SZ(RL2) 0]; set l3 [lindex $SZ(RS3) 0]
resrow [list [list RDM3 $l3 VSS VSS] [list RS3A $l3 T3 S3] [list RL2 $l2 Y VDD] \
    [list RS3B $l3 T3 S3] [list RDM4 $l3 VSS VSS]]
# output loads alternated to keep OUTP and OUTN balanced
set ld3 [lindex $SZ(RD3) 0]; set ld4 [lindex $SZ(RD4) 0]
resrow [list [list RD3A $ld3 OUTN VDD] [list RD4A $ld4 OUTP VDD] [list RD3B $ld3 OUTN VDD] \
    [list RD4B $ld4 OUTP VDD] [list RD3C $ld3 OUTN VDD] [list RD4C $ld4 OUTP VDD]]
railtap

# Combiner
dev M3 nfet_01v8 OUTN G3 S3
dev M4 nfet_01v8 OUTP G4 S4
res1 RG3 0p69 G3 VDD
res1 RG4 0p69 G4 VDD
railtap

# Trim switches
# The T4 bits switch on the complements of the code, so T4 falls as T3 rises.
foreach b {B 0 1 2 3} gate3 {EN TR0 TR1 TR2 TR3} gate4 {EN TRB0 TRB1 TRB2 TRB3} {
    dev MS3$b nfet_01v8 T3 $gate3 D3$b
    dev MS4$b nfet_01v8 T4 $gate4 D4$b
}
foreach k {0 1 2 3} { dev MIN$k nfet_01v8 TRB$k TR$k VSS }
railtap

# Trim sinks and IREF mirrors
# The finger ratios to the diode MN0 set the tail currents (MU*), the replica currents (MNP,
# MN1) and the OTA tail (MTO), so all of them are 16/0.5 fingers in one row mirrored about MN0.
# T4's half units are 8/0.5 fingers in the same row. The odd fingers of MU4B, MU40 and MTO
# stand side by side on the axis.
ccgroup nfet_01v8 {{MU33 D33 VSS} {MU43 D43 VSS} {MU32 D32 VSS} {MU42 D42 VSS} {MU31 D31 VSS}
    {MU41 D41 VSS} {MU3B D3B VSS} {MU4B D4B VSS} {MU30 D30 VSS} {MU40 D40 VSS} {MTO NT VSS}
    {MNPF VBCP NFP} {MN1 DN1 VSS} {MNP VBCP VSS} {MN0 IREF VSS}} IREF {} 1
railtap

# Mirror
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
railtap

# OTA, input pair and loads each mirrored
ccgroup nfet_01v8 {{MA NA SA YS} {MB VO SB DR2}} {}
res1 RSA 0p69 NT SA
res1 RSB 0p69 NT SB
res1 RY 0p69 YS Y
res1 RZ 0p69 VZ VO
rail_end
set X [expr {$X + 2.0}]
rail_start VDD
ccgroup pfet_01v8 {{MLA NA VDD} {MLB VO VDD}} NA {} 1
dev MPC pfet_01v8 VBCS VO VDD
dev MPUO pfet_01v8 VO EN VDD
railtap

# Mirror pfets
dev MP0 pfet_01v8 VP VP VDD
dev MP1 pfet_01v8 VBCG VP VDD
dev MP2 pfet_01v8 DR2 VP VDD
dev MPB pfet_01v8 VBCS VP VDD
dev MP2F pfet_01v8 VBCS VP SF2
dev MSF2 pfet_01v8 SF2 FCB VDD
dev MRPF pfet_01v8 VBCP VBCP NRP
dev MSRP pfet_01v8 NRP FCB VDD
dev MPUP pfet_01v8 VBCP EN VDD
dev MPDP pfet_01v8 VP EN VDD
dev MIFP pfet_01v8 FCB FC VDD
dev MPCD pfet_01v8 NPC VO VDD
dev MTPP pfet_01v8 VO FCB NPC
foreach k {0 1 2 3} { dev MIP$k pfet_01v8 TRB$k TR$k VDD }
rail_end
set XROW $X

foreach r $rails {
    lassign $r net x1 x2
    rect m1 $x1 [expr {$ROWY - 0.6}] $x2 [expr {$ROWY + 0.15}]
}

# TRACKS
# One metal3 track a net in the device band, bottom to top, then in the MIM band. Quiet nets
# stand between the RF ones where the order allows.
set DEVNETS {VSS D3B OUTP D30 OUTN D31 D32 D33 D4B D40 D41 D42 D43 D1 DR1 DN1 DR2 VP SF2 NR2 NFP
    NRP NA SA SB NT VO VZ NPC NSPC YS NCAS VCN EN TR0 TR1 TR2 TR3 TRB0 TRB1 TRB2 TRB3 EN_B FC FCB IREF VBCG VBCS VBCP VDD ICAS G1 RFIN
    G2 G2P X G3 Y G4 S3 T3 S4 T4}
set MIMNETS {VSS YS VZ VDD ICAS G1 RFIN G2 G2P X G3 Y G4 S3 T3 S4 T4}
proc tw {net} { if {$net in {VSS VDD}} { return 2.0 } else { return 0.6 } }
set y [expr {$YTOP + 3.0}]
foreach n $DEVNETS { set y [expr {$y + [tw $n] / 2.0}]; set TY(dev,$n) $y; set y [expr {$y + [tw $n] / 2.0 + 0.9}] }
set y [expr {$y + 2.0}]
foreach n $MIMNETS { set y [expr {$y + [tw $n] / 2.0}]; set TY(mim,$n) $y; set y [expr {$y + [tw $n] / 2.0 + 0.9}] }
set SHELFY [expr {$y + 4.0}]

# MIM SHELF
# The generator keeps the FIXED_BBOX of an array's last unit only, so an array is placed by
# its selection box. It also caps L at 30 um unless lmax is raised.
# An array given a centre XC is moved right to stand over it, but never left of the one
# before, so the arrays go in the order of the row.
set MX 0.0
proc mid {first {last {}}} {
    if {$last eq ""} { set last $first }
    return [expr {([lindex $::SPAN($first) 0] + [lindex $::SPAN($last) 1]) / 2.0}]
}
proc mim {name topnet botnet {xc {}}} {
    lassign $::SZ($name) w l n
    set x1 $::MX
    set p1 [llength $::pins]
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
    if {$xc eq ""} return
    set dx [expr {round(($xc - ($x1 + $::MX - 3.0) / 2.0) * 200.0) / 200.0}]
    if {$dx <= 0} return
    for {set i 0} {$i < $k} {incr i} {
        select cell ${name}_$i
        move e [g $dx]
        select clear
    }
    for {set i $p1} {$i < [llength $::pins]} {incr i} {
        lset ::pins $i 1 [expr {[lindex $::pins $i 1] + $dx}]
    }
    set ::MX [expr {$::MX + $dx}]
}
# over the devices they serve
# CX2 goes ahead of the gate capacitors so that CC3 and CC4 stand over M3 and M4.
mim CIN2 G2 RFIN [mid M2]
mim CIN2P G2P RFIN [mid M2P]
mim CG1 G1 VSS [mid M1]
mim CX2 S3 Y
mim CC3 G3 X [mid M3]
mim CC4 G4 Y [mid M4]
mim CX1 S4 X
mim CT3 T3 VSS [mid MS3B MS43]
mim CT4 T4 VSS
mim CCAS ICAS VSS [mid MN1C MPDC]
mim CY YS VSS [mid MA]
mim CCO VZ VDD [mid MPC]

# DROPS, JUMPERS AND TRACKS
set FAIL 0
set segs {}
foreach p $pins {
    lassign $p net x y band
    if {![info exists TY($band,$net)]} { puts stderr "LAYOUT ERROR: no $band track for $net"; set FAIL 1; continue }
    lappend segs [list $net $x $y $TY($band,$net)]
}
proc clash {net x y1 y2 {own 0}} {
    if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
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
    if {$c ne ""} { puts stderr "LAYOUT ERROR: drop of $net at $x meets $c"; set FAIL 1 }
}
# one jumper a net that has both tracks
# The jumper stands where the net's two tracks overlap, or in the gap between them, so that
# neither track runs further than it must. It keeps clear of its own net's drops too, because
# two via3 a few nm apart break via3.2.
foreach net $MIMNETS {
    set xs(dev) {}
    set xs(mim) {}
    foreach p $pins { if {[lindex $p 0] eq $net} { lappend xs([lindex $p 3]) [lindex $p 1] } }
    set lo [expr {max([tcl::mathfunc::min {*}$xs(dev)], [tcl::mathfunc::min {*}$xs(mim)])}]
    set hi [expr {min([tcl::mathfunc::max {*}$xs(dev)], [tcl::mathfunc::max {*}$xs(mim)])}]
    set x0 [expr {($lo + $hi) / 2.0}]
    for {set k 0} {$k < 2000} {incr k} {
        set x [expr {$x0 + (($k % 2) ? 1 : -1) * (($k + 1) / 2) * 0.6}]
        if {$x > 1.0 && [clash $net $x $TY(dev,$net) $TY(mim,$net) 1] eq ""} break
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

# PORTS
# The inner nets that benches probe are labelled after the ports.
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
