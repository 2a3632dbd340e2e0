# Charge amplifier core layout

set out [expr {[info exists env(CSA_GDS)] ? $env(CSA_GDS) : "build/layout/csa.gds"}]
drc off

# Devices, one diffusion island each
# w is the width of one finger. A stack is a series string on one diffusion, its inner
# nodes named from the option. Dummies are end fingers shorted to their outer column. The pins
# of the nets named by plate get wires of their own down to the capacitor plate, and those
# named by down go to the channel below their row instead of the one above.
# The reset switches' contacts cover 30% of their width and their pins stand well apart, which
# cuts the coupling between AMP, G, SENSE and the reset lines, and the input device's cover 25%,
# which cuts its wiring from G to FOLD and VSS. The MOS capacitors are folded into fingers of
# the schematic's length whose widths add up to its width.
set devices {
    MIN_L   nfet_01v8_lvt  1.25 0.5  14 FOLD  G     VSS   {dummies 1 diffcov 25 plate G}
    MRIN    nfet_01v8_lvt  1.25 0.5  1  RFOLD RG    VSS   {dummies 1}
    MIN_R   nfet_01v8_lvt  1.25 0.5  14 FOLD  G     VSS   {dummies 1 diffcov 25 plate G}
    DMF_L   nfet_01v8      0.42 1    1  VSS   VSS   VSS   {}
    MFR1    nfet_01v8      0.42 1    1  VGF   VGF   RG    {}
    MFR2    nfet_01v8      0.42 1    1  VGF   VGF   RG    {}
    MFR3    nfet_01v8      0.42 1    1  VGF   VGF   RG    {}
    MFR4    nfet_01v8      0.42 1    1  VGF   VGF   RG    {}
    MFR5    nfet_01v8      0.42 1    1  VGF   VGF   RG    {}
    MF      nfet_01v8      0.42 1    1  AMP   VGF   G     {plate G}
    MFR6    nfet_01v8      0.42 1    1  VGF   VGF   RG    {}
    MFR7    nfet_01v8      0.42 1    1  VGF   VGF   RG    {}
    MFR8    nfet_01v8      0.42 1    1  VGF   VGF   RG    {}
    MFR9    nfet_01v8      0.42 1    1  VGF   VGF   RG    {}
    MFR10   nfet_01v8      0.42 1    1  VGF   VGF   RG    {}
    DMF_R   nfet_01v8      0.42 1    1  VSS   VSS   VSS   {}
    MRST    nfet_01v8      0.84 0.15 1  AMP   RST   G     {diffcov 30 reach 1.6 gate drain gap 1.6 plate G}
    MRSTD   nfet_01v8      0.42 0.15 1  G     RSTB  G     {diffcov 30 gap 2.4 plate G}
    MCN     nfet_01v8      2    0.5  1  AMP   VCNF  NSINK {}
    MSNK    nfet_01v8      0.5  4    4  NSINK VNKF  VSS   {}
    MRSNK   nfet_01v8      0.5  4    7  RG    VNKF  VSS   {stack RS}
    MCFNK   nfet_01v8      4    8    2  VSS   VNKF  VSS   {}
    MCFCN   nfet_01v8      5    5    1  VSS   VCNF  VSS   {}
    MSRC_1  pfet_01v8      0.5  4    7  FOLD  VPIF  VDD   {}
    MSRC_2  pfet_01v8      0.5  4    7  FOLD  VPIF  VDD   {}
    MSRC_3  pfet_01v8      0.5  4    7  FOLD  VPIF  VDD   {}
    MSRC_4  pfet_01v8      0.5  4    7  FOLD  VPIF  VDD   {}
    MCP     pfet_01v8      2    0.5  1  AMP   VCPF  FOLD  {}
    MRSRC   pfet_01v8      0.5  4    1  RFOLD VPIF  VDD   {}
    MRCP    pfet_01v8      0.42 3    1  RG    VCPF  RFOLD {}
    MSB     pfet_01v8      0.42 2    1  SENSE SENSE VSQ   {plate SENSE}
    MSRS    pfet_01v8      0.42 0.35 1  SENSE RSTB  VSQ   {gap 2.4 plate SENSE}
    MPF     pfet_01v8      0.42 10   2  VGF   VPF   VDD   {stack PFM down VGF}
    MSGF    pfet_01v8      0.42 2    1  BYGF  VPF   VDD   {}
    MBYGF   pfet_01v8      0.42 1    1  VGF   RSTB  BYGF  {down VGF}
    MSFB    pfet_01v8      0.5  4    4  OUT   VPI   VDD   {}
    MCFPI   pfet_01v8      10   20   2  VDD   VPIF  VDD   {}
    MCFCP   nfet_01v8      5    5    1  VSS   VCPF  VSS   {}
    MCSQ    nfet_01v8      5    5    1  VSS   VSQ   VSS   {}
    MSF     pfet_01v8_lvt  1    0.5  4  VSS   AMP   OUT   {}
    MSQ     pfet_01v8_lvt  1    1    1  VSS   VCNF  VSQ   {}
    MSQC    pfet_01v8      0.5  4    1  VSQ   VPI   VDD   {}
    MPRPI   pfet_01v8_lvt  0.42 10   1  VPIF  VPI   VPI   {}
    MBYPI   pfet_01v8_lvt  0.42 0.35 1  VPIF  RSTB  VPI   {}
    MPRNK   pfet_01v8_lvt  0.42 10   1  VNKF  VNK   VNK   {}
    MBYNK   pfet_01v8_lvt  0.42 0.35 1  VNKF  RSTB  VNK   {}
    MPRCP   pfet_01v8_lvt  0.42 10   1  VCPF  VCP   VCP   {}
    MBYCP   pfet_01v8_lvt  0.42 0.35 1  VCPF  RSTB  VCP   {}
    MPRCN   pfet_01v8_lvt  0.42 10   1  VCNF  VCN   VCN   {}
    MBYCN   pfet_01v8_lvt  0.42 0.35 1  VCNF  RSTB  VCN   {}
}

# MIM capacitors on SENSE, which share one bottom plate: name, top plate, width and length in um
# C_c is two capacitors stacked on one footprint, the metal 3 one with G on top and the metal 4
# one on G's plate with SENSE on top, so that G lies between two plates of SENSE and SENSE's own
# plate to the substrate is half as large. C_f and C_inj are under the kit generator's 2 um
# minimum, which it would clamp without a word, so the plate is drawn by hand.
set plate {
    CC    G      40    12.8
    CC2   SENSE  39.4  11.5
    CINJ  INJN   1.45  1.45
    CF    AMP    1.05  1.05
}

# Other MIM capacitors, drawn by the kit: name, top plate, bottom plate, side in um
set capacitors {
    CRG   RG     VSS   7
}

# Rows from the bottom up, each a list of wells with the islands in them
# The input row stands on the plate, with the sensor's bias and reset over its left end, and
# the source of the replica's gate current sits just above the replicas, since every fF on VGF
# slows the start-up. The follower's current source sits in the sink row, away from the held
# fold-source gate VPIF, which a step on OUT would move.
set rows {
    {VSQ {MSRS MSB} VSS {MRSTD MIN_L MRIN MIN_R MRST}}
    {VSS {DMF_L MFR1 MFR2 MFR3 MFR4 MFR5 MF MFR6 MFR7 MFR8 MFR9 MFR10 DMF_R}}
    {VDD {MPF MSGF MBYGF} VSQ {MSQ} FOLD {MCP} OUT {MSF} RFOLD {MRCP}}
    {VSS {MCFNK MSNK MCN MCSQ} VDD {MSFB}}
    {VCN {MBYCN MPRCN} VDD {MSRC_1}}
    {VDD {MSRC_2 MRSRC MSQC}}
    {VDD {MSRC_3}}
    {VDD {MSRC_4}}
    {VSS {MRSNK MCFCN MCFCP}}
    {VDD {MCFPI}}
    {VPI {MPRPI MBYPI} VNK {MPRNK MBYNK} VCP {MPRCP MBYCP}}
}

set ports {VDD VSS SENSE OUT INJN RST RSTB VPI VNK VCP VCN VPF}

# Kinds of net for the channel order. A step on AMP or OUT that reaches a held bias line
# returns to the input through the fold current, so the loud nets keep away from those too.
set quiet {G SENSE}
set switching {RST RSTB INJN}
set loud {AMP OUT FOLD}
set bias {VGF RG RFOLD VPIF VCPF VCNF VNKF VSQ}
set clashes {{switching loud} {bias switching} {bias loud} {switching quiet} {loud quiet}}
proc class {net} {
    foreach kind {quiet switching loud bias} {
        if {$net in [set ::$kind]} { return $kind }
    }
    return neutral
}

# Trunks of nets whose kinds clash are kept at least apart slots from each other, and far slots
# from the quiet ones, since Magic couples metal 4 wires up to 8 um apart. A coupling from AMP
# to SENSE adds to C_f, one from AMP or OUT to a bias line adds to the feedback, and a reset
# edge that reaches a held bias line stays there.
set apart 7
set far 12
set pairs {}
foreach a [concat $quiet $switching $loud $bias] {
    foreach b [concat $quiet $switching $loud $bias] {
        if {[list [class $a] [class $b]] in $clashes || [list [class $b] [class $a]] in $clashes} {
            lappend pairs [list $a $b]
        }
    }
}

# Geometry
set margin 1.0
set track_width 0.34
set track_pitch 0.7
set trunk_width 0.34
set trunk_pitch 0.7
set riser_width 0.28
set cell_gap 0.6
set well_gap 2.6
set mim_gap 2.0
set mim_clear 1.5

# Drawing helpers, in um on the 5 nm grid
proc + {a b} { return [expr {$a + $b}] }
proc - {a b} { return [expr {$a - $b}] }
proc / {a b} { return [expr {double($a) / $b}] }
proc grid {v} { return [expr {round($v * 200.0) / 200.0}] }

proc at {x0 y0 x1 y1} {
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
}

proc rect {layer x0 y0 x1 y1} {
    at $x0 $y0 $x1 $y1
    paint $layer
}

proc extent {layer {window {-500 -500 500 500}}} {
    at {*}$window
    select clear
    select area $layer
    set found [lmap v [select bbox] {magic::i2u $v}]
    select clear
    return $found
}

# Vias, centred on x y; a via onto a strap spreads its metal 1 along the strap
proc via1 {x y {along h}} {
    lassign [expr {$along eq "h" ? {0.18 0.13} : {0.13 0.18}}] a b
    rect via1 [- $x 0.13] [- $y 0.13] [+ $x 0.13] [+ $y 0.13]
    rect m1 [- $x $a] [- $y $b] [+ $x $a] [+ $y $b]
    rect m2 [- $x 0.13] [- $y 0.18] [+ $x 0.13] [+ $y 0.18]
}

proc via2 {x y} {
    rect via2 [- $x 0.14] [- $y 0.14] [+ $x 0.14] [+ $y 0.14]
    rect m2 [- $x 0.14] [- $y 0.19] [+ $x 0.14] [+ $y 0.19]
    rect m3 [- $x 0.19] [- $y 0.165] [+ $x 0.19] [+ $y 0.165]
}

proc via3 {x y} {
    rect via3 [- $x 0.16] [- $y 0.16] [+ $x 0.16] [+ $y 0.16]
    rect m4 [- $x 0.165] [- $y 0.165] [+ $x 0.165] [+ $y 0.165]
    rect m3 [- $x 0.21] [- $y 0.16] [+ $x 0.21] [+ $y 0.16]
}


# Column and gate nets of one island
proc fingers {nf drain gate source options} {
    if {[dict exists $options stack]} {
        set columns [list $drain]
        for {set k 1} {$k < $nf} {incr k} { lappend columns [dict get $options stack]$k }
        lappend columns $source
        return [list $columns [lrepeat $nf $gate]]
    }
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} { lappend columns [expr {$k % 2 ? $drain : $source}] }
    set gates [lrepeat $nf $gate]
    if {[dict exists $options dummies]} {
        set columns [list [lindex $columns 0] {*}$columns [lindex $columns end]]
        set gates [list [lindex $columns 0] {*}$gates [lindex $columns end]]
    }
    return [list $columns $gates]
}

# Draw one island in a cell of its own: the kit's generator, then the straps
# The gates join on local interconnect below the diffusion, with one contact up to metal 1,
# and the source columns drop past them to a strap at the bottom, while the drain columns
# rise to a strap on top. The gate so lies next to the source, away from the drain, which
# keeps the Miller coupling of each device to its own.
proc island {name model w l nf drain gate source options} {
    lassign [fingers $nf $drain $gate $source $options] columns gates
    set nf [llength $gates]
    set cell csa_[string tolower $name]
    load $cell
    box values 0 0 0 0
    set parameters [dict merge [sky130::sky130_fd_pr__${model}_defaults] \
        [list w $w l $l nf $nf guard 0 topc 0 botc 1 viagate 0 viasrc 100 viadrn 100]]
    if {[dict exists $options diffcov]} {
        set cover [dict get $options diffcov]
        dict set parameters diffcov $cover
        dict set parameters viasrc $cover
        dict set parameters viadrn $cover
    }
    sky130::sky130_fd_pr__${model}_draw $parameters

    # Measure what the generator drew
    set p [string match pfet* $model]
    lassign [extent [expr {$p ? "pdiffc" : "ndiffc"}]] cx0 cy0 cx1 cy1
    set pitch [expr {($cx1 - $cx0 - 0.17) / $nf}]
    for {set k 0} {$k <= $nf} {incr k} { lappend column [expr {$cx0 + 0.085 + $k * $pitch}] }
    lassign [extent polycont] px0 py0 px1 py1
    set pad [expr {($px1 - $px0 - ($nf - 1) * $pitch) / 2 + 0.08}]
    lassign [extent m1] mx0 bottom mx1 top
    lassign [extent [expr {$p ? "pdiff" : "ndiff"}]] dx0 dy0 dx1 dy1
    set first [lindex $column 0]
    set last [lindex $column end]

    # Sort the columns
    set up {}
    set down {}
    foreach net $columns x $column {
        if {$net eq $source} { lappend down $x } elseif {$net eq $drain} { lappend up $x }
    }

    # Pins beyond the ends: the drain's on the side where a drain column ends the island, so
    # that neither strap runs past the other net's end column
    set reach [expr {[dict exists $options reach] ? [dict get $options reach] : 0.6}]
    if {[llength $up] && [lindex $up end] == $last} {
        set xd [+ $last $reach]
        set xs [- $first $reach]
    } else {
        set xd [- $first $reach]
        set xs [+ $last $reach]
    }

    # Tie each dummy's gate to its outer column
    set real {}
    for {set k 0} {$k < $nf} {incr k} {
        set centre [expr {([lindex $column $k] + [lindex $column [+ $k 1]]) / 2}]
        set end [expr {$k == 0 ? 0 : ($k == $nf - 1 ? $nf : -1)}]
        if {[lindex $gates $k] ne $gate && $end >= 0} {
            set x [lindex $column $end]
            rect li [expr {min($x - 0.085, $centre - $pad)}] $py0 [expr {max($x + 0.085, $centre + $pad)}] $py1
            rect li [- $x 0.085] $py1 [+ $x 0.085] [+ $bottom 0.05]
        } else {
            lappend real $centre
        }
    }

    # Gate strap and its contact: gap beyond the source pin, or the drain pin where the option
    # says so, which keeps the gate's riser off the drain strap, or under the middle finger
    # where dummies take the ends or where the gate is the drain
    set gx0 [expr {[lindex $real 0] - $pad}]
    set gx1 [expr {[lindex $real end] + $pad}]
    set yg [expr {($py0 + $py1) / 2}]
    set gap [expr {[dict exists $options gap] ? [dict get $options gap] : 0.6}]
    set beyond [expr {[dict exists $options gate] && [dict get $options gate] eq "drain" ? $xd : $xs}]
    set diode [expr {$gate eq $drain && $drain ne $source}]
    if {[dict exists $options dummies] || $diode} {
        set xg [lindex $real [expr {[llength $real] / 2}]]
    } else {
        set xg [expr {$beyond < $first ? $beyond - $gap : $beyond + $gap}]
        set gx0 [expr {min($gx0, $xg - 0.085)}]
        set gx1 [expr {max($gx1, $xg + 0.085)}]
    }
    rect li $gx0 $py0 $gx1 $py1
    rect li [- $xg 0.085] [- $yg 0.085] [+ $xg 0.085] $py1
    rect mcon [- $xg 0.085] [- $yg 0.085] [+ $xg 0.085] [+ $yg 0.085]
    via1 $xg $yg v
    set pins [expr {$diode ? {} : [list [list $gate $xg $yg]]}]

    # Drain strap on top, well clear of the gates' poly ends; a diode's gate rises to it
    set straps {}
    set ytop $top
    if {[llength $up]} {
        set ytop [+ $top 1.0]
        set dx0 [expr {min($xd - 0.18, [lindex $up 0] - 0.115)}]
        set dx1 [expr {max($xd + 0.18, [lindex $up end] + 0.115)}]
        if {$diode} {
            set dx0 [expr {min($dx0, $xg - 0.18)}]
            set dx1 [expr {max($dx1, $xg + 0.18)}]
            rect m2 [- $xg 0.14] $yg [+ $xg 0.14] [+ $top 0.85]
            via1 $xg [+ $top 0.85]
        }
        rect m1 $dx0 [+ $top 0.7] $dx1 $ytop
        lappend straps [list $drain $dx0 $dx1 [+ $top 0.7] $ytop]
        foreach x $up { rect m1 [- $x 0.115] [- $top 0.01] [+ $x 0.115] [+ $top 0.71] }
        via1 $xd [+ $top 0.85]
        lappend pins [list $drain $xd [+ $top 0.85]]
    }

    # Source strap at the bottom, under the gate contact
    set ys0 [expr {min($yg - 0.32, $dy0 - 0.44, $py0 - 0.3) - 0.3}]
    set sx0 [expr {min($xs - 0.18, [lindex $down 0] - 0.115)}]
    set sx1 [expr {max($xs + 0.18, [lindex $down end] + 0.115)}]
    rect m1 $sx0 $ys0 $sx1 [+ $ys0 0.3]
    lappend straps [list $source $sx0 $sx1 $ys0 [+ $ys0 0.3]]
    foreach x $down { rect m1 [- $x 0.115] [+ $ys0 0.29] [+ $x 0.115] [+ $bottom 0.01] }
    via1 $xs [+ $ys0 0.15]
    lappend pins [list $source $xs [+ $ys0 0.15]]

    set left [expr {min($first - $reach - 0.2, $cx0 - 0.4, $xg - 0.2)}]
    set right [expr {max($last + $reach + 0.2, $cx1 + 0.4, $xg + 0.2)}]
    set ::cell($name) [dict create name $cell model $model pins $pins \
        box [list $left $ys0 $right $ytop] source $source strap [list $sx0 $sx1] \
        diffusion [list $dy0 $dy1] straps $straps options $options]
}

# A MIM capacitor in a cell of its own; the bottom plate is taken up to metal 4 on the right
proc mim {name top bottom side} {
    set cell csa_[string tolower $name]
    load $cell
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w $side l $side]]
    lassign [extent mimcap] mx0 my0 mx1 my1
    lassign [extent m4 [list [+ $mx1 0.1] -500 500 500]] bx0 by0 bx1 by1
    set xb [expr {($bx0 + $bx1) / 2}]
    set yb [- $by1 0.3]
    set pins [list [list $top [expr {($mx0 + $mx1) / 2}] [- $my1 0.5]] [list $bottom $xb $yb]]
    set ::cell($name) [dict create name $cell box [extent m3] pins $pins]
}

# The plate on SENSE: C_c's two capacitors, then the small ones in a row along the top edge,
# each with one contact and a pin above it, and a ground wire beside each pin, since a step on
# INJN that reaches AMP directly is read as part of C_inj
# G lands on a strip of its metal 4 plate above the upper capacitor, and the upper top plate
# is led out on metal 5 to a via stack down to the plate at its top left corner. A strip of
# the plate reaches left to the sensor's devices, whose wires land on it through via2, which
# must keep off the capacitors.
proc plate {table tab start landings} {
    load csa_plate
    box values 0 0 0 0
    lassign $table - - w l - - w2 l2
    set m [expr {($w - $w2) / 2}]
    rect mimcap 0 0 $w $l
    rect m4 [- $m 0.14] [- $m 0.14] [expr {$m + $w2 + 0.14}] [- $l 0.15]
    foreach xg $landings {
        rect mimcc [- $xg 0.16] [- $l 0.56] [+ $xg 0.16] [- $l 0.24]
        rect m4 [- $xg 0.25] [- $l 0.65] [+ $xg 0.25] [- $l 0.15]
    }
    rect mimcap2 $m $m [+ $m $w2] [+ $m $l2]
    rect mim2cc [+ $m 0.12] [+ $m 0.12] [+ $m 1.3] [expr {$m + $l2 - 0.12}]
    rect m5 $m $m [+ $m 1.6] [expr {$m + $l2}]
    rect m5 -3.1 [- $l 1.7] [+ $m 1.6] [- $l 0.1]
    rect m4 -3.0 [- $l 1.6] -1.3 [- $l 0.2]
    rect via4 -2.85 [- $l 1.5] -1.45 [- $l 0.3]
    rect via3 -2.31 [- $l 1.06] -1.99 [- $l 0.74]
    rect m3 -0.14 -0.14 [+ $w 0.14] [+ $l 0.14]
    rect m3 [expr {min($tab, -3.2)}] [- $l 1.8] 0 [+ $l 0.14]
    set x [expr {max($start, $w + 2.0)}]
    rect m3 [- $w 0.1] [- $l 1.59] $x [+ $l 0.14]
    set pins {}
    foreach {name net cw cl} [lrange $table 8 end] {
        set y0 [- $l $cl]
        rect mimcap $x $y0 [+ $x $cw] $l
        set xc [+ $x [/ $cw 2]]
        set yc [expr {$l - $cl / 2.0}]
        rect mimcc [- $xc 0.16] [- $yc 0.16] [+ $xc 0.16] [+ $yc 0.16]
        rect m4 [- $xc 0.165] [- $yc 0.165] [+ $xc 0.165] [+ $yc 0.165]
        rect m3 [- $x 2.1] [- $y0 0.14] [expr {$x + $cw + 0.14}] [+ $l 0.14]
        lappend pins [list $net $xc $yc]
        set x [expr {$x + $cw + 2.0}]
        lappend pins [list VSS [- $x 1.0] [+ $l 0.6]]
    }
    set ::cell(PLATE) [dict create name csa_plate box [extent m3] pins $pins top $l]
}

# Build the cells
foreach {name model w l nf drain gate source options} $devices {
    island $name $model $w $l $nf $drain $gate $source $options
}
foreach {name top bottom side} $capacitors {
    mim $name $top $bottom $side
}

# Lay out the rows along x; every pin keeps its channel, with y taken from the row's base
# Channel -1 runs above the MIM row, channel k above row k. A pin that its island sends down
# goes to the channel below its row, and one sent to the plate gets a wire of its own.
set placed {}
set pins {}
set platepins {}
set right 0
set index 0
set rails {}
set bridges {}
foreach row $rows {
    set x $margin
    foreach {well names} $row {
        set first [+ $x 1.0]
        set x $first
        set top 0
        set before {}
        foreach name $names {
            lassign [dict get $cell($name) box] x0 y0 x1 y1
            set dx [- $x $x0]
            set dy [- 0.52 $y0]
            lappend placed [list $name $index $dx $dy]
            set top [expr {max($top, $dy + [lindex [dict get $cell($name) diffusion] 1])}]
            # A strap on the same net and level as the neighbour's is joined to it, and needs no riser
            set joined {}
            set here {}
            foreach strap [dict get $cell($name) straps] {
                lassign $strap net sx0 sx1 sy0 sy1
                set strap [list $net [+ $sx0 $dx] [+ $sx1 $dx] [+ $sy0 $dy] [+ $sy1 $dy]]
                foreach old $before {
                    lassign $old onet ox0 ox1 oy0 oy1
                    if {$onet eq $net && abs($oy0 - [lindex $strap 3]) < 1e-6 && abs($oy1 - [lindex $strap 4]) < 1e-6} {
                        lappend bridges [list $index $ox1 [lindex $strap 1] $oy0 $oy1]
                        lappend joined [list $net [expr {($sy0 + $sy1) / 2}]]
                    }
                }
                lappend here $strap
            }
            set before $here
            set options [dict get $cell($name) options]
            foreach pin [dict get $cell($name) pins] {
                lassign $pin net px py
                if {[lsearch -exact $joined [list $net $py]] >= 0} continue
                if {[dict exists $options plate] && $net in [dict get $options plate]} {
                    lappend platepins [list $index $net [+ $px $dx] [+ $py $dy]]
                } elseif {[dict exists $options down] && $net in [dict get $options down]} {
                    lappend pins [list [- $index 1] $net [+ $px $dx] [+ $py $dy] down]
                } elseif {$net eq $well && $net eq [dict get $cell($name) source] && $py + $dy < 0.52 + 0.3} {
                    # A source on the well's own net joins the rail
                    lassign [dict get $cell($name) strap] sx0 sx1
                    lappend rails [list $index tie [+ $sx0 $dx] [+ $sx1 $dx]]
                } else {
                    lappend pins [list $index $net [+ $px $dx] [+ $py $dy] riser]
                }
            }
            set x [expr {$x + $x1 - $x0 + $cell_gap}]
        }
        set x [- $x $cell_gap]
        lappend rails [list $index $well $first $x $top]
        lappend pins [list $index $well [- $first 0.7] 0.235 riser]
        set x [+ $x $well_gap]
    }
    set right [expr {max($right, $x - $well_gap)}]
    incr index
}
set rowcount $index

# The MIM row: the plate with C_c under every pin of G and its strip under every pin of SENSE,
# then the kit's capacitors, each top edge level with the tallest one's
proc xs {list net} { return [lmap pin [lsearch -all -inline -index 1 $list $net] {lindex $pin 2}] }
set gx [lsort -real [xs $platepins G]]
set sx [lsort -real [xs $platepins SENSE]]
set capwidth [lindex $plate 2]
set xc [expr {([lindex $gx 0] + [lindex $gx end] - $capwidth) / 2}]
if {[lindex $gx 0] < $xc + 0.6 || [lindex $gx end] > $xc + $capwidth - 0.6 || [lindex $sx end] > $xc - 0.45} {
    error "C_c's top plate is too narrow for the pins of G and SENSE"
}
set row0 0
foreach item [lsearch -all -inline -index 1 -integer $placed 0] {
    lassign $item name - dx
    set row0 [expr {max($row0, $dx + [lindex [dict get $cell($name) box] 2])}]
}
plate $plate [expr {[lindex $sx 0] - 0.45 - $xc}] [expr {$row0 + 1.2 - $xc}] [lmap x $gx {- $x $xc}]
set mimtop [tcl::mathfunc::max {*}[lmap name [concat PLATE [lmap {name top bottom side} $capacitors {set name}]] {
    lassign [dict get $cell($name) box] x0 y0 x1 y1; - $y1 $y0}]]
set x $xc
foreach name [concat PLATE [lmap {name top bottom side} $capacitors {set name}]] {
    lassign [dict get $cell($name) box] x0 y0 x1 y1
    set dx [expr {$name eq "PLATE" ? $xc : $x - $x0}]
    set dy [- $mimtop $y1]
    if {$name eq "PLATE"} { set platey $dy }
    lappend placed [list $name -1 $dx $dy]
    foreach pin [dict get $cell($name) pins] {
        lassign $pin net px py
        lappend pins [list [expr {$px + $dx > $row0 + 0.8 ? 0 : -1}] $net [+ $px $dx] [+ $py $dy] drop]
    }
    set x [expr {$dx + $x1 + $mim_gap}]
}
set right [expr {max($right, $x - $mim_gap)}]


# Nets on more than one channel get a trunk on metal 4
set spread {}
foreach pin $pins {
    lassign $pin channel net
    dict lappend spread $net $channel
}
set trunks {}
foreach net [dict keys $spread] {
    set channels [lsort -integer -unique [dict get $spread $net]]
    if {[llength $channels] > 1} {
        dict set trunks $net [list [lindex $channels 0] [lindex $channels end]]
    }
}

# VSS's trunk reaches every channel, so that each can have a ground track
dict set trunks VSS [list -1 [- $rowcount 1]]

# Trunk slots on a 0.7 um pitch, some beyond the rows on either side. A slot is free over the
# channels that no other trunk there spans. Each trunk keeps a slot each side clear, and a
# quiet one two.
set slots [expr {int(($right - $margin) / $trunk_pitch) + 12}]
set outside 8
proc slot_x {k} { return [expr {$::margin + 0.5 + $k * $::trunk_pitch}] }
set taken {}
set placed_trunks {}
foreach pin $pins {
    lassign $pin channel net x y kind
    if {$kind eq "drop"} {
        for {set j -$outside} {$j < $slots} {incr j} {
            if {abs([slot_x $j] - $x) < $trunk_width + 0.3} { dict lappend taken $j [list -1 $channel] }
        }
    }
}
# The plate's wires of G and SENSE take their slots down to the MIM row, and count as quiet trunks
foreach pin $platepins {
    lassign $pin row net x
    for {set j -$outside} {$j < $slots} {incr j} {
        if {abs([slot_x $j] - $x) < $trunk_width + 0.3} { dict lappend taken $j [list -1 [- $row 1]] }
    }
    lappend placed_trunks [list $net [expr {($x - $margin - 0.5) / $trunk_pitch}] -1 [- $row 1]]
}
proc free {k lo hi} {
    if {$k < -$::outside || $k >= $::slots} { return 0 }
    if {![dict exists $::taken $k]} { return 1 }
    foreach span [dict get $::taken $k] {
        lassign $span a b
        if {$lo <= $b && $a <= $hi} { return 0 }
    }
    return 1
}
proc too_near {net k lo hi} {
    foreach place $::placed_trunks {
        lassign $place other j a b
        set need [expr {$net in $::quiet || $other in $::quiet ? $::far : $::apart}]
        if {[list $net $other] in $::pairs && abs($j - $k) < $need && $lo <= $b && $a <= $hi} { return 1 }
    }
    # Nor does AMP's trunk run over the quiet nets' risers, or theirs over AMP's
    foreach pin $::pins {
        lassign $pin channel other x
        if {$channel >= $lo && $channel <= $hi && [lsort [list $net $other]] in {{AMP G} {AMP SENSE}} \
                && abs([slot_x $k] - $x) < 1.0} { return 1 }
    }
    return 0
}
# Where a trunk would cross a track of a net that it must keep away from
proc crossings {net x lo hi} {
    set count 0
    for {set c $lo} {$c <= $hi} {incr c} {
        foreach pin [lsearch -all -inline -index 0 -integer $::pins $c] {
            lassign $pin - other
            if {[list $net $other] ni $::pairs || [info exists seen($c,$other)]} continue
            set seen($c,$other) 1
            set xs [lmap one [lsearch -all -inline -index 1 [lsearch -all -inline -index 0 -integer $::pins $c] $other] {lindex $one 2}]
            if {[dict exists $::trunk $other]} { lappend xs [dict get $::trunk $other] }
            if {$x > [tcl::mathfunc::min {*}$xs] - 0.5 && $x < [tcl::mathfunc::max {*}$xs] + 0.5} { incr count }
        }
    }
    return $count
}

# Place the trunks, quiet nets first and switching lines last, each in the free slot that
# crosses the fewest tracks it must keep away from, and then lies nearest its pins
set order {}
foreach kind {quiet loud bias neutral switching} {
    foreach net [lsort [dict keys $trunks]] {
        if {[class $net] eq $kind} { lappend order $net }
    }
}
set trunk {}
foreach net $order {
    lassign [dict get $trunks $net] lo hi
    # Aim at the MIM terminals where there are some, since those tracks pass over C_c
    set mine [lsearch -all -inline -index 1 $pins $net]
    set drops [lsearch -all -inline -index 4 $mine drop]
    if {[llength $drops]} {
        set aim [expr {[tcl::mathop::+ {*}[lmap pin $drops {lindex $pin 2}]] / [llength $drops]}]
    } else {
        set xs [lsort -real [lmap pin $mine {lindex $pin 2}]]
        set aim [lindex $xs [expr {[llength $xs] / 2}]]
    }
    set want [expr {($aim - $margin - 0.5) / $trunk_pitch}]
    set wide [expr {$net in $quiet ? 2 : 1}]
    set best {}
    for {set k [expr {-$outside}]} {$k < $slots} {incr k} {
        set ok 1
        for {set j [- $k $wide]} {$j <= $k + $wide} {incr j} {
            if {![free $j $lo $hi]} { set ok 0 }
        }
        if {!$ok || [too_near $net $k $lo $hi]} continue
        set cost [expr {20 * [crossings $net [slot_x $k] $lo $hi] + abs($k - $want)}]
        if {$best eq "" || $cost < [lindex $best 1]} { set best [list $k $cost] }
    }
    if {$best eq ""} { error "no slot is left for the trunk of $net" }
    set k [lindex $best 0]
    for {set j [- $k $wide]} {$j <= $k + $wide} {incr j} { dict lappend taken $j [list $lo $hi] }
    lappend placed_trunks [list $net $k $lo $hi]
    dict set trunk $net [slot_x $k]
}

# Channel levels: packed from the left in groups, the held bias lines lowest, since their many
# risers then cross no other track, then the supplies, the switching lines, the lines that carry
# the signal, and the quiet nets on top
proc pack {spans} {
    set levels {}
    set ends {}
    foreach net [lsort -command {apply {{a b} {
            expr {[lindex [dict get $::packing $a] 0] < [lindex [dict get $::packing $b] 0] ? -1 : 1}}}} [dict keys $spans]] {
        lassign [dict get $spans $net] a b
        set k 0
        while {$k < [llength $ends] && [lindex $ends $k] + 0.4 > $a} { incr k }
        if {$k == [llength $ends]} { lappend ends $b; lappend levels [list $net] } else {
            lset ends $k $b
            lset levels $k [concat [lindex $levels $k] $net]
        }
    }
    return $levels
}

set channels {}
set shields {}
for {set c -1} {$c < $rowcount} {incr c} {
    set here [lsearch -all -inline -index 0 -integer $pins $c]
    set spans {}
    foreach net [lsort -unique [lmap pin $here {lindex $pin 1}]] {
        set xs [lmap pin [lsearch -all -inline -index 1 $here $net] {lindex $pin 2}]
        if {[dict exists $trunk $net]} { lappend xs [dict get $trunk $net] }
        set a [- [tcl::mathfunc::min {*}$xs] 0.3]
        set b [+ [tcl::mathfunc::max {*}$xs] 0.3]
        if {$b - $a < 1.0} { set b [+ $a 1.0] }
        dict set spans $net [list $a $b]
    }
    # The ground between groups is the supply that this channel can reach
    set shield {}
    foreach net {VSS VDD} {
        if {[dict exists $spans $net] || ([dict exists $trunks $net] && [lindex [dict get $trunks $net] 0] <= $c
                && [lindex [dict get $trunks $net] 1] >= $c)} {
            set shield $net
            break
        }
    }
    set groups [dict create bias {} neutral {} switching {} loud {} quiet {}]
    dict for {net span} $spans {
        dict set groups [class $net] $net $span
    }
    set present [lmap group {bias neutral switching loud quiet} {expr {[dict size [dict get $groups $group]] ? $group : [continue]}}]
    if {![llength $present]} {
        lappend channels [list $c {} $spans]
        continue
    }
    set guards {}
    set since [lindex $present 0]
    foreach above [lrange $present 1 end] {
        set guard [expr {$above eq "quiet"}]
        foreach below $since {
            if {[list $below $above] in $clashes} { set guard 1 }
        }
        lappend guards $guard
        set since [expr {$guard ? [list $above] : [concat $since $above]}]
    }
    if {$shield ne "" && 1 in $guards} {
        dict unset groups neutral $shield
        set a [tcl::mathfunc::min {*}[lmap {net span} $spans {lindex $span 0}]]
        set b [tcl::mathfunc::max {*}[lmap {net span} $spans {lindex $span 1}]]
        if {[dict exists $trunk $shield]} {
            set a [expr {min($a, [dict get $trunk $shield] - 0.3)}]
            set b [expr {max($b, [dict get $trunk $shield] + 0.3)}]
        }
        dict set spans $shield [list $a $b]
    }

    # A ground track, or else an empty level, goes between groups that must not lie side by side,
    # and the quiet nets keep a further empty level above it
    set levels {}
    foreach group $present guard [concat 0 $guards] {
        if {$guard} { lappend levels [expr {$shield ne "" ? [list $shield] : {}}] }
        if {$guard && $group eq "quiet"} { lappend levels {} }
        set ::packing [dict get $groups $group]
        lappend levels {*}[pack $::packing]
    }
    lappend channels [list $c $levels $spans]
}

# Stack the rows: the MIM row, then each channel and the row above it
set base {}
set level_y {}
set reach {}
set landing {}
set labelled {}
set y [+ $mimtop $mim_clear]
foreach channel $channels {
    lassign $channel c levels
    dict set level_y $c $y
    set y [expr {$y + [llength $levels] * $track_pitch + 0.6}]
    if {$c + 1 < $rowcount} {
        dict set base [+ $c 1] $y
        set rowtop 0
        foreach item [lsearch -all -inline -index 1 -integer $placed [+ $c 1]] {
            lassign $item name row dx dy
            lassign [dict get $cell($name) box] x0 y0 x1 y1
            set rowtop [expr {max($rowtop, $dy + $y1)}]
        }
        set y [expr {$y + $rowtop + 0.6}]
    }
}
dict set base -1 0

# Draw the cells and the tap rails
load csa
foreach item $placed {
    lassign $item name row dx dy
    set y0 [dict get $base $row]
    at $dx [+ $dy $y0] $dx [+ $dy $y0]
    getcell [dict get $cell($name) name] child 0 0
}
foreach item $rails {
    if {[lindex $item 1] eq "tie"} {
        lassign $item row tie x0 x1
        set y [dict get $base $row]
        rect m1 $x0 [+ $y 0.3] $x1 [+ $y 0.53]
        continue
    }
    lassign $item row well x0 x1 top
    set y [dict get $base $row]
    set tap [expr {$well eq "VSS" ? "psd" : "nsd"}]
    rect $tap $x0 $y $x1 [+ $y 0.47]
    rect [expr {$well eq "VSS" ? "psc" : "nsc"}] [+ $x0 0.12] [+ $y 0.15] [- $x1 0.12] [+ $y 0.32]
    rect li [+ $x0 0.04] [+ $y 0.15] [- $x1 0.04] [+ $y 0.32]
    rect mcon [+ $x0 0.2] [+ $y 0.15] [- $x1 0.2] [+ $y 0.32]
    rect m1 [- $x0 0.9] [+ $y 0.09] $x1 [+ $y 0.38]
    via1 [- $x0 0.7] [+ $y 0.235]
    if {$well ne "VSS"} {
        rect nwell [- $x0 0.4] [- $y 0.2] [+ $x1 0.3] [expr {$y + $top + 0.3}]
    }
}

# Join neighbouring straps
foreach item $bridges {
    lassign $item row x0 x1 y0 y1
    set y [dict get $base $row]
    rect m1 [- $x0 0.01] [+ $y0 $y] [+ $x1 0.01] [+ $y1 $y]
}

# A supply track on metal 3 across the middle of each row parts the channels below and above it,
# since Magic couples two metal 3 wires that see each other across an empty row
for {set row 0} {$row < $rowcount} {incr row} {
    set supply [lsearch -inline -index 1 [lsearch -all -inline -index 0 -integer $rails $row] VSS]
    if {$supply eq ""} { set supply [lsearch -inline -index 1 [lsearch -all -inline -index 0 -integer $rails $row] VDD] }
    if {$supply eq ""} continue
    set height 0
    foreach item [lsearch -all -inline -index 1 -integer $placed $row] {
        lassign $item name - dx dy
        set height [expr {max($height, $dy + [lindex [dict get $cell($name) box] 3])}]
    }
    set ym [expr {[dict get $base $row] + $height / 2}]
    set xr [expr {[lindex $supply 2] - 0.7}]
    rect m3 [- $xr 0.3] [- $ym 0.17] $right [+ $ym 0.17]
    via2 $xr $ym
}

# Draw each channel: tracks, risers from the row below, drops from the MIM row, trunk vias
foreach channel $channels {
    lassign $channel c levels spans
    set y0 [dict get $level_y $c]
    set k 0
    foreach level $levels {
        set yt [expr {$y0 + $k * $track_pitch + $track_width / 2}]
        foreach net $level {
            lassign [dict get $spans $net] a b
            rect m3 $a [- $yt [/ $track_width 2]] $b [+ $yt [/ $track_width 2]]
            if {[dict exists $trunk $net]} {
                via3 [dict get $trunk $net] $yt
                dict lappend reach $net $yt
            }
            dict lappend landing $c,$net $yt
            if {![dict exists $trunk $net] && ![dict exists $labelled $net]} {
                at [+ $a 0.4] [- $yt 0.1] [+ $a 0.6] [+ $yt 0.1]
                label $net c m3
                dict set labelled $net 1
            }
        }
        incr k
    }
    # A riser or drop lands on every level of its net, so that ground tracks are joined
    foreach pin [lsearch -all -inline -index 0 -integer $pins $c] {
        lassign $pin c net px py kind
        set ys [dict get $landing $c,$net]
        set yt [tcl::mathfunc::max {*}$ys]
        set py [+ $py [dict get $base [expr {$kind eq "drop" ? -1 : ($kind eq "down" ? $c + 1 : $c)}]]]
        if {$kind eq "drop"} {
            rect m4 [- $px [/ $trunk_width 2]] $py [+ $px [/ $trunk_width 2]] [+ $yt 0.17]
            foreach y $ys { via3 $px $y }
        } elseif {$kind eq "down"} {
            rect m2 [- $px [/ $riser_width 2]] [- [tcl::mathfunc::min {*}$ys] 0.19] [+ $px [/ $riser_width 2]] $py
            foreach y $ys { via2 $px $y }
        } else {
            rect m2 [- $px [/ $riser_width 2]] $py [+ $px [/ $riser_width 2]] [+ $yt 0.19]
            foreach y $ys { via2 $px $y }
        }
    }
}

# Wires to the plate: G on metal 4 onto C_c's top plate, SENSE on metal 2 onto the strip
foreach pin $platepins {
    lassign $pin row net px py
    set py [+ $py [dict get $base $row]]
    set yc [+ $platey [lindex $plate 3]]
    if {$net eq "G"} {
        via2 $px $py
        via3 $px $py
        rect m3 [- $px 0.4] [- $py 0.165] [+ $px 0.4] [+ $py 0.165]
        rect m4 [- $px [/ $trunk_width 2]] [- $yc 0.5] [+ $px [/ $trunk_width 2]] [+ $py 0.165]
        if {![dict exists $labelled G]} {
            at [- $px 0.1] [- $py 0.1] [+ $px 0.1] [+ $py 0.1]
            label G c m4
            dict set labelled G 1
        }
    } else {
        rect m2 [- $px [/ $riser_width 2]] [- $yc 0.55] [+ $px [/ $riser_width 2]] $py
        via2 $px [- $yc 0.36]
    }
}

# SENSE's label on the strip
set ys [- [+ $platey [lindex $plate 3]] 0.36]
set xl [tcl::mathfunc::min {*}[xs $platepins SENSE]]
rect m3 [- $xl 0.3] [- $ys 0.165] [+ $xl 0.3] [+ $ys 0.165]
at [- $xl 0.1] [- $ys 0.1] [+ $xl 0.1] [+ $ys 0.1]
label SENSE c m3

# Trunks on metal 4, each with its net's label
dict for {net xt} $trunk {
    set ys [dict get $reach $net]
    set y0 [tcl::mathfunc::min {*}$ys]
    set y1 [tcl::mathfunc::max {*}$ys]
    rect m4 [- $xt [/ $trunk_width 2]] [- $y0 0.3] [+ $xt [/ $trunk_width 2]] [+ $y1 0.3]
    at [- $xt 0.1] [- $y1 0.1] [+ $xt 0.1] [+ $y1 0.1]
    label $net c m4
}

# Write the layout
select top cell
set b [lmap v [select bbox] {magic::i2u $v}]
puts [format "csa: %.2f x %.2f um" [- [lindex $b 2] [lindex $b 0]] [- [lindex $b 3] [lindex $b 1]]]
if {[info exists env(CSA_DRC)]} {
    drc on
    drc check
    drc catchup
    set why [drc listall why]
    puts "csa: [expr {[llength $why] / 2}] kinds of Magic DRC error"
    foreach {rule boxes} $why {
        puts "  $rule: [llength $boxes] at [lmap v [lindex $boxes 0] {magic::i2u $v}]"
    }
}
file mkdir [file dirname $out]
gds write $out
quit -noprompt
