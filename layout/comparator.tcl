load comparator

# HELPERS
proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Devices sit in rows, each in its own guard ring. The ring centre lines lie
# l/2 + 0.7 and w/2 + 0.59 from the device centre; NMOS rows share their ring
# bottoms, PMOS rows their ring tops.
proc place {name type w l x line {flip ""}} {
    global dev
    set ry [expr {$w / 2.0 + 0.59}]
    set y [expr {$type eq "nmos" ? $line + $ry : $line - $ry}]
    set cell [magic::gencell_makecell sg13g2::sg13_hv_$type w $w l $l nf 1 m 1 guard 1]
    box values 0 0 0 0
    if {$flip eq "flip"} {
        getcell $cell h child 0 0 parent $x $y
    } else {
        getcell $cell child 0 0 parent $x $y
    }
    identify $name
    set side [expr {$flip eq "flip" ? 1 : -1}]
    set dev($name,x) $x
    set dev($name,y) $y
    set dev($name,w) $w
    set dev($name,D) [expr {$x + $side * ($l / 2.0 + 0.19)}]
    set dev($name,S) [expr {$x - $side * ($l / 2.0 + 0.19)}]
    set dev($name,ring) [expr {$l / 2.0 + 0.7}]
    # Narrow strips widened outward to the 0.144 um2 metal2 area (M2.d)
    if {$w < 1} {
        foreach pin {D S} {
            set out [expr {$dev($name,$pin) > $x ? 1 : -1}]
            set edge [expr {$dev($name,$pin) + $out * 0.1}]
            rect metal2 [expr {min($edge, $edge + $out * 0.3)}] [expr {$y - $w / 2.0 + 0.03}] \
                [expr {max($edge, $edge + $out * 0.3)}] [expr {$y + $w / 2.0 - 0.03}]
        }
    }
    if {$l < 1} {
        set half [expr {$l / 2.0 - 0.11}]
        foreach out {-1 1} {
            set inner [expr {$y + $out * ($w / 2.0 + 0.075)}]
            set outer [expr {$y + $out * ($w / 2.0 + 0.8)}]
            rect metal2 [expr {$x - $half}] [expr {min($inner, $outer)}] [expr {$x + $half}] [expr {max($inner, $outer)}]
        }
    }
}

proc via {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal3 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
}

proc line {x y1 y2} {
    if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
    rect metal3 [expr {$x - 0.1}] [expr {$y1 - 0.15}] [expr {$x + 0.1}] [expr {$y2 + 0.15}]
}

proc track {channel net y} {
    global tracks
    set tracks($channel,$net) $y
}

proc reach {channel net x} {
    global tracks span
    set y $tracks($channel,$net)
    via $x $y
    lappend span($channel,$net) $x
    return $y
}

# Terminal to track: a gate leaves by the contact that faces the track.
proc to {name pin channel net {x ""}} {
    global dev tracks
    set y0 $dev($name,y)
    set ytrack $tracks($channel,$net)
    if {$pin eq "G"} {
        if {$x eq ""} { set x $dev($name,x) }
        set reach [expr {$dev($name,w) / 2.0 + 0.22}]
        set y0 [expr {$ytrack > $y0 ? $y0 + $reach : $y0 - $reach}]
    } else {
        set x $dev($name,$pin)
    }
    via $x $y0
    line $x $y0 $ytrack
    reach $channel $net $x
}

# Terminal to the same terminal of the device straight above.
proc bridge {name pin other} {
    global dev
    set x $dev($name,$pin)
    via $x $dev($name,y)
    via $x $dev($other,y)
    line $x $dev($name,y) $dev($other,y)
}

# Two nets cross at x = 0: the first from the lower track on the left to the upper
# one on the right by a metal2 jog, the second the other way by a metal3 bridge.
proc crossover {channel first second} {
    global tracks span
    set low $tracks($channel,${first}_left)
    set high $tracks($channel,${first}_right)
    lappend span($channel,${first}_left) 0
    lappend span($channel,${first}_right) 0
    rect metal2 -0.15 $low 0.15 $high
    reach $channel ${second}_left -0.6
    reach $channel ${second}_right 0.6
    line -0.6 $low $high
    rect metal3 -0.7 [expr {$low - 0.1}] 0.7 [expr {$low + 0.1}]
}

proc trunk {x channel net other} {
    set y1 [reach $channel $net $x]
    set y2 [reach $other $net $x]
    line $x $y1 $y2
}

# Same, on metal4 over the metal3 of a crossover; the metal3 under each via
# grows to the 0.144 um2 of M3.d.
proc riser {x channel net other} {
    set y1 [reach $channel $net $x]
    set y2 [reach $other $net $x]
    foreach y [list $y1 $y2] {
        rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    rect metal4 [expr {$x - 0.1}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.1}] [expr {max($y1, $y2) + 0.15}]
}

# Source to its own guard ring on metal1.
proc tie {name} {
    global dev
    set x $dev($name,x)
    set s $dev($name,S)
    set ring [expr {$s > $x ? $x + $dev($name,ring) : $x - $dev($name,ring)}]
    rect metal1 [expr {min($s, $ring)}] [expr {$dev($name,y) - 0.15}] \
        [expr {max($s, $ring)}] [expr {$dev($name,y) + 0.15}]
}

# Metal1 rail 0.3 um off the ring edges, tied at the ring corners: a rail along
# a ring edge widens it, and the long gate contacts then fall under M1.e.
proc rail {line outward x1 x2 names} {
    global dev
    set near [expr {$line + $outward * 0.38}]
    set far [expr {$line + $outward * 0.88}]
    rect metal1 $x1 [expr {min($near, $far)}] $x2 [expr {max($near, $far)}]
    foreach name $names {
        foreach side {-1 1} {
            set x [expr {$dev($name,x) + $side * $dev($name,ring)}]
            rect metal1 [expr {$x - 0.15}] [expr {min($line, $near)}] [expr {$x + 0.15}] [expr {max($line, $near)}]
        }
    }
}

proc spine {x y1 y2 rails} {
    rect metal2 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    foreach y $rails {
        rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# ROW LINES
# NMOS rows by ring bottom, PMOS rows by ring top, 0.6 um track pitch between.
set tail_bottom -1.2
set keep1_bottom 5.08
set keep2_bottom 8.26
set loads_top 13.74
set loads_bottom [expr {$loads_top - 1.68}]
set pair_bottom 17.04
set latch_bottom 26.12
set reset_top 32.98
set logic_bottom 35.4
set logic_top 42.86

track above_tail PTAIL 3.73
track above_tail VBN 4.33
track between_keep VBN 7.51
# The two PRE levels lie 1.2 um apart, which halves their coupling against a 0.6 um pitch.
foreach {net y} {PRE1_left 14.49 PRE2_right 14.49 PRE2_left 15.69 PRE1_right 15.69 PTAIL 16.29} {
    track below_pair $net $y
}
# P2 sits on C_INT alone in the column, so it lies farthest from the latch, under a
# VSS shield that keeps TAIL and the drains off both inputs.
foreach {net y} {P2 22.97 P1 23.57 DRAIN1 24.77 DRAIN2 24.77 TAIL 25.37} { track above_pair $net $y }
set shield 24.17
foreach {net y} {PH2 28.65 LATCH1_left 29.25 LATCH2_right 29.25 LATCH2_left 29.85 LATCH1_right 29.85
                 RESET 30.45 SET 30.45} { track above_latch $net $y }
foreach {net y} {Q 37.93 QB 38.53 RESET 39.13 SET 39.13 STACK1 39.73 STACK2 39.73} { track logic $net $y }

# TAIL AND KEEP-ALIVE SINKS
place M1 nmos 3 25 0 $tail_bottom
place M6 nmos 0.5 25 0 $keep1_bottom
place M7 nmos 0.5 25 0 $keep2_bottom flip

# PREAMPLIFIER LOADS
# Just under the input pair, drains inward, so that PRE1 and PRE2 stay on the
# tracks below the pair; the rail runs under the ring bottoms here.
place M4 pmos 0.5 3.5 -8 $loads_top flip
place M5 pmos 0.5 3.5 8 $loads_top

# INPUT PAIR
# Common centroid A B B A, each half of M2 and M3 once mirrored. The outer halves
# turn their sources outward, so that the latch tail faces PTAIL and not PRE2.
place M8 nmos 1 1 -10.25 $pair_bottom
place M2a nmos 4 2 -6.45 $pair_bottom flip
place M3a nmos 4 2 -2.15 $pair_bottom
place M3b nmos 4 2 2.15 $pair_bottom flip
place M2b nmos 4 2 6.45 $pair_bottom
place M9 nmos 1 1 10.25 $pair_bottom flip

# LATCH NMOS
place M22 nmos 0.6 0.45 -11 $latch_bottom
place M10 nmos 0.6 1 -7.98 $latch_bottom
place M14 nmos 0.6 2 0 $latch_bottom
place M11 nmos 0.6 1 7.98 $latch_bottom flip
place M20 nmos 0.6 0.45 11 $latch_bottom flip

# LATCH PMOS AND RESET
place M21 pmos 0.6 0.45 -11 $reset_top
place M17 pmos 0.6 0.45 -6.875 $reset_top
place M15 pmos 0.6 0.45 -4.125 $reset_top
place M12 pmos 0.6 0.45 -1.375 $reset_top
place M13 pmos 0.6 0.45 1.375 $reset_top flip
place M16 pmos 0.6 0.45 4.125 $reset_top flip
place M18 pmos 0.6 0.45 6.875 $reset_top flip
place M19 pmos 0.6 0.45 11 $reset_top flip

# SR LATCH AND DOWN-SHIFTER
# Each PMOS stands over the NMOS that shares its gate, so the gate stubs meet.
place M32 nmos 0.5 0.45 -9.5 $logic_bottom
place M29 nmos 0.6 0.45 -4.125 $logic_bottom
place M30 nmos 0.6 0.45 -1.375 $logic_bottom
place M26 nmos 0.6 0.45 1.375 $logic_bottom flip
place M25 nmos 0.6 0.45 4.125 $logic_bottom flip
# M31 keeps 1.8 um of p-well from the VDDA well.
place M31 pmos 1 0.45 -9.5 $logic_top
place M27 pmos 1.2 0.45 -4.125 $logic_top
place M28 pmos 1.2 0.45 -1.375 $logic_top
place M24 pmos 1.2 0.45 1.375 $logic_top flip
place M23 pmos 1.2 0.45 4.125 $logic_top flip

# SOURCES TO RINGS
foreach name {M4 M5 M6 M7 M1 M22 M14 M20 M21 M17 M15 M12 M13 M16 M18 M19
              M32 M29 M30 M26 M25 M31 M27 M23} {
    tie $name
}

# SUPPLY RAILS
# The load rail reaches as far left as right, so that both PRE lines cross it.
rail $loads_bottom -1 -13.35 15.7 {M4 M5}
rail $tail_bottom -1 -15.7 13.35 {M1}
rail $keep1_bottom -1 -15.7 13.35 {M6}
rail $keep2_bottom -1 -15.7 13.35 {M7}
rail $pair_bottom -1 -15.7 11.6 {M8 M2a M3a M3b M2b M9}
rail $latch_bottom -1 -15.7 12.1 {M22 M10 M14 M11 M20}
rail $reset_top 1 -12.1 15.7 {M21 M17 M15 M12 M13 M16 M18 M19}
rail $logic_bottom -1 -15.7 5.2 {M32 M29 M30 M26 M25}
rail $logic_top 1 -5.2 15.7 {M27 M28 M24 M23}
rail $logic_top 1 -10.6 -8.4 {M31}
set vss_rails {}
foreach line [list $tail_bottom $keep1_bottom $keep2_bottom $pair_bottom $latch_bottom $logic_bottom] {
    lappend vss_rails [expr {$line - 0.63}]
}
spine -15.5 [expr {$tail_bottom - 0.88}] [expr {$logic_bottom - 0.38}] $vss_rails
spine 15.5 [expr {$loads_bottom - 0.88}] [expr {$logic_top + 0.88}] \
    [list [expr {$loads_bottom - 0.63}] [expr {$reset_top + 0.63}] [expr {$logic_top + 0.63}]]

# PREAMPLIFIER
to M4 D below_pair PRE1_left
to M4 G below_pair PRE1_left
to M5 D below_pair PRE2_right
to M5 G below_pair PRE2_right
# The keep-alive drains rise at the cell edges. The PRE2 line reaches down to
# the M6 row as the PRE1 line does, so that each passes over the other sink's source.
to M6 D below_pair PRE1_left
to M7 D below_pair PRE2_right
line $dev(M7,D) $dev(M6,y) $dev(M7,y)
# VBN runs from track to track through the gate of M6.
to M1 G above_tail VBN 3
to M6 G above_tail VBN -3
to M6 G between_keep VBN 3
to M7 G between_keep VBN -3
# PTAIL rises midway between the PRE lines and passes over their crossover on metal4.
to M1 D above_tail PTAIL
riser 0 above_tail PTAIL below_pair
foreach name {M2a M3a M3b M2b} {
    to $name S below_pair PTAIL
}
to M2a D below_pair PRE2_left
to M2b D below_pair PRE2_right
to M3a D below_pair PRE1_left
to M3b D below_pair PRE1_right
# PRE1 and PRE2 cross under the pair, and each track reaches out as far as the
# other, so the two load the preamplifier alike.
crossover below_pair PRE1 PRE2
lappend span(below_pair,PRE1_right) $dev(M2b,D)
to M2a G above_pair P1
to M2b G above_pair P1
to M3a G above_pair P2
to M3b G above_pair P2

# STRONGARM LATCH
to M8 G below_pair PRE1_left
to M9 G below_pair PRE2_right
to M8 D above_pair DRAIN1
to M9 D above_pair DRAIN2
to M8 S above_pair TAIL
to M9 S above_pair TAIL
to M14 D above_pair TAIL
to M14 G above_latch PH2
# DRAIN1 and DRAIN2 run from the pair through the cross-coupled sources to the reset switches.
to M10 S above_pair DRAIN1
to M11 S above_pair DRAIN2
bridge M10 S M17
bridge M11 S M18
to M10 D above_latch LATCH1_left
to M11 D above_latch LATCH2_right
to M10 G above_latch LATCH2_left
to M11 G above_latch LATCH1_right
to M12 D above_latch LATCH1_left
to M13 D above_latch LATCH2_right
to M12 G above_latch LATCH2_left
to M13 G above_latch LATCH1_right
to M15 D above_latch LATCH1_left
to M16 D above_latch LATCH2_right
foreach name {M15 M16 M17 M18} {
    to $name G above_latch PH2
}

# LATCH CROSSOVER
# Each latch node runs low on one side and high on the other, so both see PH2 and
# the rows alike.
crossover above_latch LATCH1 LATCH2

# LATCH BUFFERS
to M21 G above_latch LATCH1_left
to M22 G above_latch LATCH1_left
to M19 G above_latch LATCH2_right
to M20 G above_latch LATCH2_right
to M21 D above_latch RESET
to M22 D above_latch RESET
to M19 D above_latch SET
to M20 D above_latch SET
trunk -13 above_latch RESET logic
trunk 13 above_latch SET logic

# SR LATCH
to M29 G logic RESET
to M27 G logic RESET
to M25 G logic SET
to M23 G logic SET
to M29 D logic Q
to M30 D logic Q
to M28 D logic Q
to M26 G logic Q
to M24 G logic Q
to M30 G logic QB
to M28 G logic QB
to M26 D logic QB
to M24 D logic QB
to M25 D logic QB
to M27 D logic STACK1
to M28 S logic STACK1
to M23 D logic STACK2
to M24 S logic STACK2

# DOWN-SHIFTER
to M32 G logic QB
to M31 G logic QB
bridge M32 D M31

# TRACKS
# Each track spans the stubs that reach it.
foreach key [array names span] {
    set xs [lsort -real $span($key)]
    set y $tracks($key)
    rect metal2 [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.15}] [expr {$y + 0.15}]
}

# INPUT SHIELD
# From the VSS spine to past the M9 drain
rect metal2 -15.5 [expr {$shield - 0.15}] 11.6 [expr {$shield + 0.15}]

# PORTS
proc pin {name layer x y} {
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
}
pin P1 metal2 0 $tracks(above_pair,P1)
pin P2 metal2 0 $tracks(above_pair,P2)
pin PH2 metal2 0 $tracks(above_latch,PH2)
pin VBN metal2 -2 $tracks(above_tail,VBN)
pin Q metal2 -3 $tracks(logic,Q)
pin QB metal2 3 $tracks(logic,QB)
pin Q_L metal3 $dev(M32,D) [expr {($dev(M32,y) + $dev(M31,y)) / 2}]
pin VSS metal2 -15.5 20
pin VDDA metal2 15.5 20
pin VDDD metal1 -9.5 [expr {$logic_top + 0.63}]

select top cell
writeall force
quit -noprompt
