# -----------------------------------------------------------------------------
# stage_core.tcl : Magic drawing of the stage core
# -----------------------------------------------------------------------------

# Device sizes come from the leaf netlists in build/cells, so a resized leaf
# needs no edit here.  STAGE_CORE_OUT, STAGE_CORE_PARTS, STAGE_CORE_LEAVES,
# TRIM_CS and TRIM_PK override the output folder, the blocks drawn, the leaf
# folder and the two ratio trims.

set XMAX -1e9
set OUT   [expr {[info exists env(STAGE_CORE_OUT)] ? $env(STAGE_CORE_OUT) : "build/layout"}]
set PARTS [expr {[info exists env(STAGE_CORE_PARTS)] ? $env(STAGE_CORE_PARTS) : "mdac gnd1 cmamp opamp"}]
set TOP   [expr {[info exists env(STAGE_CORE_TOP)] ? $env(STAGE_CORE_TOP) : "stage_core"}]
file mkdir $OUT

drc off
snap internal
load $TOP -force

# ============================================================== primitives ===

# Track key: x on the grid and the block that owns the track (blocks may
# reuse an x at other heights)
set BLK mdac
proc tk {x {blk ""}} {
    if {$blk eq ""} { set blk $::BLK }
    if {$::MIR} { set x [expr {2.0 * $::XM - $x}] }
    return "[g $x]/$blk"
}

# Round to the 5 nm manufacturing grid
proc g {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

# Paint one rectangle (corners in any order)
set MIR 0
proc R {layer x1 y1 x2 y2} {
    if {$::MIR} { set x1 [expr {2.0 * $::XM - $x1}]; set x2 [expr {2.0 * $::XM - $x2}] }
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

# Rectangle centred at (x, y) of size w x h
proc C {layer x y w h} {
    R $layer [expr {$x - $w/2.0}] [expr {$y - $h/2.0}] [expr {$x + $w/2.0}] [expr {$y + $h/2.0}]
}

# Wire of width w through the points {x1 y1 x2 y2 ...}, Manhattan segments,
# square ends that reach half a width past each point
proc W {layer w pts} {
    set h [expr {$w / 2.0}]
    foreach {x1 y1} [lrange $pts 0 end-2] {x2 y2} [lrange $pts 2 end] {
        if {$x2 eq ""} break
        R $layer [expr {min($x1,$x2) - $h}] [expr {min($y1,$y2) - $h}] \
                 [expr {max($x1,$x2) + $h}] [expr {max($y1,$y2) + $h}]
    }
}

# One via (or contact) at (x, y) between two adjacent layers, with the
# metal pads that the enclosure rules need
set ::VIA {
    mcon {viali 0.17 locali 0.33 metal1 0.33}
    v1   {via1  0.26 metal1 0.38 metal2 0.38}
    v2   {via2  0.28 metal2 0.40 metal3 0.50}
    v3   {via3  0.32 metal3 0.50 metal4 0.50}
    v4   {via4  1.18 metal4 1.30 metal5 1.60}
}
proc V {kind x y} {
    foreach {cut cs l1 s1 l2 s2} [dict get $::VIA $kind] break
    C $l1 $x $y $s1 $s1
    C $l2 $x $y $s2 $s2
    C $cut $x $y $cs $cs
}
# Stack of vias from layer a to layer b (li m1 m2 m3 m4 m5)
proc VS {x y a b} {
    set order {li m1 m2 m3 m4 m5}
    set kinds {mcon v1 v2 v3 v4}
    set i [lsearch $order $a]; set j [lsearch $order $b]
    if {$i > $j} { set t $i; set i $j; set j $t }
    for {set k $i} {$k < $j} {incr k} { V [lindex $kinds $k] $x $y }
}

# A port label on metal at (x, y); the metal must be there
# Ports are numbered in the order of spice/stage_core.spice.
set PORTS {vinp vinn sum_p sum_n amp_inp amp_inn outp outn hi_p hi_n lo_p lo_n cm_out cm_in
           g1 g1_shunt top_p top_n op_tail cm_tail s3 s4 s5 own opposite refc_p ref34_p
           refc_n ref34_n threshold cmp_reset smp_del ib vgnd1 vdd vss}
proc P {name layer x y} {
    box values [g [expr {$x - 0.05}]]um [g [expr {$y - 0.05}]]um [g [expr {$x + 0.05}]]um [g [expr {$y + 0.05}]]um
    label $name c $layer
    set i [lsearch $::PORTS $name]
    if {$i < 0} { error "$name is no port of stage_core" }
    port make [expr {$i + 1}]
    lappend ::LABELLED $name
}
# A plain (net name) label
proc LB {name layer x y} {
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    label $name c $layer
}

# ================================================================= devices ===

# Substrate or well tap: a strip of psd (ptap) or nsd (ntap) from (x1, y)
# to (x2, y) of height 0.41, contacted to li and metal1 along its length.
proc tap {type x1 x2 y} {
    if {$type eq "p"} { set d psd; set c psc } else { set d nsd; set c nsc }
    R $d $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    R $c [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    R viali [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    R locali [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    R metal1 [expr {$x1 + 0.06}] [expr {$y - 0.17}] [expr {$x2 - 0.06}] [expr {$y + 0.17}]
}

# MOSFET with nf vertical fingers of width w/nf and length l; the lower
# left corner of the diffusion at (x0, y0).  Source strips (even) join a
# metal1 bus below, drain strips (odd) a metal1 bus above, the gates a poly
# bar with an li strap between the diffusion and the drain bus, taken to a
# metal1 pad left of the diffusion.  A body tap runs below the source bus.
# Returns a dict: s d g (points on metal1 for each terminal), b (tap metal1
# centre line y), x1 x2 y1 y2 (extent).
proc mos {type x0 y0 w l nf {hb 0.4}} {
    set fw [expr {double($w) / $nf}]
    if {$type eq "n"} { set dif ndiff; set dc ndc } else { set dif pdiff; set dc pdc }
    set pitch [expr {$l + 0.33}]
    set len [expr {0.62 + $nf * $l + ($nf - 1) * 0.33}]
    set x1 $x0; set x2 [expr {$x0 + $len}]
    set y1 $y0; set y2 [expr {$y0 + $fw}]
    set ::XMAX [expr {max($::XMAX, $x2 + 0.2)}]
    R $dif $x1 $y1 $x2 $y2
    # poly bar and strap
    set by1 [expr {$y2 + 0.25}]; set by2 [expr {$by1 + 0.33}]; set byc [expr {($by1 + $by2) / 2.0}]
    set gx [expr {$x1 - 0.35}]
    set bx2 [expr {$x2 - 0.31 - $l / 2.0 + 0.165}]
    R poly [expr {$gx - 0.165}] $by1 $bx2 $by2
    # gates and their contacts on the bar
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        if {$i == 0} { lappend strips [expr {$x1 + 0.145}] } else {
            lappend strips [expr {$x1 + 0.31 + $i * $l + ($i - 1) * 0.33 + 0.165}]
        }
    }
    set strips [lreplace $strips end end [expr {$x2 - 0.145}]]
    for {set i 0} {$i < $nf} {incr i} {
        set xa [expr {$x1 + 0.31 + $i * $pitch}]
        R poly $xa [expr {$y1 - 0.13}] [expr {$xa + $l}] $by2
        C pc [expr {$xa + $l / 2.0}] $byc 0.17 0.17
    }
    C pc $gx $byc 0.17 0.17
    R locali [expr {$gx - 0.165}] [expr {$byc - 0.165}] $bx2 [expr {$byc + 0.165}]
    C viali $gx $byc 0.17 0.17
    C metal1 $gx $byc 0.33 0.33
    # source/drain strips
    set sb2 [expr {$y1 - 0.2}]; set sb1 [expr {$sb2 - $hb}]
    set db1 [expr {$by2 + 0.25}]; set db2 [expr {$db1 + $hb}]
    set i 0
    foreach xs $strips {
        R $dc [expr {$xs - 0.085}] [expr {$y1 + 0.06}] [expr {$xs + 0.085}] [expr {$y2 - 0.06}]
        R viali [expr {$xs - 0.085}] [expr {$y1 + 0.06}] [expr {$xs + 0.085}] [expr {$y2 - 0.06}]
        R locali [expr {$xs - 0.085}] [expr {$y1 - 0.02}] [expr {$xs + 0.085}] [expr {$y2 + 0.02}]
        if {$i % 2 == 0} {
            R metal1 [expr {$xs - 0.115}] $sb1 [expr {$xs + 0.115}] $y2
        } else {
            R metal1 [expr {$xs - 0.115}] $y1 [expr {$xs + 0.115}] $db2
        }
        incr i
    }
    set xs0 [lindex $strips 0]; set xsn [lindex $strips end]
    R metal1 [expr {$xs0 - 0.115}] $sb1 [expr {$xsn + 0.115}] $sb2
    set dl $xs0; set dr $xsn
    R metal1 [expr {$dl - 0.115}] $db1 [expr {$dr + 0.115}] $db2
    # body tap below the source bus
    set ty [expr {$sb1 - 0.2 - 0.205}]
    set tx1 [expr {$gx - 0.2}]
    tap [expr {$type eq "n" ? "p" : "n"}] $tx1 $x2 $ty
    # a second tap above the drain bus for tall fingers (latch-up: every
    # diffusion within 15 um of a tap)
    set ytop $db2
    set ttp {}
    if {$fw > 12.0} {
        set tty [expr {$db2 + 0.2 + 0.205}]
        tap [expr {$type eq "n" ? "p" : "n"}] $tx1 $x2 $tty
        set ytop [expr {$tty + 0.205}]
        set ttp [list [expr {($tx1 + $x2) / 2.0}] $tty]
    }
    if {$type eq "p"} {
        R nwell [expr {$tx1 - 0.18}] [expr {$ty - 0.205 - 0.18}] [expr {$x2 + 0.18}] [expr {($ttp ne "" ? $ytop : $y2) + 0.18}]
    }
    return [dict create tt $ttp \
        s [list [expr {($xs0 + $xsn) / 2.0}] [expr {($sb1 + $sb2) / 2.0}]] \
        d [list [expr {($dl + $dr) / 2.0}] [expr {($db1 + $db2) / 2.0}]] \
        g [list $gx $byc] \
        sx [list $xs0 $xsn] dx [list $dl $dr] \
        b [list [expr {($tx1 + $x2) / 2.0}] $ty] \
        x1 [expr {$tx1 - 0.2}] x2 [expr {$x2 + 0.2}] y1 [expr {$ty - 0.4}] y2 [expr {$ytop}]]
}

# height of a device above the bottom of its diffusion
proc mos_above {fw} { return [expr {$fw + 1.23 + ($fw > 12.0 ? 0.61 : 0.0)}] }

# MIM unit (cap_mim_m3_1) of w x l centred at (x, y): capm, its via3 field
# (mimcc), the metal4 top plate and the metal3 bottom plate (0.2 around).
proc mim {x y w l} {
    C mimcap $x $y $w $l
    C mimcc  $x $y [expr {$w - 0.4}] [expr {$l - 0.4}]
    C metal4 $x $y [expr {$w - 0.39}] [expr {$l - 0.39}]
    C metal3 $x $y [expr {$w + 0.4}] [expr {$l + 0.4}]
}

# res_high_po of width w and length l, vertical, body centred at (x, y).
# The body is l - 0.16 long (Magic reports l + 0.16); each end is a 2.16 long
# poly contact with li, mcon and a metal1 pad.  Returns the two metal1 pad
# centres {xb yb xt yt}.
proc res {x y w l} {
    set hb [expr {($l - 0.16) / 2.0}]
    set hw [expr {$w / 2.0}]
    R xhrpoly [expr {$x - $hw}] [expr {$y - $hb}] [expr {$x + $hw}] [expr {$y + $hb}]
    R xpc [expr {$x - $hw}] [expr {$y + $hb}] [expr {$x + $hw}] [expr {$y + $hb + 2.16}]
    R xpc [expr {$x - $hw}] [expr {$y - $hb - 2.16}] [expr {$x + $hw}] [expr {$y - $hb}]
    set vw [expr {$w - 0.16}]
    R viali [expr {$x - $vw/2}] [expr {$y + $hb + 0.085}] [expr {$x + $vw/2}] [expr {$y + $hb + 2.07}]
    R viali [expr {$x - $vw/2}] [expr {$y - $hb - 2.07}] [expr {$x + $vw/2}] [expr {$y - $hb - 0.085}]
    R metal1 [expr {$x - $vw/2 - 0.06}] [expr {$y + $hb + 0.025}] [expr {$x + $vw/2 + 0.06}] [expr {$y + $hb + 2.13}]
    R metal1 [expr {$x - $vw/2 - 0.06}] [expr {$y - $hb - 2.13}] [expr {$x + $vw/2 + 0.06}] [expr {$y - $hb - 0.025}]
    return [list $x [expr {$y - $hb - 1.08}] $x [expr {$y + $hb + 1.08}]]
}

# Routing helpers: vertical tracks on metal3, horizontal lines on metal2,
# a via2 where they meet.  TX(net) holds the x of a net's vertical track.
proc vt {x y1 y2 {w 0.8}} { R metal3 [expr {$x - $w/2}] $y1 [expr {$x + $w/2}] $y2 }
proc ht {y x1 x2 {w 0.4}} { R metal2 $x1 [expr {$y - $w/2}] $x2 [expr {$y + $w/2}] }
# Horizontal metal2 line from a device terminal (metal1 point x0,y) to the
# vertical track at xt: via1 at the terminal, via2 at the track.
proc tie {x0 y xt} {
    lappend ::TRK([tk $xt]) $y
    V v1 $x0 $y
    ht $y [expr {min($x0,$xt) - 0.2}] [expr {max($x0,$xt) + 0.2}]
    V v2 $xt $y
}

# ============================================================ leaf sizes ===
# Devices and sizes are read from the leaf netlists that make netlist writes
# (build/cells/*.spice), so that a size change there is a number change here.
proc read_leaf {path} {
    set f [open $path]; set txt [read $f]; close $f
    regsub -all {\n\+} $txt { } txt
    set out [dict create]
    foreach line [split $txt \n] {
        if {![regexp {^X(\S+)\s+(.*)$} $line -> name rest]} continue
        set toks [regexp -all -inline {\S+} $rest]
        set nodes {}; set model ""; set par [dict create nf 1]
        foreach t $toks {
            if {$model eq ""} {
                if {[string match sky130_fd_pr__* $t]} { set model $t } else { lappend nodes $t }
            } elseif {[regexp {^(\w+)=(.*)$} $t -> k v]} {
                dict set par [string tolower $k] $v
            }
        }
        # per-finger devices (nf = 1, mult = fingers) are drawn as one
        # device of mult fingers
        set fingers [expr {[dict get $par nf] * ([dict exists $par mult] ? [dict get $par mult] : 1)}]
        set width [expr {[dict get $par w] * $fingers / [dict get $par nf]}]
        dict set out $name [dict create nodes $nodes model $model w $width l [dict get $par l] nf $fingers]
    }
    return $out
}

# One device of a leaf as a devcol entry {name type w l nf d g s b}, its
# nets renamed through map (leaf net -> track name)
proc ldev {leaf name {map {}}} {
    set d [dict get $::LEAF($leaf) $name]
    set t [expr {[string match *pfet* [dict get $d model]] ? "p" : "n"}]
    set out [list $name $t [dict get $d w] [dict get $d l] [dict get $d nf]]
    foreach n [lrange [dict get $d nodes] 0 3] {
        lappend out [expr {[dict exists $map $n] ? [dict get $map $n] : $n}]
    }
    return $out
}
proc lsize {leaf name key} { return [dict get $::LEAF($leaf) $name $key] }
set LEAVES [expr {[info exists env(STAGE_CORE_LEAVES)] ? $env(STAGE_CORE_LEAVES) : "build/cells"}]
foreach leaf {mdac opamp cmamp gnd1_buffer} {
    set LEAF($leaf) [read_leaf $LEAVES/$leaf.spice]
}

# ==================================================================== mdac ===
if {"mdac" in $PARTS} {
# MIM array: 12 x 6 slots of 8.5 um units at a 10.1 um column pitch, the
# outer ring dummies (top and bottom plate on vss).  The p side fills the
# left half of the four inner rows, the n side is its mirror image in the
# right half.  Each half is point-symmetric about its own centre:
#   S = Cs, F = Cf, C = C, Q = 3/4 C, D = dummy
set PAT {
    {S F C Q S}
    {S C Q S F}
    {F S D C S}
    {S Q C F S}
}
set U     [lsize mdac CSP0 w]       ;# 8.5 um units
set UC    [lsize mdac C1HIP0 w]     ;# 2.4 um comparator units
set PX    [expr {$U + 1.6}]
set NC    12
set NR    6
set X0    5.0
set XM    [expr {$X0 + ($NC - 1) * $PX / 2.0}]
proc mx {x} { return [expr {2.0 * $::XM - $x}] }
proc cx {j} { return [expr {$::X0 + $j * $::PX}] }
# x of unit i of a p-side comparator network row
proc cnx {i} { return [expr {[cx 0] + 1.4 + 4.0 * $i}] }

set TOPROLE {S T F F C R Q R D Z}
set BOTROLE {S I F O C C Q Q D Z}
set NET [dict create \
    p,T top_p p,F sum_p p,R reftop_p p,I vinp p,O outn p,C refc_p p,Q ref34_p p,Z vss p,Z2 vss p,Z3 vss \
    n,T top_n n,F sum_n n,R reftop_n n,I vinn n,O outp n,C refc_n n,Q ref34_n n,Z vss n,Z2 vss n,Z3 vss]

# slot (r, j) -> {type side}
for {set r 0} {$r < $NR} {incr r} {
    for {set j 0} {$j < $NC} {incr j} {
        set side [expr {$j < $NC / 2 ? "p" : "n"}]
        if {$r == 0 || $r == $NR - 1 || $j == 0 || $j == $NC - 1} {
            set SLOT($r,$j) [list D $side]
        } else {
            set hc [expr {$side eq "p" ? $j - 1 : $NC - 2 - $j}]
            set SLOT($r,$j) [list [lindex $PAT [expr {$r - 1}] $hc] $side]
        }
    }
}
proc roles_in_row {r which order} {
    set have {}
    for {set j 0} {$j < $::NC} {incr j} {
        set t [lindex $::SLOT($r,$j) 0]
        lappend have [dict get [expr {$which eq "top" ? $::TOPROLE : $::BOTROLE}] $t]
    }
    set out {}
    foreach o $order { if {$o in $have} { lappend out $o } }
    return $out
}

# Rows and channels, bottom up.  Channel c lies below row c: a metal4 band
# of the top-plate tracks of row c-1 (reached by metal5 stubs), then a
# metal2 band of the bottom-plate tracks of row c (reached by metal3 stubs).
set y 0.0
for {set c 0} {$c <= $NR} {incr c} {
    if {$c >= 1} {
        set ys0 [expr {$CY([expr {$c - 1}]) + ($U - 0.39) / 2.0}]
        set TT($c) [roles_in_row [expr {$c - 1}] top {T F R Z}]
        # a vss shield (W) as the band's first track, next to the plates below
        if {[llength $TT($c)] > 1} { set TT($c) [linsert $TT($c) 0 W] }
        set k 0
        foreach rl $TT($c) {
            set TY($c,$rl) [expr {$ys0 + 1.75 + 0.65 + 1.6 * $k}]
            incr k
        }
        set TSTOP($c) [expr {$ys0 + 1.75 + 1.6 * $k - 0.3 + 0.15}]
        set y [expr {$ys0 + 1.75 + 1.6 * $k - 0.3}]
    }
    if {$c < $NR} {
        set ys [expr {$c == 0 ? $y : $y + 0.4}]
        set BT($c) [roles_in_row $c bot {O Z I C Q}]
        # vss shields as the band's first (X, next to the metal5 stubs of the
        # row below) and last track (Y, next to the plates above)
        if {[llength $BT($c)] > 1} { set BT($c) [concat X $BT($c) Y] }
        set k 0
        foreach rl $BT($c) {
            set BY($c,$rl) [expr {$ys + 0.2 + 0.7 * $k}]
            incr k
        }
        set BSBOT($c) [expr {$ys - 0.05}]
        set y [expr {$ys + 0.7 * $k - 0.3}]
        set CY($c) [expr {$y + 0.4 + ($U + 0.4) / 2.0}]
    }
}
set ARRAY_TOP $y

# Left bus x (p side, metal3, from the array outward); the right ones mirror
set BUSL {Z T F R Z2 O Z3 I C Q}
set k 0
foreach rl $BUSL { set BX(p,$rl) [expr {[cx 0] - 6.5 - 1.5 * $k}]; set BX(n,$rl) [mx $BX(p,$rl)]; incr k }
set BUSOUT [expr {[cx 0] - 6.5 - 1.5 * $k}]   ;# next free x outward

# Units and their stubs
for {set r 0} {$r < $NR} {incr r} {
    for {set j 0} {$j < $NC} {incr j} {
        lassign $SLOT($r,$j) t side
        set x [cx $j]; set yc $CY($r)
        set sg [expr {$side eq "p" ? 1.0 : -1.0}]
        mim $x $yc $U $U
        # top stub: metal4 neck up to a via4, metal5 across the metal4 band
        set xt [expr {$x - 2.5 * $sg}]
        set ys0 [expr {$yc + ($U - 0.39) / 2.0}]
        set c [expr {$r + 1}]
        R metal4 [expr {$xt - 0.65}] [expr {$ys0 - 0.5}] [expr {$xt + 0.65}] [expr {$ys0 + 1.45}]
        C via4 $xt [expr {$ys0 + 0.8}] 1.18 1.18
        set rl [dict get $TOPROLE $t]
        set lastrl [lindex $TT($c) end]
        R metal5 [expr {$xt - 0.8}] $ys0 [expr {$xt + 0.8}] [expr {$TY($c,$lastrl) + 0.8}]
        C via4 $xt $TY($c,$rl) 1.18 1.18
        # bottom stub: metal3 neck down across the metal2 band
        set xb [expr {$x + 2.5 * $sg}]
        set rl [dict get $BOTROLE $t]
        R metal3 [expr {$xb - 0.25}] $BSBOT($r) [expr {$xb + 0.25}] [expr {$yc - 4.0}]
        C via2 $xb $BY($r,$rl) 0.28 0.28
    }
}

# Shields: a vss line in metal4 in every gap between two columns, from the
# vss (Z) track of the channel below the row up to the channel above, so
# that no top plate sees its neighbours' plates sideways
for {set r 0} {$r < $NR} {incr r} {
    set c2 [expr {$r + 1}]
    set first [lindex $TT($c2) 0]
    set yhi [expr {$first in {Z W} ? $TY($c2,$first) : $TY($c2,$first) - 0.65 - 0.3}]
    set ylo [expr {$r == 0 ? $CY(0) - ($U + 0.4) / 2.0 : $TY($r,Z)}]
    for {set j 0} {$j < $NC - 1} {incr j} {
        set x [expr {([cx $j] + [cx [expr {$j + 1}]]) / 2.0}]
        R metal4 [expr {$x - 0.25}] $ylo [expr {$x + 0.25}] $yhi
    }
}

# Tracks: each runs from its bus to the last unit on it, per half
foreach side {p n} {
    if {$side eq "p"} { set js {0 1 2 3 4 5} } else { set js {6 7 8 9 10 11} }
    for {set c 1} {$c <= $NR} {incr c} {
        foreach rl $TT($c) {
            set xs {}
            foreach j $js {
                lassign $SLOT([expr {$c - 1}],$j) t
                if {[dict get $TOPROLE $t] eq $rl} { lappend xs [expr {[cx $j] - 2.5 * ($side eq "p" ? 1 : -1)}] }
            }
            if {$xs eq "" && $rl ne "W"} continue
            set xb $BX($side,[expr {$rl eq "W" ? "Z" : $rl}])
            # every track spans its whole half, so that each unit sees the
            # same tracks over and beside it
            set xa [expr {$side eq "p" ? $XM - 0.3 : $XM + 0.3}]
            if {$rl in {Z W}} { set xa $XM }   ;# the two halves' vss tracks meet the centre shield
            R metal4 [expr {min($xa, $xb - 0.25)}] [expr {$TY($c,$rl) - 0.65}] [expr {max($xa, $xb + 0.25)}] [expr {$TY($c,$rl) + 0.65}]
            V v3 $xb $TY($c,$rl)
            lappend TRK([tk $xb]) $TY($c,$rl)
        }
    }
    for {set c 0} {$c < $NR} {incr c} {
        foreach rl $BT($c) {
            set xs {}
            foreach j $js {
                lassign $SLOT($c,$j) t
                if {[dict get $BOTROLE $t] eq $rl} { lappend xs [expr {[cx $j] + 2.5 * ($side eq "p" ? 1 : -1)}] }
            }
            if {$xs eq "" && $rl ni {X Y}} continue
            set xb $BX($side,[expr {$rl in {X Y} ? "Z" : $rl}])
            set xa [expr {$side eq "p" ? $XM - 0.3 : $XM + 0.3}]
            set yb $BY($c,$rl)
            if {$rl eq "O"} {
                # The output track passes under the top-plate buses in metal1,
                # below a vss plate from Z to Z2 that merges with the X and Z
                # tracks on either side.  Crossing them in metal2 put 0.7 fF
                # from each of top and reftop onto the own output (0.3 fF
                # remain), which no ratio counts and which for reftop moves
                # with the steering of the reference pair.
                set sg [expr {$side eq "p" ? 1.0 : -1.0}]
                set xz $BX($side,Z); set xz2 $BX($side,Z2)
                set xj [expr {$xz + $sg * 1.0}]
                R metal2 [expr {min($xa, $xj)}] [expr {$yb - 0.2}] [expr {max($xa, $xj)}] [expr {$yb + 0.2}]
                V v1 $xj $yb
                R metal1 [expr {min($xj, $xb)}] [expr {$yb - 0.15}] [expr {max($xj, $xb)}] [expr {$yb + 0.15}]
                V v1 $xb $yb
                R metal2 [expr {min($xz, $xz2) - 0.2}] [expr {$yb - 0.9}] [expr {max($xz, $xz2) + 0.2}] [expr {$yb + 0.9}]
                V v2 $xz $yb; V v2 $xz2 $yb
                lappend TRK([tk $xz]) $yb; lappend TRK([tk $xz2]) $yb
            } else {
                R metal2 [expr {min($xa, $xb - 0.2)}] [expr {$yb - 0.2}] [expr {max($xa, $xb + 0.2)}] [expr {$yb + 0.2}]
            }
            V v2 $xb $yb
            lappend TRK([tk $xb]) $BY($c,$rl)
        }
    }
}

# Further tracks outward of the buses, per side (the n side mirrors).  The
# two slots between xtop and threshold stay free, so that the threshold line
# keeps away from the top plates and the gnd1 buffer keeps its place.
set k 0
foreach nm {g1 s3 s4 s5 own opposite cmp_reset xtop {} {} threshold} {
    if {$nm ne {}} {
        set BX(p,$nm) [expr {$BUSOUT - 1.5 * $k}]
        set BX(n,$nm) [mx $BX(p,$nm)]
    }
    incr k
}
set TRACKOUT [expr {$BUSOUT - 1.5 * $k}]

# The comparator nodes rise inside the array's width, right of their
# networks, each between two vss tracks (the n side mirrors)
set k 0
foreach nm {shield_hi hi shield_lo lo shield_end} {
    set BX(p,$nm) [expr {[cnx 10] + 3.9 + 1.5 * $k}]
    set BX(n,$nm) [mx $BX(p,$nm)]
    incr k
}
dict set NET p,xtop top_n; dict set NET n,xtop top_p
# The n side mirrors the p side's hi comparator with its lo one (lo_n has
# the threshold capacitor, as hi_p has), so its hi and lo tracks swap.
dict set NET p,hi hi_p; dict set NET n,hi lo_n; dict set NET p,lo lo_p; dict set NET n,lo hi_n
foreach nm {g1 s3 s4 s5 own opposite cmp_reset threshold} { dict set NET p,$nm $nm; dict set NET n,$nm $nm }
foreach nm {shield_hi shield_lo shield_end} { dict set NET p,$nm vss; dict set NET n,$nm vss }

# Track x of a net on a side
proc tx {side net} {
    foreach key [array names ::BX $side,*] {
        set rl [lindex [split $key ,] 1]
        if {[dict get $::NET $side,$rl] eq $net && $rl ni {Z2 Z3} && ![string match shield* $rl]} { return $::BX($key) }
    }
    error "no track for $net on $side"
}

# Switches, stacked below the array's bottom-left (p) and bottom-right (n)
#        name  drain     gate       source  W
set SW {
    S3   top     s3        g1      4
    S3R  reftop  s3        g1      2
    S4   top     s4        sum     6
    S5   out     s5        sum     2
    OWN  reftop  own       top     3
    OPP  reftop  opposite  xtop    3
    RHI  hi      cmp_reset g1      0.5
    RLO  lo      cmp_reset g1      0.5
}
proc swnet {side what} {
    switch $what {
        top    { return [dict get $::NET $side,T] }
        reftop { return [dict get $::NET $side,R] }
        sum    { return [dict get $::NET $side,F] }
        out    { return [dict get $::NET $side,O] }
        default { return [dict get $::NET $side,$what] }
    }
}
set ytop -2.0
foreach {nm d gn s w} $SW {
    # width and length from the netlist (the table's w is the drawn default)
    set w [lsize mdac M${nm}P w]; set l [lsize mdac M${nm}P l]
    set y0 [expr {$ytop - [mos_above $w]}]
    # The n switch is the mirror image of the p one, so that its terminal
    # lines cross the same tracks.
    foreach side {p n} {
        set MIR [expr {$side eq "n"}]
        set m [mos n [expr {[cx 0] + 3.0}] $y0 [lsize mdac M${nm}[string toupper $side] w] $l 1]
        foreach term {d g s b} net [list [swnet $side $d] [swnet $side $gn] [swnet $side $s] vss] {
            lassign [dict get $m $term] px py
            set xt [expr {$term eq "b" ? $BX($side,Z) : [tx $side $net]}]
            if {$term eq "d" && $d eq "out"} {
                # S5's output line runs in metal1 under a vss strip past the
                # top-plate buses, as the array's output tracks do
                R metal1 $BX(p,O) [expr {$py - 0.15}] $px [expr {$py + 0.15}]
                V v1 $BX(p,O) $py; V v2 $BX(p,O) $py
                lappend TRK([tk $BX(p,O)]) $py
                R metal2 [expr {$BX(p,Z2) - 0.2}] [expr {$py - 0.2}] [expr {$BX(p,Z) + 0.2}] [expr {$py + 0.2}]
                V v2 $BX(p,Z) $py; V v2 $BX(p,Z2) $py
                lappend TRK([tk $BX(p,Z)]) $py; lappend TRK([tk $BX(p,Z2)]) $py
                continue
            }
            tie $px $py [expr {$MIR ? [mx $xt] : $xt}]
        }
    }
    set MIR 0
    set ytop [expr {$y0 - 1.25 - 0.6}]
}
set SWBOT $ytop

# Comparator input networks: per row 11 units, C1 x 8 on the input, C2 on
# threshold or vss, CM x 2 on threshold; top plates joined in metal4 to the
# row's net.  The lo row is the hi row one pitch lower and the n side
# mirrors the p side, so that every node sees the same lines: its own node
# line and track between vss lines, and its own bottom-plate lines.  Only
# the C2 line changes net from row to row.
set CN {
    p hi vinp threshold
    p lo vinp vss
    n hi vinn threshold
    n lo vinn vss
}
set C2W [lsize mdac C2HIP w]
set C2L [lsize mdac C2HIP l]
set CNPITCH 8.6
set yr [expr {$SWBOT - 4.8}]
set k 0
foreach {side nm vin c2} $CN {
    set yrow [expr {$yr - $CNPITCH * ($k % 2)}]
    set xs {}
    for {set i 0} {$i < 11} {incr i} {
        set x [cnx $i]
        if {$side eq "n"} { set x [mx $x] }
        lappend xs $x
        if {$i == 8} { mim $x $yrow $C2W $C2L } else { mim $x $yrow $UC $UC }
    }
    # bottom plates by group, each taken down to its own metal2 line
    foreach {i1 i2 net dy} [list 0 7 $vin 2.6 8 8 $c2 3.4 9 10 threshold 4.2] {
        set xa [lindex $xs $i1]; set xb [lindex $xs $i2]
        set hw [expr {$i1 == 8 ? $C2W / 2.0 + 0.2 : 1.4}]
        set hl [expr {$i1 == 8 ? max($C2L / 2.0 + 0.2, 1.4) : 1.4}]
        R metal3 [expr {min($xa,$xb) - $hw}] [expr {$yrow - $hl}] [expr {max($xa,$xb) + $hw}] [expr {$yrow + $hl}]
        set yl [expr {$yrow - $dy}]
        R metal3 [expr {$xa - 0.25}] [expr {$yl - 0.25}] [expr {$xa + 0.25}] [expr {$yrow - 1.0}]
        V v2 $xa $yl
        set xt [tx $side $net]
        ht $yl [expr {min($xa,$xt) - 0.2}] [expr {max($xa,$xt) + 0.2}]
        V v2 $xt $yl
        lappend TRK([tk $xt]) $yl
    }
    # top plates, taken up from the last unit and across to the node track
    set xa [lindex $xs 0]; set xb [lindex $xs end]
    R metal4 [expr {min($xa,$xb)}] [expr {$yrow - 0.5}] [expr {max($xa,$xb)}] [expr {$yrow + 0.5}]
    R metal4 [expr {$xb - 0.5}] $yrow [expr {$xb + 0.5}] [expr {$yrow + 3.1}]
    set yl [expr {$yrow + 3.0}]
    V v3 $xb $yl
    V v2 $xb $yl
    set xt [tx $side [dict get $NET $side,$nm]]
    ht $yl [expr {min($xb,$xt) - 0.2}] [expr {max($xb,$xt) + 0.2}]
    V v2 $xt $yl
    lappend TRK([tk $xt]) $yl
    # vss lines above the node line and below the row, from the Z track to
    # the last vss track (the lo row's upper line is the hi row's lower one)
    if {$side eq "n"} { set MIR 1 }
    set lines [expr {$k % 2 ? [list [expr {$yrow - 4.9}]] : [list [expr {$yrow + 3.7}] [expr {$yrow - 4.9}]]}]
    foreach ys $lines {
        ht $ys [expr {$BX(p,Z) - 0.2}] [expr {$BX(p,shield_end) + 0.2}]
        foreach rl {Z shield_hi shield_lo shield_end} {
            V v2 $BX(p,$rl) $ys
            lappend TRK([tk $BX(p,$rl)]) $ys
        }
    }
    set MIR 0
    incr k
}

# The vss tracks reach up as far as the node tracks, to the reset switches.
# The hi track reaches down to the shield line above the lo node line, so
# that both nodes carry about the same length of track.
foreach side {p n} {
    set ys {}
    foreach rl {hi lo} { lappend ys {*}$TRK([tk $BX($side,$rl)]) }
    foreach rl {shield_hi shield_lo shield_end} {
        lappend TRK([tk $BX($side,$rl)]) [tcl::mathfunc::max {*}$ys]
    }
    lappend TRK([tk $BX($side,hi)]) [expr {$yr - 4.9}]
}
# (2.6 um below the last vss line: the networks' threshold lines otherwise
# couple more to the first top-plate crossing than to the second)
set CNBOT [expr {$yr - $CNPITCH - 4.9 - 2.6}]

# Lines across the middle, below the comparator networks, joining the two
# sides' tracks of the shared nets
set yl $CNBOT
# The two top-plate crossings (top_p and top_n) come first, each between
# vss lines and with two vss lines outside them, so that both see the same
# neighbours up to the second line; g1 and the gate lines follow below.
foreach {kp kn} {Z Z Z Z T xtop Z Z xtop T Z Z Z Z g1 g1 threshold threshold s3 s3 s4 s4 s5 s5 own own opposite opposite cmp_reset cmp_reset} {
    set xa $BX(p,$kp); set xb $BX(n,$kn)
    ht $yl [expr {$xa - 0.2}] [expr {$xb + 0.2}]
    V v2 $xa $yl; V v2 $xb $yl
    lappend TRK([tk $xa]) $yl; lappend TRK([tk $xb]) $yl
    set yl [expr {$yl - 0.7}]
}
# the other vss buses (shields between the top and bottom plate buses and
# on either side of the output bus)
foreach side {p n} {
    set xa $BX($side,Z); set xb $BX($side,Z3)
    ht $yl [expr {min($xa,$xb) - 0.2}] [expr {max($xa,$xb) + 0.2}]
    V v2 $xa $yl; V v2 $BX($side,Z2) $yl; V v2 $xb $yl
    lappend TRK([tk $xa]) $yl
    lappend TRK([tk $BX($side,Z2)]) $yl [expr {$ARRAY_TOP}]
    lappend TRK([tk $xb]) $yl [expr {$ARRAY_TOP}]
}
set yl [expr {$yl - 0.7}]
set MDAC_BOT $yl

# Ratio trims, above the array, one pair per side.  The switches and the
# wiring outside the array add a little capacitance across Cf (mostly S5,
# whose source and drain metal face each other) and across the reference
# pair; two metal2 strips under the buses add the matching amount across Cs
# (top plate under the input bus) and across C (reference top plate under
# the refc bus), so that the extracted Cs/Cf stays 2 and (C - 3/4 C)/Cs
# stays 1/8.  TRIM_CS and TRIM_PK are the strips' lengths (um), set from
# make layout-ratio; re-set them after a change of the mdac switches.
set TRIM_CS [expr {[info exists env(TRIM_CS)] ? $env(TRIM_CS) : 6.9}]
set TRIM_PK [expr {[info exists env(TRIM_PK)] ? $env(TRIM_PK) : 0.7}]
foreach side {p n} {
    # the packet trim first, so that the refc bus stops below the Cs trim
    set y1 [expr {$ARRAY_TOP + 1.5}]
    set y2 [expr {$y1 + $TRIM_PK + 2.0}]
    foreach {from to ya len} [list R C $y1 $TRIM_PK T I $y2 $TRIM_CS] {
        if {$len <= 0} continue
        set xf $BX($side,$from); set xt $BX($side,$to)
        V v2 $xf $ya
        lappend TRK([tk $xf]) $ya
        ht $ya [expr {min($xf,$xt) - 0.2}] [expr {max($xf,$xt) + 0.2}]
        R metal2 [expr {$xt - 0.4}] [expr {$ya - 0.2}] [expr {$xt + 0.4}] [expr {$ya + $len}]
        lappend TRK([tk $xt]) [expr {$ya + $len}]
    }
}

# Port labels of the mdac's nets, on their p-side (or only) track
foreach {net side} {vinp p vinn n sum_p p sum_n n outp n outn p hi_p p hi_n n lo_p p lo_n n
                   g1 p s3 p s4 p s5 p own p opposite p cmp_reset p threshold p
                   refc_p p ref34_p p refc_n n ref34_n n top_p p top_n n vss p} {
    # (sum_p, sum_n and g1 are labelled at their loop breaks instead, when
    # the opamp and the buffer are drawn)
    if {$net in {sum_p sum_n} && "opamp" in $PARTS} continue
    if {$net eq "g1" && "gnd1" in $PARTS} continue
    set x [tx $side $net]
    set PORTAT($net) [list metal3 $x mdac]
}
}
# ========================================================= block helpers ===

# A column of transistors from ytop down at x0, each terminal tied by a
# metal2 line to its net's track NX(net).  devs: name type w l nf d g s b
proc devcol {x0 ytop devs {gap 1.7}} {
    foreach {nm t w l nf d gg s b} $devs {
        set fw [expr {double($w) / $nf}]
        set y0 [expr {$ytop - [mos_above $fw]}]
        set m [mos $t $x0 $y0 $w $l $nf]
        foreach term {d g s} net [list $d $gg $s] {
            lassign [dict get $m $term] px py
            tie $px $py $::NX($net)
        }
        lassign [dict get $m b] px py
        tie $px $py $::NX($b)
        if {[dict get $m tt] ne ""} { lassign [dict get $m tt] px py; tie $px $py $::NX($b) }
        set ::DEV($nm) $m
        set ytop [expr {$y0 - 1.25 - $gap}]
    }
    return $ytop
}

# A terminal at (x, y) on metal1 taken up to metal3, along metal3 to the
# lane ylane, and along metal2 to the track at xt
proc tie2 {x y ylane xt} {
    V v1 $x $y; V v2 $x $y
    R metal3 [expr {$x - 0.25}] [expr {min($y,$ylane) - 0.25}] [expr {$x + 0.25}] [expr {max($y,$ylane) + 0.25}]
    V v2 $x $ylane
    ht $ylane [expr {min($x,$xt) - 0.2}] [expr {max($x,$xt) + 0.2}]
    V v2 $xt $ylane
    lappend ::TRK([tk $xt]) $ylane
}

# A MIM with its plates tied to tracks on the side dir (+1 right, -1 left):
# the bottom plate through a metal3 tab and via2, the top plate through a
# metal4 neck, via3 and via2 (1.2 um clear of the bottom plate)
proc mimtie {x y w l topxt botxt dir} {
    mim $x $y $w $l
    set e [expr {$x + $dir * $w / 2.0}]
    set yb [expr {$y - $l / 2.0 + 0.6}]
    set xb [expr {$e + $dir * 0.55}]
    R metal3 $e [expr {$yb - 0.3}] [expr {$e + $dir * 0.85}] [expr {$yb + 0.3}]
    V v2 $xb $yb
    ht $yb [expr {min($xb,$botxt) - 0.2}] [expr {max($xb,$botxt) + 0.2}]
    V v2 $botxt $yb
    lappend ::TRK([tk $botxt]) $yb
    set yt [expr {$y + $l / 2.0 - 0.6}]
    set xv [expr {$e + $dir * 1.7}]
    R metal4 [expr {$e - $dir * 0.6}] [expr {$yt - 0.4}] [expr {$xv + $dir * 0.25}] [expr {$yt + 0.4}]
    V v3 $xv $yt; V v2 $xv $yt
    ht $yt [expr {min($xv,$topxt) - 0.2}] [expr {max($xv,$topxt) + 0.2}]
    V v2 $topxt $yt
    lappend ::TRK([tk $topxt]) $yt
    return [expr {$y - $l / 2.0 - 0.2}]
}

# ============================================================ gnd1_buffer ===
# Left of the mdac's tracks, at the array's height: a column of devices with
# its track field on its right.  g1 (the buffer output, M4's source) goes to
# the mdac's g1 track; M5's drain, g1_shunt, stops 0.5 um short of it.
if {"gnd1" in $PARTS} {
    set BLK gnd1
    set k 0
    foreach n {g1_shunt vg x vgnd1 vbp vdd vss} { set NX($n) [expr {$TRACKOUT - 1.5 * $k}]; incr k }
    set NX(g1) $BX(p,g1)
    set G1TR $NX(vss)
    set devs {}
    foreach nm {M3 M1 M2 M4 M5} { lappend devs {*}[ldev gnd1_buffer $nm {shunt g1_shunt}] }
    set y [devcol -62.0 [expr {$ARRAY_TOP - 2.0}] $devs]
    set w [lsize gnd1_buffer C1 w]; set l [lsize gnd1_buffer C1 l]
    set ybot [mimtie [expr {-48.5 - $w / 2.0}] [expr {$y - $l / 2.0 - 2.0}] $w $l $NX(g1) $NX(vss) 1]
    # the loop break: g1_shunt runs from its track toward g1 and stops
    set yp [expr {[lindex [dict get $DEV(M5) d] 1] + 2.0}]
    lappend TRK([tk $NX(g1_shunt)]) $yp
    V v2 $NX(g1_shunt) $yp
    ht $yp [expr {$NX(g1_shunt) - 0.2}] [expr {$NX(g1) - 1.1}]
    V v2 $NX(g1) $yp
    lappend TRK([tk $NX(g1) mdac]) $yp
    ht $yp [expr {$NX(g1) - 0.6}] [expr {$NX(g1) + 0.2}]
    P g1_shunt metal2 [expr {$NX(g1) - 1.2}] $yp
    P g1 metal2 [expr {$NX(g1) - 0.5}] $yp
    set PAIRGAP(g1) 0.5
    set GND1_BOT $ybot
    # g1 is the mdac's track
    lappend TRK([tk $NX(g1) mdac]) {*}$TRK([tk $NX(g1) gnd1]); unset TRK([tk $NX(g1) gnd1])
    array set NX_G1 [array get NX]
}

# ================================================================== cmamp ===
# Right of the mdac's tracks: track field, then a device column, the
# resistor row and the MIMs below it, all tied leftward.
if {"cmamp" in $PARTS} {
    set BLK cmamp
    array unset NX
    set k 0
    set XT0 [expr {[mx $TRACKOUT]}]
    foreach n {outp outn vgnd1 sense ref rst refr rstb refa vcn vs tail cmc dref ya yb yc vbp vdd vss} {
        set NX($n) [expr {$XT0 + 1.5 * $k}]; incr k
    }
    set x0 [expr {$XT0 + 1.5 * $k + 1.5}]
    set devs {}
    foreach nm {M16 M5 M6 M7 M12 M3 M4 M1 M2 M13 M8 M14 M10 M9 M15 M11} { lappend devs {*}[ldev cmamp $nm] }
    set y [devcol $x0 [expr {$ARRAY_TOP - 2.0}] $devs]
    # resistor row: chains of res_high_po, serpentine, joined in metal1
    set RL [lsize cmamp R1 l]
    set CHAINS [list {6 outp sense} {6 outn sense} {1 sense vss} {7 vdd refa} {1 refa vss} \
                     {6 vgnd1 refr} {2 refr vss}]
    set yc [expr {$y - 6.0 - $RL / 2.0}]
    set xr $x0
    set lt [expr {$y - 1.0}]       ;# lanes above the row, downward
    set lb [expr {$yc - $RL / 2.0 - 4.0}]  ;# lanes below the row, downward
    foreach ch $CHAINS {
        lassign $ch n from to
        set pads {}
        for {set i 0} {$i < $n} {incr i} {
            lappend pads [res $xr $yc [lsize cmamp R1 w] $RL]
            set xr [expr {$xr + 1.35}]
        }
        for {set i 0} {$i < $n - 1} {incr i} {
            lassign [lindex $pads $i] xb yb xt yt
            lassign [lindex $pads [expr {$i + 1}]] xb2 yb2 xt2 yt2
            if {$i % 2 == 0} { R metal1 $xt [expr {$yt - 0.25}] $xt2 [expr {$yt + 0.25}] } \
            else             { R metal1 $xb [expr {$yb - 0.25}] $xb2 [expr {$yb + 0.25}] }
        }
        lassign [lindex $pads 0] xb yb
        tie2 $xb $yb $lb $NX($from); set lb [expr {$lb - 0.7}]
        lassign [lindex $pads end] xb yb xt yt
        if {($n - 1) % 2 == 0} { tie2 $xt $yt $lt $NX($to); set lt [expr {$lt - 0.7}] } \
        else                   { tie2 $xb $yb $lb $NX($to); set lb [expr {$lb - 0.7}] }
    }
    # R30 (vs to vss, L = 10)
    set L30 [lsize cmamp R30 l]
    lassign [res $xr [expr {$yc - $RL / 2.0 + $L30 / 2.0}] [lsize cmamp R30 w] $L30] xb yb xt yt
    tie2 $xb $yb $lb $NX(vss); set lb [expr {$lb - 0.7}]
    tie2 $xt $yt $lt $NX(vs); set lt [expr {$lt - 0.7}]
    # MIMs below (top plate first, as in the schematic)
    set y [expr {$lb - 1.5}]
    set xm [expr {$x0 + 12.0}]
    foreach cn {C1 C2 C3 C4 C5} {
        lassign [dict get $LEAF(cmamp) $cn nodes] top bot
        set w [lsize cmamp $cn w]
        set y [mimtie [expr {$xm + $w / 2.0}] [expr {$y - $w / 2.0 - 0.2}] $w $w $NX($top) $NX($bot) -1]
        set y [expr {$y - 2.0}]
    }
    set CMAMP_BOT $y
    array set NX_CM [array get NX]
    set PORTAT(smp_del) [list metal3 $NX(rst) cmamp]
    set PORTAT(cm_tail) [list metal3 $NX(tail) cmamp]
}

# ============================================================ global lines ===
# Horizontal metal2 lines under the mdac that join the blocks' tracks of the
# shared nets; each block taps them from its own tracks.
set yg [expr {$MDAC_BOT - 0.3}]
# (vssa, vssc and vssb are more vss lines: each output line lies between
# two of them, and vssb also screens the loop-break stubs below)
foreach net {vssa outp vss vgnd1 vbp vdd vssc outn vssb} { set GY($net) $yg; set GX($net) {}; set yg [expr {$yg - 0.7}] }
set GLOBAL_BOT $yg
proc gtap {net x} {
    V v2 $x $::GY($net)
    lappend ::TRK([tk $x]) $::GY($net)
    lappend ::GX($net) $x
    if {$net eq "vss"} { foreach extra {vssa vssc vssb} { gtap $extra $x } }
}
# ================================================================== opamp ===
# Sizes come from build/cells/opamp.spice (make netlist), device by device.
# leaf net -> stage_core net
set OPMAP {inp amp_inp inn amp_inn cmc cm_in tail op_tail}
proc opnet {n} { return [expr {[dict exists $::OPMAP $n] ? [dict get $::OPMAP $n] : $n}] }

if {"opamp" in $PARTS} {
    set BLK opamp
    set OP $LEAF(opamp)
    # The opamp is drawn symmetric about the mdac's centre line XM: a top
    # section (tail source M4, then the input pair) across the middle, the
    # left half-circuit in a column tied to the left track field, and the
    # right half-circuit as its mirror image (tied to the mirrored field).
    proc opdev {name} { return [ldev opamp $name $::OPMAP] }
    set OPTOP [expr {$GLOBAL_BOT - 3.0}]
    # left field, from the column outward; the first five reach up to the
    # global lines or the loop-break line and so stay right of x = 0
    set LN {amp_inp vss outp vbp vdd op_tail fa vcn cm_in oa ta za vcl}
    set XIN 9.0
    array unset NX
    set k 0
    foreach n $LN { set NX($n) [expr {$XIN - 1.5 * $k}]; incr k }
    array set NXL [array get NX]
    # right half nets -> their left counterparts (the right field mirrors)
    set MIRN {fb fa ob oa tb ta outn outp zb za amp_inn amp_inp}
    foreach {r l} $MIRN { set NXR($r) [mx $NXL($l)] }
    foreach n $LN { if {![info exists NXR($n)]} { set NXR($n) [mx $NXL($n)] } }

    # top section: M4 centred, tied left
    set e [opdev M4]
    set len [expr {0.62 + [lindex $e 4] * [lindex $e 3] + ([lindex $e 4] - 1) * 0.33}]
    set y [devcol [expr {$XM - $len / 2.0}] $OPTOP $e]

    # input pair: M5 and M6 each split in two halves, A B B A, with a dummy
    # at each end (gate, drain, source on the tail, so LVS drops it); A
    # (M5) is tied left, B (M6) right; the B halves sit PDY higher so that
    # their terminal lines clear the A ones
    set m5 [dict get $OP M5]
    set pw [expr {[dict get $m5 w] / 2.0}]; set pnf [expr {([dict get $m5 nf] + 1) / 2}]
    set pl [dict get $m5 l]
    set pfw [expr {$pw / $pnf}]
    set PDY 1.9
    set y0 [expr {$y - $PDY - [mos_above $pfw]}]
    set lend [expr {0.62 + $pl}]
    set lenh [expr {0.62 + $pnf * $pl + ($pnf - 1) * 0.33}]
    set span [expr {2 * ($lend + 1.8) + 4 * ($lenh + 1.8) + 5 * 0.55 - 1.6}]
    set x [expr {$XM - $span / 2.0 + 0.55}]
    set xrow0 $x
    foreach u {D A B B A D} {
        if {$u eq "D"} {
            set m [mos p $x $y0 $pfw $pl 1]
            lassign [dict get $m g] gx gy
            lassign [dict get $m s] sx sy
            lassign [dict get $m sx] xs0 xsn
            R metal1 [expr {$gx - 0.165}] [expr {$sy - 0.2}] [expr {$gx + 0.165}] $gy
            R metal1 [expr {$gx - 0.165}] [expr {$sy - 0.2}] [expr {$xs0}] [expr {$sy + 0.2}]
            lassign [dict get $m d] dx dy
            R metal1 [expr {$xsn - 0.115}] [expr {$sy}] [expr {$xsn + 0.115}] $dy
            if {[info exists PREV]} {
                R metal1 [expr {[dict get $PREV x2] - 0.3}] [expr {$sy - 0.2}] [expr {$gx}] [expr {$sy + 0.2}]
                foreach tp {b tt} {
                    if {[dict get $m $tp] eq ""} continue
                    lassign [dict get $PREV $tp] bx by
                    R metal1 [expr {[dict get $PREV x2] - 0.3}] [expr {$by - 0.17}] [expr {$x + 0.1}] [expr {$by + 0.17}]
                }
            }
            set PREVD $m
        } else {
            set dy [expr {$u eq "B" ? $PDY : 0.0}]
            set m [mos p $x [expr {$y0 + $dy}] $pw $pl $pnf]
            if {$u eq "A"} { set nets {fa amp_inp op_tail vdd}; set TX NXL } else { set nets {fb amp_inn op_tail vdd}; set TX NXR }
            foreach term {d g s b tt} net [concat $nets vdd] {
                if {[dict get $m $term] eq ""} continue
                lassign [dict get $m $term] px py
                tie $px $py [set ${TX}($net)]
            }
            if {[info exists PREVD]} {
                # the left dummy: join its source bus and taps to this A half
                lassign [dict get $PREVD s] qx qy
                lassign [dict get $PREVD sx] q0 qn
                R metal1 $qn [expr {$qy - 0.2}] [expr {$x + 0.5}] [expr {$qy + 0.2}]
                foreach tp {b tt} {
                    if {[dict get $PREVD $tp] eq ""} continue
                    lassign [dict get $PREVD $tp] bx by
                    R metal1 [expr {[dict get $PREVD x2] - 0.3}] [expr {$by - 0.17}] [expr {$x + 0.1}] [expr {$by + 0.17}]
                }
                unset PREVD
            }
        }
        set PREV $m
        set x [expr {[dict get $m x2] + 1.6}]
    }
    unset PREV
    R nwell [expr {$xrow0 - 1.3}] [expr {$y0 - 1.4}] [expr {$x - 1.4}] [expr {$y0 + $PDY + [mos_above $pfw] + 0.18}]
    set ytop [expr {$y0 - 1.25 - 1.7}]

    # one half-circuit column (devices, then the Miller resistor); drawn as
    # is for the left half and mirrored (MIR) with the right half's devices
    set XC0 [expr {$XIN + 2.5}]
    proc oneres {x y rn} {
        set d [dict get $::OP $rn]
        lassign [dict get $d nodes] na nb
        set L [dict get $d l]; set Wr [dict get $d w]
        set yc [expr {$y - 1.0 - $L / 2.0 - 2.2}]
        lassign [res [expr {$x + 2.0}] $yc $Wr $L] xb yb xt yt
        tie $xt $yt $::NX([opnet $na]); tie $xb $yb $::NX([opnet $nb])
        return [expr {$yc - $L / 2.0 - 3.5}]
    }
    proc onecap {x y cn} {
        set d [dict get $::OP $cn]
        lassign [dict get $d nodes] nt nbm
        set w [dict get $d w]; set l [dict get $d l]
        set y [mimtie [expr {$x + 2.2 + $w / 2.0}] [expr {$y - $l / 2.0 - 0.2}] $w $l \
                   $::NX([opnet $nt]) $::NX([opnet $nbm]) -1]
        return [expr {$y - 2.5}]
    }
    set XMAX -1e9
    set yl [devcol $XC0 $ytop [concat [opdev M7] [opdev M9] [opdev M11] [opdev M13] [opdev M15] [opdev M17] [opdev M27]]]
    set yl [oneres $XC0 $yl R2]
    set XHALF $XMAX
    # right half: mirrored, its nets looked up through their left names
    array set NXSAVE [array get NX]
    foreach {r l} $MIRN { set NX($r) $NXL($l) }
    set MIR 1
    set yr [devcol $XC0 $ytop [concat [opdev M8] [opdev M10] [opdev M12] [opdev M14] [opdev M16] [opdev M18] [opdev M28]]]
    set yr [oneres $XC0 $yr R3]
    set MIR 0
    array unset NX; array set NX [array get NXSAVE]

    # bias chain between the halves, with its own track field, tied left
    set k 0
    foreach n {ib vbp vdd vss vcn vs vcl vm} { set NXM($n) [expr {$XHALF + 1.8 + 1.5 * $k}]; incr k }
    set XB0 [expr {$XHALF + 1.8 + 1.5 * $k + 1.5}]
    array unset NX; array set NX [array get NXM]
    set ym [devcol $XB0 $ytop [concat [opdev M1] [opdev M2] [opdev M3] [opdev M24] [opdev M25] [opdev M26]]]
    set ym [oneres $XB0 $ym R1]
    set ym [oneres $XB0 $ym R4]
    array unset NX; array set NX [array get NXSAVE]
    if {$XMAX > [mx $XHALF] - 2.0} { error "opamp: the bias column does not fit between the halves" }
    # the bias field's shared nets join the left field
    set yj [expr {min($yl, $yr, $ym) - 1.0}]
    foreach n {vbp vdd vss vcn vcl} {
        ht $yj [expr {$NXL($n) - 0.2}] [expr {$NXM($n) + 0.2}]
        V v2 $NXL($n) $yj; V v2 $NXM($n) $yj
        lappend TRK([tk $NXL($n)]) $yj; lappend TRK([tk $NXM($n)]) $yj
        set yj [expr {$yj - 0.7}]
    }

    # Miller capacitors below, side by side (C3 mirrored), C1 (vbp
    # decoupling) under C2
    set yc0 [expr {$yj - 1.0}]
    set yl [onecap $XC0 $yc0 C2]
    array set NXSAVE [array get NX]
    foreach {r l} $MIRN { set NX($r) $NXL($l) }
    set MIR 1
    set yr [onecap $XC0 $yc0 C3]
    set MIR 0
    array unset NX; array set NX [array get NXSAVE]
    set yl [onecap $XC0 $yl C1]

    # join the two fields' shared nets under both halves
    set yj [expr {min($yl, $yr) - 1.0}]
    foreach n {vdd vss vbp cm_in vcn vcl op_tail} {
        ht $yj [expr {$NXL($n) - 0.2}] [expr {$NXR($n) + 0.2}]
        V v2 $NXL($n) $yj; V v2 $NXR($n) $yj
        lappend TRK([tk $NXL($n)]) $yj; lappend TRK([tk $NXR($n)]) $yj
        set yj [expr {$yj - 0.7}]
    }
    set OP_BOT $yj
    # loop breaks: sum_p / amp_inp and sum_n / amp_inn, gap 0.5 um in metal2
    set yp [expr {$OPTOP + 1.5}]
    foreach {sn an side} {sum_p amp_inp p sum_n amp_inn n} {
        set xs $BX($side,F)
        set sg [expr {$side eq "p" ? 1.0 : -1.0}]
        V v2 $xs $yp; lappend TRK([tk $xs mdac]) $yp
        ht $yp [expr {min($xs, $xs + $sg * 1.0) - 0.2}] [expr {max($xs, $xs + $sg * 1.0) + 0.2}]
        set xa [expr {$side eq "p" ? $NXL($an) : $NXR($an)}]
        set xe [expr {$xs + $sg * 1.7}]
        ht $yp [expr {min($xe, $xa) - ($side eq "p" ? 0 : 0.2)}] [expr {max($xe, $xa) + ($side eq "p" ? 0.2 : 0)}]
        V v2 $xa $yp; lappend TRK([tk $xa]) $yp
        P $sn metal2 [expr {$xs + $sg * 1.0}] $yp
        P $an metal2 [expr {$xe + $sg * 0.1}] $yp
    }
    set PAIRGAP(sum) 0.5
    # ports of the opamp
    set PORTAT(ib) [list metal3 $NXM(ib) opamp]
    set PORTAT(op_tail) [list metal3 $NXL(op_tail) opamp]
}

set BLK mdac
if {"mdac" in $PARTS} { gtap vss $BX(p,Z2); gtap vss $BX(n,Z2); gtap outp $BX(n,O); gtap outn $BX(p,O) }
set BLK gnd1
if {"gnd1" in $PARTS} { foreach n {vss vdd vbp vgnd1} { gtap $n $::NX_G1($n) } }
set BLK cmamp
if {"cmamp" in $PARTS} { foreach n {vss vdd vbp vgnd1 outp outn} { gtap $n $::NX_CM($n) } }
set BLK opamp
# The right field's supply tracks reach the global lines as the left ones
# do, so that amp_inn has the same shields as amp_inp.
if {"opamp" in $PARTS} {
    foreach n {vss vdd vbp outp} { gtap $n $::NXL($n) }
    foreach n {vss vdd vbp outn} { gtap $n $::NXR($n) }
}

# loop break cm_out / cm_in: the cmamp's cmc track ends, and 0.5 um below it
# on the same line a metal3 segment (cm_in) runs down past the opamp and
# the cmamp to a metal2 line to the opamp's cm_in track
if {"opamp" in $PARTS && "cmamp" in $PARTS} {
    set xc $NX_CM(cmc)
    set ye [expr {[tcl::mathfunc::min {*}$TRK([tk $xc cmamp])] - 0.4}]
    set ycm [expr {min($CMAMP_BOT, $OP_BOT) - 1.0}]
    R metal3 [expr {$xc - 0.4}] [expr {$ycm - 0.4}] [expr {$xc + 0.4}] [expr {$ye - 0.5}]
    V v2 $xc $ycm
    ht $ycm [expr {$NXR(cm_in) - 0.2}] [expr {$xc + 0.2}]
    V v2 $NXR(cm_in) $ycm
    lappend TRK([tk $NXR(cm_in) opamp]) $ycm
    P cm_out metal3 $xc [expr {$ye + 0.1}]
    P cm_in metal3 $xc [expr {$ye - 0.6}]
    set PAIRGAP(cm) 0.5
}



# ============================================================ finishing ===

# Draw every vertical track over the span of its joins
foreach key [array names TRK] {
    set ys $TRK($key)
    set x [lindex [split $key /] 0]
    vt $x [expr {[tcl::mathfunc::min {*}$ys] - 0.4}] [expr {[tcl::mathfunc::max {*}$ys] + 0.4}]
    set TRKMIN($key) [tcl::mathfunc::min {*}$ys]
}
foreach net {vss vdd vgnd1} {
    if {[llength $GX($net)] > 1} {
        set xa [tcl::mathfunc::min {*}$GX($net)]; set xb [tcl::mathfunc::max {*}$GX($net)]
        ht $GY($net) [expr {$xa - 0.2}] [expr {$xb + 0.2}]
        if {$net ne "vss" || !("mdac" in $PARTS)} { set PORTAT($net) [list metal2 $xa $GY($net)] }
    }
}
# Both output lines span the same x, so that each crosses both sum tracks
if {[llength $GX(outp)] > 1 && [llength $GX(outn)] > 1} {
    set both [concat $GX(outp) $GX(outn)]
    lappend GX(outp) [tcl::mathfunc::min {*}$both] [tcl::mathfunc::max {*}$both]
    lappend GX(outn) [tcl::mathfunc::min {*}$both] [tcl::mathfunc::max {*}$both]
}
foreach net {vbp outp outn vssa vssc vssb} {
    if {[llength $GX($net)] > 1} {
        ht $GY($net) [expr {[tcl::mathfunc::min {*}$GX($net)] - 0.2}] [expr {[tcl::mathfunc::max {*}$GX($net)] + 0.2}]
    }
}
foreach net [array names PORTAT] {
    lassign $PORTAT($net) layer x
    if {$layer eq "metal3"} {
        P $net metal3 $x [expr {$TRKMIN([tk $x [lindex $PORTAT($net) 2]]) + 0.0}]
    } else {
        P $net $layer $x [lindex $PORTAT($net) 2]
    }
}

foreach p $PORTS {
    if {[lsearch $LABELLED $p] < 0} { puts "warning: port $p has no label (parts: $PARTS)" }
}
select top cell
set bb [box values]
set bb [lmap v $bb {format %.2f [expr {$v * [cif scale out] / 1000.0 * 1000.0}]}]
puts "stage_core bbox (um): $bb"
cd $OUT
save $TOP
gds write $TOP.gds
puts "wrote $OUT/$TOP.gds"
quit -noprompt
