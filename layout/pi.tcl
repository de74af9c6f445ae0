# pi.tcl -- layout of the phase interpolator `pi` of xschem/pi.sch with its CMOS output buffer (SKY130).
#
# Every device comes from the kit's generators (magic::gencell, explicit parameters, nf 1), each MOS
# and resistor in its own tap ring, DEV_GAP from its neighbour's, with a stub from the ring to VSS
# (VDD for a pfet); one n-well covers neighbouring pfets. The wiring is
# drawn by the procedures below, one rule for the whole block: each row of devices has a channel
# under it (gates, a resistor's lower head, the MIM plates) and one over it (sources, drains, taps,
# a resistor's upper head); a pin is a metal1 stub from its device to its net's metal2 track in
# that channel (nets that do not overlap in x share a track, packed from the left); a net in more
# than one channel has one metal3 riser through them, at the free column nearest its pins.
#
# Floorplan (um, x right, y up; the bottom-left device ring at 0 0), rows bottom up:
#
#   +--------------------------------------------------------------------------------------+
#   | MIMs   CDXP CGXP CGXN CDXN CCP CLP  CBG  CLN CCN CDYP CGYP CGYN CDYN  (mirrored X / Y) |
#   | res    RFP    RGXP RGXN  RBT RLP | RLN RBB  RGYP RGYN    RFN   (segments of <= 10 um)  |
#   | pfet   MBX TG(X) buffer P chain + MCKP   |   buffer N chain + MCKN TG(Y) MBY           |
#   | nfet   MBX TG(X) buffer P chain + MCKP  MX1X MX1 MX2 MX2X MREF MY1X MY1 MY2 MY2X ... MBY |
#   | ===== p-tap guard strip on VSS, full width, between the buffers and the unit row ===== |
#   | unit   dummy | MU x3 (W 2 L 0.25), MSX, MSY of unit 16 14 .. 2 1 3 .. 15 | dummy        |
#   | pfet   MRX   | the register of the same column (5 pfets)                  | MRY          |
#   | nfet   MRX   | the register of the same column (5 nfets)                  | MRY          |
#   +--------------------------------------------------------------------------------------+
#   x 0 .. about 202 (18 columns of SLICE_PITCH); the size is printed at the end of a run.
#
# The 16 unit slices (register, three unit current devices, the X and Y switches) are drawn by one
# procedure at a pitch of SLICE_PITCH; the thermometer order puts unit 1 at the centre and each
# next unit alternately right and left of those before it, so that the centroid of every code's
# units stays at the centre; a dummy slice of unit devices (every terminal on VSS) closes each end
# of the unit row, so that every unit sees a neighbour on both sides. TX and TY, the X and Y
# quadrant muxes, coupling caps and gate resistors are drawn alike, X on the left, Y mirrored on
# the right. Every port of the pi is labelled on its metal2 track in the top cell.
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
set PWR_SLOTS 2        ;# VDD and VSS tracks take two slots: 0.8 um wide
set SEG_GAP 0.60       ;# two nets on one track: their ends this far apart (met2.2, via pads)
set RISER_W 0.40       ;# metal3 riser: met3.1 0.3, holds a 0.28 via2 with 0.025 (met3.4)
set RISER_PITCH 0.80   ;# riser columns: 0.4 + 0.4 space (met3.2 0.3)
set MARGIN 0.70        ;# a device's ring or well to the nearest track of its channel
set MIM_GAP 1.50       ;# MIM plates apart: capm to the next plate's metal3 1.34 (capm.11) less the 0.2 of m3 beyond
set MIM_MARGIN 2.20    ;# under a MIM row: capm 1.34 (capm.11) from the nearest riser end or via3 pad
set DEV_GAP 0.50       ;# between two devices' tap rings: 0.33 of tap to tap (diff 0.27) + ring widths; wells merge
set STUB_W 0.23        ;# metal1 stub: the width of a generated source, drain or gate strip
set VIA1 0.26          ;# via1 with its metal (via.1a + 2 * via.4a)
set VIA2 0.28          ;# via2 with its metal (via2.1a + 2 * via2.4)
set VIA3 0.32          ;# via3 with its metal (via3.1 + 2 * via3.4)
set SLICE_PITCH 11.20  ;# unit row 10.7 um of rings and gaps; registers 10.4 um
set POWER {VDD VSS}

proc um {v} { return [format "%.3fum" $v] }
proc iu {v} { return [expr {round($v * 200)}] }   ;# internal units of 0.005 um
proc at {x0 y0 x1 y1} { box values [iu $x0] [iu $y0] [iu $x1] [iu $y1] }
proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} { set t $x0; set x0 $x1; set x1 $t }
    if {$y0 > $y1} { set t $y0; set y0 $y1; set y1 $t }
    at $x0 $y0 $x1 $y1
    paint $layer
}
proc sq {layer x y s} { rect $layer [expr {$x-$s/2}] [expr {$y-$s/2}] [expr {$x+$s/2}] [expr {$y+$s/2}] }

# ---- devices: {name type w l pin1 pin2 pin3}
#   MOS (n, nl = lvt, p): pin1 source (left strip), pin2 gate, pin3 drain (right strip)
#   resistor (rx = xhigh_po_0p35, rh = high_po_1p41): pin1 upper head, pin3 lower head
#   mim (cap_mim_m3_1, w x l): pin1 top plate (metal4), pin3 bottom plate (metal3)
# Each MOS and resistor has its own tap ring (VSS; an n-tap on VDD for a pfet), DEV_GAP from the next,
# and a stub from the ring's left side to the ring's net; a group is devices side by side.
array set MODEL {n sky130_fd_pr__nfet_01v8 nl sky130_fd_pr__nfet_01v8_lvt p sky130_fd_pr__pfet_01v8
                 rx sky130_fd_pr__res_xhigh_po_0p35 rh sky130_fd_pr__res_high_po_1p41 mim sky130_fd_pr__cap_mim_m3_1}
# half sizes of a generated cell's fixed box
proc half_w {type w l} {
    switch $type { tap { return [expr {$w / 2}] } rx { return 0.74 } rh { return 1.27 } mim { return [expr {($w + 1.86) / 2}] }
                   default { return [expr {$l / 2 + 0.715}] } }
}
proc half_h {type w l} {
    switch $type { tap { return 0.4 } n - nl { return [expr {$w / 2 + 0.63}] } p { return [expr {$w / 2 + 0.655}] }
                   mim { return [expr {$l / 2 + 0.2}] } default { return [expr {$l / 2 + 2.645}] } }
}

set ROWS {}            ;# each {type groups}, bottom up; a group is {x0 devices}
set DEVS {}
set PINS {}            ;# {net channel x dy layer}: dy from its row's base; layer m1 or m3
proc row {type groups} { global ROWS; lappend ROWS [list $type $groups] }

# ---- the unit slice: register (rows 0 and 1), unit current devices and switches (row 2)
proc reg_devs {pfx t dy dx} {
    set n [list [list "${pfx}MN1" n 0.5 0.15 VSS $t ${pfx}_mn] [list "${pfx}MN2" n 0.5 0.15 ${pfx}_mn CKRB ${pfx}_M] \
                 [list "${pfx}SN1" n 0.5 0.15 VSS ${pfx}_M ${pfx}_sn] [list "${pfx}SN2" n 0.5 0.15 ${pfx}_sn CKR $dy] \
                 [list "${pfx}IN" n 0.5 0.15 VSS $dy $dx]]
    set p [list [list "${pfx}MP1" p 1.0 0.15 VDD $t ${pfx}_mp] [list "${pfx}MP2" p 1.0 0.15 ${pfx}_mp CKR ${pfx}_M] \
                 [list "${pfx}SP1" p 1.0 0.15 VDD ${pfx}_M ${pfx}_sp] [list "${pfx}SP2" p 1.0 0.15 ${pfx}_sp CKRB $dy] \
                 [list "${pfx}IP" p 1.0 0.15 VDD $dy $dx]]
    return [list $n $p]
}
proc unit_devs {j} {
    if {$j eq "dummy"} {
        set d {}
        foreach k {a b c} { lappend d [list "DU${k}_[incr ::NDUM]" n 2 0.25 VSS VSS VSS] }
        foreach k {x y} { lappend d [list "DS${k}_[incr ::NDUM]" n 0.7 0.15 VSS VSS VSS] }
        return $d
    }
    return [list [list "MU${j}a" n 2 0.25 VSS IB C$j] [list "MU${j}b" n 2 0.25 VSS IB C$j] \
                 [list "MU${j}c" n 2 0.25 VSS IB C$j] [list "MSX$j" n 0.7 0.15 C$j DX$j TX] \
                 [list "MSY$j" n 0.7 0.15 C$j DY$j TY]]
}
set NDUM 0
set ORDER {16 14 12 10 8 6 4 2 1 3 5 7 9 11 13 15}
set gN {}; set gP {}; set gU {}
set col 0
foreach j [concat X $ORDER Y] {
    set x [expr {$col * $SLICE_PITCH}]
    switch $j {
        X { lassign [reg_devs MRX SELXN SXN1 SX] n p; set u [unit_devs dummy] }
        Y { lassign [reg_devs MRY SELYN SYN1 SY] n p; set u [unit_devs dummy] }
        default { lassign [reg_devs MR$j T$j DY$j DX$j] n p; set u [unit_devs $j] }
    }
    lappend gN [list $x $n]; lappend gP [list $x $p]; lappend gU [list [expr {$x - 0.15}] $u]
    incr col
}
row n $gN
row p $gP
row n $gU
# the unit row's upper channel in a fixed order: a free slot on each side of TX and TY, so that
# neither has a track beside it (54 and 50 fF of wire against 60 and 55 with C between them)
set SLOT_ORDER(5) {VSS - TX - C* - TY}
# the registers' gate channels (0 under the nfet row, 2 under the pfet row): CKR and CKRB two
# free slots apart, so that the two clocks, which switch against each other, do not load each
# other's driver through a track beside them (40 fF from CKR to CKRB with the tracks adjacent)
set SLOT_ORDER(0) {CKR - - CKRB}
set SLOT_ORDER(2) {CKR - - CKRB}
set XMID [expr {(17 * $SLICE_PITCH + 10.4) / 2}]
set GUARD [list [list -0.5 [list [list GUARD tap [expr {17 * $SLICE_PITCH + 11.4}] 0 VSS - VSS]]]]
row tap $GUARD     ;# a p-tap strip on VSS between the unit current devices and the rest
proc gwidth {devs} {    ;# a group's width: its devices' boxes and the gaps after them
    set x 0
    foreach d $devs { lassign $d name type w l; set x [expr {$x + 2*[half_w $type $w $l] + $::DEV_GAP}] }
    return [expr {$x - $::DEV_GAP}]
}
proc place_at {d devs} { return [list [expr {$::XMID + $d - [gwidth $devs]}] $devs] }
# The Y side is the X side's mirror image: X <-> Y with P <-> N (MX1, on ON from GXP and TX, mirrors
# MY2, on OP from GYN and TY), the device order reversed and each MOS's source and drain strips
# exchanged, so that every pin of the Y side lies where the X side's twin pin lies, mirrored.
array set TWIN {TX TY OP ON GXP GYN GXN GYP MXP MYN MXN MYP XP XN YP YN ZP ZN WP WN OUT OUTB
                CKR CKRB SX SY SXN SYN CKI CKQB CKIB CKQ VBG VBG VDD VDD VSS VSS IB IB}
foreach {a b} [array get TWIN] { set TWIN($b) $a }
proc twin {devs nmap} {
    set out {}
    foreach d $devs {
        lassign $d name type w l p1 p2 p3
        foreach v {p1 p2 p3} {
            set n [set $v]
            set $v [expr {[info exists ::TWIN($n)] ? $::TWIN($n) : [string map $nmap $n]}]
        }
        if {$type in {n nl p}} { set t $p1; set p1 $p3; set p3 $t }
        set out [linsert $out 0 [list [string map $nmap $name] $type $w $l $p1 $p2 $p3]]
    }
    return $out
}
proc mirrored {d devs nmap} {    ;# {group at XMID - d} and its twin at XMID + d
    set tw [twin $devs $nmap]
    return [list [list [expr {$::XMID - $d}] $devs] [place_at $d $tw]]
}

# ---- the pairs, the reference, the quadrant muxes, select buffers, output buffer chains and clock
# buffers: one row of nfets (the pairs in the middle) and one of pfets over it. A device wider than
# 8 um is drawn as parallel parts of at most 5 um (LVS merges them), so that no row is taller than
# the pairs.
proc parts {d} {
    lassign $d name type w l p1 p2 p3
    if {$w <= 8} { return [list $d] }
    set n [expr {int(ceil($w / 5.0))}]
    set out {}
    for {set k 1} {$k <= $n} {incr k} { lappend out [list $name$k $type [expr {double($w) / $n}] $l $p1 $p2 $p3] }
    return $out
}
proc tg {t} {    ;# the X mux, t n|p
    if {$t eq "n"} { set g0 SXN; set g1 SX } else { set g0 SX; set g1 SXN }
    set w [expr {$t eq "n" ? 1.5 : 3.0}]
    return [list [list MTXP0$t $t $w 0.15 CKI $g0 MXP] [list MTXP1$t $t $w 0.15 CKIB $g1 MXP] \
                 [list MTXN0$t $t $w 0.15 CKIB $g0 MXN] [list MTXN1$t $t $w 0.15 CKI $g1 MXN]]
}
proc chain {t} {  ;# the P chain, t n|p: XP -> YP -> ZP -> WP -> OUT, WP -> CKR
    set r [expr {$t eq "n" ? "VSS" : "VDD"}]
    set f [expr {$t eq "n" ? 1 : 2}]
    set z [string toupper $t]
    set out {}
    foreach d [list [list MO1P$z $t [expr {4*$f}] 0.15 $r XP YP] [list MO2P$z $t [expr {3*$f}] 0.15 $r YP ZP] \
                    [list MO3P$z $t [expr {4*$f}] 0.15 $r ZP WP] [list MO4P$z $t [expr {10*$f}] 0.15 $r WP OUT] \
                    [list MCKP$z $t [expr {4.5*$f}] 0.15 $r WP CKR]] { lappend out {*}[parts $d] }
    return $out
}
proc mb {t} {
    set r [expr {$t eq "n" ? "VSS" : "VDD"}]
    return [list [list MBX$t $t [expr {$t eq "n" ? 1.0 : 2.0}] 0.15 $r SX SXN]]
}
set pX {{MX1X nl 4 0.15 OP GXP OP} {MX1 nl 8 0.15 ON GXP TX} {MX2 nl 8 0.15 TX GXN OP} {MX2X nl 4 0.15 ON GXN ON}}
set ref {{MREFa n 2 0.25 VSS IB IB} {MREFb n 2 0.25 IB IB VSS}}
row n [concat [mirrored 62 [mb n] {X Y}] [mirrored 52 [tg n] {TXP TYN TXN TYP}] [mirrored 36 [chain n] {PN NN PP NP KP KN}] \
              [mirrored 16 $pX {X1 Y2 X2 Y1}] [list [place_at [expr {[gwidth $ref] / 2}] $ref]]]
row p [concat [mirrored 62 [mb p] {X Y}] [mirrored 52 [tg p] {TXP TYN TXN TYP}] [mirrored 36 [chain p] {PN NN PP NP KP KN}]]

# ---- resistors: gate bias (RG), VBG divider (RBT, RBB), loads (RL), buffer feedback (RF); one longer
# than 10 um is drawn as equal segments in series (LVS merges them), so that the row stays low; RF is
# five equal 9 um resistors in parallel (m = 5 in the schematic)
proc res {name type l top bot} {
    set n [expr {int(ceil($l / 10.0))}]
    set out {}; set a $top
    for {set k 1} {$k <= $n} {incr k} {
        set b [expr {$k == $n ? $bot : "${name}_$k"}]
        lappend out [expr {$k % 2 ? [list $name$k $type 0 [expr {double($l) / $n}] $a - $b] : [list $name$k $type 0 [expr {double($l) / $n}] $b - $a]}]
        set a $b
    }
    return $out
}
row r [concat [mirrored 26 [res RGXP rx 27 VBG GXP] {XP YN}] [mirrored 19 [res RGXN rx 27 VBG GXN] {XN YP}] \
              [mirrored 46 [concat [res RFPa rx 9 YP XP] [res RFPb rx 9 YP XP] [res RFPc rx 9 YP XP] [res RFPd rx 9 YP XP] [res RFPe rx 9 YP XP]] {P N}] [mirrored 4.5 [res RLP rh 10 VDD OP] {P N}] \
              [list [list [expr {$XMID - 10}] [res RBT rx 4.5 VDD VBG]] [list [expr {$XMID + 7}] [res RBB rx 12 VBG VSS]]]]

# ---- MIMs (top plate first): coupling CG, divider CD, bias CBG, loads CL, buffer coupling CC
set mims {{CDXP 3 GXP VSS} {CGXP 3.5 GXP MXP} {CGXN 3.5 GXN MXN} {CDXN 3 GXN VSS} {CCP 8.5 XP OP} {CLP 10 OP VSS}
          {CBG 8 VBG VSS} {CLN 10 ON VSS} {CCN 8.5 XN ON} {CDYP 3 GYP VSS} {CGYP 3.5 GYP MYP} {CGYN 3.5 GYN MYN} {CDYN 3 GYN VSS}}
set total 0
foreach m $mims { set total [expr {$total + [lindex $m 1] + 1.86 + $MIM_GAP}] }
set g {}
foreach m $mims { lassign $m name s top bot; lappend g [list $name mim $s $s $top - $bot] }
row mim [list [list [expr {$XMID - ($total - $MIM_GAP) / 2}] $g]]

# ---- pins of every device, by row: channel 2r under row r, 2r+1 over it
set r 0
foreach rw $ROWS {
    lassign $rw rtype groups
    foreach grp $groups {
        lassign $grp x devs
        foreach d $devs {
            lassign $d name type w l p1 p2 p3
            set b [expr {$type eq "p" ? "VDD" : "VSS"}]
            set hw [half_w $type $w $l]; set hh [half_h $type $w $l]
            set cx [expr {$x + $hw}]
            lappend DEVS [list $name $type $w $l $x $r $b]
            switch $type {
                mim {
                    lappend PINS [list $p1 [expr {2*$r}] [expr {$x + 0.2 + $w/2}] -1.35 m3] \
                                 [list $p3 [expr {2*$r}] [expr {$x + $w + 1.86 - 0.3}] 0.2 m3]
                }
                tap {    ;# stubs every 10 um from its metal1 strip to the VSS track over it
                    for {set t 1.0} {$t < $w} {set t [expr {$t + 10}]} {
                        lappend PINS [list VSS [expr {2*$r+1}] [expr {$x + $t}] 0.5 m1] }
                }
                rx - rh {
                    lappend PINS [list $p1 [expr {2*$r+1}] $cx [expr {$hh + $l/2 + 1.5}] m1] \
                                 [list $p3 [expr {2*$r}] $cx [expr {$hh - $l/2 - 1.5}] m1]
                    lappend PINS [list $b [expr {2*$r+1}] $x [expr {2*$hh - 0.2}] m1]
                }
                default {
                    set sd [expr {$l/2 + 0.145}]
                    lappend PINS [list $p1 [expr {2*$r+1}] [expr {$cx - $sd}] [expr {2*$hh - 0.6}] m1] \
                                 [list $p3 [expr {2*$r+1}] [expr {$cx + $sd}] [expr {2*$hh - 0.6}] m1] \
                                 [list $p2 [expr {2*$r}] $cx 0.55 m1]
                    lappend PINS [list $b [expr {2*$r+1}] $x [expr {2*$hh - 0.2}] m1]
                }
            }
            set x [expr {$x + 2*$hw + ($type eq "mim" ? $MIM_GAP : $DEV_GAP)}]
        }
    }
    set RH($r) 0
    foreach grp $groups { foreach d [lindex $grp 1] {
        lassign $d name type w l
        set RH($r) [expr {max($RH($r), 2*[half_h $type $w $l])}]
    } }
    incr r
}
set NCH [expr {2 * [llength $ROWS]}]

# ---- risers: a net in more than one channel gets a metal3 column through them
foreach p $PINS {
    lassign $p net ch x
    lappend NX($net) $x
    if {![info exists CH($net)] || [lsearch $CH($net) $ch] < 0} { lappend CH($net) $ch }
}
set M3 {}   ;# placed metal3 columns {x chlo chhi}
foreach p $PINS { lassign $p net ch x dy layer; if {$layer eq "m3"} { lappend M3 [list $x $ch $ch] } }
set order {}
foreach net [array names CH] {
    if {[llength $CH($net)] < 2} continue
    set xs [lsort -real $NX($net)]
    lappend order [list $net [expr {[tcl::mathfunc::max {*}$CH($net)] - [tcl::mathfunc::min {*}$CH($net)]}] \
                        [expr {[lindex $xs end] - [lindex $xs 0]}]]
}
set order [lsort -real -index 2 [lsort -integer -index 1 $order]]
set order [lsort -integer -index 1 $order]
proc free {x lo hi} {
    global M3 RISER_PITCH
    foreach m $M3 { lassign $m mx mlo mhi
        if {abs($mx - $x) < $RISER_PITCH - 1e-6 && $lo <= $mhi && $mlo <= $hi} { return 0 } }
    return 1
}
proc span {net} { return [list [tcl::mathfunc::min {*}$::CH($net)] [tcl::mathfunc::max {*}$::CH($net)]] }
foreach o $order {    ;# a net and its twin of the other side take mirrored columns
    set net [lindex $o 0]
    if {[info exists RX($net)]} continue
    lassign [span $net] lo hi
    set tw [expr {[info exists TWIN($net)] && $TWIN($net) ne $net && [info exists CH($TWIN($net))]
                  && [llength $CH($TWIN($net))] > 1 ? $TWIN($net) : ""}]
    set xs $NX($net); set mean [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2}]
    set c0 [expr {round($mean / $RISER_PITCH)}]
    for {set k 0} {$k < 400} {incr k} {
        set x [expr {($c0 + (($k % 2) ? -($k+1)/2 : $k/2)) * $RISER_PITCH}]
        if {![free $x $lo $hi]} continue
        if {$tw eq ""} break
        lassign [span $tw] tlo thi
        set xt [expr {2 * $XMID - $x}]
        if {abs($xt - $x) >= $RISER_PITCH && [free $xt $tlo $thi]} break
    }
    set RX($net) $x
    lappend M3 [list $x $lo $hi]
    if {$tw ne ""} { set RX($tw) $xt; lappend M3 [list $xt $tlo $thi] }
}

# ---- tracks: in each channel, each net's span of pins (and riser), packed from the left
for {set ch 0} {$ch < $NCH} {incr ch} {
    set spans {}
    foreach p $PINS { lassign $p net c x; if {$c == $ch} { lappend SX($ch,$net) $x } }
    foreach key [array names SX "$ch,*"] {
        set net [lindex [split $key ,] 1]
        set xs $SX($key)
        if {[info exists RX($net)]} { lappend xs $RX($net) }
        lappend spans [list $net [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]]
    }
    set spans [lsort -real -index 1 $spans]
    set ends {}     ;# per slot, the right end of its last segment
    if {[info exists SLOT_ORDER($ch)]} {    ;# fixed slots first ("-" a free one)
        set rest {}
        foreach s $spans {
            set hit 0
            foreach g $SLOT_ORDER($ch) { if {[string match $g [lindex $s 0]]} { set hit 1 } }
            if {!$hit} { lappend rest $s }
        }
        foreach g $SLOT_ORDER($ch) {
            set t [llength $ends]
            if {$g eq "-"} { lappend ends 1e9; continue }
            set n [expr {[lsearch $POWER $g] >= 0 ? $PWR_SLOTS : 1}]
            foreach s $spans {
                lassign $s net x0 x1
                if {[string match $g $net]} { set TRK($ch,$net) [list [expr {$t + ($n - 1) / 2.0}] $x0 $x1 $n] }
            }
            for {set u 0} {$u < $n} {incr u} { lappend ends 1e9 }
        }
        set spans $rest
    }
    set slots [llength $ends]
    foreach s [concat [lsearch -all -inline -regexp $spans {^(VDD|VSS) }] [lsearch -all -inline -regexp -not $spans {^(VDD|VSS) }]] {
        lassign $s net x0 x1
        set n [expr {[lsearch $POWER $net] >= 0 ? $PWR_SLOTS : 1}]
        for {set t 0} {$t <= $slots} {incr t} {
            set ok 1
            for {set u $t} {$u < $t + $n} {incr u} { if {$u < [llength $ends] && [lindex $ends $u] > $x0 - $SEG_GAP} { set ok 0 } }
            if {$ok} break
        }
        for {set u $t} {$u < $t + $n} {incr u} {
            while {[llength $ends] <= $u} { lappend ends -1e9 }
            lset ends $u $x1
        }
        set slots [llength $ends]
        set TRK($ch,$net) [list [expr {$t + ($n - 1) / 2.0}] $x0 $x1 $n]
    }
    set NSLOT($ch) [llength $ends]
}

# ---- heights: channel, row, channel, ... bottom up
set y 0
set r 0
foreach rw $ROWS {
    foreach ch [list [expr {2*$r}]] {
        set CY($ch) [expr {$y + $MARGIN}]
        set y [expr {$y + 2*$MARGIN + $NSLOT($ch) * $PITCH}]
    }
    if {[lindex $rw 0] eq "mim"} { set y [expr {$y + $MIM_MARGIN - $MARGIN}] }
    set RY($r) $y
    set y [expr {$y + $RH($r)}]
    set ch [expr {2*$r + 1}]
    set CY($ch) [expr {$y + $MARGIN}]
    set y [expr {$y + 2*$MARGIN + $NSLOT($ch) * $PITCH}]
    incr r
}
set YTOP $y
proc ytrack {ch net} {
    global CY TRK PITCH
    return [expr {$CY($ch) + ([lindex $TRK($ch,$net) 0] + 0.5) * $PITCH}]
}

# ---- draw: devices
foreach d $DEVS {
    lassign $d name type w l x r b
    at $x $RY($r) $x $RY($r)
    switch $type {
        tap {    ;# p+ tap (psd), its licon row (psc), li, mcon row and a metal1 strip
            set x1 [expr {$x + $w}]; set y $RY($r)
            rect psd $x [expr {$y + 0.1}] $x1 [expr {$y + 0.7}]
            rect psc [expr {$x + 0.2}] [expr {$y + 0.315}] [expr {$x1 - 0.2}] [expr {$y + 0.485}]
            rect li [expr {$x + 0.1}] [expr {$y + 0.25}] [expr {$x1 - 0.1}] [expr {$y + 0.55}]
            rect viali [expr {$x + 0.3}] [expr {$y + 0.315}] [expr {$x1 - 0.3}] [expr {$y + 0.485}]
            rect metal1 [expr {$x + 0.1}] [expr {$y + 0.2}] [expr {$x1 - 0.1}] [expr {$y + 0.6}]
            continue
        }
        mim { magic::gencell sky130::$MODEL($type) $name w $w l $l nx 1 ny 1 }
        rx  { magic::gencell sky130::$MODEL($type) $name w 0.35 l $l nx 1 guard 1 full_metal 1 viagl 100 }
        rh  { magic::gencell sky130::$MODEL($type) $name w 1.41 l $l nx 1 guard 1 full_metal 1 viagl 100 }
        default { magic::gencell sky130::$MODEL($type) $name w $w l $l nf 1 m 1 topc 0 botc 1 guard 1 full_metal 1 viagl 100 }
    }
    if {$type eq "mim"} {    ;# the top plate down on metal4 past the bottom plate, then via3 to metal3
        set xc [expr {$x + 0.2 + $w/2}]; set yb $RY($r)
        rect metal4 [expr {$xc - 0.5}] [expr {$yb + 0.9}] [expr {$xc + 0.5}] [expr {$yb - 1.6}]
        sq via3 $xc [expr {$yb - 1.35}] $VIA3
        sq metal3 $xc [expr {$yb - 1.35}] $RISER_W
    }
}
# ---- n-wells over the pfet groups of each row; groups closer than NWELL_JOIN share one
set NWELL_JOIN 2.1     ;# nwell.2a 1.27 between wells, plus the 0.265 of each beyond its rings
set r 0
foreach rw $ROWS {
    set spans {}
    foreach grp [lindex $rw 1] {
        lassign $grp x devs
        if {[lindex $devs 0 1] ne "p"} continue
        set y1 $RY($r)
        foreach d $devs { lassign $d name type w l; set y1 [expr {max($y1, $RY($r) + 2*[half_h $type $w $l])}] }
        lappend spans [list $x [expr {$x + [gwidth $devs]}] $y1]
    }
    set merged {}
    foreach sp [lsort -real -index 0 $spans] {
        lassign $sp a b y1
        if {[llength $merged] && $a - [lindex $merged end 1] < $NWELL_JOIN} {
            lassign [lindex $merged end] ma mb my
            lset merged end [list $ma [expr {max($mb, $b)}] [expr {max($my, $y1)}]]
        } else { lappend merged $sp }
    }
    foreach sp $merged {
        lassign $sp a b y1
        rect nwell [expr {$a - 0.265}] [expr {$RY($r) - 0.265}] [expr {$b + 0.265}] [expr {$y1 + 0.265}]
    }
    incr r
}
# ---- draw: tracks, stubs, risers
foreach key [array names TRK] {
    lassign [split $key ,] ch net
    lassign $TRK($key) slot x0 x1 n
    set yt [ytrack $ch $net]
    rect metal2 $x0 [expr {$yt - ($TRACK_W + ($n-1)*$PITCH)/2}] $x1 [expr {$yt + ($TRACK_W + ($n-1)*$PITCH)/2}]
}
foreach p $PINS {
    lassign $p net ch x dy layer
    set r [expr {$ch / 2}]
    set y0 [expr {$RY($r) + $dy}]
    set yt [ytrack $ch $net]
    if {$layer eq "m1"} {
        rect metal1 [expr {$x - $STUB_W/2}] $y0 [expr {$x + $STUB_W/2}] $yt
        rect metal1 [expr {$x - $VIA1/2}] [expr {$yt - 0.16}] [expr {$x + $VIA1/2}] [expr {$yt + 0.16}]
        sq via1 $x $yt $VIA1
    } else {
        rect metal3 [expr {$x - $RISER_W/2}] $y0 [expr {$x + $RISER_W/2}] [expr {$yt - $RISER_W/2}]
        sq via2 $x $yt $VIA2
    }
}
foreach net [array names RX] {
    set ys {}
    foreach ch $CH($net) { lappend ys [ytrack $ch $net] }
    set x $RX($net)
    rect metal3 [expr {$x - $RISER_W/2}] [expr {[tcl::mathfunc::min {*}$ys] - $RISER_W/2}] \
                [expr {$x + $RISER_W/2}] [expr {[tcl::mathfunc::max {*}$ys] + $RISER_W/2}]
    foreach y $ys { sq via2 $x $y $VIA2 }
}

# ---- ports: each on its lowest track, at the track's left end, in the top cell
set PORTS {CKI CKIB CKQ CKQB T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 SELXN SELYN OUT OUTB IB VDD VSS}
set i 0
foreach net $PORTS {
    set ch [lindex [lsort -integer $CH($net)] 0]
    lassign $TRK($ch,$net) slot x0 x1
    set yt [ytrack $ch $net]
    at [expr {$x0 + 0.05}] [expr {$yt - 0.1}] [expr {$x0 + 0.25}] [expr {$yt + 0.1}]
    label $net c metal2
    port make [incr i]
}

select top cell
lassign [box values] bx0 by0 bx1 by1
puts [format "pi: %d devices, %d channels, %d risers; %.1f x %.1f um" [llength $DEVS] $NCH [array size RX] \
      [expr {($bx1 - $bx0) / 200.0}] [expr {($by1 - $by0) / 200.0}]]
drc on
drc style drc(full)
drc check
drc catchup
set nerr [drc list count total]
puts "pi: DRC errors (Magic, full rules): $nerr"
writeall force
gds write pi.gds
if {$nerr != 0} {
    foreach {why boxes} [drc listall why] { puts "DRC: $why ([llength $boxes]) at [lrange $boxes 0 1]" }
    exit 1
}
quit -noprompt
