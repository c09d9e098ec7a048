# Towlo negative-gm core layout

# Shared geometry helpers
source [file join [file dirname [info script]] geometry.tcl]

proc pin {name layer x0 y0 x1 y1} {
    setbox $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

proc device {cell kind w l nf} {
    load $cell -silent
    box values 0 0 0 0
    set params [sky130::sky130_fd_pr__${kind}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nf $nf
    dict set params guard 0
    sky130::sky130_fd_pr__${kind}_draw $params
}

# Draw the device cells
# Both come out 7.97 um wide: 16 NMOS fingers at a 0.48 um pitch and 12 PMOS
# fingers at 0.64 um. Each dummy is two fingers of its own device.
puts "towlo_core: device cells"
device towlo_core_nfet nfet_01v8_lvt 8 0.15 16
device towlo_core_nfet_dummy nfet_01v8_lvt 8 0.15 2
device towlo_core_pfet pfet_01v8_lvt 8 0.35 12
device towlo_core_pfet_dummy pfet_01v8_lvt 8 0.35 2
load towlo_core_kick -silent
box values 0 0 0 0
set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set params w 2.6
dict set params l 2.6
sky130::sky130_fd_pr__cap_mim_m3_1_draw $params

load towlo_core -silent
box values 0 0 0 0

# Floorplan
# Each pair is a 2 x 2 cross, so the centroids of device 1 (upper left, lower
# right) and device 2 meet at the quad's centre. A top-to-bottom mirror of a
# quad swaps the two devices and TP with TN, and the wiring keeps that mirror
# exact; the TP and TN trunks are mirror images left to right.
set device_x 5.2        ;# leaves a 2.43 um gap for the rail strap
set row_y 5.0           ;# about 1 um between the two rows' gate straps
set half_width 3.985
set dummy_gap 0.6
set ring_x 12.1         ;# at least 0.66 um clear of the dummies
set ring_y 10.2
set trunk_in 13.0       ;# outside the PMOS n-well
set trunk_out 15.4      ;# 2.4 um of met4 and met5
set nmos_y 0.0
set pmos_y 23.0         ;# 2 um from the NMOS ring to the n-well

# Drain and gate of each device: upper row left and right, then lower row
set cross(nfet) {{TP TN} {TN TP} {TN TP} {TP TN}}   ;# MN1A MN2A MN2B MN1B
set cross(pfet) {{TP TN} {TN TP} {TN TP} {TP TN}}   ;# MP1A MP2A MP2B MP1B

# Met2 tracks over a row, from its centre
# Both rows use the same order, which is what makes the top-to-bottom mirror
# swap TP and TN. A drain track carries up to one half's 1.7 mA across the
# row to its trunk, so it gets 1.8 um (0.94 mA/um). Each row's 1.7 mA of
# source current splits over two 1 um tracks (0.85 mA/um).
set track(source_top) {2.7 3.7}
set track(TP) {0.5 2.3}
set track(TN) {-2.3 -0.5}
set track(source_bottom) {-3.7 -2.7}

proc row {row_centre kind pitch nf strap_in strap_out devices dummy_half} {
    global device_x half_width dummy_gap ring_x trunk_out track

    foreach side {-1 1} device $devices {
        lassign $device drain gate
        set centre_x [expr {$side * $device_x}]
        place towlo_core_$kind $centre_x $row_centre

        # Tie odd strips to the drain track and even strips to both source tracks
        # The even strips include both ends, so the tank node gets the smaller
        # diffusion, as the schematic's ad and as assume.
        for {set k 0} {$k <= $nf} {incr k} {
            set strip_x [expr {$centre_x + ($k - $nf / 2.0) * $pitch}]
            if {$k % 2} {
                set names [list $drain]
            } else {
                set names {source_top source_bottom}
            }
            foreach name $names {
                lassign $track($name) t0 t1
                via 1 [expr {$strip_x - 0.135}] [expr {$row_centre + $t0 + 0.1}] \
                    [expr {$strip_x + 0.135}] [expr {$row_centre + $t1 - 0.1}]
            }
        }

        # Strap the gate contacts at both ends
        # At L = 0.15 the generator puts the NMOS gate contacts alternately on
        # top and bottom, so both straps are needed.
        foreach end {-1 1} {
            set y0 [expr {$row_centre + $end * $strap_in}]
            set y1 [expr {$row_centre + $end * $strap_out}]
            rect m1 [expr {$centre_x - $half_width}] [expr {min($y0, $y1)}] \
                [expr {$centre_x + $half_width}] [expr {max($y0, $y1)}]
        }

        # Link the straps on met3 and tap the gate's track
        foreach offset {-2.72 0.0 2.72} {
            set link_x [expr {$centre_x + $offset}]
            foreach end {-1 1} {
                set strap_y [expr {$row_centre + $end * ($strap_in + $strap_out) / 2.0}]
                via 1 [expr {$link_x - 0.2}] [expr {$strap_y - 0.135}] \
                    [expr {$link_x + 0.2}] [expr {$strap_y + 0.135}]
                via 2 [expr {$link_x - 0.25}] [expr {$strap_y - 0.145}] \
                    [expr {$link_x + 0.25}] [expr {$strap_y + 0.145}]
            }
            rect m3 [expr {$link_x - 0.3}] [expr {$row_centre - $strap_out - 0.05}] \
                [expr {$link_x + 0.3}] [expr {$row_centre + $strap_out + 0.05}]
            lassign $track($gate) t0 t1
            via 2 [expr {$link_x - 0.25}] [expr {$row_centre + $t0 + 0.15}] \
                [expr {$link_x + 0.25}] [expr {$row_centre + $t1 - 0.15}]
        }

        # Place the dummy and cover it with met1 out to the ring
        set dummy_x [expr {$side * ($device_x + $half_width + $dummy_gap + $dummy_half)}]
        place towlo_core_${kind}_dummy $dummy_x $row_centre
        set inner [expr {$dummy_x - $side * $dummy_half}]
        set outer [expr {$side * $ring_x}]
        rect m1 [expr {min($inner, $outer)}] [expr {$row_centre - $strap_out}] \
            [expr {max($inner, $outer)}] [expr {$row_centre + $strap_out}]
    }

    # Run the tracks; TP and TN reach both trunks
    set device_edge [expr {$device_x + $half_width}]
    foreach name {source_top source_bottom} {
        lassign $track($name) t0 t1
        rect m2 [expr {-$device_edge}] [expr {$row_centre + $t0}] \
            $device_edge [expr {$row_centre + $t1}]
    }
    foreach name {TP TN} {
        lassign $track($name) t0 t1
        rect m2 [expr {-$trunk_out}] [expr {$row_centre + $t0}] \
            $trunk_out [expr {$row_centre + $t1}]
    }
}

proc quad {centre_y kind pitch nf strap_in strap_out dummy_half ring_contact ring_diffusion} {
    global row_y ring_x ring_y trunk_in trunk_out track cross

    set rows [list [expr {$centre_y + $row_y}] [expr {$centre_y - $row_y}]]
    row [lindex $rows 0] $kind $pitch $nf $strap_in $strap_out \
        [lrange $cross($kind) 0 1] $dummy_half
    row [lindex $rows 1] $kind $pitch $nf $strap_in $strap_out \
        [lrange $cross($kind) 2 3] $dummy_half

    # Draw the guard ring with met1 over its whole length
    setbox [expr {-$ring_x}] [expr {$centre_y - $ring_y}] $ring_x [expr {$centre_y + $ring_y}]
    sky130::guard_ring_draw $ring_contact $ring_diffusion
    set bottom [expr {$centre_y - $ring_y}]
    set top [expr {$centre_y + $ring_y}]
    foreach {x0 y0 x1 y1} [list [expr {-$ring_x}] $bottom $ring_x $bottom \
                               [expr {-$ring_x}] $top $ring_x $top \
                               [expr {-$ring_x}] $bottom [expr {-$ring_x}] $top \
                               $ring_x $bottom $ring_x $top] {
        rect m1 [expr {$x0 - 0.2}] [expr {$y0 - 0.2}] [expr {$x1 + 0.2}] [expr {$y1 + 0.2}]
        if {$x0 == $x1} {
            rect mcon [expr {$x0 - 0.085}] [expr {$y0 + 0.4}] [expr {$x0 + 0.085}] [expr {$y1 - 0.4}]
        } else {
            rect mcon [expr {$x0 + 0.4}] [expr {$y0 - 0.085}] [expr {$x1 - 0.4}] [expr {$y0 + 0.085}]
        }
    }

    # Tap the four source tracks onto the centre strap
    # 16 via2 cuts on each track, about 0.05 mA a cut
    foreach row_centre $rows {
        foreach name {source_top source_bottom} {
            lassign $track($name) t0 t1
            via 2 -1.55 [expr {$row_centre + $t0 + 0.15}] \
                1.55 [expr {$row_centre + $t1 - 0.15}]
        }
    }

    # Tap TP onto the left trunk and TN onto the right one
    foreach row_centre $rows {
        foreach name {TP TN} side {-1 1} {
            lassign $track($name) t0 t1
            set x0 [expr {$side > 0 ? $trunk_in : -$trunk_out}]
            set x1 [expr {$side > 0 ? $trunk_out : -$trunk_in}]
            via 2 [expr {$x0 + 0.2}] [expr {$row_centre + $t0 + 0.15}] \
                [expr {$x1 - 0.2}] [expr {$row_centre + $t1 - 0.15}]
            rect m3 $x0 [expr {$row_centre + $t0}] $x1 [expr {$row_centre + $t1}]
            via 3 [expr {$x0 + 0.2}] [expr {$row_centre + $t0 + 0.15}] \
                [expr {$x1 - 0.2}] [expr {$row_centre + $t1 - 0.15}]
        }
    }
}

# Draw the NMOS pair in a p+ ring to VSS
puts "towlo_core: NMOS cross"
quad $nmos_y nfet 0.48 16 4.16 4.48 0.625 psc psd

# Draw the PMOS pair in one n-well with an n+ ring to VDD
puts "towlo_core: PMOS cross"
quad $pmos_y pfet 0.64 12 4.205 4.525 0.785 nsc nsd
rect nwell [expr {-$ring_x - 0.45}] [expr {$pmos_y - $ring_y - 0.45}] \
    [expr {$ring_x + 0.45}] [expr {$pmos_y + $ring_y + 0.45}]

puts "towlo_core: rails, trunks and kick capacitor"

# Lay the VSS rail along the NMOS ring
set vss_top [expr {$nmos_y - $ring_y + 0.2}]
rect m2 [expr {-$ring_x - 0.2}] [expr {$vss_top - 2.2}] [expr {$ring_x + 0.2}] $vss_top
via 1 [expr {-$ring_x + 0.4}] [expr {$vss_top - 0.335}] \
    [expr {$ring_x - 0.4}] [expr {$vss_top - 0.065}]
pin VSS m2 [expr {-$ring_x}] [expr {$vss_top - 2.1}] $ring_x [expr {$vss_top - 0.1}]

# Bring TAIL straight down through the VSS rail
# 3.4 um of met3 for the 3.4 mA (1.0 mA/um), 0.48 um clear of the gate links
set tail_bottom [expr {$vss_top - 2.8}]
rect m3 -1.7 $tail_bottom 1.7 [expr {$nmos_y + $row_y + 3.7}]
pin TAIL m3 -1.7 $tail_bottom 1.7 [expr {$tail_bottom + 0.5}]

# Lay the VDD rail along the PMOS ring and feed it from the source strap
# The rail is 4 um of met2 (0.85 mA/um with all 3.4 mA from one end) and the
# strap 3.4 um of met3 (1.0 mA/um), joined by 64 via2 cuts (0.05 mA each).
set vdd_bottom [expr {$pmos_y + $ring_y - 0.2}]
rect m2 [expr {-$ring_x - 0.2}] $vdd_bottom [expr {$ring_x + 0.2}] [expr {$vdd_bottom + 4.0}]
via 1 [expr {-$ring_x + 0.4}] [expr {$vdd_bottom + 0.065}] \
    [expr {$ring_x - 0.4}] [expr {$vdd_bottom + 0.335}]
rect m3 -1.7 [expr {$pmos_y - $row_y - 3.7}] 1.7 [expr {$vdd_bottom + 4.0}]
via 2 -1.55 [expr {$vdd_bottom + 0.6}] 1.55 [expr {$vdd_bottom + 3.8}]
pin VDD m2 [expr {-$ring_x}] [expr {$vdd_bottom + 0.1}] $ring_x [expr {$vdd_bottom + 3.9}]

# Run the TP and TN trunks over the same span, on met4 under met5
# A trunk carries up to the whole 3.4 mA between the NMOS and PMOS quads.
# Met5 takes 62 % of it by sheet resistance (0.0285 against 0.047 ohm/sq on
# met4): 0.88 mA/um on met5 and 0.54 mA/um on met4, each 2.4 um wide.
set trunk_bottom [expr {$nmos_y - $row_y - 2.4}]
set trunk_top [expr {$pmos_y + $row_y + 2.4}]
foreach name {TP TN} side {-1 1} {
    set x0 [expr {$side > 0 ? $trunk_in : -$trunk_out}]
    set x1 [expr {$side > 0 ? $trunk_out : -$trunk_in}]
    rect m4 $x0 $trunk_bottom $x1 $trunk_top
    rect m5 $x0 $trunk_bottom $x1 $trunk_top
    via 4 [expr {$x0 + 0.4}] [expr {$trunk_bottom + 0.4}] \
        [expr {$x1 - 0.4}] [expr {$trunk_top - 0.4}]
    pin $name m5 $x0 [expr {$trunk_top - 2.0}] $x1 $trunk_top
}

# Hang the kick capacitor off the TP trunk
# It stays on TP alone: this asymmetry turns the common-mode step at the
# enable edge into the seed that starts the tank. The generator brings the
# bottom plate up to met4 on the cell's right edge, which faces the trunk;
# the top plate leaves to the left as KICK.
set kick_x [expr {-$trunk_out - 4.0}]
set kick_y [expr {($nmos_y + $pmos_y) / 2.0}]
place towlo_core_kick $kick_x $kick_y
rect m4 [expr {$kick_x + 2.0}] [expr {$kick_y - 1.2}] [expr {-$trunk_out}] [expr {$kick_y + 1.2}]
rect m4 [expr {$kick_x - 3.5}] [expr {$kick_y - 1.1}] [expr {$kick_x - 1.8}] [expr {$kick_y + 1.1}]
pin KICK m4 [expr {$kick_x - 3.5}] [expr {$kick_y - 1.1}] [expr {$kick_x - 2.5}] [expr {$kick_y + 1.1}]

# Write the GDS in the working directory
select top cell
puts "towlo_core: writing towlo_core.gds, bounding box [box values] in 5 nm units"
gds write towlo_core.gds
quit -noprompt
