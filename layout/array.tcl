# brace_array, 255 unit sources and a spare on a 16 x 16 grid inside a ring of dummies, drawn by Magic

set out build/layout
if {[info exists env(LAYOUT_DIR)]} {set out $env(LAYOUT_DIR)}
file mkdir $out
cd $out

# tile pitch, um
set TW 9.2
set TH 10.6
set COLUMNS 18
set ROWS 18

proc um {value} {format %.3f $value}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# section k on line S<k>: B0..B3, then U1..U15
set names {B0 B1 B2 B3 U1 U2 U3 U4 U5 U6 U7 U8 U9 U10 U11 U12 U13 U14 U15}

# One quadrant, row b = 7 at the top, column a = 0 next to the centre. The other three
# quadrants mirror it about both axes. Each unary section takes one tile in four rows and
# four columns, either rows and columns 1 2 4 7 or 0 3 5 6, so its mean x^2 and y^2
# equal the array's. C is the centre tile of each quadrant: B1 in two opposite quadrants,
# B0 and the spare in the other two.
set quadrant {
    {U2  U5  U9  U6  U13 U10 U14 U1 }
    {U12 U15 U3  U8  U7  U4  B2  U11}
    {U4  U3  U7  B3  U11 U12 U8  U15}
    {U6  U9  U13 U10 U1  U14 U2  U5 }
    {U8  U7  U11 U12 U15 B3  U4  U3 }
    {U10 U13 U1  U14 U5  U2  U6  U9 }
    {U14 U1  U5  U2  U9  U6  U10 U13}
    {C   U11 U15 U4  U3  U8  U12 U7 }
}

# section name at core column i, row j (0..15, from the lower left)
proc section_at {i j} {
    global quadrant
    set right [expr {$i >= 8}]
    set top [expr {$j >= 8}]
    set a [expr {$right ? $i - 8 : 7 - $i}]
    set b [expr {$top ? $j - 8 : 7 - $j}]
    set name [lindex $quadrant [expr {7 - $b}] $a]
    if {$name ne "C"} {return $name}
    if {$right == $top} {return B1}
    if {$top} {return B0}
    return spare
}

# Unit and dummy tiles. The source is two 0.35 x 8 um segments under one gate, joined
# at the right end by diffusion; the 3 x 2 um cascode sits above them. Rows of tiles
# share the rails: VDD on the n-tap at the bottom, VBP between the segments, VBC across
# the cascode gate. A dummy is the same drawing with every node strapped to VDD in
# Metal1, and its rail pieces stop 0.18 um short of its sides.
proc draw_tile {dummy} {
    global TW TH

    # well, n-tap and VDD rail
    rect nwell 0 0 $TW $TH
    rect hvnsd 0 0.05 $TW 0.35
    rect hvnsc 0.25 0.12 [expr {$TW - 0.25}] 0.28
    rect metal1 0 0 $TW 0.40

    # source segments MCS1 (lower) and MCS2, gate on VBP
    rect hvpdiff 0.25 0.80 8.96 1.15
    rect hvpdiff 0.25 1.59 8.96 1.94
    rect hvpdiff 8.66 0.80 8.96 1.94
    rect poly 0.59 0.62 8.59 2.12
    rect hvpdc 0.32 0.895 0.48 1.055
    rect hvpdc 0.32 1.685 0.48 1.845
    rect pc 0.80 1.29 5.75 1.45
    rect pc 6.45 1.29 8.30 1.45
    rect metal1 0.27 0 0.53 1.055
    rect metal1 0.27 1.685 0.53 2.43

    # cascode MCAS, gate on VBC
    rect hvpdiff 0.25 2.20 3.25 4.88
    rect poly 0.07 2.54 3.62 4.54
    rect hvpdc 0.32 2.27 3.18 2.43
    rect hvpdc 0.32 4.65 3.18 4.81
    rect pc 3.39 3.46 3.55 3.62
    rect metal1 0.27 2.27 3.23 2.43
    rect metal1 0.27 4.62 3.65 4.84

    if {!$dummy} {
        rect metal1 0 1.26 $TW 1.48
        rect metal1 0 3.43 $TW 3.65
        return
    }
    set end [expr {$TW - 0.18}]
    rect metal1 0.18 1.26 $end 1.48
    rect metal1 0.18 3.43 $end 3.65
    rect metal1 0.27 0 0.53 2.43
    rect metal1 0.27 2.27 3.23 4.84
    rect hvpdc 8.73 1.29 8.89 1.45
}

foreach {cell dummy} {brace_unit 0 brace_dummy 1} {
    cellname create $cell
    load $cell
    draw_tile $dummy
    save $cell
}

# placement
cellname create brace_array
load brace_array
set placed {}
for {set c 0} {$c < $COLUMNS} {incr c} {
    for {set r 0} {$r < $ROWS} {incr r} {
        set name dummy
        if {$c > 0 && $c < $COLUMNS - 1 && $r > 0 && $r < $ROWS - 1} {
            set name [section_at [expr {$c - 1}] [expr {$r - 1}]]
        }
        box values [um [expr {$c * $TW}]] [um [expr {$r * $TH}]] [um [expr {$c * $TW}]] [um [expr {$r * $TH}]]
        getcell [expr {$name in {dummy spare} ? "brace_dummy" : "brace_unit"}]
        if {$name ni {dummy spare}} {lappend placed $name $c $r}
    }
}
rect nwell -0.7 -0.7 [expr {$COLUMNS * $TW + 0.7}] [expr {$ROWS * $TH + 0.7}]

# via of width 0.2 with its two metals
proc via {cut lower upper x y} {
    rect $lower [expr {$x - 0.105}] [expr {$y - 0.105}] [expr {$x + 0.105}] [expr {$y + 0.105}]
    rect $upper [expr {$x - 0.105}] [expr {$y - 0.105}] [expr {$x + 0.105}] [expr {$y + 0.105}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# VDD straps in Metal2 over the side columns of dummies
set height [expr {$ROWS * $TH}]
foreach c [list 0 [expr {$COLUMNS - 1}]] {
    set x [expr {$c * $TW + 4.6}]
    rect metal2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $height
    for {set r 0} {$r < $ROWS} {incr r} {
        via via1 metal1 metal2 $x [expr {$r * $TH + 0.2}]
    }
}

# VBP and VBC straps in Metal2, one pair a core column, tied to every unit's rails and
# kept 4.5 um apart
for {set c 1} {$c < $COLUMNS - 1} {incr c} {
    foreach offset {1.6 6.1} {
        set x [expr {$c * $TW + $offset}]
        rect metal2 [expr {$x - 0.105}] 0 [expr {$x + 0.105}] $height
    }
}
foreach {name c r} $placed {
    via via1 metal1 metal2 [expr {$c * $TW + 6.1}] [expr {$r * $TH + 1.37}]
    via via1 metal1 metal2 [expr {$c * $TW + 1.6}] [expr {$r * $TH + 3.54}]
}

# Section lines: a Metal2 riser from each unit's drain to its section's Metal3 track in
# that row, and the tracks to one Metal4 trunk a section over the right column of dummies.
# A row holds up to nine tracks, all above the cascode and clear of the VBP gates, and
# none on the drain via, so that no via stacks on another.
set slots {5.0 5.55 6.1 6.65 7.2 7.75 8.3 8.85 9.4}
set trunk_x0 [expr {($COLUMNS - 1) * $TW + 0.6}]
foreach {name c r} $placed {lappend row_units($r) $name $c}
for {set k 0} {$k < 19} {incr k} {set trunk($k) {}}
foreach r [lsort -integer [array names row_units]] {
    set here {}
    foreach {name c} $row_units($r) {
        set k [lsearch $names $name]
        if {![info exists first($k)] || $c < $first($k)} {set first($k) $c}
        if {$k ni $here} {lappend here $k}
    }
    set here [lsort -integer $here]
    set count [llength $here]
    foreach k $here {
        set slot [expr {$count > 1 ? round([lsearch $here $k] * ([llength $slots] - 1.0) / ($count - 1)) : 0}]
        set y($k) [expr {$r * $TH + [lindex $slots $slot]}]
        set x [expr {$trunk_x0 + 0.42 * $k + 0.1}]
        rect metal3 [expr {$first($k) * $TW + 3.35}] [expr {$y($k) - 0.105}] [expr {$x + 0.15}] [expr {$y($k) + 0.105}]
        via via3 metal3 metal4 $x $y($k)
        lappend trunk($k) $y($k)
    }
    foreach {name c} $row_units($r) {
        set k [lsearch $names $name]
        set x [expr {$c * $TW + 3.5}]
        set top [expr {$r * $TH + 4.73}]
        set high [expr {max($y($k), $top) + 0.15}]
        set low [expr {min($y($k), $top, $high - 0.7) - 0.15}]
        rect metal2 [expr {$x - 0.105}] $low [expr {$x + 0.105}] $high
        via via1 metal1 metal2 $x $top
        via via2 metal2 metal3 $x $y($k)
        lappend wired $k $c $r
    }
    array unset first
}
for {set k 0} {$k < 19} {incr k} {
    set x [expr {$trunk_x0 + 0.42 * $k + 0.1}]
    set low [tcl::mathfunc::min {*}$trunk($k)]
    set high [tcl::mathfunc::max {*}$trunk($k) [expr {$low + 0.5}]]
    rect metal4 [expr {$x - 0.105}] [expr {$low - 0.15}] [expr {$x + 0.105}] [expr {$high + 0.15}]
    box values [um $x] [um [expr {$high + 0.125}]] [um $x] [um [expr {$high + 0.125}]]
    label S$k c metal4
}

# supply and bias ports
foreach {port x} [list VDD 4.6 VBP [expr {$TW + 6.1}] VBC [expr {$TW + 1.6}]] {
    box values [um $x] [um [expr {$TH / 2}]] [um $x] [um [expr {$TH / 2}]]
    label $port c metal2
}

# centroid of the units on each section line against the centre of the core
set centre_x [expr {$COLUMNS * $TW / 2}]
set centre_y [expr {$ROWS * $TH / 2}]
foreach {k c r} $wired {
    lappend xs($k) [expr {($c + 0.5) * $TW - $centre_x}]
    lappend ys($k) [expr {($r + 0.5) * $TH - $centre_y}]
}
foreach name $names {
    set k [lsearch $names $name]
    set n [llength $xs($k)]
    set dx [expr {round([tcl::mathop::+ {*}$xs($k)] / $n * 1000) / 1000.0}]
    set dy [expr {round([tcl::mathop::+ {*}$ys($k)] / $n * 1000) / 1000.0}]
    puts [format "centroid S%-2d %-3s %2d units  dx %+7.3f um  dy %+7.3f um  rows %d" $k $name $n $dx $dy [llength $trunk($k)]]
}

select top cell
set bounds [box values]
set width [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
set tall [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
puts [format "array %.3f x %.3f um, %.0f um2" $width $tall [expr {$width * $tall}]]

save brace_array
gds write brace_array.gds
quit -noprompt
