# run from the project root by make gds

# sizes
set unit_side 7.0
set fixed_side 5.41
set trim_side 3.81
set input_switch_w 2.0
set reference_switch_w 1.0

# placement plans, bottom row first
# P and N are dac units (plus and minus side), a and b integrating units, f and g the 0.6-unit parts
set unit_plan {
    PaaNabNbaPabPbNb
    NaPabPbaNabNbaPa
    abNbaNaPPbaPaNab
    bPbaPabNbaNabPba
    aNabNbPfabPbNbab
    babPbaNabNabPbab
    babNbPbagPbNbaNa
    abPbaNabNbaPabPa
    baNaPabPPaNabNba
    aPabNbaNabPbaPaN
    bNbPbaPabNbaNabP
}
# trim groups 0 to 3 as A to D (plus side) and a to d (minus side), o for a dummy
set trim_plan {
    DdCcDdB
    bdDcCdD
    ooAoaoo
    DdCcDdb
    BdDcCdD
}

set root [pwd]
set out $root/build/layout
file mkdir $out
cd $out
set stdcells $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

proc snap {v} { return [expr {round($v / 0.005) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box values $xa $ya $xb $yb
    paint $layer
}

proc via {layer x y {half 0.1}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# kit devices, generated once for each parameter set, with gate contacts at both ends
# a guard ring beside a gate end with no contact breaks pSD.i and pSD.j, so the unused contact stays
# the top row uses them flipped
# the generated view is saved and read back because labels can't be found without a window
# w is the total width, the generator takes it per finger
set device_count 0
proc device_view {type w nf gate_side} {
    global device_cache device_count
    set finger [expr {double($w) / $nf}]
    set key "$type $finger $nf"
    if {![info exists device_cache($key)]} {
        load scratch
        box values [expr {$device_count * 20}] 0 [expr {$device_count * 20}] 0
        incr device_count
        magic::gencell sg13g2::sg13_lv_${type}mos d$device_count w $finger l 0.13 nf $nf guard 1 topc 1 botc 1
        set name [instance list celldef d$device_count]
        load $name
        save
        set terminals {}
        set handle [open $name.mag]
        set scale 0.01
        foreach line [split [read $handle] \n] {
            if {[regexp {^magscale 1 2} $line]} { set scale 0.005 }
            if {[regexp {^rlabel \S+ (-?\d+) (-?\d+) \S+ \S+ \S+ ([DSG])\d*$} $line -> x y role]} {
                # both gate contacts are alike, the bottom one is used
                if {$role eq "G"} { set y [expr {-abs($y)}] }
                lappend terminals $role [expr {$x * $scale}] [expr {$y * $scale}]
            }
            if {[regexp {^string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
                set box [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
            }
        }
        close $handle
        # the outer drain of a two-finger device carries no label
        if {$nf == 2} {
            foreach {role x y} $terminals { if {$role eq "D"} { lappend terminals D [expr {-$x}] $y; break } }
        }

        # the generator's contact stubs on Metal2 come within 0.12 um of each other at w = 0.5 um, so
        # the drain-side gate contact loses its Metal2 and each diffusion gets one via on a short pad
        set edited {}
        foreach {role x y} $terminals {
            if {$role eq "G"} {
                set near [expr {-$y}]
                box values [expr {$x - 0.12}] [expr {$near - 0.16}] [expr {$x + 0.12}] [expr {$near + 0.16}]
                erase via1
                erase m2
                rect m1 [expr {$x - 0.1}] [expr {$near - 0.1}] [expr {$x + 0.1}] [expr {$near + 0.1}]
                lappend edited G $x $y
            } else {
                set half [expr {max($finger / 2.0 - 0.1, 0.23)}]
                box values [expr {$x - 0.1}] [expr {-$half}] [expr {$x + 0.1}] $half
                erase via1
                erase m2
                rect m1 [expr {$x - 0.1}] [expr {0.075 - $finger / 2.0}] [expr {$x + 0.1}] [expr {$finger / 2.0 - 0.075}]
                via via1 $x 0
                rect m2 [expr {$x - 0.15}] -0.1 [expr {$x + 0.15}] 0.6
                lappend edited $role $x 0.45
            }
        }
        set terminals $edited
        set ring [expr {$type eq "p" ? 0.46 : 0.15}]
        set device_cache($key) [list $name $terminals $box $ring]
    }
    if {$gate_side < 0} { return $device_cache($key) }
    lassign $device_cache($key) name terminals box ring
    set flipped {}
    foreach {role x y} $terminals { lappend flipped $role $x [expr {-$y}] }
    lassign $box x1 y1 x2 y2
    return [list $name $flipped [list $x1 [expr {-$y2}] $x2 [expr {-$y1}]] $ring]
}

proc cap_view {side} {
    global cap_cache device_count
    if {![info exists cap_cache($side)]} {
        load scratch
        box values [expr {$device_count * 20}] 0 [expr {$device_count * 20}] 0
        incr device_count
        magic::gencell sg13g2::cap_cmim c$device_count w $side l $side
        set cap_cache($side) [instance list celldef c$device_count]
    }
    return $cap_cache($side)
}

# capacitor array
set pitch_x 16.0
set pitch_y 8.8
set track_pitch 0.48
set trim_pitch_x 12.5
set trim_pitch_y 5.6

proc net_side {net} {
    if {[regexp {^(topp|VGP|OUTP|bp\d+|gp\d)$} $net]} { return -1 }
    if {[regexp {^(topn|VGN|OUTN|bn\d+|gn\d)$} $net]} { return 1 }
    return 0
}

set caps {}
set rows [llength $unit_plan]
set columns [string length [lindex $unit_plan 0]]
set plus_units 0
set minus_units 0
for {set j 0} {$j < $columns + 2} {incr j} {
    for {set i 0} {$i < $rows + 2} {incr i} {
        set ch o
        if {$i > 0 && $i <= $rows && $j > 0 && $j <= $columns} {
            set ch [string index [lindex $unit_plan [expr {$i - 1}]] [expr {$j - 1}]]
        }
        set side $unit_side
        switch $ch {
            P { incr plus_units; set nets [list topp bp$plus_units] }
            N { incr minus_units; set nets [list topn bn$minus_units] }
            a { set nets {VGP OUTP} }
            b { set nets {VGN OUTN} }
            f { set nets {VGP OUTP}; set side $fixed_side }
            g { set nets {VGN OUTN}; set side $fixed_side }
            o { set nets {VSS VSS} }
        }
        lappend caps [list main$j [expr {$j * $pitch_x}] [expr {$i * $pitch_y}] $side {*}$nets]
    }
}
set trim_rows [llength $trim_plan]
set trim_columns [string length [lindex $trim_plan 0]]
set trim_x0 [expr {($columns + 2) * $pitch_x}]
set trim_y0 [expr {($rows + 1) / 2.0 * $pitch_y - ($trim_rows + 1) / 2.0 * $trim_pitch_y}]
for {set j 0} {$j < $trim_columns + 2} {incr j} {
    for {set i 0} {$i < $trim_rows + 2} {incr i} {
        set ch o
        if {$i > 0 && $i <= $trim_rows && $j > 0 && $j <= $trim_columns} {
            set ch [string index [lindex $trim_plan [expr {$i - 1}]] [expr {$j - 1}]]
        }
        set group [string first [string toupper $ch] ABCD]
        if {$ch eq "o"} {
            set nets {VSS VSS}
        } elseif {[string is upper $ch]} {
            set nets [list VGP gp$group]
        } else {
            set nets [list VGN gn$group]
        }
        lappend caps [list trim$j [expr {$trim_x0 + $j * $trim_pitch_x}] [expr {$trim_y0 + $i * $trim_pitch_y}] $trim_side {*}$nets]
    }
}

# tracks beside each column, mirrored about the two top-plate tracks, with a ground track on either side
# The plus and minus virtual grounds then see the same neighbours, so their parasitics stay matched.
set track_order {shield VGP topp topn VGN VSS OUTP OUTN}
array set column_nets {}
array set column_x {}
foreach cap $caps {
    lassign $cap column cx cy side top bottom
    set column_x($column) [list $cx [expr {$side / 2.0 + 0.6}]]
    foreach net [list $top $bottom VSS shield] {
        if {![info exists column_nets($column)] || [lsearch -exact $column_nets($column) $net] < 0} {
            lappend column_nets($column) $net
        }
    }
}
array set track_x {}
set array_tracks {}
foreach column [array names column_nets] {
    set ordered {}
    foreach net $track_order { if {[lsearch -exact $column_nets($column) $net] >= 0} { lappend ordered $net } }
    foreach net [lsort -dictionary $column_nets($column)] { if {[lsearch -exact $ordered $net] < 0} { lappend ordered $net } }
    lassign $column_x($column) cx plate
    set k 0
    foreach net $ordered {
        set track_x($column,$net) [expr {$cx - $plate - 1.7 - $k * $track_pitch}]
        incr k
    }
}

# switch rows
# each device: type w nf drain gate source bulk; the drain of a unit switch is its bottom plate
proc unit_devices {side k} {
    global input_switch_w reference_switch_w
    if {$side < 0} {
        return [list \
            [list n $input_switch_w 1 bp$k BOOTP INP VSS] \
            [list n $reference_switch_w 1 bp$k EN$k VREFN VSS] \
            [list p $reference_switch_w 1 bp$k EPB$k VREFP VDD]]
    }
    return [list \
        [list n $input_switch_w 1 bn$k BOOTN INN VSS] \
        [list n $reference_switch_w 1 bn$k EP$k VREFN VSS] \
        [list p $reference_switch_w 1 bn$k ENB$k VREFP VDD]]
}

proc trim_devices {side} {
    if {$side < 0} { set out OUTP; set g gp } else { set out OUTN; set g gn }
    set devices {}
    foreach group {0 1 2 3} wn {0.5 0.5 1 2} wp {1 1 2 4} {
        set on TRIM$group; set off trimb$group
        # the group of 8 is connected while TRIM3 is low
        if {$group == 3} { set on trimb3; set off TRIM3 }
        lappend devices [list n $wn 1 $g$group $on $out VSS] [list p $wp 1 $g$group $off $out VDD]
        lappend devices [list n 0.5 1 $g$group $off VCM VSS] [list p 1 1 $g$group $on VCM VDD]
    }
    return $devices
}

set row_devices(-1) {}
set row_devices(1) {}
foreach side {-1 1} top {topp topn} vg {VGP VGN} {
    lappend row_devices($side) [list n 4 2 $top PH1 VCMI VSS] [list n 4 2 $top PH2 $vg VSS]
}
lappend row_devices(-1) [list n 1 1 VGP RST VGN VSS] [list n 1 1 OUTP RST OUTN VSS] \
    [list p 2 1 OUTP RSTB OUTN VDD] [list n 1 1 VGP RST VCMI VSS] [list n 1 1 VGN RST VCMI VSS]
foreach group {0 1 2 3} { lappend row_devices(-1) [list inv TRIM$group trimb$group] }

# devices leave room for the descending tracks of the nets that they serve
set device_gap 0.75
set keep_clear 0.45
proc clear_of {xs forbidden} {
    global keep_clear
    foreach x $xs { foreach f $forbidden { if {abs($x - $f) < $keep_clear} { return 0 } } }
    return 1
}

proc device_extent {device gate_side} {
    if {[lindex $device 0] eq "inv"} { return {0.24 1.68 {0.46 0.97 0.47 1.2}} }
    lassign $device type w nf
    lassign [device_view $type $w $nf $gate_side] name terminals box ring
    set xs {}
    foreach {role x y} $terminals { lappend xs $x }
    lappend xs [expr {[lindex $box 0] - 0.15 + 0.2}]
    return [list [expr {-[lindex $box 0] + $ring}] [expr {[lindex $box 2] + $ring}] $xs]
}

set x_start -6.0
foreach side {-1 1} {
    set forbidden {}
    foreach name [array names track_x] {
        lassign [split $name ,] column net
        if {[regexp {^(bp|bn|gp|gn)} $net] && [net_side $net] == $side} { lappend forbidden $track_x($name) }
    }
    set units {}
    foreach name [array names track_x] {
        lassign [split $name ,] column net
        if {[regexp {^(bp|bn)(\d+)$} $net -> prefix k] && [net_side $net] == $side} { lappend units [list $track_x($name) $k] }
    }
    set placed {}
    set cursor $x_start
    set previous 0
    set sequence $row_devices($side)
    foreach unit [lsort -real -index 0 $units] {
        lappend sequence [list goto [expr {[lindex $unit 0] - 3.0}]]
        lappend sequence {*}[unit_devices $side [lindex $unit 1]]
    }
    lappend sequence [list goto [expr {$trim_x0 - 4.0}]]
    lappend sequence {*}[trim_devices $side]
    foreach device $sequence {
        if {[lindex $device 0] eq "goto"} { set cursor [expr {max($cursor, [lindex $device 1])}]; continue }
        lassign [device_extent $device $side] left right xs
        set x [expr {$cursor + $previous + $device_gap + $left}]
        while {![clear_of [lmap v $xs {expr {$v + $x}}] $forbidden]} { set x [expr {$x + 0.1}] }
        lappend placed [list [snap $x] {*}$device]
        set cursor $x
        set previous $right
    }
    set row_placed($side) $placed
}

# connections: region, net, x, and the y where the riser starts
# regions: gate side and drain side of each row, and the bus beside each edge of the array
set requests {}
proc request {region net x {from {}}} { global requests; lappend requests [list $region $net [snap $x] $from] }

foreach side {-1 1} {
    foreach device $row_placed($side) {
        set x [lindex $device 0]
        if {[lindex $device 1] eq "inv"} {
            lassign $device x kind input output
            request gate$side $input [expr {$x + 0.47}]
            request gate$side VSS [expr {$x + 1.2}]
            request stack$side $output [expr {$x + 0.97}]
            request stack$side VDD [expr {$x + 0.46}]
            continue
        }
        lassign $device x type w nf drain gate source bulk
        lassign [device_view $type $w $nf $side] name terminals box ring
        foreach {role tx ty} $terminals {
            switch $role {
                D { request stack$side $drain [expr {$x + $tx}] }
                S { request stack$side $source [expr {$x + $tx}] }
                G { request gate$side $gate [expr {$x + $tx}] }
            }
        }
        request stack$side $bulk [expr {$x + [lindex $box 0] - 0.15 + 0.2}]
    }
}
foreach name [array names track_x] {
    lassign [split $name ,] column net
    set side [net_side $net]
    if {$net in {VSS shield}} {
        request bus-1 VSS $track_x($name)
        request bus1 VSS $track_x($name)
    } elseif {[regexp {^(bp|bn|gp|gn)} $net]} {
        request stack$side $net $track_x($name)
    } else {
        request bus$side $net $track_x($name)
    }
}
# unused clock complements still get a labelled pad
request gate-1 PH1B [expr {$x_start + 2.0}]
request gate-1 PH2B [expr {$x_start + 3.0}]

# nets met in more than one region are joined by a strap left of everything
array set regions {}
foreach r $requests {
    lassign $r region net
    if {![info exists regions($net)] || [lsearch -exact $regions($net) $region] < 0} { lappend regions($net) $region }
}
set strap_x [expr {$x_start - 2.0}]
array set strap {}
foreach net [lsort [array names regions]] {
    if {[llength $regions($net)] > 1} {
        set strap($net) $strap_x
        set strap_x [expr {$strap_x - 0.6}]
    }
}

# bus tracks, packed where spans don't meet; nets from the array get the tracks farthest from the devices
set bus_pitch 0.8
proc pack {region} {
    global requests strap
    array set span {}
    foreach r $requests {
        lassign $r reg net x
        if {$reg ne $region} { continue }
        if {[info exists span($net)]} {
            lassign $span($net) a b
            set span($net) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        } else {
            set span($net) [list $x $x]
        }
    }
    set result {}
    foreach group {inner outer} {
        set items {}
        foreach net [array names span] {
            set outer [regexp {^(bp|bn|gp|gn)} $net]
            if {($group eq "outer") != $outer} { continue }
            lassign $span($net) a b
            if {[info exists strap($net)]} { set a $strap($net) }
            lappend items [list [expr {$a - 0.3}] [expr {$b + 0.3}] $net]
        }
        set ends {}
        foreach item [lsort -real -index 0 $items] {
            lassign $item a b net
            set t -1
            for {set i 0} {$i < [llength $ends]} {incr i} {
                if {[lindex $ends $i] + 0.5 < $a} { set t $i; break }
            }
            if {$t < 0} { lappend ends $b; set t [expr {[llength $ends] - 1}] } else { lset ends $t $b }
            lappend result [list $net $a $b $group $t]
        }
        set count($group) [llength $ends]
    }
    # inner tracks from 0, outer above them
    set final {}
    foreach item $result {
        lassign $item net a b group t
        if {$group eq "outer"} { set t [expr {$t + $count(inner)}] }
        lappend final [list $net $a $b $t]
    }
    return [list $final [expr {$count(inner) + $count(outer)}]]
}

# vertical plan, going out from the array on each side
set array_low [expr {-$unit_side / 2.0 - 0.6}]
set array_high [expr {($rows + 1) * $pitch_y + $unit_side / 2.0 + 0.6}]
array set bus_y {}
# the ground bus goes farthest from the array, between the top-plate buses and the bottom-plate stack beyond
# it: a top-plate bus beside the stack coupled up to 1.9 fF into some units' bottom plates, which made the
# thermometer-coded DAC nonlinear
proc place_buses {region start direction} {
    global bus_y bus_pitch
    lassign [pack $region] items count
    set ground [lindex [lsearch -inline -index 0 $items VSS] 3]
    foreach item $items {
        lassign $item net a b t
        if {$t == $ground} { set t 0 } elseif {$t == 0} { set t $ground }
        set bus_y($region,$net) [list [expr {$start + $direction * ($count - 1 - $t) * $bus_pitch}] $a $b]
    }
    return [expr {$start + $direction * ($count - 1) * $bus_pitch}]
}
proc place_gate_buses {region start direction} {
    global bus_y bus_pitch
    lassign [pack $region] items count
    foreach item $items {
        lassign $item net a b t
        set bus_y($region,$net) [list [expr {$start + $direction * $t * $bus_pitch}] $a $b]
    }
    return [expr {$start + $direction * ($count - 1) * $bus_pitch}]
}

set edge(-1) [place_buses bus-1 [expr {$array_low - 1.2}] -1]
set edge(1) [place_buses bus1 [expr {$array_high + 1.2}] 1]
foreach side {-1 1} {
    # bus regions are filled from the array outwards
    set direction $side
    set start [expr {$edge($side) + $direction * 1.4}]
    lassign [pack stack$side] items count
    set last [expr {$start + $direction * ($count - 1) * $bus_pitch}]
    foreach item $items {
        lassign $item net a b t
        set bus_y(stack$side,$net) [list [expr {$last - $direction * $t * $bus_pitch}] $a $b]
    }
    set device_edge($side) [expr {$last + $direction * 1.0}]
    set tallest 0
    foreach device $row_placed($side) {
        if {[lindex $device 1] eq "inv"} { set height 4.98; } else {
            lassign $device x type w nf
            lassign [device_view $type $w $nf $side] name terminals box ring
            set height [expr {[lindex $box 3] - [lindex $box 1] + 2 * $ring}]
        }
        set tallest [expr {max($tallest, $height)}]
    }
    set gate_start [expr {$device_edge($side) + $direction * ($tallest + 1.4)}]
    place_gate_buses gate$side $gate_start $direction
}

# drawing
load int1_array
gds readonly true
gds read $stdcells
load int1_array

# capacitors, each unit its own instance
array set strap_points {}
foreach side [list $unit_side $fixed_side $trim_side] { cap_view $side }
load int1_array
foreach cap $caps {
    lassign $cap column cx cy side top bottom
    set name [cap_view $side]
    getcell $name child 0 0 parent ${cx}um ${cy}um
    set plate [expr {$side / 2.0 + 0.6}]
    set inner [expr {$side / 2.0 - 0.2}]
    set a [expr {$side > 5 ? min(1.0, $inner - 1.69) : 0.0}]
    set b [expr {$side > 5 ? 1.55 : 1.0}]
    set left [expr {$cx - $plate}]
    # top plate: TopMetal1 tab, TopVia1 onto a Metal5 island, Via4 down
    rect m6 [expr {$left - 1.31}] [expr {$cy + $a}] [expr {$cx - $inner}] [expr {$cy + $a + 1.64}]
    rect m5 [expr {$left - 0.99}] [expr {$cy + $a - 0.3}] [expr {$left - 0.37}] [expr {$cy + $a + 1.13}]
    rect via5 [expr {$left - 0.99}] [expr {$cy + $a + 0.51}] [expr {$left - 0.37}] [expr {$cy + $a + 1.13}]
    rect via4 [expr {$left - 0.88}] [expr {$cy + $a - 0.25}] [expr {$left - 0.48}] [expr {$cy + $a + 0.15}]
    set y_top [expr {$cy + $a - 0.05}]
    rect m4 [expr {$track_x($column,$top) - 0.15}] [expr {$y_top - 0.25}] [expr {$left - 0.43}] [expr {$y_top + 0.25}]
    via via3 $track_x($column,$top) $y_top
    lappend strap_points($column,$top) $y_top
    if {$top eq $bottom} {
        # dummies have both plates on ground
        rect m5 [expr {$left - 0.4}] [expr {$cy + $a - 0.3}] [expr {$left + 0.05}] [expr {$cy + $a + 0.2}]
        continue
    }
    # bottom plate: Metal5 tab far enough from the MIM for Via4
    rect m5 [expr {$left - 1.0}] [expr {$cy - $b - 0.5}] [expr {$left + 0.05}] [expr {$cy - $b}]
    rect via4 [expr {$left - 0.9}] [expr {$cy - $b - 0.45}] [expr {$left - 0.5}] [expr {$cy - $b - 0.05}]
    set y_bottom [expr {$cy - $b - 0.25}]
    rect m4 [expr {$track_x($column,$bottom) - 0.15}] [expr {$y_bottom - 0.25}] [expr {$left - 0.45}] [expr {$y_bottom + 0.25}]
    via via3 $track_x($column,$bottom) $y_bottom
    lappend strap_points($column,$bottom) $y_bottom
}

# tracks run from their caps to the bus or stack of their side
foreach name [array names track_x] {
    lassign [split $name ,] column net
    set x $track_x($name)
    if {$net in {VSS shield}} {
        lassign $bus_y(bus-1,VSS) low
        lassign $bus_y(bus1,VSS) high
    } else {
        set ys $strap_points($name)
        set side [net_side $net]
        set region [expr {[regexp {^(bp|bn|gp|gn)} $net] ? "stack$side" : "bus$side"}]
        lassign $bus_y($region,$net) end
        if {$side < 0} {
            set low $end; set high [tcl::mathfunc::max {*}$ys]
        } else {
            set low [tcl::mathfunc::min {*}$ys]; set high $end
        }
        via via3 $x $end
    }
    if {$net in {VSS shield}} { via via3 $x $low; via via3 $x $high }
    rect m3 [expr {$x - 0.1}] [expr {$low - 0.2}] [expr {$x + 0.1}] [expr {$high + 0.2}]
}

# a riser from a via2 at y up or down to the bus of its net
proc riser {region net x y} {
    global bus_y
    lassign $bus_y($region,$net) end
    rect m3 [expr {$x - 0.1}] [expr {$y - 0.15 * ($end > $y ? 1 : -1)}] [expr {$x + 0.1}] [expr {$end + 0.2 * ($end > $y ? 1 : -1)}]
    via via3 $x $end
}

foreach side {-1 1} {
    set direction $side
    foreach device $row_placed($side) {
        set x [lindex $device 0]
        if {[lindex $device 1] eq "inv"} {
            lassign $device x kind input output
            # the decode inverters sit in the bottom row only
            set oy [expr {$device_edge($side) - 4.4}]
            box values $x $oy $x $oy
            getcell sg13g2_inv_1 child 0 0 parent ${x}um ${oy}um
            foreach {px py vy1 vy2 top bottom net region} [list \
                0.47 1.685 1.235 1.835 0.62 0.32 $input gate$side \
                0.97 2.40 2.85 2.25 1.12 0.82 $output stack$side \
                0.46 3.78 4.23 3.63 0.61 0.31 VDD stack$side \
                1.20 0.00 -0.45 0.15 1.35 1.05 VSS gate$side] {
                via via1 [expr {$x + $px}] [expr {$oy + $py}]
                via via2 [expr {$x + $px}] [expr {$oy + $vy1}]
                rect m2 [expr {$x + $bottom}] [expr {$oy + min($py, $vy1) - 0.15}] [expr {$x + $top}] [expr {$oy + max($py, $vy1) + 0.15}]
                riser $region $net [expr {$x + $px}] [expr {$oy + $vy1}]
            }
            continue
        }
        lassign $device x type w nf drain gate source bulk
        lassign [device_view $type $w $nf $side] name terminals box ring
        lassign $box bx1 by1 bx2 by2
        # align the drain-side edge of every device
        if {$side < 0} {
            set cy [expr {$device_edge($side) - $by2 - $ring}]
            set near [expr {$cy + $by2 + $ring + 0.35}]
            set far [expr {$cy + $by1 - $ring - 0.35}]
            set ring_edge [expr {$cy + $by2 + 0.15}]
        } else {
            set cy [expr {$device_edge($side) - $by1 + $ring}]
            set near [expr {$cy + $by1 - $ring - 0.35}]
            set far [expr {$cy + $by2 + $ring + 0.35}]
            set ring_edge [expr {$cy + $by1 - 0.15}]
        }
        if {$side < 0} {
            getcell $name child 0 0 parent ${x}um ${cy}um
        } else {
            getcell $name v child 0 0 parent ${x}um ${cy}um
        }
        # the two gate contacts of a two-finger device sit 0.08 um apart on Metal1
        if {$nf == 2} {
            foreach {role tx ty} $terminals { if {$role eq "G"} { set gy $ty } }
            foreach end [list $gy [expr {-$gy}]] {
                rect m1 [expr {$x - 0.1}] [expr {$cy + $end - 0.105}] [expr {$x + 0.1}] [expr {$cy + $end + 0.105}]
            }
        }
        foreach {role tx ty} $terminals {
            set px [expr {$x + $tx}]
            set py [expr {$cy + $ty}]
            switch $role {
                D { set net $drain }
                S { set net $source }
                G { set net $gate }
            }
            if {$role eq "G"} {
                rect m2 [expr {$px - 0.1}] $py [expr {$px + 0.1}] [expr {$far + 0.15 * ($far > $py ? 1 : -1)}]
                via via2 $px $far
                riser gate$side $net $px $far
            } else {
                via via2 $px $py
                riser stack$side $net $px $py
            }
        }
        # bulk through the guard ring's corner
        set bx [expr {$x + $bx1 - 0.15 + 0.2}]
        set inward [expr {$side < 0 ? -1 : 1}]
        set py [expr {$ring_edge + $inward * 0.2}]
        rect m1 [expr {$bx - 0.15}] [expr {$py - 0.15}] [expr {$bx + 0.15}] [expr {$py + 0.15}]
        via via1 $bx $py
        rect m2 [expr {$bx - 0.1}] [expr {$py + $inward * 0.15}] [expr {$bx + 0.1}] [expr {$near - $inward * 0.15}]
        via via2 $bx $near
        riser stack$side $bulk $bx $near
    }
}

# buses
foreach name [array names bus_y] {
    lassign $bus_y($name) y a b
    rect m4 $a [expr {$y - 0.2}] $b [expr {$y + 0.2}]
}

# straps between regions
foreach net [array names strap] {
    set ys {}
    foreach name [array names bus_y *,$net] { lappend ys [lindex $bus_y($name) 0]; via via3 $strap($net) [lindex $bus_y($name) 0] }
    rect m3 [expr {$strap($net) - 0.1}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$strap($net) + 0.1}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

# port labels on Metal4
set ports {}
foreach name [lsort -dictionary [array names bus_y]] {
    lassign [split $name ,] region net
    if {[regexp {^(topp|topn|bp\d+|bn\d+|gp\d|gn\d|trimb\d)$} $net] || [lsearch -exact $ports $net] >= 0} { continue }
    lassign $bus_y($name) y a b
    set x [expr {$a + 0.3}]
    if {[info exists strap($net)]} { set x [expr {$strap($net) + 0.3}] }
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $net c m4
    port make
    lappend ports $net
}

select top cell
puts "int1_array: [llength $caps] capacitors, [llength $ports] ports, bounding box [box values]"
gds write $out/int1_array.gds
quit -noprompt
