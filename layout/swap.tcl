load swap
cellname delete (UNNAMED)

# HELPERS
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Square via centred on x y
proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Vertical wire of half width h, 0.15 past both ends
proc wire {layer x y1 y2 h} {
    set lo [expr {min($y1, $y2) - 0.15}]
    set hi [expr {max($y1, $y2) + 0.15}]
    rect $layer [expr {$x - $h}] $lo [expr {$x + $h}] $hi
}

# ROUTING
# Each row is PMOS over a channel over NMOS. Metal2 runs from sources and drains and metal4 from
# gates to metal3 tracks across the channel. A PMOS above an NMOS in one column takes the higher
# tracks, so that their stubs never meet.

# Track levels of a channel, top down, 0.6 apart; nets on one level share it side by side
proc channel {ch top levels} {
    global level extent
    set y [expr {$top + 0.3}]
    foreach nets $levels {
        set y [expr {$y - 0.6}]
        foreach net $nets {
            set level($ch,$net) $y
            set extent($ch,$net) {}
        }
    }
}

# Reach the track of net in channel ch at x
proc hook {ch net x} {
    global level extent
    if {![info exists level($ch,$net)]} { error "no track for $net in channel $ch" }
    lappend extent($ch,$net) $x
    return $level($ch,$net)
}

# DEVICES
# The generator puts the gate contact on the side away from the channel, and shifts the cell
# origin 0.095 away from the diffusion centre toward that contact.
proc device {name kind w l x row left gate right} {
    global cells pbottom ntop
    set key $kind/$w/$l
    set pmos [string match *p $kind]
    if {![info exists cells($key)]} {
        set model [dict get {hvn sg13_hv_nmos hvp sg13_hv_pmos lvn sg13_lv_nmos lvp sg13_lv_pmos} $kind]
        set cells($key) [magic::gencell_makecell sg13g2::$model w $w l $l nf 1 m 1 \
            topc $pmos botc [expr {!$pmos}] viasrc 0 viadrn 0 viagate 0]
    }
    # direction into the row
    if {$pmos} {
        set edge $pbottom($row)
        set out 1
    } else {
        set edge $ntop($row)
        set out -1
    }
    set centre [expr {$edge + $out * ($w / 2.0)}]
    box values 0 0 0 0
    getcell $cells($key) child 0 0 parent ${x}um [expr {$centre + $out * 0.095}]um
    identify $name

    # source and drain
    set yv [expr {$edge + $out * 0.17}]
    set d [expr {$l / 2.0 + 0.19}]
    foreach net [list $left $right] xs [list [expr {$x - $d}] [expr {$x + $d}]] {
        rect metal1 [expr {$xs - 0.13}] [expr {$yv - 0.15}] [expr {$xs + 0.13}] [expr {$yv + 0.15}]
        via via1 $xs $yv
        set yt [hook $row $net $xs]
        wire metal2 $xs $yv $yt 0.14
        via via2 $xs $yt
    }

    # gate: contact, stack to metal4, down over the device
    set pad [expr {$edge + $out * ($w + 0.22)}]
    set ys [expr {$pad + $out * 0.3}]
    rect metal1 [expr {$x - 0.13}] [expr {min($pad, $ys + $out * 0.15)}] \
        [expr {$x + 0.13}] [expr {max($pad, $ys + $out * 0.15)}]
    foreach layer {metal2 metal3} {
        rect $layer [expr {$x - 0.15}] [expr {$ys - 0.25}] [expr {$x + 0.15}] [expr {$ys + 0.25}]
    }
    foreach layer {via1 via2 via3} {
        via $layer $x $ys
    }
    set yt [hook $row $gate $x]
    wire metal4 $x $ys $yt 0.15
    via via3 $x $yt
}

# ROW 1: UP-SHIFTERS AND DRIVERS
# P diffusions start at y = 0, N diffusions end at the bottom of the channel.
set pbottom(1) 0.0
channel 1 -0.6 {
    {VDDA VDDD} {LCH LSW LIR LFRZ} {LCHN LSWN LIRN LFRZN}
    {SW_HB IR_HB FRZ_HB} {SW_H IR_H FRZ_H}
    SW SWN IR IRN FRZ FRZN CH CHN VSS
}
set ntop(1) [expr {$level(1,VSS) - 0.9}]

# Chop slice: up-shifter only, its outputs go to the NOR pair in row 2
# Under each long PMOS the NMOS sits 0.275 to the left, so that their drains share one via.
device MPDC hvp 0.5 1 0.8 1 LCHN LCH VDDA
device MNDC hvn 4 0.45 0.525 1 LCHN CH VSS
device MPUC hvp 0.5 1 2.8 1 LCH LCHN VDDA
device MNUC hvn 4 0.45 2.525 1 LCH CHN VSS

# Swap, reset and freeze slices: up-shifter and two inverters
foreach {tag in out x0} {S SW SW 4.8 I IR IR 12.0 F FRZ FRZ 19.2} {
    set high L$in
    set low L${in}N
    device MPD$tag hvp 0.5 1 $x0 1 $low $high VDDA
    device MND$tag hvn 4 0.45 [expr {$x0 - 0.275}] 1 $low $in VSS
    device MPU$tag hvp 0.5 1 [expr {$x0 + 2.0}] 1 $high $low VDDA
    device MNU$tag hvn 4 0.45 [expr {$x0 + 1.725}] 1 $high ${in}N VSS
    device MP${out}_HB hvp 1 0.45 [expr {$x0 + 3.8}] 1 ${out}_HB $high VDDA
    device MN${out}_HB hvn 0.5 0.45 [expr {$x0 + 3.8}] 1 ${out}_HB $high VSS
    device MP${out}_H hvp 1 0.45 [expr {$x0 + 5.4}] 1 ${out}_H ${out}_HB VDDA
    device MN${out}_H hvn 0.5 0.45 [expr {$x0 + 5.4}] 1 ${out}_H ${out}_HB VSS
}

# 1.2 V inverters
# Kept 3 um clear of the thick oxide, in their own well on VDDD.
foreach {tag in x} {S SW 29.0 I IR 30.2 F FRZ 31.4 C CH 32.6} {
    device MLP$tag lvp 1.12 0.13 $x 1 ${in}N $in VDDD
    device MLN$tag lvn 0.74 0.13 $x 1 ${in}N $in VSS
}

# ROW 2: ENABLES AND SWITCHES
set pbottom(2) -19.7
# P1 and P2 lie either side of the VDDA track and above the held levels, away from the enables.
channel 2 [expr {$pbottom(2) - 0.6}] {
    P1 VDDA P2 VR VS {XN0 XN1 XE0 XE1 DA DB} E0B E1B {E0 CH_H} {E1 CH_HB}
    {X0 LCH} {X1 LCHN} SW_H SW_HB {GA GB} VSS
}
set ntop(2) [expr {$level(2,VSS) - 0.9}]

# Chop NOR pair: series PMOS over parallel NMOS
foreach {tag low out other x0} {0 LCH CH_HB CH_H 0.8 1 LCHN CH_H CH_HB 4.0} {
    device MPN${tag}1 hvp 1.5 0.45 $x0 2 VDDA $low XN$tag
    device MNN${tag}1 hvn 0.5 0.45 $x0 2 VSS $low $out
    device MPN${tag}2 hvp 1.5 0.45 [expr {$x0 + 1.6}] 2 XN$tag $other $out
    device MNN${tag}2 hvn 0.5 0.45 [expr {$x0 + 1.6}] 2 $out $other VSS
}

# Break-before-make enables: NOR, inverter, inverter for each side
foreach {tag in back x0} {0 SW_H X1 7.6 1 SW_HB X0 14.0} {
    device MPE${tag}1 hvp 1.5 0.45 $x0 2 VDDA $in XE$tag
    device MNE${tag}1 hvn 0.5 0.45 $x0 2 VSS $in E$tag
    device MPE${tag}2 hvp 1.5 0.45 [expr {$x0 + 1.6}] 2 XE$tag $back E$tag
    device MNE${tag}2 hvn 0.5 0.45 [expr {$x0 + 1.6}] 2 E$tag $back VSS
    device MPE${tag}B hvp 1 0.45 [expr {$x0 + 3.2}] 2 E${tag}B E$tag VDDA
    device MNE${tag}B hvn 0.5 0.45 [expr {$x0 + 3.2}] 2 E${tag}B E$tag VSS
    device MPX$tag hvp 1 0.45 [expr {$x0 + 4.8}] 2 X$tag E${tag}B VDDA
    device MNX$tag hvn 0.5 0.45 [expr {$x0 + 4.8}] 2 X$tag E${tag}B VSS
}

# Switches
# Mirror images about x = 26.8 under the exchange of A with B, R with S and P1 with P2, so
# that GA and GB, DA and DB, P1 and P2 carry equal wiring.
device MPTD1P2 hvp 0.5 0.45 21.2 2 P2 E1B DA
device MPTD0P1 hvp 0.5 0.45 22.8 2 DA E0B P1
device MPTS1A hvp 1 0.45 24.4 2 VS E1B GA
device MNTS1A hvn 0.5 0.45 24.4 2 VS E1 GA
device MPTR0A hvp 1 0.45 26.0 2 GA E0B VR
device MNTR0A hvn 0.5 0.45 26.0 2 GA E0 VR
device MPTS0B hvp 1 0.45 27.6 2 VS E0B GB
device MNTS0B hvn 0.5 0.45 27.6 2 VS E0 GB
device MPTR1B hvp 1 0.45 29.2 2 GB E1B VR
device MNTR1B hvn 0.5 0.45 29.2 2 GB E1 VR
device MPTD0P2 hvp 0.5 0.45 30.8 2 P2 E0B DB
device MPTD1P1 hvp 0.5 0.45 32.4 2 DB E1B P1

# TRUNKS
# Metal4 down the left edge joins the two channels.
foreach {net x} {SW_H -0.9 SW_HB -1.5 LCHN -2.1 LCH -2.7 VSS -3.3 VDDA -3.9} {
    set y1 [hook 1 $net $x]
    set y2 [hook 2 $net $x]
    wire metal4 $x $y1 $y2 0.15
    via via3 $x $y1
    via via3 $x $y2
}

# WELLS AND TAPS
# n-tap strips above the PMOS rows, p-tap strips below the NMOS rows, each joined at one end
# to the supply track of its channel.
proc strip {diff cut x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    rect $cut [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect metal1 $x1 $y1 $x2 $y2
}
proc tie {ch net x y} {
    via via1 $x $y
    set yt [hook $ch $net $x]
    wire metal2 $x $y $yt 0.14
    via via2 $x $yt
}

set ptap1 [expr {$ntop(1) - 5.7}]
set ntap2 [expr {$ptap1 - 1.8}]
set ptap2 [expr {$ntop(2) - 2.2}]

# row 1, 3.3 V
rect nwell -1.6 -0.7 25.9 3.3
strip hvnsd hvnsc -0.9 2.1 25.2 2.6
tie 1 VDDA -0.6 2.35
strip hvpsd hvpsc -0.9 $ptap1 25.4 [expr {$ptap1 + 0.5}]
tie 1 VSS -0.6 [expr {$ptap1 + 0.25}]

# row 1, 1.2 V
rect nwell 28.2 -0.4 34.0 2.9
strip nsd nsc 28.6 2.1 33.75 2.6
tie 1 VDDD 33.5 2.35
strip psd psc 28.5 $ptap1 33.75 [expr {$ptap1 + 0.5}]
tie 1 VSS 33.5 [expr {$ptap1 + 0.25}]

# row 2
rect nwell -1.6 [expr {$pbottom(2) - 0.7}] 33.9 [expr {$ntap2 + 1.15}]
strip hvnsd hvnsc -0.9 $ntap2 33.2 [expr {$ntap2 + 0.5}]
tie 2 VDDA -0.6 [expr {$ntap2 + 0.25}]
strip hvpsd hvpsc -0.9 $ptap2 33.2 [expr {$ptap2 + 0.5}]
tie 2 VSS -0.6 [expr {$ptap2 + 0.25}]

# PORTS
# Labels sit on the tracks; a label beside a lone output stretches its short track.
set ports {}
foreach {ch net x} {
    1 SW 33.0 1 IR 33.0 1 FRZ 33.0 1 CH 33.0
    1 SW_H 0.0 1 SW_HB 0.0 1 IR_H 17.6 1 IR_HB 16.4 1 FRZ_H 24.8
    1 VDDA -2.0 1 VSS -2.0 1 VDDD 33.0
    2 CH_H 6.0 2 CH_HB 3.6 2 VR 29.6 2 VS 24.0 2 GA 24.8 2 GB 28.8
    2 DA 21.6 2 DB 32.0 2 P1 32.8 2 P2 20.8
} {
    lappend ports $net [hook $ch $net $x] $x
}

# TRACKS
foreach key [array names extent] {
    lassign [split $key ,] ch net
    set xs [lsort -real $extent($key)]
    set y $level($ch,$net)
    rect metal3 [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.15}] \
        [expr {[lindex $xs end] + 0.15}] [expr {$y + 0.15}]
}

foreach {net y x} $ports {
    box values [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $net c metal3
}

select top cell
writeall force
quit -noprompt
