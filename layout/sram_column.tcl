# Run with: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/sram_column.tcl

set layout_dir [file dirname [file normalize [info script]]]
set root [file dirname $layout_dir]
set out_dir $root/build/layout
file mkdir $out_dir
cd $out_dir
units microns
drc off
snap internal

# SIZES FROM THE SCHEMATIC

# Returns instance -> {model w l} for every MOS line of a leaf, so the layout never holds a size.
proc read_sizes {cell} {
    global root
    set sizes [dict create]
    set file [open $root/cells/$cell.spice]
    foreach line [split [read $file] "\n"] {
        if {![regexp -nocase {^(X\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(sg13_lv_[np]mos)\s+(.*)$} $line -> name model params]} {
            continue
        }
        regexp -nocase {\mw=([0-9.]+)u} $params -> w
        regexp -nocase {\ml=([0-9.]+)u} $params -> l
        dict set sizes [string toupper $name] [list $model $w $l]
    }
    close $file
    if {[dict size $sizes] == 0} {error "no devices read from cells/$cell.spice"}
    return $sizes
}

# DEVICES

# Generates one device with the kit's generator and records its geometry in its own coordinates:
# bbox, diffusion, poly, the left and right diffusion contacts and any gate contacts.
proc device {sizes name args} {
    global geometry
    lassign [dict get $sizes $name] model w l
    set options [dict create nf 1 m 1 guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0]
    set options [dict merge $options $args]
    set cell [magic::gencell_makecell sg13g2::$model w $w l $l {*}$options]
    if {[info exists geometry($cell)]} {return $cell}

    set current [cellname list self]
    load $cell
    select top cell
    set bbox [box values]
    lassign $bbox x1 y1 x2 y2
    if {$model eq "sg13_lv_nmos"} {set diff ndiff; set contact ndc} else {set diff pdiff; set contact pdc}
    set g [dict create bbox $bbox w $w l $l]
    box values $x1 $y1 0 $y2
    select area $contact
    dict set g left [select bbox]
    box values 0 $y1 $x2 $y2
    select area $contact
    dict set g right [select bbox]
    box values $x1 $y1 $x2 $y2
    select area $diff
    dict set g diff [select bbox]
    select area poly
    dict set g poly [select bbox]
    box values $x1 0 $x2 $y2
    select area pc
    dict set g top [select bbox]
    box values $x1 $y1 $x2 0
    select area pc
    dict set g bottom [select bbox]
    select clear
    set geometry($cell) $g
    load $current
    return $cell
}

proc geo {cell key} {
    global geometry
    return [dict get $geometry($cell) $key]
}

proc center {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Places a device with its own origin at x y; returns the offset for its geometry.
proc place {cell x y} {
    lassign [geo $cell bbox] x1 y1
    box values [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x1}] [expr {$y + $y1}]
    getcell $cell
    return [list $x $y]
}

proc at {cell key offset} {
    lassign [geo $cell $key] x1 y1 x2 y2
    lassign $offset dx dy
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# PAINT

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# A wire along a centreline, squared off half a width beyond each end.
proc wire {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# Via1 with its Metal2 ends along y, for a vertical track, and its Metal1 ends along x.
proc via1 {x y {m1_width 0.30} {m1_height 0.22}} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m1 [expr {$x - $m1_width / 2.0}] [expr {$y - $m1_height / 2.0}] [expr {$x + $m1_width / 2.0}] [expr {$y + $m1_height / 2.0}]
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
}

# Via2 with Metal2 and Metal3 pads large enough for the minimum area of a lone pad; on a
# vertical Metal3 track the Metal3 pad keeps to the track's width.
proc via2 {x y {metal3 horizontal}} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    if {$metal3 eq "vertical"} {
        rect m3 [expr {$x - 0.1}] [expr {$y - 0.19}] [expr {$x + 0.1}] [expr {$y + 0.19}]
    } else {
        rect m3 [expr {$x - 0.19}] [expr {$y - 0.15}] [expr {$x + 0.19}] [expr {$y + 0.15}]
    }
}

# Substrate tie (p+ in the substrate) or well tie (n+ in the n-well). A tie that stands alone
# must meet the minimum Activ area at 0.36 um square, and a p-tap the pSD area at 0.46 um.
proc tap {kind x y length {height 0.36}} {
    set h [expr {max($length, 0.36) / 2.0}]
    set v [expr {$height / 2.0}]
    if {$kind eq "p"} {set contact psc; set diff psd} else {set contact nsc; set diff nsd}
    rect $diff [expr {$x - $h}] [expr {$y - $v}] [expr {$x + $h}] [expr {$y + $v}]
    rect $contact [expr {$x - $h + 0.07}] [expr {$y - 0.08}] [expr {$x + $h - 0.07}] [expr {$y + 0.08}]
    rect m1 [expr {$x - $h}] [expr {$y - $v}] [expr {$x + $h}] [expr {$y + $v}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc start_cell {name} {
    load $name -silent
    select top cell
    erase *
    select area
    delete
    box values 0 0 0 0
}

proc write_cell {name} {
    global out_dir
    gds write $out_dir/$name.gds
}

# COLUMN TRACKS

# Metal2 tracks that every tile of the column shares, at the pitch that keeps Metal2 apart.
set track_pitch 0.45
set rail 0.30

# CELL TILE

proc draw_cell {} {
    global track_pitch rail tile
    set sizes [read_sizes sram_cell]
    set access_q [device $sizes XMAQ botc 1]
    set access_qb [device $sizes XMAQB botc 1]
    set down_q [device $sizes XMDQ]
    set down_qb [device $sizes XMDQB]
    set up_q [device $sizes XMUQ]
    set up_qb [device $sizes XMUQB]

    # Horizontal plan: tracks VSS and BL, then access, pull-down, pull-down, access, then BLB,
    # VSS_CELL and VDD. The Q and QB risers stand on the access devices' inner contacts, and the
    # VSS_CELL plate fills the gap between the pull-downs.
    set gap 0.3
    set x_vss 0.25
    set x_bl [expr {$x_vss + $track_pitch}]
    set x_aq [expr {$x_bl + 0.5}]
    set x_dq [expr {$x_aq + [lindex [geo $access_q bbox] 2] + $gap - [lindex [geo $down_q bbox] 0]}]
    set middle [expr {max([lindex [geo $down_q bbox] 2] + $gap / 2.0, [lindex [geo $up_q diff] 2] + 0.12)}]
    set x_mid [expr {$x_dq + $middle}]
    set x_dqb [expr {$x_mid + $middle}]
    set x_aqb [expr {$x_dqb + [lindex [geo $down_qb bbox] 2] + $gap - [lindex [geo $access_qb bbox] 0]}]
    set x_blb [expr {$x_aqb + 0.5}]
    set x_vct [expr {$x_blb + $track_pitch}]
    set x_vdt [expr {$x_vct + $track_pitch}]
    set tile_width [expr {$x_vdt + 0.25}]

    # Vertical plan: VSS_CELL rail on the lower edge, the wordline contacts, the NMOS row, a
    # channel with the two cross-coupling wires, the PMOS row, and VDD on the upper edge.
    set y_floor [expr {$rail / 2.0 + 0.18}]
    set y_nb 0
    foreach cell [list $access_q $access_qb $down_q $down_qb] {
        set below [expr {[lindex [geo $cell diff] 1] - [lindex [geo $cell bbox] 1]}]
        set y_nb [expr {max($y_nb, $y_floor + $below - [lindex [geo $cell diff] 1])}]
    }
    set y_ntop [expr {$y_nb + max([lindex [geo $down_q diff] 3], [lindex [geo $access_q diff] 3])}]
    set y_q [expr {$y_ntop + 0.25}]
    set y_qb [expr {$y_q + 0.36}]
    set y_pbot [expr {max($y_ntop + 0.62, $y_qb + 0.25)}]
    set y_pb [expr {$y_pbot - [lindex [geo $up_q diff] 1]}]
    set y_ptop [expr {$y_pb + [lindex [geo $up_q diff] 3]}]
    set y_pbox [expr {$y_pb + [lindex [geo $up_q bbox] 3]}]
    set height [expr {max($y_pbox + 0.18 + $rail / 2.0, $y_ptop + 0.21 + 0.15)}]
    set height [expr {ceil($height * 100.0 - 1e-6) / 100.0}]

    start_cell sram_cell

    # devices
    set o_aq [place $access_q $x_aq $y_nb]
    set o_dq [place $down_q $x_dq $y_nb]
    set o_dqb [place $down_qb $x_dqb $y_nb]
    set o_aqb [place $access_qb $x_aqb $y_nb]
    set o_uq [place $up_q $x_dq $y_pb]
    set o_uqb [place $up_qb $x_dqb $y_pb]

    # joined gates of each inverter
    foreach down [list $down_q $down_qb] up [list $up_q $up_qb] x [list $x_dq $x_dqb] {
        set lg [expr {min([geo $down l], [geo $up l])}]
        set y1 [expr {$y_nb + [lindex [geo $down poly] 3] - 0.01}]
        set y2 [expr {$y_pb + [lindex [geo $up poly] 1] + 0.01}]
        rect poly [expr {$x - $lg / 2.0}] $y1 [expr {$x + $lg / 2.0}] $y2
    }

    # cross-coupling: Q to the QB inverter's gate, QB to the Q inverter's gate
    lassign [center [at $access_q right $o_aq]] x_aqr y_nc
    lassign [center [at $down_q left $o_dq]] x_dql
    lassign [center [at $down_q right $o_dq]] x_dqr
    lassign [center [at $down_qb left $o_dqb]] x_dqbl
    lassign [center [at $down_qb right $o_dqb]] x_dqbr
    lassign [center [at $access_qb left $o_aqb]] x_aqbl
    lassign [center [at $up_q left $o_uq]] x_uql y_pc
    lassign [center [at $up_q right $o_uq]] x_uqr
    lassign [center [at $up_qb left $o_uqb]] x_uqbl
    lassign [center [at $up_qb right $o_uqb]] x_uqbr
    # Each riser stands on the access device's contact, clear of the pull-down's contact and gate.
    set x_rq $x_aqr
    set x_rqb $x_aqbl

    wire m1 0.16 $x_aqr $y_nc $x_dql $y_nc
    wire m1 0.16 $x_rq $y_nc $x_rq $y_pc
    wire m1 0.16 $x_rq $y_pc $x_uql $y_pc
    wire m1 0.16 $x_rq $y_q $x_dqb $y_q
    gate_contact $x_dqb $y_q

    wire m1 0.16 $x_dqbr $y_nc $x_aqbl $y_nc
    wire m1 0.16 $x_rqb $y_nc $x_rqb $y_pc
    wire m1 0.16 $x_rqb $y_pc $x_uqbr $y_pc
    wire m1 0.16 $x_dq $y_qb $x_rqb $y_qb
    gate_contact $x_dq $y_qb

    # VSS_CELL drop and rail
    # one solid plate between the pull-down sources, so no notch opens beside the contacts
    set y_top [expr {min([lindex [at $down_q right $o_dq] 3], [lindex [at $down_qb left $o_dqb] 3])}]
    rect m1 [expr {$x_dqr - 0.13}] 0 [expr {$x_dqbl + 0.13}] $y_top
    rect m1 [expr {$x_vss + 0.45}] [expr {-$rail / 2.0}] [expr {$x_vct + 0.15}] [expr {$rail / 2.0}]
    via1 $x_vct 0

    # VDD rise, rail and well tie
    set y_bottom [expr {max([lindex [at $up_q right $o_uq] 1], [lindex [at $up_qb left $o_uqb] 1])}]
    rect m1 [expr {$x_uqr - 0.13}] $y_bottom [expr {$x_uqbl + 0.13}] $height
    rect m1 0.1 [expr {$height - $rail / 2.0}] [expr {$x_vdt + 0.15}] [expr {$height + $rail / 2.0}]
    tap n [expr {$x_mid}] $height [expr {$x_vdt - $x_bl - 0.6}] $rail
    via1 $x_vdt $height
    set well_bottom [expr {$y_pbot - 0.31}]
    rect nwell 0 $well_bottom $tile_width [expr {$height + 0.15 + 0.31}]

    # substrate tie on the lower edge, under the VSS track
    tap p $x_vss 0 0.46 0.46
    via1 $x_vss 0

    # bitlines
    lassign [center [at $access_q left $o_aq]] x_aql
    lassign [center [at $access_qb right $o_aqb]] x_aqbr
    wire m1 0.16 $x_bl $y_nc $x_aql $y_nc
    via1 $x_bl $y_nc
    wire m1 0.16 $x_aqbr $y_nc $x_blb $y_nc
    via1 $x_blb $y_nc

    # wordline
    lassign [center [at $access_q bottom $o_aq]] x_wq y_wl
    lassign [center [at $access_qb bottom $o_aqb]] x_wqb
    # The stack sits below the contact, so the pad keeps the generator's spacing to the diffusion contacts.
    foreach x [list $x_wq $x_wqb] {
        rect m1 [expr {$x - 0.17}] [expr {$y_wl - 0.22}] [expr {$x + 0.17}] [expr {$y_wl + 0.08}]
        via1 $x [expr {$y_wl - 0.07}]
        via2 $x [expr {$y_wl - 0.07}]
    }
    set y_wl [expr {$y_wl - 0.07}]
    rect m3 0 [expr {$y_wl - 0.15}] $tile_width [expr {$y_wl + 0.15}]

    # tracks
    foreach x [list $x_vss $x_bl $x_blb $x_vct $x_vdt] {
        rect m2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $height
    }

    # ports
    pin BL m2 [expr {$x_bl - 0.1}] [expr {$height / 2.0}] [expr {$x_bl + 0.1}] [expr {$height / 2.0 + 0.2}]
    pin BLB m2 [expr {$x_blb - 0.1}] [expr {$height / 2.0}] [expr {$x_blb + 0.1}] [expr {$height / 2.0 + 0.2}]
    pin WL m3 [expr {$x_mid - 0.1}] [expr {$y_wl - 0.15}] [expr {$x_mid + 0.1}] [expr {$y_wl + 0.15}]
    pin Q m1 [expr {$x_rq - 0.08}] [expr {$y_nc + 0.2}] [expr {$x_rq + 0.08}] [expr {$y_nc + 0.36}]
    pin QB m1 [expr {$x_rqb - 0.08}] [expr {$y_nc + 0.2}] [expr {$x_rqb + 0.08}] [expr {$y_nc + 0.36}]
    pin VDD m2 [expr {$x_vdt - 0.1}] [expr {$height / 2.0}] [expr {$x_vdt + 0.1}] [expr {$height / 2.0 + 0.2}]
    pin VSS_CELL m2 [expr {$x_vct - 0.1}] [expr {$height / 2.0}] [expr {$x_vct + 0.1}] [expr {$height / 2.0 + 0.2}]
    pin VSS m2 [expr {$x_vss - 0.1}] [expr {$height / 2.0}] [expr {$x_vss + 0.1}] [expr {$height / 2.0 + 0.2}]

    write_cell sram_cell
    set tile [dict create width $tile_width height $height x_vss $x_vss x_bl $x_bl x_blb $x_blb \
        x_vct $x_vct x_vdt $x_vdt y_wl $y_wl]
}

# Metal1 across two facing diffusion contacts, over the heights they share; returns its centre.
proc link {a b} {
    set y1 [expr {max([lindex $a 1], [lindex $b 1])}]
    set y2 [expr {min([lindex $a 3], [lindex $b 3])}]
    if {$y2 - $y1 < 0.16} {error "contacts at [center $a] and [center $b] share too little height"}
    rect m1 [lindex [center $a] 0] $y1 [lindex [center $b] 0] $y2
    return [expr {($y1 + $y2) / 2.0}]
}

# Poly contact on a joined gate, with its Metal1 pad.
proc gate_contact {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
}

# PRECHARGE TILE

# Three PMOS in a row in one well: precharge BL, equalize, precharge BLB, gates joined below on
# PCH_N, VDD on the upper edge. The lower edge meets the last cell tile's VSS_CELL rail and half
# substrate tie, so the first Metal1 sits 0.41 um above it.
proc draw_precharge {} {
    global track_pitch rail tile precharge
    set sizes [read_sizes sram_precharge]
    set left [device $sizes XMPBL botc 1]
    set middle [device $sizes XMEQ botc 1]
    set right [device $sizes XMPBLB botc 1]
    set x_bl [dict get $tile x_bl]
    set x_blb [dict get $tile x_blb]
    set x_vdt [dict get $tile x_vdt]
    set tile_width [dict get $tile width]

    # PMOS bounding boxes hold their own well, so the devices are spaced by their diffusions.
    set gap 0.3
    set x_left [expr {$x_bl + 0.3 - [lindex [geo $left diff] 0]}]
    set x_middle [expr {$x_left + [lindex [geo $left diff] 2] + $gap - [lindex [geo $middle diff] 0]}]
    set x_right [expr {$x_middle + [lindex [geo $middle diff] 2] + $gap - [lindex [geo $right diff] 0]}]
    if {$x_right + [lindex [geo $right diff] 2] > $x_blb - 0.3} {error "precharge devices do not fit between the bitlines"}

    set y_gate 0.57
    # each device stands on its own gate contact, so the PCH_N wire is straight
    set y_ptop 0
    set y_pbox 0
    set y_pbot 1e9
    foreach cell [list $left $middle $right] {
        set y_row($cell) [expr {$y_gate - [lindex [center [geo $cell bottom]] 1]}]
        set y_ptop [expr {max($y_ptop, $y_row($cell) + [lindex [geo $cell diff] 3])}]
        set y_pbox [expr {max($y_pbox, $y_row($cell) + [lindex [geo $cell bbox] 3])}]
        set y_pbot [expr {min($y_pbot, $y_row($cell) + [lindex [geo $cell diff] 1])}]
    }
    set height [expr {max($y_pbox + 0.18 + $rail / 2.0, $y_ptop + 0.21 + 0.15)}]
    set height [expr {ceil($height * 100.0 - 1e-6) / 100.0}]

    start_cell sram_precharge
    set o_left [place $left $x_left $y_row($left)]
    set o_middle [place $middle $x_middle $y_row($middle)]
    set o_right [place $right $x_right $y_row($right)]

    # gates
    lassign [center [at $left bottom $o_left]] x_g1 y_g
    lassign [center [at $right bottom $o_right]] x_g3
    wire m1 0.16 $x_g1 $y_g $x_g3 $y_g

    # BL and BLB junctions to their tracks
    lassign [center [at $left left $o_left]] x_vl
    lassign [center [at $right right $o_right]] x_vr
    set y_jbl [link [at $left right $o_left] [at $middle left $o_middle]]
    set y_jblb [link [at $middle right $o_middle] [at $right left $o_right]]

    # The vias sit high on the precharge devices' contacts, to leave room below for a PCH_N stack.
    lassign [center [at $left right $o_left]] x_jbl
    set y_jbl [expr {max($y_jbl, [lindex [at $left right $o_left] 3] - 0.11)}]
    lassign [center [at $right left $o_right]] x_jblb
    set y_jblb [expr {max($y_jblb, [lindex [at $right left $o_right] 3] - 0.11)}]
    set y_c [expr {min($y_jbl, $y_jblb)}]
    via1 $x_jbl $y_jbl 0.22 0.30
    via1 $x_jblb $y_jblb 0.22 0.30
    wire m2 0.2 $x_bl $y_jbl $x_jbl $y_jbl
    wire m2 0.2 $x_jblb $y_jblb $x_blb $y_jblb
    rect m2 [expr {$x_bl - 0.1}] 0 [expr {$x_bl + 0.1}] $y_jbl
    rect m2 [expr {$x_blb - 0.1}] 0 [expr {$x_blb + 0.1}] $y_jblb

    # VDD
    wire m1 0.16 $x_vl [lindex [center [at $left left $o_left]] 1] $x_vl $height
    wire m1 0.16 $x_vr [lindex [center [at $right right $o_right]] 1] $x_vr $height
    rect m1 0.1 [expr {$height - $rail / 2.0}] [expr {$x_vdt + 0.15}] [expr {$height + $rail / 2.0}]
    tap n [expr {($x_vl + $x_vr) / 2.0}] $height [expr {$x_vr - $x_vl - 0.6}] $rail
    via1 $x_vdt $height
    rect m2 [expr {$x_vdt - 0.1}] 0 [expr {$x_vdt + 0.1}] $height
    rect nwell 0 [expr {$y_pbot - 0.31}] $tile_width [expr {$height + 0.46}]

    pin BL m2 [expr {$x_bl - 0.1}] 0 [expr {$x_bl + 0.1}] 0.2
    pin BLB m2 [expr {$x_blb - 0.1}] 0 [expr {$x_blb + 0.1}] 0.2
    pin PCH_N m1 [expr {$x_g1 - 0.08}] [expr {$y_g - 0.08}] [expr {$x_g1 + 0.08}] [expr {$y_g + 0.08}]
    pin VDD m2 [expr {$x_vdt - 0.1}] 0 [expr {$x_vdt + 0.1}] 0.2

    write_cell sram_precharge
    set precharge [dict create height $height y_gate $y_g x_gate $x_g1 y_junction $y_c]
}

# COLUMN MUX TILE

# NMOS pair on top with SEL above it, PMOS pair below with SEL_N under it and VDD on the lower
# edge. The upper edge meets the first cell tile's VSS_CELL rail and carries the same half
# substrate tie, so the mux alone has its NMOS bodies tied. DL and DLB leave downwards on Metal2.
proc draw_colmux {} {
    global track_pitch rail tile colmux
    set sizes [read_sizes sram_colmux]
    set n_left [device $sizes XMNBL topc 1]
    set n_right [device $sizes XMNBLB topc 1]
    set p_left [device $sizes XMPBL botc 1]
    set p_right [device $sizes XMPBLB botc 1]
    set x_vss [dict get $tile x_vss]
    set x_bl [dict get $tile x_bl]
    set x_blb [dict get $tile x_blb]
    set x_vdt [dict get $tile x_vdt]
    set tile_width [dict get $tile width]

    set x_left [expr {$x_bl + 0.55 - min([lindex [geo $n_left bbox] 0], [lindex [geo $p_left diff] 0])}]
    set x_right [expr {$x_blb - 0.55 - max([lindex [geo $n_right bbox] 2], [lindex [geo $p_right diff] 2])}]

    # vertical plan from the lower edge
    set y_rail_top [expr {$rail / 2.0}]
    set y_seln [expr {$y_rail_top + 0.18 + 0.08 + 0.02}]
    set y_prow [expr {$y_seln - [lindex [center [geo $p_left bottom]] 1]}]
    set y_pdiff_top [expr {$y_prow + [lindex [geo $p_left diff] 3]}]
    set y_nrow [expr {$y_pdiff_top + 0.62 - [lindex [geo $n_left diff] 1]}]
    set y_nrow [expr {max($y_nrow, $y_prow + [lindex [geo $p_left bbox] 3] + 0.18 - [lindex [geo $n_left bbox] 1])}]
    set y_sel [expr {$y_nrow + [lindex [center [geo $n_left top]] 1]}]
    set height [expr {$y_sel + 0.08 + 0.18 + 0.23 + 0.02}]
    set height [expr {ceil($height * 100.0 - 1e-6) / 100.0}]

    start_cell sram_colmux
    set o_nl [place $n_left $x_left $y_nrow]
    set o_nr [place $n_right $x_right $y_nrow]
    set o_pl [place $p_left $x_left $y_prow]
    set o_pr [place $p_right $x_right $y_prow]

    # gates
    wire m1 0.16 $x_left $y_sel $x_right $y_sel
    wire m1 0.16 $x_left $y_seln $x_right $y_seln

    # transmission gates: outer contacts to the bitlines, inner ones to the data lines
    lassign [center [at $n_left left $o_nl]] x_nl1 y_nc
    lassign [center [at $n_left right $o_nl]] x_nl2
    lassign [center [at $n_right left $o_nr]] x_nr1
    lassign [center [at $n_right right $o_nr]] x_nr2
    lassign [center [at $p_left left $o_pl]] x_pl1 y_pc
    lassign [center [at $p_left right $o_pl]] x_pl2
    lassign [center [at $p_right left $o_pr]] x_pr1
    lassign [center [at $p_right right $o_pr]] x_pr2
    foreach {xn xp} [list $x_nl1 $x_pl1 $x_nl2 $x_pl2 $x_nr1 $x_pr1 $x_nr2 $x_pr2] {
        wire m1 0.16 $xn $y_nc $xn $y_pc
        wire m1 0.16 $xn $y_pc $xp $y_pc
    }
    wire m1 0.16 $x_bl $y_nc $x_nl1 $y_nc
    wire m1 0.16 $x_nr2 $y_nc $x_blb $y_nc
    via1 $x_bl $y_nc
    via1 $x_blb $y_nc
    rect m2 [expr {$x_bl - 0.1}] $y_nc [expr {$x_bl + 0.1}] $height
    rect m2 [expr {$x_blb - 0.1}] $y_nc [expr {$x_blb + 0.1}] $height
    foreach x [list $x_nl2 $x_nr1] {
        via1 $x $y_nc
        rect m2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $y_nc
    }

    # VDD rail and well tie on the lower edge, substrate tie on the upper edge
    rect m1 0.1 [expr {-$rail / 2.0}] [expr {$x_vdt + 0.15}] [expr {$rail / 2.0}]
    tap n [expr {($x_nl2 + $x_nr1) / 2.0}] 0 [expr {$x_nr1 - $x_nl2}] $rail
    via1 $x_vdt 0
    rect m2 [expr {$x_vdt - 0.1}] 0 [expr {$x_vdt + 0.1}] $height
    rect nwell 0 -0.46 $tile_width [expr {$y_pdiff_top + 0.31}]
    tap p $x_vss $height 0.46 0.46
    via1 $x_vss $height
    rect m2 [expr {$x_vss - 0.1}] 0 [expr {$x_vss + 0.1}] $height

    pin BL m2 [expr {$x_bl - 0.1}] [expr {$height - 0.2}] [expr {$x_bl + 0.1}] $height
    pin BLB m2 [expr {$x_blb - 0.1}] [expr {$height - 0.2}] [expr {$x_blb + 0.1}] $height
    pin DL m2 [expr {$x_nl2 - 0.1}] 0 [expr {$x_nl2 + 0.1}] 0.2
    pin DLB m2 [expr {$x_nr1 - 0.1}] 0 [expr {$x_nr1 + 0.1}] 0.2
    pin SEL m1 [expr {$x_left - 0.08}] [expr {$y_sel - 0.08}] [expr {$x_left + 0.08}] [expr {$y_sel + 0.08}]
    pin SEL_N m1 [expr {$x_left - 0.08}] [expr {$y_seln - 0.08}] [expr {$x_left + 0.08}] [expr {$y_seln + 0.08}]
    pin VDD m2 [expr {$x_vdt - 0.1}] 0 [expr {$x_vdt + 0.1}] 0.2
    pin VSS m2 [expr {$x_vss - 0.1}] 0 [expr {$x_vss + 0.1}] 0.2

    write_cell sram_colmux
    set colmux [dict create height $height x_dl $x_nl2 x_dlb $x_nr1 y_sel $y_sel y_seln $y_seln x_gate $x_left]
}

# COLUMN

# A label on the top cell over a subcell's metal, with a scrap of the same metal under it.
proc top_pin {name layer x y {w 0.2} {h 0.2}} {
    pin $name $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc draw_column {} {
    global tile precharge colmux column
    set height [dict get $tile height]
    set mux_height [dict get $colmux height]
    set rows 16

    start_cell sram_column
    box values 0 0 0 0
    getcell sram_colmux child 0 $mux_height parent 0 0
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $height}]
        if {$row % 2 == 0} {
            getcell sram_cell child 0 0 parent 0 $y
        } else {
            getcell sram_cell v child 0 $height parent 0 $y
        }
    }
    set y_top [expr {$rows * $height}]
    getcell sram_precharge child 0 0 parent 0 $y_top

    set y_mux [expr {-$mux_height}]
    top_pin DL m2 [dict get $colmux x_dl] [expr {$y_mux + 0.1}]
    top_pin DLB m2 [dict get $colmux x_dlb] [expr {$y_mux + 0.1}]
    for {set row 0} {$row < $rows} {incr row} {
        set y_wl [dict get $tile y_wl]
        if {$row % 2 == 0} {
            set y [expr {$row * $height + $y_wl}]
        } else {
            set y [expr {($row + 1) * $height - $y_wl}]
        }
        top_pin WL$row m3 [expr {[dict get $tile width] / 2.0}] $y 0.2 0.3
    }
    top_pin PCH_N m1 [dict get $precharge x_gate] [expr {$y_top + [dict get $precharge y_gate]}] 0.16 0.16
    top_pin SEL m1 [dict get $colmux x_gate] [expr {$y_mux + [dict get $colmux y_sel]}] 0.16 0.16
    top_pin SEL_N m1 [dict get $colmux x_gate] [expr {$y_mux + [dict get $colmux y_seln]}] 0.16 0.16
    set y_middle [expr {$height / 2.0 + 0.1}]
    top_pin VDD m2 [dict get $tile x_vdt] $y_middle
    top_pin VSS_CELL m2 [dict get $tile x_vct] $y_middle
    top_pin VSS m2 [dict get $tile x_vss] $y_middle

    write_cell sram_column
    set column [dict create width [dict get $tile width] bottom $y_mux top [expr {$y_top + [dict get $precharge height]}]]
}

# COLUMN WITH ITS WRITE DRIVER AND SENSE AMPLIFIER

# Via stack from Metal2 up to Metal4, with pads for the minimum area of each lone metal.
proc via23 {x y} {
    via2 $x $y
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect m4 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
}

proc shifted {place dx dy} {
    lassign $place layer x1 y1 x2 y2
    return [list $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# The write driver and then the sense amplifier hang below the mux, both shifted right so that
# the VSS strap on Metal4 passes left of them. DL and DLB leave the mux on Metal2, jog to the
# blocks' Metal3 tracks and run down both blocks. PCH_N comes from the precharge gates down a
# Metal4 strap. VDD and VSS reach the blocks' Metal2 straps on Metal4, VSS straight down from the
# column's track and VDD, which only the write driver's keepers take, right of the blocks when
# they are wider than the column. WE and SAE run
# across on the blocks' Metal2 lines, carried out to both side edges, so that column ios placed
# side by side join them into one line; so do SLEEP and the gated rail VDD_PERI, which feeds the
# sense amplifier and the write driver's data inverter.
proc draw_column_io {} {
    global tile colmux precharge column out_dir
    set driver [draw_write_driver]
    set amplifier [draw_sense_amp]
    foreach cell {sram_write_driver sram_sense_amp} {
        load $cell
        gds write $out_dir/$cell.gds
    }
    lassign [dict get $driver _size] driver_width driver_height
    lassign [dict get $amplifier _size] amplifier_width amplifier_height

    set x_io 0.8
    set y_mux [dict get $column bottom]
    set y_dl [expr {$y_mux - 0.6}]
    set y_dlb [expr {$y_mux - 1.2}]
    set y_driver [expr {$y_mux - 1.8 - $driver_height}]
    set y_amplifier [expr {$y_driver - 1.0 - $amplifier_height}]
    set x_vss [dict get $tile x_vss]
    set x_column_vdd [dict get $tile x_vdt]
    set x_vdd [expr {max($x_column_vdd, $x_io + max($driver_width, $amplifier_width) + 0.6)}]
    # Column ios abut side by side, so the 0.4 um Metal4 strap at x_vdd keeps 0.21 um to the next
    # one's VSS strap at x_vss (M4.b).
    set width [expr {max([dict get $tile width], $x_vdd + 0.3, $x_vdd - $x_vss + 0.61)}]
    set width [expr {ceil($width * 100.0 - 1e-6) / 100.0}]

    start_cell sram_column_io
    getcell sram_column child 0 0 parent 0 0
    getcell sram_write_driver child 0 0 parent $x_io $y_driver
    getcell sram_sense_amp child 0 0 parent $x_io $y_amplifier

    # data lines
    foreach net {DL DLB} y_jog [list $y_dl $y_dlb] x_column [list [dict get $colmux x_dl] [dict get $colmux x_dlb]] {
        lassign [shifted [dict get $driver $net] $x_io $y_driver] - x1 - x2 y_driver_top
        lassign [shifted [dict get $amplifier $net] $x_io $y_amplifier] - - y_amplifier_pin
        set x_track [expr {($x1 + $x2) / 2.0}]
        rect m2 [expr {$x_column - 0.1}] $y_jog [expr {$x_column + 0.1}] $y_mux
        wire m2 0.2 $x_column $y_jog $x_track $y_jog
        via2 $x_track $y_jog vertical
        rect m3 [expr {$x_track - 0.1}] $y_amplifier_pin [expr {$x_track + 0.1}] $y_jog
        set y_pin($net) $y_jog
        set x_pin($net) $x_track
    }

    # precharge
    set x_pch [dict get $precharge x_gate]
    set y_pch [expr {[dict get $column top] - [dict get $precharge height] + [dict get $precharge y_gate]}]
    set y_clear [expr {[dict get $column top] - [dict get $precharge height] + [dict get $precharge y_junction] - 0.15}]
    if {$y_pch + 0.19 + 0.21 > $y_clear} {error "no room for the PCH_N via stack under the bitline jogs"}
    via1 $x_pch $y_pch
    via23 $x_pch $y_pch
    lassign [shifted [dict get $driver PCH_N] $x_io $y_driver] - x1 y1 x2 y2
    # The pin is the upper end of the driver's track, so the via stands back from the end.
    set x_driver_pch [expr {($x1 + $x2) / 2.0}]
    set y_driver_pch [expr {$y2 - 0.16}]
    rect via3 [expr {$x_driver_pch - 0.1}] [expr {$y_driver_pch - 0.1}] [expr {$x_driver_pch + 0.1}] [expr {$y_driver_pch + 0.1}]
    rect m3 [expr {$x_driver_pch - 0.1}] [expr {$y2 - 0.4}] [expr {$x_driver_pch + 0.1}] $y2
    wire m4 0.3 $x_pch $y_pch $x_pch $y_driver_pch
    wire m4 0.3 $x_pch $y_driver_pch $x_driver_pch $y_driver_pch

    # supplies
    # VSS drops from the column's track onto the first VSS strap of each block. VDD drops from
    # the column's track onto the write driver's upper strap, which feeds the keepers. Every
    # VDD_PERI strap (the write driver's lower one and both of the sense amplifier's, whose VDD
    # port is on the gated rail) runs out to both side edges, and a Metal4 strap under the VDD
    # one joins them.
    set y_stack [expr {$y_mux - 0.3}]
    rect m2 [expr {$x_vss - 0.1}] $y_stack [expr {$x_vss + 0.1}] $y_mux
    rect m2 [expr {$x_column_vdd - 0.1}] $y_stack [expr {$x_column_vdd + 0.1}] $y_mux
    via23 $x_vss $y_stack
    via23 $x_column_vdd $y_stack
    wire m4 0.4 $x_column_vdd $y_stack $x_vdd $y_stack
    set y_bottom $y_stack
    foreach block [list $driver $amplifier] y_block [list $y_driver $y_amplifier] {
        lassign [shifted [dict get $block VSS] $x_io $y_block] - x1 y1 x2 y2
        set y [expr {($y1 + $y2) / 2.0}]
        rect m2 [expr {min($x1, $x_vss - 0.19)}] $y1 [expr {max($x2, $x_vss + 0.19)}] $y2
        via23 $x_vss $y
        set y_bottom [expr {min($y_bottom, $y)}]
    }
    wire m4 0.4 $x_vss $y_stack $x_vss $y_bottom

    lassign [shifted [dict get $driver VDD] $x_io $y_driver] - x1 y1 x2 y2
    set y_vdd [expr {($y1 + $y2) / 2.0}]
    rect m2 [expr {min($x1, $x_vdd - 0.19)}] $y1 [expr {max($x2, $x_vdd + 0.19)}] $y2
    via23 $x_vdd $y_vdd
    wire m4 0.4 $x_vdd $y_stack $x_vdd $y_vdd

    set peri {}
    foreach block [list $driver $amplifier] y_block [list $y_driver $y_amplifier] net {VDD_PERI VDD} {
        foreach strap [dict get $block _straps] {
            lassign $strap strap_net y1 y2
            if {$strap_net ne $net} {
                continue
            }
            lappend peri [list [expr {$y1 + $y_block}] [expr {$y2 + $y_block}]]
        }
    }
    set y_peri {}
    foreach strap $peri {
        lassign $strap y1 y2
        set y [expr {($y1 + $y2) / 2.0}]
        rect m2 0 $y1 $width $y2
        via23 $x_vdd $y
        lappend y_peri $y
    }
    set y_peri [lsort -real $y_peri]
    if {[lindex $y_peri end] + 0.6 > $y_vdd} {error "the VDD_PERI strap meets the VDD strap"}
    wire m4 0.4 $x_vdd [lindex $y_peri 0] $x_vdd [lindex $y_peri end]

    # ports
    top_pin DL m3 $x_pin(DL) [expr {$y_pin(DL) - 0.4}]
    top_pin DLB m3 $x_pin(DLB) [expr {$y_pin(DLB) - 0.4}]
    for {set row 0} {$row < 16} {incr row} {
        set y_wl [dict get $tile y_wl]
        set height [dict get $tile height]
        if {$row % 2 == 0} {
            set y [expr {$row * $height + $y_wl}]
        } else {
            set y [expr {($row + 1) * $height - $y_wl}]
        }
        top_pin WL$row m3 [expr {[dict get $tile width] / 2.0}] $y 0.2 0.3
    }
    top_pin PCH_N m4 $x_pch [expr {$y_pch - 1.0}]
    top_pin SEL m1 [dict get $colmux x_gate] [expr {$y_mux + [dict get $colmux y_sel]}] 0.16 0.16
    top_pin SEL_N m1 [dict get $colmux x_gate] [expr {$y_mux + [dict get $colmux y_seln]}] 0.16 0.16
    foreach {net block y_block} [list D $driver $y_driver Q $amplifier $y_amplifier] {
        lassign [shifted [dict get $block $net] $x_io $y_block] layer x1 y1 x2 y2
        pin $net m3 $x1 $y1 $x2 $y2
    }
    foreach {net block y_block} [list WE $driver $y_driver SAE $amplifier $y_amplifier SLEEP $amplifier $y_amplifier] {
        lassign [shifted [dict get $block $net] $x_io $y_block] layer x1 y1 x2 y2
        rect m2 0 $y1 $width $y2
        pin $net m2 0 $y1 0.2 $y2
        pin $net m2 [expr {$width - 0.2}] $y1 $width $y2
    }
    foreach strap $peri {
        lassign $strap y1 y2
        pin VDD_PERI m2 0 $y1 0.2 $y2
        pin VDD_PERI m2 [expr {$width - 0.2}] $y1 $width $y2
    }
    top_pin VDD m4 $x_vdd [expr {$y_stack - 1.0}]
    top_pin VSS_CELL m2 [dict get $tile x_vct] [expr {[dict get $tile height] / 2.0 + 0.1}]
    top_pin VSS m4 $x_vss [expr {$y_stack - 1.0}]

    write_cell sram_column_io
    puts "sram_column_io $width x [expr {[dict get $column top] - $y_amplifier}] um"
}

draw_cell
draw_precharge
draw_colmux
draw_column
if {[file exists $layout_dir/sram_io.tcl]} {
    source $layout_dir/sram_io.tcl
    draw_column_io
}
puts "sram_cell tile [dict get $tile width] x [dict get $tile height] um"
puts "sram_precharge tile [dict get $tile width] x [dict get $precharge height] um"
puts "sram_colmux tile [dict get $tile width] x [dict get $colmux height] um"
puts "sram_column [dict get $column width] x [expr {[dict get $column top] - [dict get $column bottom]}] um"
quit -noprompt
