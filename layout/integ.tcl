# mp: total width, length and fingers, as spice/integ.spice gives them
set mp_w 29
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

# lengths are in magic's internal unit of 5 nm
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
    set ox [expr {[array size bbox] * [um 400]}]
    set oy [um -1000]
    box values $ox $oy $ox $oy
    getcell $def child 0 0
    identify $name
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set bbox($name) [list [expr {$x1 - $ox}] [expr {$y1 - $oy}] [expr {$x2 - $ox}] [expr {$y2 - $oy}]]
    writeall force $def

    set sd {}
    set gates {}
    set layer ""
    set f [open $def.mag]
    foreach line [split [read $f] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^string FIXED_BBOX (\S+) (\S+)} $line -> gx gy]} continue
        if {![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} continue
        set c [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
        switch $layer {
            ndiffc - pdiffc {lappend sd $c}
            polycont {lappend gates $c}
            xpolycontact {lappend sd $c}
        }
    }
    close $f
    set sd [lsort -integer -index 0 $sd]
    set gates [lsort -integer -index 0 $gates]

    set pins($name) [list [list b $gx [expr {$gy + [um 0.5]}] $body]]
    if {[string match *res* $type]} {
        set sd [lsort -integer -index 1 $sd]
        lappend pins($name) [list b {*}[lindex $sd 0] [lindex $pattern 0]]
        lappend pins($name) [list t {*}[lindex $sd 1] [lindex $pattern 1]]
        return
    }
    if {[llength $sd] != ([llength $pattern] + 1) / 2 || [llength $gates] != [llength $pattern] / 2} {
        error "$name: [llength $sd] stripes and [llength $gates] gates do not fit its pattern"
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
            lassign [lindex $sd [expr {$k == 1 ? 0 : $j + 1}]] xs ys
            lassign [lindex $gates $j] xg yg
            lappend diode($name) [list $xs $ys [expr {min($xs - 23, $xg)}] $yg [expr {max($xs + 23, $xg)}]]
        } elseif {$k % 2 == 1} {
            lappend pins($name) [list t {*}[lindex $gates $j] $net]
        } elseif {$shorted} {
            lappend diode($name) [concat [lindex $sd $j] [lindex $gates [expr {$j - 1}]] [lindex $gates $j]]
        } else {
            lappend pins($name) [list b {*}[lindex $sd $j] $net]
        }
        incr k
    }
}

# stripes of shared-source pairs: each unit is {gate drain gate}, an end dummy on each side is tied to the source
proc pairs {src units} {
    set p [list $src $src $src]
    foreach u $units {
        lassign $u g1 d g2
        lappend p $g1 $d $g2 $src
    }
    lappend p $src $src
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
dev mira $nlvt 0.42 1 $half vsub
dev mirb $nlvt 0.42 1 [string map $swap [lreverse $half]] vsub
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

# cmfb pairs, one finger each as the schematic has them, the vcm devices in the middle of the row and the dx
# stripes at its ends; no dummy on dx, whose pole sets the common-mode loop's margin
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

# track of each net in a channel, and the count; a spare track after one net of each matched pair
proc tracks {names side} {
    set i 0
    set t {}
    foreach net [nets $names $side] {
        dict set t $net $i
        incr i [expr {$net in {d1 on1 xp} ? 2 : 1}]
    }
    list $t $i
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

# rows from the bottom: cells with the gap before each, in um
set rows {
    {mk1 0 mrk 2 mk2 2 mfd 2}
    {mira 0 rep 1 mirb 1 sqn 2}
    {ina 0 inb 2 sqa 2 sqb 2}
    {cn 0 m9 2 m11 2}
    {tail 0 mfc 2 sqt 2 mc1 2 mc2 2 m12 2}
    {ms 0}
    {c1 0 c2 2 c4 2 c3 2 ct 2 cd 2}
    {mp1 3 rp1 6 rp2 2 mp2 6}
}
set pitch [um 0.7]
set y 0
set above 0
foreach r $rows {
    set names [dict keys $r]
    if {[string match mp* [lindex $names 0]]} {incr y [um 4]}
    incr y [expr {$above + [um 2] + [lindex [tracks $names b] 1] * $pitch}]
    lappend rowy $y
    set top [row $r $y]
    lappend rowtop $top
    set above [expr {[lindex [tracks $names t] 1] * $pitch}]
    set y [expr {$top + [um 1]}]
}

# deep n-wells, each with its n-well ring on vdd
proc grown {name d} {
    global bbox origin
    lassign $bbox($name) x1 y1 x2 y2
    lassign $origin($name) ox oy
    set d [um $d]
    list [expr {$x1 + $ox - $d}] [expr {$y1 + $oy - $d}] [expr {$x2 + $ox + $d}] [expr {$y2 + $oy + $d}]
}
# an n-well ring over the deep n-well's edge, tapped on its left side
proc isolate {name} {
    rect nwell {*}[grown $name 3]
    box values {*}[grown $name 1]
    erase nwell
    lassign [grown $name 2] x1 y1 x2 y2
    rect nsd [expr {$x1 - 41}] $y1 [expr {$x1 + 41}] $y2
    rect nsc [expr {$x1 - 17}] [expr {$y1 + 30}] [expr {$x1 + 17}] [expr {$y2 - 30}]
    rect li [expr {$x1 - 17}] [expr {$y1 + 20}] [expr {$x1 + 17}] [expr {$y2 - 20}]
    rect mcon [expr {$x1 - 17}] [expr {$y1 + 30}] [expr {$x1 + 17}] [expr {$y2 - 30}]
    rect m1 [expr {$x1 - 26}] [expr {$y1 + 20}] [expr {$x1 + 26}] [expr {$y2 - 20}]
}
rect dnwell {*}[grown mp1 2.5]
rect dnwell {*}[grown mp2 2.5]
isolate mp1
isolate mp2

# spines: one vertical metal3 line a net, over the rows near the middle of its pins, so that tracks stay short
# the capacitor's middle buses meet theirs right of the rows
set xmax 0
foreach r $rows {
    foreach name [dict keys $r] {
        lassign [grown $name 0] x1 y1 x2
        set xmax [expr {max($xmax, $x2)}]
        lassign $origin($name) ox
        foreach p $pins($name) {lappend pinx([lindex $p 3]) [expr {[lindex $p 1] + $ox}]}
    }
}
set slot [um 0.9]
set spinex(mn) [expr {$xmax + [um 4]}]
set spinex(outn) [expr {$spinex(mn) + $slot}]
set order {}
foreach n [array names pinx] {
    if {$n in {mn outn}} continue
    set xs [lsort -integer $pinx($n)]
    lappend order [list $n [lindex $xs [expr {[llength $xs] / 2}]]]
}
foreach nx [lsort -integer -index 1 $order] {
    lassign $nx n x
    set k [expr {round(double($x) / $slot)}]
    set d 0
    while {[info exists taken([expr {$k + $d}])]} {set d [expr {$d > 0 ? -$d : 1 - $d}]}
    set taken([expr {$k + $d}]) $n
    set spinex($n) [expr {($k + $d) * $slot}]
}
set order [concat [lmap nx $order {lindex $nx 0}] mn outn]

# channels: a metal2 track a net above and below each row, metal1 from each pin, via2 onto the spine
proc channel {names side edge} {
    global pins origin spinex span pitch
    lassign [tracks $names $side] index
    set nets [dict keys $index]
    set dir [expr {$side eq "b" ? -1 : 1}]
    foreach net $nets {
        set ty($net) [expr {$edge + $dir * ([um 1] + [dict get $index $net] * $pitch)}]
        set xlo($net) $spinex($net)
        set xhi($net) $spinex($net)
    }
    foreach name $names {
        lassign $origin($name) ox oy
        foreach p $pins($name) {
            lassign $p s x y net
            if {$s ne $side} continue
            set x [expr {$x + $ox}]
            set y [expr {$y + $oy}]
            set t $ty($net)
            rect m1 [expr {$x - 26}] [expr {min($y, $t)}] [expr {$x + 26}] [expr {max($y, $t)}]
            via 1 $x $t
            set xlo($net) [expr {min($xlo($net), $x)}]
            set xhi($net) [expr {max($xhi($net), $x)}]
        }
    }
    foreach net $nets {
        set t $ty($net)
        rect m2 [expr {$xlo($net) - 40}] [expr {$t - 30}] [expr {$xhi($net) + 40}] [expr {$t + 30}]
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
    lassign $origin($name) ox oy
    foreach d $diode($name) {
        lassign $d xs ys xl yg xr
        rect m1 [expr {$xl + $ox}] [expr {$yg + $oy - 23}] [expr {$xr + $ox}] [expr {$yg + $oy + 23}]
        rect m1 [expr {$xs + $ox - 23}] [expr {$ys + $oy}] [expr {$xs + $ox + 23}] [expr {$yg + $oy}]
    }
}

foreach r $rows y $rowy top $rowtop {
    channel [dict keys $r] b $y
    channel [dict keys $r] t $top
}

# capacitor units in two rows, the sides alternating (A on outp and mp, B on outn and mn)
# A units reach the buses above the top row and below the bottom row, B units the buses between the rows
# the top plate's contact is a 1 um strip down the middle of the plate, so that little metal4 lies over it
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cunit w 24.85 l 24.85 ccov 4
set cdef [instance list celldef cunit]
writeall force $cdef
select cell cunit
delete
set cpx [um 28.5]
set cpy [um 33.25]
set ax0 [expr {$xmax + [um 2] - 7 * $cpx - [um 13.355]}]
set cy2 [expr {[lindex $rowtop end] + [llength [nets [dict keys [lindex $rows end]] t]] * $pitch + [um 21]}]
set cy1 [expr {$cy2 + $cpy}]
set ymid [expr {$cy2 + $cpy / 2}]
set ytop [expr {$cy1 + [um 12.625]}]
set ybot [expr {$cy2 - [um 12.625]}]

# bus y ranges, and where each side's stubs end in them
set bus(outp) [list [list [expr {$ytop + [um 3.5]}] [expr {$ytop + [um 4.5]}]] [list [expr {$ybot - [um 4.5]}] [expr {$ybot - [um 3.5]}]]]
set bus(mp) [list [list [expr {$ytop + [um 1.5]}] [expr {$ytop + [um 2.5]}]] [list [expr {$ybot - [um 2.5]}] [expr {$ybot - [um 1.5]}]]]
set bus(outn) [list [list [expr {$ymid + [um 1]}] [expr {$ymid + [um 2]}]]]
set bus(mn) [list [list [expr {$ymid - [um 2]}] [expr {$ymid - [um 1]}]]]

proc stub {layer x1 x2 y1 y2} {rect $layer $x1 [expr {min($y1, $y2)}] $x2 [expr {max($y1, $y2)}]}

for {set c 0} {$c < 8} {incr c} {
    set cx [expr {$ax0 + $c * $cpx}]
    foreach cy [list $cy1 $cy2] a [list [expr {$c % 2 == 0}] [expr {$c % 2 == 1}]] {
        box values $cx $cy $cx $cy
        getcell $cdef child 0 0
        set up [expr {$cy == $cy1 ? $a : !$a}]
        set dir [expr {$up ? 1 : -1}]
        if {$a} {
            set far [expr {$cy == $cy1 ? 1 : 0}]
            set e3 [lindex $bus(mp) [expr {1 - $far}] $far]
            set e4 [lindex $bus(outp) [expr {1 - $far}] $far]
        } else {
            set e3 [lindex $bus(mn) 0 [expr {$up}]]
            set e4 [lindex $bus(outn) 0 [expr {$up}]]
        }
        stub m3 [expr {$cx + [um 5]}] [expr {$cx + [um 7]}] [expr {$cy + $dir * [um 12.3]}] $e3
        stub m4 [expr {$cx - [um 1.73]}] [expr {$cx + [um 0.27]}] [expr {$cy + $dir * [um 12]}] $e4
    }
}

# buses: the outer pairs joined left of the array, the middle ones out to their spines on the right
set axl [expr {$ax0 - [um 13.355]}]
set axr [expr {$ax0 + 7 * $cpx + [um 13.355]}]
foreach {net layer xl xr} [list outp m4 [expr {$axl - [um 6]}] $axr mp m3 [expr {$axl - [um 4]}] $axr] {
    foreach b $bus($net) {rect $layer $xl [lindex $b 0] $xr [lindex $b 1]}
    rect $layer $xl [lindex $bus($net) 1 0] [expr {$xl + [um 1]}] [lindex $bus($net) 0 1]
}
foreach {net layer} {outn m4 mn m3} {
    rect $layer $axl [lindex $bus($net) 0 0] [expr {$spinex($net) + 40}] [lindex $bus($net) 0 1]
}
set span(outp) [list [lindex $span(outp) 0] [expr {([lindex $bus(outp) 1 0] + [lindex $bus(outp) 1 1]) / 2}]]
via 3 $spinex(outp) [lindex $span(outp) 1]
set span(mp) [list [lindex $span(mp) 0] [expr {([lindex $bus(mp) 1 0] + [lindex $bus(mp) 1 1]) / 2}]]
set span(mn) [list [lindex $span(mn) 0] [expr {([lindex $bus(mn) 0 0] + [lindex $bus(mn) 0 1]) / 2}]]
set span(outn) [list [lindex $span(outn) 0] [expr {([lindex $bus(outn) 0 0] + [lindex $bus(outn) 0 1]) / 2}]]
via 3 $spinex(outn) [lindex $span(outn) 1]

foreach n $order {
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
