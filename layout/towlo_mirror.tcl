# Towlo tail mirror layout

# Shared geometry helpers
source [file join [file dirname [info script]] geometry.tcl]

# Drop one via1 on a vertical strip, its metal stretched along it
proc stud1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

# Drop one via1 at the end of a horizontal met1 arm
proc stud1h {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

# Drop one via2 from a vertical met2 line onto a horizontal met3 bus
proc stud2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

proc pin {name layer x0 y0 x1 y1} {
    setbox $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}


# Draw a device cell and keep its gate centre, pad height and half width
# The gate centre sits off the cell's origin where the poly contact is on
# one side only, so it is measured from the drawn gate.
proc device {cell kind w l nf args} {
    global gate_y pad_y half_width
    load $cell -silent
    box values 0 0 0 0
    set params [sky130::sky130_fd_pr__${kind}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nf $nf
    dict set params guard 0
    foreach {key value} $args {
        dict set params $key $value
    }
    sky130::sky130_fd_pr__${kind}_draw $params

    set gate [measure [string map {_01v8_lvt lvt _01v8 ""} $kind]]
    set contact [measure pc]
    set outline [measure *]
    set gate_y($cell) [expr {([lindex $gate 1] + [lindex $gate 3]) / 2.0}]
    set pad_y($cell) [expr {[lindex $contact 3] - 0.085 - $gate_y($cell)}]
    set half_width($cell) [expr {max(-[lindex $outline 0], [lindex $outline 2])}]
}

# Draw the device cells
puts "towlo_mirror: device cells"
set mirror_pitch 0.79     ;# the generator's finger pitch at L = 0.5
set switch_pitch 0.48     ;# and at L = 0.15
# The diode is one finger of the tail's 16.8 um, so the 34:1 ratio is a
# count of identical fingers.
device towlo_mirror_tail nfet_01v8 16.8 0.5 17
device towlo_mirror_diode nfet_01v8 16.8 0.5 1
device towlo_mirror_dummy nfet_01v8 16.8 0.5 2
device towlo_mirror_switch nfet_01v8 8 0.15 34

# Logic devices: name, kind, w, l, left strip, right strip, gate
# The gates contact on top only, so both rails can come in from below.
set logic_nmos {
    MEN nfet_01v8 0.5 0.15 VSS ENB EN
    ME2N nfet_01v8 1 0.15 VSS EN2 ENB
    ME3N nfet_01v8 3 0.15 VSS ENB3 EN2
    ME4N nfet_01v8 0.42 1 VSS SWG ENB3
    MPD nfet_01v8 1 0.15 VSS NB ENB
    MPASSN nfet_01v8_lvt 4 0.15 IBIAS NB EN2
    MKN nfet_01v8 0.42 1 VSS KS SWG
    MKC nfet_01v8 6 8 VSS VSS KS
    MK1N nfet_01v8 0.42 0.15 VSS K1 KS
    MK2N nfet_01v8 0.42 0.15 VSS K2 K1
    MK3N nfet_01v8 1 0.15 VSS KICK K2
}
# ME4P's two fingers are drawn as two devices, which LVS merges
set logic_pmos {
    MEP pfet_01v8 1 0.15 VDD ENB EN
    ME2P pfet_01v8 2 0.15 VDD EN2 ENB
    ME3P pfet_01v8 6 0.15 VDD ENB3 EN2
    ME4PA pfet_01v8 8 0.15 VDD SWG ENB3
    ME4PB pfet_01v8 8 0.15 VDD SWG ENB3
    MPASSP pfet_01v8_lvt 4 0.35 IBIAS NB ENB3
    MKP pfet_01v8 2 0.15 VDD KS SWG
    MK1P pfet_01v8 0.84 0.15 VDD K1 KS
    MK2P pfet_01v8 0.84 0.15 VDD K2 K1
    MK3P pfet_01v8 2 0.15 VDD KICK K2
}
foreach {name kind w l left right gate} [concat $logic_nmos $logic_pmos] {
    device towlo_mirror_[string tolower $name] $kind $w $l 1 botc 0
}

load towlo_mirror -silent
box values 0 0 0 0

# Floorplan
# The diode sits between the two tail halves, so the centroids of MD and MT
# coincide. Two-finger dummies close the row at both ends.
set gap 0.5             ;# between diffusions, clears the 0.21 um poly rule at the pads
set diode_half [expr {0.5 * $mirror_pitch + 0.145}]
set dummy_half [expr {$mirror_pitch + 0.145}]
set tail_half [expr {8.5 * $mirror_pitch + 0.145}]
set tail_x [expr {$diode_half + $gap + $tail_half}]
set dummy_x [expr {$tail_x + $tail_half + $gap + $dummy_half}]
set row_edge [expr {$dummy_x + $dummy_half}]
set ring_x [expr {$row_edge + 1.1}]
set ring_y 9.7          ;# 0.9 um past the gate pads
set switch_y 16.1       ;# 1 um between the two rings, bridged on met1
set switch_ring_y 5.4
set switch_half [expr {17 * $switch_pitch + 0.145}]

# Met2 tracks over the mirror row
# A DT track carries at most about 0.3 mA, from a row end to its nearest
# DT column.
set track(IBIAS) {-0.5 0.5}
set track(VSS_top) {1.2 3.6}
set track(VSS_bottom) {-3.6 -1.2}
set track(DT_top) {5.0 7.8}
set track(DT_bottom) {-7.8 -5.0}

# Met2 tracks over the switch, from its centre
# TAIL and DT carry the whole 3.4 mA on 3.4 um each (1.0 mA/um). Met2 that
# wide needs 0.28 um of space, so SWG is narrowed to 0.34 um.
set switch_track(TAIL) {0.45 3.85}
set switch_track(SWG) {-0.17 0.17}
set switch_track(DT) {-3.85 -0.45}

# Strap a cell's gate contacts on met1, above and below its centre
# Each strap grows outward from the pads, away from the diffusion strips.
proc strap {x y half pad} {
    foreach side {-1 1} {
        set centre [expr {$y + $side * $pad}]
        rect m1 [expr {$x - $half}] [expr {$centre - $side * 0.115}] \
            [expr {$x + $half}] [expr {$centre + $side * 0.205}]
    }
}

# Link both straps with met3 and drop onto a met2 track
# A narrow track gets one via2 with its met2 grown sideways only.
proc link {x y pad track_y {narrow 0}} {
    foreach side {-1 1} {
        set strap_y [expr {$y + $side * ($pad + 0.045)}]
        rect via1 [expr {$x - 0.2}] [expr {$strap_y - 0.13}] [expr {$x + 0.2}] [expr {$strap_y + 0.13}]
        rect m2 [expr {$x - 0.2}] [expr {$strap_y - 0.18}] [expr {$x + 0.2}] [expr {$strap_y + 0.18}]
        via 2 [expr {$x - 0.25}] [expr {$strap_y - 0.14}] [expr {$x + 0.25}] [expr {$strap_y + 0.14}]
    }
    rect m3 [expr {$x - 0.3}] [expr {$y - $pad - 0.245}] [expr {$x + 0.3}] [expr {$y + $pad + 0.245}]
    if {$narrow} {
        rect via2 [expr {$x - 0.14}] [expr {$track_y - 0.14}] [expr {$x + 0.14}] [expr {$track_y + 0.14}]
        rect m2 [expr {$x - 0.19}] [expr {$track_y - 0.14}] [expr {$x + 0.19}] [expr {$track_y + 0.14}]
    } else {
        via 2 [expr {$x - 0.25}] [expr {$track_y - 0.2}] [expr {$x + 0.25}] [expr {$track_y + 0.2}]
    }
}

# Drop via1 from each strip onto its net's tracks
proc strips {x pitch nf nets tracks} {
    for {set k 0} {$k <= $nf} {incr k} {
        set strip_x [expr {$x + ($k - $nf / 2.0) * $pitch}]
        set net [lindex $nets [expr {$k % [llength $nets]}]]
        foreach name [dict get $tracks $net] {
            lassign $name t0 t1
            via 1 [expr {$strip_x - 0.135}] [expr {$t0 + 0.1}] [expr {$strip_x + 0.135}] [expr {$t1 - 0.1}]
        }
    }
}

# Mirror row
puts "towlo_mirror: mirror row"
set mirror_tracks [dict create \
    VSS [list $track(VSS_top) $track(VSS_bottom)] \
    DT [list $track(DT_top) $track(DT_bottom)] \
    IBIAS [list $track(IBIAS)]]

place towlo_mirror_diode 0 [expr {-$gate_y(towlo_mirror_diode)}]
strips 0 $mirror_pitch 1 {VSS IBIAS} $mirror_tracks
strap 0 0 $diode_half $pad_y(towlo_mirror_diode)
link 0 0 $pad_y(towlo_mirror_diode) 0

# Sources face out on both halves, so the row is a mirror image about MD
foreach side {-1 1} nets {{VSS DT} {DT VSS}} {
    set x [expr {$side * $tail_x}]
    place towlo_mirror_tail $x [expr {-$gate_y(towlo_mirror_tail)}]
    strips $x $mirror_pitch 17 $nets $mirror_tracks
    strap $x 0 $tail_half $pad_y(towlo_mirror_tail)
    foreach offset {-5.5 0.0 5.5} {
        link [expr {$x + $offset}] 0 $pad_y(towlo_mirror_tail) 0
    }

    # Cover the dummy with met1 out to the ring
    set x [expr {$side * $dummy_x}]
    place towlo_mirror_dummy $x [expr {-$gate_y(towlo_mirror_dummy)}]
    set top [expr {$pad_y(towlo_mirror_dummy) + 0.205}]
    rect m1 [expr {$x - $side * $dummy_half}] -$top [expr {$side * $ring_x}] $top
}

# Run the tracks
# Both VSS tracks end on the VSS strap at the left, 1.7 mA each in 2.4 um
# (0.71 mA/um), so no tail current runs in the ring.
set strap_x0 [expr {-$ring_x - 4.6}]
foreach name {VSS_top VSS_bottom} {
    lassign $track($name) t0 t1
    rect m2 $strap_x0 $t0 $ring_x $t1
}
set dt_edge [expr {$tail_x + $tail_half}]
foreach name {DT_top DT_bottom} {
    lassign $track($name) t0 t1
    rect m2 -$dt_edge $t0 $dt_edge $t1
}
lassign $track(IBIAS) t0 t1
rect m2 [expr {-$tail_x}] $t0 [expr {$ring_x + 1.4}] $t1

ring psc psd -$ring_x -$ring_y $ring_x $ring_y

# Bring VSS out on a met2 strap beside the ring
# 4.8 um of met2 carries the 3.4 mA at 0.71 mA/um. A via1 column ties the
# ring's left side to it, so the ring reaches VSS on metal.
set strap_y0 [expr {-$ring_y - 0.2}]
set strap_y1 [expr {$ring_y + 0.2}]
rect m2 $strap_x0 $strap_y0 [expr {-$ring_x + 0.2}] $strap_y1
via 1 [expr {-$ring_x - 0.135}] [expr {-$ring_y + 0.4}] [expr {-$ring_x + 0.135}] [expr {$ring_y - 0.4}]

# Tail switch row above
# The generator puts the gate contacts alternately on top and bottom at
# L = 0.15, so both straps are needed.
puts "towlo_mirror: tail switch"
place towlo_mirror_switch 0 $switch_y
set switch_tracks [dict create \
    TAIL [list [lmap t $switch_track(TAIL) {expr {$switch_y + $t}}]] \
    DT [list [lmap t $switch_track(DT) {expr {$switch_y + $t}}]]]
strips 0 $switch_pitch 34 {DT TAIL} $switch_tracks
strap 0 $switch_y $switch_half $pad_y(towlo_mirror_switch)
foreach x {-8.0 -2.8 2.8 8.0} {
    link $x $switch_y $pad_y(towlo_mirror_switch) $switch_y 1
}
foreach name {TAIL SWG DT} {
    lassign $switch_track($name) t0 t1
    set y0 [expr {$switch_y + $t0}]
    set y1 [expr {$switch_y + $t1}]
    switch $name {
        TAIL {rect m2 [expr {-$ring_x - 1.5}] $y0 $switch_half $y1}
        SWG {rect m2 -8.3 $y0 [expr {$ring_x + 2.4}] $y1}
        DT {rect m2 [expr {-$tail_x - 3.25}] $y0 [expr {$tail_x + 3.25}] $y1}
    }
}
ring psc psd -$ring_x [expr {$switch_y - $switch_ring_y}] $ring_x [expr {$switch_y + $switch_ring_y}]

# Bridge the 0.6 um between the two rings' met1
rect m1 [expr {-$ring_x - 0.2}] [expr {$ring_y - 0.2}] [expr {$ring_x + 0.2}] \
    [expr {$switch_y - $switch_ring_y + 0.2}]

# Carry DT up to the switch on met3
# Four columns of 1 um share the 3.4 mA (0.85 mA/um), placed between the
# gate links, each with at least 12 via2 at either end.
lassign $switch_track(DT) s0 s1
foreach x [list [expr {-$tail_x - 2.75}] [expr {-$tail_x + 2.75}] \
               [expr {$tail_x - 2.75}] [expr {$tail_x + 2.75}]] {
    lassign $track(DT_bottom) b0 b1
    rect m3 [expr {$x - 0.5}] $b0 [expr {$x + 0.5}] [expr {$switch_y + $s1}]
    foreach name {DT_bottom DT_top} {
        lassign $track($name) t0 t1
        via 2 [expr {$x - 0.4}] [expr {$t0 + 0.15}] [expr {$x + 0.4}] [expr {$t1 - 0.15}]
    }
    via 2 [expr {$x - 0.4}] [expr {$switch_y + $s0 + 0.15}] [expr {$x + 0.4}] [expr {$switch_y + $s1 - 0.15}]
}

# Enable chain, pass gate and KICK delay in one row
# Every device stands on its rail at the same height, and signals rise on
# met2 to a channel of met3 buses above the row.
puts "towlo_mirror: logic row"
set row_bottom -8.4
set rail {-9.6 -9.0}
set bus_first 1.0
set bus_pitch 0.8
set bus_order {IBIAS NB EN ENB EN2 ENB3 SWG KS K1 K2 KICK}
foreach name $bus_order {
    set bus_y($name) [expr {$bus_first + $bus_pitch * [lsearch $bus_order $name]}]
    set bus_x0($name) 1e9
    set bus_x1($name) -1e9
}

proc tap {net x} {
    global bus_y bus_x0 bus_x1
    stud2 $x $bus_y($net)
    set bus_x0($net) [expr {min($bus_x0($net), $x)}]
    set bus_x1($net) [expr {max($bus_x1($net), $x)}]
}

proc logic_group {devices x} {
    global row_bottom rail gate_y pad_y half_width bus_y
    set group_x0 $x
    foreach {name kind w l left right gate} $devices {
        set cell towlo_mirror_[string tolower $name]
        set strip [expr {$l / 2.0 + 0.145}]
        set gate_x [expr {$strip >= 0.42 ? 0.0 : $strip + 0.5}]
        set left_edge [expr {max($half_width($cell), $strip + 0.14)}]
        set right_edge [expr {max($half_width($cell), $strip + 0.14, $gate_x + 0.18)}]
        set x [expr {$x + $left_edge}]
        set centre_y [expr {$row_bottom + $w / 2.0}]
        place $cell $x [expr {$centre_y - $gate_y($cell)}]

        # Sources down to the rail, signals up to their buses
        foreach net [list $left $right] side {-1 1} {
            set strip_x [expr {$x + $side * $strip}]
            if {$net in {VSS VDD}} {
                rect m1 [expr {$strip_x - 0.115}] [lindex $rail 1] [expr {$strip_x + 0.115}] [expr {$row_bottom + 0.1}]
            } else {
                stud1 $strip_x $centre_y
                rect m2 [expr {$strip_x - 0.14}] $centre_y [expr {$strip_x + 0.14}] $bus_y($net)
                tap $net $strip_x
            }
        }

        # Gate up to its bus, beside the drain where the device is short
        set pad [expr {$centre_y + $pad_y($cell)}]
        if {$gate_x > 0} {
            rect m1 $x [expr {$pad - 0.13}] [expr {$x + $gate_x}] [expr {$pad + 0.13}]
            stud1h [expr {$x + $gate_x}] $pad
        } else {
            stud1h $x $pad
        }
        rect m2 [expr {$x + $gate_x - 0.14}] $pad [expr {$x + $gate_x + 0.14}] $bus_y($gate)
        tap $gate [expr {$x + $gate_x}]
        set x [expr {$x + $right_edge + 0.6}]
    }
    return [list $group_x0 [expr {$x - 0.6}]]
}

proc tap_strip {x0 x1 y contact diffusion} {
    rect li $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    rect $contact [expr {$x0 + 0.3}] [expr {$y - 0.085}] [expr {$x1 - 0.3}] [expr {$y + 0.085}]
    rect $diffusion $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    rect mcon [expr {$x0 + 0.4}] [expr {$y - 0.085}] [expr {$x1 - 0.4}] [expr {$y + 0.085}]
}

set rail_y [expr {([lindex $rail 0] + [lindex $rail 1]) / 2.0}]
set nmos_x0 [expr {$ring_x + 3.0}]
lassign [logic_group $logic_nmos $nmos_x0] x0 nmos_x1
rect m1 $ring_x [lindex $rail 0] $nmos_x1 [lindex $rail 1]
tap_strip [expr {$ring_x + 1.0}] $nmos_x1 $rail_y psc psd

set pmos_x0 [expr {$nmos_x1 + 2.0}]
lassign [logic_group $logic_pmos $pmos_x0] x0 pmos_x1
rect m1 [expr {$pmos_x0 - 0.6}] [lindex $rail 0] [expr {$pmos_x1 + 0.6}] [lindex $rail 1]
tap_strip $pmos_x0 $pmos_x1 $rail_y nsc nsd
rect nwell [expr {$pmos_x0 - 0.6}] [expr {$rail_y - 0.6}] [expr {$pmos_x1 + 0.6}] 0.6
set logic_x1 [expr {$pmos_x1 + 1.5}]

# Join IBIAS and SWG to the mirror and switch with met2 jogs
set jog(IBIAS) [expr {$ring_x + 1.2}]
set jog(SWG) [expr {$ring_x + 2.2}]
lassign $track(IBIAS) t0 t1
rect m2 [expr {$jog(IBIAS) - 0.2}] $t0 [expr {$jog(IBIAS) + 0.2}] [expr {$bus_y(IBIAS) + 0.2}]
tap IBIAS $jog(IBIAS)
rect m2 [expr {$jog(SWG) - 0.2}] [expr {$bus_y(SWG) - 0.2}] [expr {$jog(SWG) + 0.2}] [expr {$switch_y + 0.25}]
tap SWG $jog(SWG)

# Run the buses, the port nets out to the right edge
foreach name $bus_order {
    set x1 $bus_x1($name)
    if {$name in {IBIAS NB EN KICK}} {
        set x1 $logic_x1
    }
    rect m3 [expr {$bus_x0($name) - 0.2}] [expr {$bus_y($name) - 0.2}] [expr {$x1 + 0.2}] [expr {$bus_y($name) + 0.2}]
}

puts "towlo_mirror: ports"
foreach name {IBIAS NB EN KICK} {
    pin $name m3 [expr {$logic_x1 - 1.0}] [expr {$bus_y($name) - 0.2}] [expr {$logic_x1 + 0.2}] [expr {$bus_y($name) + 0.2}]
}
lassign $switch_track(TAIL) t0 t1
pin TAIL m2 [expr {-$ring_x - 1.5}] [expr {$switch_y + $t0}] [expr {-$ring_x - 0.5}] [expr {$switch_y + $t1}]
pin VSS m2 $strap_x0 $strap_y0 [expr {-$ring_x - 0.4}] $strap_y1
pin VDD m1 [expr {$pmos_x1 - 0.4}] [lindex $rail 0] [expr {$pmos_x1 + 0.6}] [lindex $rail 1]

# Write the GDS in the working directory
select top cell
puts "towlo_mirror: writing towlo_mirror.gds, bounding box [box values] in 5 nm units"
gds write towlo_mirror.gds
quit -noprompt
