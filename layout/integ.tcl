# mp: total width, length and fingers, as spice/integ.spice gives them
set mp_w 20
set mp_l 1.5
set mp_nf 2

set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir $root/build/layout
cd $root/build/layout
foreach f [glob -nocomplain *.mag] {file delete $f}
snap internal
drc off
load integ
box values 0 0 0 0

# lengths are in magic's internal unit of 5 nm; wires are drawn by their half-widths in that unit: metal1 26 (a
# diode's strap 23), metal2 30, metal3 40
proc um {v} {expr {int(round($v * 200.0))}}

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# cut, then each metal with its width and height; pads run along the track or spine they sit on
proc via {n x y} {
    set spec [dict get {
        1 {via1 52 52 m1 52 64 m2 64 52}
        2 {via2 56 56 m2 76 56 m3 80 80}
        3 {via3 64 64 m3 80 80 m4 80 80}} $n]
    foreach {layer w h} [concat [lrange $spec 3 end] [lrange $spec 0 2]] {
        rect $layer [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
    }
}

# one generator cell at the origin, and its pins in cell coordinates
# pattern lists stripe, gate, stripe, ... from left to right (a resistor: bottom, top); the guard ring is the body
proc dev {name type w l pattern body} {
    global pins bbox diode inner
    box values 0 0 0 0
    if {[string match *res* $type]} {
        magic::gencell sky130::$type $name l $l viagl 100
    } else {
        set nf [expr {([llength $pattern] - 1) / 2}]
        magic::gencell sky130::$type $name w $w l $l nf $nf topc 1 botc 0 viagl 100
    }
    set def [instance list celldef $name]
    select cell $name
    delete

    # each copy first lands on its own spot, as magic refuses a copy on top of another
    set spot_x [expr {[array size bbox] * [um 400]}]
    set spot_y [um -1000]
    box values $spot_x $spot_y $spot_x $spot_y
    getcell $def child 0 0
    identify $name
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set bbox($name) [list [expr {$x1 - $spot_x}] [expr {$y1 - $spot_y}] [expr {$x2 - $spot_x}] [expr {$y2 - $spot_y}]]
    writeall force $def

    set stripes {}
    set gates {}
    set layer ""
    set f [open $def.mag]
    foreach line [split [read $f] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^string FIXED_BBOX (\S+) (\S+)} $line -> corner_x corner_y]} continue
        if {![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} continue
        set c [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
        switch $layer {
            ndiffc - pdiffc {lappend stripes $c}
            polycont {lappend gates $c}
            xpolycontact {lappend stripes $c}
        }
    }
    close $f
    set stripes [lsort -integer -index 0 $stripes]
    set gates [lsort -integer -index 0 $gates]

    # the body pin is on the guard ring, 0.5 um above the cell's lower left corner
    set pins($name) [list [list b $corner_x [expr {$corner_y + [um 0.5]}] $body]]
    if {[string match *res* $type]} {
        set stripes [lsort -integer -index 1 $stripes]
        lappend pins($name) [list b {*}[lindex $stripes 0] [lindex $pattern 0]]
        lappend pins($name) [list t {*}[lindex $stripes 1] [lindex $pattern 1]]
        return
    }
    if {[llength $stripes] != ([llength $pattern] + 1) / 2 || [llength $gates] != [llength $pattern] / 2} {
        error "$name: [llength $stripes] stripes and [llength $gates] gates do not fit its pattern"
    }
    # a diode's drain joins its two gates over the stripe, and needs no track of its own; an end dummy's gate
    # joins its outer stripe in the same way
    set diode($name) {}
    set k 0
    foreach net $pattern {
        set j [expr {$k / 2}]
        if {$net in $inner} {
            incr k
            continue
        }
        set shorted [expr {[lindex $pattern [expr {$k - 1}]] eq $net && [lindex $pattern [expr {$k + 1}]] eq $net}]
        if {$k % 2 == 1 && $shorted && $k in [list 1 [expr {[llength $pattern] - 2}]]} {
            lassign [lindex $stripes [expr {$k == 1 ? 0 : $j + 1}]] xs ys
            lassign [lindex $gates $j] xg yg
            lappend diode($name) [list $xs $ys [expr {min($xs - 23, $xg)}] $yg [expr {max($xs + 23, $xg)}]]
        } elseif {$k % 2 == 1} {
            lappend pins($name) [list t {*}[lindex $gates $j] $net]
        } elseif {$shorted} {
            lappend diode($name) [concat [lindex $stripes $j] [lindex $gates [expr {$j - 1}]] [lindex $gates $j]]
        } else {
            lappend pins($name) [list b {*}[lindex $stripes $j] $net]
        }
        incr k
    }
}

# stripes of shared-source pairs: each unit is {gate drain gate}, an end dummy on each side is tied to the source
proc pairs {source units} {
    set p [list $source $source $source]
    foreach u $units {
        lassign $u g1 d g2
        lappend p $g1 $d $g2 $source
    }
    lappend p $source $source
}

# stripes of sinks on vss, drains listed from the outer end in; an end drain has one finger, each other two,
# and the outer end a dummy
proc sinks {drains gates} {
    set p [lrepeat 2 [lindex $drains 0]]
    set n [llength $drains]
    for {set i 0} {$i < $n} {incr i} {
        set d [lindex $drains $i]
        set g [dict get $gates $d]
        if {$i > 0} {lappend p $g}
        lappend p $d
        if {$i < $n - 1} {lappend p $g vss}
    }
    return $p
}

# a single-finger device between end dummies tied to its own terminals
proc single {s g d} {list $s $s $s $g $d $d $d}

# stripes of devices on one source, drains listed from the left: each end drain has one finger and a dummy
# beyond it, each other drain two fingers
proc drains {source drains gate} {
    set p [lrepeat 2 [lindex $drains 0]]
    set n [llength $drains]
    for {set i 0} {$i < $n} {incr i} {
        if {$i > 0} {lappend p $gate}
        lappend p [lindex $drains $i]
        if {$i < $n - 1} {lappend p $gate $source}
    }
    lappend p [lindex $drains end] [lindex $drains end]
}

# the mirror image of a unit sequence, each unit traded for its partner
proc mirrorswap {seq map} {
    set out {}
    foreach u [lreverse $seq] {lappend out [string map $map $u]}
    return $out
}

proc units {names table} {
    set out {}
    foreach n $names {lappend out [dict get $table $n]}
    return $out
}

set nlvt sky130_fd_pr__nfet_01v8_lvt
set plvt sky130_fd_pr__pfet_01v8_lvt
set swap {N1 N2 N2 N1 O1 O2 O2 O1 S1 S2 S2 S1 FA FB FB FA d1 d2 d2 d1 on1 on2 on2 on1}

# nets inside a series stack get no pin
set inner {mr1a mr1b mr1c mr2a mr2b mr2c}

# ota input pair: two actives, each one inp and one inn finger between end dummies, the second the mirror image of
# the first, so that both devices see the same ends and d1 and d2 each have two stripes beside a dummy; 9 um
# fingers keep the model bin of the 18 um device; a dummy beside a drain has its gate and far stripe on cs
dev ina $plvt 9 2 {cs cs d1 inp cs inn d2 cs cs} cs
dev inb $plvt 9 2 {cs cs d2 inn cs inp d1 cs cs} cs

# tail, squarer feeds and bias diode, one interdigitated row; two more tail fingers on the left end
set half {B B T B B FA}
dev tail $plvt 5 2 [concat {vdd vdd vdd ib cs ib} [lrange [pairs vdd [units [concat $half [mirrorswap $half $swap]] \
    {B {ib ib ib} T {ib cs ib} FA {ib spa ib} FB {ib spb ib}}]] 2 end]] vdd
dev mfc $plvt 5 4 [single vdd ib vnc] vdd

# squarer tail mirror: six fingers on cs left of the diode pair and five right of it
dev sqt $plvt 2.5 1 {vdd vdd vdd gsq cs gsq vdd gsq cs gsq vdd gsq cs gsq vdd gsq gsq gsq vdd gsq cs gsq vdd gsq cs gsq vdd gsq cs cs cs} vdd

# squarer pairs, 2 um fingers: MLA's four about MQA's one, the dummy beside sqd with gate and far stripe on spa;
# sqb is the mirror image of sqa
set squarer {spa spa spa inp vss inp spa inn sqd spa spa inp vss inp spa spa spa}
dev sqa $plvt 2 4 $squarer spa
dev sqb $plvt 2 4 [string map {spa spb inp inn inn inp} [lreverse $squarer]] spb
dev sqn $nlvt 0.75 1 [pairs vss [units {M D M} {M {sqd gsq sqd} D {sqd sqd sqd}}]] vsub

# nmos mirrors, five fingers a device: one half ends on on1 and d1, its mirror image on on2 and d2, so that
# each count is odd; the outer dummy is tied to on1 (on2), the inner end faces the replica stacks
set half [sinks {on1 on2 d2 d1 on1 d1} {on1 d1 d1 d1 on2 d2 d2 d2}]
dev mira $nlvt 0.63 1.5 $half vsub
dev mirb $nlvt 0.63 1.5 [string map $swap [lreverse $half]] vsub
dev rep $nlvt 0.45 1 {vss vss vss d1 mr1c d1 mr1b d1 mr1a d1 rn d2 mr2a d2 mr2b d2 mr2c d2 vss vss vss} vsub

# cascodes, dummies on the output nets
dev mk1 $nlvt 4 0.5 [pairs outp [lrepeat 5 {vnc on1 vnc}]] vsub
dev mk2 $nlvt 4 0.5 [pairs outn [lrepeat 5 {vnc on2 vnc}]] vsub
dev mrk $nlvt 4 0.5 [single rn vnc vpr] vsub
dev mfd $nlvt 0.5 20 [single vss vnc vnc] vsub

# output sources and the replica diode
set half {S1 S2 S2 S1 S1 S2 S2 S1 S1 S2}
dev ms $plvt 0.5 1.5 [pairs vdd [units [concat $half P [mirrorswap $half $swap]] \
    {S1 {vpo xp vpo} S2 {vpo xn vpo} P {vpr vpr vpr}}]] vdd
dev mc1 $plvt 1 1 [pairs outp [lrepeat 5 {sqd xp sqd}]] vdd
dev mc2 $plvt 1 1 [pairs outn [lrepeat 5 {sqd xn sqd}]] vdd

# cmfb pairs, one finger each as the schematic has them, the vcm devices between the outp and outn ones and the dx
# stripes at the outer ends; no dummy on dx, whose pole sets the common-mode loop's margin
dev c1 $plvt 24 2 {dx outp ta ta ta} ta
dev c2 $plvt 22.8 2 {ta ta ta vcm f} ta
dev c4 $plvt 22.8 2 {f vcm tb tb tb} tb
dev c3 $plvt 24 2 {tb tb tb outn dx} tb

# cmfb tails M6 and M7, 1 um fingers, one row whose ends are their single fingers; the diode M5 in a row of its
# own, one finger on the left beyond three pairs
dev ct $plvt 1 2 [drains vdd {ta tb ta tb ta tb ta tb} ibc] vdd
dev cd $plvt 1 2 [concat {ibc ibc ibc ibc} [lrange [pairs vdd [lrepeat 3 {ibc ibc ibc}]] 2 end]] vdd

# cmfb mirrors: M8 and M10 interdigitated, 1 um fingers; M9 and M11 in 16 um fingers, M11 with no dummy on
# vpo_c, whose load sets the common-mode loop's pole
dev cn $nlvt 1 3 [pairs vss [units {F E F F E F} {E {dx cd1 dx} F {dx f dx}}]] vsub
dev m9 $nlvt 16 0.5 [pairs cd1 {{dx dx dx}}] vsub
dev m11 $nlvt 16 0.5 {f f f dx vpo_c} vsub
# eleven replica fingers: the last ends on vpo_c, and the dummy beyond it is tied to vpo_c
dev m12 $plvt 0.5 1.5 [concat [lrange [pairs vdd [lrepeat 5 {vpo_c vpo_c vpo_c}]] 0 end-2] {vpo_c vpo_c vpo_c vpo_c}] vdd

# phase lead: MP in its own deep n-well, its fingers alternating source and drain from the outer end; R_par over
# the substrate
set mp {}
for {set f 0} {$f < $mp_nf} {incr f} {
    lappend mp [expr {$f % 2 ? "mp" : "vss"}] vp
}
lappend mp [expr {$mp_nf % 2 ? "mp" : "vss"}]
dev mp1 sky130_fd_pr__nfet_01v8 [expr {double($mp_w) / $mp_nf}] $mp_l $mp vss
dev mp2 sky130_fd_pr__nfet_01v8 [expr {double($mp_w) / $mp_nf}] $mp_l [string map {mp mn} [lreverse $mp]] vss
dev rp1 sky130_fd_pr__res_high_po_0p35 0.35 4.2 {vss mp} vsub
dev rp2 sky130_fd_pr__res_high_po_0p35 0.35 4.2 {vss mn} vsub

# the deep n-well's ring tap, 2 um left of the cell, is a pin on vdd
foreach m {mp1 mp2} {
    lassign $bbox($m) x1 y1
    lappend pins($m) [list b [expr {$x1 - [um 2]}] [expr {$y1 - [um 1.8]}] vdd]
}

# nets on one side of a row's cells: b the stripes and bodies, t the gates
proc nets {names side} {
    global pins
    set n {}
    foreach name $names {
        foreach p $pins($name) {
            if {[lindex $p 0] eq $side} {lappend n [lindex $p 3]}
        }
    }
    lsort -unique $n
}

# cells left to right, bottoms on y; returns the row's top
proc row {cells y} {
    global bbox origin
    set x 0
    set top $y
    foreach {name gap} $cells {
        incr x [um $gap]
        lassign $bbox($name) x1 y1 x2 y2
        set origin($name) [list [expr {$x - $x1}] [expr {$y - $y1}]]
        select cell $name
        move to $x $y
        select clear
        set top [expr {max($top, $y + $y2 - $y1)}]
        incr x [expr {$x2 - $x1}]
    }
    return $top
}

# rows from the bottom: cells with the gap before each (um), then the metal2 tracks of the channel below the row and
# of the channel above it, each from the row outwards; "-" leaves a track empty
# a pair's nets lie on either side of a supply, bias or empty track, with empty tracks beyond, and trade places
# from one channel to the next
set rows {
    {cells {mk1 0 mrk 2 mk2 2 mfd 2} below {- on1 vss on2 - outp vsub outn - vnc rn vpr} above {vnc}}
    {cells {mira 0 rep 1 mirb 1 sqn 2} below {- on2 vss on1 - d1 vsub d2 - rn gsq} above {- d2 - d1 - sqd}}
    {cells {ina 0 inb 2 sqa 2 sqb 2} below {- d2 vss d1 - spb cs spa - sqd} above {- spa cs spb - inp - inn}}
    {cells {cn 0 m9 2 m11 2} below {vss vsub cd1 f vpo_c} above {dx}}
    {cells {tail 0 mfc 2 sqt 2 mc1 2 mc2 2 m12 2} below {- xp vdd xn - spa cs spb - outn vnc outp - vpo_c} above {ib gsq sqd vpo_c}}
    {cells {ms 0} below {- xn vdd xp} above {vpo vpr}}
    {cells {c1 0 c2 2 c4 2 c3 2 ct 2 cd 2} below {vdd ta tb dx f ibc} above {- outp ibc outn - vcm}}
    {cells {mp1 3 rp1 6 rp2 2 mp2 6} below {vdd vsub - mp vss mn} above {- mn vp mp}}
}

# spines: one vertical metal3 line a net, in slots of 0.9 um from the left edge of the rows, near the middle of the
# net's pins; a pair two slots apart with empty slots between and beside; a net whose pins lie in one channel
# has none; outn and mn run right of the rows, where the capacitor's middle buses meet them
set slot [um 0.9]
set spines {
    outp 11 mp 13 rn 15 on1 17 on2 19 vsub 21 vcm 22 cs 23 d1 25 d2 27 vnc 29 f 30 vp 31 dx 32 vss 34 ib 37
    vpr 44 vpo 48 inp 54 inn 56 spa 60 spb 62 vdd 66 xp 68 xn 70 ibc 72 gsq 104 sqd 131 vpo_c 176
}
set pairs {on1 on2 d1 d2 xp xn spa spb inp inn outp outn mp mn}

# balancing metal, from the extraction, in um: the width of the metal2 bus that outn and mn get between the
# capacitor rows, and the length that a net's track runs on beyond its pair's end in the lowest channel that
# holds it
array set bus_width {outn 0.8 mn 1.3}
array set balance {on1 8 d2 10 xn 7 spb 16 mn 20}
set supplies {vdd vss vsub}

# every net with a pin on a side of a row has its track there, and no other
foreach r $rows {
    set names [dict keys [dict get $r cells]]
    foreach side {b t} key {below above} {
        set listed [lsort [lsearch -all -inline -not -exact [dict get $r $key] -]]
        if {$listed ne [nets $names $side]} {
            error "tracks $key $names: [join $listed] listed, [join [nets $names $side]] found"
        }
    }
}

set pitch [um 0.7]
set y 0
set above 0
foreach r $rows {
    set cells [dict get $r cells]
    # the mp row leaves room for the deep n-well's ring
    if {[string match mp* [lindex $cells 0]]} {incr y [um 4]}
    incr y [expr {$above + [um 2] + [llength [dict get $r below]] * $pitch}]
    lappend rowy $y
    set top [row $cells $y]
    lappend rowtop $top
    set above [expr {[llength [dict get $r above]] * $pitch}]
    set y [expr {$top + [um 1]}]
}

# deep n-wells, each with its n-well ring on vdd
proc grown {name d} {
    global bbox origin
    lassign $bbox($name) x1 y1 x2 y2
    lassign $origin($name) left bottom
    set d [um $d]
    list [expr {$x1 + $left - $d}] [expr {$y1 + $bottom - $d}] [expr {$x2 + $left + $d}] [expr {$y2 + $bottom + $d}]
}
# an n-well ring over the deep n-well's edge, tapped on its left side (n+ 0.82 um wide, contacts and li 0.34, metal1
# 0.52; the contacts end 0.15 um inside the n+, li and metal1 0.05 um inside it, 0.1 um beyond the contacts)
proc isolate {name} {
    rect nwell {*}[grown $name 3]
    box values {*}[grown $name 1]
    erase nwell
    lassign [grown $name 2] x1 y1 x2 y2
    rect nsd [expr {$x1 - 41}] $y1 [expr {$x1 + 41}] $y2
    rect nsc [expr {$x1 - 17}] [expr {$y1 + 30}] [expr {$x1 + 17}] [expr {$y2 - 30}]
    rect li [expr {$x1 - 17}] [expr {$y1 + 10}] [expr {$x1 + 17}] [expr {$y2 - 10}]
    rect mcon [expr {$x1 - 17}] [expr {$y1 + 30}] [expr {$x1 + 17}] [expr {$y2 - 30}]
    rect m1 [expr {$x1 - 26}] [expr {$y1 + 10}] [expr {$x1 + 26}] [expr {$y2 - 10}]
}
rect dnwell {*}[grown mp1 2.5]
rect dnwell {*}[grown mp2 2.5]
isolate mp1
isolate mp2

set xmax 0
foreach r $rows {
    foreach name [dict keys [dict get $r cells]] {
        set xmax [expr {max($xmax, [lindex [grown $name 0] 2])}]
    }
}
foreach {net k} $spines {set spinex($net) [expr {$k * $slot}]}
set spinex(mn) [expr {$xmax + [um 4]}]
set spinex(outn) [expr {$spinex(mn) + $slot}]

# the partner of each net of a pair
foreach {a b} $pairs {
    set partner($a) $b
    set partner($b) $a
}

# a channel: metal1 from each pin to its net's track, the track from its first pin or spine to its last, via2 onto
# the spine; both nets of a pair run the length of either, and a supply the channel's length
proc channel {names side edge order} {
    global pins origin spinex span pitch partner supplies balance balanced
    set dir [expr {$side eq "b" ? -1 : 1}]
    set nets {}
    set i 0
    foreach net $order {
        if {$net ne "-"} {
            lappend nets $net
            set ty($net) [expr {$edge + $dir * ([um 1] + $i * $pitch)}]
            set xlo($net) [expr {[info exists spinex($net)] ? $spinex($net) : 1 << 30}]
            set xhi($net) [expr {[info exists spinex($net)] ? $spinex($net) : -1 << 30}]
        }
        incr i
    }
    foreach name $names {
        lassign $origin($name) left bottom
        foreach p $pins($name) {
            lassign $p s x y net
            if {$s ne $side} continue
            set x [expr {$x + $left}]
            set y [expr {$y + $bottom}]
            set t $ty($net)
            rect m1 [expr {$x - 26}] [expr {min($y, $t)}] [expr {$x + 26}] [expr {max($y, $t)}]
            via 1 $x $t
            set xlo($net) [expr {min($xlo($net), $x)}]
            set xhi($net) [expr {max($xhi($net), $x)}]
        }
    }
    set first [tcl::mathfunc::min {*}[lmap net $nets {set xlo($net)}]]
    set last [tcl::mathfunc::max {*}[lmap net $nets {set xhi($net)}]]
    foreach net $nets {
        set lo $xlo($net)
        set hi $xhi($net)
        if {[info exists partner($net)] && $partner($net) in $nets} {
            set lo [expr {min($lo, $xlo($partner($net)))}]
            set hi [expr {max($hi, $xhi($partner($net)))}]
        }
        if {$net in $supplies} {
            set lo $first
            set hi $last
        }
        if {[info exists balance($net)] && ![info exists balanced($net)]} {
            set hi [expr {$hi + [um $balance($net)]}]
            set balanced($net) 1
        }
        set t $ty($net)
        rect m2 [expr {$lo - 40}] [expr {$t - 30}] [expr {$hi + 40}] [expr {$t + 30}]
        if {![info exists spinex($net)]} continue
        via 2 $spinex($net) $t
        if {[info exists span($net)]} {
            lassign $span($net) lo hi
            set span($net) [list [expr {min($lo, $t)}] [expr {max($hi, $t)}]]
        } else {
            set span($net) [list $t $t]
        }
    }
}
foreach name [array names diode] {
    lassign $origin($name) left bottom
    foreach d $diode($name) {
        lassign $d xs ys xl yg xr
        rect m1 [expr {$xl + $left}] [expr {$yg + $bottom - 23}] [expr {$xr + $left}] [expr {$yg + $bottom + 23}]
        rect m1 [expr {$xs + $left - 23}] [expr {$ys + $bottom}] [expr {$xs + $left + 23}] [expr {$yg + $bottom}]
    }
}

foreach r $rows y $rowy top $rowtop {
    set names [dict keys [dict get $r cells]]
    channel $names b $y [dict get $r below]
    channel $names t $top [dict get $r above]
}

# the spines of a pair span the same height, except outp and mp, which end at the capacitor's bottom buses, and
# outn and mn, which end at its middle ones
foreach {a b} {on1 on2 d1 d2 xp xn spa spb inp inn} {
    lassign $span($a) alo ahi
    lassign $span($b) blo bhi
    set span($a) [list [expr {min($alo, $blo)}] [expr {max($ahi, $bhi)}]]
    set span($b) $span($a)
}

# capacitor units in two rows, the sides alternating (A on outp and mp, B on outn and mn)
# A units reach the buses above the upper row and below the lower row, B units the buses between the rows
# the top plate's contact is a 1 um strip down the middle of the plate, so that little metal4 lies over it
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cunit w 24.85 l 24.85 ccov 4
set unit [instance list celldef cunit]
writeall force $unit
select cell cunit
delete

# a unit's metal3 spans 26.71 um, 13.355 each side of its origin, and its plate ends 12.625 um above and below it
set column_pitch [um 28.5]
set row_pitch [um 33.25]
set first_column [expr {$xmax + [um 2] - 7 * $column_pitch - [um 13.355]}]
set lower_row [expr {[lindex $rowtop end] + [llength [dict get [lindex $rows end] above]] * $pitch + [um 21]}]
set upper_row [expr {$lower_row + $row_pitch}]
set middle [expr {$lower_row + $row_pitch / 2}]
set top_edge [expr {$upper_row + [um 12.625]}]
set bottom_edge [expr {$lower_row - [um 12.625]}]

# bus y ranges: outp and mp above and below the array, outn and mn between the rows
set bus(outp) [list [list [expr {$top_edge + [um 3.5]}] [expr {$top_edge + [um 4.5]}]] [list [expr {$bottom_edge - [um 4.5]}] [expr {$bottom_edge - [um 3.5]}]]]
set bus(mp) [list [list [expr {$top_edge + [um 1.5]}] [expr {$top_edge + [um 2.5]}]] [list [expr {$bottom_edge - [um 2.5]}] [expr {$bottom_edge - [um 1.5]}]]]
set bus(outn) [list [list [expr {$middle + [um 1]}] [expr {$middle + [um 2]}]]]
set bus(mn) [list [list [expr {$middle - [um 2]}] [expr {$middle - [um 1]}]]]

# outn and mn get a metal2 bus each between the rows, which no unit reaches, for the outer pair's second bus and
# join; the rows' metal lies 3.7 um each side of the middle
set extra(outn) [list [expr {$middle + [um 2.4]}] [expr {$middle + [um 2.4] + [um $bus_width(outn)]}]]
set extra(mn) [list [expr {$middle - [um 2.4] - [um $bus_width(mn)]}] [expr {$middle - [um 2.4]}]]

proc stub {layer x1 x2 y1 y2} {rect $layer $x1 [expr {min($y1, $y2)}] $x2 [expr {max($y1, $y2)}]}

# from each unit a metal3 stub off the bottom plate's edge (5 to 7 um right of the origin) and a metal4 stub off
# the top plate's contact strip (centred 0.73 um left of it), each to the near or far edge of its bus
for {set c 0} {$c < 8} {incr c} {
    set x [expr {$first_column + $c * $column_pitch}]
    foreach y [list $upper_row $lower_row] a [list [expr {$c % 2 == 0}] [expr {$c % 2 == 1}]] {
        box values $x $y $x $y
        getcell $unit child 0 0
        set up [expr {$y == $upper_row ? $a : !$a}]
        set dir [expr {$up ? 1 : -1}]
        if {$a} {
            set far [expr {$y == $upper_row ? 1 : 0}]
            set plate_end [lindex $bus(mp) [expr {1 - $far}] $far]
            set top_end [lindex $bus(outp) [expr {1 - $far}] $far]
        } else {
            set plate_end [lindex $bus(mn) 0 [expr {$up}]]
            set top_end [lindex $bus(outn) 0 [expr {$up}]]
        }
        stub m3 [expr {$x + [um 5]}] [expr {$x + [um 7]}] [expr {$y + $dir * [um 12.3]}] $plate_end
        stub m4 [expr {$x - [um 1.73]}] [expr {$x + [um 0.27]}] [expr {$y + $dir * [um 12]}] $top_end
    }
}

# buses: the outer pairs joined left of the array, the middle ones out to their spines on the right
set array_left [expr {$first_column - [um 13.355]}]
set array_right [expr {$first_column + 7 * $column_pitch + [um 13.355]}]
foreach {net layer left} [list outp m4 [expr {$array_left - [um 6]}] mp m3 [expr {$array_left - [um 4]}]] {
    foreach b $bus($net) {rect $layer $left [lindex $b 0] $array_right [lindex $b 1]}
    rect $layer $left [lindex $bus($net) 1 0] [expr {$left + [um 1]}] [lindex $bus($net) 0 1]
}
foreach {net layer} {outn m4 mn m3} {
    rect $layer $array_left [lindex $bus($net) 0 0] [expr {$spinex($net) + 40}] [lindex $bus($net) 0 1]
    rect m2 $array_left [lindex $extra($net) 0] [expr {$spinex($net) + 40}] [lindex $extra($net) 1]
    via 2 $spinex($net) [expr {([lindex $extra($net) 0] + [lindex $extra($net) 1]) / 2}]
}
set span(outp) [list [lindex $span(outp) 0] [expr {([lindex $bus(outp) 1 0] + [lindex $bus(outp) 1 1]) / 2}]]
via 3 $spinex(outp) [lindex $span(outp) 1]
set span(mp) [list [lindex $span(mp) 0] [expr {([lindex $bus(mp) 1 0] + [lindex $bus(mp) 1 1]) / 2}]]
set span(mn) [list [lindex $span(mn) 0] [expr {([lindex $bus(mn) 0 0] + [lindex $bus(mn) 0 1]) / 2}]]
set span(outn) [list [lindex $span(outn) 0] [expr {([lindex $extra(outn) 0] + [lindex $extra(outn) 1]) / 2}]]
via 3 $spinex(outn) [expr {([lindex $bus(outn) 0 0] + [lindex $bus(outn) 0 1]) / 2}]

# spines, 0.4 um wide
foreach n [array names span] {
    lassign $span($n) lo hi
    set hi [expr {max($hi, $lo + [um 1])}]
    rect m3 [expr {$spinex($n) - 40}] [expr {$lo - 40}] [expr {$spinex($n) + 40}] [expr {$hi + 40}]
}

# ports, labelled on their spines
foreach n {vdd vss vsub inp inn outp outn ib ibc vcm vp vpo_c vpo} {
    lassign $span($n) lo hi
    box values [expr {$spinex($n) - 40}] [expr {$lo - 40}] [expr {$spinex($n) + 40}] [expr {$lo + 40}]
    label $n c m3
    port make
}

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "integ: %.2f x %.2f um" [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
save integ
gds write integ.gds
quit -noprompt
