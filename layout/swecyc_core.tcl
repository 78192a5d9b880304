# pfet row over an m2 channel over the nfet row, OTA axis at x = 0, capacitor
# array and every port on the west side, towards swecyc_switches; each device
# terminal reaches the m2 track of its net by one m3 stub

drc off
load swecyc_core
select top cell
erase *
snap internal

proc u {v} { return [format %.3fum [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

# contacts with their metal overlaps
array set below {via1 metal1 via2 metal2 via3 metal3}
array set above {via1 metal2 via2 metal3 via3 metal4}
array set cut {via1 0.13 via2 0.15 via3 0.16}
proc via {layers x y} {
    global below above cut
    foreach layer $layers {
        set h $cut($layer)
        set e [expr {$layer eq "via1" ? 0.2 : $layer eq "via3" ? 0.35 : $h + 0.05}]
        set f [expr {$layer eq "via1" ? $h : $h + 0.05}]
        rect $below($layer) [expr {$x - $h}] [expr {$y - $e}] [expr {$x + $h}] [expr {$y + $e}]
        if {$layer eq "via3"} { set e $f }
        rect $above($layer) [expr {$x - $e}] [expr {$y - $f}] [expr {$x + $e}] [expr {$y + $f}]
        rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

# generated cell, origin at x y; its bounding box is not centred on the origin
proc place {name device x y params} {
    box 0 0 0 0
    eval magic::gencell sky130::$device $name $params
    load [instance list celldef $name]
    select top cell
    set b [box values]
    load swecyc_core
    select cell $name
    move to [u [expr {$x + [lindex $b 0] / 200.0}]] [u [expr {$y + [lindex $b 1] / 200.0}]]
    select clear
}

# stub slots on a 1 um grid: even for pfets, odd for nfets; taken from the
# row's outer end inwards, so that mirrored devices get mirrored stubs
set used {}
proc slots {a b parity count} {
    global used
    set found {}
    set ks {}
    for {set k [expr {int(ceil($a + 0.5))}]} {$k <= $b - 0.5} {incr k} { lappend ks $k }
    if {$a + $b > 0} { set ks [lreverse $ks] }
    foreach k $ks {
        if {[llength $found] < $count && ($k & 1) == $parity && [lsearch $used $k] < 0} {
            lappend found $k
            lappend used $k
        }
    }
    if {[llength $found] < $count} { error "no free slot in $a $b" }
    return $found
}

set stubs {}
proc stub {x y net} {
    global stubs
    lappend stubs [list $x $y $net]
}

# row stretches, a tap column after each
set cursor(n) 0
set cursor(p) 0
proc span {kind width} {
    global cursor taps
    set a $cursor($kind)
    set cursor($kind) [expr {$a + $width + 2.0}]
    lappend taps($kind) [expr {$a + $width + 1.0}]
    return [list $a [expr {$a + $width}]]
}

# transistor in stretch a b, diffusion edge e towards the channel, gate contacts away from it
proc mos {name device w l nf snet dnet gnet {a ""} {b ""} {e ""}} {
    global row_edge dev_extent
    set kind [expr {[string match *nfet* $device] ? "n" : "p"}]
    set pitch [expr {$l + 0.29}]
    if {$a eq ""} { lassign [span $kind [expr {max($nf * $pitch + 0.8, 7.0)}]] a b }
    if {$e eq ""} { set e $row_edge($kind) }
    set x [expr {($a + $b) / 2.0}]
    if {$kind eq "n"} {
        set dir 1.0
        set y [expr {$e - $w / 2.0 - 0.155}]
        set far [expr {$e - $w}]
        set gy [expr {$far - 0.275}]
        set gv [expr {$far - 0.36}]
        place $name $device $x $y "w $w l $l nf $nf guard 0 topc 0 botc 1"
        set parity 1
    } else {
        set dir -1.0
        set y [expr {$e + $w / 2.0 + 0.18}]
        set far [expr {$e + $w}]
        set gy [expr {$far + 0.32}]
        set gv [expr {$far + 0.405}]
        place $name $device $x $y "w $w l $l nf $nf guard 0 topc 1 botc 0"
        set parity 0
    }
    lappend dev_extent($kind) $far
    lassign [slots $a $b $parity 3] xs xd xg
    set x0 [expr {$x - $nf * $pitch / 2.0}]
    set ends {}
    # source and drain bars
    for {set i 0} {$i <= $nf} {incr i} {
        set xi [expr {$x0 + $i * $pitch}]
        set yb [expr {$e + $dir * (($i % 2) ? 1.3 : 0.5)}]
        rect metal1 [expr {$xi - 0.115}] $e [expr {$xi + 0.115}] [expr {$yb + $dir * 0.2}]
        via via1 $xi $yb
        lappend ends $xi
    }
    foreach {yb xslot parity_of_strip net} [list [expr {$e + $dir * 0.5}] $xs 0 $snet \
                                                 [expr {$e + $dir * 1.3}] $xd 1 $dnet] {
        set lo $xslot
        set hi $xslot
        for {set i $parity_of_strip} {$i <= $nf} {incr i 2} {
            set lo [expr {min($lo, [lindex $ends $i])}]
            set hi [expr {max($hi, [lindex $ends $i])}]
        }
        rect metal2 [expr {$lo - 0.2}] [expr {$yb - 0.2}] [expr {$hi + 0.2}] [expr {$yb + 0.2}]
        via via2 $xslot $yb
        stub $xslot $yb $net
    }
    # gate contacts
    set lo [expr {min($xg, $x0 + $pitch / 2.0)}]
    set hi [expr {max($xg, $x0 + ($nf - 0.5) * $pitch)}]
    rect metal1 [expr {$lo - 0.1}] [expr {$gy - 0.115}] [expr {$hi + 0.1}] [expr {$gy + 0.115}]
    via {via1 via2} $xg $gv
    stub $xg $gv $gnet
}

# MIM capacitor, top plate (m4) and bottom plate (m3) out to tracks at ty and by
proc mim {name w x y tnet ty tx bnet by bx} {
    global reach
    place $name sky130_fd_pr__cap_mim_m3_1 $x $y "w $w l $w"
    set tedge [expr {$w / 2.0 - 0.3}]
    set bedge [expr {$w / 2.0}]
    set xt [expr {$x + $tx}]
    set xb [expr {$x + $bx}]
    set s [expr {$ty > $y ? 1 : -1}]
    rect metal4 [expr {$xt - 0.3}] [expr {$y + $s * $tedge}] [expr {$xt + 0.3}] $ty
    via {via3 via2} $xt $ty
    lappend reach($tnet) $xt
    set s [expr {$by > $y ? 1 : -1}]
    rect metal3 [expr {$xb - 0.3}] [expr {$y + $s * $bedge}] [expr {$xb + 0.3}] $by
    via via2 $xb $by
    lappend reach($bnet) $xb
}

proc label_on {name layer x y} {
    box [u [expr {$x - 0.15}]] [u [expr {$y - 0.15}]] [u [expr {$x + 0.15}]] [u [expr {$y + 0.15}]]
    label $name center $layer
    port make
}

# tap ring
proc ring {diff contact x1 y1 x2 y2} {
    set sides [list $x1 $y1 $x2 [expr {$y1 + 0.6}] $x1 [expr {$y2 - 0.6}] $x2 $y2 \
                    $x1 $y1 [expr {$x1 + 0.6}] $y2 [expr {$x2 - 0.6}] $y1 $x2 $y2]
    foreach {layer inset} [list $diff 0 locali 0.075 metal1 0.125 $contact 0.215 viali 0.215] {
        foreach {a b c d} $sides {
            rect $layer [expr {$a + $inset}] [expr {$b + $inset}] [expr {$c - $inset}] [expr {$d - $inset}]
        }
    }
}

set ports {inp inn outp outn cmfb_out cmfb vbcm xp xn csp csn cfp cfn hap han hbp hbn
           vcm ibias p1 p1b p2 p2b vdd vss}

# channel tracks from the n row up, each with its space below; the clocks
# at the edges next to their switch rows behind a supply, every floating or
# high-impedance track between quiet ones; a pair p|n shares one track split
# at the axis, other pairs sit mirrored about one net, and s is a vss shield
set order {
    s 1 p2 1 p1 1 vss 1 cmfb 2 s 2 inp 2 s 2 inn 2 s 2 ibias 1 tailr 1 tail 1 sinkr 1
    s 1 sinkp 1 vbcn 1 sinkn 1 s 1 outn 1 vbcm 1 outp 1 s 1 foldp 1 vbcp 1 foldn 1 s 1
    foldr 1 vcm 1 cmfb_out 1 s 1 botp|botn 1 topp|topn 1 vbp 1 vdd 1 p1b 1 p2b 1 s 1}
set channel_bottom 0.0
set y $channel_bottom
set lanes {}
set shields {}
foreach {lane space} $order {
    set y [expr {$y + $space}]
    lappend lanes $lane
    set lane_y([llength $lanes]) $y
    if {$lane eq "s"} {
        lappend shields $y
        continue
    }
    foreach net [split $lane |] { set track($net) $y }
}
set channel_top [expr {$y + 1.0}]
set row_edge(n) [expr {$channel_bottom - 3.4}]
set row_edge(p) [expr {$channel_top + 3.4}]

# rows west to east; {stack upper lower} shares one stretch
proc row {kind devices} {
    global cursor row_edge
    set width 0
    foreach d $devices {
        if {[lindex $d 0] eq "stack"} {
            set width [expr {$width + 15.0}]
        } else {
            lassign $d name device w l nf
            set width [expr {$width + max($nf * ($l + 0.29) + 0.8, 7.0) + 2.0}]
        }
    }
    set cursor($kind) [expr {-($width - 2.0) / 2.0}]
    foreach d $devices {
        if {[lindex $d 0] eq "stack"} {
            lassign [span $kind 13.0] a b
            lassign $d - upper lower
            eval mos $upper $a $b
            set e [expr {$row_edge($kind) - [lindex $upper 2] - 2.9}]
            eval mos $lower $a $b $e
        } else {
            eval mos $d
        }
    }
}

set p sky130_fd_pr__pfet_01v8
set pl sky130_fd_pr__pfet_01v8_lvt
set n sky130_fd_pr__nfet_01v8
set nl sky130_fd_pr__nfet_01v8_lvt

# mirrored about the axis; current sources and cascodes in A B B A
row p [list \
    [list mpoutp $pl 1.5 0.35 1 outp botp p1b] \
    [list mpcmp  $pl 1.5 0.35 1 cmfb_out topp p1b] \
    [list mpvcmp $pl 1.5 0.35 1 vcm botp p2b] \
    [list mpvbp  $pl 1.5 0.35 1 vbcm topp p2b] \
    [list mbp    $p 60 5 1 vdd vbp vbp] \
    [list mbcp   $p 1.3 0.5 1 vdd vbcp vbcp] \
    [list mreptop $p 60 5 2 vdd foldr vbp] \
    [list mcaspp_a $p 40 0.5 1 foldp outp vbcp] \
    [list mcaspn_a $p 40 0.5 1 foldn outn vbcp] \
    [list mtopp_a $p 60 5 2 vdd foldp vbp] \
    [list mtopn_a $p 60 5 2 vdd foldn vbp] \
    [list mtopn_b $p 60 5 2 vdd foldn vbp] \
    [list mtopp_b $p 60 5 2 vdd foldp vbp] \
    [list mcaspn_b $p 40 0.5 1 foldn outn vbcp] \
    [list mcaspp_b $p 40 0.5 1 foldp outp vbcp] \
    [list mrepcp $p 40 0.5 1 foldr vbcm vbcp] \
    [list mbp2   $p 60 5 1 vdd vbcn vbp] \
    [list mpvbn  $pl 1.5 0.35 1 vbcm topn p2b] \
    [list mpvcmn $pl 1.5 0.35 1 vcm botn p2b] \
    [list mpcmn  $pl 1.5 0.35 1 cmfb_out topn p1b] \
    [list mpoutn $pl 1.5 0.35 1 outn botn p1b]]

# input pair as a 2 x 2 common-centroid quad with a dummy column at each end
row n [list \
    [list mnoutp $nl 1.5 0.15 1 outp botp p1] \
    [list mncmp  $nl 1.5 0.15 1 cmfb_out topp p1] \
    [list mnvcmp $nl 1.5 0.15 1 vcm botp p2] \
    [list mnvbp  $nl 1.5 0.15 1 vbcm topp p2] \
    [list mbias  $n 4 2 1 vss ibias ibias] \
    [list mbn1   $n 4 2 1 vss vbp ibias] \
    [list mbn2   $n 4 2 1 vss vbcp ibias] \
    [list mbcn   $n 0.58 0.5 1 vss vbcn vbcn] \
    [list mreptail $n 4 2 1 vss tailr ibias] \
    [list msinkp_a $n 30 4 1 vss sinkp cmfb] \
    [list msinkn_a $n 30 4 1 vss sinkn cmfb] \
    [list mcasnp_a $n 10 0.5 1 sinkp outp vbcn] \
    [list mcasnn_a $n 10 0.5 1 sinkn outn vbcn] \
    [list stack [list mdummy_a $n 16 1 1 vss vss vss] [list mdummy_c $n 16 1 1 vss vss vss]] \
    [list stack [list minp_a $n 16 1 3 tail foldp inp] [list minn_a $n 16 1 3 tail foldn inn]] \
    [list stack [list minn_b $n 16 1 3 tail foldn inn] [list minp_b $n 16 1 3 tail foldp inp]] \
    [list stack [list mdummy_b $n 16 1 1 vss vss vss] [list mdummy_d $n 16 1 1 vss vss vss]] \
    [list mcasnn_b $n 10 0.5 1 sinkn outn vbcn] \
    [list mcasnp_b $n 10 0.5 1 sinkp outp vbcn] \
    [list msinkn_b $n 30 4 1 vss sinkn cmfb] \
    [list msinkp_b $n 30 4 1 vss sinkp cmfb] \
    [list mtail  $n 4 2 4 vss tail ibias] \
    [list mrepin $nl 10 0.5 1 tailr foldr vbcn] \
    [list mrepcn $n 10 0.5 1 sinkr vbcm vbcn] \
    [list mrepsink $n 30 4 1 vss sinkr vbcm] \
    [list mnvbn  $nl 1.5 0.15 1 vbcm topn p2] \
    [list mnvcmn $nl 1.5 0.15 1 vcm botn p2] \
    [list mncmn  $nl 1.5 0.15 1 cmfb_out topn p1] \
    [list mnoutn $nl 1.5 0.15 1 outn botn p1]]

# guard rings
set ring_x1 [expr {-max($cursor(p), $cursor(n))}]
set ring_x2 [expr {-$ring_x1}]
set p_top [expr {[tcl::mathfunc::max {*}$dev_extent(p)] + 1.5}]
set n_bottom [expr {[tcl::mathfunc::min {*}$dev_extent(n)] - 2.0}]
set p_ring_bottom [expr {$row_edge(p) - 2.9}]
set n_ring_top [expr {$row_edge(n) + 2.9}]
rect nwell [expr {$ring_x1 - 0.5}] [expr {$p_ring_bottom - 0.5}] [expr {$ring_x2 + 0.5}] [expr {$p_top + 0.5}]
ring nsubdiff nsubdiffcont $ring_x1 $p_ring_bottom $ring_x2 $p_top
ring psubdiff psubdiffcont $ring_x1 $n_bottom $ring_x2 $n_ring_top
# tap columns: every diffusion within 15 um of a tap
foreach {kind diff contact y1 y2} [list p nsubdiff nsubdiffcont $p_ring_bottom $p_top \
                                        n psubdiff psubdiffcont $n_bottom $n_ring_top] {
    foreach x [lrange $taps($kind) 0 end-1] {
        rect $diff [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
        rect locali [expr {$x - 0.225}] $y1 [expr {$x + 0.225}] $y2
        rect $contact [expr {$x - 0.085}] [expr {$y1 + 0.215}] [expr {$x + 0.085}] [expr {$y2 - 0.215}]
    }
}
via {via1 via2} [expr {$ring_x1 + 0.3}] [expr {$p_ring_bottom + 0.3}]
stub [expr {$ring_x1 + 0.3}] [expr {$p_ring_bottom + 0.3}] vdd
via {via1 via2} [expr {$ring_x1 + 1.3}] [expr {$n_ring_top - 0.3}]
stub [expr {$ring_x1 + 1.3}] [expr {$n_ring_top - 0.3}] vss

# CMFB capacitors, mirrored about the axis
set cap_y [expr {$channel_top + 12.0}]
set cap_x [expr {$ring_x2 + 8.0}]
foreach {name side tnet bnet} {csensep -1 cmfb_out outp crefp -1 topp botp
                               csensen 1 cmfb_out outn crefn 1 topn botn} {
    set x [expr {$side * $cap_x}]
    if {[string match cref* $name]} { set x [expr {$x + $side * 15.0}] }
    mim $name 10 $x $cap_y $tnet $track($tnet) [expr {$side * 1.0}] $bnet $track($bnet) [expr {$side * 4.0}]
}

# capacitor array: 4 x 4 units in a ring of dummies, each group symmetric about
# the centre; rows 0 to 2 above the channel and 3 to 5 below, so that the ports pass between
set plan {
    {D D D D D D}
    {D Sp Fp Fn Sn D}
    {D Hp Hn Hp Hn D}
    {D Hn Hp Hn Hp D}
    {D Sn Fn Fp Sp D}
    {D D D D D D}}
array set plates {D {vss vss} Sp {xp csp} Fp {xp cfp} Hp {hap hbp} Sn {xn csn} Fn {xn cfn} Hn {han hbn}}

proc plate_nets {r which} {
    global plan plates
    set found {}
    if {$r ne ""} { foreach unit [lindex $plan $r] { lappend found [lindex $plates($unit) $which] } }
    return $found
}

# a pair's halves mirrored about vss, the inner pairs nearest it
proc mirrored {nets} {
    set ps {}
    set ns {}
    foreach base {x cs cf ha hb} {
        if {[lsearch $nets ${base}p] >= 0} { set ps [linsert $ps 0 ${base}p] }
        if {[lsearch $nets ${base}n] >= 0} { lappend ns ${base}n }
    }
    return [concat $ps vss $ns]
}

# tracks from y in direction dir for the bottom plates of one row and the top
# plates of the next; returns where the next row begins
proc gap {y dir bottom_row top_row} {
    global bottom_track top_track array_tracks mate
    set bottoms [plate_nets $bottom_row 1]
    set tops [plate_nets $top_row 0]
    set i 1
    foreach net [mirrored [concat $bottoms $tops]] {
        set t [expr {$y + $dir * $i}]
        if {[lsearch $bottoms $net] >= 0} { set bottom_track($bottom_row,$net) $t }
        if {[lsearch $tops $net] >= 0} { set top_track($top_row,$net) $t }
        lappend array_tracks($net) $t
        set at($net) $t
        incr i
    }
    foreach net [array names at *p] {
        set other [string replace $net end end n]
        if {[info exists at($other)]} {
            set mate($at($net)) $at($other)
            set mate($at($other)) $at($net)
        }
    }
    return [expr {$y + $dir * ($i + 0.5)}]
}

set y [gap [expr {$channel_top + 1.0}] 1 2 ""]
foreach r {2 1 0} {
    set row_y($r) [expr {$y + 6.2}]
    set y [gap [expr {$y + 12.4}] 1 [expr {$r > 0 ? $r - 1 : ""}] $r]
}
set y [gap [expr {$channel_bottom - 1.0}] -1 "" 3]
foreach r {3 4 5} {
    set row_y($r) [expr {$y - 6.2}]
    set y [gap [expr {$y - 12.4}] -1 $r [expr {$r < 5 ? $r + 1 : ""}]]
}

set pitch_x 14.5
set array_x [expr {-$cap_x - 15.0 - 5.93 - 3.0 - 6.43 - 5 * $pitch_x}]
set x_left [expr {$array_x - 6.43 - 16.0}]
for {set r 0} {$r < 6} {incr r} {
    for {set c 0} {$c < 6} {incr c} {
        lassign $plates([lindex $plan $r $c]) tnet bnet
        set x [expr {$array_x + $c * $pitch_x}]
        mim c_${r}_$c 11 $x $row_y($r) $tnet $top_track($r,$tnet) 2.0 \
            $bnet $bottom_track($r,$bnet) -4.0
        lappend track_end($top_track($r,$tnet)) [expr {$x + 2.5}]
        lappend track_end($bottom_track($r,$bnet)) [expr {$x - 3.5}]
    }
}

# array joins at the west edge, mirrored about vss; each track ends at the last
# plate of its pair in that gap
set k 0
foreach net {vss hbp hap cfp csp xp vss xn csn cfn han hbn vss} {
    set xj [expr {$x_left + 1.0 + $k * 1.0}]
    set ys $array_tracks($net)
    foreach yt $ys {
        set ends $track_end($yt)
        if {[info exists mate($yt)]} { lappend ends {*}$track_end($mate($yt)) }
        set xe [tcl::mathfunc::max {*}$ends]
        rect metal2 [expr {$xj - 0.2}] [expr {$yt - 0.2}] $xe [expr {$yt + 0.2}]
        via via2 $xj $yt
    }
    if {$net eq "vss"} {
        foreach yv [concat $track(vss) $shields] {
            via via2 $xj $yv
            lappend ys $yv
        }
    }
    set ys [lsort -real $ys]
    rect metal3 [expr {$xj - 0.2}] [lindex $ys 0] [expr {$xj + 0.2}] [lindex $ys end]
    set join($net) [list $xj [lindex $ys 0]]
    incr k
}

# stubs and tracks; only a port's track runs to the west edge
foreach s $stubs {
    lassign $s x y net
    rect metal3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $track($net)
    via via2 $x $track($net)
    lappend reach($net) $x
}
# the two nets of a pair span the same length, mirrored where they share a track
array set partner {inp inn outp outn foldp foldn sinkp sinkn topp topn botp botn}
foreach {a b} [array get partner] { set partner($b) $a }
set i 0
foreach lane $lanes {
    incr i
    if {$lane eq "s"} { continue }
    set net [lindex [split $lane |] 0]
    set xs [lsort -real $reach($net)]
    if {[string match *|* $lane]} {
        set other [lsort -real $reach($partner($net))]
        set x1 [expr {min([lindex $xs 0], -[lindex $other end]) - 0.5}]
        set x2 [expr {max([lindex $xs end], -[lindex $other 0]) + 0.5}]
        set segments($i) [list $net $x1 $x2 $partner($net) [expr {-$x2}] [expr {-$x1}]]
        set extent($i) [list $x1 [expr {-$x1}]]
        continue
    }
    if {[info exists partner($net)]} { set xs [lsort -real [concat $xs $reach($partner($net))]] }
    set x1 [expr {[lsearch $ports $net] >= 0 ? $x_left : [lindex $xs 0] - 0.5}]
    set segments($i) [list $net $x1 [expr {[lindex $xs end] + 0.5}]]
    set extent($i) [list $x1 [expr {[lindex $xs end] + 0.5}]]
}
# supplies and shields run the whole channel, so that the stubs of both
# halves of a pair cross the same ones; a track beside a split one covers it
set n [llength $lanes]
set channel_east [tcl::mathfunc::max {*}[lmap {i e} [array get extent] {lindex $e 1}]]
for {set i 1} {$i <= $n} {incr i} {
    set lane [lindex $lanes [expr {$i - 1}]]
    if {[lsearch {s vss vdd} $lane] >= 0} {
        set span [list $x_left $channel_east]
    } else {
        set span $extent($i)
    }
    foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
        if {$j >= 1 && $j <= $n && [string match *|* [lindex $lanes [expr {$j - 1}]]]} {
            lassign $span a b
            lassign $extent($j) c d
            set span [list [expr {min($a, $c)}] [expr {max($b, $d)}]]
        }
    }
    if {$lane eq "s"} {
        set segments($i) [concat vss $span]
    } elseif {![string match *|* $lane]} {
        lset segments($i) 1 [lindex $span 0]
        lset segments($i) 2 [lindex $span 1]
    }
}
for {set i 1} {$i <= $n} {incr i} {
    foreach {net x1 x2} $segments($i) {
        rect metal2 $x1 [expr {$lane_y($i) - 0.2}] $x2 [expr {$lane_y($i) + 0.2}]
    }
}

# ports in the schematic's order
foreach net $ports {
    if {[info exists join($net)] && $net ne "vss"} {
        lassign $join($net) xj yj
        label_on $net metal3 $xj [expr {$yj + 0.3}]
    } else {
        label_on $net metal2 [expr {$x_left + 0.3}] $track($net)
    }
}

select top cell
drc on
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
puts "swecyc_core DRC errors: $errors"
foreach {why boxes} [drc listall why] {
    puts "DRC [llength $boxes] x $why: [lrange $boxes 0 2]"
}
file mkdir build/gds
gds write build/gds/swecyc_core.gds
quit -noprompt
