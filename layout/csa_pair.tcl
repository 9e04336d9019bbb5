# EMPRA charge-amplifier pair

set output build/layout
file mkdir $output
load csa_pair -force
snap internal
box 0 0 0 0

# um to the 5 nm internal grid
proc grid {um} {
    return [expr {round($um * 200)}]
}

# paint a box in um
proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1,$x2)}]] [grid [expr {min($y1,$y2)}]] \
        [grid [expr {max($x1,$x2)}]] [grid [expr {max($y1,$y2)}]]
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    rect m1 [expr {$x-0.13}] [expr {$y-0.165}] [expr {$x+0.13}] [expr {$y+0.165}]
    rect m2 [expr {$x-0.13}] [expr {$y-0.165}] [expr {$x+0.13}] [expr {$y+0.165}]
}

proc via2 {x y} {
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    rect m2 [expr {$x-0.14}] [expr {$y-0.185}] [expr {$x+0.14}] [expr {$y+0.185}]
    rect m3 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
}

proc via3 {x y} {
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect m3 [expr {$x-0.16}] [expr {$y-0.19}] [expr {$x+0.16}] [expr {$y+0.19}]
    rect m4 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
}

# Each device terminal is brought out on a metal 2 stub to a metal 3 track in the
# channel below its row (or above, for the input gates), and tracks meet in metal 2
# trunks in the corridor between the centre arrays and each chain. The stubs wait
# here until the tracks are drawn.
set stubs {}
proc stub {channel net x y} {
    global stubs
    lappend stubs [list $channel $net $x $y]
}

# place a kit MOSFET by its diffusion centre and bring out s d g b
# Gate contacts are on top only, the guard ring is the body with metal 1 along its
# bottom, and the stubs leave on one side (gate, source) and the other (drain, body).
# A mirrored device, in chain nc, leads its gate and source out to the right.
proc mos {name model cx cy w l nf nets channel {gate_channel ""} {mirror 0}} {
    if {$gate_channel eq ""} {set gate_channel $channel}
    set pitch [expr {$l + 0.29}]
    set half [expr {$nf * $pitch / 2.0}]
    set x0 [grid [expr {$cx - $half - 0.57}]]
    set y0 [grid [expr {$cy - $w/2.0 - 0.475}]]
    box values $x0 $y0 $x0 $y0
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf \
        guard 1 topc 1 botc 0 viagb 100
    set lead [expr {$mirror ? 1 : -1}]
    set edge [expr {$half + 0.835}]
    set xs [expr {$cx + $lead * ($edge + 0.6)}]
    set xg [expr {$cx + $lead * ($edge + 1.4)}]
    set xd [expr {$cx - $lead * ($edge + 0.6)}]
    set xb [expr {$cx - $lead * ($edge + 1.4)}]
    if {$nf == 1} {
        set ys $cy
        set yd $cy
    } else {
        set ys [expr {$cy - $w/2.0 + 0.25}]
        set yd [expr {$cy + $w/2.0 - 0.25}]
    }

    # sources on every other strip, counted from the source side
    set sources [list $xs]
    set drains [list $xd]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$cx + ($k - $nf/2.0) * $pitch}]
        if {($mirror ? $nf - $k : $k) % 2 == 0} {
            via1 $x $ys
            lappend sources $x
        } else {
            via1 $x $yd
            lappend drains $x
        }
    }
    rect m2 [tcl::mathfunc::min {*}$sources] [expr {$ys-0.15}] [tcl::mathfunc::max {*}$sources] [expr {$ys+0.15}]
    rect m2 [tcl::mathfunc::min {*}$drains] [expr {$yd-0.15}] [tcl::mathfunc::max {*}$drains] [expr {$yd+0.15}]
    stub $channel [dict get $nets s] $xs $ys
    stub $channel [dict get $nets d] $xd $yd

    # gate pads joined on metal 1
    if {[string match p* $model]} {set pad 0.205} else {set pad 0.16}
    set yg [expr {$cy + $w/2.0 + $pad + 0.115}]
    set pads [expr {$half - 0.145}]
    rect m1 [expr {min($xg, $cx - $pads)}] [expr {$yg-0.115}] [expr {max($xg, $cx + $pads)}] [expr {$yg+0.115}]
    if {$gate_channel ne $channel} {
        # a gate that leaves upward does so over a finger, clear of the stubs beside it
        set xg [expr {$cx + $pitch / 2.0}]
    }
    via1 $xg $yg
    stub $gate_channel [dict get $nets g] $xg $yg

    # body from the ring's bottom side
    set yr [expr {$cy - $w/2.0 - 0.475}]
    rect m1 [expr {$cx - $lead * $half}] [expr {$yr-0.115}] $xb [expr {$yr+0.115}]
    via1 $xb $yr
    stub $channel [dict get $nets b] $xb $yr
}

# the width of a device's slot, stubs included
proc slot {l nf} {
    return [expr {$nf * ($l + 0.29) + 2 * (0.835 + 1.4 + 0.5)}]
}

# MIM capacitor by its lower-left plate corner
proc mim {name x y a} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $a l $a
}

# Floor plan

# Centre: the capacitor array over the 2 x 4 input block. Chain c is to the left
# and chain nc mirrors it to the right, each behind a corridor of trunks.
set centre 58.0
set unit 7.5
set gap 0.6

# tracks of each channel, top down
set tracks {
    x   {tpn_c tpn_nc vo_c vo_nc vdd in_c vss in_nc}
    y1  {in_c in_nc vss fold_c fold_nc}
    y2  {fold_c fold_nc vss tp}
    c1  {fold vdd pbs ib out pcas nb ncas gn tenb ten tp tpn}
    c2  {vdd pbs ib gp}
    c3  {fold vo pcas vdd in irst vss gp nb ncas tp ten tpn tenb}
    c4  {irst vo}
    c5  {vo out nmid ncas vss nbs}
    c6  {vss nbs gn nb}
}

# trunks from the centre outward
set trunks {vss vdd in vo fold tpn tp irst out ib pcas nb ncas nbs gn gp pbs ten tenb}
set shared {vdd vss tp}

# channel bottoms and row baselines (diffusion bottoms), bottom up
# The chains' channels keep clear of the centre's, since both reach the corridors.
set channel_bottom [dict create y2 0 y1 67 x 136 c6 6 c5 34 c4 74 c3 82 c2 125 c1 153]
set baseline [dict create mib 5 mia 74 r6 12 r5 42 r4 78 r3 98 r2 131 r1 168]

proc track_y {channel net} {
    global tracks channel_bottom
    set list [dict get $tracks $channel]
    if {[string match c* $channel]} {set net [base $net]}
    set index [lsearch -exact $list $net]
    if {$index < 0} {error "no track for $net in channel $channel"}
    return [expr {[dict get $channel_bottom $channel] + [llength $list] - $index}]
}

# Input block

# Eight segments ABBA BAAB with dummies at the ends, all in one 2 x 4 block.
set segment_w 60
set segment_l 1.5
set segment_nf 10
foreach {row order gate_channel channel} {mia {d c nc nc c d} x y1 mib {d nc c c nc d} y1 y2} {
    set cy [expr {[dict get $baseline $row] + $segment_w / 2.0}]
    set x [expr {-$centre + 0.7}]
    set count 0
    foreach chain $order {
        if {$chain eq "d"} {
            set width [slot $segment_l 2]
            mos Mi_dummy_${row}_$count nfet_01v8 [expr {$x + $width/2}] $cy $segment_w $segment_l 2 \
                {s vss d vss g vss b vss} $channel
        } else {
            set width [slot $segment_l $segment_nf]
            mos Mi_${chain}_${row}_$count nfet_01v8 [expr {$x + $width/2}] $cy $segment_w $segment_l $segment_nf \
                [list s vss d fold_$chain g in_$chain b vss] $channel $gate_channel
        }
        set x [expr {$x + $width + $gap}]
        incr count
    }
}

# Capacitor array

# Sixteen units of Cf and Ct in a 4 x 4 array inside a ring of dummies whose plates are tied to vss.
# Each group's four units have their centroid at the array's centre.
set groups {
    {cf_c cf_nc cf_nc cf_c}
    {ct_c ct_nc ct_nc ct_c}
    {ct_nc ct_c ct_c ct_nc}
    {cf_nc cf_c cf_c cf_nc}
}
set plate_w [expr {$unit + 1.86}]
set plate_h [expr {$unit + 0.4}]
set column_pitch [expr {$plate_w + 7.8}]
set row_pitch [expr {$plate_h + 1.2}]
set array_x [expr {-(5 * $column_pitch + $plate_w) / 2.0}]
set array_y 148.5
set lines [dict create]
proc line {gap net} {
    global lines
    if {![dict exists $lines $gap]} {dict set lines $gap {}}
    if {[lsearch -exact [dict get $lines $gap] $net] < 0} {dict lappend lines $gap $net}
    return [lsearch -exact [dict get $lines $gap] $net]
}
set spurs {}
for {set row 0} {$row < 6} {incr row} {
    for {set column 0} {$column < 6} {incr column} {
        set xp [expr {$array_x + $column * $column_pitch}]
        set yp [expr {$array_y + (5 - $row) * $row_pitch}]
        set yc [expr {$yp + $plate_h / 2.0}]
        set live [expr {$row >= 1 && $row <= 4 && $column >= 1 && $column <= 4}]
        if {!$live} {
            mim C_dummy_${row}_$column $xp $yp $unit
            rect m4 [expr {$xp + $unit - 0.5}] [expr {$yc - 1.0}] [expr {$xp + $plate_w - 0.2}] [expr {$yc + 1.0}]
            continue
        }
        set group [lindex $groups [expr {$row - 1}] [expr {$column - 1}]]
        set chain [lindex [split $group _] 1]
        set bottom [expr {[string match cf* $group] ? "vo_$chain" : "tpn_$chain"}]
        mim C${group}_${row}_$column $xp $yp $unit
        lappend spurs [list [expr {$column - 1}] top in_$chain [expr {$xp + 0.6}] [expr {$yc - 2.0}]]
        lappend spurs [list $column bottom $bottom [expr {$xp + $plate_w - 0.4}] [expr {$yc + 2.0}]]
    }
}

# tie the dummy ring together and to vss, clear of the live plates
set array_w [expr {5 * $column_pitch + $plate_w}]
foreach row {0 5} {
    set yc [expr {$array_y + (5 - $row) * $row_pitch + $plate_h / 2.0}]
    rect m4 $array_x [expr {$yc - 1.0}] [expr {$array_x + $array_w}] [expr {$yc + 1.0}]
}
set array_top [expr {$array_y + 5 * $row_pitch + $plate_h}]
rect m4 [expr {$array_x - 1.0}] [expr {$array_y - 1.7}] [expr {$array_x + 1.0}] $array_top
rect m4 [expr {$array_x + $array_w - 0.5}] $array_y [expr {$array_x + $array_w + 1.0}] $array_top
via3 [expr {$array_x - 0.5}] [expr {$array_y - 1.5}]
rect m3 [expr {$array_x - 0.66}] [expr {$array_y - 2.2}] [expr {$array_x - 0.34}] [expr {$array_y - 1.5}]
via2 [expr {$array_x - 0.5}] [expr {$array_y - 2.2}]
stub x vss [expr {$array_x - 0.5}] [expr {$array_y - 2.2}]

# Bottom plates take the first lines of a gap and top plates the last ones, with a
# vss line between the two groups, so that no output or test line runs beside an input.
foreach side {bottom top} {
    foreach spur $spurs {
        lassign $spur gap spur_side net x y
        if {$spur_side ne $side} continue
        if {$side eq "top" && [dict exists $lines $gap] && [lsearch [dict get $lines $gap] in_*] < 0} {
            line $gap vss
        }
        line $gap $net
    }
}
set line_top [dict create]
foreach spur $spurs {
    lassign $spur gap side net x y
    set xg [expr {$array_x + $gap * $column_pitch + $plate_w + 1.4 + [line $gap $net] * 0.8}]
    rect m4 $x [expr {$y - 0.25}] $xg [expr {$y + 0.25}]
    via3 $xg $y
    set key "$gap $net"
    if {![dict exists $line_top $key] || [dict get $line_top $key] < $y} {dict set line_top $key $y}
}
dict for {gap nets} $lines {
    if {[lsearch -exact $nets vss] < 0} continue
    set top 0
    foreach net $nets {
        if {[dict exists $line_top "$gap $net"]} {set top [expr {max($top, [dict get $line_top "$gap $net"])}]}
    }
    dict set line_top "$gap vss" $top
}
dict for {key top} $line_top {
    lassign $key gap net
    set xg [expr {$array_x + $gap * $column_pitch + $plate_w + 1.4 + [line $gap $net] * 0.8}]
    set bottom [expr {$array_y - 0.6}]
    rect m3 [expr {$xg - 0.2}] $bottom [expr {$xg + 0.2}] [expr {$top + 0.19}]
    via2 $xg $bottom
    stub x $net $xg $bottom
}

# Chains

# name model w l nf s d g b, from the trunks outward
set rows {
    r1 c1 {
        Mps  pfet_01v8     680  2    34 vdd  fold  pbs   vdd
        Mpf  pfet_01v8     140  2    7  vdd  out   ib    vdd
        Mpb  pfet_01v8     20   2    1  vdd  ib    ib    vdd
        Mpd  pfet_01v8     20   1    1  vdd  pcas  pcas  vdd
        Mpn  pfet_01v8     10   2    1  vdd  nb    ib    vdd
        Mpm  pfet_01v8     10   2    1  vdd  ncas  ib    vdd
        Mxsn pfet_01v8     0.5  20   1  vdd  gn    ib    vdd
        Mip  pfet_01v8     1    0.15 1  vdd  tenb  ten   vdd
        Mtp  pfet_01v8     1    0.15 1  tp   tpn   tenb  vdd
    }
    r2 c2 {
        Cpb  pfet_01v8_lvt 120  20   6  vdd  vdd   pbs   vdd
        Mrsp pfet_01v8_lvt 0.42 20   1  ib   pbs   gp    ib
        Mxrp pfet_01v8_lvt 40   1    4  ib   gp    gp    ib
    }
    r3 c3 {
        Mpc  pfet_01v8_lvt 150  3    6  fold vo    pcas  vdd
        Mf   pfet_01v8_lvt 2    16   1  vo   in    irst  vo
        Mcl  nfet_01v8     0.42 16   1  in   vo    vo    vss
        Cc   -             22.2 -    -  vo   vss   -     -
        Mxsp nfet_01v8     0.5  20   1  vss  gp    nb    vss
        Mtn  nfet_01v8     1    0.15 1  tpn  tp    ten   vss
        Mtg  nfet_01v8     1    0.15 1  vss  tpn   tenb  vss
        Min  nfet_01v8     0.5  0.15 1  vss  tenb  ten   vss
        Mnb  nfet_01v8     10   6    1  vss  nb    nb    vss
        Mnp  nfet_01v8     10   6    1  vss  pcas  nb    vss
        Mnd  nfet_01v8     1    4.5  1  vss  ncas  ncas  vss
    }
    r4 c4 {
        Mr   pfet_01v8_lvt 20   16   10 vo   irst  irst  vo
    }
    r5 c5 {
        Mfo  pfet_01v8_lvt 2400 0.8  96 out  vss   vo    out
        Mnc  nfet_01v8     40   1    4  nmid vo    ncas  vss
        Mns  nfet_01v8     80   6    8  vss  nmid  nbs   vss
    }
    r6 c6 {
        Cnb  nfet_01v8_lvt 120  20   6  vss  vss   nbs   vss
        Mrsn nfet_01v8     0.5  20   1  nb   nbs   gn    vss
        Mxrn nfet_01v8     40   1    4  nb   gn    gn    vss
    }
}

set corridor [expr {[llength $trunks] * 0.9 + 2.0}]
proc net {name chain} {
    global shared
    if {[lsearch -exact $shared $name] >= 0} {return $name}
    return ${name}_$chain
}

foreach {chain side} {c -1 nc 1} {
    foreach {row channel devices} $rows {
        set yb [dict get $baseline $row]
        set u [expr {$centre + $corridor}]
        foreach {name model w l nf s d g b} $devices {
            if {$model eq "-"} {
                # Cc: top plate to vo through metal 4, bottom plate out on metal 3
                set width [expr {$w + 1.86 + 3.0}]
                set xp [expr {$side * ($u + $width / 2.0) - ($w + 1.86) / 2.0}]
                set yp [expr {$yb - 0.5}]
                set yc [expr {$yp + ($w + 0.4) / 2.0}]
                mim ${name}_$chain $xp $yp $w
                set xt [expr {$xp - 1.8}]
                rect m4 $xt [expr {$yc - 0.25}] [expr {$xp + 0.6}] [expr {$yc + 0.25}]
                via3 $xt $yc
                rect m3 [expr {$xt - 0.16}] [expr {$yc - 1.0}] [expr {$xt + 0.16}] $yc
                via2 $xt [expr {$yc - 1.0}]
                stub $channel [net $s $chain] $xt [expr {$yc - 1.0}]
                set xr [expr {$xp + $w + 1.86 + 0.8}]
                rect m3 [expr {$xp + $w + 1.3}] [expr {$yc - 0.2}] $xr [expr {$yc + 0.2}]
                via2 $xr $yc
                stub $channel [net $d $chain] $xr $yc
            } else {
                set width [slot $l $nf]
                set nets [list s [net $s $chain] d [net $d $chain] g [net $g $chain] b [net $b $chain]]
                set finger [expr {double($w) / $nf}]
                mos ${name}_$chain $model [expr {$side * ($u + $width / 2.0)}] [expr {$yb + $finger / 2.0}] \
                    $finger $l $nf $nets $channel $channel [expr {$side > 0}]
            }
            set u [expr {$u + $width + $gap}]
        }
    }
}

# Tracks and trunks

# A track serves one side of its channel: shared nets have one on each side, and
# the centre channels' tracks run out to the corridor of every chain they serve.
proc sides {channel net x} {
    global shared
    if {![string match {[xy]*} $channel]} {return [expr {$x < 0 ? -1 : 1}]}
    if {[lsearch -exact $shared $net] >= 0} {return {-1 1}}
    return [expr {[string match *_nc $net] ? 1 : -1}]
}
proc base {net} {
    return [regsub {_n?c$} $net ""]
}
proc trunk_x {net side} {
    global trunks centre
    set index [lsearch -exact $trunks [base $net]]
    if {$index < 0} {return ""}
    return [expr {$side * ($centre + 1.0 + $index * 0.9)}]
}

set spans [dict create]
foreach entry $stubs {
    lassign $entry channel net x y
    set ty [track_y $channel $net]
    rect m2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $ty
    via2 $x $ty
    foreach side [sides $channel $net $x] {
        set key [list $channel $net $side]
        if {[dict exists $spans $key]} {
            lassign [dict get $spans $key] low high
            dict set spans $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set spans $key [list $x $x]
        }
    }
}
foreach channel {x y1 y2} {
    foreach net $shared {
        foreach side {-1 1} {
            if {![dict exists $spans [list $channel $net $side]] && [lsearch -exact [dict get $tracks $channel] $net] >= 0} {
                dict set spans [list $channel $net $side] {0 0}
            }
        }
    }
}

set reach [dict create]
set trunk_top [dict create]
dict for {key span} $spans {
    lassign $key channel net side
    lassign $span low high
    set ty [track_y $channel $net]
    set xt [trunk_x $net $side]
    if {$xt ne ""} {
        set low [expr {min($low, $xt)}]
        set high [expr {max($high, $xt)}]
        via2 $xt $ty
        dict lappend reach [list $net $side] $ty
    }
    rect m3 [expr {$low - 0.2}] [expr {$ty - 0.2}] [expr {$high + 0.2}] [expr {$ty + 0.2}]
}
dict for {key levels} $reach {
    lassign $key net side
    set xt [trunk_x $net $side]
    set top [tcl::mathfunc::max {*}$levels]
    rect m2 [expr {$xt - 0.2}] [tcl::mathfunc::min {*}$levels] [expr {$xt + 0.2}] $top
    dict set trunk_top $key $top
}

# Ports

foreach port {vdd vss tp in_c in_nc ten_c ten_nc out_c out_nc ib_c ib_nc irst_c irst_nc} {
    set side [expr {[string match *_nc $port] ? 1 : -1}]
    set key [list $port $side]
    if {![dict exists $trunk_top $key]} {error "port $port has no trunk"}
    set xt [trunk_x $port $side]
    set top [dict get $trunk_top $key]
    box values [grid [expr {$xt - 0.2}]] [grid [expr {$top - 0.4}]] [grid [expr {$xt + 0.2}]] [grid $top]
    label $port c metal2
    port make
}

select top cell
gds write $output/csa_pair.gds
puts "wrote $output/csa_pair.gds"
quit -noprompt
