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

# Draw a device cell and keep the figures that the wiring needs, in um
# Strip centres sit l/2 + 0.145 from the gate's centre line (the generator's
# contact spacing), and a pad is taken from the drawn poly contacts.

proc device {cell kind settings} {
    global figure
    load $cell -silent
    box values 0 0 0 0
    set params [sky130::sky130_fd_pr__${kind}_defaults]
    foreach {key value} $settings {
        dict set params $key $value
    }
    sky130::sky130_fd_pr__${kind}_draw $params
    if {[string match *fet* $kind]} {
        set w [dict get $params w]
        set l [dict get $params l]
        set contact [measure pc]
        set diffusion [measure [expr {[string match pfet* $kind] ? "pdiff" : "ndiff"}]]
        set strip_dy [expr {$w > 0.5 ? $w / 2.0 - 0.25 : 0.0}]
        dict set figure($cell) strip_dx [expr {$l / 2.0 + 0.145}]
        dict set figure($cell) strip_dy $strip_dy
        dict set figure($cell) pad_dy [expr {[lindex $contact 3] - 0.085}]
        dict set figure($cell) half [lindex $diffusion 2]
    }
}

# Draw the device cells
puts "towlo_bank: device cells"
device towlo_bank_nlogic nfet_01v8 {w 0.5 l 0.5 nf 1 guard 0}
device towlo_bank_plogic pfet_01v8 {w 1 l 0.5 nf 1 guard 0}
device towlo_bank_plevel pfet_01v8 {w 2 l 0.5 nf 1 guard 0}
device towlo_bank_pdrive pfet_01v8 {w 2 l 0.5 nf 1 guard 0}
device towlo_bank_ndrive nfet_01v8 {w 2 l 0.5 nf 1 guard 0}
device towlo_bank_nlift nfet_01v8_lvt {w 2 l 0.5 nf 1 guard 0}
device towlo_bank_nkeep nfet_01v8 {w 0.42 l 1 nf 1 guard 0}
device towlo_bank_chold nfet_01v8 {w 2 l 2 nf 1 guard 0}
device towlo_bank_cdelay nfet_01v8 {w 2 l 6 nf 1 guard 0}
device towlo_bank_switch nfet_01v8 {w 7.25 l 0.15 nf 11 guard 0}
device towlo_bank_pull_top nfet_01v8 {w 4 l 0.15 nf 1 guard 0 topc 1 botc 0}
device towlo_bank_pull_bottom nfet_01v8 {w 4 l 0.15 nf 1 guard 0 topc 0 botc 1}
device towlo_bank_follow nfet_01v8 {w 4 l 0.5 nf 1 guard 0}
device towlo_bank_sink nfet_01v8 {w 5 l 0.15 nf 4 guard 0}
device towlo_bank_unit cap_mim_m3_1 {w 12.6 l 12.6}
device towlo_bank_fixed cap_mim_m3_1 {w 12.6 l 12.6}
device towlo_bank_rbias res_high_po_0p35 {l 20 guard 0}
device towlo_bank_rdelay res_high_po_0p35 {l 40 guard 0}
device towlo_bank_rupper res_high_po_0p35 {l 37 guard 0}
device towlo_bank_rlower res_high_po_0p35 {l 3.4 guard 0}

load towlo_bank -silent
box values 0 0 0 0

# Floorplan
# Unit u is centred at x = 36 u: the switch between its two MIMs, the bias
# resistors to its right, its logic in one row under the channel. The
# channel of met3 tracks lies between the TN bus and the logic row, so the
# unit's nets come down to it and the logic's nets come up.
set pitch 36.0          ;# one logic row of up to 7 P and 9 N devices and a cap
set cap_y 11.8          ;# unit MIM centres, 0.86 um clear of the switch
set bus_in 19.5         ;# TP and TN buses from here out, met4 under met5
set bus_out 24.5
set bus_x0 -8.0
set shift [expr {7 * $pitch - 168.0}]   ;# the blocks right of the units, placed for 24 um units
set bus_x1 [expr {200.0 + $shift}]
set track_top -26.0     ;# 1.5 um below the TN bus
set track_pitch 0.8
set track_half 0.23     ;# covers a via2's met3 pad, which would leave notches
set logic_y -46.0       ;# ring top 2.8 um below the last of 20 tracks
set ring_half 2.0
set pins {}

# Tracks typed per net; nets of one unit share a track with the same nets of
# the others, which lie in other columns. Nets that also come down from the
# units take the top tracks, so that their drops end above the logic's rises.
set track_of {
    G? 0 GE? 1 GB? 2 VL 3 VSS 4 VDD 5 VR 6 C0 7 C1 8 C2 9
    X? 10 XD? 11 XH? 12 XP?_0 13 XP?_1 14 XN?_0 15 XN?_1 16
    EN 10 ENB 11 ED 12 ENP 13 ENL 14 CODE? 15 CB? 16 CN? 17 LT 18 Z 19 VT 15
}
proc track_index {net} {
    global track_of
    foreach {pattern index} $track_of {
        if {[string match $pattern $net]} {
            return $index
        }
    }
    error "towlo_bank: no track typed for net $net"
}

# One logic device: drain strip left, source strip right, gate pad above,
# each lifted to met2 and listed for the channel
proc logic {cell x drain gate source} {
    global logic_y figure pins
    place $cell $x $logic_y
    set dx [dict get $figure($cell) strip_dx]
    set strip_y [expr {$logic_y + [dict get $figure($cell) strip_dy]}]
    set gate_y [expr {$logic_y + [dict get $figure($cell) pad_dy]}]
    dot 1 [expr {$x - $dx}] $strip_y
    dot 1 [expr {$x + $dx}] $strip_y
    dot 1 $x $gate_y
    lappend pins [list $drain [expr {$x - $dx}] $strip_y]
    lappend pins [list $gate $x $gate_y]
    lappend pins [list $source [expr {$x + $dx}] $strip_y]
}

# A row of P devices in an n-well ring to VDD, then N devices in a p+ ring to
# VSS. Diffusions stand 0.32 um apart (0.27 rule and grid), the lvt device
# 0.6 um for its implant; each ring is 0.8 um outside the end diffusions.
proc logic_rows {x0 p_devices n_devices} {
    global logic_y ring_half pins figure
    set y0 [expr {$logic_y - $ring_half}]
    set y1 [expr {$logic_y + $ring_half}]
    set x $x0
    set previous none
    foreach group [list $p_devices $n_devices] contact {nsc psc} diffusion {nsd psd} rail {VDD VSS} {
        set first 1
        set edge $x
        foreach device $group {
            lassign $device cell drain gate source
            set half [dict get $figure($cell) half]
            set gap [expr {$cell eq "towlo_bank_nlift" || $previous eq "towlo_bank_nlift" ? 0.6 : 0.32}]
            if {$first} {
                set x [expr {$edge + 0.8 + $half}]
                set ring_x0 [expr {$edge}]
                set first 0
            } else {
                set x [expr {$x + $previous_half + $gap + $half}]
            }
            logic $cell $x $drain $gate $source
            set previous_half $half
            set previous $cell
        }
        set ring_x1 [expr {$x + $previous_half + 0.8}]
        ring $contact $diffusion $ring_x0 $y0 $ring_x1 $y1
        if {$rail eq "VDD"} {
            rect nwell [expr {$ring_x0 - 0.45}] [expr {$y0 - 0.45}] [expr {$ring_x1 + 0.45}] [expr {$y1 + 0.45}]
            dot 1 [expr {$ring_x0 + 0.35}] $y1
            lappend pins [list VDD [expr {$ring_x0 + 0.35}] $y1]
            set x [expr {$ring_x1 + 1.6}]
        } else {
            dot 1 [expr {$ring_x1 - 0.35}] $y1
            lappend pins [list VSS [expr {$ring_x1 - 0.35}] $y1]
        }
        set previous none
    }
    return $ring_x1
}

# Decoder of each unit: P devices {drain gate source}, N devices
# {drain gate source}. X<u> is low when the code exceeds u.
set decoder(0) {
    {{XP0_0 C0 VDD} {XP0_1 C1 XP0_0} {X0 C2 XP0_1}}
    {{X0 C0 VSS} {X0 C1 VSS} {X0 C2 VSS}}
}
set decoder(1) {
    {{XP1_0 C1 VDD} {X1 C2 XP1_0}}
    {{X1 C1 VSS} {X1 C2 VSS}}
}
set decoder(2) {
    {{XP2_0 C0 VDD} {XP2_0 C1 VDD} {X2 C2 XP2_0}}
    {{X2 C0 XN2_0} {XN2_0 C1 VSS} {X2 C2 VSS}}
}
set decoder(3) {
    {{X3 C2 VDD}}
    {{X3 C2 VSS}}
}
set decoder(4) {
    {{XP4_0 C0 VDD} {X4 C1 XP4_0} {X4 C2 VDD}}
    {{XN4_0 C0 VSS} {XN4_0 C1 VSS} {X4 C2 XN4_0}}
}
set decoder(5) {
    {{X5 C1 VDD} {X5 C2 VDD}}
    {{X5 C1 XN5_0} {XN5_0 C2 VSS}}
}
set decoder(6) {
    {{X6 C0 VDD} {X6 C1 VDD} {X6 C2 VDD}}
    {{X6 C0 XN6_0} {XN6_0 C1 XN6_1} {XN6_1 C2 VSS}}
}

puts "towlo_bank: unit cells"
for {set unit 0} {$unit < 7} {incr unit} {
    set cx [expr {$unit * $pitch}]

    # Place the switch and its two MIMs, the lower one mirrored
    place towlo_bank_switch $cx 0
    place towlo_bank_unit $cx $cap_y
    setbox $cx [expr {-$cap_y}] $cx [expr {-$cap_y}]
    getcell towlo_bank_unit v child 0 0

    # Ring the switch with a substrate tap on met1, taken to VSS on its left
    # The ring's met1 leaves on the left, below the MIM, so that its drop
    # clears the gate lines at x - 3.
    ring psc psd [expr {$cx - 3.9}] -5.0 [expr {$cx + 3.9}] 5.0
    rect m1 [expr {$cx - 5.2}] -4.2 [expr {$cx - 3.7}] -3.8
    rect m1 [expr {$cx - 5.2}] 3.8 [expr {$cx - 3.7}] 4.2
    dot 1 [expr {$cx - 5.0}] -4.0
    dot 1 [expr {$cx - 5.0}] 4.0
    lappend pins [list VSS [expr {$cx - 5.0}] -4.0]

    # Gather the odd strips on A, the even ones on B: six each, one outer each
    rect m2 [expr {$cx - 2.85}] 1.0 [expr {$cx + 2.85}] 3.6
    rect m2 [expr {$cx - 2.85}] -3.6 [expr {$cx + 2.85}] -1.0
    for {set k 0} {$k <= 11} {incr k} {
        set strip_x [expr {$cx + ($k - 5.5) * 0.48}]
        if {$k % 2} {
            via 1 [expr {$strip_x - 0.13}] 1.1 [expr {$strip_x + 0.13}] 3.5
        } else {
            via 1 [expr {$strip_x - 0.13}] -3.5 [expr {$strip_x + 0.13}] -1.1
        }
    }
    tag A$unit m2 [expr {$cx - 2.85}] 1.0 [expr {$cx + 2.85}] 3.6
    tag B$unit m2 [expr {$cx - 2.85}] -3.6 [expr {$cx + 2.85}] -1.0

    # Lift A and B onto met3 and into the bottom plates
    via 2 [expr {$cx - 2.2}] 1.2 [expr {$cx + 2.2}] 3.4
    via 2 [expr {$cx - 2.2}] -3.4 [expr {$cx + 2.2}] -1.2
    rect m3 [expr {$cx - 2.4}] 1.1 [expr {$cx + 2.4}] 6.0
    rect m3 [expr {$cx - 2.4}] -6.0 [expr {$cx + 2.4}] -1.1

    # Strap the gate contacts at both ends and take G down on met2
    # At L 0.15 the generator alternates gate contacts between the two ends.
    foreach end {-1 1} {
        set y0 [expr {$end * 3.785}]
        set y1 [expr {$end * 4.105}]
        rect m1 [expr {$cx - 3.33}] [expr {min($y0, $y1)}] [expr {$cx + 2.85}] [expr {max($y0, $y1)}]
        dot 1 [expr {$cx - 3.15}] [expr {$end * 3.945}]
    }
    rect m2 [expr {$cx - 3.25}] -4.13 [expr {$cx - 3.05}] 4.13
    tag G$unit m2 [expr {$cx - 3.25}] -4.13 [expr {$cx - 3.05}] 4.13
    lappend pins [list G$unit [expr {$cx - 3.15}] -4.13]

    # Join the top plates to the buses
    # Each unit carries about 1.1 mA peak at 0.6 V differential: 12 um of met4.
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
    lappend pins [list GB$unit $gb_x -12.05]

    # Pulls right of the switch ring, MLA on A above and MLB on B below
    # MLB takes B to VL under GE, with its gate on met2 at x + 6.4. MLA joins
    # A to GB under G: its gate runs left on met2 to G's column above the
    # axis, and its source runs right on met1 to GB's column.
    set pull_x [expr {$cx + 5.6}]
    set vl_x [expr {$cx + 7.6}]
    set ge_x [expr {$cx + 6.4}]
    place towlo_bank_pull_top $pull_x 2.5
    place towlo_bank_pull_bottom $pull_x -2.5
    rect m2 [expr {$ge_x - 0.1}] -4.93 [expr {$ge_x + 0.1}] -4.62
    tag GE$unit m2 [expr {$ge_x - 0.1}] -4.93 [expr {$ge_x + 0.1}] -4.62
    foreach side {1 -1} {
        rect m1 [expr {$cx + 4.5}] [expr {$side * 2.8}] [expr {$pull_x - 0.12}] [expr {$side * 3.2}]
        dot 1 [expr {$cx + 4.7}] [expr {$side * 3.0}]
        rect m2 [expr {$cx + 2.5}] [expr {min($side * 2.8, $side * 3.2)}] [expr {$cx + 4.9}] [expr {max($side * 2.8, $side * 3.2)}]
        dot 1 $pull_x [expr {$side * 4.775}]
    }
    rect m1 [expr {$pull_x + 0.12}] -1.4 [expr {$vl_x + 0.2}] -1.0
    dot 1 $vl_x -1.2
    rect m2 [expr {$vl_x - 0.13}] -1.33 [expr {$vl_x + 0.13}] -1.07
    rect m2 [expr {$pull_x - 0.13}] -4.93 [expr {$ge_x + 0.1}] -4.62
    rect m1 [expr {$pull_x + 0.12}] 1.0 [expr {$gb_x + 0.2}] 1.4
    dot 1 $gb_x 1.2
    rect m2 [expr {$cx - 3.25}] 4.62 [expr {$pull_x + 0.13}] 4.93
    lappend pins [list VL $vl_x -1.2]
    lappend pins [list GE$unit $ge_x -4.93]

    # Decoder, gate drivers, hold delay and GB bias in one row
    lassign $decoder($unit) p_devices n_devices
    set p_row [lmap device $p_devices {list towlo_bank_plogic {*}$device}]
    lappend p_row [list towlo_bank_plogic GE$unit X$unit VDD] \
        [list towlo_bank_pdrive G$unit X$unit VDD] [list towlo_bank_pdrive G$unit XD$unit VDD] \
        [list towlo_bank_plogic XD$unit GE$unit VDD]
    set n_row [lmap device $n_devices {list towlo_bank_nlogic {*}$device}]
    lappend n_row [list towlo_bank_nlogic GE$unit X$unit VSS] \
        [list towlo_bank_ndrive G$unit X$unit XH$unit] [list towlo_bank_ndrive XH$unit XD$unit VSS] \
        [list towlo_bank_nlogic XD$unit GE$unit VSS] [list towlo_bank_nlogic GB$unit GE$unit VL] \
        [list towlo_bank_nkeep GB$unit VR VL] [list towlo_bank_nlift VDD X$unit GB$unit] \
        [list towlo_bank_chold VSS XD$unit VSS]
    logic_rows [expr {$cx - 15.0}] $p_row $n_row
}

puts "towlo_bank: buses, fixed MIM, delay and VL follower"

# Lay the TP and TN buses
# At 0.6 V differential the bank carries about 11 mA peak (8 mA rms) at the
# pin end; 5 um of met4 and of met5 in parallel hold that under 1 mA per um.
foreach name {TP TN} side {1 -1} {
    set y0 [expr {$side > 0 ? $bus_in : -$bus_out}]
    set y1 [expr {$side > 0 ? $bus_out : -$bus_in}]
    rect m4 $bus_x0 $y0 $bus_x1 $y1
    rect m5 $bus_x0 $y0 $bus_x1 $y1
    via 4 [expr {$bus_x0 + 0.4}] [expr {$y0 + 0.4}] [expr {$bus_x1 - 0.4}] [expr {$y1 - 0.4}]
    pin $name m5 $bus_x0 $y0 [expr {$bus_x0 + 3.0}] $y1
}

# Enable delay resistor RE, from ENB to ED, where the tank's common-mode tap was
set re_x [expr {159.0 + $shift}]
place towlo_bank_rdelay $re_x 0
dot 1 $re_x 21.8
dot 1 $re_x -21.8
rect m2 [expr {$re_x - 0.13}] 21.65 [expr {$re_x + 1.3}] 21.95
rect m2 [expr {$re_x + 1.1}] -21.95 [expr {$re_x + 1.3}] 21.95
lappend pins [list ENB [expr {$re_x + 1.2}] -21.95]
lappend pins [list ED $re_x -21.8]

# Fixed MIM in two halves, one bottom plate on each side
# The generator brings the bottom plate up to met4 along the cell's right
# edge. Each half carries about 3 mA peak: plates 12 um wide, strips 3 um.
set fixed_half 6.3
foreach centre [list [expr {172.0 + $shift}] [expr {190.0 + $shift}]] top {1 -1} {
    place towlo_bank_fixed $centre 0
    set plate_x0 [expr {$centre - $fixed_half - 0.5}]
    set plate_x1 [expr {$centre + $fixed_half - 0.95}]
    set strip_x0 [expr {$centre + $fixed_half + 0.43}]
    if {$top > 0} {
        rect m4 $plate_x0 6.0 $plate_x1 [expr {$bus_in + 0.1}]
        rect m4 $strip_x0 [expr {-$bus_in - 0.1}] [expr {$strip_x0 + 3.0}] 0
    } else {
        rect m4 $plate_x0 [expr {-$bus_in - 0.1}] $plate_x1 -6.0
        rect m4 $strip_x0 0 [expr {$strip_x0 + 3.0}] [expr {$bus_in + 0.1}]
    }
}

# VL follower: RL1 from LT to VR, RL3 from LT to Z, RL2 from VT to VSS
set follow_x [expr {201.0 + $shift}]
set lt_x [expr {$follow_x + 16.0}]
foreach x [list $follow_x [expr {$follow_x + 2.0}]] {
    place towlo_bank_rupper $x 0
    dot 1 $x 19.0
    dot 1 $x -19.0
}
rect m2 [expr {$follow_x - 0.13}] 18.85 [expr {$lt_x + 0.1}] 19.15
rect m2 [expr {$lt_x - 0.1}] -19.0 [expr {$lt_x + 0.1}] 19.15
lappend pins [list LT $lt_x -19.0]
lappend pins [list VR $follow_x -19.0]
lappend pins [list Z [expr {$follow_x + 2.0}] -19.0]
set lower_x [expr {$follow_x + 4.0}]
place towlo_bank_rlower $lower_x -12.0
dot 1 $lower_x -9.8
dot 1 $lower_x -14.2
rect m2 [expr {$lower_x - 0.13}] -9.95 [expr {$lower_x + 1.1}] -9.65
lappend pins [list VT [expr {$lower_x + 1.0}] -9.8]
lappend pins [list VSS $lower_x -14.2]

# Replica MLR and follower MLF side by side, sink MLK beside them, in one tap ring
# The replica's gate joins its drain on met1, so VR takes one drop here.
set replica_x [expr {$follow_x + 7.0}]
place towlo_bank_follow $replica_x -5.0
rect m1 [expr {$replica_x - 0.51}] -7.39 [expr {$replica_x + 0.05}] -6.9
dot 1 [expr {$replica_x - 0.395}] -6.0
dot 1 [expr {$replica_x + 0.395}] -6.0
lappend pins [list VR [expr {$replica_x - 0.395}] -6.0]
lappend pins [list VT [expr {$replica_x + 0.395}] -6.0]
set mlf_x [expr {$follow_x + 9.0}]
place towlo_bank_follow $mlf_x -5.0
dot 1 [expr {$mlf_x - 0.395}] -6.0
dot 1 [expr {$mlf_x + 0.395}] -6.0
dot 1 $mlf_x -7.275
lappend pins [list Z [expr {$mlf_x - 0.395}] -6.0]
lappend pins [list VR $mlf_x -7.275]
lappend pins [list VL [expr {$mlf_x + 0.395}] -6.0]
set sink_x [expr {$follow_x + 12.5}]
place towlo_bank_sink $sink_x -5.0
rect m1 [expr {$sink_x - 1.8}] -2.34 [expr {$sink_x + 0.865}] -2.11
rect m1 [expr {$sink_x - 1.8}] -7.89 [expr {$sink_x + 0.385}] -7.66
dot 1 [expr {$sink_x - 1.6}] -2.225
dot 1 [expr {$sink_x - 1.6}] -7.775
rect m2 [expr {$sink_x - 1.7}] -7.775 [expr {$sink_x - 1.5}] -2.225
tag Z m2 [expr {$sink_x - 1.7}] -7.775 [expr {$sink_x - 1.5}] -2.225
lappend pins [list Z [expr {$sink_x - 1.6}] -7.775]
for {set k 0} {$k <= 4} {incr k} {
    set strip_x [expr {$sink_x + ($k - 2) * 0.48}]
    if {$k % 2} {
        via 1 [expr {$strip_x - 0.13}] -4.7 [expr {$strip_x + 0.13}] -2.7
    } else {
        via 1 [expr {$strip_x - 0.13}] -7.3 [expr {$strip_x + 0.13}] -5.3
    }
}
rect m2 [expr {$sink_x - 1.2}] -7.4 [expr {$sink_x + 1.2}] -5.2
lappend pins [list VSS [expr {$sink_x - 0.6}] -7.4]
rect m2 [expr {$sink_x - 0.7}] -4.8 [expr {$sink_x + 1.9}] -2.6
tag VL m2 [expr {$sink_x - 0.7}] -4.8 [expr {$sink_x + 1.9}] -2.6
rect m2 [expr {$sink_x + 1.7}] -4.8 [expr {$sink_x + 1.9}] -2.6
lappend pins [list VL [expr {$sink_x + 1.8}] -4.8]
ring psc psd [expr {$follow_x + 5.6}] -9.0 [expr {$follow_x + 15.0}] -1.0
dot 1 [expr {$follow_x + 5.95}] -9.0
lappend pins [list VSS [expr {$follow_x + 5.95}] -9.0]

# Enable inverter, ENL gate, delay cap, LT switch and VL clamp in one row,
# the code gates in the next
set row_x [expr {7 * $pitch - 13.0}]
set row_end [logic_rows $row_x \
    {{towlo_bank_plogic ENB EN VDD} {towlo_bank_plevel LT ENB VDD} {towlo_bank_plogic ENP ENB VDD} {towlo_bank_plogic ENL ED ENP}} \
    {{towlo_bank_nlogic ENB EN VSS} {towlo_bank_nlogic VL ENB VSS} {towlo_bank_nlogic ENL ENB VSS} {towlo_bank_nlogic ENL ED VSS} {towlo_bank_cdelay VSS ED VSS}}]
set row_x [expr {max($row_end, $follow_x + 15.0) + 2.0}]
foreach bit {0 1 2} {
    set row_x [logic_rows $row_x \
        [list [list towlo_bank_plogic CB$bit CODE$bit VDD] [list towlo_bank_plogic CB$bit ENL VDD] [list towlo_bank_plogic C$bit CB$bit VDD]] \
        [list [list towlo_bank_nlogic CB$bit CODE$bit CN$bit] [list towlo_bank_nlogic CN$bit ENL VSS] [list towlo_bank_nlogic C$bit CB$bit VSS]]]
    set row_x [expr {$row_x + 2.0}]
}

puts "towlo_bank: channel"

# Span of every net over its pins, then one met3 track each from the table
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
set used {}
dict for {net span} $spans {
    lassign $span low high
    set index [track_index $net]
    foreach other $used {
        lassign $other other_net other_index other_low other_high
        if {$other_index == $index && $low < $other_high + 1.0 && $other_low < $high + 1.0} {
            error "towlo_bank: $net and $other_net overlap on track $index"
        }
    }
    lappend used [list $net $index $low $high]
    set track_y [expr {$track_top - $index * $track_pitch}]
    set track($net) $track_y
    rect m3 [expr {$low - 0.25}] [expr {$track_y - $track_half}] [expr {$high + 0.25}] [expr {$track_y + $track_half}]
}
puts "towlo_bank: [dict size $spans] nets on typed tracks"

# Rise or drop each pin to its track on met2; two columns must not meet
# The logic's rises go first. A drop from the units that would meet one is
# moved sideways by a short met2 jog at its pin, which lies in open met2.
proc clear {net x low high} {
    global columns
    foreach other $columns {
        lassign $other other_net other_x other_low other_high
        set apart [expr {abs($other_x - $x)}]
        if {$other_net ne $net && $apart < 0.34 && $low < $other_high + 0.3 && $other_low < $high + 0.3} {
            return $other_net
        }
        if {$other_net eq $net && $apart > 0.001 && $apart < 0.5} {
            return $other_net
        }
    }
    return ""
}
set columns {}
foreach item [concat [lsort -real -index 2 $pins]] {
    lassign $item net x y
    set track_y $track($net)
    set low [expr {min($y, $track_y)}]
    set high [expr {max($y, $track_y)}]
    set column_x $x
    set other [clear $net $x $low $high]
    if {$other ne "" && $y > $logic_y + 5.0} {
        foreach nudge {0.4 -0.4 0.8 -0.8 1.2 -1.2} {
            if {[clear $net [expr {$x + $nudge}] $low $high] eq ""} {
                set column_x [expr {$x + $nudge}]
                rect m2 [expr {min($x, $column_x) - 0.1}] [expr {$y - 0.13}] [expr {max($x, $column_x) + 0.1}] [expr {$y + 0.13}]
                set other ""
                break
            }
        }
    }
    if {$other ne ""} {
        error "towlo_bank: met2 of $net at $x meets $other"
    }
    lappend columns [list $net $column_x $low $high]
    rect m2 [expr {$column_x - 0.1}] $low [expr {$column_x + 0.1}] $high
    dot 2 $column_x $track_y

    # Stretch the track to a column moved past its end
    if {$column_x != $x} {
        rect m3 [expr {min($x, $column_x) - 0.25}] [expr {$track_y - $track_half}] [expr {max($x, $column_x) + 0.25}] [expr {$track_y + $track_half}]
    }

    # Mirror a unit's drop above the axis up to the TP bus's far edge, so
    # that the A side and TP meet the same met2 as the B side and TN
    if {$y < 0 && $y > -13.0 && $x < 7 * $pitch - 12.0} {
        rect m2 [expr {$column_x - 0.1}] [expr {-$y}] [expr {$column_x + 0.1}] $bus_out
        rect m2 [expr {min($x, $column_x) - 0.1}] [expr {-$y - 0.13}] [expr {max($x, $column_x) + 0.1}] [expr {-$y + 0.13}]
    }
}

# Label the ports on their tracks and the internal nets that benches probe
foreach name {VDD VSS EN CODE0 CODE1 CODE2} {
    set x0 [lindex [dict get $spans $name] 0]
    set track_y $track($name)
    pin $name m3 [expr {$x0 - 0.25}] [expr {$track_y - $track_half}] [expr {$x0 + 0.25}] [expr {$track_y + $track_half}]
}
foreach name {VR X0 X1 X2 X3 X4 X5 X6 XD0 XD1 XD2 XD3 XD4 XD5 XD6 ENL} {
    set x0 [lindex [dict get $spans $name] 0]
    tag $name m3 [expr {$x0 - 0.25}] [expr {$track($name) - $track_half}] [expr {$x0 + 0.25}] [expr {$track($name) + $track_half}]
}

# Write the GDS in the working directory
select top cell
puts "towlo_bank: writing towlo_bank.gds, bounding box [box values] in 5 nm units"
gds write towlo_bank.gds
quit -noprompt
