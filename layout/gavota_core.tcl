# HELPERS

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Pads of 0.4 um keep every isolated metal piece above the 0.144 um2 minimum area
proc via {cut below above x y} {
    rect $below [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $above [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via1 {x y} { via via1 m1 m2 $x $y }
proc via2 {x y} { via via2 m2 m3 $x $y }
proc stack {x y} { via1 $x $y; via2 $x $y }

# Metal3 from a device terminal (metal1) to a metal2 bus
proc riser {x y bus} {
    stack $x $y
    vwire m3 $x $y $bus
    via2 $x $bus
}

proc pin {device terminal} {
    findlabel $device/$terminal
    lassign [box values] x y
    return [list $x $y]
}

# One kit transistor, gate contact on top and bare metal1 on every terminal.
# The gate lands on x and the channel's middle on y.
proc device {name type w l x y args} {
    set parameters [magic::gencell_defaults $type sg13g2 \
        [list w $w l $l topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 {*}$args]]
    set cell [magic::gencell_makecell sg13g2::$type {*}[sg13g2::${type}_check $parameters]]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
    set gate_x [lindex [pin $name G] 0]
    set channel_y [lindex [pin $name D] 1]
    select cell $name
    move e [um [expr {$x - $gate_x}]]
    move n [um [expr {$y - $channel_y}]]
    select clear
}

proc tap {contact implant x1 x2 y} {
    rect $contact $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
    rect $implant [expr {$x1 - 0.07}] [expr {$y - 0.15}] [expr {$x2 + 0.07}] [expr {$y + 0.15}]
    rect m1 [expr {$x1 - 0.1}] [expr {$y - 0.2}] [expr {$x2 + 0.1}] [expr {$y + 0.2}]
}

proc label_port {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    select area label
    port make
    select clear
}

# The switches' drain and source contacts sit 0.51 um apart, too close for two via
# pads, so each is carried out sideways on metal1 below the device first.
proc leg {device terminal direction bottom} {
    lassign [pin $device $terminal] x y
    set end [expr {$x + $direction * 0.7}]
    rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $bottom
    hwire m1 $bottom $x $end
    return [list $end $bottom]
}

# Dummy switch: drain and source joined below the device
proc u_turn {device bottom} {
    lassign [pin $device D] drain_x drain_y
    lassign [pin $device S] source_x source_y
    rect m1 [expr {$drain_x - 0.13}] $drain_y [expr {$drain_x + 0.13}] $bottom
    rect m1 [expr {$source_x - 0.13}] $source_y [expr {$source_x + 0.13}] $bottom
    hwire m1 $bottom $drain_x $source_x
    return [lindex [pin $device G] 0]
}

# Gating switch and its dummy on one calibration node; returns the output leg's x
proc switch_legs {switch dummy bottom node_bus node_west output_bus} {
    lassign [leg $switch S 1 $bottom] x y
    riser $x $y $node_bus
    lassign [leg $switch D -1 $bottom] output_x y
    riser $output_x $y $output_bus
    set dummy_x [u_turn $dummy $bottom]
    riser $dummy_x $bottom $node_bus
    hwire m2 $node_bus $node_west $dummy_x
    hwire m2 $output_bus [expr {$output_x - 0.8}] $output_x
    return $output_x
}

# Gate via stack above the contact, clear of the drain and source metal.
# Stubs on a switch contact are exactly as wide as its 0.26 um pad and start at its
# centre, because a wider or overhanging end leaves a metal1 notch or gap under 0.18 um.
proc gate_up {device rise} {
    lassign [pin $device G] x y
    rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y + $rise}]
    return [list $x [expr {$y + $rise}]]
}

# FLOORPLAN
# pMOS diffusions start at y = 0 and the nMOS strips hang below the n-tap and the drain
# buses. Metal2 runs horizontally and metal3 vertically, so buses and risers only meet at vias.

load gavota_core
units microns
snap internal

set PITCH 3.6
set NTAP_Y -1.4
set BUS_A_N -2.3
set BUS_A_P -3.6
set BUS_CPU -2.3
set BUS_CAL_UP -3.0
set BUS_CAL_DNP -3.0
set BUS_CPD -3.7
set STRIP_TOP -4.6
set STRIP_PITCH 1.2
set STRIP_X -2.4
set CAL_STRIP_X 32.0
set SWITCH_UP_Y -2.8
set BUS_CAL_UPN -5.3
set SWITCH_DN_Y -6.4
set BUS_CAL_DN -8.9
set VSS_EAST 43.0
set PTAP_Y -11.6
set BUS_INN 4.7
set BUS_INP 6.8
set BUS_CAL_G 8.2
set BUS_CAL_GB 8.9

set INP_LEFT 2.4
set INN_LEFT -2.6
set A_P_DOWN 7.0
set A_N_DOWN 9.0
set INP_RIGHT 22.8

# INPUT PAIR PMOS ROW
# Common centroid along the row: dummy, INV1P, INV1N, INV1N, INV1P, dummy
set pair_names {XMPD1 XMP1PA XMP1NA XMP1NB XMP1PB XMPD2}
set pair_roles {dummy p n n p dummy}
# Each active device's drain is its terminal nearer the middle, which keeps the a_p and a_n buses short
set pair_drains {- S S D D -}
for {set column 0} {$column < 6} {incr column} {
    device [lindex $pair_names $column] sg13_lv_pmos 2.4 2 [expr {$column * $PITCH}] 1.2
}

# CALIBRATION PMOS
# Both half-unit inverters sit next to the input pair, so the inp bus ends short of
# every switch gate riser.
device XMCPU sg13_lv_pmos 1.2 2 25.0 0.6
device XMCPD sg13_lv_pmos 1.2 2 28.6 0.6
device XMSWPU sg13_lv_pmos 4 0.13 31.8 2.0
device XMDSWPU sg13_lv_pmos 2 0.13 33.9 1.0
device XMSWPD sg13_lv_pmos 4 0.13 36.2 2.0
device XMDSWPD sg13_lv_pmos 2 0.13 38.3 1.0

# INPUT PAIR NMOS STACK
# The 20 um long devices lie as horizontal strips, stacked in the same order as the pMOS row
set strip_names {XMND1 XMN1PA XMN1NA XMN1NB XMN1PB XMND2}
for {set row 0} {$row < 6} {incr row} {
    device [lindex $strip_names $row] sg13_lv_nmos 0.15 20 $STRIP_X \
        [expr {$STRIP_TOP - $row * $STRIP_PITCH}] polycov 90
}

# CALIBRATION NMOS
# Each series pair shares its west ends and has vss on the east end of its inner strip.
# The switches stand east of the strips, the pull-up pair above the pull-down pair.
set cal_strip_names {XMCNU1 XMCNU2 XMCND2 XMCND1}
for {set row 0} {$row < 4} {incr row} {
    device [lindex $cal_strip_names $row] sg13_lv_nmos 0.15 20 $CAL_STRIP_X \
        [expr {$STRIP_TOP - $row * $STRIP_PITCH}] polycov 95
}
device XMSWNU sg13_lv_nmos 0.3 0.13 44.0 $SWITCH_UP_Y
device XMDSWNU sg13_lv_nmos 0.15 0.13 46.4 $SWITCH_UP_Y
device XMSWND sg13_lv_nmos 0.3 0.13 45.65 $SWITCH_DN_Y
device XMDSWND sg13_lv_nmos 0.15 0.13 47.85 $SWITCH_DN_Y

# WELL AND SUBSTRATE TIES
# The n-tap under the pMOS row is the vdd rail and the p-tap under everything the vss rail.
# Only vss taps the substrate.
rect nwell -2.1 -1.9 39.4 4.6
tap nsc nsd -1.5 38.8 $NTAP_Y
tap psc psd -13.2 48.2 $PTAP_Y

# PMOS SOURCES AND DUMMIES
foreach name [concat $pair_names {XMCPU XMCPD}] drain [concat $pair_drains {D D}] {
    lassign [pin $name [expr {$drain eq "S" ? "D" : "S"}]] x y
    vwire m1 $x $y $NTAP_Y 0.26
}
foreach name {XMPD1 XMPD2} {
    lassign [pin $name D] x y
    vwire m1 $x $y $NTAP_Y 0.26
    lassign [pin $name G] gate_x gate_y
    lassign [pin $name S] source_x source_y
    rect m1 [expr {$gate_x + 0.85}] [expr {$gate_y - 0.4}] [expr {$source_x + 0.13}] [expr {$gate_y + 0.08}]
}

# INPUT PAIR DRAINS AND GATES, PMOS
for {set column 0} {$column < 6} {incr column} {
    set name [lindex $pair_names $column]
    set role [lindex $pair_roles $column]
    if {$role eq "dummy"} continue
    lassign [pin $name [lindex $pair_drains $column]] x y
    lassign [pin $name G] gate_x gate_y
    if {$role eq "p"} {
        riser $x $y $BUS_A_P
        riser $gate_x $gate_y $BUS_INP
    } else {
        riser $x $y $BUS_A_N
        riser $gate_x $gate_y $BUS_INN
    }
}

# INPUT PAIR NMOS
# The strips' right-hand terminals are the drains, so the strips sit west of the pMOS
# row's middle and a_n stays short. Their left-hand terminals are on one metal1 spine
# down to the p-tap. A dummy's right-hand terminal reaches the spine through its own gate.
lassign [pin XMND1 D] spine_x spine_top
set spine_top [lindex [pin XMND1 G] 1]
vwire m1 $spine_x $spine_top $PTAP_Y
for {set row 0} {$row < 6} {incr row} {
    set name [lindex $strip_names $row]
    set role [lindex $pair_roles $row]
    lassign [pin $name S] x y
    lassign [pin $name G] gate_x gate_y
    switch $role {
        dummy {
            rect m1 [expr {$x + 0.15}] [expr {$y - 0.105}] [expr {$x - 1.6}] [expr {$gate_y + 0.1}]
        }
        p {
            via1 $x $y
            hwire m2 $y $x $A_P_DOWN
            via2 $A_P_DOWN $y
            stack $INP_LEFT $gate_y
        }
        n {
            via1 $x $y
            hwire m2 $y $x $A_N_DOWN
            via2 $A_N_DOWN $y
            stack $INN_LEFT $gate_y
        }
    }
}

proc tie_gate {name spine_x} {
    lassign [pin $name G] gate_x gate_y
    rect m1 [expr {$gate_x - 8.5}] [expr {$gate_y - 0.1}] $spine_x [expr {$gate_y + 0.1}]
}

tie_gate XMND1 $spine_x
tie_gate XMND2 $spine_x

# INPUT PAIR NETS
hwire m2 $BUS_A_P [lindex [pin XMP1PA S] 0] [lindex [pin XMP1PB D] 0]
vwire m3 $A_P_DOWN $BUS_A_P [lindex [pin XMN1PB S] 1]
via2 $A_P_DOWN $BUS_A_P
hwire m2 $BUS_A_N [lindex [pin XMP1NA S] 0] [lindex [pin XMP1NB D] 0]
vwire m3 $A_N_DOWN $BUS_A_N [lindex [pin XMN1NB S] 1]
via2 $A_N_DOWN $BUS_A_N

hwire m2 $BUS_INN $INN_LEFT [lindex [pin XMP1NB G] 0]
vwire m3 $INN_LEFT $BUS_INN [lindex [pin XMN1NB G] 1]
via2 $INN_LEFT $BUS_INN
hwire m2 $BUS_INP $INP_LEFT [lindex [pin XMCPD G] 0]
vwire m3 $INP_LEFT $BUS_INP [lindex [pin XMN1PB G] 1]
via2 $INP_LEFT $BUS_INP

# CALIBRATION PMOS WIRING
# Each node joins its inverter drain, the switch source and the dummy switch
set LEG_P -0.6
lassign [pin XMCPU D] cpu_x y
riser $cpu_x $y $BUS_CPU
set cal_up_x [switch_legs XMSWPU XMDSWPU $LEG_P $BUS_CPU $cpu_x $BUS_CAL_UP]
lassign [pin XMCPD D] cpd_x y
riser $cpd_x $y $BUS_CPD
set cal_dnp_x [switch_legs XMSWPD XMDSWPD $LEG_P $BUS_CPD $cpd_x $BUS_CAL_DNP]

foreach name {XMCPU XMCPD} {
    lassign [pin $name G] x y
    riser $x $y $BUS_INP
}

# CALIBRATION NMOS WIRING
foreach {upper lower} {XMCNU1 XMCNU2 XMCND2 XMCND1} {
    lassign [pin $upper D] x upper_y
    lassign [pin $lower D] x lower_y
    vwire m1 $x $upper_y $lower_y 0.26
}

# vss leaves the inner strips east of the strip ends, clear of the cnd contact
lassign [pin XMCNU2 S] x upper_y
lassign [pin XMCND2 S] x lower_y
vwire m1 $x $upper_y $lower_y 0.26
set middle_y [expr {($upper_y + $lower_y) / 2.0}]
hwire m1 $middle_y $x $VSS_EAST
vwire m1 $VSS_EAST $middle_y $PTAP_Y 0.26

foreach name $cal_strip_names {
    stack $INP_RIGHT [lindex [pin $name G] 1]
}
vwire m3 $INP_RIGHT $BUS_INP [lindex [pin XMCND1 G] 1]
via2 $INP_RIGHT $BUS_INP

# The drain rows carry cnu and cnd east on metal2 as the switches' node buses
lassign [pin XMCNU1 S] x cnu_y
via1 $x $cnu_y
set cal_upn_x [switch_legs XMSWNU XMDSWNU [expr {$SWITCH_UP_Y - 0.8}] $cnu_y $x $BUS_CAL_UPN]
lassign [pin XMCND1 S] x cnd_y
via1 $x $cnd_y
set cal_dn_x [switch_legs XMSWND XMDSWND [expr {$SWITCH_DN_Y - 0.8}] $cnd_y $x $BUS_CAL_DN]

# SWITCH GATES
# The pull-down pair's gate risers pass between the pull-up pair's risers.
proc gate_bus {names bus} {
    set risers {}
    foreach name $names {
        lassign [gate_up $name 0.35] x y
        riser $x $y $bus
        lappend risers $x
    }
    hwire m2 $bus [tcl::mathfunc::min {*}$risers] [tcl::mathfunc::max {*}$risers]
}

gate_bus {XMSWPU XMDSWPD XMDSWNU XMSWND} $BUS_CAL_G
gate_bus {XMDSWPU XMSWPD XMSWNU XMDSWND} $BUS_CAL_GB

# PORTS
label_port inp m2 10.0 $BUS_INP
label_port inn m2 [expr {$INN_LEFT + 1.0}] $BUS_INN
label_port a_p m2 5.6 $BUS_A_P
label_port a_n m2 9.3 $BUS_A_N
label_port cal_up m2 [expr {$cal_up_x - 0.6}] $BUS_CAL_UP
label_port cal_dn m2 [expr {$cal_dn_x - 0.6}] $BUS_CAL_DN
label_port cal_upn m2 [expr {$cal_upn_x - 0.6}] $BUS_CAL_UPN
label_port cal_dnp m2 [expr {$cal_dnp_x - 0.6}] $BUS_CAL_DNP
label_port cal_g m2 34.0 $BUS_CAL_G
label_port cal_gb m2 36.0 $BUS_CAL_GB
label_port vdd m1 0.0 [expr {$NTAP_Y + 0.15}]
label_port vss m1 0.0 [expr {$PTAP_Y + 0.15}]

# OUTPUT
select top cell
file mkdir build/layout
gds write build/layout/gavota_core.gds
quit -noprompt
