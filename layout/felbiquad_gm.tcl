# unit devices: generator, w per finger, l, fingers, rotation
# w and l in um; every unit of a schematic device has the same size, so its schematic w is the sum
array set unit {
    mirror  {sg13_hv_pmos 4 8 2 0}
    pcas    {sg13_hv_pmos 4 1 1 0}
    fix     {sg13_hv_pmos 8.7 16 1 0}
    mainp   {sg13_hv_pmos 9 8 1 0}
    auxp    {sg13_hv_pmos 1.5 8 1 0}
    degen   {rppd 0.5 67 1 90}
    mainn   {sg13_hv_nmos 3 8 1 0}
    auxn    {sg13_hv_nmos 0.5 8 1 0}
    nmirror {sg13_hv_nmos 2 24 1 0}
    ncas    {sg13_hv_nmos 4 1 1 0}
    trim    {sg13_hv_nmos 2 16 1 0}
}

# rows from the top: unit kind, instance, terminal nets
# D2 of a two-finger unit is the outer strip right of S1; B is the guard ring
set rows {
    {
        {mirror diodep_1 {D0 vdd S1 dp D2 vdd G dp B vdd}}
        {mirror slave1p_1 {D0 vdd S1 s1p D2 vdd G dp B vdd}}
        {mirror slave2p_1 {D0 vdd S1 s2p D2 vdd G dp B vdd}}
        {mirror diodep_2 {D0 vdd S1 dp D2 vdd G dp B vdd}}
    }
    {
        {mirror diodep_3 {D0 vdd S1 dp D2 vdd G dp B vdd}}
        {mirror slave2p_2 {D0 vdd S1 s2p D2 vdd G dp B vdd}}
        {mirror slave1p_2 {D0 vdd S1 s1p D2 vdd G dp B vdd}}
        {mirror diodep_4 {D0 vdd S1 dp D2 vdd G dp B vdd}}
    }
    {
        {mirror dioden_1 {D0 vdd S1 dn D2 vdd G dn B vdd}}
        {mirror slave1n_1 {D0 vdd S1 s1n D2 vdd G dn B vdd}}
        {mirror slave2n_1 {D0 vdd S1 s2n D2 vdd G dn B vdd}}
        {mirror dioden_2 {D0 vdd S1 dn D2 vdd G dn B vdd}}
    }
    {
        {mirror dioden_3 {D0 vdd S1 dn D2 vdd G dn B vdd}}
        {mirror slave2n_2 {D0 vdd S1 s2n D2 vdd G dn B vdd}}
        {mirror slave1n_2 {D0 vdd S1 s1n D2 vdd G dn B vdd}}
        {mirror dioden_4 {D0 vdd S1 dn D2 vdd G dn B vdd}}
    }
    {
        {fix fixp {D fp G vbp S vdd B vdd}}
        {pcas fcasp {D outp G vbpc S fp B vdd}}
        {pcas scas1p {D outp G vbpc S s1p B vdd}}
        {pcas scas2p {D gnp G vbpc S s2p B vdd}}
        {pcas scas2n {D gnn G vbpc S s2n B vdd}}
        {pcas scas1n {D outn G vbpc S s1n B vdd}}
        {pcas fcasn {D outn G vbpc S fn B vdd}}
        {fix fixn {D fn G vbp S vdd B vdd}}
    }
    {
        {mainp mainpp_1 {D vss G vtune S sp B sp}}
        {mainp mainpn_1 {D vss G vtune S sn B sn}}
        {mainp mainpn_2 {D vss G vtune S sn B sn}}
        {mainp mainpp_2 {D vss G vtune S sp B sp}}
        {auxp auxpp_1 {D vss G vaux S sap B sap}}
        {auxp auxpn_1 {D vss G vaux S san B san}}
        {auxp auxpn_2 {D vss G vaux S san B san}}
        {auxp auxpp_2 {D vss G vaux S sap B sap}}
    }
    {
        {degen degp {R1 tp R2 sp B vss}}
        {degen degn {R1 tn R2 sn B vss}}
    }
    {
        {mainn dummy_1 {D vss G vss S vss B vss}}
        {mainn mainnp_1 {D dp G inp S tp B vss}}
        {mainn mainnn_1 {D dn G inn S tn B vss}}
        {mainn mainnn_2 {D dn G inn S tn B vss}}
        {mainn mainnp_2 {D dp G inp S tp B vss}}
        {mainn dummy_2 {D vss G vss S vss B vss}}
        {auxn dummy_3 {D vss G vss S vss B vss}}
        {auxn auxnp_1 {D dp G inp S sap B vss}}
        {auxn auxnn_1 {D dn G inn S san B vss}}
        {auxn auxnn_2 {D dn G inn S san B vss}}
        {auxn auxnp_2 {D dp G inp S sap B vss}}
        {auxn dummy_4 {D vss G vss S vss B vss}}
    }
    {
        {nmirror ndiodep_1 {D gnp G gnp S vss B vss}}
        {nmirror nslavep_1 {D knp G gnp S vss B vss}}
        {nmirror nslaven_1 {D knn G gnn S vss B vss}}
        {nmirror ndioden_1 {D gnn G gnn S vss B vss}}
    }
    {
        {nmirror nslavep_2 {D knp G gnp S vss B vss}}
        {nmirror ndiodep_2 {D gnp G gnp S vss B vss}}
        {nmirror ndioden_2 {D gnn G gnn S vss B vss}}
        {nmirror nslaven_2 {D knn G gnn S vss B vss}}
    }
    {
        {trim trimp {D kp G vcmfb S vss B vss}}
        {ncas tcasp {D outp G vbnc S kp B vss}}
        {ncas nscasp {D outn G vbnc S knp B vss}}
        {ncas nscasn {D outp G vbnc S knn B vss}}
        {ncas tcasn {D outn G vbnc S kn B vss}}
        {trim trimn {D kn G vcmfb S vss B vss}}
    }
}

set ports {vdd vss inp inn outp outn vtune vaux vbp vbpc vbnc vcmfb}
set cell felbiquad_gm

# spacing
# wide supply lines keep 0.7 um to every neighbour, above the 0.6 um wide-metal space
set supplies {vdd vss}
set unit_gap 2.0
set channel_margin 1.0
set trunk_margin 1.5

proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# findlabel only prints a miss, so a box it leaves alone means no label
proc label_point {name} {
    box -9999um -9999um -9999um -9999um
    findlabel $name
    lassign [box values] x y
    if {$x == -9999} {
        error "no label $name"
    }
    return [list $x $y]
}

proc track_width {net} {
    expr {$net in $::supplies ? 1.0 : 0.3}
}

proc track_gap {net1 net2} {
    expr {$net1 in $::supplies || $net2 in $::supplies ? 0.7 : 0.5}
}

# prototypes
drc off
random seed 1
cellname create $cell
load $cell
box 0 0 0 0
foreach kind [array names unit] {
    lassign $unit($kind) device w l fingers rotation
    if {$device eq "rppd"} {
        magic::gencell sg13g2::rppd proto_$kind w $w l $l bar 0
    } else {
        # gate contacts stay on metal1 because the generator's metal2 over them ends 0.15 um from the
        # strip ends (M2.b); the stubs below put their own via1 on each gate
        magic::gencell sg13g2::$device proto_$kind w $w l $l nf $fingers guard 1 conn_gates 1 \
            viagate 0
    }
    set def($kind) [instance list celldef proto_$kind]
    select cell proto_$kind
    lassign [box values] x1 y1 x2 y2
    set size($kind) [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    if {$rotation % 180} {
        set size($kind) [lreverse $size($kind)]
    }
    delete
}

# nets of each row's channel, in order of first use
set channel_nets {}
foreach row $rows {
    set nets {}
    foreach entry $row {
        foreach {terminal net} [lindex $entry 2] {
            if {$net ni $nets} {lappend nets $net}
        }
    }
    lappend channel_nets $nets
}

# placement, rows top-aligned under their channels
set y 0.0
set terminals {}
set track_y {}
set left_edge 0.0
set right_edge 0.0
foreach row $rows nets $channel_nets {
    set tracks {}
    set cursor [expr {$y - $channel_margin}]
    set previous ""
    foreach net $nets {
        if {$previous ne ""} {
            set cursor [expr {$cursor - [track_gap $net $previous]}]
        }
        set width [track_width $net]
        dict set tracks $net [expr {$cursor - $width / 2.0}]
        set cursor [expr {$cursor - $width}]
        set previous $net
    }
    set top [expr {$cursor - $channel_margin}]
    set index [llength $track_y]
    lappend track_y $tracks

    set row_width [expr {$unit_gap * ([llength $row] - 1)}]
    set row_height 0.0
    foreach entry $row {
        lassign $size([lindex $entry 0]) width height
        set row_width [expr {$row_width + $width}]
        set row_height [expr {max($row_height, $height)}]
    }
    set x [expr {-$row_width / 2.0}]
    foreach entry $row {
        lassign $entry kind name
        lassign $size($kind) width height
        set x1 [snap $x]
        set y1 [snap [expr {$top - $height}]]
        box ${x1}um ${y1}um ${x1}um ${y1}um
        getcell $def($kind) [lindex $unit($kind) 4]
        identify $name
        select cell $name
        move to ${x1}um ${y1}um
        set x [expr {$x + $width + $unit_gap}]
    }
    set left_edge [expr {min($left_edge, -$row_width / 2.0)}]
    set right_edge [expr {max($right_edge, $row_width / 2.0)}]
    set y [expr {$top - $row_height}]

    foreach entry $row {
        lassign $entry kind name map
        select cell $name
        lassign [box values] x1 y1 x2 y2
        lassign [label_point $name/B] bx by
        set inset [expr {min($bx - $x1, $x2 - $bx, $by - $y1, $y2 - $by) - 0.08}]
        set ring_left [expr {$x1 + $inset}]
        set ring_top [expr {$y2 - $inset}]
        foreach {terminal net} $map {
            switch $terminal {
                B {
                    # ring tap just outside the ring, clear of the gate contact strips
                    rect metal1 [expr {$ring_left - 0.5}] [expr {$ring_top - 0.4}] [expr {$ring_left + 0.1}] $ring_top
                    rect via1 [expr {$ring_left - 0.5}] [expr {$ring_top - 0.4}] [expr {$ring_left - 0.1}] $ring_top
                    set point [list [expr {$ring_left - 0.3}] [expr {$ring_top - 0.2}]]
                }
                D2 {
                    lassign [label_point $name/D0] dx dy
                    lassign [label_point $name/S1] sx sy
                    set point [list [expr {2 * $sx - $dx}] [expr {2 * $sy - $dy}]]
                }
                default {
                    set point [label_point $name/$terminal]
                }
            }
            lappend terminals $index $net $terminal {*}$point
        }
    }
}

# stubs up to each net's track in the channel above
set spans {}
foreach {index net terminal x y} $terminals {
    set ty [dict get [lindex $track_y $index] $net]
    if {$terminal eq "G"} {
        rect via1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    }
    via2 $x $y
    # short strips and the resistor heads are under the metal2 area rule (M2.d) without a patch
    if {$terminal ne "B"} {
        rect metal2 [expr {$x - 0.4}] [expr {$y - 0.1}] [expr {$x + 0.4}] [expr {$y + 0.1}]
    }
    rect metal3 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$ty + 0.15}]
    via2 $x $ty
    dict lappend spans $index,$net $x
}

# trunks right of the rows join a net's tracks
set trunk_x {}
set trunk_y {}
set label_at {}
set x [expr {$right_edge + $trunk_margin}]
set previous ""
foreach net [lsort -unique [lmap key [dict keys $spans] {lindex [split $key ,] 1}]] {
    set channels [lsearch -all -glob [dict keys $spans] *,$net]
    if {[llength $channels] < 2} continue
    if {$previous ne ""} {
        set x [expr {$x + [track_gap $net $previous]}]
    }
    set width [track_width $net]
    dict set trunk_x $net [expr {$x + $width / 2.0}]
    set x [expr {$x + $width}]
    set previous $net
}

dict for {key xs} $spans {
    lassign [split $key ,] index net
    set ty [dict get [lindex $track_y $index] $net]
    set half [expr {[track_width $net] / 2.0}]
    if {[dict exists $trunk_x $net]} {
        lappend xs [dict get $trunk_x $net]
        via2 [dict get $trunk_x $net] $ty
        dict lappend trunk_y $net $ty
    }
    # the track starts 0.6 um left of its first via to leave room for a port label
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.6}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
    if {$net in $supplies} {
        set x2 [expr {max($x2, [tcl::mathfunc::max {*}$xs] + $half)}]
    }
    rect metal2 $x1 [expr {$ty - $half}] $x2 [expr {$ty + $half}]
    dict set label_at $net [list metal2 [expr {$x1 + 0.05}] [expr {$ty - 0.1}] [expr {$x1 + 0.25}] [expr {$ty + 0.1}]]
}

dict for {net x} $trunk_x {
    set half [expr {[track_width $net] / 2.0}]
    set ys [dict get $trunk_y $net]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - max(0.15, $half)}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + max(0.15, $half)}]
    rect metal3 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    dict set label_at $net [list metal3 [expr {$x - 0.1}] [expr {$y2 - 0.3}] [expr {$x + 0.1}] [expr {$y2 - 0.1}]]
}

# ports
foreach net $ports {
    if {![dict exists $label_at $net]} {
        error "port $net has no wire"
    }
    lassign [dict get $label_at $net] layer x1 y1 x2 y2
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $net c $layer
    port make
}

select top cell
gds write [file join $env(LAYOUT_DIR) $cell.gds]
quit -noprompt
