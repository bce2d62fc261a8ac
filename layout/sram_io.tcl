namespace eval sram_io {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable unit 0.005         ;# drawing grid in um
    variable pitch 0.41         ;# metal3 track pitch
    variable stub_gap 0.42      ;# metal2 stub centres inside one row
    variable row_gap 0.52       ;# metal2 stub centres across rows, so shared tracks keep their end gap
    variable wmax 2.0           ;# widest finger before a device is split
    variable edge 0.35          ;# cell edge to the first diffusion
    variable supply_strap 0.8   ;# metal2 width of the sense amplifier's supply straps
}

# SCHEMATIC SIZES

proc sram_io::read_devices {cell} {
    variable root
    set path [file join $root cells $cell.spice]
    set handle [open $path]
    set text [read $handle]
    close $handle

    set devices [dict create]
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set inside [expr {$name eq $cell}]
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set inside 0
            continue
        }
        if {!$inside || ![regexp -nocase {^x} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields instance drain gate source bulk model
        set size [dict create]
        foreach field [lrange $fields 6 end] {
            if {![regexp -nocase {^([wl])=([0-9.]+)u$} $field -> key value]} {
                error "$path: cannot read '$field' of $instance"
            }
            dict set size [string tolower $key] $value
        }
        if {![dict exists $size w] || ![dict exists $size l]} {
            error "$path: $instance lacks w or l"
        }
        dict set devices $instance [dict create model $model drain $drain gate $gate \
            source $source bulk $bulk w [dict get $size w] l [dict get $size l]]
    }
    if {[dict size $devices] == 0} {
        error "$path: no devices in $cell"
    }
    return $devices
}

# Smallest finger count that keeps every finger at most wmax wide and on the 10 nm grid.
proc sram_io::fingers {w} {
    variable wmax
    for {set nf 1} {$nf < 64} {incr nf} {
        set finger [expr {$w / $nf}]
        if {$finger <= $wmax + 1e-9 && abs($finger * 100 - round($finger * 100)) < 1e-6} {
            return $nf
        }
    }
    error "no finger count for w=$w"
}

# GENERATED DEVICES

# Magic writes a cell at the coarsest scale that holds it, so read the scale of each file.
proc sram_io::read_mag {path} {
    set unit 0.01
    set handle [open $path]
    set text [read $handle]
    close $handle
    set layers [dict create]
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set unit [expr {0.01 * $numerator / $denominator}]
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend layers $layer [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] \
                [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
        }
    }
    return $layers
}

proc sram_io::extent {layers names} {
    set box {}
    foreach name $names {
        if {![dict exists $layers $name]} {
            continue
        }
        foreach rect [dict get $layers $name] {
            lassign $rect x1 y1 x2 y2
            if {$box eq {}} {
                set box $rect
            } else {
                lassign $box bx1 by1 bx2 by2
                set box [list [expr {min($bx1, $x1)}] [expr {min($by1, $y1)}] \
                    [expr {max($bx2, $x2)}] [expr {max($by2, $y2)}]]
            }
        }
    }
    return $box
}

# Generate one device cell, save it beside the block and return its geometry.
proc sram_io::device {model w l nf topc botc} {
    variable made
    set key [list $model $w $l $nf $topc $botc]
    if {[info exists made] && [dict exists $made $key]} {
        return [dict get $made $key]
    }
    set name [magic::gencell_makecell sg13g2::$model w $w l $l nf $nf topc $topc botc $botc \
        viasrc 0 viadrn 0 viagate 0 guard 0 doports 0]
    load $name
    save $name
    set layers [read_mag $name.mag]

    if {[string match *pmos $model]} {
        set kind p
        set contact pdiffc
        set diffs {pdiff pdiffc pmos}
        set gate pmos
    } else {
        set kind n
        set contact ndiffc
        set diffs {ndiff ndiffc nmos}
        set gate nmos
    }

    set stripes {}
    foreach rect [lsort -real -index 0 [dict get $layers $contact]] {
        lassign $rect x1 y1 x2 y2
        lappend stripes [list [expr {($x1 + $x2) / 2.0}] $y1 $y2]
    }
    lassign [extent $layers $gate] - gy1 - gy2
    set middle [expr {($gy1 + $gy2) / 2.0}]
    set tops {}
    set bottoms {}
    foreach rect [lsort -real -index 0 [dict get $layers polycont]] {
        lassign $rect x1 y1 x2 y2
        set centre [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        if {[lindex $centre 1] > $middle} {
            lappend tops $centre
        } else {
            lappend bottoms $centre
        }
    }
    if {[llength $stripes] != $nf + 1} {
        error "$name: [llength $stripes] diffusion contacts for $nf fingers"
    }

    set geometry [dict create name $name kind $kind stripes $stripes tops $tops bottoms $bottoms \
        diff [extent $layers $diffs] poly [extent $layers [list poly polycont $gate]] \
        bbox [extent $layers [list $contact {*}$diffs poly polycont nwell metal1]]]
    dict set made $key $geometry
    return $geometry
}

# ROWS
#
# A row is built in its own coordinates (device origin at x = 0, y = 0), then shifted into
# place. Every terminal leaves its row as a horizontal metal2 stub ("hline") at a height of
# its own and ends on the vertical metal3 track of its net.

proc sram_io::new_row {kind} {
    return [dict create kind $kind instances {} paint {} hlines {} \
        diff {} poly {} m1 {} dx 0 dy 0]
}

proc sram_io::grow {range y1 y2} {
    if {$range eq {}} {
        return [list $y1 $y2]
    }
    lassign $range a b
    return [list [expr {min($a, $y1)}] [expr {max($b, $y2)}]]
}

proc sram_io::add_paint {rowName layer x1 y1 x2 y2} {
    upvar $rowName row
    dict lappend row paint [list $layer $x1 $y1 $x2 $y2]
    if {$layer eq "metal1"} {
        dict set row m1 [grow [dict get $row m1] $y1 $y2]
    }
}

proc sram_io::add_via1 {rowName x y} {
    upvar $rowName row
    add_paint row via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Metal1 pad on a gate contact, grown away from the channel to clear the diffusion contacts.
proc sram_io::gate_pad {rowName x1 x2 y side} {
    upvar $rowName row
    if {$side eq "top"} {
        add_paint row metal1 [expr {$x1 - 0.15}] [expr {$y - 0.105}] [expr {$x2 + 0.15}] [expr {$y + 0.25}]
    } else {
        add_paint row metal1 [expr {$x1 - 0.15}] [expr {$y - 0.25}] [expr {$x2 + 0.15}] [expr {$y + 0.105}]
    }
}

# Metal1 on a diffusion stripe, stretched to hold a via at height y. It reaches 0.36 um
# below the via top, so a short stripe still has the minimum metal1 area.
proc sram_io::stripe_via {rowName stripe y} {
    upvar $rowName row
    lassign $stripe x sy1 sy2
    add_paint row metal1 [expr {$x - 0.13}] [expr {min($sy1, $y - 0.21)}] \
        [expr {$x + 0.13}] [expr {max($sy2, $y + 0.15)}]
    add_via1 row $x $y
}

proc sram_io::add_hline {rowName net y half xs} {
    upvar $rowName row
    dict lappend row hlines [list $net $y $half [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] left]
}

proc sram_io::place_device {rowName geometry} {
    upvar $rowName row
    dict lappend row instances [list [dict get $geometry name] 0 0 0]
    lassign [dict get $geometry diff] x1 y1 x2 y2
    dict set row diff [list $y1 $y2]
    dict set row diffx [list $x1 $x2]
    lassign [dict get $geometry poly] - y1 - y2
    dict set row poly [list $y1 $y2]
    dict set row bbox [dict get $geometry bbox]
}

# One transistor: gate contacts on top, drain stub high and source stub low in the stripes.
proc sram_io::device_row {device} {
    variable stub_gap
    set w [dict get $device w]
    set nf [fingers $w]
    set finger [format %.3f [expr {$w / $nf}]]
    set geometry [device [dict get $device model] $finger [dict get $device l] $nf 1 0]

    set row [new_row [dict get $geometry kind]]
    place_device row $geometry
    set stripes [dict get $geometry stripes]
    set tops [dict get $geometry tops]

    set first [lindex $tops 0]
    set last [lindex $tops end]
    set gy [lindex $first 1]
    gate_pad row [lindex $first 0] [lindex $last 0] $gy top
    add_via1 row [lindex $last 0] $gy
    add_hline row [dict get $device gate] $gy 0.1 [list [lindex $last 0]]

    set top [lindex $stripes 0 2]
    set yd [expr {$top - 0.15}]
    set ys [expr {$yd - $stub_gap}]
    set drains {}
    set sources {}
    set index 0
    foreach stripe $stripes {
        if {$index % 2 == 0} {
            stripe_via row $stripe $yd
            lappend drains [lindex $stripe 0]
        } else {
            stripe_via row $stripe $ys
            lappend sources [lindex $stripe 0]
        }
        incr index
    }
    add_hline row [dict get $device drain] $yd 0.1 $drains
    add_hline row [dict get $device source] $ys 0.1 $sources
    return $row
}

# Half of the input pair of the sense amplifier: one row of dummy, two fingers of one
# device, two of the other, dummy. The two fingers of a device share their drain, so
# every drain stripe is inside the row. The second row takes the devices in the other
# order, which puts the pair on a common centroid and gives each device one end of a row
# beside a dummy. The dummies share the tail stripes and have gate, source and drain on
# TAIL. Gates of the first device (DL) are joined by vias above the row, those of the
# second (DLB) below it.
proc sram_io::pair_row {left right order} {
    variable stub_gap
    foreach key {model w l bulk} {
        if {[dict get $left $key] ne [dict get $right $key]} {
            error "input pair differs in $key"
        }
    }
    if {[dict get $left source] ne [dict get $right source]} {
        error "input pair has no common source"
    }
    set finger [format %.3f [expr {[dict get $left w] / 4.0}]]
    if {$finger < 1.28} {
        error "input pair fingers of $finger um leave no room for three stubs"
    }
    set geometry [device [dict get $left model] $finger [dict get $left l] 6 1 1]
    set row [new_row [dict get $geometry kind]]
    place_device row $geometry
    set stripes [dict get $geometry stripes]
    set tops [dict get $geometry tops]
    set bottoms [dict get $geometry bottoms]
    set x [lmap stripe $stripes {lindex $stripe 0}]
    set tx [lmap contact $tops {lindex $contact 0}]
    set bx [lmap contact $bottoms {lindex $contact 0}]
    set ty [lindex $tops 0 1]
    set by [lindex $bottoms 0 1]
    lassign [lindex $stripes 0] - sy1 sy2
    set middle [expr {($sy1 + $sy2) / 2.0}]
    if {$order eq "left first"} {
        set first {1 2}
        set second {3 4}
    } else {
        set first {3 4}
        set second {1 2}
    }

    # gate bars, with vias on the left device's upper bar and the right device's lower bar
    foreach {from to} {1 2 3 4} {
        gate_pad row [lindex $tx $from] [lindex $tx $to] $ty top
        gate_pad row [lindex $bx $from] [lindex $bx $to] $by bottom
    }
    lassign $first from to
    set xl [expr {([lindex $tx $from] + [lindex $tx $to]) / 2.0}]
    add_via1 row $xl $ty
    lassign $second from to
    set xr [expr {([lindex $bx $from] + [lindex $bx $to]) / 2.0}]
    add_via1 row $xr $by

    # dummy gates tied to their outer stripes
    foreach {gate stripe} {0 0 5 6} {
        set sx [lindex $x $stripe]
        gate_pad row [lindex $tx $gate] [lindex $tx $gate] $ty top
        gate_pad row [lindex $bx $gate] [lindex $bx $gate] $by bottom
        add_paint row metal1 [expr {$sx - 0.13}] [expr {$by - 0.25}] [expr {$sx + 0.13}] [expr {$ty + 0.25}]
    }

    # drain and tail stubs, each across the whole row
    set yn [expr {$middle + $stub_gap}]
    set yp [expr {$middle - $stub_gap}]
    stripe_via row [lindex $stripes [lindex $first 1]] $yn
    stripe_via row [lindex $stripes [lindex $second 1]] $yp
    foreach stripe {0 1 3 5 6} {
        stripe_via row [lindex $stripes $stripe] $middle
    }
    set span [list [lindex $x 0] [lindex $x end]]
    add_hline row [dict get $left gate] $ty 0.1 $xl
    add_hline row [dict get $left drain] $yn 0.1 $span
    add_hline row [dict get $left source] $middle 0.1 $span
    add_hline row [dict get $right drain] $yp 0.1 $span
    add_hline row [dict get $right gate] $by 0.1 $xr
    return [centred $row]
}

# Substrate or well tie under a metal1 and metal2 strap across the cell. The metal2 strap is
# 0.3 um wide unless a wider one is asked for, for a supply that carries the block's current.
proc sram_io::tap_row {kind net {strap 0.3}} {
    set row [new_row $kind]
    set half [expr {$strap / 2.0}]
    dict set row net $net
    dict set row strap $half
    dict set row diff {-0.17 0.17}
    dict set row poly {-0.17 0.17}
    dict set row m1 {-0.15 0.15}
    dict lappend row hlines [list $net 0.0 $half strap strap both]
    return $row
}

# Metal2 line across the cell for a control that every column io shares. It has no devices, so
# the rows on either side keep their spacing to each other. The line is 0.3 um wide but is
# spaced as if it were 0.6 um, because the column io drops its supplies onto the neighbouring
# strap through 0.38 um via pads. The wider gap also lowers the line's coupling.
proc sram_io::line_row {net} {
    set row [new_row line]
    dict set row net $net
    dict set row strap 0.15
    dict lappend row hlines [list $net 0.0 0.3 strap strap both]
    return $row
}

# A centred device whose net reaches the left track only, for a net that a line joins across.
proc sram_io::left_only {row net} {
    dict set row hlines [lmap hline [dict get $row hlines] {
        expr {[lindex $hline 0] eq $net ? [lreplace $hline 5 5 left] : $hline}
    }]
    return $row
}

# STACKING

proc sram_io::diff_space {upper lower} {
    set pair [lsort [list $upper $lower]]
    if {$upper eq $lower} {
        return 0.30
    }
    if {$pair in {{n pt} {nt p}}} {
        return 0.40
    }
    return 0.75
}

# Shift each row below the one above it until every layer keeps its spacing. A line row has
# only metal2, so diffusion, poly and metal1 are spaced from the last row that has them.
proc sram_io::stack {rows} {
    variable row_gap
    set placed {}
    set previous {}
    set solid {}
    set metal {}
    foreach row $rows {
        if {$previous eq {}} {
            dict set row dy 0.0
        } else {
            set needs {}
            if {$solid ne {} && [dict get $row diff] ne {}} {
                set sdy [dict get $solid dy]
                set space [diff_space [dict get $solid kind] [dict get $row kind]]
                lappend needs [expr {[lindex [dict get $solid diff] 0] + $sdy - $space - [lindex [dict get $row diff] 1]}]
                lappend needs [expr {[lindex [dict get $solid poly] 0] + $sdy - 0.25 - [lindex [dict get $row poly] 1]}]
            }
            if {$metal ne {} && [dict get $row m1] ne {}} {
                lappend needs [expr {[lindex [dict get $metal m1] 0] + [dict get $metal dy] - 0.22 - [lindex [dict get $row m1] 1]}]
            }
            set pdy [dict get $previous dy]
            foreach upper [dict get $previous hlines] {
                foreach lower [dict get $row hlines] {
                    # metal2 wider than 0.39 um keeps 0.24 um to its neighbours (Mn.e)
                    set space [expr {max([lindex $upper 2], [lindex $lower 2]) > 0.195 ? 0.24 : 0.21}]
                    set gap [expr {max($row_gap, [lindex $upper 2] + [lindex $lower 2] + $space)}]
                    lappend needs [expr {[lindex $upper 1] + $pdy - $gap - [lindex $lower 1]}]
                }
            }
            dict set row dy [snap [tcl::mathfunc::min {*}$needs] floor]
        }
        lappend placed $row
        set previous $row
        if {[dict get $row diff] ne {}} {
            set solid $row
        }
        if {[dict get $row m1] ne {}} {
            set metal $row
        }
    }
    return $placed
}

proc sram_io::snap {value {mode round}} {
    variable unit
    set steps [expr {$value / $unit}]
    if {$mode eq "floor"} {
        set steps [expr {floor($steps + 1e-6)}]
    } else {
        set steps [expr {round($steps)}]
    }
    return [expr {$steps * $unit}]
}

# DRAWING

proc sram_io::rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc sram_io::pin {name layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name c $layer
    select area label
    port make
    select clear
}

# A row placed on the cell's vertical centre line, whose stubs reach the tracks of both halves.
proc sram_io::centred {row} {
    dict set row place centre
    dict set row hlines [lmap hline [dict get $row hlines] {lreplace $hline 5 5 both}]
    return $row
}

# Move a row up within its own coordinates.
proc sram_io::lift {row rise} {
    dict set row instances [lmap instance [dict get $row instances] {
        lreplace $instance 2 2 [expr {[lindex $instance 2] + $rise}]
    }]
    dict set row paint [lmap item [dict get $row paint] {
        lassign $item layer x1 y1 x2 y2
        list $layer $x1 [expr {$y1 + $rise}] $x2 [expr {$y2 + $rise}]
    }]
    dict set row hlines [lmap hline [dict get $row hlines] {
        lreplace $hline 1 1 [expr {[lindex $hline 1] + $rise}]
    }]
    foreach key {diff poly m1} {
        if {[dict get $row $key] ne {}} {
            dict set row $key [lmap y [dict get $row $key] {expr {$y + $rise}}]
        }
    }
    return $row
}

# Two devices in one row, mostly mirror partners: the left device as drawn, the right one
# flipped about the cell's centre line.
proc sram_io::double_row {left right} {
    if {[dict get $left kind] ne [dict get $right kind]} {
        error "a double row needs two devices of one kind"
    }
    # Devices of unequal width are aligned at the top of their diffusion, so that their gate,
    # drain and source stubs share heights and the row is no taller than the wider device.
    set rise [expr {[lindex [dict get $right diff] 1] - [lindex [dict get $left diff] 1]}]
    if {$rise > 0} {
        set left [lift $left $rise]
    } elseif {$rise < 0} {
        set right [lift $right [expr {-$rise}]]
    }
    return [dict create place double left $left right $right kind [dict get $left kind]]
}

proc sram_io::row_width {row} {
    lassign [dict get $row bbox] x1 - x2
    return [expr {$x2 - $x1}]
}

# Fix the x position of a row once the cell width is known.
proc sram_io::place_row {row width} {
    variable edge
    set place [expr {[dict exists $row place] ? [dict get $row place] : "left"}]
    if {$place eq "left"} {
        if {[dict exists $row diffx]} {
            dict set row dx [expr {$edge - [lindex [dict get $row diffx] 0]}]
        }
        return $row
    }
    if {$place eq "centre"} {
        lassign [dict get $row diffx] x1 x2
        dict set row dx [snap [expr {$width / 2.0 - ($x1 + $x2) / 2.0}]]
        return $row
    }

    set left [place_row [dict get $row left] $width]
    set right [place_row [dict get $row right] $width]
    set merged [new_row [dict get $row kind]]
    set dx [dict get $left dx]
    foreach instance [dict get $left instances] {
        lassign $instance name ix iy
        dict lappend merged instances [list $name [expr {$ix + $dx}] $iy 0]
    }
    foreach item [dict get $left paint] {
        lassign $item layer x1 y1 x2 y2
        dict lappend merged paint [list $layer [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2]
    }
    foreach hline [dict get $left hlines] {
        lassign $hline net y half x1 x2
        dict lappend merged hlines [list $net $y $half [expr {$x1 + $dx}] [expr {$x2 + $dx}] left]
    }
    mirror_into merged $right $width
    foreach key {diff poly} {
        lassign [dict get $right $key] y1 y2
        dict set merged $key [grow [dict get $left $key] $y1 $y2]
    }
    set m1 [dict get $left m1]
    if {[dict get $right m1] ne {}} {
        set m1 [grow $m1 {*}[dict get $right m1]]
    }
    dict set merged m1 $m1
    dict set merged place fixed
    return $merged
}

# Add a row placed as a left row to a merged row, flipped about the cell's centre line, with
# its stubs on the tracks of the right half.
proc sram_io::mirror_into {mergedName row width} {
    upvar $mergedName merged
    set dx [dict get $row dx]
    foreach instance [dict get $row instances] {
        lassign $instance name ix iy
        dict lappend merged instances [list $name [expr {$width - $ix - $dx}] $iy 1]
    }
    foreach item [dict get $row paint] {
        lassign $item layer x1 y1 x2 y2
        dict lappend merged paint [list $layer [expr {$width - $x2 - $dx}] $y1 [expr {$width - $x1 - $dx}] $y2]
    }
    foreach hline [dict get $row hlines] {
        lassign $hline net y half x1 x2
        dict lappend merged hlines [list $net $y $half [expr {$width - $x2 - $dx}] [expr {$width - $x1 - $dx}] right]
    }
}

# Width that a block needs for its rows and its track columns.
proc sram_io::need_width {rows plan} {
    variable pitch
    variable edge
    set plan [dict merge {mirror {} centre {}} $plan]
    set count [llength [dict get $plan columns]]
    if {[dict get $plan mirror] eq {}} {
        set width [expr {0.2 + ($count - 1) * $pitch + 0.2}]
    } elseif {[dict get $plan centre] ne {}} {
        set width [expr {2 * (0.2 + ($count - 1) * $pitch) + 0.82}]
    } else {
        set width [expr {2 * (0.2 + ($count - 1) * $pitch) + 0.51}]
    }
    foreach row $rows {
        set place [expr {[dict exists $row place] ? [dict get $row place] : "left"}]
        if {$place eq "double"} {
            set need [expr {[row_width [dict get $row left]] + [row_width [dict get $row right]] + 2 * $edge + 0.3}]
        } elseif {[dict exists $row bbox]} {
            set need [expr {[row_width $row] + 2 * $edge}]
        } else {
            set need 0
        }
        set width [expr {max($width, $need)}]
    }
    return [snap [expr {ceil($width / 0.01 - 1e-6) * 0.01}]]
}

# Build a block from its rows: one metal3 track per net, wells and ties, then the pins.
# The plan holds:
#   columns   track columns from the left edge, each a list of nets that take it from top to bottom
#   mirror    net partners; the right half of the cell then repeats the columns flipped, with
#             each net's partner. Left rows use the left tracks, right rows the right ones,
#             centred rows both, and a net with tracks in both halves that no centred row
#             joins gets a metal4 bridge.
#   centre    nets of a track on the centre line, which both halves reach
#   top_pins  tracks that reach the upper edge (NET for the left half, NET/r for the right)
#   pins      tracks labelled as pins at their upper end
#   pairs     pairs of tracks drawn at the same length
#   width     a width to keep, so that blocks stacked together share their track places
# The tracks run over the devices, so they set no width beyond their count. Returns the
# pin places and the size.
proc sram_io::build {cell rows plan} {
    variable pitch
    set plan [dict merge {mirror {} centre {} top_pins {} pins {} pairs {} width 0} $plan]
    set mirror [dict get $plan mirror]
    set width [expr {max([need_width $rows $plan], [dict get $plan width])}]

    set rows [stack [lmap row $rows {place_row $row $width}]]

    # track places, key NET for the left half, NET/r for the right half, NET/c on the centre line
    set trackx [dict create]
    foreach net [dict get $plan centre] {
        dict set trackx $net/c [snap [expr {$width / 2.0}]]
    }
    set column 0
    foreach nets [dict get $plan columns] {
        set x [snap [expr {0.2 + $column * $pitch}]]
        foreach net $nets {
            dict set trackx $net $x
            if {$mirror ne {}} {
                set partner [expr {[dict exists $mirror $net] ? [dict get $mirror $net] : $net}]
                dict set trackx $partner/r [snap [expr {$width - $x}]]
            }
        }
        incr column
    }

    # extent of the block, then the shift that puts its lower left corner at the origin
    set ytop -1e9
    set ybottom 1e9
    foreach row $rows {
        set dy [dict get $row dy]
        set margin [expr {[dict get $row kind] in {p nt} ? 0.31 : 0.0}]
        foreach key {diff poly m1} {
            if {[dict get $row $key] ne {}} {
                lassign [dict get $row $key] y1 y2
                set grow [expr {$key eq "diff" ? $margin : 0.0}]
                set ytop [expr {max($ytop, $y2 + $dy + $grow)}]
                set ybottom [expr {min($ybottom, $y1 + $dy - $grow)}]
            }
        }
        foreach hline [dict get $row hlines] {
            lassign $hline - y half
            set ytop [expr {max($ytop, $y + $dy + $half)}]
            set ybottom [expr {min($ybottom, $y + $dy - $half)}]
        }
    }
    set lift [snap [expr {-$ybottom}]]
    set shifted {}
    foreach row $rows {
        dict set row dy [snap [expr {[dict get $row dy] + $lift}]]
        lappend shifted $row
    }
    set rows $shifted
    set ytop [snap [expr {$ytop + $lift}]]

    cellname create $cell
    load $cell
    box values 0 0 0 0

    # wells first, so the ties and devices paint over them
    set region {}
    foreach row [concat $rows [list [dict create kind end]]] {
        set kind [dict get $row kind]
        if {$kind in {p nt}} {
            set dy [dict get $row dy]
            lassign [dict get $row diff] y1 y2
            set region [grow $region [expr {$y1 + $dy - 0.31}] [expr {$y2 + $dy + 0.31}]]
        } elseif {$kind ne "line" && $region ne {}} {
            rect nwell 0 [lindex $region 0] $width [lindex $region 1]
            set region {}
        }
    }

    set hlines {}
    foreach row $rows {
        set dx [dict get $row dx]
        set dy [dict get $row dy]
        foreach instance [dict get $row instances] {
            lassign $instance name ix iy flipped
            box values 0 0 0 0
            set x [snap [expr {$ix + $dx}]]um
            set y [snap [expr {$iy + $dy}]]um
            if {$flipped} {
                getcell $name h child 0 0 parent $x $y
            } else {
                getcell $name child 0 0 parent $x $y
            }
        }
        foreach item [dict get $row paint] {
            lassign $item layer x1 y1 x2 y2
            rect $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
        }
        set kind [dict get $row kind]
        if {$kind in {pt nt}} {
            if {$kind eq "pt"} {
                set diff psd
                set contact psc
            } else {
                set diff nsd
                set contact nsc
            }
            set half [dict get $row strap]
            rect $diff 0.31 [expr {$dy - 0.17}] [expr {$width - 0.31}] [expr {$dy + 0.17}]
            rect $contact 0.38 [expr {$dy - 0.08}] [expr {$width - 0.38}] [expr {$dy + 0.08}]
            rect metal1 0 [expr {$dy - 0.15}] $width [expr {$dy + 0.15}]
            rect via1 0.2 [expr {$dy - 0.1}] [expr {$width - 0.2}] [expr {$dy + 0.1}]
            rect metal2 0 [expr {$dy - $half}] $width [expr {$dy + $half}]
        } elseif {$kind eq "line"} {
            rect metal2 0 [expr {$dy - 0.15}] $width [expr {$dy + 0.15}]
        }
        foreach hline [dict get $row hlines] {
            lassign $hline net y half x1 x2 side
            if {$x1 ne "strap"} {
                set x1 [expr {$x1 + $dx}]
                set x2 [expr {$x2 + $dx}]
            }
            lappend hlines [list $net [expr {$y + $dy}] $half $x1 $x2 $side]
        }
    }

    # stubs and tracks
    set spans [dict create]
    set joined {}
    foreach hline $hlines {
        lassign $hline net y half x1 x2 side
        set keys {}
        if {$side in {left both} && [dict exists $trackx $net]} {
            lappend keys $net
        }
        if {$side in {right both} && [dict exists $trackx $net/r]} {
            lappend keys $net/r
        }
        if {$keys eq {} && [dict exists $trackx $net/c]} {
            lappend keys $net/c
        }
        if {$keys eq {}} {
            error "$cell: net $net has no track on the $side side"
        }
        if {$side eq "both"} {
            lappend joined $net
        }
        set xs [lmap key $keys {dict get $trackx $key}]
        if {$x1 ne "strap"} {
            set left [expr {min($x1, [tcl::mathfunc::min {*}$xs]) - 0.15}]
            set right [expr {max($x2, [tcl::mathfunc::max {*}$xs]) + 0.15}]
            # a short stub is lengthened to the minimum metal2 area
            if {$right - $left < 0.76} {
                set right [expr {$left + 0.76}]
                if {$right > $width} {
                    set left [expr {$width - 0.76}]
                    set right $width
                }
            }
            rect metal2 $left [expr {$y - $half}] $right [expr {$y + $half}]
        }
        foreach key $keys tx $xs {
            rect via2 [expr {$tx - 0.1}] [expr {$y - 0.1}] [expr {$tx + 0.1}] [expr {$y + 0.1}]
            dict set spans $key [grow [expr {[dict exists $spans $key] ? [dict get $spans $key] : {}}] \
                [expr {$y - 0.15}] [expr {$y + 0.15}]]
        }
    }
    foreach key [dict get $plan top_pins] {
        dict set spans $key [grow [dict get $spans $key] $ytop $ytop]
    }
    # a track with one stub is lengthened to the minimum metal3 area
    dict for {key span} $spans {
        lassign $span y1 y2
        if {$y2 - $y1 < 0.76} {
            set low [expr {min(max(($y1 + $y2) / 2.0 - 0.38, 0.0), $ytop - 0.76)}]
            dict set spans $key [list $low [expr {$low + 0.76}]]
        }
    }
    # the two nets of a pair get tracks of the same length
    foreach pair [dict get $plan pairs] {
        lassign $pair one other
        set union [grow [dict get $spans $one] {*}[dict get $spans $other]]
        dict set spans $one $union
        dict set spans $other $union
    }
    dict for {key span} $spans {
        set tx [dict get $trackx $key]
        rect metal3 [expr {$tx - 0.1}] [lindex $span 0] [expr {$tx + 0.1}] [lindex $span 1]
    }

    # metal4 bridges between the halves, in the overlap of the two tracks, 0.45 um apart
    set bridges {}
    dict for {key span} $spans {
        if {[string match */? $key]} {
            continue
        }
        if {![dict exists $spans $key/r] || $key in $joined} {
            continue
        }
        lassign $span a b
        lassign [dict get $spans $key/r] c d
        set low [expr {max($a, $c) + 0.15}]
        set high [expr {min($b, $d) - 0.15}]
        if {$high < $low} {
            error "$cell: the two tracks of $key do not overlap"
        }
        set y [snap [expr {($low + $high) / 2.0}]]
        set step 0.45
        while {[lsearch -exact [lmap other $bridges {expr {abs($other - $y) < 0.449}}] 1] >= 0} {
            set y [snap [expr {$y + $step}]]
            set step [expr {$step > 0 ? -$step - 0.45 : -$step + 0.45}]
            if {$y < $low || $y > $high} {
                error "$cell: no room for the bridge of $key"
            }
        }
        lappend bridges $y
        set x1 [dict get $trackx $key]
        set x2 [dict get $trackx $key/r]
        rect metal4 [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.1}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.1}]
        foreach tx [list $x1 $x2] {
            rect via3 [expr {$tx - 0.1}] [expr {$y - 0.1}] [expr {$tx + 0.1}] [expr {$y + 0.1}]
        }
    }

    # pins: signals on their tracks, at the top end; rails on their first strap, lines whole
    set places [dict create]
    foreach key [dict get $plan pins] {
        set net [regsub {/[rc]$} $key {}]
        set tx [dict get $trackx $key]
        set y2 [lindex [dict get $spans $key] 1]
        set place [lmap value [list [expr {$tx - 0.1}] [expr {$y2 - 0.2}] [expr {$tx + 0.1}] $y2] {format %.3f $value}]
        pin $net metal3 {*}$place
        dict set places $net [list metal3 {*}$place]
    }
    # every strap and line is listed under _straps as net, y1 and y2, for the level above
    set straps {}
    foreach row $rows {
        if {[dict get $row kind] in {pt nt line}} {
            set net [dict get $row net]
            set dy [dict get $row dy]
            set half [dict get $row strap]
            set place [lmap value [list 0 [expr {$dy - $half}] $width [expr {$dy + $half}]] {format %.3f $value}]
            lappend straps [list $net {*}[lrange $place 1 1] [lindex $place 3]]
            if {![dict exists $places $net]} {
                pin $net metal2 {*}$place
                dict set places $net [list metal2 {*}$place]
            }
        }
    }
    dict set places _straps $straps

    dict set places _size [list [format %.3f $width] [format %.3f $ytop]]
    save $cell
    return $places
}

# CELLS

proc sram_io::centred_rows {devices names} {
    return [lmap name $names {centred [device_row [dict get $devices $name]]}]
}

proc sram_io::double_rows {devices names} {
    set rows {}
    foreach {left right} $names {
        lappend rows [double_row [device_row [dict get $devices $left]] [device_row [dict get $devices $right]]]
    }
    return $rows
}

# Rows and track plans of the two blocks. DL and DLB take the same tracks in both, so the
# column's data lines can drop straight through the write driver onto the sense amplifier.
# DL and DLB take the outer columns, so in the write driver no track runs beside them below
# the stacks, and in the sense amplifier only VSS does.

# The keepers stay on VDD and the data inverter's PMOS moves to VDD_PERI, so the two take wells
# at the two ends of the block, with the NMOS rows between them for the 1.8 um that wells on
# different nets keep apart (NW.b1). The keepers' well is at the top, next to the column's VDD,
# and the VDD_PERI well at the bottom, next to the sense amplifier on the same rail.
proc sram_io::write_driver {} {
    set devices [read_devices sram_write_driver]
    set rows [list [tap_row nt VDD]]
    lappend rows {*}[centred_rows $devices {XMKL XMKR}]
    lappend rows [line_row WE]
    lappend rows {*}[double_rows $devices {XMLW XMRW XMLP XMRP XMLD XMRD}]
    lappend rows {*}[centred_rows $devices XMDN]
    lappend rows [tap_row pt VSS]
    lappend rows {*}[centred_rows $devices XMDP]
    lappend rows [tap_row nt VDD_PERI]
    set plan [dict create \
        columns {DL NL1 NL2 DN {VDD VSS VDD_PERI}} \
        mirror {DL DLB DLB DL NL1 NR1 NR1 NL1 NL2 NR2 NR2 NL2 DN D D DN} \
        centre {WE PCH_N} \
        top_pins {DL DLB/r} \
        pins {DL DLB/r D/r PCH_N/c} \
        pairs {{DL DLB/r}}]
    return [list $rows $plan]
}

# The input pair sits at the top, next to the write driver, so the data lines end there. The
# SAE line runs between the NMOS and the PMOS that SAE gates, which keeps its tracks short.
# XMT2 joins those PMOS in a first well, and the latch PMOS take a second well below the hold
# and latch NMOS, so ON, OP, SN and SP do not cross the SAE rows. The column io puts the VDD port
# on the gated rail VDD_PERI and carries both well straps out to its side edges as that rail, so
# they are drawn wide (supply_strap) for the current of the eight amplifiers that share it.
proc sram_io::sense_amp {} {
    variable supply_strap
    set devices [read_devices sram_sense_amp]
    set rows [list [tap_row pt VSS]]
    lappend rows [pair_row [dict get $devices XMIL] [dict get $devices XMIR] "left first"]
    lappend rows [pair_row [dict get $devices XMIL] [dict get $devices XMIR] "right first"]
    # second strap under the pair, so that DLB, like DL, runs beside VSS and not beside SAE
    lappend rows [tap_row pt VSS]
    # SAE gates on the centre line reach the left track only, since the line joins the halves
    foreach row [centred_rows $devices {XMT XMEN}] {
        lappend rows [left_only $row SAE]
    }
    lappend rows [line_row SAE]
    lappend rows [tap_row nt VDD $supply_strap]
    lappend rows {*}[double_rows $devices {XMRL XMRR}]
    lappend rows [left_only [centred [device_row [dict get $devices XMEP]]] SAE]
    lappend rows {*}[centred_rows $devices XMT2]
    lappend rows {*}[double_rows $devices {XMHL XMHR XMNL XMNR XMSNN XMSPN}]
    lappend rows [tap_row nt VDD $supply_strap]
    lappend rows {*}[double_rows $devices {XMPL XMPR XMSNP XMSPP XMB1 XMQ1 XMB2 XMQ2 XMM1 XMO1 XMM2 XMO2}]
    lappend rows {*}[double_rows $devices {XMB3 XMQ3 XMB4 XMQ4 XMM3 XMO3 XMM4 XMO4}]
    # The sleep holds share a row under the output gate, XMQH on the right beside the Q track and
    # XMSH on the left, where SQ is the last net of its column. On the right, NO takes the SQ
    # column below SQ, so a hold there would run the SQ track into NO. The SLEEP line under the
    # row joins the column ios.
    lappend rows {*}[double_rows $devices {XMSH XMQH}]
    lappend rows [line_row SLEEP]
    lappend rows [tap_row pt VSS]

    # The right half of the tracks is the mirror image of the left with each net's partner,
    # so DN and DP, ON and OP, SN and SP see the same neighbours and the same lengths. The VSS
    # track stands between the SAE and SAEB tracks and between DL and TAIL.
    set plan [dict create \
        columns {{DL SAE T2 SQB NM} VSS {TAIL SAEB SQ} {DN QM} {DP SN} {ON NB} {OP SLEEP} VDD} \
        mirror {DL DLB DLB DL DN DP DP DN ON OP OP ON SN SP SP SN SQB SQ SQ SQB QM Q Q QM NB NQ NQ NB NM NO NO NM} \
        top_pins {DL DLB/r} \
        pins {DL DLB/r Q/r} \
        pairs {{DL DLB/r}}]
    return [list $rows $plan]
}

# Both blocks take the width of the wider one.
proc sram_io::shared_width {} {
    set width 0
    foreach block {write_driver sense_amp} {
        lassign [$block] rows plan
        set width [expr {max($width, [need_width $rows $plan])}]
    }
    return $width
}

proc draw_write_driver {} {
    set width [sram_io::shared_width]
    lassign [sram_io::write_driver] rows plan
    dict set plan width $width
    return [sram_io::build sram_write_driver $rows $plan]
}

proc draw_sense_amp {} {
    set width [sram_io::shared_width]
    lassign [sram_io::sense_amp] rows plan
    dict set plan width $width
    return [sram_io::build sram_sense_amp $rows $plan]
}
