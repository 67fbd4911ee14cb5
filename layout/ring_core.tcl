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

    xpa1    {MIR  INP  TAIL}
    xpa2    {OUT  INN  TAIL}
    xpb1    {MIRB INN  TAILB}
    xpb2    {OUTB INP  TAILB}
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
set taps {1 3 5 7}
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
set link_pitch 1.75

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

# two devices side by side, mirrored about the axis
proc mirrored {a b} {
    if {[finger $a] ne [finger $b]} {error "$a and $b must have equal sizes"}
    set nf [lindex [finger $a] 2]
    return [concat [lrepeat $nf $a] [lrepeat $nf $b]]
}

# diffusion nets left to right
proc diffusion {fingers {order {0 2}}} {
    foreach first $order {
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
proc strip {name model fingers rows side {dummy VSS} {order {0 2}}} {
    set dev [lindex [lsearch -all -inline -not $fingers dummy] 0]
    lassign [finger $dev] w l
    foreach f $fingers {
        if {$f ne "dummy" && [lrange [finger $f] 0 1] ne [list $w $l]} {error "$name: $f differs from $dev"}
    }
    set real [lsearch -all -inline -not $fingers dummy]
    set nf [llength $real]
    set dx [pitch $l $nf]
    set sd [diffusion $real $order]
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

# finger centres of a strip; a dummy keeps 0.075 um of field to the diffusion end
proc finger_centres {fingers cx nf dx l} {
    set x0 [expr {$cx - ($nf - 1) * $dx / 2.0}]
    set reach [expr {($dx - 0.29) / 2.0 + 0.29 + 0.075 + $l / 2.0}]
    set fx {}
    set i 0
    foreach f $fingers {
        if {$f ne "dummy"} {lappend fx [expr {$x0 + $i * $dx}]; incr i} \
        elseif {$i == 0} {lappend fx [expr {$x0 - $reach}]} \
        else {lappend fx [expr {$x0 + ($nf - 1) * $dx + $reach}]}
    }
    return $fx
}

# the kit generator's parameters for a bare strip: no guard ring, no gate contacts
proc generator_params {model w l nf} {
    set p [sky130::sky130_fd_pr__${model}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    foreach {key value} {guard 0 topc 0 botc 0 min_allc 0 viagate 0} {dict set p $key $value}
    return $p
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
        set p [generator_params $model $w $l $nf]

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

        set fx [finger_centres $fingers $cx $nf $dx $l]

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

# a row of the stage: drains on short m1 stubs to one m1 bar per net in the
# band between the rows, sources on an m1 bar over their contact ends on the
# gate side, so that no source wire runs beside an output in the band
proc draw_stage_row {strips xs edge dir gate_rows band source pieces {local 0}} {
    set wide 0
    foreach s $strips {set wide [expr {max($wide, [dict get $s w])}]}
    set parent [cellname list self]
    set band_end [lindex {-1 +1} [expr {$dir > 0}]]
    set gate_end [lindex {+1 -1} [expr {$dir > 0}]]
    set bars {}
    foreach s $strips cx $xs {
        dict with s {}
        set side $dir
        set cy [expr {$edge + $side * $w / 2.0}]

        # the generator's even columns carry its drain contacts
        load $name -silent
        set p [generator_params $model $w $l $nf]
        if {[lindex $sd 0] eq $source} {
            dict set p viadrn $gate_end
            dict set p viasrc $band_end
        } else {
            dict set p viadrn $band_end
            dict set p viasrc $gate_end
        }
        sky130::sky130_fd_pr__${model}_draw $p
        select top cell
        set width [expr {([lindex [box values] 2] - [lindex [box values] 0]) * 0.005}]
        set expect [expr {$nf * $dx + 0.29 + ([string match pfet* $model] ? 0.36 : 0)}]
        if {abs($width - $expect) > 0.006} {error "$name: generator width $width, expected $expect"}

        # Drain contacts stop at the middle of the finger, on the band side.
        # The drain current runs the rest of the column in diffusion, a drop that
        # a device in saturation does not notice, and the shorter li column
        # couples less to the source diffusion across the gate. A diode keeps
        # its full column, which joins its gate on the far side.
        set diode [expr {$local && [lsort -unique $gates] in $sd}]
        set cut [expr {!$diode}]
        foreach f [lsearch -all -inline -not $fingers dummy] {
            if {$f ni $::drain_cut} {set cut 0}
        }
        if {$cut} {
            set type [string index $model 0]
            set end [expr {$side * $w / 2.0}]
            for {set j 0} {$j <= $nf} {incr j} {
                if {[lindex $sd $j] eq $source} continue
                set x [expr {($j - $nf / 2.0) * $dx}]
                foreach {layer width far action} [list ${type}diffc 0.1 [expr {$end + $side * 0.1}] erase \
                    li 0.1 [expr {$end + $side * 0.1}] erase ${type}diff 0.085 $end paint li 0.085 [expr {$side * 0.08}] paint] {
                    box values [g [expr {$x - $width}]]um [g [expr {min(0, $far)}]]um [g [expr {$x + $width}]]um [g [expr {max(0, $far)}]]um
                    $action $layer
                }
            }
        }
        load $parent -silent
        place $name $cx $cy

        set fx [finger_centres $fingers $cx $nf $dx $l]

        # A diode's gates join its drains in li over a poly bar just beyond the
        # diffusion, so that the diode carries no gate wire of its own.
        set gate_edge [expr {$edge + $side * $w}]
        if {$diode} {
            rect poly [expr {[lindex $fx 0] - $l / 2.0}] [expr {$gate_edge + $side * 0.13}] \
                [expr {[lindex $fx end] + $l / 2.0}] [expr {$gate_edge + $side * 0.51}]
            set x0 [expr {$cx - $nf * $dx / 2.0}]
            for {set j 1} {$j < $nf} {incr j} {
                if {[lindex $sd $j] ne [lindex $gates 0]} continue
                set x [expr {$x0 + $j * $dx}]
                sq pc $x [expr {$gate_edge + $side * 0.34}] 0.17
                rect li [expr {$x - 0.085}] [expr {$gate_edge - $side * 0.1}] [expr {$x + 0.085}] [expr {$gate_edge + $side * 0.51}]
            }
        }

        # gate contacts beyond the widest strip, neighbouring fingers on one net
        # sharing a pad; a gate with no row is joined by the caller
        set pad [expr {max($l / 2.0, 0.135)}]
        foreach f $fingers net $gates x $fx next [lrange $gates 1 end] nx [lrange $fx 1 end] {
            if {$diode} break
            if {![dict exists $gate_rows $net]} continue
            set y [expr {$edge + $side * ($wide + $::gate_row + [dict get $gate_rows $net] * $::row_pitch)}]
            set stub [expr {$f eq "dummy" ? $edge - $side * 0.13 : $gate_edge}]
            set reach [dict get $gate_rows $net]
            set partners {INP INN INN INP}
            if {[dict exists $partners $net] && [dict exists $gate_rows [dict get $partners $net]]} {
                set reach [expr {max($reach, [dict get $gate_rows [dict get $partners $net]])}]
            }
            set far [expr {$edge + $side * ($wide + $::gate_row + $reach * $::row_pitch)}]
            rect poly [expr {$x - $l / 2.0}] $stub [expr {$x + $l / 2.0}] $far
            set right [expr {$next eq $net ? $nx : $x}]
            rect poly [expr {$x - $pad}] [expr {$y - 0.165}] [expr {$right + $pad}] [expr {$y + 0.165}]
            rect li [expr {$x - 0.095}] [expr {$y - 0.165}] [expr {$right + 0.095}] [expr {$y + 0.165}]
            sq pc $x $y 0.17
            sq mcon $x $y 0.17
            dict lappend pieces [list m1 $net [y_key $y]] $x
        }

        # drains to the band, sources to their bar
        set x0 [expr {$cx - $nf * $dx / 2.0}]
        set sources {}
        for {set j 0} {$j <= $nf} {incr j} {
            set net [lindex $sd $j]
            set x [expr {$x0 + $j * $dx}]
            if {$net eq $source} {lappend sources $x; continue}
            rect m1 [expr {$x - 0.115}] [expr {$edge + $side * 0.3}] [expr {$x + 0.115}] $band
            dict lappend pieces [list band $net [y_key $band]] $x
        }
        set inner [expr {$gate_edge - $side * 0.375}]
        set outer [expr {$gate_edge - $side * 0.085}]
        set left [expr {[tcl::mathfunc::min {*}$sources] - 0.115}]
        set right [expr {[tcl::mathfunc::max {*}$sources] + 0.115}]
        rect m1 $left $inner $right $outer
        lappend bars [list $left $right $inner $outer $w [lindex $sd 0] [lindex $sd end]]
    }

    # source bars of neighbouring strips joined over the outer column of the wider one
    if {$local} {return [list $pieces $bars]}
    foreach a [lrange $bars 0 end-1] b [lrange $bars 1 end] {
        lassign $a a1 a2 ai ao aw al ar
        lassign $b b1 b2 bi bo bw bl br
        if {$aw < $bw} {
            if {$bl ne $source} {error "no source column to join at $b1"}
            rect m1 $a1 $ai [expr {$b1 + 0.23}] $ao
            rect m1 $b1 $ai [expr {$b1 + 0.23}] $bo
        } else {
            if {$ar ne $source} {error "no source column to join at $a2"}
            rect m1 [expr {$a2 - 0.23}] $bi $b2 $bo
            rect m1 [expr {$a2 - 0.23}] $bi $a2 $ao
        }
    }
    return [list $pieces $bars]
}

# The tail is one strip turned on its side, so that its fingers run across the
# cell, and one m1 bar over the far ends of its drain columns is the whole tail
# node wire of the strip. The source contacts cover the middle 30 percent of
# each finger, which degenerates the source by under a millivolt, and the
# drain contacts only the last 0.6 um, a drop of a few millivolts that a
# current source in saturation does not notice. The short contact columns
# couple little to each other and to the gates, and the drain bar lies 4.1 um
# from the gate bar.
set tail_cover 30
set tail_drain 0.6
set drain_cut {xinp xinn xcrossp xcrossn}
proc draw_tail {s cx cy gate_x} {
    dict with s {}
    set parent [cellname list self]
    load $name -silent
    set p [sky130::sky130_fd_pr__${model}_defaults]
    foreach {key value} [list w $w l $l nf $nf guard 0 topc 0 botc 0 min_allc 0 viagate 0 \
        viadrn 0 viasrc 0] {dict set p $key $value}
    if {[lindex $sd 0] ne "VSS"} {error "$name: the strip must begin with a source"}
    sky130::sky130_fd_pr__${model}_draw $p
    select top cell
    set length [expr {([lindex [box values] 2] - [lindex [box values] 0]) * 0.005}]
    if {abs($length - ($nf * $dx + 0.29)) > 0.006} {error "$name: generator length $length"}

    # source contacts kept over the middle of each column, drain contacts over
    # its far end only; each li end reaches 0.08 um past its contacts
    set source [expr {($w - 0.12) * $::tail_cover / 200.0}]
    set far [expr {$w / 2.0 + 0.1}]
    for {set j 0} {$j <= $nf} {incr j} {
        set x [expr {($j - $nf / 2.0) * $dx}]
        if {[lindex $sd $j] eq "VSS"} {
            set cuts [list $source $far [expr {-$far}] [expr {-$source}]]
            set ends [list $source [expr {$source + 0.08}] [expr {-$source - 0.08}] [expr {-$source}]]
        } else {
            set cut [expr {$w / 2.0 - $::tail_drain}]
            set cuts [list [expr {-$far}] $cut]
            set ends [list [expr {$cut - 0.08}] $cut]
        }
        foreach {y1 y2} $cuts {
            box values [g [expr {$x - 0.1}]]um [g $y1]um [g [expr {$x + 0.1}]]um [g $y2]um
            erase ndiffc
            erase li
            box values [g [expr {$x - 0.085}]]um [g [expr {max($y1, -$w / 2.0)}]]um [g [expr {$x + 0.085}]]um [g [expr {min($y2, $w / 2.0)}]]um
            paint ndiff
        }
        foreach {y1 y2} $ends {
            box values [g [expr {$x - 0.085}]]um [g $y1]um [g [expr {$x + 0.085}]]um [g $y2]um
            paint li
        }
    }
    load $parent -silent

    # turned by 90 degrees the cell's x becomes -y and its y becomes x, so the
    # first column is on top
    place $name $cx $cy 90
    set left [expr {$cx - $w / 2.0}]
    set right [expr {$cx + $w / 2.0}]
    set ys {}
    for {set j 0} {$j <= $nf} {incr j} {
        dict lappend ys [lindex $sd $j] [expr {$cy + $nf * $dx / 2.0 - $j * $dx}]
    }
    set fingers {}
    for {set j 0} {$j < $nf} {incr j} {lappend fingers [expr {$cy + $nf * $dx / 2.0 - ($j + 0.5) * $dx}]}

    # gates to one bar on the left
    set top [tcl::mathfunc::max {*}$fingers]
    set bottom [tcl::mathfunc::min {*}$fingers]
    foreach y $fingers {
        rect poly $gate_x [expr {$y - $l / 2.0}] $left [expr {$y + $l / 2.0}]
        sq pc $gate_x $y 0.17
        sq mcon $gate_x $y 0.17
    }
    set pad [expr {max($l / 2.0, 0.135)}]
    rect poly [expr {$gate_x - 0.165}] [expr {$bottom - $pad}] [expr {$gate_x + 0.165}] [expr {$top + $pad}]
    rect li [expr {$gate_x - 0.165}] [expr {$bottom - 0.095}] [expr {$gate_x + 0.165}] [expr {$top + 0.095}]
    rect m1 [expr {$gate_x - 0.115}] [expr {$bottom - 0.145}] [expr {$gate_x + 0.115}] [expr {$top + 0.145}]

    # source bar over the middle of the columns, drain bar over their far ends
    set bars {}
    foreach net {VSS TAIL} x [list $cx [expr {$cx + $w / 2.0 - $::tail_drain / 2.0 - 0.03}]] {
        set y1 [tcl::mathfunc::min {*}[dict get $ys $net]]
        set y2 [tcl::mathfunc::max {*}[dict get $ys $net]]
        foreach y [dict get $ys $net] {sq mcon $x $y 0.17}
        rect m1 [expr {$x - 0.145}] [expr {$y1 - 0.145}] [expr {$x + 0.145}] [expr {$y2 + 0.145}]
        dict set bars $net [list $x $y1 $y2]
    }
    dict set bars VBN [list $gate_x $bottom $top]
    return $bars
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
        set half [dict get {m1 0.115 band 0.16 m2 0.16} $layer]
        rect [string map {band m1} $layer] [expr {$x1 - 0.16}] [expr {$y - $half}] [expr {$x2 + 0.16}] [expr {$y + $half}]
        if {![dict exists $spines $net]} continue
        foreach x [dict get $spines $net] {
            if {$layer ne "m2"} {via1 $x $y}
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

# ring_stage, bottom up: the tail strip, the nfet row, the output band, the
# pfet row. Each row is mirrored about the axis with the p output on the left
# and the n output on the right, and every output sits on the shared drain
# between two fingers: the hold switch and the input pair on the left, the pair's
# other half and the hold dummy on the right, the loads either side of the
# cross-coupled pair.
foreach {a b} {xinp xinn xhold xholdd xloadp xloadn xcrossp xcrossn} {
    if {[dict get $size $a] ne [dict get $size $b]} {error "$b must equal $a"}
}
set outer_sources {2 0}
set nfet_row [list \
    [strip stage_hold nfet_01v8_lvt [lrepeat [lindex [finger xhold] 2] xhold] {} 1 VSS $outer_sources] \
    [strip stage_pair nfet_01v8_lvt [concat dummy [mirrored xinn xinp] dummy] {} 1 VSS $outer_sources] \
    [strip stage_holdd nfet_01v8_lvt [lrepeat [lindex [finger xholdd] 2] xholdd] {} 1 VSS $outer_sources]]
set pfet_row [list \
    [strip stage_loadp pfet_01v8_lvt [lrepeat [lindex [finger xloadp] 2] xloadp] {} 1 VSS $outer_sources] \
    [strip stage_cross pfet_01v8_lvt [mirrored xcrossp xcrossn] {} 1 VSS $outer_sources] \
    [strip stage_loadn pfet_01v8_lvt [lrepeat [lindex [finger xloadn] 2] xloadn] {} 1 VSS $outer_sources]]
foreach s [concat $nfet_row $pfet_row] {
    set sd [dict get $s sd]
    if {[lindex [finger [lindex [dict get $s fingers] end-1]] 2] > 1 && [lindex $sd 0] in {OUTP OUTN}} {
        error "[dict get $s name]: an output on the outer diffusion"
    }
}

# centres of three strips symmetric about the axis; the pfet strips stand at
# the diffusion spacing, the nfet strips as far as the pair's dummy poly allows
set stage_space {nfet 0.1 pfet 0.0}
proc row_xs {strips} {
    lassign [lmap s $strips {dict get $s half}] left middle right
    set space [dict get $::stage_space [string range [dict get [lindex $strips 1] model] 0 3]]
    set x [expr {$middle + $space + $left}]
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

# tap_conv, drawn as its a half and mirrored about the axis, apart from the
# input pair at the top. The two devices on one ring node sit side by side
# under that node's pin, xpa1 and xpb2 on INP and xpa2 and xpb1 on INN, so
# that each ring node meets two neighbouring gates and the two inputs stay
# apart. Their drains and sources run on m2 tracks below them to the spines of
# the two halves.
set half_strips [list \
    [strip conv_inv2p pfet_01v8 {xia4} {MID 0} 1] \
    [strip conv_inv1p pfet_01v8 {xia2} {OUT 0} 1] \
    [strip conv_mirror pfet_01v8 {xma1 xma2} {MIR 0} 1] \
    [strip conv_inv2n nfet_01v8 {xia3} {MID 0} -1] \
    [strip conv_inv1n nfet_01v8 {xia1} {OUT 0} -1] \
    [strip conv_tail nfet_01v8 {xta} {VBC 0} -1]]
set input_tracks {MIR MIRB TAIL TAILB OUT OUTB}
set input_strips {}
foreach dev {xpa1 xpb2 xpa2 xpb1} {
    lappend input_strips [strip conv_[string range $dev 1 end] nfet_01v8_lvt [list $dev] {INP 0 INN 0} 1]
}
# the input row stands in the stack as one strip with room for six tracks
set input_row [lindex $input_strips 0]
dict set input_row low [expr {[dict get $input_row w] / 2.0 + $track_row + ([llength $input_tracks] - 1) * $track_pitch + 0.2}]
foreach a {xpa1 xpa2 xma1 xma2 xta xia1 xia2 xia3 xia4} {
    set b [string map {xpa xpb xma xmb xta xtb xia xib} $a]
    if {[dict get $size $a] ne [dict get $size $b]} {error "$b must equal $a"}
}
lassign [stack [concat $half_strips [list $input_row]] 1.3] half_placed half_top half_well half_tap
set input_cy [lindex $half_placed end 1]
set half_placed [lrange $half_placed 0 end-1]
set input_edge [expr {$input_cy - [dict get $input_row w] / 2.0}]
set conv_rail [expr {$half_top + 0.3}]
set conv_height [g [expr {$conv_rail + 1.0}]]
set k 0
foreach net $input_tracks {
    dict set input_track $net $k
    dict set input_y $net [expr {$input_edge - $track_row - $k * $track_pitch}]
    incr k
}

# converter spines packed by height, outwards from the axis
set half_spans [spans $half_placed [list VDD 0.5 VSS $half_tap TAP 0.2 VBC 0.2 \
    MIR [dict values [dict filter $input_y key MIR*]] OUT [dict values [dict filter $input_y key OUT*]] \
    TAIL [dict values [dict filter $input_y key TAIL*]]]]
set half_spines {}
set slots {}
foreach net [lsort -command {apply {{a b} {
    expr {[tcl::mathfunc::min {*}[dict get $::half_spans $a]] < [tcl::mathfunc::min {*}[dict get $::half_spans $b]] ? -1 : 1}
}}} [dict keys $half_spans]] {
    set ys [dict get $half_spans $net]
    set low [tcl::mathfunc::min {*}$ys]
    set k 0
    while {[dict exists $slots $k] && [dict get $slots $k] + 1.0 > $low} {incr k}
    dict set slots $k [tcl::mathfunc::max {*}$ys]
    dict set half_spines $net [expr {-1.15 - $k * $spine_pitch}]
}
set half_width [expr {-[tcl::mathfunc::min {*}[dict values $half_spines]] + 0.6}]
foreach item $half_placed {
    set half_width [expr {max($half_width, [dict get [lindex $item 0] half] * 2 + 0.6)}]
}

# A converter spans two stage pitches, over its own stage and the even stage
# beside it, so the stage pitch is set by the stage rows and half a converter.
set pitch [expr {ceil(max($half_width, 2 * ($row_reach + 0.2)) * 10) / 10.0}]
set half_pitch [expr {$pitch / 2.0}]
set half_x [expr {-$half_pitch}]
set conv_half $pitch

# output spines near the axis, so that the input bars stay short; each input
# spine sits one link gap outside its output, so that the links of one track
# follow each other. The n output lands midway between the converter's input
# spines where it rises past them.
set in_shift 1.0
set out_x 0.85
set stage_spines [dict create OUTP [list -$out_x] OUTN [list [expr {$out_x + $in_shift}]] \
    INP [list [expr {-$out_x - $in_shift}]] INN [list $out_x]]

# the tail strip and its gate bar stand centred in the cell where the hold
# spine leaves room, and the tail node steps over to the axis below the pair,
# so that it rises to the pair's middle source as far from one output as from
# the other
set tail [strip stage_tail nfet_01v8 [lrepeat $tail_nf xtail] {} 1 VSS $outer_sources]
set hold_x [expr {-$half_pitch + 0.6}]
set tail_cx [g [expr {max(($gate_row + 0.165 - 0.13) / 2.0, $hold_x + 0.7 + $gate_row + $tail_w / 2.0)}]]
set tail_gate [expr {$tail_cx - $tail_w / 2.0 - $gate_row}]
set tail_cy [expr {1.4 + ($tail_nf * [dict get $tail dx] + 0.29) / 2.0}]
foreach net {HOLD VSS TAIL VBN VRAIL} x [list $hold_x 2.6 0 $tail_gate 0] {
    dict set stage_spines $net [list [g $x]]
}
if {$tail_gate - 0.7 < $hold_x || $tail_cx + $tail_w / 2.0 + 0.4 > $half_pitch} {error "the tail does not fit the stage pitch"}

# the dummies' ground row runs between the two input bars, and the ground
# spine stands clear of the output spines, which reach down to the lowest link
set nfet_gates {INP 0 VSS 1 INN 2 HOLD 3}
# a substrate tap row under the pair keeps it within the latch-up distance
set pair_tap [g [expr {$tail_cy + ($tail_nf * [dict get $tail dx] + 0.29) / 2.0 + 0.8}]]
set hold_y [expr {$pair_tap + 0.7}]
set nfet_edge [g [expr {$hold_y + 3 * $row_pitch + $gate_row + $nfet_w}]]
set out_band [g [expr {$nfet_edge + 0.5}]]
set pfet_edge [g [expr {$nfet_edge + 1.0}]]
set pfet_top [expr {$pfet_edge + $pfet_w + 0.51}]
set stage_tap [g [expr {$pfet_top + 0.45}]]
set stage_top [expr {$stage_tap - 0.2}]
set stage_height [g [expr {$stage_tap + 0.5}]]
set stage_well [expr {$pfet_edge - 0.35}]

# link band over the input pair: four ring tracks between the input bars and
# the output band, where the spines of every node add up to the same length.
# No ground shield runs beside them, because a shield would load only the outer
# tracks and so only one output of each stage.
set in_low [expr {$nfet_edge - $nfet_w - $gate_row - [dict get $nfet_gates INN] * $row_pitch}]
set band [g [expr {$in_low + 0.15 - $link_pitch}]]
set band_ys [lmap k {1 2 3 4} {expr {$band + $k * $link_pitch}}]
if {[lindex $band_ys 0] < $in_low || [lindex $band_ys end] > $out_band} {error "link pitch $link_pitch too wide for the band"}

proc lists {d} {
    set out {}
    dict for {k v} $d {dict set out $k [list $v]}
    return $out
}

load ring_stage -silent
set pieces {}
set tail_bars [draw_tail $tail $tail_cx $tail_cy $tail_gate]
lassign [draw_stage_row $nfet_row [row_xs $nfet_row] $nfet_edge -1 $nfet_gates $out_band TAIL $pieces] pieces nfet_bars
lassign [draw_stage_row $pfet_row [row_xs $pfet_row] $pfet_edge 1 {} $out_band VRAIL $pieces 1] pieces pfet_bars

# The cross-coupled gates join the loads' diode bars and take no metal. The
# right finger's gate runs in poly along the bar of the load on the left, and
# the left finger's gate climbs in li over that poly to the drain column of the
# load on the right.
set cross [lindex $pfet_row 1]
if {[dict get $cross fingers] ne {xcrossp xcrossn}} {error "the cross-coupled devices must be single fingers"}
lassign [row_xs $pfet_row] load_left - load_right
set cross_l [dict get $cross l]
set cross_x [expr {[dict get $cross dx] / 2.0}]
set cross_top [expr {$pfet_edge + [dict get $cross w]}]
set diode_bar [expr {$pfet_edge + $pfet_w + 0.13}]
set cross_pad [expr {$cross_top + 0.35}]
if {$cross_pad + 0.375 > $diode_bar} {error "no room for the cross-coupled gate contact below the diode bars"}
rect poly [expr {$cross_x - $cross_l / 2.0}] [expr {$cross_top + 0.1}] [expr {$cross_x + $cross_l / 2.0}] [expr {$diode_bar + 0.38}]
rect poly $load_left $diode_bar [expr {$cross_x + $cross_l / 2.0}] [expr {$diode_bar + 0.38}]
rect poly [expr {-$cross_x - $cross_l / 2.0}] [expr {$cross_top + 0.1}] [expr {-$cross_x + $cross_l / 2.0}] [expr {$cross_pad + 0.165}]
rect poly [expr {-$cross_x - max($cross_l / 2.0, 0.135)}] [expr {$cross_pad - 0.165}] [expr {-$cross_x + max($cross_l / 2.0, 0.135)}] [expr {$cross_pad + 0.165}]
sq pc -$cross_x $cross_pad 0.17
rect li [expr {-$cross_x - 0.095}] [expr {$cross_pad - 0.165}] [expr {-$cross_x + 0.095}] [expr {$cross_pad + 0.165}]
rect li [expr {-$cross_x - 0.085}] $cross_pad [expr {-$cross_x + 0.085}] [expr {$diode_bar + 0.275}]
rect li [expr {-$cross_x - 0.085}] [expr {$diode_bar + 0.105}] [expr {$load_right + 0.085}] [expr {$diode_bar + 0.275}]
draw_pieces $pieces $stage_spines {OUTP OUTN INP INN}
tap_row psd psc 0.5 -$half_pitch $half_pitch
tap_row psd psc $pair_tap -$half_pitch $half_pitch
rect nwell -$half_pitch $stage_well $half_pitch $stage_height
tap_row nsd nsc $stage_tap -$half_pitch $half_pitch

# the tail node rises to the pair's source bar, the rail falls to the cross-coupled pair's
set pair_bar [lindex $nfet_bars 1]
set cross_bar [lindex $pfet_bars 1]
set tail_top [expr {([lindex $pair_bar 2] + [lindex $pair_bar 3]) / 2.0}]
set rail_low [expr {([lindex $cross_bar 2] + [lindex $cross_bar 3]) / 2.0}]
lassign [dict get $tail_bars TAIL] tail_bar tail_low tail_high
lassign [dict get $tail_bars VBN] - vbn_low
lassign [dict get $tail_bars VSS] vss_bar
foreach {net y} [list VSS $pair_tap VRAIL $stage_tap TAIL $tail_top VRAIL $rail_low VBN $vbn_low] {
    set x [lindex [dict get $stage_spines $net] 0]
    via1 $x $y
    via2 $x $y
}
via1 $tail_bar $tail_high
via2 $tail_bar $tail_high
rect m3 0 [expr {$tail_high - 0.2}] [expr {$tail_bar + 0.2}] [expr {$tail_high + 0.2}]

# the source bar runs on to both substrate tap rows
rect m1 [expr {$vss_bar - 0.145}] 0.5 [expr {$vss_bar + 0.145}] $pair_tap

# the loads' source bars run out to a rail spine at each cell edge
set rail_x [expr {$half_pitch - 0.4}]
foreach bar [list [lindex $pfet_bars 0] [lindex $pfet_bars end]] sign {-1 1} {
    lassign $bar left right inner outer
    set x [expr {$sign * $rail_x}]
    rect m1 [expr {$sign < 0 ? $x - 0.16 : $left}] $inner [expr {$sign < 0 ? $right : $x + 0.16}] $outer
    set y [expr {($inner + $outer) / 2.0}]
    foreach end [list $y $stage_tap] {via1 $x $end; via2 $x $end}
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$stage_tap + 0.2}]
}

# both input spines reach the lower of the two input bars, and the output
# spines end at the band, so that each pair carries equal wire. The core runs
# each output spine down from the band and each input spine up from the lowest
# link track only as far as the node's own track, so every ring node carries the
# same spine whatever its track.
draw_spines $stage_spines [piece_spans $pieces [list VSS $pair_tap VRAIL [list $stage_tap $rail_low] \
    TAIL [list $tail_top $tail_high] VBN [list 0.2 $vbn_low] INP [list [lindex $band_ys 0] $in_low] INN [list [lindex $band_ys 0] $in_low] \
    OUTP [list [expr {$out_band - 0.2}] [expr {$out_band + 0.2}]] OUTN [list [expr {$out_band - 0.2}] [expr {$out_band + 0.2}]] \
    HOLD 0.2]]

# the input pair sits between its two gate spines, so that its gate bars stay short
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
rect nwell -$conv_half 0 0 $half_well
tap_row nsd nsc 0.5 -$conv_half 0
tap_row psd psc $half_tap -$conv_half 0
tap_row psd psc $conv_rail -$conv_half 0
# The tap row at the input end reaches ground through the core's strap only:
# a ground spine up to it would cross the input pins.
foreach {net y} [list VDD 0.5 VSS $half_tap] {
    via1 [dict get $half_spines $net] $y
    via2 [dict get $half_spines $net] $y
}
draw_spines [lists $half_spines] $half_spans

# converter inputs under the stage's output spines, which sit half a stage
# pitch to the right of the converter's left edge. The tracks of each
# amplifier are drawn as long as those of the other, so that both carry the
# same wire.
load tap_conv -silent
set conv_pins [list INP [expr {[lindex [dict get $stage_spines OUTP] 0] - $half_pitch}] \
    INN [expr {[lindex [dict get $stage_spines OUTN] 0] - $half_pitch}]]
set input_gap [expr {[dict get $input_row half] + 0.25}]
set xs {}
foreach net {INP INN} {
    set x [dict get $conv_pins $net]
    lappend xs [expr {$x - $input_gap}] [expr {$x + $input_gap}]
}
set pieces [draw_row $input_strips $xs $input_edge 1 {INP 0 INN 0} $input_track {}]
set input_spines [dict create INP [list [dict get $conv_pins INP]] INN [list [dict get $conv_pins INN]]]
foreach net {MIR TAIL OUT} {
    set x [dict get $half_spines $net]
    dict set input_spines $net [list $x]
    dict set input_spines ${net}B [list [expr {-$x}]]
    set a [dict get $pieces [list m2 $net [y_key [dict get $input_y $net]]]]
    set b [dict get $pieces [list m2 ${net}B [y_key [dict get $input_y ${net}B]]]]
    set run [expr {max(max($x, [tcl::mathfunc::max {*}$a]) - min($x, [tcl::mathfunc::min {*}$a]), \
        max(-$x, [tcl::mathfunc::max {*}$b]) - min(-$x, [tcl::mathfunc::min {*}$b]))}]
    dict lappend pieces [list m2 $net [y_key [dict get $input_y $net]]] [expr {min($x, [tcl::mathfunc::min {*}$a]) + $run}]
    dict lappend pieces [list m2 ${net}B [y_key [dict get $input_y ${net}B]]] [expr {max(-$x, [tcl::mathfunc::max {*}$b]) - $run}]
}
draw_pieces $pieces $input_spines
place conv_half 0 0
place conv_half 0 0 h
set gate_y [expr {$input_edge + [dict get $input_row w] + $gate_row}]
foreach net {INP INN} {
    set x [dict get $conv_pins $net]
    rect m3 [expr {$x - 0.2}] [expr {$gate_y - 0.2}] [expr {$x + 0.2}] $conv_height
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

    # the converter is turned upside down, so that its input gates face the
    # loads, and sits over its own stage and the even stage beside it
    set x_conv [expr {$x + $flip * $half_pitch}]
    if {$stage in $taps} {
        if {([lsearch $order $stage] % 2 == 0) != ($flip > 0)} {error "stage $stage has no untapped stage beside it for its converter"}
        place tap_conv $x_conv $y_top [expr {$flip > 0 ? "v" : "180"}]
        foreach net {OUTP OUTN} {
            set xn [expr {$x + $flip * [lindex [dict get $stage_spines $net] 0]}]
            rect m3 [expr {$xn - 0.2}] [expr {$y_stage + $out_band}] [expr {$xn + 0.2}] $y_conv
        }
    }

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
        set xn [expr {$x_conv + $side * [dict get $half_spines VBC]}]
        rect m3 [expr {$xn - 0.2}] $y_top [expr {$xn + 0.2}] [expr {$y_vbc + 0.2}]
        via3 $xn $y_vbc
        dict lappend track_x VBC $xn
    }
    set tap [lsearch $taps $stage]
    if {$tap >= 0} {
        foreach net [list TAPP$tap TAPN$tap] side [list $flip [expr {-$flip}]] {
            set xn [expr {$x_conv + $side * [dict get $half_spines TAP]}]
            rect m3 [expr {$xn - 0.2}] $y_top [expr {$xn + 0.2}] $height
            dict set ports $net [list m3 [expr {$xn - 0.2}] [expr {$height - 0.4}] [expr {$xn + 0.2}] $height]
        }
    }
}

# A converter's outermost spine is its mirror node, and the next converter's
# stage switches two stage delays before or after its own, so a VDD shield
# stands at every converter edge. Without it the neighbouring mirror nodes
# coupled 0.6 fF and the tap-to-tap spread doubled.
set mirror_ys [dict get $half_spans MIR]
set shield_low [expr {$y_top - [tcl::mathfunc::max {*}$mirror_ys] - 0.2}]
set shield_rail [expr {$y_top - 0.5}]
for {set pair 0} {$pair <= 4} {incr pair} {
    set xb [expr {$x_first - $half_pitch + 2 * $pair * $pitch}]
    rect m3 [expr {$xb - 0.2}] $shield_low [expr {$xb + 0.2}] [expr {$shield_rail + 0.2}]
    via1 $xb $shield_rail
    via2 $xb $shield_rail
}

# ground strap beyond the row joins the ground rails and the tie track
dict lappend track_x VSS $x_strap
set conv_tap [expr {$y_top - $half_tap}]
foreach y [list [expr {$y_stage + 0.5}] $conv_vss $conv_tap] {
    rect m1 [expr {$row_end - 0.5}] [expr {$y - 0.3}] [expr {$x_strap + 0.3}] [expr {$y + 0.3}]
    via1 $x_strap $y
    via2 $x_strap $y
}
rect m3 [expr {$x_strap - 0.2}] [expr {[dict get $channel VSS] - 0.2}] [expr {$x_strap + 0.2}] [expr {$conv_tap + 0.2}]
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
        rect m3 [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x1 + 0.2}] [expr {$y_stage + $out_band}]
        rect m3 [expr {$x2 - 0.2}] [expr {$y_stage + [lindex $band_ys 0]}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
        lappend links [format "%d.%s %.2f" $stage [string tolower $out] [expr {abs($x2 - $x1)}]]
    }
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
puts [format "cells: ring_stage %.2f x %.2f um, tap_conv %.2f x %.2f um" $pitch $stage_height [expr {2 * $pitch}] $conv_height]
puts [format "links: %.2f um drawn on every wire; pin to pin: %s" $span [join $links {, }]]
file mkdir build/gds
gds write build/gds/ring_core.gds
quit -noprompt
