# Cenrad core layout: R-2R array, switch rows, star taps and feedback capacitors
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cenrad_core.tcl
# It writes build/layout/cenrad_core.gds. Coordinates are in um, with the centre of
# the resistor array at the origin.

set output build/layout/cenrad_core.gds

# resistor array
set STRIP_PITCH 6.21
set STRIPS 140
set SLOTS 35
set CENTRE 17
set PAD_HALF 2.845
set HEAD_LOW 140.575
set HEAD_HIGH 142.62
set STRIP_END 142.68
set STRIP_GAP 0.48
set STUB_BOTTOM 145.8

# channel of horizontal tracks above the array
set TRACK_START 150.0
set TRACK_GAP 1.2

# switch rows
set NSWITCH_W 17.5
set UNIT_PITCH 1.6
set ROW_HALF 21.6
set ROW_GAP 4.0
set GROUP_GAP 5.0

# Slot order from the centre out. A leg's two units sit at -d and +d, so a linear
# gradient cancels in each 2R; the series units fill the slots between them, next
# to their rungs, and the MSB leg is innermost.
set slot_units {
    0 s9
    -1 a9 1 b9 -2 s8 2 s7 -3 a8 3 b8 -4 s6 4 s5 -5 a7 5 b7 -6 s4 6 s3
    -7 a6 7 b6 -8 s2 8 s1 -9 a5 9 b5 -10 a4 10 b4 -11 a3 11 b3 -12 a2 12 b2
    -13 a1 13 b1 -14 a0 14 b0 -15 at 15 bt -16 rfp 16 rfn
}

# unit terminals: A is the left pair of strips, B the right pair
set unit_nets {
    s9 {vref rung8} s8 {rung8 rung7} s7 {rung7 rung6} s6 {rung6 rung5} s5 {rung5 rung4}
    s4 {rung4 rung3} s3 {rung3 rung2} s2 {rung2 rung1} s1 {rung1 rung0}
    a9 {vref mid9} b9 {mid9 leg9} a8 {rung8 mid8} b8 {mid8 leg8}
    a7 {rung7 mid7} b7 {mid7 leg7} a6 {rung6 mid6} b6 {mid6 leg6}
    a5 {rung5 mid5} b5 {mid5 leg5} a4 {rung4 mid4} b4 {mid4 leg4}
    a3 {rung3 mid3} b3 {mid3 leg3} a2 {rung2 mid2} b2 {mid2 leg2}
    a1 {rung1 mid1} b1 {mid1 leg1} a0 {rung0 mid0} b0 {mid0 leg0}
    at {rung0 midt} bt {midt legt} rfp {outp vgp} rfn {outn vgn}
}

# Channel tracks from the array up, with width in um. The nets whose wires set the
# upper bits come first, on wide metal and short stubs.
set tracks {
    vref 8 rung8 8 mid9 8 rung7 6 mid8 6 rung6 4 mid7 4 rung5 3 mid6 3 rung4 3 mid5 3
    rung3 2 mid4 2 rung2 2 mid3 2 rung1 2 mid2 2 rung0 2 mid1 2 mid0 2 midt 2
    leg7 3 leg6 2 leg5 2 leg4 2 leg3 2 leg2 2 leg1 2 leg0 2 legt 2 vgp 3 vgn 3
}

# Switch groups: units, arrangement, slot of the riser. Parallel groups tie even
# columns to the leg and odd ones to the virtual ground; series groups use the two
# end columns. A string group in the vgn row is the leg's always-on string with the
# vgn switch as its last unit; the same leg's vgp row holds the vgp switch alone,
# under that last unit. Leg 5 in the vgn row is an always-on unit at each end and
# the two vgn switches between them, and its vgp row holds the two vgp switches.
set groups {
    9 16 parallel {}
    8 8 parallel {}
    7 4 parallel 22
    6 2 parallel 24
    5 4 split_pairs 26
    4 2 string 27
    3 4 string 28
    2 8 string 29
    1 16 string 30
    0 32 string 31
    t 32 series 34
}

# star wire of each leg in a row: offset from the row centre and width
set star_levels {
    9 {-1.75 2.5} 8 {-5.4 3.0} 7 {-8.25 1.5} 6 {-10.75 1.5} 5 {-13.25 1.5}
    4 {-15.5 1.0} 3 {-17.5 1.0} 2 {5.0 1.0} 1 {7.0 1.0} 0 {9.0 1.0} t {11.0 1.5}
}

# drawing helpers, um in and out on the 5 nm grid
proc um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc label_at {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}

# A via area with its two metals grown round it; Magic cuts the array.
proc via {layer x1 y1 x2 y2} {
    set metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}}
    foreach metal [dict get $metals $layer] {
        rect $metal [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    }
    rect $layer $x1 $y1 $x2 $y2
}

# p tap (substrate) or n tap (in a well that the caller draws), up to metal1
# or, where metal1 is taken, up to local interconnect only
proc tap {kind x1 y1 x2 y2 {reach metal1}} {
    if {$kind eq "p"} {
        set diffusion psubdiff
        set contact psubdiffcont
    } else {
        set diffusion nsubdiff
        set contact nsubdiffcont
    }
    rect $diffusion [expr {$x1 - 0.13}] [expr {$y1 - 0.13}] [expr {$x2 + 0.13}] [expr {$y2 + 0.13}]
    rect $contact $x1 $y1 $x2 $y2
    rect locali [expr {$x1 - 0.08}] [expr {$y1 - 0.08}] [expr {$x2 + 0.08}] [expr {$y2 + 0.08}]
    if {$reach eq "metal1"} {
        rect viali $x1 $y1 $x2 $y2
        rect metal1 [expr {$x1 - 0.08}] [expr {$y1 - 0.08}] [expr {$x2 + 0.08}] [expr {$y2 + 0.08}]
    }
}

proc place {cell x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

# Generate a device once and return its cell; the uses are placed by getcell.
proc device {name args} {
    box 0 0 0 0
    magic::gencell sky130::$name probe {*}$args
    set cell [instance list celldef probe]
    select cell probe
    delete
    return $cell
}

proc strip_x {strip} {
    global STRIP_PITCH STRIPS
    return [expr {($strip - ($STRIPS - 1) / 2.0) * $STRIP_PITCH}]
}

# x range of terminal A or B of the unit in a slot
proc terminal_x {slot side} {
    global PAD_HALF
    set first [expr {4 * $slot + ($side eq "A" ? 0 : 2)}]
    return [list [expr {[strip_x $first] - $PAD_HALF}] [expr {[strip_x [expr {$first + 1}]] + $PAD_HALF}]]
}

# cell
drc off
snap internal
load cenrad_core -quiet

set resistor [device sky130_fd_pr__res_high_po_5p73 w 5.73 l 281.2 nx $STRIPS guard 0]
# 17.5 um holds every leg's drop sigma under 14 uV at slow_cold
set nswitch [device sky130_fd_pr__nfet_01v8_lvt w $NSWITCH_W l 0.5 nf 1 guard 0 topc 1 botc 0]
set pswitch [device sky130_fd_pr__pfet_01v8 w 15 l 0.15 nf 1 guard 0 topc 0 botc 1]
set capacitor [device sky130_fd_pr__cap_mim_m3_1 w 29.5 l 29.5 nx 2 ny 2]

# resistor array
place $resistor 0 0

# unit terminals, mids and terminal stacks up to metal4
set terminals [dict create]
dict for {offset unit} $slot_units {
    set slot [expr {$CENTRE + $offset}]
    foreach side {A B} net [dict get $unit_nets $unit] {
        lassign [terminal_x $slot $side] x1 x2
        rect metal1 $x1 $HEAD_LOW $x2 $HEAD_HIGH
        via via1 [expr {$x1 + 0.3}] [expr {$HEAD_LOW + 0.2}] [expr {$x2 - 0.3}] [expr {$HEAD_HIGH - 0.2}]
        rect metal2 [expr {$x1 + 0.2}] $HEAD_LOW [expr {$x2 - 0.2}] 146.0
        via via2 [expr {$x1 + 0.3}] 143.6 [expr {$x2 - 0.3}] 145.6
        rect metal3 [expr {$x1 + 0.2}] 143.4 [expr {$x2 - 0.2}] 148.0
        via via3 [expr {$x1 + 0.3}] 146.0 [expr {$x2 - 0.3}] 147.7
        dict lappend terminals $net [list [expr {$x1 + 0.3}] [expr {$x2 - 0.3}]]
    }
    lassign [terminal_x $slot A] x1
    lassign [terminal_x $slot B] - x2
    rect metal1 $x1 -$HEAD_HIGH $x2 -$HEAD_LOW
}

# Dummy units at both ends: every strip shorted end to end and tied to a
# substrate tap beside the array.
foreach slot [list 0 [expr {$SLOTS - 1}]] outward {-1 1} {
    lassign [terminal_x $slot A] x1
    lassign [terminal_x $slot B] - x2
    rect metal1 $x1 $HEAD_LOW $x2 $HEAD_HIGH
    rect metal1 $x1 -$HEAD_HIGH $x2 -$HEAD_LOW
    if {$outward < 0} {
        set bar1 [expr {$x1 - 4.0}]
        set bar2 [expr {$x1 - 2.0}]
        rect metal1 $bar1 $HEAD_LOW $x1 $HEAD_HIGH
        rect metal1 $bar1 -$HEAD_HIGH $x1 -$HEAD_LOW
    } else {
        set bar1 [expr {$x2 + 2.0}]
        set bar2 [expr {$x2 + 4.0}]
        rect metal1 $x2 $HEAD_LOW $bar2 $HEAD_HIGH
        rect metal1 $x2 -$HEAD_HIGH $bar2 -$HEAD_LOW
    }
    rect metal1 $bar1 -$HEAD_HIGH $bar2 $HEAD_HIGH
    tap p [expr {$bar1 + 0.3}] -20.0 [expr {$bar2 - 0.3}] 20.0
}

# Dummy rows along both head ends: short strips on the array's own pitch, so every
# head faces a dummy head across the same 0.48 um gap that it has to its side
# neighbours. A metal1 plate shorts each row and meets the side tie bars, which
# closes the ring.
# Magic's full rules refuse the generator's shortest strip (0.5 um), so 1 um it is.
set row_strip [device sky130_fd_pr__res_high_po_5p73 w 5.73 l 1.0 nx $STRIPS guard 0]
set row_height 5.16
set ring_outer [expr {[lindex [terminal_x 0 A] 0] - 4.0}]
set ring_top [expr {$STRIP_END + $STRIP_GAP + $row_height - 0.06}]
foreach side {1 -1} {
    place $row_strip 0 [expr {$side * ($STRIP_END + $STRIP_GAP + $row_height / 2.0)}]
    set y1 [expr {$side * ($STRIP_END + $STRIP_GAP + 0.06)}]
    rect metal1 $ring_outer [expr {min($y1, $side * $ring_top)}] [expr {-$ring_outer}] [expr {max($y1, $side * $ring_top)}]
}
rect metal1 $ring_outer -$ring_top [expr {$ring_outer + 2.0}] $ring_top
rect metal1 [expr {-$ring_outer - 2.0}] -$ring_top [expr {-$ring_outer}] $ring_top

# channel tracks
set track_y [dict create]
set y $TRACK_START
foreach {net width} $tracks {
    dict set track_y $net [list $y [expr {$y + $width}]]
    set y [expr {$y + $width + $TRACK_GAP}]
}
set channel_top $y

# Switch rows above the channel. ROW_HALF is the PMOS half below a row's centre; the
# NMOS half above it follows the NMOS width, with its columns ending at n_top.
set n_top [expr {3.745 + $NSWITCH_W}]
set row_top [expr {$n_top + 2.855}]
set bar_low [expr {$n_top + 0.16}]
set bar_high [expr {$n_top + 0.755}]
set upper_tap_low [expr {$n_top + 1.475}]
set upper_tap_high [expr {$n_top + 2.435}]
set metal4_top [expr {$n_top + 2.255}]
set row_n [expr {$channel_top + $ROW_GAP + $ROW_HALF}]
set row_p [expr {$row_n + $row_top + $ROW_HALF + $ROW_GAP}]

# Group placement: legs 9 and 8 straight above their B units, the rest over an A
# terminal (whose stub ends low in the channel) so that no riser meets another
# stub. The dummy goes over the dummy slot's B side, clear of rf_n's B stub.
set group_x [dict create]
set riser_x [dict create]
set previous 0.0
foreach {leg units arrangement riser_slot} $groups {
    set span [expr {($units - 1) * $UNIT_PITCH}]
    if {$riser_slot eq ""} {
        set slot [expr {$leg == 9 ? $CENTRE + 1 : $CENTRE + 3}]
        lassign [terminal_x $slot B] x1 x2
        set riser [list [expr {$x1 + 0.3}] [expr {$x2 - 0.3}]]
    } else {
        set side [expr {$leg eq "t" ? "B" : "A"}]
        lassign [terminal_x $riser_slot $side] x1 x2
        set riser [list [expr {$x1 + 0.3}] [expr {$x2 - 0.3}]]
    }
    set centre [expr {([lindex $riser 0] + [lindex $riser 1]) / 2.0}]
    set start [expr {$centre - $span / 2.0}]
    if {$start - 0.51 < $previous + $GROUP_GAP} {
        set start [expr {$previous + $GROUP_GAP + 0.51}]
    }
    set end [expr {$start + $span}]
    # the riser stays inside the group, or left of a string's split column
    if {$arrangement eq "string"} {
        set r1 [expr {max([lindex $riser 0], $start - 2.0)}]
        set r2 [expr {min([lindex $riser 1], $end - 1.4)}]
    } else {
        set r1 [expr {max([lindex $riser 0], $start - 0.3)}]
        set r2 [expr {min([lindex $riser 1], $end + 0.3)}]
    }
    dict set group_x $leg [list $start $end]
    dict set riser_x $leg [list $r1 $r2]
    set previous [expr {$end + 0.51 + 2.5}]
}
set row_end [expr {$previous + 3.0}]

# one switch group: units, columns, buses, gate bars
proc group {leg units arrangement row_y side} {
    global nswitch pswitch NSWITCH_W UNIT_PITCH group_x riser_x star_levels n_top bar_low bar_high metal4_top
    global row_p always_on
    lassign [dict get $group_x $leg] start end
    set outer [expr {$end + 0.51}]
    if {$arrangement eq "switch"} {
        set start $end
    } elseif {$arrangement eq "split_pair"} {
        set start [expr {$start + $UNIT_PITCH}]
        set end [expr {$end - $UNIT_PITCH}]
    }
    set splits {}

    for {set i 0} {$i < $units} {incr i} {
        set x [expr {$start + $i * $UNIT_PITCH}]
        place $nswitch $x [expr {$row_y + 3.9 + $NSWITCH_W / 2.0}]
        place $pswitch [expr {$x + 0.175}] [expr {$row_y - 11.4}]
    }

    # Columns join the facing strips of neighbouring units, NMOS and PMOS alike.
    for {set c 0} {$c <= $units} {incr c} {
        set x [expr {$start + $c * $UNIT_PITCH}]
        set n1 [expr {$c > 0 ? $x - $UNIT_PITCH + 0.28 : $x - 0.51}]
        set n2 [expr {$c < $units ? $x - 0.28 : $x - $UNIT_PITCH + 0.51}]
        set p1 [expr {$c > 0 ? $x - $UNIT_PITCH + 0.28 : $x - 0.16}]
        set p2 [expr {$c < $units ? $x + 0.07 : $x - $UNIT_PITCH + 0.51}]
        rect metal1 $n1 [expr {$row_y + 3.745}] $n2 [expr {$row_y + $n_top}]
        rect metal1 $p1 [expr {$row_y - 18.72}] $p2 [expr {$row_y - 3.72}]
        # the end columns widen outward between the rows to hold their vias
        set g1 [expr {$c > 0 ? min($n1, $p1) : $x - 1.0}]
        set g2 [expr {$c < $units ? max($n2, $p2) : $x - $UNIT_PITCH + 1.0}]
        rect metal1 $g1 [expr {$row_y - 3.72}] $g2 [expr {$row_y + 3.745}]
        set middle [expr {($g1 + $g2) / 2.0}]
        switch $arrangement {
            parallel {set bus [expr {$c % 2 == 0 ? "A" : "B"}]}
            pairs {set bus [lindex {A - B - A} $c]}
            series {set bus [expr {$c == 0 ? "A" : ($c == $units ? "B" : "-")}]}
            string {set bus [expr {$c == 0 ? "A" : ($c == $units ? "B" : ($c == $units - 1 ? "S" : "-"))}]}
            switch {set bus [expr {$c == 0 ? "S" : "B"}]}
            split_pairs {set bus [lindex {A H B H A} $c]}
            split_pair {set bus [lindex {S B S} $c]}
        }
        if {$bus eq "S"} {
            set split $middle
        }
        if {$bus eq "H"} {
            # split columns of leg 5, strapped above the leg bus
            via via1 [expr {$middle - 0.2}] [expr {$row_y + 10.0}] [expr {$middle + 0.2}] [expr {$row_y + 11.0}]
            lappend splits $middle
        } elseif {$bus eq "A" || $bus eq "S"} {
            via via1 [expr {$middle - 0.2}] [expr {$row_y + 1.0}] [expr {$middle + 0.2}] [expr {$row_y + 2.5}]
        } elseif {$bus eq "B"} {
            via via1 [expr {$middle - 0.2}] [expr {$row_y - 2.5}] [expr {$middle + 0.2}] [expr {$row_y - 1.0}]
        }
    }

    # buses: A to the leg riser, B to the star wire
    set left [expr {$start - 0.51}]
    set right [expr {$end + 0.51}]
    lassign [dict get $riser_x $leg] r1 r2
    if {$arrangement in {parallel pairs series split_pairs}} {
        rect metal2 $left [expr {$row_y + 0.5}] $right [expr {$row_y + 3.0}]
        rect metal4 [expr {min($left, $r1)}] [expr {$row_y - 21.0}] [expr {max($right, $r2)}] [expr {$row_y + $metal4_top}]
        set middle [expr {($left + $right) / 2.0}]
        rect metal3 $left [expr {$row_y + 0.5}] $right [expr {$row_y + 3.0}]
        via via2 [expr {$left + 0.2}] [expr {$row_y + 0.8}] [expr {$middle - 0.3}] [expr {$row_y + 2.7}]
        via via3 [expr {$middle + 0.3}] [expr {$row_y + 0.8}] [expr {$right - 0.2}] [expr {$row_y + 2.7}]
    }
    if {$arrangement eq "string"} {
        set bus1 [expr {min($left, $r1)}]
        rect metal2 $bus1 [expr {$row_y + 0.5}] $r2 [expr {$row_y + 3.0}]
        rect metal3 $bus1 [expr {$row_y + 0.5}] $r2 [expr {$row_y + 3.0}]
        rect metal4 $r1 [expr {$row_y - 21.0}] $r2 [expr {$row_y + $metal4_top}]
        set middle [expr {($bus1 + $r2) / 2.0}]
        via via2 [expr {$bus1 + 0.2}] [expr {$row_y + 0.8}] [expr {$middle - 0.3}] [expr {$row_y + 2.7}]
        via via3 [expr {max($middle + 0.3, $r1 + 0.2)}] [expr {$row_y + 0.8}] [expr {$r2 - 0.2}] [expr {$row_y + 2.7}]
    }

    # The split node rises beside the group in metal4 from its column in the vgn
    # row to the vgp switch, which sits under the same x.
    if {$arrangement eq "string" || $arrangement eq "switch"} {
        set strip1 [expr {$right + 2.6}]
        set strip2 [expr {$right + 4.1}]
        rect metal2 [expr {$split - 0.3}] [expr {$row_y + 0.7}] [expr {$split + 1.1}] [expr {$row_y + 2.8}]
        via via2 [expr {$split + 0.5}] [expr {$row_y + 0.8}] [expr {$split + 1.0}] [expr {$row_y + 2.7}]
        rect metal3 [expr {$split + 0.4}] [expr {$row_y + 0.5}] $strip2 [expr {$row_y + 3.0}]
        via via3 [expr {$strip1 + 0.2}] [expr {$row_y + 0.8}] [expr {$strip2 - 0.2}] [expr {$row_y + 2.7}]
        if {$arrangement eq "string"} {
            rect metal4 $strip1 [expr {$row_y + 0.5}] $strip2 [expr {$row_p + 3.0}]
        }
    }
    if {$arrangement eq "split_pairs"} {
        set strip1 [expr {$outer + 2.6}]
        set strip2 [expr {$outer + 4.1}]
        lassign $splits s1 s2
        rect metal2 [expr {$s1 - 0.3}] [expr {$row_y + 9.9}] [expr {$s2 + 1.1}] [expr {$row_y + 11.1}]
        via via2 [expr {$s2 + 0.5}] [expr {$row_y + 10.0}] [expr {$s2 + 1.0}] [expr {$row_y + 11.0}]
        rect metal3 [expr {$s2 + 0.4}] [expr {$row_y + 9.9}] $strip2 [expr {$row_y + 11.1}]
        via via3 [expr {$strip1 + 0.2}] [expr {$row_y + 10.1}] [expr {$strip2 - 0.2}] [expr {$row_y + 10.9}]
        rect metal4 $strip1 [expr {$row_y + 9.9}] $strip2 [expr {$row_p + 3.0}]
    }
    if {$arrangement eq "split_pair"} {
        set strip1 [expr {$outer + 2.6}]
        set strip2 [expr {$outer + 4.1}]
        set middle [expr {($left + $right) / 2.0}]
        rect metal2 $left [expr {$row_y + 0.5}] $right [expr {$row_y + 3.0}]
        rect metal3 $left [expr {$row_y + 0.5}] $strip2 [expr {$row_y + 3.0}]
        via via2 [expr {$left + 0.2}] [expr {$row_y + 0.8}] [expr {$right - 0.2}] [expr {$row_y + 2.7}]
        via via3 [expr {$strip1 + 0.2}] [expr {$row_y + 0.8}] [expr {$strip2 - 0.2}] [expr {$row_y + 2.7}]
    }

    lassign [dict get $star_levels $leg] offset width
    set star1 [expr {$row_y + $offset - $width / 2.0}]
    set star2 [expr {$row_y + $offset + $width / 2.0}]
    if {$leg eq "9"} {
        # The MSB star wire runs over its own B bus with vias along it.
        rect metal2 $left [expr {$row_y - 3.0}] $right [expr {$row_y - 0.5}]
        rect metal3 $left $star1 $right $star2
        via via2 [expr {$left + 0.2}] [expr {$star1 + 0.3}] [expr {$right - 0.2}] [expr {$star2 - 0.3}]
        set star_end $right
    } else {
        set jog1 [expr {$right + 0.8}]
        set jog2 [expr {$right + 2.3}]
        rect metal2 $left [expr {$row_y - 3.0}] $jog2 [expr {$row_y - 0.5}]
        rect metal2 $jog1 [expr {min($star1, $row_y - 3.0)}] $jog2 [expr {max($star2, $row_y - 0.5)}]
        set v1 [expr {$width >= 1.5 ? $star1 + 0.2 : $star1}]
        set v2 [expr {$width >= 1.5 ? $star2 - 0.2 : $star2}]
        via via2 [expr {$jog1 + 0.2}] $v1 [expr {$jog2 - 0.2}] $v2
        set star_end $jog2
    }

    # gate bars
    # A string's always-on units get their own bars, taken to vdd (NMOS) and vss
    # (PMOS) by the metal2 lines drawn after the rows.
    set gate_n [expr {$side eq "n" ? "gn$leg" : "gp$leg"}]
    set gate_p [expr {$side eq "n" ? "gnb$leg" : "gpb$leg"}]
    set bar1 [expr {$row_y + $bar_low}]
    set bar2 [expr {$row_y + $bar_high}]
    if {$arrangement eq "string"} {
        set last [expr {$end - $UNIT_PITCH}]
        rect metal1 [expr {$start - 0.23}] $bar1 [expr {$last + 0.23}] $bar2
        rect metal1 [expr {$start + 0.03}] [expr {$row_y - 19.5}] [expr {$last + 0.32}] [expr {$row_y - 18.925}]
        via via1 [expr {$start - 0.2}] [expr {$bar1 + 0.1}] [expr {$start + 0.2}] [expr {$bar2 - 0.1}]
        via via1 [expr {$start - 0.05}] [expr {$row_y - 19.45}] [expr {$start + 0.35}] [expr {$row_y - 18.975}]
        lappend always_on [expr {$start - 0.3}] [expr {$start + 0.45}]
        set start $end
    } elseif {$arrangement eq "split_pairs"} {
        foreach unit [list $start $end] {
            rect metal1 [expr {$unit - 0.23}] $bar1 [expr {$unit + 0.23}] $bar2
            rect metal1 [expr {$unit + 0.03}] [expr {$row_y - 19.5}] [expr {$unit + 0.32}] [expr {$row_y - 18.925}]
            via via1 [expr {$unit - 0.2}] [expr {$bar1 + 0.1}] [expr {$unit + 0.2}] [expr {$bar2 - 0.1}]
            via via1 [expr {$unit - 0.05}] [expr {$row_y - 19.45}] [expr {$unit + 0.35}] [expr {$row_y - 18.975}]
            lappend always_on [expr {$unit - 0.3}] [expr {$unit + 0.45}]
        }
        set start [expr {$start + $UNIT_PITCH}]
        set end [expr {$end - $UNIT_PITCH}]
    }
    rect metal1 [expr {$start - 0.23}] $bar1 [expr {$end + 0.23}] $bar2
    rect metal1 [expr {$start + 0.03}] [expr {$row_y - 19.5}] [expr {$end + 0.32}] [expr {$row_y - 18.925}]
    if {$leg ne "t"} {
        label_at $gate_n metal1 [expr {$start - 0.2}] $bar1 [expr {$end + 0.2}] $bar2
        label_at $gate_p metal1 [expr {$start + 0.03}] [expr {$row_y - 19.5}] [expr {$end + 0.32}] [expr {$row_y - 18.925}]
    }
    return [list $star1 $star2 $star_end]
}

# the two rows, their wells, taps and star wires
set tap_n [list 4.0 12.0]
set tap_p [list -12.0 -4.0]
set always_on {}
foreach row {n p} row_y [list $row_n $row_p] tap [list $tap_n $tap_p] {
    set stars [dict create]
    foreach {leg units arrangement riser_slot} $groups {
        if {$leg eq "t" && $row eq "n"} continue
        if {$arrangement eq "string" && $row eq "p"} {
            set units 1
            set arrangement switch
        } elseif {$arrangement eq "split_pairs" && $row eq "p"} {
            set units 2
            set arrangement split_pair
        }
        dict set stars $leg [group $leg $units $arrangement $row_y $row]
    }
    rect nwell 14.0 [expr {$row_y - 21.6}] [expr {$row_end + 6.0}] [expr {$row_y + 1.5}]
    tap n 15.0 [expr {$row_y - 21.1}] [expr {$row_end + 5.0}] [expr {$row_y - 20.3}]
    tap p 15.0 [expr {$row_y + $n_top + 1.555}] [expr {$row_end + 5.0}] [expr {$row_y + $n_top + 2.355}]
    # A second pair of tap strips between the NMOS and PMOS rows keeps every
    # diffusion within the latch-up distance of a tap; they are tied through the
    # substrate and the well.
    tap n 15.0 [expr {$row_y + 0.6}] [expr {$row_end + 5.0}] [expr {$row_y + 0.9}] local
    tap p 15.0 [expr {$row_y + 2.75}] [expr {$row_end + 5.0}] [expr {$row_y + 3.05}] local

    lassign $tap t1 t2
    dict for {leg star} $stars {
        lassign $star star1 star2 star_end
        rect metal3 $t1 $star1 $star_end $star2
        via via3 [expr {$t1 + 0.3}] [expr {$star1 + 0.05}] [expr {$t2 - 0.3}] [expr {$star2 - 0.05}]
    }
    lassign [dict get $stars 9] star1 star2
    label_at [expr {$row eq "n" ? "vgn" : "vgp"}] metal4 $t1 $star1 $t2 $star2
}

# dummy switch gates: NMOS on vdd, PMOS on vss
lassign [dict get $group_x t] start end
set spine1 [expr {$row_end + 8.0}]
set spine2 [expr {$row_end + 10.0}]
rect metal1 $end [expr {$row_p + $bar_low}] [expr {$spine2 + 0.2}] [expr {$row_p + $bar_high}]
via via1 [expr {$spine1 + 0.2}] [expr {$row_p + $n_top + 0.205}] [expr {$spine2 - 0.2}] [expr {$row_p + $n_top + 0.705}]
rect metal1 $end [expr {$row_p - 19.5}] [expr {$spine2 + 6.0}] [expr {$row_p - 18.925}]
tap p [expr {$spine2 + 4.0}] [expr {$row_p - 19.4}] [expr {$spine2 + 5.5}] [expr {$row_p - 19.0}]

# vdd spine joining both wells' taps and the dummy NMOS gates
rect metal2 $spine1 [expr {$row_n - 21.1}] $spine2 [expr {$row_p + $n_top + 0.855}]
foreach row_y [list $row_n $row_p] {
    rect metal1 [expr {$row_end + 5.0}] [expr {$row_y - 21.1}] [expr {$spine2 + 0.2}] [expr {$row_y - 20.3}]
    via via1 [expr {$spine1 + 0.2}] [expr {$row_y - 21.0}] [expr {$spine2 - 0.2}] [expr {$row_y - 20.4}]
}
rect nwell 14.0 [expr {$row_n - 21.6}] [expr {$spine2 + 1.0}] [expr {$row_n - 3.2}]
rect nwell 14.0 [expr {$row_p - 21.6}] [expr {$spine2 + 1.0}] [expr {$row_p - 3.2}]
label_at vdd metal1 [expr {$row_end + 5.0}] [expr {$row_n - 21.1}] $spine1 [expr {$row_n - 20.3}]

# vss rail: metal2 from the dummy ring's top plate up through the channel to the
# rows' substrate taps, just left of their wells
set rail1 12.6
set rail2 14.1
rect metal2 $rail1 [expr {$ring_top - 1.7}] $rail2 [expr {$row_p + $n_top + 2.455}]
via via1 [expr {$rail1 + 0.2}] [expr {$ring_top - 1.5}] [expr {$rail2 - 0.2}] [expr {$ring_top - 0.2}]
foreach row_y [list $row_n $row_p] {
    rect metal1 $rail1 [expr {$row_y + $upper_tap_low}] 15.0 [expr {$row_y + $upper_tap_high}]
    via via1 [expr {$rail1 + 0.2}] [expr {$row_y + $n_top + 1.655}] [expr {$rail2 - 0.2}] [expr {$row_y + $n_top + 2.255}]
    # the middle tap strip is local interconnect only, so it reaches metal1 here
    tap p [expr {$rail1 + 0.2}] [expr {$row_y + 2.75}] 14.2 [expr {$row_y + 3.05}]
    tap p 14.2 [expr {$row_y + 2.75}] 15.0 [expr {$row_y + 3.05}] local
    rect metal1 $rail1 [expr {$row_y + 2.6}] $rail2 [expr {$row_y + 3.2}]
    via via1 [expr {$rail1 + 0.2}] [expr {$row_y + 2.75}] [expr {$rail2 - 0.2}] [expr {$row_y + 3.05}]
}

# always-on gates of the strings: NMOS bars to the vdd spine, PMOS bars to the vss rail
set always_left [tcl::mathfunc::min {*}$always_on]
set always_right [tcl::mathfunc::max {*}$always_on]
rect metal2 [expr {$always_left - 0.1}] [expr {$row_n + $bar_low}] $spine2 [expr {$row_n + $bar_high}]
rect metal2 $rail1 [expr {$row_n - 19.55}] [expr {$always_right + 0.1}] [expr {$row_n - 18.875}]

# the dummy PMOS gates' tap joins the vgn row's upper tap strip in metal1
set strap1 [expr {$spine2 + 4.0}]
set strap2 [expr {$spine2 + 5.5}]
rect metal1 [expr {$row_end + 5.0}] [expr {$row_n + $upper_tap_low}] $strap2 [expr {$row_n + $upper_tap_high}]
rect metal1 $strap1 [expr {$row_n + $upper_tap_low}] $strap2 [expr {$row_p - 19.0}]
label_at vss metal2 $rail1 200.0 $rail2 210.0

# channel: stubs, risers, taps and tracks
proc string_leg {net} {
    global groups
    foreach {leg units arrangement riser_slot} $groups {
        if {$net eq "leg$leg" && $arrangement in {string split_pairs}} {
            return 1
        }
    }
    return 0
}

set extra [dict create]
foreach {leg units arrangement riser_slot} $groups {
    if {$riser_slot ne ""} {
        dict set extra leg$leg [dict get $riser_x $leg]
    }
}
dict set extra vgn $tap_n
dict set extra vgp $tap_p

dict for {net ranges} $terminals {
    foreach range $ranges {
        lassign $range x1 x2
        if {[string match leg* $net] && ![dict exists $extra $net]} {
            # legs 9 and 8 rise straight to both rows
            rect metal4 $x1 $STUB_BOTTOM $x2 [expr {$row_p + $metal4_top}]
        } elseif {$net eq "outp" || $net eq "outn"} {
            rect metal4 $x1 143.4 $x2 148.0
        } else {
            lassign [dict get $track_y $net] y1 y2
            rect metal4 $x1 $STUB_BOTTOM $x2 $y2
        }
    }
}

dict for {net span} $track_y {
    lassign $span y1 y2
    set ranges [dict get $terminals $net]
    if {[dict exists $extra $net]} {
        lappend ranges [dict get $extra $net]
    }
    set xs {}
    foreach range $ranges {lappend xs {*}$range}
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    rect metal3 $x1 $y1 $x2 $y2
    foreach range $ranges {
        lassign $range r1 r2
        set v1 [expr {$y2 - $y1 >= 1.5 ? $y1 + 0.2 : $y1 + 0.05}]
        set v2 [expr {$y2 - $y1 >= 1.5 ? $y2 - 0.2 : $y2 - 0.05}]
        via via3 [expr {$r1 + 0.2}] $v1 [expr {$r2 - 0.2}] $v2
    }
    if {[dict exists $extra $net]} {
        lassign [dict get $extra $net] r1 r2
        set riser_top [expr {($net eq "vgn" || [string_leg $net] ? $row_n : $row_p) + $metal4_top}]
        rect metal4 $r1 $y1 $r2 $riser_top
    }
}
lassign [dict get $track_y vref] y1 y2
label_at vref metal3 -5.0 $y1 -2.0 $y2

# feedback capacitors beside the array ends, bottom plate on the virtual ground
foreach side {-1 1} top_net {outp outn} bottom_net {vgp vgn} {
    set cx [expr {$side * 482.0}]
    set cy 160.0
    place $capacitor $cx $cy
    # top plates joined in metal4, clear of the bottom plates' via3 strips
    rect metal4 [expr {$cx - 31.6}] [expr {$cy - 30.14}] [expr {$cx - 2.42}] [expr {$cy + 32.6}]
    rect metal4 [expr {$cx + 0.96}] [expr {$cy - 30.14}] [expr {$cx + 30.14}] [expr {$cy + 32.6}]
    rect metal4 [expr {$cx - 31.6}] [expr {$cy + 31.6}] [expr {$cx + 30.14}] [expr {$cy + 32.6}]
    label_at $top_net metal4 [expr {$cx - 20.0}] [expr {$cy + 10.0}] [expr {$cx - 10.0}] [expr {$cy + 20.0}]
    # plates joined on three sides
    rect metal3 [expr {$cx - 33.5}] [expr {$cy - 32.0}] [expr {$cx - 31.96}] [expr {$cy + 30.5}]
    rect metal3 [expr {$cx + 31.96}] [expr {$cy - 32.0}] [expr {$cx + 33.5}] [expr {$cy + 30.5}]
    rect metal3 [expr {$cx - 33.5}] [expr {$cy - 32.0}] [expr {$cx + 33.5}] [expr {$cy - 30.5}]
    # top plate to the feedback unit
    lassign [lindex [dict get $terminals $top_net] 0] x1 x2
    # The left link passes above the bottom plates' via3 tabs; the right one runs
    # under the B stack of its own unit.
    if {$side < 0} {
        rect metal4 $x1 143.4 $x2 [expr {$cy + 32.6}]
        rect metal4 [expr {$cx + 20.0}] [expr {$cy + 31.6}] $x2 [expr {$cy + 32.6}]
    } else {
        rect metal4 $x1 133.0 $x2 148.0
        rect metal4 $x1 133.0 [expr {$cx - 20.0}] 139.0
    }
    # bottom plate up to the virtual-ground track
    lassign [dict get $track_y $bottom_net] y1 y2
    set outer [expr {$cx + $side * 33.5}]
    set inner [expr {$cx + $side * 31.5}]
    rect metal3 [expr {min($outer, $inner)}] [expr {$cy - 32.0}] [expr {max($outer, $inner)}] $y2
    if {$side < 0} {
        rect metal3 $outer $y1 [lindex [dict get $terminals $bottom_net] 0 0] $y2
    } else {
        rect metal3 [lindex [dict get $terminals $bottom_net] 0 1] $y1 $outer $y2
    }
}

# write
select top cell
file mkdir [file dirname $output]
gds write $output
quit -noprompt
