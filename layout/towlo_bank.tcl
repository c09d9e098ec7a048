# Towlo switched MIM bank layout

# Shared geometry helpers
source [file join [file dirname [info script]] geometry.tcl]

# Centred via of the smallest size at one level
proc dot {level x y} {
    set half [dict get {1 0.13 2 0.14 3 0.16} $level]
    via $level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via stack from met1 up to the given level
# A stack through met3 gets a met3 patch, because the two via pads alone fall
# under met3's minimum area.
proc stack {top x y} {
    for {set level 1} {$level < $top} {incr level} {
        dot $level $x $y
    }
    if {$top > 3} {
        rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
}

# Ports are numbered in the schematic's order
proc pin {name layer x0 y0 x1 y1} {
    set order {VDD VSS EN TP TN CODE0 CODE1 CODE2}
    setbox $x0 $y0 $x1 $y1
    label $name c $layer
    port make [expr {[lsearch $order $name] + 1}]
}

proc tag {name layer x0 y0 x1 y1} {
    setbox $x0 $y0 $x1 $y1
    label $name c $layer
}

proc device {cell kind settings} {
    load $cell -silent
    box values 0 0 0 0
    set params [sky130::sky130_fd_pr__${kind}_defaults]
    foreach {key value} $settings {
        dict set params $key $value
    }
    sky130::sky130_fd_pr__${kind}_draw $params
}

# Draw the device cells
puts "towlo_bank: device cells"
device towlo_bank_nlogic nfet_01v8 {w 0.5 l 0.5 nf 1 guard 0}
device towlo_bank_plogic pfet_01v8 {w 1 l 0.5 nf 1 guard 0}
device towlo_bank_plevel pfet_01v8 {w 2 l 0.5 nf 1 guard 0}
device towlo_bank_switch nfet_01v8 {w 8 l 0.15 nf 10 guard 0}
device towlo_bank_pull_top nfet_01v8 {w 4 l 0.15 nf 1 guard 0 topc 1 botc 0}
device towlo_bank_pull_bottom nfet_01v8 {w 4 l 0.15 nf 1 guard 0 topc 0 botc 1}
device towlo_bank_follow nfet_01v8 {w 4 l 0.5 nf 1 guard 0}
device towlo_bank_sink nfet_01v8 {w 5 l 0.15 nf 4 guard 0}
device towlo_bank_unit cap_mim_m3_1 {w 12.6 l 12.6}
device towlo_bank_fixed cap_mim_m3_1 {w 12.9 l 12.9}
device towlo_bank_rbias res_high_po_0p35 {l 20 guard 0}
device towlo_bank_rcommon res_high_po_0p35 {l 40 guard 0}
device towlo_bank_rupper res_high_po_0p35 {l 37 guard 0}
device towlo_bank_rlower res_high_po_0p35 {l 3.4 guard 0}

load towlo_bank -silent
box values 0 0 0 0

# Floorplan
# Unit u is centred at x = 24 u: the switch between its two MIMs, the bias
# resistors to its right, its logic in one row below the TN bus. Every net
# below the array meets its own met3 track in a channel under the logic row.
set pitch 24.0
set cap_y 11.8          ;# unit MIM centres, 0.86 um clear of the switch
set bus_in 19.5         ;# TP and TN buses from here out, met4 under met5
set bus_out 22.5
set bus_x0 -8.0
set bus_x1 200.0
set logic_y -27.0
set ring_half 2.0
set track_top -29.9
set track_pitch 0.8
set track_half 0.23     ;# covers a via2's met3 pad, which would leave notches
set pins {}

# Terminal offsets of the logic devices: S and D strips, gate via below
set terminal(n) {0.0 -0.525}
set terminal(p) {-0.25 -0.82}
set terminal(plevel) {-0.6 -1.32}
set terminal(follow) {-1.75 -2.275}
set cellname(n) towlo_bank_nlogic
set cellname(p) towlo_bank_plogic
set cellname(plevel) towlo_bank_plevel
set cellname(follow) towlo_bank_follow

proc logic {kind x drain gate source {y ""}} {
    global logic_y terminal cellname pins
    if {$y eq ""} {
        set y $logic_y
    }
    place $cellname($kind) $x $y
    lassign $terminal($kind) strip_dy gate_dy
    set strip_y [expr {$y + $strip_dy}]
    set gate_y [expr {$y + $gate_dy}]
    dot 1 [expr {$x - 0.395}] $strip_y
    dot 1 [expr {$x + 0.395}] $strip_y
    dot 1 $x $gate_y
    lappend pins [list $drain [expr {$x - 0.395}] $strip_y]
    lappend pins [list $gate $x $gate_y]
    lappend pins [list $source [expr {$x + 0.395}] $strip_y]
}

# One row of P devices in an n-well ring to VDD, one of N devices in a p+ ring
# to VSS. Slots are 1.4 um apart; each ring is 1.34 um outside its devices.
proc logic_rows {centre p_devices n_devices} {
    global logic_y ring_half pins
    set p_slots {-9.4 -8.0 -6.6 -5.2}
    set n_slots {-1.4 0.0 1.4 2.8 4.2 5.6}
    foreach device $p_devices slot [lrange $p_slots 0 [expr {[llength $p_devices] - 1}]] {
        lassign $device kind drain gate source
        logic $kind [expr {$centre + $slot}] $drain $gate $source
    }
    foreach device $n_devices slot [lrange $n_slots 0 [expr {[llength $n_devices] - 1}]] {
        lassign $device drain gate source
        logic n [expr {$centre + $slot}] $drain $gate $source
    }

    set y0 [expr {$logic_y - $ring_half}]
    set y1 [expr {$logic_y + $ring_half}]
    set px0 [expr {$centre - 10.74}]
    set px1 [expr {$centre - 5.2 + 1.34}]
    ring nsc nsd $px0 $y0 $px1 $y1
    rect nwell [expr {$px0 - 0.45}] [expr {$y0 - 0.45}] [expr {$px1 + 0.45}] [expr {$y1 + 0.45}]
    dot 1 [expr {$px0 + 0.35}] $y0
    lappend pins [list VDD [expr {$px0 + 0.35}] $y0]

    set nx0 [expr {$centre - 1.4 - 1.34}]
    set nx1 [expr {$centre + 5.6 + 1.34}]
    ring psc psd $nx0 $y0 $nx1 $y1
    dot 1 [expr {$nx1 - 0.35}] $y0
    lappend pins [list VSS [expr {$nx1 - 0.35}] $y0]
}

# Decoder of each unit: P devices {kind drain gate source}, N devices
# {drain gate source}. X<u> is low when the code exceeds u; G<u> drives the
# switch; GB<u> biases its ends to VL when on and to CM when off.
set decoder(0) {
    {{p XP0_0 CODE0 VDD} {p XP0_1 CODE1 XP0_0} {p X0 CODE2 XP0_1}}
    {{X0 CODE0 VSS} {X0 CODE1 VSS} {X0 CODE2 VSS}}
}
set decoder(1) {
    {{p XP1_0 CODE1 VDD} {p X1 CODE2 XP1_0}}
    {{X1 CODE1 VSS} {X1 CODE2 VSS}}
}
set decoder(2) {
    {{p XP2_0 CODE0 VDD} {p XP2_0 CODE1 VDD} {p X2 CODE2 XP2_0}}
    {{X2 CODE0 XN2_0} {XN2_0 CODE1 VSS} {X2 CODE2 VSS}}
}
set decoder(3) {
    {{p X3 CODE2 VDD}}
    {{X3 CODE2 VSS}}
}
set decoder(4) {
    {{p XP4_0 CODE0 VDD} {p X4 CODE1 XP4_0} {p X4 CODE2 VDD}}
    {{XN4_0 CODE0 VSS} {XN4_0 CODE1 VSS} {X4 CODE2 XN4_0}}
}
set decoder(5) {
    {{p X5 CODE1 VDD} {p X5 CODE2 VDD}}
    {{X5 CODE1 XN5_0} {XN5_0 CODE2 VSS}}
}
set decoder(6) {
    {{p X6 CODE0 VDD} {p X6 CODE1 VDD} {p X6 CODE2 VDD}}
    {{X6 CODE0 XN6_0} {XN6_0 CODE1 XN6_1} {XN6_1 CODE2 VSS}}
}

puts "towlo_bank: unit cells"
for {set unit 0} {$unit < 7} {incr unit} {
    set cx [expr {$unit * $pitch}]

    # Place the switch and its two MIMs
    place towlo_bank_switch $cx 0
    place towlo_bank_unit $cx $cap_y
    place towlo_bank_unit $cx [expr {-$cap_y}]

    # Ring the switch with a substrate tap, tied to VSS through the substrate
    setbox [expr {$cx - 3.6}] -5.0 [expr {$cx + 3.6}] 5.0
    sky130::guard_ring_draw psc psd

    # Gather the odd strips on A, the even ones on B
    rect m2 [expr {$cx - 2.6}] 1.0 [expr {$cx + 2.6}] 3.6
    rect m2 [expr {$cx - 2.6}] -3.6 [expr {$cx + 2.6}] -1.0
    for {set k 0} {$k <= 10} {incr k} {
        set strip_x [expr {$cx + ($k - 5) * 0.48}]
        if {$k % 2} {
            via 1 [expr {$strip_x - 0.13}] 1.1 [expr {$strip_x + 0.13}] 3.5
        } else {
            via 1 [expr {$strip_x - 0.13}] -3.5 [expr {$strip_x + 0.13}] -1.1
        }
    }
    tag A$unit m2 [expr {$cx - 2.6}] 1.0 [expr {$cx + 2.6}] 3.6
    tag B$unit m2 [expr {$cx - 2.6}] -3.6 [expr {$cx + 2.6}] -1.0

    # Lift A and B onto met3 and into the bottom plates
    via 2 [expr {$cx - 2.2}] 1.2 [expr {$cx + 2.2}] 3.4
    via 2 [expr {$cx - 2.2}] -3.4 [expr {$cx + 2.2}] -1.2
    rect m3 [expr {$cx - 2.4}] 1.1 [expr {$cx + 2.4}] 6.0
    rect m3 [expr {$cx - 2.4}] -6.0 [expr {$cx + 2.4}] -1.1

    # Strap the gate contacts at both ends and take G down on met2
    # At L 0.15 the generator alternates gate contacts between the two ends.
    foreach end {-1 1} {
        set y0 [expr {$end * 4.16}]
        set y1 [expr {$end * 4.48}]
        rect m1 [expr {$cx - 3.18}] [expr {min($y0, $y1)}] [expr {$cx + 2.6}] [expr {max($y0, $y1)}]
        dot 1 [expr {$cx - 3.0}] [expr {$end * 4.32}]
    }
    rect m2 [expr {$cx - 3.1}] -4.45 [expr {$cx - 2.9}] 4.45
    tag G$unit m2 [expr {$cx - 3.1}] -4.45 [expr {$cx - 2.9}] 4.45
    lappend pins [list G$unit [expr {$cx - 3.0}] 4.45]

    # Join the top plates to the buses
    rect m4 [expr {$cx - 6.8}] 17.5 [expr {$cx + 5.3}] [expr {$bus_in + 0.1}]
    rect m4 [expr {$cx - 6.8}] [expr {-$bus_in - 0.1}] [expr {$cx + 5.3}] -17.5

    # Bias resistors: RA from A to GB, RB from GB to B
    set ra_x [expr {$cx + 9.0}]
    set rb_x [expr {$cx + 11.0}]
    set gb_x [expr {$cx + 12.2}]
    place towlo_bank_rbias $ra_x 0
    place towlo_bank_rbias $rb_x 0
    stack 3 $ra_x 10.2
    rect m3 [expr {$cx + 7.0}] 9.95 [expr {$ra_x + 0.2}] 10.45
    stack 3 $rb_x -10.2
    rect m3 [expr {$cx + 7.0}] -10.45 [expr {$rb_x + 0.2}] -9.95
    dot 1 $ra_x -11.9
    dot 1 $rb_x 11.9
    rect m2 [expr {$ra_x - 0.13}] -12.05 [expr {$gb_x + 0.1}] -11.75
    rect m2 [expr {$rb_x - 0.13}] 11.75 [expr {$gb_x + 0.1}] 12.05
    rect m2 [expr {$gb_x - 0.1}] -12.05 [expr {$gb_x + 0.1}] 12.05
    tag GB$unit m2 [expr {$gb_x - 0.1}] -12.05 [expr {$gb_x + 0.1}] 12.05
    lappend pins [list GB$unit $gb_x 12.05]

    # Pull-downs to VL right of the switch ring, A above and B below
    # Each is the mirror of the other, and G reaches both over the ring on met2.
    set pull_x [expr {$cx + 5.6}]
    set vl_x [expr {$cx + 7.6}]
    place towlo_bank_pull_top $pull_x 2.5
    place towlo_bank_pull_bottom $pull_x -2.5
    rect m2 [expr {$cx - 3.1}] -4.93 [expr {$cx - 2.9}] 4.93
    rect m2 [expr {$cx - 3.185}] 4.15 [expr {$cx - 2.815}] 4.93
    rect m2 [expr {$cx - 3.185}] -4.93 [expr {$cx - 2.815}] -4.15
    foreach side {1 -1} {
        rect m1 [expr {$cx + 4.5}] [expr {$side * 2.8}] [expr {$pull_x - 0.12}] [expr {$side * 3.2}]
        dot 1 [expr {$cx + 4.7}] [expr {$side * 3.0}]
        rect m2 [expr {$cx + 2.5}] [expr {min($side * 2.8, $side * 3.2)}] [expr {$cx + 4.9}] [expr {max($side * 2.8, $side * 3.2)}]
        rect m1 [expr {$pull_x + 0.12}] [expr {min($side * 1.0, $side * 1.4)}] [expr {$vl_x + 0.2}] [expr {max($side * 1.0, $side * 1.4)}]
        dot 1 $vl_x [expr {$side * 1.2}]
        rect m2 [expr {$cx - 3.1}] [expr {min($side * 4.62, $side * 4.93)}] [expr {$pull_x + 0.2}] [expr {max($side * 4.62, $side * 4.93)}]
        dot 1 $pull_x [expr {$side * 4.775}]
    }
    lappend pins [list VL $vl_x 1.2]

    # Decoder, driver and bias switches
    lassign $decoder($unit) p_devices n_devices
    lappend p_devices [list p G$unit X$unit VDD]
    lappend n_devices [list G$unit X$unit VSS] [list CM X$unit GB$unit] [list GB$unit G$unit VL]
    logic_rows $cx $p_devices $n_devices
}

puts "towlo_bank: buses, fixed MIM, tap and VL follower"

# Lay the TP and TN buses
foreach name {TP TN} side {1 -1} {
    set y0 [expr {$side > 0 ? $bus_in : -$bus_out}]
    set y1 [expr {$side > 0 ? $bus_out : -$bus_in}]
    rect m4 $bus_x0 $y0 $bus_x1 $y1
    rect m5 $bus_x0 $y0 $bus_x1 $y1
    via 4 [expr {$bus_x0 + 0.4}] [expr {$y0 + 0.4}] [expr {$bus_x1 - 0.4}] [expr {$y1 - 0.4}]
    pin $name m5 $bus_x0 $y0 [expr {$bus_x0 + 3.0}] $y1
}

# Common-mode tap: RCP from TP, RCN from TN, CM down on met2
set rcp_x 159.0
set rcn_x 161.0
set cm_x 162.2
place towlo_bank_rcommon $rcp_x 0
place towlo_bank_rcommon $rcn_x 0
stack 4 $rcp_x 20.4
stack 4 $rcn_x -20.4
dot 1 $rcp_x -21.8
dot 1 $rcn_x 21.8
rect m2 [expr {$rcp_x - 0.13}] -21.95 [expr {$cm_x + 0.1}] -21.65
rect m2 [expr {$rcn_x - 0.13}] 21.65 [expr {$cm_x + 0.1}] 21.95
rect m2 [expr {$cm_x - 0.1}] -21.95 [expr {$cm_x + 0.1}] 21.95
tag CM m2 [expr {$cm_x - 0.1}] -21.95 [expr {$cm_x + 0.1}] 21.95
lappend pins [list CM $cm_x 21.95]

# Fixed MIM in two halves, one bottom plate on each side
# The generator brings the bottom plate up to met4 along the cell's right edge.
set fixed_half 6.45
foreach centre {172.0 190.0} top {1 -1} {
    place towlo_bank_fixed $centre 0
    set plate_x0 [expr {$centre - $fixed_half - 0.5}]
    set plate_x1 [expr {$centre + $fixed_half - 0.95}]
    set strip_x0 [expr {$centre + $fixed_half + 0.43}]
    if {$top > 0} {
        rect m4 $plate_x0 6.0 $plate_x1 [expr {$bus_in + 0.1}]
        rect m4 $strip_x0 [expr {-$bus_in - 0.1}] [expr {$strip_x0 + 1.9}] 0
    } else {
        rect m4 $plate_x0 [expr {-$bus_in - 0.1}] $plate_x1 -6.0
        rect m4 $strip_x0 0 [expr {$strip_x0 + 1.9}] [expr {$bus_in + 0.1}]
    }
}

# VL follower: RL1 from LT to VR, RL3 from LT to Z, RL2 from VT to VSS
set lt_x 217.0
foreach x {201.0 203.0} {
    place towlo_bank_rupper $x 0
    dot 1 $x 19.0
    dot 1 $x -19.0
}
rect m2 200.87 18.85 [expr {$lt_x + 0.1}] 19.15
lappend pins [list LT $lt_x 19.15]
lappend pins [list VR 201.0 -19.0]
lappend pins [list Z 203.0 -19.0]
place towlo_bank_rlower 205.0 -12.0
dot 1 205.0 -9.8
dot 1 205.0 -14.2
rect m2 204.87 -9.95 206.1 -9.65
lappend pins [list VT 206.0 -9.8]
lappend pins [list VSS 205.0 -14.2]

# Replica MLR and follower MLF side by side, sink MLK beside them, in one tap ring
# The replica's gate joins its drain on met1, so VR takes one drop here.
set replica_x 208.0
place towlo_bank_follow $replica_x -5.0
rect m1 [expr {$replica_x - 0.51}] -7.39 [expr {$replica_x + 0.05}] -6.9
dot 1 [expr {$replica_x - 0.395}] -6.0
dot 1 [expr {$replica_x + 0.395}] -6.0
lappend pins [list VR [expr {$replica_x - 0.395}] -6.0]
lappend pins [list VT [expr {$replica_x + 0.395}] -6.0]
logic follow 210.0 Z VR VL -5.0
set sink_x 213.5
place towlo_bank_sink $sink_x -5.0
rect m1 211.7 -2.34 [expr {$sink_x + 0.865}] -2.11
rect m1 211.7 -7.89 [expr {$sink_x + 0.385}] -7.66
dot 1 211.9 -2.225
dot 1 211.9 -7.775
rect m2 211.8 -7.775 212.0 -2.225
tag Z m2 211.8 -7.775 212.0 -2.225
lappend pins [list Z 211.9 -7.775]
for {set k 0} {$k <= 4} {incr k} {
    set strip_x [expr {$sink_x + ($k - 2) * 0.48}]
    if {$k % 2} {
        via 1 [expr {$strip_x - 0.13}] -4.7 [expr {$strip_x + 0.13}] -2.7
    } else {
        via 1 [expr {$strip_x - 0.13}] -7.3 [expr {$strip_x + 0.13}] -5.3
    }
}
rect m2 [expr {$sink_x - 1.2}] -7.4 [expr {$sink_x + 1.2}] -5.2
lappend pins [list VSS $sink_x -7.4]
rect m2 [expr {$sink_x - 0.7}] -4.8 [expr {$sink_x + 1.9}] -2.6
tag VL m2 [expr {$sink_x - 0.7}] -4.8 [expr {$sink_x + 1.9}] -2.6
lappend pins [list VL [expr {$sink_x + 1.8}] -4.8]
ring psc psd 206.6 -9.0 216.0 -1.0
dot 1 206.95 -9.0
lappend pins [list VSS 206.95 -9.0]

# Enable inverter, LT switch and VL clamp for power-down
logic_rows 176.0 {{p ENB EN VDD} {plevel LT ENB VDD}} {{ENB EN VSS} {VL ENB VSS}}

# Bring the port nets to the left edge, where they are labelled
set left_x -12.0
foreach name {VDD VSS EN CODE0 CODE1 CODE2} {
    lappend pins [list $name $left_x $track_top]
}

puts "towlo_bank: channel"

# Give every net one met3 track, reusing a track once the last net on it ends
# (left-edge order), then drop each pin to its track on met2.
set spans [dict create]
foreach item $pins {
    lassign $item net x y
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] low high
        dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set spans $net [list $x $x]
    }
}
set order [lsort -real -index 1 [lmap net [dict keys $spans] {list $net [lindex [dict get $spans $net] 0]}]]
set track_end {}
foreach entry $order {
    set net [lindex $entry 0]
    lassign [dict get $spans $net] low high
    set chosen -1
    for {set t 0} {$t < [llength $track_end]} {incr t} {
        if {[lindex $track_end $t] + 1.0 < $low} {
            set chosen $t
            break
        }
    }
    if {$chosen < 0} {
        set chosen [llength $track_end]
        lappend track_end $high
    } else {
        lset track_end $chosen $high
    }
    set track_y [expr {$track_top - $chosen * $track_pitch}]
    set track($net) $track_y
    rect m3 [expr {$low - 0.25}] [expr {$track_y - $track_half}] [expr {$high + 0.25}] [expr {$track_y + $track_half}]
}
puts "towlo_bank: [dict size $spans] nets on [llength $track_end] tracks"

foreach item $pins {
    lassign $item net x y
    if {$x == $left_x} {
        continue
    }
    set track_y $track($net)
    if {$y > $track_y} {
        rect m2 [expr {$x - 0.1}] $track_y [expr {$x + 0.1}] $y
    }
    dot 2 $x $track_y
}

# Label the ports on their tracks and the internal nets that benches probe
foreach name {VDD VSS EN CODE0 CODE1 CODE2} {
    set track_y $track($name)
    pin $name m3 [expr {$left_x - 0.25}] [expr {$track_y - $track_half}] [expr {$left_x + 0.25}] [expr {$track_y + $track_half}]
}
for {set unit 0} {$unit < 7} {incr unit} {
    set x0 [lindex [dict get $spans X$unit] 0]
    tag X$unit m3 [expr {$x0 - 0.25}] [expr {$track(X$unit) - $track_half}] [expr {$x0 + 0.25}] [expr {$track(X$unit) + $track_half}]
}

# Write the GDS in the working directory
select top cell
puts "towlo_bank: writing towlo_bank.gds, bounding box [box values] in 5 nm units"
gds write towlo_bank.gds
quit -noprompt
