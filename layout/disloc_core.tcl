set pitch 1.89                  ;# strip pitch of the kit's res_xhigh_po_1p41 generator
set end 2.08                    ;# strip end beyond the resistor body
set track 0.8                   ;# metal2 track and metal3 trunk pitch
set step 6.44                   ;# pnp pitch, the kit's own

# ROWS
# name, first column, top end, channels above and below, strips left to right
# The units of a segment are numbered left to right through the rows in this order. The long row
# is mirrored about rh, except at 10, 22 and 32 strips from it, where one side holds rb and the
# other r1b, and at 8 strips, where a dummy faces r1b. That puts the centroid of rb on rh, although
# its count is odd, and that of r1b 0.7 um from it.
set rows {
    long 0 0 top middle {
        dlong dlong
        r1b rb r1 r1b rb r1 rb rb r1 r1b rb r1 r1b rb r1 r1b r1b r1 r1b rb
        r1 r1b rb r1 r1b rb r1 r1b r1b r1 dlong rb r1 ra rt r1
        r2b r2 rh r2 r2b
        r1 rt ra r1 rb r1b r1 rb r1b r1 rb r1b r1 rb r1b r1 rb r1b r1 rb
        r1b r1 rb r1b r1 rb r1b r1 rb r1b r1 rb r1b r1 rb r1b
        dlong dlong
    }
    eight 82 0 top bottom {
        deight th u4 t4 s4 t4 u4 u4 t4 s4 t4 u4 u3 t3 s3 t3 u3 t2 s2 u2 deight
    }
    short 104 0 top bottom {
        dbranch t1 s1 u1 rt fh r1 fh ra r1b dbranch
    }
    steps 26 $steps_top under bottom {
        dflag_twin_step t0 s0 u0 dflag_twin_step
    }
}
set direction {top 1 middle -1 under 1 bottom -1}   ;# tracks stack up (1) or down (-1)
set clearance 11.0              ;# long row to steps row, room for the middle and under channels

# PNP ARRAY
# emitter of each unit, top row first, with vss on the dummies
# A half turn about the centre maps Q3 and Q3' each onto itself, and Q1 and Q2 onto Q1' and Q2'.
set array {
    vss vss vss vss vss vss vss
    vss e3  e3b e3  e3b e3  vss
    vss e3b e3  e1  e2  e3b vss
    vss e3b e2b e1b e3  e3b vss
    vss e3  e3b e3  e3b e3  vss
    vss vss vss vss vss vss vss
}
set columns 7
set array_rows [expr {[llength $array] / $columns}]
set array_x 0                   ;# lower left corner

proc area {x1 y1 {x2 {}} {y2 {}}} {
    if {$x2 eq ""} {lassign [list $x1 $y1] x2 y2}
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

proc square {layer x y} {
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Left-edge packing of {net low high} spans onto tracks, giving net -> track
proc pack {spans} {
    set ends {}
    set tracks {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net low high
        set slot 0
        while {$slot < [llength $ends] && [lindex $ends $slot] + 1.0 > $low} {incr slot}
        if {$slot == [llength $ends]} {lappend ends $high} else {lset ends $slot $high}
        dict set tracks $net $slot
    }
    return $tracks
}

# SCHEMATIC UNITS
set file [open circuits/disloc_core.spice]
foreach line [split [read $file] \n] {
    regexp {^\.subckt \S+ (.*)$} $line -> ports
    if {[regexp {^x(\S+)_(\d+) (\S+) (\S+) \S+ sky130_fd_pr__res_xhigh_po w=(\S+) l=(\S+)} $line \
            -> segment index upper lower width length]} {
        dict set units $segment $index [list $upper $lower $width $length]
    }
}
close $file

# The steps row and the pnp array sit under the long row, below its channel.
set steps_top [expr {-[lindex [dict get $units dlong 1] 3] - 2 * $end - $clearance}]
set array_y [expr {$steps_top - 1.0 - $array_rows * $step}]

cellname create disloc_core
load disloc_core
units internal
snap internal

# RESISTOR STRIPS
# Odd units have their upper node at the top end, so a segment zigzags along its row.
set cells {}
set pins {}
foreach {row column top above below strips} [subst -nocommands $rows] {
    foreach segment $strips {
        dict incr count $segment
        set index [dict get $count $segment]
        lassign [dict get $units $segment $index] upper lower width length
        if {![dict exists $cells $length]} {
            dict set cells $length [magic::gencell_makecell sky130::sky130_fd_pr__res_xhigh_po_1p41 \
                w $width l $length guard 0]
        }
        set x [expr {$column * $pitch}]
        set bottom [expr {$top - $length - 2 * $end}]
        area $x $bottom
        getcell [dict get $cells $length]
        identify ${segment}_$index
        if {$index % 2 == 0} {lassign [list $upper $lower] lower upper}
        lappend pins [list $above $upper [expr {$x + $width / 2}] $top]
        lappend pins [list $below $lower [expr {$x + $width / 2}] $bottom]
        incr column
    }
}

# PNP UNITS
area $array_x $array_y
magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 pnp nx $columns ny $array_rows

# Within a unit the emitter metal1 spans 1.825 to 4.875 um, the base ring starts at 0.945 um and the
# collector ring ends at 0.625 um. Bases are tied to the collector ring and dummy emitters to their
# bases in local interconnect.
set index 0
foreach net $array {
    set x [expr {$array_x + $index % $columns * $step}]
    set y [expr {$array_y + ($array_rows - 1 - $index / $columns) * $step}]
    rect li [expr {$x + 0.4}] [expr {$y + 3.0}] [expr {$x + ($net eq "vss" ? 1.8 : 1.1)}] [expr {$y + 3.7}]
    incr index
}

# Every emitter net of an array row gets a metal2 bar of its own across the emitter plates, with a
# via1 on each of its emitters.
set wires {}
for {set row 0} {$row < $array_rows} {incr row} {
    set bars {}
    set ends {}
    for {set column 0} {$column < $columns} {incr column} {
        set net [lindex $array [expr {($array_rows - 1 - $row) * $columns + $column}]]
        if {$net eq "vss"} continue
        if {![dict exists $bars $net]} {
            dict set bars $net [expr {$array_y + $row * $step + 2.1 + [dict size $bars] * 0.8}]
        }
        set x [expr {$array_x + $column * $step + 3.35}]
        square via1 $x [dict get $bars $net]
        dict set ends $net $x
    }
    dict for {net y} $bars {lappend wires [list $net $y [dict get $ends $net]]}
}
rect mcon [expr {$array_x + 0.2}] [expr {$array_y + 0.2}] [expr {$array_x + 0.55}] [expr {$array_y + 0.55}]
lappend wires [list vss [expr {$array_y + 0.375}] [expr {$array_x + 0.35}]]

# TRUNKS
# Ports and nets that leave their channel get a metal3 trunk left of the rows.
set places {}
foreach pin $pins {
    lassign $pin channel net
    dict lappend places $net $channel
}
foreach wire $wires {dict lappend places [lindex $wire 0] pnp}
set trunks $ports
dict for {net channels} $places {
    if {[llength [lsort -unique $channels]] > 1 && $net ni $trunks} {lappend trunks $net}
}
set trunk_x {}
foreach net [lreverse $trunks] {
    dict set trunk_x $net [expr {-2.0 - [dict size $trunk_x] * $track}]
}

# CHANNELS
# Tracks run on metal2 from the trunk to the farthest pin, and metal1 stubs come from the strip ends.
set reach {}
set floor {}
dict for {channel sign} $direction {
    set edges [lmap pin $pins {if {[lindex $pin 0] ne $channel} continue; lindex $pin 3}]
    set base [tcl::mathfunc::[expr {$sign > 0 ? "max" : "min"}] {*}$edges]
    set spans {}
    set track_y {}
    foreach pin $pins {
        lassign $pin name net x
        if {$name ne $channel} continue
        set low $x
        set high $x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
        } elseif {[dict exists $trunk_x $net]} {
            set low [dict get $trunk_x $net]
        }
        dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    }
    set tracks [pack [lmap {net span} $spans {list $net {*}$span}]]
    dict for {net slot} $tracks {
        set y [expr {$base + $sign * (1.0 + $slot * $track)}]
        lassign [dict get $spans $net] low high
        rect metal2 [expr {$low - 0.2}] [expr {$y - 0.2}] [expr {$high + 0.2}] [expr {$y + 0.2}]
        dict set track_y $net $y
        if {[dict exists $trunk_x $net]} {
            square via2 [dict get $trunk_x $net] $y
            dict lappend reach $net $y
        }
    }
    foreach pin $pins {
        lassign $pin name net x edge
        if {$name ne $channel} continue
        set y [dict get $track_y $net]
        set start [expr {$edge - $sign}]
        rect metal1 [expr {$x - 0.2}] [expr {min($start, $y - 0.2)}] [expr {$x + 0.2}] [expr {max($start, $y + 0.2)}]
        square via1 $x $y
    }
    set depth [expr {[tcl::mathfunc::max {*}[dict values $tracks]] + 1}]
    dict set floor $channel [expr {$base + $sign * (1.0 + $depth * $track)}]
}

# The bars run on to their trunks, and the collector ring's wire drops to metal2 beside its trunk
# to keep via1 off via2.
foreach wire $wires {
    lassign $wire net y high
    set x [dict get $trunk_x $net]
    if {$net eq "vss"} {
        rect metal1 [expr {$x + 0.4}] [expr {$y - 0.2}] [expr {$high + 0.2}] [expr {$y + 0.2}]
        square via1 [expr {$x + 0.6}] $y
        set high [expr {$x + 0.6}]
    }
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$high + 0.2}] [expr {$y + 0.2}]
    square via2 $x $y
    dict lappend reach $net $y
}

# PORTS
# Every port is a metal2 pad on the bottom edge, under the bottom channel.
set pad [expr {[dict get $floor bottom] - 1.0}]
set ring [expr {$pad - 4.0}]
foreach net $trunks {
    set x [dict get $trunk_x $net]
    set ys [dict get $reach $net]
    if {$net in $ports} {
        rect metal2 [expr {$x - 0.2}] $ring [expr {$x + 0.2}] $pad
        square via2 $x [expr {$pad - 0.2}]
        lappend ys [expr {$pad - 0.2}]
        area [expr {$x - 0.2}] $ring [expr {$x + 0.2}] [expr {$ring + 3.0}]
        label $net FreeSans 0.2um 90 0 0 c metal2
        port make [expr {[lsearch $ports $net] + 1}]
    }
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    rect metal3 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
}

# TAP RING
# The only substrate tie besides the pnp collectors, and vss lands on it through its pad.
select top cell
units microns
lassign [box values] left bottom right top
foreach {layer inset} {psubdiff 0 psc 0.15 li 0 mcon 0.15 metal1 0} {
    set x1 [expr {$left - 2.0 + $inset}]
    set y1 [expr {$ring + $inset}]
    set x2 [expr {$right + 2.0 - $inset}]
    set y2 [expr {$top + 2.0 - $inset}]
    set width [expr {0.6 - 2 * $inset}]
    rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
}
square via1 [dict get $trunk_x vss] [expr {$ring + 0.3}]

file mkdir build/layout
gds write build/layout/disloc_core.gds
quit -noprompt
