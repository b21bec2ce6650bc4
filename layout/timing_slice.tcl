# ============================================================================
# timing_slice.tcl   Magic layout of the timing slice, bits 0 to 5
# ============================================================================
# Each bit is a column of row pairs: flip-flop with its delay units, delay
# stages, drivers, then switches, isolation cascodes and bleeds. The columns
# share rails and buses. Every row has a channel on each side, where each net
# gets one Metal2 track, reached by a straight Metal1 stub from a contact or
# by the gate's poly. A net that leaves its channel gets one Metal3 riser.
# Lengths are in um.

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir

# ----------------------------------------------------------------------------
# Sizes per bit
# ----------------------------------------------------------------------------
# Each phase has its own delay resistor of unit gates, in series or in
# parallel. Every bit has bit 6's driver. Its first inverter is wp, wn, lp
# and ln. Its last stage falls through wo and rises through wr, then through
# the two ws devices once a slow replica of the first inverter (lslow) has
# fallen. Each gate line carries a dummy gate (gate) and each stage line
# dummy inputs (input_p, input_n), widths per phase.
#                  units  chain     wp   wn   lp   ln    wo   wr   ws   lslow  switch  gate   input_p  input_n
set bit_sizes {
    0 {            4      series    2.0  1.0  1.2  1.35  2.0  0.6  2.0  1.0    1       18.9   0        0    }
    1 {            2      series    2.0  1.0  1.2  1.35  2.0  0.6  2.0  1.0    2       18.6   0        0    }
    2 {            1      series    2.0  1.0  1.2  1.35  2.0  0.6  2.0  1.0    4       18.0   7        3.5  }
    3 {            2      parallel  2.0  1.0  1.2  1.35  2.0  0.6  2.0  1.0    8       16.8   14.4     7.2  }
    4 {            4      parallel  2.0  1.0  1.2  1.35  2.0  0.6  2.0  1.0    16      14.4   18.4     9.2  }
    5 {            8      parallel  2.0  1.0  1.2  1.35  2.0  0.6  2.0  1.0    32      9.6    11.0     5.5  }
}

# Dummy inputs sit at the outer ends of the driver rows and dummy gates in
# the middle. Each keeps its place and its count of fingers, so that a new
# width changes only the finger width. The driver rows keep room for
# fingers up to the reserve.
#                  fingers  length  kind
set dummy_gate    {6        0.4     p}
set dummy_input_p {10       1.2     p}
set dummy_input_n {6        1.35    n}
set dummy_reserve 3.6

# ----------------------------------------------------------------------------
# Leaf devices
# ----------------------------------------------------------------------------
# A strip is one diffusion: width, then node, (length gate node) repeated.
# Nets d and s are the bit's ports. Nets named in one place only stay inside
# their strip. Suffix n marks the phase that drives gn, p the one for gp.

# Re-timing flip-flop, master latch and NMOS-clocked SR slave
#                w     node  length gate  node ...
set retime_ff_p {
    {            0.5   d     0.4  clkb m}
    {            1.0   vdda  0.4  m    mb}
    {            0.3   vdda  0.4  mb   fp    0.4 clk  m}
    {            1.5   q     0.4  qb   vdda  0.4 q    qb}
}
set retime_ff_n {
    {            0.5   d     0.45 clk  m}
    {            0.5   vss   0.45 m    mb}
    {            0.3   m     0.45 clkb fn    0.45 mb  vss}
    {            3.0   q     0.45 clkb s1    0.45 mb  vss  0.45 m r1  0.45 clkb qb}
    {            0.5   q     0.45 qb   vss   0.45 q   qb}
}

# Holding and reset devices of the flip-flop. The 0.15 um devices hold the
# keeper nodes fp and fn and tie the stack nodes s1 and r1 to q and qb. The
# reset devices pull mb (2 um) and qb (1 um) up while rstn is low. They
# stand left of the flip-flop, the tie of s1 nearest to it and that of r1
# next, so that the two stack nodes stay short.
set hold_ff_p {
    {            0.15  fn    1.0  mb   vdda}
    {            2.0   vdda  0.4  rstn mb}
    {            1.0   vdda  0.4  rstn qb}
    {            0.15  qb    1.0  m    r1}
    {            0.15  q     1.0  mb   s1}
}
set hold_ff_n {
    {            0.15  fp    1.0  mb   vss}
}

# Delay unit: always-on PMOS beside an NMOS on vctrl
set unit_p {0.15 1.0  vss}
set unit_n {1.0  0.45 vctrl}

# Delay stages. The n phase bypasses its resistor from q to mn and inverts to
# an, then ln. The p phase inverts qb to ap and bypasses from ap to mp, then
# inverts to lp. The bypass gates of the plain inverters are tied on with
# both ends on one net, so both phases load alike. The 4 um PMOS of each
# inverter is two fingers, so that each strip keeps one width.
set stage_p {
    {            0.6   q     0.4  en   mn}
    {            0.6   an    0.4  vss  an}
    {            0.6   qb    0.4  vss  qb}
    {            0.6   ap    0.4  en   mp}
    {            2.0   an    0.4  mn   vdda  0.4 mn   an}
    {            2.0   ap    0.4  qb   vdda  0.4 qb   ap}
    {            2.0   ln    0.4  an   vdda  0.4 an   ln}
    {            2.0   lp    0.4  mp   vdda  0.4 mp   lp}
}
set stage_n {
    {            0.6   q     0.45 enb  mn}
    {            0.6   an    0.45 vdda an}
    {            0.6   qb    0.45 vdda qb}
    {            0.6   ap    0.45 enb  mp}
    {            2.0   an    0.45 mn   vss   0.45 qb  ap}
    {            2.0   ln    0.45 an   vss   0.45 mp  lp}
}

# Driver of the n phase, sizes from the bit's row. The p phase is its
# mirror image, so that each phase keeps its nets to its own half of the
# rows. Stage line l@, inner node first_@, gate line g@.
set driver_p {
    {            $wp   vdda     $lp     l@       first_@}
    {            0.3   vdda     0.4     l@       slow_@}
    {            $ws   vdda     0.4     first_@  pull_@   0.4  slow_@  g@}
    {            $wr   g@       0.4     first_@  vdda}
}
set driver_n {
    {            $wn   vss      $ln     l@       first_@}
    {            0.15  vss      $lslow  l@       slow_@}
    {            $wo   vss      0.45    first_@  g@}
}

# The 0.15 um PMOS holds pull_@ while both strong pull-up devices are off.
# It stands at the outer end of its phase, and a spacer of its width at the
# outer end of the n row, so that no older strip moves.
set hold_driver {
    {            0.15  pull_@   1.0     vss      vdda}
}

# Switch pair unit and dummies
set switch_w   0.3
set switch_l   0.4
set cascode_w  1.0
set cascode_l  0.4
set bleed_w    0.5
set bleed_l    8.0

# ----------------------------------------------------------------------------
# Drawing rules
# ----------------------------------------------------------------------------
set strip_gap   0.30    ;# diffusion to diffusion in a row
set track_pitch 0.56    ;# Metal2 tracks of a channel
set track_edge  0.45    ;# row edge to the nearest track
set riser_pitch 0.56    ;# Metal3 risers of a column
set column_gap  1.0
set well_margin 0.62    ;# NWell around thick-oxide P+ diffusion
set rail_half   0.25

# ----------------------------------------------------------------------------
# Primitives
# ----------------------------------------------------------------------------
set drawing 0
set inward  0

proc grid {v} { return [expr {int(round($v * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    if {!$::drawing} return
    box values [grid [expr {min($x1,$x2)}]] [grid [expr {min($y1,$y2)}]] \
               [grid [expr {max($x1,$x2)}]] [grid [expr {max($y1,$y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]
}

proc via1 {x y} {
    square m1 $x $y 0.15
    square m2 $x $y 0.15
    square via1 $x $y 0.10
}

proc via2 {x y} {
    square m2 $x $y 0.15
    square m3 $x $y 0.15
    square via2 $x $y 0.10
}

proc layers {kind} {
    return [expr {$kind eq "p" ? {hvpdiff hvpdc} : {hvndiff hvndc}}]
}

# ----------------------------------------------------------------------------
# Strip of fingers
# ----------------------------------------------------------------------------
# Draws one diffusion from x along the axis y, with a contact on every node.
# A width under 0.3 um gets dog-bone pads at its contacts. Returns the right
# edge and the pins: {node net x} and {gate net x length}.
proc strip {kind x y spec} {
    lassign [layers $kind] diff cont
    set w     [lindex $spec 0]
    set items [lrange $spec 1 end]
    set dog   [expr {$w < 0.3}]
    set gc    [expr {$::inward ? 0.30 : ($dog ? 0.22 : 0.19)}]
    set ch    [expr {$dog ? 0.08 : $w / 2.0 - 0.07}]
    set mh    [expr {max($ch + 0.05, 0.16)}]
    set hw    [expr {$w / 2.0}]
    set ext   [expr {$hw + 0.18}]

    set cx [expr {$x + 0.15}]
    set nodes [list $cx]
    set pins  [list [list node [lindex $items 0] $cx]]
    foreach {l gate node} [lrange $items 1 end] {
        set gl [expr {$cx + $gc}]
        rect poly $gl [expr {$y - $ext}] [expr {$gl + $l}] [expr {$y + $ext}]
        lappend pins [list gate $gate [expr {$gl + $l / 2.0}] $l [expr {max($hw, 0.15)}]]
        set cx [expr {$gl + $l + $gc}]
        lappend nodes $cx
        lappend pins [list node $node $cx]
    }
    set x2 [expr {$cx + 0.15}]

    rect $diff $x [expr {$y - $hw}] $x2 [expr {$y + $hw}]
    foreach cx $nodes {
        if {$dog} { square $diff $cx $y 0.15 }
        rect $cont [expr {$cx - 0.08}] [expr {$y - $ch}] [expr {$cx + 0.08}] [expr {$y + $ch}]
        rect m1    [expr {$cx - 0.15}] [expr {$y - $mh}] [expr {$cx + 0.15}] [expr {$y + $mh}]
    }
    return [list $x2 $pins]
}

# Half height of a row of strips
proc row_half {strips} {
    set h 0.15
    foreach s $strips {
        if {[lindex $s 0] eq "spacer"} continue
        set h [expr {max($h, [lindex [bare $s] 0] / 2.0)}]
    }
    return $h
}

# A held strip carries the word hold before its spec. Its pins move no
# riser of an older net.
proc held {strips} {
    return [lmap s $strips {linsert $s 0 hold}]
}

proc bare {spec} {
    return [expr {[lindex $spec 0] eq "hold" ? [lrange $spec 1 end] : $spec}]
}

# Places strips left to right from x; returns the right edge and all pins.
# Records the pins of held strips.
proc row {kind x y strips} {
    set pins {}
    foreach s $strips {
        if {[lindex $s 0] eq "spacer"} {
            set x [expr {$x + [lindex $s 1] + $::strip_gap}]
            continue
        }
        lassign [strip $kind $x $y [bare $s]] x2 found
        if {[lindex $s 0] eq "hold"} {
            foreach p $found { set ::held_at([lindex $p 1],[lindex $p 2]) 1 }
        }
        set pins [concat $pins $found]
        set x [expr {$x2 + $::strip_gap}]
    }
    return [list [expr {$x - $::strip_gap}] $pins]
}

# ----------------------------------------------------------------------------
# Channels
# ----------------------------------------------------------------------------
# Nets of one side of a row: node pins on the diffusion side, gate pins on
# the gate side. An inward row takes its node pins to the gate side too, all
# but the supplies, so that the nets of a row pair meet between the rows. A
# pin on the net of an adjacent rail runs straight to it.
proc takes {what net side inward} {
    if {$side eq "diff"} { return [expr {$what eq "node" && !$inward}] }
    return [expr {$what eq "gate" || ($inward && $net ni {vdda vss})}]
}

# The nets that span least get the tracks nearest the row, so that the
# longest stubs belong to the few nets that cross the row. Where both gate
# lines share a channel with vdda, vdda moves between them, so that it
# shields the two lines, which switch in opposite directions. Where X and Y
# share a channel, xp takes the nearest track and xn the farthest, so that
# the two nodes stay short and apart. The held nets, and the nets that reach
# only held strips in the channel, take the farthest tracks, and a span
# leaves out the pins of held strips, so that the other nets keep the tracks
# they had without them. Returns the signal nets and the held nets.
proc channel_nets {pins side rail inward} {
    set nets {}
    foreach p $pins {
        lassign $p what net x
        if {![takes $what $net $side $inward] || $net eq $rail} continue
        if {[in_row $what $net $side]} continue
        if {[dict get $::pin_count $net] < 2 && $net ni $::outer_nets} continue
        if {$net ni $nets} {
            lappend nets $net
            set lo($net) 1e9
            set hi($net) -1e9
        }
        if {[info exists ::held_at($net,$x)] && $net ni $::held_nets} continue
        set lo($net) [expr {min($lo($net), $x)}]
        set hi($net) [expr {max($hi($net), $x)}]
    }
    set spans {}
    set held {}
    foreach net $nets {
        if {$net in $::held_nets || $hi($net) < $lo($net)} {
            lappend held $net
        } else {
            lappend spans [list $net [expr {$hi($net) - $lo($net)}]]
        }
    }
    set order [lmap item [lsort -real -index 1 $spans] {lindex $item 0}]
    if {"xp" in $order} {
        set order [concat xp [lsearch -all -inline -not -regexp $order {^x[pn]$}] xn]
    }
    if {[llength [lsearch -all -inline -regexp $order {^(gn|gp|vdda)$}]] == 3} {
        set order [lsearch -all -inline -not -exact $order vdda]
        set first [lindex [lsort -integer [list [lsearch $order gn] [lsearch $order gp]]] 0]
        set order [linsert $order [expr {$first + 1}] vdda]
    }
    return [list $order $held]
}

# Draws the stubs, poly and tracks of one channel. edge is the row edge and
# dir points away from the row. Records each track as a landing. One track
# is left empty before each held net, so that the held nets load no signal
# track and each other little. Held nets of an NMOS row land across the row
# instead, and the stack nodes drop to that line from the PMOS row. Returns
# the count of tracks.
proc channel {pins side rail rail_y edge dir axis inward} {
    lassign [channel_nets $pins $side $rail $inward] signal held
    set nets [concat $signal $held]
    set i 0
    foreach net $nets {
        if {$net in $held && $i > 0} { incr i }
        set y($net) [expr {$edge + $dir * ($::track_edge + $i * $::track_pitch)}]
        set lo($net) 1e9
        set hi($net) -1e9
        set own($net) {}
        incr i
    }
    set across {}
    set dropped {}
    foreach p $pins {
        lassign $p what net x l half
        if {[drops $what $net $side]} {
            set yd [expr {$::Y(ff.n) + [dict get $::row_nets $net]}]
            rect m1 [expr {$x - 0.15}] $yd [expr {$x + 0.15}] $axis
            via1 $x $yd
            lappend ::drop_at($net) $x
            lappend dropped $net
            continue
        }
        if {$net eq $rail && $what eq "node" && $side eq "diff"} {
            rect m1 [expr {$x - 0.15}] $axis [expr {$x + 0.15}] $rail_y
            continue
        }
        if {[in_row $what $net $side]} {
            via1 $x [expr {$axis + [dict get $::row_nets $net]}]
            if {$net ni $across} {
                lappend across $net
                set lo($net) $x
                set hi($net) $x
            }
            set lo($net) [expr {min($lo($net), $x)}]
            set hi($net) [expr {max($hi($net), $x)}]
            continue
        }
        if {![takes $what $net $side $inward]} continue
        if {$net eq $rail && $what eq "node"} {
            rect m1 [expr {$x - 0.15}] $axis [expr {$x + 0.15}] $rail_y
            continue
        }
        if {![info exists y($net)]} continue
        set yt $y($net)
        if {$what eq "node"} {
            rect m1 [expr {$x - 0.15}] $axis [expr {$x + 0.15}] $yt
        } elseif {$l >= 1.0} {
            # Contact a long gate beside its diffusion and go on in Metal1,
            # since its wide poly over field would load the net several times
            # more than a Metal1 stub.
            set yc [expr {$axis + $dir * ($half + 0.25)}]
            rect poly [expr {$x - $l / 2.0}] $axis [expr {$x + $l / 2.0}] [expr {$yc + $dir * 0.15}]
            square pc $x $yc 0.08
            rect m1 [expr {$x - 0.15}] [expr {$yc - $dir * 0.15}] [expr {$x + 0.15}] $yt
        } else {
            rect poly [expr {$x - $l / 2.0}] $axis [expr {$x + $l / 2.0}] $yt
            square poly $x $yt 0.15
            square pc   $x $yt 0.08
        }
        via1 $x $yt
        set lo($net) [expr {min($lo($net), $x)}]
        set hi($net) [expr {max($hi($net), $x)}]
        if {$net in $::held_nets || ![info exists ::held_at($net,$x)]} { lappend own($net) $x }
    }
    foreach net $nets {
        if {$net in $dropped} continue
        set centre none
        if {[llength $own($net)]} {
            set centre [expr {([tcl::mathfunc::min {*}$own($net)] + [tcl::mathfunc::max {*}$own($net)]) / 2.0}]
        }
        land $net $y($net) $lo($net) $hi($net) $centre
    }
    foreach net $across {
        foreach x [expr {[info exists ::drop_at($net)] ? $::drop_at($net) : {}}] {
            set lo($net) [expr {min($lo($net), $x)}]
            set hi($net) [expr {max($hi($net), $x)}]
        }
        land $net [expr {$axis + [dict get $::row_nets $net]}] $lo($net) $hi($net)
    }
    return $i
}

# Held nets of an NMOS row that land on Metal2 across the row itself
proc in_row {what net side} {
    return [expr {$::row_kind eq "n" && $side eq "diff" && $what eq "node" \
                  && [dict exists $::row_nets $net]}]
}

# Stack nodes of the PMOS flip-flop row that drop in Metal1 to their lines
# across the n row
proc drops {what net side} {
    return [expr {$::row_kind eq "p" && $side eq "diff" && $what eq "node" \
                  && $net in $::drop_nets}]
}

# Height that a channel of n tracks takes
proc channel_height {n} {
    return [expr {$n == 0 ? 0.5 : 2 * $::track_edge + ($n - 1) * $::track_pitch}]
}

# ----------------------------------------------------------------------------
# Risers
# ----------------------------------------------------------------------------
# A landing is a Metal2 piece {net y x1 x2 centre}, a rail {net y rail rail},
# a bus {net y bus bus} or the slice's edge {net y edge edge}. The centre of
# a piece leaves out the pins of held strips, or is none where it has no
# other pins.
proc land {net y x1 x2 {centre {}}} {
    if {$centre eq ""} { set centre [expr {[string is double $x1] ? ($x1 + $x2) / 2.0 : "none"}] }
    lappend ::landings [list $net $y $x1 $x2 $centre]
}

# Metal2 from x1 to x2, at least long enough for the minimum area
proc track {y x1 x2} {
    set grow [expr {max(0.0, (0.5 - ($x2 - $x1)) / 2.0)}]
    rect m2 [expr {$x1 - 0.15 - $grow}] [expr {$y - 0.15}] [expr {$x2 + 0.15 + $grow}] [expr {$y + 0.15}]
}

# Each net's riser goes to the free Metal3 column nearest the middle of its
# pins, so that its tracks stay short. The risers of X and Y go first and
# keep the columns beside them free, since every fF on those nodes slows
# their settling through the bleeds. The held nets go last, each with a free
# column on either side, so that they neither move nor load the signal
# risers, and may use the columns over the held strips left of x0. Returns
# {net x lo hi} for each riser.
proc risers {x0 indent} {
    set order {}
    foreach l $::landings {
        set net [lindex $l 0]
        if {$net ni $order} { lappend order $net }
        lappend at($net) $l
    }
    set order [concat [lsearch -all -inline -regexp $order {^x[pn]$}] \
                      [lsearch -all -inline -not -regexp $order {^x[pn]$}]]
    set order [concat [lmap net $order {expr {$net in $::held_nets ? [continue] : $net}}] \
                      [lmap net $order {expr {$net in $::held_nets ? $net : [continue]}}]]
    set base [expr {$x0 + 0.5}]
    set placed {}
    set ::riser_end $base
    foreach net $order {
        if {[llength $at($net)] < 2} {
            lassign [lindex $at($net) 0] - y x1 x2
            if {[string is double $x1]} { track $y $x1 $x2 }
            continue
        }
        set lo 1e9
        set hi -1e9
        set sum 0.0
        set count 0
        foreach l $at($net) {
            lassign $l - y x1 x2 centre
            set lo [expr {min($lo, $y)}]
            set hi [expr {max($hi, $y)}]
            if {$centre ne "none"} {
                set sum [expr {$sum + $centre}]
                incr count
            }
        }
        set want [expr {$count ? round(($sum / $count - $base) / $::riser_pitch) : 0}]
        if {$net in $::held_nets} {
            set column [free_column $want $lo $hi 1 [expr {-int($indent / $::riser_pitch)}]]
        } else {
            set column [free_column $want $lo $hi]
        }
        if {$net in {xp xn}} {
            foreach i [list [expr {$column - 1}] [expr {$column + 1}]] {
                lappend ::column_use($i) [list [expr {$lo - 0.6}] [expr {$hi + 0.6}]]
            }
        }
        set x [expr {$base + $column * $::riser_pitch}]
        foreach l $at($net) {
            lassign $l - y x1 x2
            switch $x1 {
                edge {}
                bus  { via2 $x $y }
                rail {
                    via1 $x $y
                    rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
                    via2 $x $y
                }
                default {
                    track $y [expr {min($x1, $x)}] [expr {max($x2, $x)}]
                    via2 $x $y
                }
            }
        }
        rect m3 [expr {$x - 0.15}] [expr {$lo - 0.15}] [expr {$x + 0.15}] [expr {$hi + 0.15}]
        lappend placed $net $x $lo $hi
        set ::riser_end [expr {max($::riser_end, $x + 0.5)}]
    }
    return $placed
}

# Nearest column to want whose Metal3 is free from lo to hi, then taken.
# With guard set, the columns beside it must be free as well. Columns below
# least are not used.
proc free_column {want lo hi {guard 0} {least 0}} {
    set lo [expr {$lo - 0.6}]
    set hi [expr {$hi + 0.6}]
    for {set step 0} {1} {incr step} {
        foreach i [list [expr {$want + $step}] [expr {$want - $step}]] {
            if {$i < $least} continue
            set free 1
            for {set j [expr {$i - $guard}]} {$j <= $i + $guard} {incr j} {
                foreach span [expr {[info exists ::column_use($j)] ? $::column_use($j) : {}}] {
                    lassign $span a b
                    if {$a < $hi && $lo < $b} { set free 0; break }
                }
            }
            if {$free} {
                lappend ::column_use($i) [list $lo $hi]
                return $i
            }
        }
    }
}

# ----------------------------------------------------------------------------
# Strips of each bit
# ----------------------------------------------------------------------------
proc dummy {kind w l} {
    set rail [expr {$kind eq "p" ? "vdda" : "vss"}]
    return [list $w $rail $l $rail $rail]
}

# Delay resistor of one phase, its units in a row
proc delay_strip {kind units chain from to tag} {
    lassign [expr {$kind eq "p" ? $::unit_p : $::unit_n}] w l gate
    set spec [list $w $from]
    for {set i 1} {$i <= $units} {incr i} {
        if {$chain eq "parallel"} {
            set node [expr {$i % 2 ? $to : $from}]
        } else {
            set node [expr {$i == $units ? $to : "chain_$tag$i"}]
        }
        lappend spec $l $gate $node
    }
    return $spec
}

# Strips with the bit's driver sizes and the phase put in
proc sized {strips sizes phase} {
    dict with sizes {}
    set out {}
    foreach s $strips { lappend out [string map [list @ $phase] [subst $s]] }
    return $out
}

# A strip drawn right to left
proc mirror {spec} {
    if {[lindex $spec 0] eq "hold"} { return [linsert [mirror [lrange $spec 1 end]] 0 hold] }
    set items [lrange $spec 1 end]
    set out [list [lindex $spec 0] [lindex $items end]]
    for {set i [expr {[llength $items] - 3}]} {$i >= 1} {incr i -3} {
        lappend out [lindex $items $i] [lindex $items [expr {$i + 1}]] [lindex $items [expr {$i - 1}]]
    }
    return $out
}

# Row of both phases, the n phase from the left and the p phase mirrored so
# that it ends at span. A spacer fills the middle.
proc phases {kind half_n half_p span} {
    lassign [measure $kind $half_n] width_n
    lassign [measure $kind $half_p] width_p
    set gap [expr {$span - $width_n - $width_p - 2 * $::strip_gap}]
    return [concat $half_n [list [list spacer $gap]] [lreverse [lmap s $half_p {mirror $s}]]]
}

# Width of a row of strips, drawing nothing
proc measure {kind strips {inward 1}} {
    lassign [list $::drawing $::inward] drawing saved
    lassign [list 0 $inward] ::drawing ::inward
    lassign [row $kind 0 0 $strips] width
    lassign [list $drawing $saved] ::drawing ::inward
    return $width
}

# Switches of one bit on one diffusion, gates in the order gp gn gn gp
proc switch_strip {units} {
    set spec [list $::switch_w xp]
    for {set i 1} {$i <= 2 * $units} {incr i} {
        set gate [expr {$i % 4 < 2 ? "gp" : "gn"}]
        set node [expr {$i % 2 ? "s" : ($i % 4 ? "xn" : "xp")}]
        lappend spec $::switch_l $gate $node
    }
    return $spec
}

proc cascode_strip {side fingers} {
    set spec [list $::cascode_w x$side]
    for {set i 1} {$i <= $fingers} {incr i} {
        lappend spec $::cascode_l viso [expr {$i % 2 ? "out$side" : "x$side"}]
    }
    return $spec
}

# Dummy of one kind, its fingers on the gate net and every node on the rail.
# The finger width is rounded to 10 nm, so that its half stays on the
# drawing grid. A dummy of no width leaves its place empty, so that the
# driver stays where the other bits have it.
proc dummy_strip {form width gate} {
    lassign $form fingers l kind
    set rail [expr {$kind eq "p" ? "vdda" : "vss"}]
    set w    [expr {max(0.3, round(100.0 * $width / $fingers) / 100.0)}]
    set spec [list $w $rail]
    for {set i 0} {$i < $fingers} {incr i} { lappend spec $l $gate $rail }
    if {$width <= 0} { return [list [list spacer [measure $kind [list $spec]]]] }
    return [list $spec]
}

proc bit_rows {k} {
    lassign [dict get $::bit_sizes $k] units chain wp wn lp ln wo wr ws lslow sw \
                                        gate input_p input_n
    set sizes [dict create wp $wp wn $wn lp $lp ln $ln wo $wo wr $wr ws $ws lslow $lslow]
    set ends_p [dummy p {*}[lrange $::unit_p 0 1]]
    set ends_n [dummy n {*}[lrange $::unit_n 0 1]]
    set delay_p [list $ends_p [delay_strip p $units $chain q mn n] \
                              [delay_strip p $units $chain ap mp p] $ends_p]
    set delay_n [list $ends_n [delay_strip n $units $chain q mn n] \
                              [delay_strip n $units $chain ap mp p] $ends_n]
    foreach phase {n p} {
        lappend drive_p [concat [held [sized $::hold_driver $sizes $phase]] \
                                [dummy_strip $::dummy_input_p $input_p l$phase] \
                                [sized $::driver_p $sizes $phase] \
                                [dummy_strip $::dummy_gate $gate g$phase]]
        lappend drive_n [concat [list [list spacer [measure p [held [sized $::hold_driver $sizes $phase]]]]] \
                                [dummy_strip $::dummy_input_n $input_n l$phase] \
                                [sized $::driver_n $sizes $phase]]
    }
    set span [expr {2 * max([measure p [lindex $drive_p 0]], [measure n [lindex $drive_n 0]]) + $::strip_gap}]
    # Each row ends in its lead, the width of the held strips before its older
    # strips. The switch and cascode rows take the drivers' lead, since they
    # sit centred under them.
    set lead_ff_p  [expr {[measure p [held $::hold_ff_p] 0] + $::strip_gap}]
    set lead_ff_n  [expr {[measure n [held $::hold_ff_n] 0] + $::strip_gap}]
    set lead_drive [expr {[measure p [held [sized $::hold_driver $sizes n]]] + $::strip_gap}]
    set cascodes [expr {$sw == 1
        ? [list [cascode_strip p 1] [cascode_strip n 1]]
        : [list [cascode_strip p [expr {$sw / 2}]] [cascode_strip n $sw] [cascode_strip p [expr {$sw / 2}]]]}]
    return [dict create \
        ff.p  [list p [concat [held $::hold_ff_p] $::retime_ff_p $delay_p] $lead_ff_p] \
        ff.n  [list n [concat [held $::hold_ff_n] $::retime_ff_n $delay_n] $lead_ff_n] \
        stage.n [list n $::stage_n 0] \
        stage.p [list p $::stage_p 0] \
        drive.p [list p [phases p {*}$drive_p $span] $lead_drive] \
        drive.n [list n [phases n {*}$drive_n $span] $lead_drive] \
        sw    [list p [list [dummy p $::switch_w $::switch_l] [switch_strip $sw] \
                            [dummy p $::switch_w $::switch_l]] $lead_drive] \
        ca    [list p [list [dummy p $::cascode_w $::cascode_l] {*}$cascodes \
                            [dummy p $::cascode_w $::cascode_l]] $lead_drive]]
}

# ----------------------------------------------------------------------------
# Bleeds
# ----------------------------------------------------------------------------
# Each bleed strip stands upright with its node X on top and vdda below,
# under one poly bar on vbp. The block sits under the switches, the strips
# of xp in its left half and those of xn in its right half, so that the
# tracks of X and Y stay short and do not run side by side. The xp track is
# level with the top contacts and the xn track one pitch higher, so that a
# riser may cross the other half. The end strips are dummies tied to vbp.
# Returns the right edge.
proc bleed_block {centre left top units} {
    set pitch 0.80
    set w     $::bleed_w
    set l     $::bleed_l
    set yn [expr {$top - 0.45}]
    set yt [expr {$yn - $::track_pitch}]
    set yb [expr {$yt - 2 * 0.19 - $l}]
    set yc [expr {$yt - 0.19 - $l / 2.0}]
    set rail_y [expr {$yb - 0.45 - 0.5}]
    set strips [expr {2 * $units + 2}]
    set first [expr {max($left + 0.9, $centre - ($strips * $pitch - $pitch + $w) / 2.0)}]
    set last  [expr {$first + ($strips - 1) * $pitch}]

    rect poly [expr {$first - 0.52}] [expr {$yc - $l / 2.0}] [expr {$last + $w + 0.52}] [expr {$yc + $l / 2.0}]
    foreach xc [list [expr {$first - 0.37}] [expr {$last + $w + 0.37}]] {
        square pc $xc $yc 0.08
        square m1 $xc $yc 0.15
    }
    rect m1 [expr {$first - 0.37}] [expr {$yc - 0.15}] [expr {$first + 0.2}] [expr {$yc + 0.15}]
    rect m1 [expr {$last + $w - 0.2}] [expr {$yc - 0.15}] [expr {$last + $w + 0.37}] [expr {$yc + 0.15}]

    foreach net {xp xn} {
        set lo($net) 1e9
        set hi($net) -1e9
    }
    for {set i 0} {$i < $strips} {incr i} {
        set xs [expr {$first + $i * $pitch}]
        set xc [expr {$xs + $w / 2.0}]
        rect hvpdiff $xs [expr {$yb - 0.15}] [expr {$xs + $w}] [expr {$yt + 0.15}]
        foreach y [list $yt $yb] {
            rect hvpdc [expr {$xs + 0.07}] [expr {$y - 0.08}] [expr {$xs + $w - 0.07}] [expr {$y + 0.08}]
            rect m1    [expr {$xs + 0.02}] [expr {$y - 0.13}] [expr {$xs + $w - 0.02}] [expr {$y + 0.13}]
        }
        if {$i == 0 || $i == $strips - 1} {
            rect m1 [expr {$xs + 0.02}] [expr {$yb - 0.13}] [expr {$xs + $w - 0.02}] [expr {$yt + 0.13}]
            continue
        }
        rect m1 [expr {$xc - 0.15}] $rail_y [expr {$xc + 0.15}] $yb
        set net [expr {$i <= $units ? "xp" : "xn"}]
        set y   [expr {$net eq "xp" ? $yt : $yn}]
        rect m1 [expr {$xc - 0.15}] $yt [expr {$xc + 0.15}] $y
        via1 $xc $y
        set lo($net) [expr {min($lo($net), $xc)}]
        set hi($net) [expr {max($hi($net), $xc)}]
        set at($net) $y
    }
    foreach net {xp xn} {
        land $net $at($net) $lo($net) $hi($net)
    }
    set xv [expr {$first - 0.37}]
    via1 $xv $yc
    land vbp $yc $xv $xv
    return [expr {$last + $w + 0.9}]
}

proc bleed_height {} {
    return [expr {$::bleed_l + 2 * 0.19 + 0.9 + $::track_pitch}]
}

# ----------------------------------------------------------------------------
# Column of one bit
# ----------------------------------------------------------------------------
# Rows, their channels and rails, from the top. A channel names its row, its
# side, the direction away from the row and the net of the rail beyond it.
set stack {
    {rail    vdda  top}
    {channel ff.p  diff  1 vdda}
    {row     ff.p}
    {channel ff.p  gate -1 {}}
    {channel ff.n  gate  1 {}}
    {row     ff.n}
    {channel ff.n  diff -1 vss}
    {rail    vss   ground}
    {channel stage.n diff  1 vss}
    {row     stage.n}
    {channel stage.n gate -1 {}}
    {channel stage.p gate  1 {}}
    {row     stage.p}
    {channel stage.p diff -1 vdda}
    {rail    vdda  upper}
    {channel drive.p diff  1 vdda}
    {row     drive.p}
    {channel drive.p gate -1 {}}
    {channel drive.n gate  1 {}}
    {row     drive.n}
    {channel drive.n diff -1 vss}
    {rail    vss   lower}
    {gap     1.0}
    {rail    vdda  middle}
    {channel sw    diff  1 vdda}
    {row     sw}
    {channel sw    gate -1 {}}
    {channel ca    gate  1 {}}
    {row     ca}
    {channel ca    diff -1 {}}
    {bleed}
    {rail    vdda  bottom}
}
set top_buses    {clk clkb rstn en enb vctrl}
set bottom_buses {outp outn viso vbp}
set outer_nets   [concat $top_buses $bottom_buses d s]
# Nets of the holding and reset devices
set held_nets    {rstn s1 r1 fp fn pull_n pull_p}
# The stack nodes s1 and r1 and the keeper node fp reach the n flip-flop row
# on Metal2 across the row, at these offsets from its axis, instead of on
# channel tracks, since every track there lengthens the risers of q and qb,
# which run side by side in bit 5.
set row_nets     {s1 1.12 r1 -1.12 fp 0.0}
# The stack nodes s1 and r1 drop from their holding devices straight down in
# Metal1, across the gate channels, to those lines, and take no riser, since
# their wire now loads q and qb. Their tracks above the p row stay empty, so
# that no older track or row moves.
set drop_nets    {s1 r1}
set inward_rows  {stage.n stage.p drive.p drive.n}
set centred_rows {sw ca}
# The switch and cascode rows sit centred under the two drivers, so that the
# gate lines of both phases reach them alike.

# Draws bit k from x0 and returns its width. With drawing off it only
# measures the row heights, the tracks of each channel and the width. Each
# row starts left of the base by its lead, so that the older strips of every
# row keep their places from the base and the risers their columns.
proc bit {k x0} {
    global Y need
    set units [lindex [dict get $::bit_sizes $k] 10]
    set ::landings {}
    array unset ::column_use
    set width 0

    set rows [bit_rows $k]
    set drive [expr {max([measure {*}[lrange [dict get $rows drive.p] 0 1]], \
                         [measure {*}[lrange [dict get $rows drive.n] 0 1]])}]
    set indent [tcl::mathfunc::max {*}[lmap row [dict values $rows] {lindex $row 2}]]
    array unset ::held_at
    array unset ::drop_at
    dict for {name row} $rows {
        lassign $row kind strips lead
        set ::inward [expr {$name in $::inward_rows}]
        set shift 0.0
        if {$name in $::centred_rows} {
            set shift [expr {max(0.0, round(100.0 * ($drive - [measure $kind $strips 0]) / 2.0) / 100.0)}]
        }
        set start [expr {$x0 + 0.5 + $indent - $lead + $shift}]
        lassign [row $kind $start $Y($name) $strips] x2 pins($name)
        if {$name eq "sw"} { set centre [expr {($start + $x2) / 2.0}] }
        set width [expr {max($width, $x2 - $x0 + 0.5)}]
        set half [row_half $strips]
        if {$name in {drive.p drive.n}} { set half [expr {max($half, $::dummy_reserve / 2.0)}] }
        set need(half,$name) [expr {max($need(half,$name), $half)}]
    }
    set ::pin_count [dict create]
    foreach name [array names pins] {
        foreach p $pins($name) { dict incr ::pin_count [lindex $p 1] }
    }

    foreach item $::stack {
        lassign $item what name side dir rail
        switch $what {
            rail {
                land $name $Y(rail,$side) rail rail
            }
            channel {
                set edge   [expr {$Y($name) + $dir * $Y(half,$name)}]
                set rail_y [expr {$edge + $dir * ($Y(height,$name,$side) + 0.5)}]
                set ::row_kind [lindex [dict get $rows $name] 0]
                set n [channel $pins($name) $side $rail $rail_y $edge $dir $Y($name) \
                               [expr {$name in $::inward_rows}]]
                set need(tracks,$name,$side) [expr {max($need(tracks,$name,$side), $n)}]
            }
            bleed {
                set x2 [bleed_block $centre [expr {$x0 + $indent}] $Y(bleed) $units]
                set width [expr {max($width, $x2 - $x0)}]
            }
        }
    }

    foreach net [concat $::top_buses $::bottom_buses] {
        land $net $Y(bus,$net) bus bus
    }
    land d $Y(top) edge edge
    land s $Y(bottom) edge edge

    set placed [risers [expr {$x0 + $indent}] $indent]
    set width [expr {max($width, $::riser_end - $x0)}]
    foreach {net x lo hi} $placed {
        if {$net eq "d"} { label_at d$k m3 $x $hi }
        if {$net eq "s"} { label_at s$k m3 $x $lo }
    }
    return $width
}

proc label_at {text layer x y} {
    if {!$::drawing} return
    box values [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    label $text c $layer
    port make
}

# ----------------------------------------------------------------------------
# Heights from the top edge down
# ----------------------------------------------------------------------------
proc place_stack {} {
    global Y need
    set y 0.0
    set Y(top) $y
    foreach net $::top_buses {
        set y [expr {$y - 0.7}]
        set Y(bus,$net) $y
    }
    set y [expr {$y - 0.5}]
    foreach item $::stack {
        lassign $item what name side
        switch $what {
            rail {
                set Y(rail,$side) [expr {$y - 0.5}]
                set y [expr {$y - 1.0}]
            }
            channel {
                set Y(height,$name,$side) [channel_height $need(tracks,$name,$side)]
                set y [expr {$y - $Y(height,$name,$side)}]
            }
            row {
                set Y(half,$name) $need(half,$name)
                set Y($name) [expr {$y - $Y(half,$name)}]
                set y [expr {$y - 2 * $Y(half,$name)}]
            }
            bleed {
                set Y(bleed) $y
                set y [expr {$y - [bleed_height]}]
            }
            gap {
                set y [expr {$y - $name}]
            }
        }
    }
    set y [expr {$y - 0.5}]
    foreach net $::bottom_buses {
        set y [expr {$y - 0.7}]
        set Y(bus,$net) $y
    }
    set Y(bottom) [expr {$y - 0.7}]
}

# ----------------------------------------------------------------------------
# Slice
# ----------------------------------------------------------------------------
# The first pass measures, the second draws.
foreach item $stack {
    lassign $item what name side
    if {$what eq "row"}     { set need(half,$name) 0.15 }
    if {$what eq "channel"} { set need(tracks,$name,$side) 0 }
}
foreach item $stack {
    lassign $item what name side
    set Y(rail,$side) 0
    set Y($name) 0
    set Y(half,$name) 0
    set Y(height,$name,$side) 0
}
foreach net [concat $top_buses $bottom_buses] { set Y(bus,$net) 0 }
set Y(bleed)  0
set Y(top)    0
set Y(bottom) 0

set x [expr {1.5}]
foreach {k sizes} $bit_sizes {
    set column($k) $x
    set width($k) [bit $k 0]
    set x [expr {$x + $width($k) + $column_gap}]
}
set right [expr {$x - $column_gap + 1.5}]
place_stack

drc off
load timing_slice
units internal
set drawing 1
foreach {k sizes} $bit_sizes { bit $k $column($k) }

# Rails, wells and buses across the slice
foreach item $stack {
    lassign $item what net side
    if {$what ne "rail"} continue
    set y $Y(rail,$side)
    lassign [expr {$net eq "vss" ? {hvpsd hvpsc} : {hvnsd hvnsc}}] diff cont
    rect $diff 0.7 [expr {$y - $rail_half}] [expr {$right - 0.7}] [expr {$y + $rail_half}]
    rect $cont 0.8 [expr {$y - 0.08}] [expr {$right - 0.8}] [expr {$y + 0.08}]
    rect m1    0.7 [expr {$y - $rail_half}] [expr {$right - 0.7}] [expr {$y + $rail_half}]
}
set well_top [expr {$Y(rail,top) + $rail_half + $well_margin}]
rect nwell 0 $well_top $right [expr {$Y(ff.p) - $Y(half,ff.p) - $well_margin}]
rect nwell 0 [expr {$Y(stage.p) + $Y(half,stage.p) + $well_margin}] \
         $right [expr {$Y(drive.p) - $Y(half,drive.p) - $well_margin}]
rect nwell 0 [expr {$Y(rail,middle) + $rail_half + $well_margin}] \
         $right [expr {$Y(rail,bottom) - $rail_half - $well_margin}]
foreach net [concat $top_buses $bottom_buses] {
    rect m2 0.7 [expr {$Y(bus,$net) - 0.15}] [expr {$right - 0.7}] [expr {$Y(bus,$net) + 0.15}]
    label_at $net m2 1.0 $Y(bus,$net)
}
label_at vdda m1 1.0 $Y(rail,top)
label_at vss  m1 1.0 $Y(rail,ground)

select top cell
set size [box size]
cd $out_dir
save timing_slice
gds write timing_slice
puts "SIZE $size"
quit -noprompt
