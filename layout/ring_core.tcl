# device sizes from the netlists, read when the script runs; w is the total over nf fingers
proc read_sizes {paths} {
    set size {}
    foreach path $paths {
        set file [open $path]
        set text [read $file]
        close $file
        foreach line [split $text \n] {
            set line [lindex [split $line \$] 0]
            if {![regexp -nocase {^\s*(x\S+)\s} $line -> dev]} continue
            set params [dict create nf 1]
            foreach {-> key value} [regexp -all -inline -nocase {\s(w|l|nf)\s*=\s*(\S+)} $line] {
                set key [string tolower $key]
                if {$key eq "nf" ? ![string is integer -strict $value] || $value < 1 : ![string is double -strict $value] || $value <= 0} {
                    error "$path: $dev has $key=$value, which the drawing cannot take"
                }
                dict set params $key $value
            }
            if {[dict exists $params w] && [dict exists $params l]} {dict set size [string tolower $dev] $params}
        }
    }
    return $size
}
set spice [file join [file dirname [file dirname [file normalize [info script]]]] spice]
set size [read_sizes [list [file join $spice ring_stage.sp] [file join $spice tap_conv.sp]]]

# drain gate source of each device; the converter's b half is the a half mirrored
set nets {
    xinp    {OUTN INP  TAIL}
    xinn    {OUTP INN  TAIL}
    xloadp  {OUTP OUTP VRAIL}
    xloadn  {OUTN OUTN VRAIL}
    xcrossp {OUTP OUTN VRAIL}
    xcrossn {OUTN OUTP VRAIL}
    xtail   {TAIL VBN  VSS}
    xhold   {OUTP HOLD TAIL}
    xholdd  {OUTN VSS  TAIL}

    xpa1    {MIR  G1   TAIL}
    xpa2    {OUT  G2   TAIL}
    xma1    {MIR  MIR  VDD}
    xma2    {OUT  MIR  VDD}
    xta     {TAIL VBC  VSS}
    xia1    {MID  OUT  VSS}
    xia2    {MID  OUT  VDD}
    xia3    {TAP  MID  VSS}
    xia4    {TAP  MID  VDD}
}

foreach dev [concat [dict keys $nets] {xpb1 xpb2 xmb1 xmb2 xtb xib1 xib2 xib3 xib4}] {
    if {![dict exists $size $dev]} {error "$dev is missing from the netlists"}
}

set order {0 7 1 6 2 5 3 4}
set taps {0 2 4 6}
set holds {0 HOLD0 2 HOLD1 4 HOLD2}

# drawing rules in um
set gate_row 0.4
set row_pitch 0.6
set track_row 0.45
set track_pitch 0.6
set strip_gap 0.5
set strip_space 0.6
set spine_pitch 0.7
set channel_pitch 0.8
set link_pitch 1.0

proc g {v} {expr {round($v * 200.0) / 200.0}}

proc rect {layer x1 y1 x2 y2} {
    box values [g [expr {min($x1, $x2)}]]um [g [expr {min($y1, $y2)}]]um \
        [g [expr {max($x1, $x2)}]]um [g [expr {max($y1, $y2)}]]um
    paint $layer
}

proc sq {layer x y a {b ""}} {
    if {$b eq ""} {set b $a}
    rect $layer [expr {$x - $a / 2.0}] [expr {$y - $b / 2.0}] \
        [expr {$x + $a / 2.0}] [expr {$y + $b / 2.0}]
}

proc via1 {x y} {sq m1 $x $y 0.32; sq m2 $x $y 0.32; sq v1 $x $y 0.26}
proc via2 {x y} {sq m2 $x $y 0.37; sq m3 $x $y 0.37; sq v2 $x $y 0.28}
proc via3 {x y} {sq m3 $x $y 0.38; sq m4 $x $y 0.38; sq v3 $x $y 0.32}

proc place {cell x y {orient ""}} {
    box values 0 0 0 0
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [g $x]um [g $y]um
    } else {
        getcell $cell $orient child 0 0 parent [g $x]um [g $y]um
    }
}

proc label_on {name layer x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    label $name c $layer
    port make
}

# finger pitch as the generator draws it: with several fingers it stretches a gate
# shorter than 0.185 um, and it rounds half a gate up to the 5 nm grid
proc pitch {l nf} {
    set half [expr {$nf > 1 && $l < 0.185 ? 0.0925 : $l / 2.0}]
    return [expr {2 * [g [expr {$half + 0.0024}]] + 0.29}]
}

proc finger {dev} {
    set s [dict get $::size $dev]
    set wf [expr {[dict get $s w] / double([dict get $s nf])}]
    if {abs([g $wf] - $wf) > 1e-6} {error "$dev: finger width $wf is off the 5 nm grid"}
    return [list $wf [expr {double([dict get $s l])}] [dict get $s nf]]
}

# two devices with equal fingers, interleaved abba around a shared source
proc interleave {a b} {
    set nf [lindex [finger $a] 2]
    if {[finger $a] ne [finger $b]} {error "$a and $b must have equal sizes"}
    set fingers {}
    if {$nf % 2} {lappend fingers $a $b; set nf [expr {$nf - 1}]; set unit [list $b $a $a $b]} \
    else {set unit [list $a $b $b $a]}
    for {set i 0} {$i < $nf / 2} {incr i} {set fingers [concat $fingers $unit]}
    return $fingers
}

# two devices side by side, mirrored about the axis
proc mirrored {a b} {
    if {[finger $a] ne [finger $b]} {error "$a and $b must have equal sizes"}
    set nf [lindex [finger $a] 2]
    return [concat [lrepeat $nf $a] [lrepeat $nf $b]]
}

# diffusion nets left to right
proc diffusion {fingers} {
    foreach first {0 2} {
        set left [lindex [dict get $::nets [lindex $fingers 0]] $first]
        set walk [list $left]
        foreach dev $fingers {
            lassign [dict get $::nets $dev] d gate s
            if {$left eq $d} {set left $s} elseif {$left eq $s} {set left $d} else {set walk {}; break}
            lappend walk $left
        }
        if {[llength $walk]} {return $walk}
    }
    error "no shared diffusion order for $fingers"
}

# a strip is one generator call; gates go to rows on side +1 (top) or -1 (bottom),
# sources and drains to one m2 track each on the other side. A dummy finger is
# poly over field just off the diffusion end, so it adds no device and no load.
proc strip {name model fingers rows side {dummy VSS}} {
    set dev [lindex [lsearch -all -inline -not $fingers dummy] 0]
    lassign [finger $dev] w l
    foreach f $fingers {
        if {$f ne "dummy" && [lrange [finger $f] 0 1] ne [list $w $l]} {error "$name: $f differs from $dev"}
    }
    set real [lsearch -all -inline -not $fingers dummy]
    set nf [llength $real]
    set dx [pitch $l $nf]
    set sd [diffusion $real]
    set sources {}
    foreach f $real {lappend sources [lindex [dict get $::nets $f] 2]}
    set drains [lsort -unique [lmap net $sd {expr {$net in $sources ? [continue] : $net}}]]
    set tracks [concat [lrange $drains 0 0] [lsort -unique $sources] [lrange $drains 1 end]]
    set below [expr {$w / 2.0 + $::track_row + ([llength $tracks] - 1) * $::track_pitch + 0.2}]
    set above [expr {$w / 2.0 + $::gate_row + ([llength [dict keys $rows]] - 1) * $::row_pitch + 0.2}]
    set gates {}
    foreach f $fingers {lappend gates [expr {$f eq "dummy" ? $dummy : [lindex [dict get $::nets $f] 1]}]}
    set half [expr {($nf * $dx + 0.29) / 2.0 + ([string match pfet* $model] ? 0.18 : 0)}]
    if {"dummy" in $fingers} {
        set reach [expr {($dx - 0.29) / 2.0 + 0.29 + 0.075 + $l / 2.0}]
        set half [expr {max($half, ($nf - 1) * $dx / 2.0 + $reach + max($l / 2.0, 0.135))}]
    }
    return [dict create name $name model $model w $w l $l fingers $fingers nf $nf dx $dx sd $sd \
        tracks $tracks gates $gates rows $rows side $side half $half \
        low [expr {$side > 0 ? $below : $above}] high [expr {$side > 0 ? $above : $below}]]
}

proc y_key {y} {format %.3f [g $y]}

# strips side by side, their diffusion edges on the track side lined up at edge;
# rows and tracks map nets to their gate row and track. The gate bars and tracks
# are returned as pieces, keyed by layer, net and y, and drawn once for the cell.
proc draw_row {strips xs edge dir gate_rows track_rows pieces} {
    set wide 0
    foreach s $strips {set wide [expr {max($wide, [dict get $s w])}]}
    set parent [cellname list self]
    foreach s $strips cx $xs {
        dict with s {}
        set side $dir
        set cy [expr {$edge + $side * $w / 2.0}]

        # devices from the kit's generator, in a cell of their own
        load $name -silent
        set p [sky130::sky130_fd_pr__${model}_defaults]
        dict set p w $w
        dict set p l $l
        dict set p nf $nf
        foreach {key value} {guard 0 topc 0 botc 0 min_allc 0 viagate 0} {dict set p $key $value}

        # metal1 only over the contact ends on the track side: full columns of
        # drain and source metal beside each other load the outputs
        dict set p viasrc [lindex {-1 +1} [expr {$side > 0}]]
        dict set p viadrn [dict get $p viasrc]
        sky130::sky130_fd_pr__${model}_draw $p
        select top cell
        set width [expr {([lindex [box values] 2] - [lindex [box values] 0]) * 0.005}]
        set expect [expr {$nf * $dx + 0.29 + ([string match pfet* $model] ? 0.36 : 0)}]
        if {abs($width - $expect) > 0.006} {error "$name: generator width $width, expected $expect"}
        load $parent -silent
        place $name $cx $cy

        # finger centres; a dummy keeps 0.075 um of field to the diffusion end
        set x0 [expr {$cx - ($nf - 1) * $dx / 2.0}]
        set reach [expr {($dx - 0.29) / 2.0 + 0.29 + 0.075 + $l / 2.0}]
        set fx {}
        set i 0
        foreach f $fingers {
            if {$f ne "dummy"} {lappend fx [expr {$x0 + $i * $dx}]; incr i} \
            elseif {$i == 0} {lappend fx [expr {$x0 - $reach}]} \
            else {lappend fx [expr {$x0 + ($nf - 1) * $dx + $reach}]}
        }

        # gate contacts: neighbouring fingers on one net share a pad
        set gate_edge [expr {$edge + $side * $w}]
        set pad [expr {max($l / 2.0, 0.135)}]
        foreach f $fingers net $gates x $fx next [lrange $gates 1 end] nx [lrange $fx 1 end] {
            set y [expr {$edge + $side * ($wide + $::gate_row + [dict get $gate_rows $net] * $::row_pitch)}]
            set stub [expr {$f eq "dummy" ? $edge - $side * 0.13 : $gate_edge}]
            rect poly [expr {$x - $l / 2.0}] $stub [expr {$x + $l / 2.0}] $y
            set right [expr {$next eq $net ? $nx : $x}]
            rect poly [expr {$x - $pad}] [expr {$y - 0.165}] [expr {$right + $pad}] [expr {$y + 0.165}]
            rect li [expr {$x - 0.095}] [expr {$y - 0.165}] [expr {$right + 0.095}] [expr {$y + 0.165}]
            sq pc $x $y 0.17
            sq mcon $x $y 0.17
            dict lappend pieces [list m1 $net [y_key $y]] $x
        }

        # source and drain stubs to their tracks
        set x0 [expr {$cx - $nf * $dx / 2.0}]
        for {set j 0} {$j <= $nf} {incr j} {
            set net [lindex $sd $j]
            set x [expr {$x0 + $j * $dx}]
            set y [expr {$edge - $side * ($::track_row + [dict get $track_rows $net] * $::track_pitch)}]
            rect m1 [expr {$x - 0.115}] [expr {$edge + $side * 0.3}] [expr {$x + 0.115}] $y
            via1 $x $y
            dict lappend pieces [list m2 $net [y_key $y]] $x
        }
    }
    return $pieces
}

# gate bars on m1 and tracks on m2, each reaching its net's spines. A net
# paired in mirror is drawn over the mirror image of its partner's extent too,
# so that both carry the same wire.
proc draw_pieces {pieces spines {mirror {}}} {
    set extent {}
    dict for {key xs} $pieces {
        lassign $key layer net y
        if {[dict exists $spines $net]} {lappend xs {*}[dict get $spines $net]}
        dict set extent $key [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    foreach {a b} $mirror {
        foreach key [lsort -real -index 2 [dict keys $extent [list * $a *]]] other [lsort -real -index 2 [dict keys $extent [list * $b *]]] {
            lassign [dict get $extent $key] a1 a2
            lassign [dict get $extent $other] b1 b2
            dict set extent $key [list [expr {min($a1, -$b2)}] [expr {max($a2, -$b1)}]]
            dict set extent $other [list [expr {min($b1, -$a2)}] [expr {max($b2, -$a1)}]]
        }
    }
    dict for {key range} $extent {
        lassign $key layer net y
        lassign $range x1 x2
        set half [expr {$layer eq "m1" ? 0.115 : 0.16}]
        rect $layer [expr {$x1 - 0.16}] [expr {$y - $half}] [expr {$x2 + 0.16}] [expr {$y + $half}]
        if {![dict exists $spines $net]} continue
        foreach x [dict get $spines $net] {
            if {$layer eq "m1"} {via1 $x $y}
            via2 $x $y
        }
    }
}

# y of every piece, by net
proc piece_spans {pieces {spans {}}} {
    foreach key [dict keys $pieces] {
        lassign $key layer net y
        dict lappend spans $net $y
    }
    return $spans
}

# y of every gate row and track of a placed strip, by net
proc strip_points {s cy} {
    dict with s {}
    set points {}
    dict for {net row} $rows {
        dict lappend points $net [expr {$cy + $side * ($w / 2.0 + $::gate_row + $row * $::row_pitch)}]
    }
    set k 0
    foreach net $tracks {
        dict lappend points $net [expr {$cy - $side * ($w / 2.0 + $::track_row + $k * $::track_pitch)}]
        incr k
    }
    return $points
}

# stack strips upwards from y; where the well changes, a substrate tap row keeps
# every nfet within the latch-up distance of a tap
proc stack {strips y} {
    set placed {}
    set well ""
    set tap ""
    set previous ""
    foreach s $strips {
        set type [string range [dict get $s model] 0 3]
        if {$previous eq "nfet" && $type eq "pfet"} {
            set tap [expr {$y + 0.3}]
            set well [expr {$y + 1.0}]
            set y [expr {$y + 1.5}]
        } elseif {$previous eq "pfet" && $type eq "nfet"} {
            set well [expr {$y + 0.5}]
            set tap [expr {$y + 1.2}]
            set y [expr {$y + 2.0}]
        }
        set previous $type
        set cy [expr {$y + [dict get $s low]}]
        lappend placed [list $s [g $cy]]
        set y [expr {$cy + [dict get $s high] + $::strip_gap}]
    }
    return [list $placed $y $well $tap]
}

proc tap_row {type contact y x1 x2} {
    rect $type [expr {$x1 + 0.2}] [expr {$y - 0.25}] [expr {$x2 - 0.2}] [expr {$y + 0.25}]
    rect li [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect $contact [expr {$x1 + 0.38}] [expr {$y - 0.085}] [expr {$x2 - 0.38}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.38}] [expr {$y - 0.085}] [expr {$x2 - 0.38}] [expr {$y + 0.085}]
    rect m1 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
}

# spine ranges of a cell from its strips, rails and edge pins
proc spans {placed extra} {
    set spans $extra
    foreach item $placed {
        lassign $item s cy
        dict for {net ys} [strip_points $s $cy] {
            foreach y $ys {dict lappend spans $net $y}
        }
    }
    return $spans
}

proc draw_spines {spines spans} {
    dict for {net xs} $spines {
        set ys [dict get $spans $net]
        foreach x $xs {
            rect m3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
                [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
        }
    }
}

# ring_stage, bottom up: the tail in rows, the pair between
# the hold switch and its dummy, the output tracks of each row, then the loads
# either side of the cross-coupled pair. The rows keep their own output tracks,
# because stubs from both rows crossing shared tracks come too close.
foreach {a b} {xinp xinn xhold xholdd xloadp xloadn xcrossp xcrossn} {
    if {[dict get $size $a] ne [dict get $size $b]} {error "$b must equal $a"}
}
set nfet_row [list \
    [strip stage_hold nfet_01v8_lvt [lrepeat [lindex [finger xhold] 2] xhold] {} 1] \
    [strip stage_pair nfet_01v8_lvt [concat dummy [interleave xinp xinn] dummy] {} 1] \
    [strip stage_holdd nfet_01v8_lvt [lrepeat [lindex [finger xholdd] 2] xholdd] {} 1]]
set pfet_row [list \
    [strip stage_loadp pfet_01v8_lvt [lrepeat [lindex [finger xloadp] 2] xloadp] {} 1] \
    [strip stage_cross pfet_01v8_lvt [mirrored xcrossp xcrossn] {} 1] \
    [strip stage_loadn pfet_01v8_lvt [lrepeat [lindex [finger xloadn] 2] xloadn] {} 1]]

# centres of three strips symmetric about the axis
proc row_xs {strips} {
    lassign [lmap s $strips {dict get $s half}] left middle right
    set x [expr {$middle + $::strip_space + $left}]
    return [list [expr {-$x}] 0 $x]
}
proc row_half {strips} {
    set x [lindex [row_xs $strips] 2]
    return [expr {$x + [dict get [lindex $strips 2] half]}]
}
set row_reach [expr {max([row_half $nfet_row], [row_half $pfet_row])}]
lassign [finger xtail] tail_w tail_l tail_nf
foreach {net} {nfet pfet} {
    set ${net}_w [tcl::mathfunc::max {*}[lmap s [set ${net}_row] {dict get $s w}]]
}

# output spines just outside the rows; each input spine sits one link gap to
# the left of its output, so that the links of one track follow each other
set out_x [g [expr {$row_reach + 0.35}]]
set in_shift 1.0
set stage_spines [dict create OUTP [list -$out_x] OUTN [list [expr {$out_x + $in_shift}]] \
    INP [list [expr {-$out_x - $in_shift}]] INN [list $out_x]]
set inner [expr {$out_x - 0.8}]
foreach net {HOLD VSS TAIL VBN VRAIL} k {0 1 2 3 4} {
    dict set stage_spines $net [list [g [expr {-$inner + $k * $inner / 2.0}]]]
}

# tail rows of nearly equal finger counts, the fewest that fit the cell;
# parallel fingers merge in the device count, so rows need not divide nf
set stage_half [expr {$out_x + $in_shift + 0.55}]
set per_row 1
while {$per_row < $tail_nf && [dict get [strip stage_tail0 nfet_01v8 [lrepeat [expr {$per_row + 1}] xtail] {} 1] half] + 0.3 <= $stage_half} {
    incr per_row
}
set tail_rows [expr {($tail_nf + $per_row - 1) / $per_row}]
set tail_strips {}
set y [expr {1.3 + $tail_w + $gate_row}]
for {set i 0} {$i < $tail_rows} {incr i} {
    set count [expr {($tail_nf + $i) / $tail_rows}]
    set s [strip stage_tail$i nfet_01v8 [lrepeat $count xtail] {} 1]
    lappend tail_strips [list $s [g $y] -1 {TAIL 0 VSS 1}]
    set y [expr {$y + $track_row + $track_pitch + $row_pitch + $tail_w + $gate_row}]
}
set nfet_gates {INP 0 VSS 1 INN 2 HOLD 3}
# a substrate tap row under the pair keeps it within the latch-up distance
set pair_tap [g [expr {[lindex $tail_strips end 1] + $track_row + $track_pitch + 0.7}]]
set hold_y [expr {$pair_tap + 0.7}]
set nfet_edge [g [expr {$hold_y + 3 * $row_pitch + $gate_row + $nfet_w}]]
set pfet_edge [g [expr {$nfet_edge + 2 * $track_row + 5 * $track_pitch}]]
set pfet_gates {OUTP 0 OUTN 1}
set stage_tap [g [expr {$pfet_edge + $pfet_w + $gate_row + $row_pitch + 1.3}]]
set stage_top [expr {$stage_tap - 0.2}]
set stage_height [g [expr {$stage_tap + 0.5}]]
set stage_well [expr {$pfet_edge - 0.35}]

# link band over the input pair: a ground shield, four ring tracks and a second shield
set band [g [expr {$nfet_edge - $nfet_w / 2.0 - 2.5 * $link_pitch}]]
set band_ys [lmap k {1 2 3 4} {expr {$band + $k * $link_pitch}}]

# tap_conv, drawn as its a half and mirrored about the axis; the input pair
# sits at the top, so that the ring nodes reach it with short wires
set half_strips [list \
    [strip conv_inv2p pfet_01v8 {xia4} {MID 0} 1] \
    [strip conv_inv1p pfet_01v8 {xia2} {OUT 0} 1] \
    [strip conv_mirror pfet_01v8 {xma1 xma2} {MIR 0} 1] \
    [strip conv_inv2n nfet_01v8 {xia3} {MID 0} -1] \
    [strip conv_inv1n nfet_01v8 {xia1} {OUT 0} -1] \
    [strip conv_tail nfet_01v8 {xta} {VBC 0} -1] \
    [strip conv_pair nfet_01v8_lvt {xpa1 xpa2} {G1 0 G2 1} 1]]
foreach a {xpa1 xpa2 xma1 xma2 xta xia1 xia2 xia3 xia4} {
    set b [string map {xpa xpb xma xmb xta xtb xia xib} $a]
    if {[dict get $size $a] ne [dict get $size $b]} {error "$b must equal $a"}
}
lassign [stack $half_strips 1.3] half_placed half_top half_well half_tap
set conv_rail [expr {$half_top + 0.3}]
set conv_height [g [expr {$conv_rail + 2.5}]]
set conv_bars [list G1 [expr {$conv_rail + 0.9}] G2 [expr {$conv_rail + 1.9}]]

# converter spines: g2 a slot off the axis and g1 a free slot further out, so
# that no two inputs run side by side in one half or across the axis; the rest
# packed by height
set half_spans [spans $half_placed [list VDD 0.5 VSS [list $half_tap $conv_rail] TAP 0.2 VBC 0.2 \
    G1 [dict values $conv_bars] G2 [dict values $conv_bars]]]
set half_spines [dict create G2 -1.15 G1 -2.55]
set slots {}
foreach net [lsort -command {apply {{a b} {
    expr {[tcl::mathfunc::min {*}[dict get $::half_spans $a]] < [tcl::mathfunc::min {*}[dict get $::half_spans $b]] ? -1 : 1}
}}} [lsearch -all -inline -not -regexp [dict keys $half_spans] {^G[12]$}]] {
    set ys [dict get $half_spans $net]
    set low [tcl::mathfunc::min {*}$ys]
    set k 0
    while {[dict exists $slots $k] && [dict get $slots $k] + 1.0 > $low} {incr k}
    dict set slots $k [tcl::mathfunc::max {*}$ys]
    dict set half_spines $net [expr {-3.25 - $k * $spine_pitch}]
}
set half_width [expr {-[tcl::mathfunc::min {*}[dict values $half_spines]] + 0.6}]

# one pitch for both cells, so that rails abut
set strip_width 0
foreach s [concat [lmap item $half_placed {lindex $item 0}] [lmap item $tail_strips {lindex $item 0}]] {
    set strip_width [expr {max($strip_width, 2 * [dict get $s half] + 0.6)}]
}
set pitch [expr {ceil(2 * max($half_width, $stage_half, $strip_width / 2.0, 3.6) * 10) / 10.0}]
set half_pitch [expr {$pitch / 2.0}]
set half_x [expr {-$half_pitch / 2.0}]

proc lists {d} {
    set out {}
    dict for {k v} $d {dict set out $k [list $v]}
    return $out
}

load ring_stage -silent
set pieces {}
foreach item $tail_strips {
    lassign $item s edge side tracks
    set pieces [draw_row [list $s] {0} $edge $side {VBN 0} $tracks $pieces]
}
set pieces [draw_row $nfet_row [row_xs $nfet_row] $nfet_edge -1 $nfet_gates {TAIL 0 OUTP 1 OUTN 2} $pieces]
set pieces [draw_row $pfet_row [row_xs $pfet_row] $pfet_edge 1 $pfet_gates {VRAIL 0 OUTN 1 OUTP 2} $pieces]
draw_pieces $pieces $stage_spines {OUTP OUTN INP INN}
tap_row psd psc 0.5 -$half_pitch $half_pitch
tap_row psd psc $pair_tap -$half_pitch $half_pitch
rect nwell -$half_pitch $stage_well $half_pitch $stage_height
tap_row nsd nsc $stage_tap -$half_pitch $half_pitch
foreach {net y} [list VSS 0.5 VSS $pair_tap VRAIL $stage_tap] {
    set x [lindex [dict get $stage_spines $net] 0]
    via1 $x $y
    via2 $x $y
}

# both input spines reach the lower of the two input bars, so that they carry equal wire
set in_low [expr {$nfet_edge - $nfet_w - $gate_row - [dict get $nfet_gates INN] * $row_pitch}]
draw_spines $stage_spines [piece_spans $pieces [list VSS [list 0.5 $pair_tap] VRAIL $stage_tap \
    INP [concat $band_ys $in_low] INN [concat $band_ys $in_low] \
    OUTP [concat [expr {$stage_height - 0.2}] $band_ys] OUTN [concat [expr {$stage_height - 0.2}] $band_ys] \
    HOLD 0.2 VBN 0.2]]

load conv_half -silent
set pieces {}
foreach item $half_placed {
    lassign $item s cy
    set tracks {}
    set k 0
    foreach net [dict get $s tracks] {dict set tracks $net $k; incr k}
    set side [dict get $s side]
    set edge [expr {$cy - $side * [dict get $s w] / 2.0}]
    set pieces [draw_row [list $s] [list $half_x] $edge $side [dict get $s rows] $tracks $pieces]
}
draw_pieces $pieces [lists $half_spines]
rect nwell -$half_pitch 0 0 $half_well
tap_row nsd nsc 0.5 -$half_pitch 0
tap_row psd psc $half_tap -$half_pitch 0
tap_row psd psc $conv_rail -$half_pitch 0
foreach {net y} [list VDD 0.5 VSS $half_tap VSS $conv_rail] {
    via1 [dict get $half_spines $net] $y
    via2 [dict get $half_spines $net] $y
}
draw_spines [lists $half_spines] $half_spans

# converter inputs: each input bar joins one gate of each half, and the shorter
# bar runs on past its pin to the length of the other
load tap_conv -silent
place conv_half 0 0
place conv_half 0 0 h
set conv_pins [list G1 [lindex [dict get $stage_spines OUTP] 0] G2 [lindex [dict get $stage_spines OUTN] 0]]
foreach bar {G1 G2} other {G2 G1} {
    set xs [list [dict get $half_spines $bar] [expr {-[dict get $half_spines $other]}] [dict get $conv_pins $bar]]
    dict set bar_ends $bar [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $xs]
}
lassign [dict get $bar_ends G1] p1 p2
lassign [dict get $bar_ends G2] n1 n2
dict set bar_ends G1 [list [expr {min($p1, -$n2)}] [expr {max($p2, -$n1)}] [lindex [dict get $bar_ends G1] 2]]
dict set bar_ends G2 [list [expr {min($n1, -$p2)}] [expr {max($n2, -$p1)}] [lindex [dict get $bar_ends G2] 2]]
foreach bar {G1 G2} {
    set y [dict get $conv_bars $bar]
    lassign [dict get $bar_ends $bar] x1 x2 xs
    rect m4 [expr {$x1 - 0.19}] [expr {$y - 0.2}] [expr {$x2 + 0.19}] [expr {$y + 0.2}]
    foreach x $xs {via3 $x $y}
    set x [dict get $conv_pins $bar]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] $conv_height
}

# ring links: every wire is drawn as long as the longest, so a short link
# runs on beyond its far end
set pin {}
foreach net {INP INN OUTP OUTN} {dict set pin $net [lindex [dict get $stage_spines $net] 0]}

proc link {stage out x_first} {
    set next [expr {($stage + 1) % 8}]
    set in [string map {OUT IN} $out]
    if {$stage == 7} {set in [string map {INP INN INN INP} $in]}
    foreach end {x1 x2} s [list $stage $next] net [list $out $in] {
        set $end [expr {$x_first + [lsearch $::order $s] * $::pitch + ($s < 4 ? 1 : -1) * [dict get $::pin $net]}]
    }
    return [list $x1 $x2 [expr {$x1 + ($x2 > $x1 ? 1 : -1) * $::span}]]
}

set span 0
for {set stage 0} {$stage < 8} {incr stage} {
    foreach out {OUTP OUTN} {
        lassign [link $stage $out 0] x1 x2
        set span [expr {max($span, abs($x2 - $x1))}]
    }
}
set reach {}
for {set stage 0} {$stage < 8} {incr stage} {
    foreach out {OUTP OUTN} {lappend reach {*}[lrange [link $stage $out 0] 0 2]}
}

# ring_core: stages in one row in folded order, each under its converter
set margin [expr {max(1.0, 0.5 - [tcl::mathfunc::min {*}$reach])}]
set x_first [expr {$margin + $half_pitch}]
set row_end [expr {$margin + 8 * $pitch}]
set x_strap [expr {max($row_end, $x_first + [tcl::mathfunc::max {*}$reach] + 0.2) + 1.0}]
set y_stage [expr {6 * $channel_pitch}]
set y_conv [expr {$y_stage + $stage_height}]
set y_top [expr {$y_conv + $conv_height}]
set y_vbc [expr {$y_top + 1.0}]
set height [expr {$y_vbc + 1.0}]
set conv_vss [expr {$y_top - $conv_rail}]
foreach {net k} {VBN 1 HOLD0 2 HOLD1 3 HOLD2 4 VSS 5} {
    dict set channel $net [expr {$k * $channel_pitch}]
}

load ring_core -silent
set ports {}
for {set stage 0} {$stage < 8} {incr stage} {
    set x [expr {$x_first + [lsearch $order $stage] * $pitch}]
    set flip [expr {$stage < 4 ? 1 : -1}]
    place ring_stage $x $y_stage [expr {$flip > 0 ? "" : "h"}]

    # the converter is turned upside down, so that its input gates face the loads
    if {$stage in $taps} {place tap_conv $x $y_top [expr {$flip > 0 ? "v" : "180"}]}

    # hold and tail bias from the channel
    set hold [expr {[dict exists $holds $stage] ? [dict get $holds $stage] : "VSS"}]
    foreach {net track} [list HOLD $hold VBN VBN] {
        set xn [expr {$x + $flip * [lindex [dict get $stage_spines $net] 0]}]
        set y [dict get $channel $track]
        rect m3 [expr {$xn - 0.2}] [expr {$y - 0.2}] [expr {$xn + 0.2}] $y_stage
        via3 $xn $y
        dict lappend track_x $track $xn
    }

    # converter bias above the row, and the tap outputs to the top edge
    if {$stage ni $taps} continue
    foreach side {-1 1} {
        set xn [expr {$x + $side * [dict get $half_spines VBC]}]
        rect m3 [expr {$xn - 0.2}] $y_top [expr {$xn + 0.2}] [expr {$y_vbc + 0.2}]
        via3 $xn $y_vbc
        dict lappend track_x VBC $xn
    }
    set tap [lsearch $taps $stage]
    if {$tap >= 0} {
        foreach net [list TAPP$tap TAPN$tap] side [list $flip [expr {-$flip}]] {
            set xn [expr {$x + $side * [dict get $half_spines TAP]}]
            rect m3 [expr {$xn - 0.2}] $y_top [expr {$xn + 0.2}] $height
            dict set ports $net [list m3 [expr {$xn - 0.2}] [expr {$height - 0.4}] [expr {$xn + 0.2}] $height]
        }
    }
}

# converter rails run on over the odd stages, which carry no converter
foreach y [list [expr {$y_top - 0.5}] [expr {$y_top - $half_tap}] $conv_vss] {
    rect m1 [expr {$x_first - $half_pitch}] [expr {$y - 0.3}] [expr {$row_end}] [expr {$y + 0.3}]
}

# ground strap beyond the row joins both ground rails, the tie track and the shields
dict lappend track_x VSS $x_strap
foreach y [list [expr {$y_stage + 0.5}] $conv_vss] {
    rect m1 [expr {$row_end - 0.5}] [expr {$y - 0.3}] [expr {$x_strap + 0.3}] [expr {$y + 0.3}]
    via1 $x_strap $y
    via2 $x_strap $y
}
rect m3 [expr {$x_strap - 0.2}] [expr {[dict get $channel VSS] - 0.2}] [expr {$x_strap + 0.2}] [expr {$conv_vss + 0.2}]
via3 $x_strap [dict get $channel VSS]

# bias and hold tracks start at the left edge, where the ports are
dict set channel VBC $y_vbc
dict for {net xs} $track_x {
    set y [dict get $channel $net]
    set x1 [expr {$net eq "VSS" ? [tcl::mathfunc::min {*}$xs] - 0.19 : 0}]
    rect m4 $x1 [expr {$y - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.19}] [expr {$y + 0.2}]
    if {$net ne "VSS"} {dict set ports $net [list m4 0 [expr {$y - 0.2}] 0.4 [expr {$y + 0.2}]]}
}

# links on their band tracks, the forward ones below the backward ones with
# the p wires under the n wires, so that no stage's two outputs are neighbours
set links {}
for {set stage 0} {$stage < 8} {incr stage} {
    foreach out {OUTP OUTN} {
        lassign [link $stage $out $x_first] x1 x2 end
        set k [expr {($stage < 4 ? 1 : 2) + ($out eq "OUTN" ? 2 : 0)}]
        set y [expr {$y_stage + $band + $k * $link_pitch}]
        set direction [expr {$end > $x1 ? 1 : -1}]
        rect m4 [expr {$x1 - $direction * 0.19}] [expr {$y - 0.2}] [expr {$end + $direction * 0.19}] [expr {$y + 0.2}]
        via3 $x1 $y
        via3 $x2 $y
        lappend links [format "%d.%s %.2f" $stage [string tolower $out] [expr {abs($x2 - $x1)}]]
    }
}
foreach k {0 5} {
    set y [expr {$y_stage + $band + $k * $link_pitch}]
    rect m4 [expr {$x_first + [tcl::mathfunc::min {*}$reach] - 0.4}] [expr {$y - 0.2}] [expr {$x_strap + 0.19}] [expr {$y + 0.2}]
    via3 $x_strap $y
}

# supplies labelled on their rails at the left end
dict set ports VRAIL [list m1 $margin [expr {$y_stage + $stage_top - 0.1}] [expr {$margin + 0.5}] [expr {$y_stage + $stage_top + 0.5}]]
dict set ports VDD [list m1 $margin [expr {$y_top - 0.8}] [expr {$margin + 0.5}] [expr {$y_top - 0.2}]]
dict set ports VSS [list m1 $margin [expr {$conv_vss - 0.3}] [expr {$margin + 0.5}] [expr {$conv_vss + 0.3}]]
foreach net {HOLD0 HOLD1 HOLD2 TAPP0 TAPN0 TAPP1 TAPN1 TAPP2 TAPN2 TAPP3 TAPN3 VBN VBC VRAIL VDD VSS} {
    label_on $net {*}[dict get $ports $net]
}

select top cell
lassign [box values] left bottom right top
puts [format "ring_core: %.2f x %.2f um, pitch %.2f um, order %s" \
    [expr {($right - $left) * 0.005}] [expr {($top - $bottom) * 0.005}] $pitch $order]
puts [format "cells: ring_stage %.2f x %.2f um, tap_conv %.2f x %.2f um" $pitch $stage_height $pitch $conv_height]
puts [format "links: %.2f um drawn on every wire; pin to pin: %s" $span [join $links {, }]]
file mkdir build/gds
gds write build/gds/ring_core.gds
quit -noprompt
