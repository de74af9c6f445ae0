# pi.tcl -- layout of the phase interpolator `pi` of xschem/pi.sch with its CMOS output buffer (SKY130).
#
# Every device comes from the kit's generators (magic::gencell, explicit parameters, nf 1), each MOS
# and resistor in its own tap ring, DEV_GAP from the next, with a stub from the ring to VSS (VDD for
# a pfet). Rows of devices are placed at the coordinates below; between two rows lies one channel of
# metal2 tracks, each track's place in its channel written in TRACKS (bottom up), each metal3 riser's
# x written in COLRISE (per unit slice) and CORERISE (the core). A row is `up` (gates into the
# channel under it, sources, drains and ring into the one over it) or `flip` (the cell turned
# upside down: gates up, the rest down). Nothing is searched or packed: the script stops when a pin
# has no track in its channel, two nets of one track come closer than SEG_GAP, or two risers or
# straps come closer than their spacing.
#
# Floorplan (um, x right, y up; the slices at SLICE_PITCH, XMID the block's axis), rows bottom up:
#   9 mim   CDECX | CDXP CGXP CGXN CDXN CCP CLP  CBG  CLN CCN CDYP CGYP CGYN CDYN | CDECY
#   8 res   RFP (above MO1) RGXP RGXN RLP | RBT RBB | RLN RGYP RGYN RFN
#   7 pfet  MBX TG(X) MCKP MO4P MO3P MO2P MO1P   |   MO1N .. MCKN TG(Y) MBY          (p devices)
#   6 nfet  MBX TG(X) MCKP MO4P .. MO1P MX1X MX1 MX2 MX2X MREF MY1X MY1 MY2 MY2X MO1N .. MBY
#   5 pfet  registers: SP1 MP1 KIP KSP1 KMP1 (flip)            } 18 slices: MRX, MR16 MR14 .. MR2
#   4 pfet  registers: SP2 MP2 IP KSP2 KMP2                    } MR1 MR3 .. MR15, MRY; CKR and CKRB
#   3 nfet  registers: MN2 SN2 IN KMN2 KSN2 (flip)             } in the one channel between rows 3
#   2 nfet  registers: MN1 SN1 KIN KMN1 KSN1                   } and 4, beside MCKP/MCKN above
#   1 tap   p-tap guard strip on VSS, full width, between the registers and the units
#   0 nfet  unit slices: dummy | MU x3, MSX, MSY of units 16 14 .. 2 1 3 .. 15 | dummy
# Groups' left ends, X side, um before XMID (the Y twins end as far after it): MBX 64, mux 58, chain 41,
# pair 16, MREF centred; RF 33, RGXP 21, RGXN 14.5, RLP 7.5, RBT RBB centred; the MIM row in the order above.
# The X side (left) is drawn, the Y side is its mirror image about XMID with X <-> Y and P <-> N
# (MX1 mirrors MY2), pins and risers included. VDD and VSS: a rail track (two slots) in every
# channel with rings, a VSS shield track between the clock, bias and signal groups, all the full
# width, tied by metal3 straps STRAP_W wide at STRAPS (mirrored pairs) with a via2 at every one.
# Sizes and the strap resistance: xschem/pi.sch's header.
#
# Run (from the project's root; make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pi.tcl
# It writes build/layout/pi.mag with its device cells and build/layout/pi.gds, prints the DRC count
# of Magic's rules and exits non-zero if it is not zero.

set OUT build/layout
file mkdir $OUT
cd $OUT
foreach f [glob -nocomplain *.mag pi.gds] { file delete $f }   ;# a fresh build: load would read old cells
drc off
snap internal
load pi -force
box 0um 0um 0um 0um
# ---- rules (um), each after the one it meets
set TRACK_W 0.30       ;# metal2 track: holds a 0.28 via2 (via2.1a + 2 * via2.4)
set PITCH 0.50         ;# track pitch: 0.30 + 0.20 space (met2.2 0.14)
set SEG_GAP 0.60       ;# two nets on one track: their ends this far apart (met2.2, via pads)
set RISER_W 0.40       ;# metal3 riser: met3.1 0.3, holds a 0.28 via2 with 0.025 (met3.4)
set RISER_SP 0.80      ;# riser to riser, centre to centre: 0.4 + 0.4 space (met3.2 0.3)
set STRAP_W 1.00       ;# metal3 supply strap
set MARGIN 0.70        ;# a device's ring or well to the nearest track of its channel
set MIM_GAP 1.50       ;# MIM plates apart: capm to the next plate's metal3 1.34 (capm.11) less the 0.2 of m3 beyond
set MIM_MARGIN 2.20    ;# under a MIM row: capm 1.34 (capm.11) from the nearest riser end or via3 pad
set DEV_GAP 0.50       ;# between two devices' tap rings: 0.33 of tap to tap (diff 0.27) + ring widths
set STUB_W 0.23        ;# metal1 stub: the width of a generated source, drain or gate strip
set VIA1 0.26          ;# via1 with its metal (via.1a + 2 * via.4a)
set VIA2 0.28          ;# via2 with its metal (via2.1a + 2 * via2.4)
set VIA3 0.32          ;# via3 with its metal (via3.1 + 2 * via3.4)
set SLICE_PITCH 11.20  ;# unit row 10.7 um of rings and gaps; registers 9.9 um
set XMID [expr {(17 * $SLICE_PITCH + 10.4) / 2}]
proc iu {v} { return [expr {round($v * 200)}] }   ;# internal units of 0.005 um
proc at {x0 y0 x1 y1} { box values [iu $x0] [iu $y0] [iu $x1] [iu $y1] }
proc rect {layer x0 y0 x1 y1} { at [expr {min($x0,$x1)}] [expr {min($y0,$y1)}] [expr {max($x0,$x1)}] [expr {max($y0,$y1)}]; paint $layer }
proc sq {layer x y s} { rect $layer [expr {$x-$s/2}] [expr {$y-$s/2}] [expr {$x+$s/2}] [expr {$y+$s/2}] }
proc die {msg} { puts "pi: $msg"; exit 1 }

# ---- devices: {name type w l pin1 pin2 pin3}
#   MOS (n, nl = lvt, p): pin1 source (left strip), pin2 gate, pin3 drain (right strip)
#   resistor (rx = xhigh_po_0p35, rh = high_po_1p41): pin1 upper head, pin3 lower head
#   mim (cap_mim_m3_1, w x l): pin1 top plate (metal4), pin3 bottom plate (metal3)
array set MODEL {n sky130_fd_pr__nfet_01v8 nl sky130_fd_pr__nfet_01v8_lvt p sky130_fd_pr__pfet_01v8
                 rx sky130_fd_pr__res_xhigh_po_0p35 rh sky130_fd_pr__res_high_po_1p41 mim sky130_fd_pr__cap_mim_m3_1}
proc half_w {type w l} {    ;# half sizes of a generated cell's fixed box
    switch $type { tap { return [expr {$w / 2}] } rx { return 0.74 } rh { return 1.27 } mim { return [expr {($w + 1.86) / 2}] }
                   default { return [expr {$l / 2 + 0.715}] } }
}
proc half_h {type w l} {
    switch $type { tap { return 0.4 } n - nl { return [expr {$w / 2 + 0.63}] } p { return [expr {$w / 2 + 0.655}] }
                   mim { return [expr {$l / 2 + 0.2}] } default { return [expr {$l / 2 + 2.645}] } }
}
set ROWS {}            ;# each {type orient groups}, bottom up; a group is {x0 devices}
proc row {type orient groups} { global ROWS; lappend ROWS [list $type $orient $groups] }
proc gwidth {devs} {
    set x 0
    foreach d $devs { lassign $d name type w l; set x [expr {$x + 2*[half_w $type $w $l] + ($type eq "mim" ? $::MIM_GAP : $::DEV_GAP)}] }
    return [expr {$x - ([lindex $devs end 1] eq "mim" ? $::MIM_GAP : $::DEV_GAP)}]
}

# ---- the unit slice: unit current devices and switches (row 0), register (rows 2..5)
set ORDER {16 14 12 10 8 6 4 2 1 3 5 7 9 11 13 15}
proc unit_devs {j} {
    if {$j eq "dummy"} {    ;# every terminal on VSS
        set d {}; foreach k {a b c x y} { lappend d [list "D${k}_[incr ::NDUM]" n [expr {$k in {x y} ? 0.7 : 2}] [expr {$k in {x y} ? 0.15 : 0.25}] VSS VSS VSS] }
        return $d
    }
    return [list [list MU${j}a n 2 0.25 VSS IB C$j] [list MU${j}b n 2 0.25 VSS IB C$j] [list MU${j}c n 2 0.25 VSS IB C$j] \
                 [list MSX$j n 0.7 0.15 C$j DX$j TX] [list MSY$j n 0.7 0.15 C$j DY$j TY]]
}
proc reg_rows {r t dy dx} {    ;# the register's four rows; each stack's two devices one above the other, and
    # the devices that face each other across a channel with equal nets where their stubs meet
    set m ${r}_M; set mb ${r}_MB; set n {n 1.0 0.15}; set p {p 2.0 0.15}; set n2 $n; set p2 $p
    set a [list [list ${r}MN1 {*}$n2 VSS $t ${r}_mn] [list ${r}SN1 {*}$n2 VSS $m ${r}_sn] [list ${r}KIN {*}$n VSS $m $mb] \
                [list ${r}KMN1 {*}$n VSS $mb ${r}_kmn] [list ${r}KSN1 {*}$n VSS $dx ${r}_ksn]]
    set b [list [list ${r}MN2 {*}$n2 $m CKRB ${r}_mn] [list ${r}SN2 {*}$n2 $dy CKR ${r}_sn] [list ${r}IN {*}$n VSS $dy $dx] \
                [list ${r}KMN2 {*}$n $m CKR ${r}_kmn] [list ${r}KSN2 {*}$n $dy CKRB ${r}_ksn]]
    set c [list [list ${r}SP2 {*}$p2 $dy CKRB ${r}_sp] [list ${r}MP2 {*}$p2 $m CKR ${r}_mp] [list ${r}IP {*}$p VDD $dy $dx] \
                [list ${r}KSP2 {*}$p $dy CKR ${r}_ksp] [list ${r}KMP2 {*}$p $m CKRB ${r}_kmp]]
    set d [list [list ${r}SP1 {*}$p2 VDD $m ${r}_sp] [list ${r}MP1 {*}$p2 VDD $t ${r}_mp] [list ${r}KIP {*}$p VDD $m $mb] \
                [list ${r}KSP1 {*}$p VDD $dx ${r}_ksp] [list ${r}KMP1 {*}$p VDD $mb ${r}_kmp]]
    return [list $a $b $c $d]
}
set NDUM 0
set COLS [concat X $ORDER Y]
foreach k {0 1 2 3 4} { set G$k {} }
for {set col 0} {$col < 18} {incr col} {
    set j [lindex $COLS $col]
    set x [expr {$col * $SLICE_PITCH}]
    switch $j {
        X { set rr [reg_rows MRX SELXN SXN1 SX]; set u [unit_devs dummy]; set CN($col) {SELXN MRX_M MRX_MB SX SXN1} }
        Y { set rr [reg_rows MRY SELYN SYN1 SY]; set u [unit_devs dummy]; set CN($col) {SELYN MRY_M MRY_MB SY SYN1} }
        default { set rr [reg_rows MR$j T$j DY$j DX$j]; set u [unit_devs $j]; set CN($col) [list T$j MR${j}_M MR${j}_MB DX$j DY$j] }
    }
    lappend G0 [list [expr {$x - 0.15}] $u]
    foreach k {1 2 3 4} { lappend G$k [list $x [lindex $rr [expr {$k - 1}]]] }
}
row n up $G0
row tap up [list [list -0.5 [list [list GUARD tap [expr {17 * $SLICE_PITCH + 11.4}] 0 VSS - VSS]]]]
row n up $G1
row n flip $G2
row p up $G3
row p flip $G4
# per slice, the risers of its five nets (T, M, MB, DX, DY), um from the slice's left edge
set COLRISE {1.4 7.1 9.0 3.3 5.2}

# ---- the core, X side; twin{} gives the Y side: X <-> Y with P <-> N, order reversed, S/D swapped
array set TWIN {TX TY OP ON GXP GYN GXN GYP MXP MYN MXN MYP XP XN YP YN ZP ZN WP WN OUT OUTB
                CKR CKRB SX SY SXN SYN CKI CKQB CKIB CKQ VBG VBG VDD VDD VSS VSS IB IB}
foreach {a b} [array get TWIN] { set TWIN($b) $a }
proc twin {devs nmap} {
    set out {}
    foreach d $devs {
        lassign $d name type w l p1 p2 p3
        foreach v {p1 p2 p3} { set n [set $v]; set $v [expr {[info exists ::TWIN($n)] ? $::TWIN($n) : [string map $nmap $n]}] }
        if {$type in {n nl p}} { set t $p1; set p1 $p3; set p3 $t }
        set out [linsert $out 0 [list [string map $nmap $name] $type $w $l $p1 $p2 $p3 m]]
    }
    return $out
}
proc mirrored {d devs nmap} {    ;# {group at XMID - d} and its twin ending at XMID + d
    set tw [twin $devs $nmap]
    return [list [list [expr {$::XMID - $d}] $devs] [list [expr {$::XMID + $d - [gwidth $tw]}] $tw]]
}
proc parts {d} {    ;# a device wider than 8 um as parallel parts of at most 5 um (LVS merges them)
    lassign $d name type w l p1 p2 p3
    if {$w <= 8} { return [list $d] }
    set n [expr {int(ceil($w / 5.0))}]; set out {}
    for {set k 1} {$k <= $n} {incr k} { lappend out [list $name$k $type [expr {double($w) / $n}] $l $p1 $p2 $p3] }
    return $out
}
proc tg {t} {    ;# the X mux, t n|p
    if {$t eq "n"} { set g0 SXN; set g1 SX; set w 1.5 } else { set g0 SX; set g1 SXN; set w 3.0 }
    return [list [list MTXP0$t $t $w 0.15 CKI $g0 MXP] [list MTXP1$t $t $w 0.15 CKIB $g1 MXP] \
                 [list MTXN0$t $t $w 0.15 CKIB $g0 MXN] [list MTXN1$t $t $w 0.15 CKI $g1 MXN]]
}
proc chain {t} {  ;# the P chain from MCKP (outer) to MO1 (inner, beside the pair): XP -> YP -> ZP -> WP -> OUT, CKR
    if {$t eq "n"} { set r VSS; set f 1 } else { set r VDD; set f 2 }
    set z [string toupper $t]; set out {}
    foreach d [list [list MCKP$z $t [expr {9*$f}] 0.15 $r WP CKR] [list MO4P$z $t [expr {10*$f}] 0.15 $r WP OUT] \
                    [list MO3P$z $t [expr {4*$f}] 0.15 $r ZP WP] [list MO2P$z $t [expr {3*$f}] 0.15 $r YP ZP] \
                    [list MO1P$z $t [expr {4*$f}] 0.15 $r XP YP]] { lappend out {*}[parts $d] }
    return $out
}
proc mb {t} { return [list [list MBX$t $t [expr {$t eq "n" ? 1.0 : 2.0}] 0.15 [expr {$t eq "n" ? "VSS" : "VDD"}] SX SXN]] }
set pX {{MX1X nl 4 0.15 OP GXP OP} {MX1 nl 8 0.15 ON GXP TX} {MX2 nl 8 0.15 TX GXN OP} {MX2X nl 4 0.15 ON GXN ON}}
set ref {{MREFa n 2 0.25 VSS IB IB} {MREFb n 2 0.25 IB IB VSS}}
set CHN {PN NN PP NP KP KN}
row n up [concat [mirrored 64 [mb n] {X Y}] [mirrored 58 [tg n] {TXP TYN TXN TYP}] [mirrored 41 [chain n] $CHN] \
                 [mirrored 16 $pX {X1 Y2 X2 Y1}] [list [list [expr {$XMID - [gwidth $ref] / 2}] $ref]]]
row p up [concat [mirrored 64 [mb p] {X Y}] [mirrored 58 [tg p] {TXP TYN TXN TYP}] [mirrored 41 [chain p] $CHN]]
proc res {name type l top bot} {    ;# longer than 10 um: equal segments in series, heads alternating
    set n [expr {int(ceil($l / 10.0))}]; set out {}; set a $top
    for {set k 1} {$k <= $n} {incr k} {
        set b [expr {$k == $n ? $bot : "${name}_$k"}]; set s [expr {double($l) / $n}]
        lappend out [expr {$k % 2 ? [list $name$k $type 0 $s $a - $b] : [list $name$k $type 0 $s $b - $a]}]; set a $b
    }
    return $out
}
set rf {}
foreach k {a b c d e} { lappend rf {*}[res RFP$k rx 9 YP XP] }
row r up [concat [mirrored 33 $rf {P N}] [mirrored 21 [res RGXP rx 27 VBG GXP] {XP YN}] [mirrored 14.5 [res RGXN rx 27 VBG GXN] {XN YP}] \
                 [mirrored 7.5 [res RLP rh 10 VDD OP] {P N}] [list [list [expr {$XMID - 2.72}] [concat [res RBT rx 4.5 VDD VBG] [res RBB rx 12 VBG VSS]]]]]
set mimX {{CDXP 3 GXP VSS} {CGXP 3.5 GXP MXP} {CGXN 3.5 GXN MXN} {CDXN 3 GXN VSS} {CCP 8.5 XP OP} {CLP 10 OP VSS}}
proc mims {l} { set g {}; foreach m $l { lassign $m name s top bot; lappend g [list $name mim $s $s $top - $bot] }; return $g }
proc mwidth {l} { set t 0; foreach m $l { set t [expr {$t + [lindex $m 1] + 1.86 + $::MIM_GAP}] }; return [expr {$t - $::MIM_GAP}] }
set dX [expr {9.86 / 2 + $MIM_GAP + [mwidth $mimX]}]
set mrow [concat [list [list 1.0 {{CDECX mim 30 10 VDD - VSS}}]] [mirrored $dX [mims $mimX] {X Y P N N P}] \
                 [list [list [expr {$XMID - 4.93}] [mims {{CBG 8 VBG VSS}}]]] \
                 [list [list [expr {2 * $XMID - 1.0 - 31.86}] {{CDECY mim 30 10 VDD - VSS}}]]]
row mim up $mrow

# ---- pins of every device: {net channel x dy layer}, channel r under row r, r+1 over it
set DEVS {}; set PINS {}
proc mimx {x w dx mir} { return [expr {$mir eq "m" ? $x + $w + 1.86 - $dx : $x + $dx}] }   ;# a twin MIM is turned sideways
set r 0
foreach rw $ROWS {
    lassign $rw rtype orient groups
    set lo $r; set hi [expr {$r + 1}]; set RH($r) 0; set n0 [llength $PINS]
    foreach grp $groups {
        lassign $grp x devs
        foreach d $devs {
            lassign $d name type w l p1 p2 p3 mir
            set b [expr {$type eq "p" ? "VDD" : "VSS"}]
            set hw [half_w $type $w $l]; set hh [half_h $type $w $l]
            set RH($r) [expr {max($RH($r), 2*$hh)}]
            set cx [expr {$x + $hw}]
            lappend DEVS [list $name $type $w $l $x $r $orient $mir]
            set xr [expr {$mir eq "m" ? $x + 2*$hw : $x}]   ;# a twin's ring stub on its right, where its X twin's is on the left
            switch $type {
                mim { lappend PINS [list $p1 $lo [mimx $x $w [expr {0.2 + $w/2}] $mir] -1.35 m3] [list $p3 $lo [mimx $x $w [expr {$w + 1.56}] $mir] 0.2 m3] }
                tap { for {set t 1.0} {$t < $w} {set t [expr {$t + 10}]} { lappend PINS [list VSS $hi [expr {$x + $t}] 0.4 m1] } }
                rx - rh { lappend PINS [list $p1 $hi $cx [expr {$hh + $l/2 + 1.5}] m1] [list $p3 $lo $cx [expr {$hh - $l/2 - 1.5}] m1] \
                                       [list $b $hi $xr [expr {2*$hh - 0.2}] m1] }
                default {
                    set sd [expr {$l/2 + 0.145}]
                    if {$orient eq "up"} { set cs $hi; set cg $lo; set ys [expr {2*$hh - 0.6}]; set yg 0.55; set yb [expr {2*$hh - 0.2}]
                    } else { set cs $lo; set cg $hi; set ys 0.6; set yg [expr {2*$hh - 0.55}]; set yb 0.2 }
                    lappend PINS [list $p1 $cs [expr {$cx - $sd}] $ys m1] [list $p3 $cs [expr {$cx + $sd}] $ys m1] \
                                 [list $p2 $cg $cx $yg m1] [list $b $cs $xr $yb m1]
                }
            }
            set x [expr {$x + 2*$hw + ($type eq "mim" ? $MIM_GAP : $DEV_GAP)}]
        }
    }
    for {set i $n0} {$i < [llength $PINS]} {incr i} { lset PINS $i [concat [lindex $PINS $i] $r] }
    incr r
}
set NCH [expr {[llength $ROWS] + 1}]
foreach p $PINS { lassign $p net ch x; lappend PX($ch,$net) $x; if {![info exists CH($net)] || $ch ni $CH($net)} { lappend CH($net) $ch } }

# ---- tracks, bottom up in each channel: =NET2 a supply rail two slots wide, =NET a one-slot shield,
# both the full width; - a free slot; else the nets of one track (glob patterns), which must not meet
set RS {T[0-9]* SELXN SELYN}; set DXS {DX* SX SY}; set DYS {DY* SXN1 SYN1}
array set TRACKS [list \
  0  [list =VSS2 IB =VSS {DX*} {DY*}] \
  1  [list =VSS2 {C[0-9]*} - TX - TY] \
  2  [list =VSS $RS {*_M} {*_MB} $DXS] \
  3  [list =VSS2 {*_mn *_sn *_kmn *_ksn} {*_MB} {*_M} $DYS $DXS] \
  4  [list CKR - $DYS - CKRB] \
  5  [list {*_mp *_sp *_kmp *_ksp} $DXS {*_MB} {*_M} $DYS =VDD2] \
  6  [list $RS {*_M} {*_MB} {DX*} {SX SY} =VSS {SXN SYN} =VSS {WP WN} {ZP ZN} {YP YN} {XP XN} =VSS {GXP GYN} {GXN GYP} IB =VSS] \
  7  [list =VSS2 {CKI CKQB} {CKIB CKQ} {MXP MYN} {MXN MYP} =VSS {SXN SYN} {SX SY} =VSS {CKR CKRB} {OUT OUTB} {ZP ZN} {YP YN} {WP WN} {XP XN} \
           =VSS OP =VSS ON =VSS {TX TY} - IB =VSS] \
  8  [list =VDD2 {CKI CKQB} {CKIB CKQ} {MXP MYN} {MXN MYP} =VSS {SXN SYN} =VSS {CKR CKRB} {OUT OUTB} {WP WN} {ZP ZN} {YP YN} =VSS \
           {XP XN} {OP ON} =VSS {GXP GYN} {GXN GYP} VBG {RG*_1 RBB_1} =VSS] \
  9  [list =VSS2 =VDD2 {YP YN} {RG*_2} VBG =VSS {GXP GYN} {GXN GYP} {MXP MYN} {MXN MYP} =VSS {XP XN} {OP ON} =VSS] \
  10 {} ]
# risers of the core, X side (the Y twin at 2 XMID - x; VBG, IB on the axis); each slice's five at COLRISE
array set CORERISE [list SXN 39.75 CKI 42.4 CKIB 46.0 MXP 46.8 MXN 50.0 CKR 66.8 OUT 67.6 WP 71.45 YP 69.55 XP 73.35 \
                         ZP 75.25 GXP 84.55 GXN 86.45 OP 94.7 TX 99.6 IB 100.4 VBG 100.4]
# supply straps, X side, mirrored: {x net top-channel}
set STRAPS {{10.8 VSS 9} {22.0 VDD 9} {33.2 VSS 8} {44.4 VDD 8} {55.6 VSS 8} {78.0 VDD 8} {89.2 VSS 8}}
set X0 -0.5; set X1 [expr {2 * $XMID + 0.5}]

# the risers: each net in more than one channel, spanning its lowest to its highest
for {set col 0} {$col < 18} {incr col} { foreach net $CN($col) off $COLRISE { set RX($net) [expr {$col * $SLICE_PITCH + $off}] } }
foreach net [array names CORERISE] { set RX($net) $CORERISE($net); set RX($TWIN($net)) [expr {2 * $XMID - $CORERISE($net)}] }
set RISERS {}
foreach net [array names CH] {
    if {$net in {VDD VSS} || [llength $CH($net)] < 2} continue
    if {![info exists RX($net)]} { die "no riser for $net (channels $CH($net))" }
    lappend RISERS [list $net $RX($net) [tcl::mathfunc::min {*}$CH($net)] [tcl::mathfunc::max {*}$CH($net)]]
}
set SR {}
foreach s $STRAPS { lassign $s x net top; lappend SR [list $net $x 0 $top] [list $net [expr {2 * $XMID - $x}] 0 $top] }
set all [concat $RISERS $SR]; set k 0
proc hw3 {net} { return [expr {($net in {VDD VSS} ? $::STRAP_W : $::RISER_W) / 2}] }   ;# half the metal3 width of a riser or strap
foreach s1 $all { lassign $s1 n1 x1 lo1 hi1
    foreach s2 [lrange $all [incr k] end] { lassign $s2 n2 x2 lo2 hi2
        if {abs($x1 - $x2) < [hw3 $n1] + [hw3 $n2] + 0.4 - 1e-6 && $lo1 <= $hi2 && $lo2 <= $hi1} { die "risers $n1 at $x1 and $n2 at $x2 too close" } } }
foreach m [lsearch -all -inline -index 4 $PINS m3] { lassign $m net ch x
    foreach s $all { lassign $s sn sx lo hi
        if {$sn ne $net && $ch <= $hi && abs($sx - $x) < [hw3 $sn] + $RISER_W / 2 + 0.3} { die "riser $sn at $sx meets the MIM pin $net at $x" } } }

# the tracks: a net's segment spans its pins in the channel and its riser (if it passes)
for {set ch 0} {$ch < $NCH} {incr ch} {
    set slot 0
    foreach e $TRACKS($ch) {
        if {$e eq "-"} { incr slot; continue }    ;# a free slot
        if {[string index $e 0] eq "="} {
            set n [expr {[string index $e end] eq "2" ? 2 : 1}]
            lappend RAILS($ch) [list [string range $e 1 3] [expr {$slot + ($n - 1) / 2.0}] $n]; incr slot $n; continue
        }
        set segs {}
        foreach key [array names PX "$ch,*"] {
            set net [lindex [split $key ,] 1]
            set hit 0; foreach g $e { if {[string match $g $net]} { set hit 1 } }
            if {!$hit || [info exists TRK($ch,$net)]} continue
            set xs $PX($key)
            if {[info exists RX($net)] && [llength $CH($net)] > 1} { lappend xs $RX($net) }
            set TRK($ch,$net) [list $slot [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]]
            lappend segs [lrange $TRK($ch,$net) 1 2]
        }
        set segs [lsort -real -index 0 $segs]; for {set i 1} {$i < [llength $segs]} {incr i} {
            if {[lindex $segs $i 0] - [lindex $segs [expr {$i-1}] 1] < $SEG_GAP - 1e-6} { die "channel $ch, track $slot: nets meet ($e)" }
        }
        incr slot
    }
    set NSLOT($ch) $slot
}
proc track_of {ch net} {    ;# a net's slot in a channel; VDD and VSS: their rail of two slots, else the first
    if {$net in {VDD VSS}} { foreach w {2 1} { foreach rl $::RAILS($ch) { lassign $rl n s ww; if {$n eq $net && $ww == $w} { return $s } } } }
    return [lindex $::TRK($ch,$net) 0]
}
foreach key [array names PX] {    ;# every pin and every riser's channel on a track
    lassign [split $key ,] ch net
    if {$net in {VDD VSS} ? ![info exists RAILS($ch)] || [lsearch -index 0 $RAILS($ch) $net] < 0 : ![info exists TRK($key)]} { die "no track for $net in channel $ch" }
}

foreach p $PINS {    ;# a stub from the row under a channel and one from the row over it, at one x: the lower one's track lower
    lassign $p net ch x dy layer r; if {$layer eq "m1" && $r == $ch - 1} { lappend UP($ch) [list $net $x] } }
foreach p $PINS {
    lassign $p net ch x dy layer r
    if {$layer ne "m1" || $r != $ch || ![info exists UP($ch)]} continue
    foreach u $UP($ch) { lassign $u n2 x2
        if {$n2 ne $net && abs($x2 - $x) < 0.4 && [track_of $ch $n2] >= [track_of $ch $net]} { die "channel $ch at x $x: $n2 from under meets $net from over" } }
}

# ---- heights: channel 0, row 0, channel 1, ... bottom up
set y 0
for {set r 0} {$r <= [llength $ROWS]} {incr r} {
    set CY($r) [expr {$y + $MARGIN}]; set y [expr {$y + 2*$MARGIN + $NSLOT($r) * $PITCH}]
    if {$r == [llength $ROWS]} break
    if {[lindex $ROWS $r 0] eq "mim"} { set y [expr {$y + $MIM_MARGIN - $MARGIN}] }
    set RY($r) $y; set y [expr {$y + $RH($r)}]
}
proc yslot {ch s} { return [expr {$::CY($ch) + ($s + 0.5) * $::PITCH}] }
proc ytrack {ch net} { return [yslot $ch [lindex $::TRK($ch,$net) 0]] }

# ---- draw: devices
foreach d $DEVS {
    lassign $d name type w l x r orient mir
    at $x $RY($r) $x $RY($r)
    switch $type {
        tap {    ;# p+ tap (psd), its licon row (psc), li, mcon row and a metal1 strip: {layer inset y0 y1}
            foreach {ly in a b} {psd 0 0.1 0.7 psc 0.2 0.315 0.485 li 0.1 0.25 0.55 viali 0.3 0.315 0.485 metal1 0.1 0.2 0.6} {
                rect $ly [expr {$x + $in}] [expr {$RY($r) + $a}] [expr {$x + $w - $in}] [expr {$RY($r) + $b}] }
            continue
        }
        mim { magic::gencell sky130::$MODEL($type) $name w $w l $l nx 1 ny 1 }
        rx - rh { magic::gencell sky130::$MODEL($type) $name w [expr {$type eq "rx" ? 0.35 : 1.41}] l $l nx 1 guard 1 full_metal 1 viagl 100 }
        default { magic::gencell sky130::$MODEL($type) $name w $w l $l nf 1 m 1 topc 0 botc 1 guard 1 full_metal 1 viagl 100 }
    }
    if {$orient eq "flip" || $mir eq "m"} {    ;# turned upside down or sideways (a Y twin) in place
        select cell $name; findbox; lassign [box values] x0 y0
        if {$orient eq "flip"} { upsidedown }
        if {$mir eq "m"} { sideways }
        findbox; move e [expr {$x0 - [lindex [box values] 0]}]; move n [expr {$y0 - [lindex [box values] 1]}]
    }
    if {$type eq "mim"} {    ;# the top plate down on metal4 past the bottom plate, then via3 to metal3
        set xc [mimx $x $w [expr {0.2 + $w/2}] $mir]; set yb $RY($r)
        rect metal4 [expr {$xc - 0.5}] [expr {$yb + 0.9}] [expr {$xc + 0.5}] [expr {$yb - 1.6}]
        sq via3 $xc [expr {$yb - 1.35}] $VIA3
        sq metal3 $xc [expr {$yb - 1.35}] $RISER_W
    }
}
select clear
# ---- n-wells over the pfet groups of each row; groups closer than NWELL_JOIN share one
set NWELL_JOIN 2.1     ;# nwell.2a 1.27 between wells, plus the 0.265 of each beyond its rings
set r 0
foreach rw $ROWS {
    set spans {}
    foreach grp [lindex $rw 2] {
        lassign $grp x devs
        if {[lindex $devs 0 1] ne "p"} continue
        set y1 $RY($r)
        foreach d $devs { lassign $d name type w l; set y1 [expr {max($y1, $RY($r) + 2*[half_h $type $w $l])}] }
        lappend spans [list $x [expr {$x + [gwidth $devs]}] $y1]
    }
    set merged {}
    foreach sp [lsort -real -index 0 $spans] { lassign $sp a b y1
        if {[llength $merged] && $a - [lindex $merged end 1] < $NWELL_JOIN} { lassign [lindex $merged end] ma mb my
            lset merged end [list $ma [expr {max($mb, $b)}] [expr {max($my, $y1)}]] } else { lappend merged $sp } }
    foreach sp $merged { lassign $sp a b y1; rect nwell [expr {$a - 0.265}] [expr {$RY($r) - 0.265}] [expr {$b + 0.265}] [expr {$y1 + 0.265}] }
    incr r
}
# ---- draw: rails and shields, tracks, stubs, risers, straps
foreach ch [array names RAILS] {
    foreach rl $RAILS($ch) { lassign $rl net s n
        set yc [yslot $ch $s]; set h [expr {($TRACK_W + ($n - 1) * $PITCH) / 2}]
        rect metal2 $X0 [expr {$yc - $h}] $X1 [expr {$yc + $h}] }
}
foreach key [array names TRK] { lassign [split $key ,] ch net; lassign $TRK($key) s x0 x1
    rect metal2 $x0 [expr {[yslot $ch $s] - $TRACK_W/2}] $x1 [expr {[yslot $ch $s] + $TRACK_W/2}] }
proc pin_y {ch net} { return [yslot $ch [track_of $ch $net]] }
foreach p $PINS {
    lassign $p net ch x dy layer r
    set yt [pin_y $ch $net]; set y0 [expr {$RY($r) + $dy}]
    if {$layer eq "m1"} {
        rect metal1 [expr {$x - $STUB_W/2}] $y0 [expr {$x + $STUB_W/2}] $yt
        rect metal1 [expr {$x - $VIA1/2}] [expr {$yt - 0.16}] [expr {$x + $VIA1/2}] [expr {$yt + 0.16}]
        sq via1 $x $yt $VIA1
    } else {
        rect metal3 [expr {$x - $RISER_W/2}] $y0 [expr {$x + $RISER_W/2}] [expr {$yt - $RISER_W/2}]
        sq via2 $x $yt $VIA2
    }
}
foreach rs $RISERS {
    lassign $rs net x lo hi; set ys {}
    foreach ch $CH($net) { lappend ys [ytrack $ch $net] }
    rect metal3 [expr {$x - $RISER_W/2}] [expr {[tcl::mathfunc::min {*}$ys] - $RISER_W/2}] \
                [expr {$x + $RISER_W/2}] [expr {[tcl::mathfunc::max {*}$ys] + $RISER_W/2}]
    foreach y $ys { sq via2 $x $y $VIA2 }
}
set NVIA 0
foreach s $SR {    ;# a strap: metal3 from its net's lowest rail to its highest, a via2 pair at each
    lassign $s net x lo hi; set ys {}
    for {set ch $lo} {$ch <= $hi} {incr ch} {
        if {![info exists RAILS($ch)]} continue
        foreach rl $RAILS($ch) { lassign $rl n sl w
            if {$n ne $net} continue
            set y [yslot $ch $sl]; lappend ys $y; set h [expr {$w == 2 ? 0.34 : 0.14}]
            rect via2 [expr {$x - 0.4}] [expr {$y - $h}] [expr {$x + 0.4}] [expr {$y + $h}]; incr NVIA } }
    rect metal3 [expr {$x - $STRAP_W/2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.45}] [expr {$x + $STRAP_W/2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.45}]
}

# ---- ports: each on its track in its lowest channel, at the track's left end; VDD and VSS on rails
set PORTS {CKI CKIB CKQ CKQB T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 SELXN SELYN OUT OUTB IB VDD VSS}
set i 0
foreach net $PORTS {
    if {$net in {VDD VSS}} { set ch [expr {$net eq "VSS" ? 0 : 5}]; set yt [pin_y $ch $net]; set x0 [expr {$X0 + 0.1}]
    } else { set ch [lindex [lsort -integer $CH($net)] 0]; set yt [ytrack $ch $net]; set x0 [lindex $TRK($ch,$net) 1] }
    at [expr {$x0 + 0.05}] [expr {$yt - 0.1}] [expr {$x0 + 0.25}] [expr {$yt + 0.1}]
    label $net c metal2; port make [incr i]
}

select top cell
lassign [box values] bx0 by0 bx1 by1
puts [format "pi: %d devices, %d channels, %d risers, %d straps with %d via2 groups; %.1f x %.1f um" [llength $DEVS] $NCH \
      [llength $RISERS] [llength $SR] $NVIA [expr {($bx1 - $bx0) / 200.0}] [expr {($by1 - $by0) / 200.0}]]
drc on; drc style drc(full); drc check; drc catchup
set nerr [drc list count total]
puts "pi: DRC errors (Magic, full rules): $nerr"
writeall force; gds write pi.gds
if {$nerr != 0} {
    foreach {why boxes} [drc listall why] { puts "DRC: $why ([llength $boxes]) at [lrange $boxes 0 1]" }
    exit 1
}
quit -noprompt
