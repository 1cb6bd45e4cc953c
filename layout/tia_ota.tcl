# tia_ota layout: kit device generators, hand wiring on metal1 to metal3
cd build/layout
cellname rename (UNNAMED) tia_ota
units internal
snap internal

# geometry in um
proc u {x} { expr {round($x * 200)} }

proc rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

proc via {layer x y {half 0.15}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via1 with pads for the two-edge enclosure
proc via1 {x y} {
    rect metal1 [expr {$x - 0.175}] [expr {$y - 0.2}] [expr {$x + 0.175}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via via1 $x $y
}

# Every device has its gate contacts on one side only, so its source and drain
# straps leave from the other, and metal1 on the left side of its guard ring.
# The generator puts the gate contact row 0.51 um inside the guard ring's centre
# line (0.515 um in a pfet) and spaces fingers by l + 0.29 um.
proc dev {name model nf l w x y {pads top}} {
    global D
    set contacts [expr {$pads eq "top" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    box values [u $x] [u $y] [u $x] [u $y]
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf {*}$contacts viagl 100
    lassign [cellname property [instance list celldef $name] FIXED_BBOX] x1 y1 x2 y2
    set width [expr {($x2 - $x1) / 200.0}]
    set height [expr {($y2 - $y1) / 200.0}]
    set pad [expr {[string match n* $model] ? 0.51 : 0.515}]
    set pady [expr {$pads eq "top" ? $y + $height - $pad : $y + $pad}]
    set D($name) [dict create x $x y $y cx [expr {$x + $width / 2}] cy [expr {$y + $height / 2}] \
        h $height l $l nf $nf wf $w pady $pady]
    return [expr {$x + $width}]
}

proc get {name key} { global D; dict get $D($name) $key }

proc stripe {name i} {
    expr {[get $name cx] + ($i - [get $name nf] / 2.0) * ([get $name l] + 0.29)}
}

# metal2 buses in channels between the rows
proc channel {name y0 nets} {
    global BUS
    set y $y0
    foreach net $nets {
        set BUS($name,$net) $y
        set y [expr {$y + 0.8}]
    }
    return $y
}

proc strap {x y0 chan net} {
    global BUS XS
    set y $BUS($chan,$net)
    rect metal1 [expr {$x - 0.115}] [expr {min($y, $y0)}] [expr {$x + 0.115}] [expr {max($y, $y0)}]
    via1 $x $y
    lappend XS($chan,$net) $x
}

# source and drain straps, even and odd stripes
proc sd {name chan even odd} {
    for {set i 0} {$i <= [get $name nf]} {incr i} {
        set net [expr {$i % 2 ? $odd : $even}]
        if {$net ne ""} { strap [stripe $name $i] [get $name cy] $chan $net }
    }
}

proc gatebar {name} {
    set y [get $name pady]
    set p [expr {[get $name l] + 0.29}]
    rect metal1 [expr {[stripe $name 0] + $p / 2 - 0.1}] [expr {$y - 0.115}] \
        [expr {[stripe $name [get $name nf]] - $p / 2 + 0.1}] [expr {$y + 0.115}]
}

proc gate {name chan net} {
    gatebar $name
    set x [expr {[stripe $name 0] + ([get $name l] + 0.29) / 2}]
    strap $x [get $name pady] $chan $net
}

proc body {name chan net} { strap [get $name x] [get $name cy] $chan $net }

# local ties to the guard ring
proc gate_to_body {name} {
    gatebar $name
    rect metal1 [expr {[get $name x] - 0.115}] [expr {[get $name pady] - 0.115}] \
        [expr {[stripe $name 0] + ([get $name l] + 0.29) / 2}] [expr {[get $name pady] + 0.115}]
}

proc source_to_body {name} {
    rect metal1 [expr {[get $name x] - 0.115}] [expr {[get $name cy] - 0.115}] \
        [expr {[stripe $name 0] + 0.115}] [expr {[get $name pady] + 0.115}]
}

# dummy: every terminal on its body, so LVS drops it
proc dummy {name} {
    set half [expr {[get $name wf] / 2 + 0.25}]
    set y [get $name cy]
    set pady [get $name pady]
    rect metal1 [expr {[get $name x] - 0.115}] [expr {min($y - $half, $pady - 0.115)}] \
        [expr {[stripe $name [get $name nf]] + 0.115}] [expr {max($y + $half, $pady + 0.115)}]
}

# channel B0, below the input pair
set top [channel b0 0.0 {VSSA inn inp d2 d1 xr VDDA}]

# Input units in one deep n-well, columns D A B B A D, each column its own p-well.
# A is the inp side and B the inn side. The lower row is the pair and the upper row
# the replica's input units, so each side's body has two equal p-wells and the pair
# and the replica share one centroid. The end columns are dummies on VSSA and give
# the outer units the same neighbours as the inner ones.
set ya [expr {$top + 4.2}]
set columns {
    {dl0 {} dl1 {}} {MN1A d1 MQN1A inp} {MN2A d2 MQN2A inn}
    {MN2B d2 MQN2B inn} {MN1B d1 MQN1B inp} {dr0 {} dr1 {}}
}
set x 2.0
set col 0
foreach column $columns {
    lassign $column lower drain upper well
    set xr [dev $lower nfet_01v8_lvt 2 4 10 $x $ya top]
    set yb [expr {[get $lower y] + [get $lower h] + 1.0}]
    dev $upper nfet_01v8_lvt 2 4 10 $x $yb bottom
    set pw($col) [list [expr {$x - 0.3}] [expr {$ya - 0.3}] [expr {$xr + 0.3}] [expr {$yb + [get $upper h] + 0.3}]]
    rect metal1 [expr {$x - 0.115}] [get $lower cy] [expr {$x + 0.115}] [get $upper cy]
    incr col
    set x [expr {$xr + 2.2}]
}
set xdnw [expr {$x - 2.2}]
set ytop [lindex $pw(0) 3]

# deep n-well, n-well ring and strips
set dnw [list -1.5 [expr {$ya - 1.9}] [expr {$xdnw + 1.8}] [expr {$ytop + 1.6}]]
lassign $dnw dx1 dy1 dx2 dy2
rect dnwell $dx1 $dy1 $dx2 $dy2
rect nwell [expr {$dx1 - 0.4}] [expr {$dy1 - 0.4}] [expr {$dx2 + 0.4}] [expr {$dy2 + 0.4}]
for {set c 0} {$c < $col} {incr c} { rect pwell {*}$pw($c) }

# deep n-well tap on VDDA
set xt [expr {$dx1 + 0.6}]
rect nsubdiff [expr {$xt - 0.25}] [expr {$dy1 + 0.6}] [expr {$xt + 0.25}] [expr {$dy2 - 0.6}]
rect nsc [expr {$xt - 0.085}] [expr {$dy1 + 0.75}] [expr {$xt + 0.085}] [expr {$dy2 - 0.75}]
rect li [expr {$xt - 0.085}] [expr {$dy1 + 0.7}] [expr {$xt + 0.085}] [expr {$dy2 - 0.7}]
rect mcon [expr {$xt - 0.085}] [expr {$dy1 + 0.8}] [expr {$xt + 0.085}] [expr {$dy2 - 0.8}]
rect metal1 [expr {$xt - 0.145}] [expr {$dy1 + 0.75}] [expr {$xt + 0.145}] [expr {$dy2 - 0.75}]

# input straps; vbn1 between the rows
set ymid [expr {[get MN1A y] + [get MN1A h] + 0.5}]
set BUS(mid,vbn1) $ymid
foreach column $columns {
    lassign $column lower drain upper well
    if {$drain eq ""} {
        dummy $lower
        dummy $upper
        body $lower b0 VSSA
        continue
    }
    sd $lower b0 VSSA $drain
    gate $lower mid vbn1
    body $lower b0 $well
    gate $upper mid vbn1
}

# Replica loads, two by two in their own n-well on xr beside the deep n-well. The
# lower pair strap down to B0 and the upper pair up to B1.
set x [expr {$dx2 + 5.0}]
set yq [expr {$ya + 0.4}]
foreach {lower upper} {MQP1A MQP2A MQP2B MQP1B} {
    set x0 $x
    set x [dev $lower pfet_01v8_lvt 5 6 10 $x $yq top]
    dev $upper pfet_01v8_lvt 5 6 10 $x0 [expr {$yq + [get $lower h] + 1.0}] bottom
    sd $lower b0 VDDA xr
    body $lower b0 xr
    gate_to_body $lower
    set x [expr {$x + 0.6}]
}
set xq2 [expr {$x - 0.6}]
rect nwell [expr {$dx2 + 4.7}] [expr {$yq - 0.3}] [expr {$xq2 + 0.3}] \
    [expr {[get MQP2A y] + [get MQP2A h] + 0.3}]

# channel B1: replica input and loads below, loads above
set b1 [expr {max($dy2, [get MQP2A y] + [get MQP2A h] + 0.3) + 1.2}]
set top [channel b1 $b1 {sr xr VDDA d2 d1}]
foreach name {MQP2A MQP1B} {
    sd $name b1 VDDA xr
    body $name b1 xr
    gate_to_body $name
}
foreach name {MQN1A MQN2A MQN2B MQN1B} {
    foreach {i net} {0 sr 1 xr 2 sr} { strap [stripe $name $i] [get $name cy] b1 $net }
}
strap $xt [expr {$dy2 - 1.0}] b1 VDDA

# Loads in two n-wells by body net, D 1A 2B | 2A 1B D, so MP1 and MP2 share a
# centroid and the end dummies give the outer loads a neighbour. The d1 loads are
# 0.6% narrower on purpose: the offset of about 0.9 mV that this gives centres the
# reset capture between the high range and the low range at 1 uA.
set yl [expr {$top + 0.6}]
set x 0.0
set wells {
    d1 {dl2 {} MP1A d1 MP2B d2}
    d2 {MP2A d2 MP1B d1 dr2 {}}
}
foreach {well devices} $wells {
    set x0 $x
    foreach {name drain} $devices {
        set nf [expr {$drain eq "" ? 1 : 5}]
        set w [expr {$drain eq "d1" ? 9.94 : 10}]
        set x [expr {[dev $name pfet_01v8_lvt $nf 6 $w $x $yl top] + 0.6}]
        if {$drain eq ""} {
            dummy $name
        } else {
            sd $name b1 VDDA $drain
        }
        body $name b1 $well
    }
    rect nwell [expr {$x0 - 0.3}] [expr {$yl - 0.3}] [expr {$x - 0.1}] [expr {$yl + [get MP1A h] + 0.3}]
    set x [expr {$x + 2.0}]
}

# channel B2: load gates below, output row above
set b2 [expr {$yl + [get MP1A h] + 1.2}]
set top [channel b2 $b2 {cm d1 d2 xr sr VDDA VSSA out ng s3 s4 m1 m2}]
foreach name {MP1A MP2B MP2A MP1B} { gate $name b2 cm }

# output row, one well per body net
set yo [expr {$top + 1.4}]
set x 0.0
set row {
    VDDA {MH3 pfet 12 0.35 8 MH4 pfet 2 0.35 8 MC1 pfet 1 0.35 1 MC4 pfet 1 0.35 1}
    d1 {MP3 pfet 12 1.5 12}
    d2 {MP4 pfet 2 1.5 12}
    VSSA {MN3 nfet 6 0.5 4 MN4 nfet 1 0.5 3.4 MC2 nfet 1 0.5 1 MC3 nfet 1 0.5 1
          MQS nfet 1 0.15 4 MQW nfet 1 0.15 0.42}
    m1 {MR1A pfet 1 4 0.42 MR1B pfet 1 4 0.42}
    m2 {MR2A pfet 1 4 0.42 MR2B pfet 1 4 0.42}
}
set yhigh $yo
foreach {well devices} $row {
    set x0 $x
    set ygroup $yo
    foreach {name kind nf l w} $devices {
        set x [expr {[dev $name ${kind}_01v8_lvt $nf $l $w $x $yo top] + 0.6}]
        set ygroup [expr {max($ygroup, [get $name y] + [get $name h])}]
        body $name b2 $well
    }
    set yhigh [expr {max($yhigh, $ygroup)}]
    if {$well ne "VSSA"} {
        rect nwell [expr {$x0 - 0.3}] [expr {$yo - 0.3}] [expr {$x - 0.1}] [expr {$ygroup + 0.3}]
    }
    set x [expr {$x + 2.0}]
}
set xmim $x

sd MH3 b2 VDDA s3
sd MH4 b2 VDDA s4
sd MC1 b2 VDDA cm
sd MC4 b2 VDDA xr
sd MP3 b2 s3 out
sd MP4 b2 s4 ng
sd MN3 b2 VSSA out
sd MN4 b2 VSSA ng
sd MC2 b2 VSSA ng
sd MC3 b2 VSSA out
sd MQS b2 VSSA sr
sd MQW b2 cm xr
sd MR1A b2 "" d1
sd MR1B b2 "" cm
sd MR2A b2 "" d2
sd MR2B b2 "" cm
foreach name {MP3 MP4 MR1A MR1B MR2A MR2B} { gate_to_body $name }
foreach name {MR1A MR1B MR2A MR2B} { source_to_body $name }

# channel B3: output-row gates
set b3 [expr {$yhigh + 1.0}]
set top [channel b3 $b3 {en_l pd_l pd hold ng}]
gate MH3 b3 pd_l
gate MH4 b3 pd_l
gate MC1 b3 en_l
gate MC4 b3 en_l
gate MN3 b3 ng
gate MN4 b3 ng
gate MC2 b3 pd
gate MC3 b3 hold
gate MQS b3 en_l
gate MQW b3 en_l

# Miller MIM beside the output row. The bottom plate meets the d1 bus in the strip
# right of the top plate, and the top plate reaches out through a metal3 island
# kept 1.34 um from the MIM.
box values [u $xmim] [u $b2] [u $xmim] [u $b2]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CC1 w 28 l 28
select cell CC1
set ml [expr {[lindex [box values] 0] / 200.0}]
set xplate [expr {[lindex [box values] 2] / 200.0 - 1.0}]
select clear
via via2 $xplate $BUS(b2,d1)
lappend XS(b2,d1) $xplate
set island [expr {$ml - 2.0}]
rect metal4 [expr {$island - 0.3}] [expr {$BUS(b2,out) - 0.3}] [expr {$ml + 2.0}] [expr {$BUS(b2,out) + 0.3}]
via via3 $island $BUS(b2,out) 0.2
rect metal3 [expr {$island - 0.3}] [expr {$BUS(b2,out) - 0.3}] [expr {$island + 0.3}] [expr {$BUS(b2,out) + 0.3}]
via via2 $island $BUS(b2,out)
lappend XS(b2,out) $island

# metal3 spine on the left, one track per net
set ports {VDDA VSSA inp inn out vbn1 pd en_l pd_l rst_l hold}
set nets [concat $ports {d1 d2 cm xr sr ng}]
set k 0
foreach net $nets {
    set track($net) [expr {-4.0 - $k * 1.0}]
    incr k
}
foreach key [array names BUS] {
    lassign [split $key ,] chan net
    set y $BUS($key)
    set xs [expr {[info exists XS($key)] ? $XS($key) : {}}]
    if {[info exists track($net)]} { lappend xs $track($net) }
    if {[llength $xs] < 2 && ![info exists track($net)]} continue
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.15}]
    if {[info exists track($net)]} {
        via via2 $track($net) $y
        lappend ys($net) $y
    }
}
foreach net $nets {
    set x $track($net)
    set y [expr {[info exists ys($net)] ? $ys($net) : [list $top]}]
    set y1 [expr {[tcl::mathfunc::min {*}$y] - 0.3}]
    set y2 [expr {max([tcl::mathfunc::max {*}$y] + 0.3, $y1 + 2.0)}]
    rect metal3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    if {$net in $ports} {
        box values [u [expr {$x - 0.2}]] [u $y1] [u [expr {$x + 0.2}]] [u [expr {$y1 + 0.6}]]
        label $net c metal3
        port make [expr {[lsearch $ports $net] + 1}]
    }
}

select top cell
writeall force
gds write tia_ota.gds
quit -noprompt
