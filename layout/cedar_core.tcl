# cedar_core: the race core of CEDAR, drawn in Magic from the kit's device generators.
# Run from the repository root by `make layout`:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cedar_core.tcl
# It writes build/layout/*.mag and build/layout/cedar_core.gds. Coordinates are in um.
#
# Floorplan: the five slices (cedar_chain, 16 stages each) as twin strips, stage over stage, between
# two shorted dummy strips: dummy, reference, slice 0, slices 1-3, dummy. Each strip runs on, after
# its well's spacing, into its sharpeners on VLOW (first inverter, 2x driver, the finish delay in the
# reference's strip; shorted dummies of the same devices elsewhere). Below, the three comparators in
# one row, one orientation, each symmetric about its axis and closed by dummies. The core's nets run
# from the sharpeners on metal-4 columns to a channel of metal-3 tracks and down into the comparators;
# slice 0's and the reference's wires are of one extent. Every slice's supply strap runs the same
# length out to the left edge (VCTk ports, and the reference's onto the VLOW spine).

# Everything is written into build/layout, the working folder from here on.
file mkdir build/layout
cd build/layout
units internal
snap internal
drc off

proc u {x} { return [expr {int(round($x * 200.0))}] }
# A rectangle of one layer.
proc R {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}
# A port: a label on metal, numbered in the schematic's order.
proc P {name idx layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
    port make $idx
}
# A device from the kit's generator (one finger, no guard ring: the taps are the rails'), its
# origin (gate centre) at x y. Gate contact on the side facing the other half of the inverter.
array set ::devcache {}
proc D {name type w l x y gc} {
    set key $type/$w/$l/$gc
    if {![info exists ::devcache($key)]} {
        if {$gc eq "top"} { set t 1; set b 0 } else { set t 0; set b 1 }
        set def [magic::gencell_makecell sky130::$type w $w l $l nf 1 guard 0 topc $t botc $b]
        load $def
        select top cell
        set bb [box values]
        select clear
        select top cell
        select area [expr {[string match *pfet* $type] ? "pdiff" : "ndiff"}]
        set db [select bbox]
        select clear
        select top cell
        select area polycont
        set pb [select bbox]
        select clear
        set ::devcache($key) [list $def {*}$bb $db $pb]
        load $::cur
    }
    lassign $::devcache($key) def x1 y1
    box values [expr {[u $x] + $x1}] [expr {[u $y] + $y1}] [expr {[u $x] + $x1}] [expr {[u $y] + $y1}]
    getcell $def
    identify $name
}
# Diffusion and gate-contact extents of a device (um, from its origin): {x1 y1 x2 y2}.
proc Dgeom {type w l gc what} {
    D _probe $type $w $l 0 0 $gc
    select cell _probe
    delete
    set g [lindex $::devcache($type/$w/$l/$gc) [expr {$what eq "diff" ? 5 : 6}]]
    return [lmap v $g {expr {$v / 200.0}}]
}
# Vias with their landings, centred at x y: metal 1 to 2, 2 to 3, 3 to 4.
proc V1 {x y} {
    R metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    R metal2 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    R via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc V2 {x y} {
    R metal2 [expr {$x-0.14}] [expr {$y-0.185}] [expr {$x+0.14}] [expr {$y+0.185}]
    R metal3 [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
    R via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc V3 {x y} {
    R metal3 [expr {$x-0.19}] [expr {$y-0.17}] [expr {$x+0.19}] [expr {$y+0.17}]
    R metal4 [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
    R via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

# --- the slice stage: PMOS over LVT NMOS, both 0.42/0.15 (the slice's devices), at x; rails VSS
# (y 0-0.6) and the supply (y 2.9-3.5). The gates meet in the middle, where the input arrives from the
# left on a band of metal 1 (y 1.655-1.825) and the output leaves to the right: each stage's output
# is one L of metal 1, the same in every stage.
set ::yn 1.2
set ::yp 2.3
proc stage {i x {dummy 0}} {
    D xn$i sky130_fd_pr__nfet_01v8_lvt 0.42 0.15 $x $::yn top
    D xp$i sky130_fd_pr__pfet_01v8 0.42 0.15 $x $::yp bot
    R poly [expr {$x-0.165}] 1.6 [expr {$x+0.165}] 1.9
    if {$dummy} {
        # a shorted dummy stage: both devices and both rails under one plate of metal 1 (on VSS)
        R metal1 [expr {$x-0.335}] 0.5 [expr {$x+0.335}] 3.0
        return
    }
    R metal1 [expr {$x-0.145}] 1.415 [expr {$x+0.145}] 2.065
    R metal1 [expr {$x-0.335}] 0.5 [expr {$x-0.105}] 0.9
    R metal1 [expr {$x-0.335}] 2.6 [expr {$x-0.105}] 3.0
    R metal1 [expr {$x+0.105}] 0.835 [expr {$x+0.55}] 1.255
    R metal1 [expr {$x+0.105}] 2.27 [expr {$x+0.55}] 2.69
    R metal1 [expr {$x+0.40}] 0.835 [expr {$x+0.55}] 2.69
}
# Rails with their taps: substrate taps under VSS, well taps under the supply; the n-well spans the cell.
proc rails {x1 x2} {
    R metal1 $x1 0 $x2 0.6
    R metal1 $x1 2.9 $x2 3.5
    R psd [expr {$x1+0.2}] 0.155 [expr {$x2-0.2}] 0.445
    R psc [expr {$x1+0.32}] 0.215 [expr {$x2-0.32}] 0.385
    R nwell $x1 1.77 $x2 3.65
    R nsd [expr {$x1+0.2}] 3.055 [expr {$x2-0.2}] 3.345
    R nsc [expr {$x1+0.32}] 3.115 [expr {$x2-0.32}] 3.285
    R locali [expr {$x1+0.22}] 0.17 [expr {$x2-0.22}] 0.43
    R locali [expr {$x1+0.22}] 3.07 [expr {$x2-0.22}] 3.33
    R viali [expr {$x1+0.32}] 0.215 [expr {$x2-0.32}] 0.385
    R viali [expr {$x1+0.32}] 3.115 [expr {$x2-0.32}] 3.285
}

# --- cedar_chain: 16 stages at a pitch of 1.1 um (ports in out vsup vss); cedar_chain_dummy, the same
# devices shorted to VSS (its well too), closes the row of slices at both ends.
set ::pitch 1.1
set ::chainw [expr {16 * $::pitch + 0.5}]
proc chain {name {dummy 0}} {
    cellname create $name
    set ::cur $name
    load $name
    set w $::chainw
    rails 0 $w
    for {set i 0} {$i < 16} {incr i} {
        set x [expr {0.8 + $i * $::pitch}]
        stage $i $x $dummy
        if {$i < 15 && !$dummy} {
            R metal1 [expr {$x+0.40}] 1.655 [expr {$x+$::pitch+0.145}] 1.825
        }
    }
    if {!$dummy} {
        R metal1 0 1.655 0.945 1.825
        R metal1 [expr {$x+0.40}] 1.655 $w 1.825
        P in 1 metal1 0 1.655 0.3 1.825
        P out 2 metal1 [expr {$w-0.3}] 1.655 $w 1.825
    }
    P vsup 3 metal1 0 2.9 $w 3.5
    P vss 4 metal1 0 0 $w 0.6
    save $name
}

# --- the comparator's cell: LVT NMOS in a row over VSS, PMOS in a row under VLOW, their gates facing
# a channel in which every net has one horizontal metal-3 track (0.64 um apart); each terminal rises
# on its own metal-2 column to its net's track. Each row ends in a shorted dummy. The rows are packed
# about one axis: the columns of the two rows must not meet (0.35 um apart, unless one ends on its
# track before the other's begins), and each pair of mirrored devices is put as near the axis as that
# and its row's spacing allow.
set ::tp 0.64
proc risers {d ytv} {
    upvar $ytv yt
    lassign $d nm t w l row left gate right
    if {[string match dum* $nm]} { return {} }
    set out {}
    foreach net [list $left $gate $right] dx {-0.35 0 0.35} {
        if {$net ni {vss vlow}} { lappend out [list $dx $yt($net)] }
    }
    return $out
}
proc rowpitch {a b} {
    return [expr {max(1.1, [lindex $a 3] / 2.0 + [lindex $b 3] / 2.0 + 0.58 + 0.27)}]
}
proc pack {rowsv ytv} {
    upvar $rowsv rows $ytv yt
    set placed {}
    foreach r {n p} {
        set n [llength $rows($r)]
        set c [expr {$n / 2}]
        # pairs from the axis outward: {left right} indices (a lone middle device: both the same)
        set pairs($r) [expr {$n % 2 ? [list [list $c $c]] : [list [list [expr {$c-1}] $c]]}]
        for {set i 1} {$i <= ($n - 1) / 2} {incr i} {
            set l [expr {$n % 2 ? $c - $i : $c - 1 - $i}]
            set h [expr {$n % 2 ? $c + $i : $c + $i}]
            if {$l >= 0} { lappend pairs($r) [list $l $h] }
        }
        set next($r) 0
        set uin($r) {}
    }
    while {$next(n) < [llength $pairs(n)] || $next(p) < [llength $pairs(p)]} {
        # lower bounds of each row's next pair; place the nearer one
        foreach r {n p} {
            set lb($r) 1e9
            if {$next($r) >= [llength $pairs($r)]} continue
            lassign [lindex $pairs($r) $next($r)] il ih
            if {$uin($r) eq {}} {
                set lb($r) [expr {$il == $ih ? 0 : [rowpitch [lindex $rows($r) $il] [lindex $rows($r) $ih]] / 2.0}]
            } else {
                lassign $uin($r) u0 i0 i1
                set lb($r) [expr {$u0 + max([rowpitch [lindex $rows($r) $il] [lindex $rows($r) $i0]],
                                             [rowpitch [lindex $rows($r) $ih] [lindex $rows($r) $i1]])}]
            }
        }
        set r [expr {$lb(n) <= $lb(p) ? "n" : "p"}]
        lassign [lindex $pairs($r) $next($r)] il ih
        set u $lb($r)
        while 1 {
            set cand {}
            foreach i [expr {$il == $ih ? [list $il] : [list $il $ih]}] sg [expr {$il == $ih ? {0} : {-1 1}}] {
                foreach rz [risers [lindex $rows($r) $i] yt] {
                    lappend cand [list [expr {$sg * $u + [lindex $rz 0]}] [lindex $rz 1]]
                }
            }
            set ok 1
            foreach c $cand {
                lassign $c x y
                foreach q $placed {
                    lassign $q xo yo ro
                    if {$ro eq $r || abs($x - $xo) >= 0.35} continue
                    set ytn [expr {$r eq "n" ? $y : $yo}]; set ytp [expr {$r eq "p" ? $y : $yo}]
                    if {$ytp < $ytn + 0.6} { set ok 0; break }
                }
                if {!$ok} break
            }
            if {$ok} break
            set u [expr {$u + 0.05}]
        }
        foreach c $cand { lappend placed [list {*}$c $r] }
        set pos($r,$il) [expr {-$u}]
        set pos($r,$ih) [expr {$il == $ih ? 0 : $u}]
        set uin($r) [list $u $il $ih]
        incr next($r)
    }
    return [array get pos]
}

# Devices: {name type w l row left gate right}, row n or p, listed left to right.
proc ccell {name devs ports order} {
    cellname create $name
    set ::cur $name
    load $name
    set rows(n) {}; set rows(p) {}
    foreach d $devs { lappend rows([lindex $d 4]) $d }
    foreach r {n p} t {sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8} rail {vss vlow} {
        set rows($r) [list [list dum${r}0 $t 0.42 0.15 $r $rail $rail $rail] {*}$rows($r) \
                           [list dum${r}1 $t 0.42 0.15 $r $rail $rail $rail]]
    }
    # tracks: in the order given, where "x/y" puts two nets of disjoint extents on one track
    set tracks $order
    set nets [split [join $order /] /]
    foreach d [concat $rows(n) $rows(p)] {
        foreach net [lrange $d 5 7] {
            if {$net ni {vss vlow} && $net ni $nets} { lappend nets $net; lappend tracks $net }
        }
    }
    set hn 0
    foreach d $rows(n) {
        lassign $d nm t w l
        set hn [expr {max($hn, [lindex [Dgeom $t $w $l top pc] 3] - [lindex [Dgeom $t $w $l top diff] 1])}]
    }
    set hp 0
    foreach d $rows(p) {
        lassign $d nm t w l
        set hp [expr {max($hp, [lindex [Dgeom $t $w $l bot diff] 3] - [lindex [Dgeom $t $w $l bot pc] 1])}]
    }
    set yGN [expr {0.85 + $hn + 0.13}]
    set yT0 [expr {$yGN + 0.32 + 0.55}]
    set k 0
    foreach tr $tracks {
        foreach net [split $tr /] { set yt($net) [expr {$yT0 + $k * $::tp}]; set xs($net) {} }
        incr k
    }
    set yGP [expr {$yT0 + ($k - 1) * $::tp + 0.55 + 0.32}]
    set yR [expr {$yGP + 0.13 + $hp + 0.3}]
    set top [expr {$yR + 0.6}]
    # device positions, packed about the axis, 1 um in from the cell's sides
    array set pos [pack rows yt]
    set xmin 1e9; set xmax -1e9
    foreach k [array names pos] { set xmin [expr {min($xmin, $pos($k))}]; set xmax [expr {max($xmax, $pos($k))}] }
    foreach k [array names pos] { set pos($k) [expr {$pos($k) - $xmin + 1.0}] }
    set width [expr {$xmax - $xmin + 2.0}]
    # rails: VSS with substrate taps, VLOW with well taps, the n-well over the PMOS row
    R metal1 0 0 $width 0.6
    R psd 0.2 0.1 [expr {$width-0.2}] 0.5
    R psc 0.32 0.215 [expr {$width-0.32}] 0.385
    R locali 0.22 0.17 [expr {$width-0.22}] 0.43
    R viali 0.32 0.215 [expr {$width-0.32}] 0.385
    R metal1 0 $yR $width $top
    R nwell 0 [expr {$yGP - 0.4}] $width [expr {$top + 0.15}]
    R nsd 0.2 [expr {$yR+0.1}] [expr {$width-0.2}] [expr {$yR+0.5}]
    R nsc 0.32 [expr {$yR+0.215}] [expr {$width-0.32}] [expr {$yR+0.385}]
    R locali 0.22 [expr {$yR+0.17}] [expr {$width-0.22}] [expr {$yR+0.43}]
    R viali 0.32 [expr {$yR+0.215}] [expr {$width-0.32}] [expr {$yR+0.385}]
    foreach r {n p} gc {top bot} rail {vss vlow} {
        set i 0
        foreach d $rows($r) {
            lassign $d nm t w l row left gate right
            set x $pos($r,$i)
            incr i
            set dg [Dgeom $t $w $l $gc diff]; set pg [Dgeom $t $w $l $gc pc]
            if {$r eq "n"} {
                set oy [expr {$yGN - 0.13 - [lindex $pg 3]}]
                set ygl [expr {$yGN + 0.16}]
                set padg [list [expr {$oy + [lindex $pg 1] - 0.03}] [expr {$yGN + 0.32}]]
            } else {
                set oy [expr {$yGP + 0.13 - [lindex $pg 1]}]
                set ygl [expr {$yGP - 0.16}]
                set padg [list [expr {$yGP - 0.32}] [expr {$oy + [lindex $pg 3] + 0.03}]]
            }
            D $nm $t $w $l $x $oy $gc
            set yd1 [expr {$oy + [lindex $dg 1]}]; set yd2 [expr {$oy + [lindex $dg 3]}]
            set yc [expr {($yd1 + $yd2) / 2}]
            set yr [expr {$r eq "n" ? 0.5 : $yR + 0.1}]
            if {[string match dum* $nm]} {
                # shorted dummy: source, gate and drain on the rail under one plate of metal 1
                set yg [expr {$r eq "n" ? [lindex $padg 0] + 0.23 : [lindex $padg 1] - 0.23}]
                R metal1 [expr {$x-0.48}] $yr [expr {$x+0.48}] $yg
                continue
            }
            R metal1 [expr {$x-0.145}] [lindex $padg 0] [expr {$x+0.145}] [lindex $padg 1]
            if {$gate ni {vss vlow}} {
                V1 $x $ygl
                R metal2 [expr {$x-0.07}] [expr {min($ygl,$yt($gate))}] [expr {$x+0.07}] [expr {max($ygl,$yt($gate))}]
                V2 $x $yt($gate)
                lappend xs($gate) $x
            }
            set xi [expr {$l / 2 + 0.03}]
            foreach net [list $left $right] sg {-1 1} {
                set xc [expr {$x + $sg * 0.35}]
                set xa [expr {$x + $sg * $xi}]; set xb [expr {$x + $sg * 0.48}]
                if {$net eq $rail} {
                    R metal1 [expr {min($xa,$xb)}] [expr {min($yr,$yc-0.16)}] [expr {max($xa,$xb)}] [expr {max($yr,$yc+0.16)}]
                } else {
                    R metal1 [expr {min($xa,$xb)}] [expr {$yc-0.16}] [expr {max($xa,$xb)}] [expr {$yc+0.16}]
                    V1 $xc $yc
                    R metal2 [expr {$xc-0.07}] [expr {min($yc,$yt($net))}] [expr {$xc+0.07}] [expr {max($yc,$yt($net))}]
                    V2 $xc $yt($net)
                    lappend xs($net) $xc
                }
            }
        }
    }
    # the tracks, each over its own terminals
    foreach net $nets {
        if {$xs($net) eq {}} continue
        set xl [lsort -real $xs($net)]
        set x1 [expr {[lindex $xl 0] - 0.17}]; set x2 [expr {[lindex $xl end] + 0.17}]
        if {$x2 - $x1 < 1.0} { set x2 [expr {$x1 + 1.0}] }
        foreach o [array names ext] {
            lassign $ext($o) yo o1 o2
            if {$yo == $yt($net) && $x1 < $o2 + 0.3 && $o1 < $x2 + 0.3} { error "$name: tracks $net and $o meet" }
        }
        set ext($net) [list $yt($net) $x1 $x2]
        R metal3 $x1 [expr {$yt($net)-0.17}] $x2 [expr {$yt($net)+0.17}]
        # two columns of one net that land side by side share one via
        foreach xa [lrange $xl 0 end-1] xb [lrange $xl 1 end] {
            if {$xb - $xa < 0.5} {
                R metal2 [expr {$xa-0.14}] [expr {$yt($net)-0.185}] [expr {$xb+0.14}] [expr {$yt($net)+0.185}]
                R via2 [expr {$xa-0.14}] [expr {$yt($net)-0.14}] [expr {$xb+0.14}] [expr {$yt($net)+0.14}]
            }
        }
        set ::trk($name,$net) [list $yt($net) $x1 $x2]
    }
    set i 1
    foreach net $ports {
        if {$net eq "vss"} {
            P vss $i metal1 0 0 $width 0.6
        } elseif {$net eq "vlow"} {
            P vlow $i metal1 0 $yR $width $top
        } else {
            lassign $::trk($name,$net) y x1 x2
            P $net $i metal3 $x1 [expr {$y-0.17}] $x2 [expr {$y+0.17}]
        }
        incr i
    }
    set ::size($name) [list $width $top $yR]
    save $name
}

chain cedar_chain
chain cedar_chain_dummy 1
# --- the sharpeners at each slice's end, on VLOW, in the slice's own strip (same rails, same stage
# geometry, a well of their own 1.3 um on): the first inverter (the slice's only load), the 2x driver
# (four PMOS and two NMOS fingers of the slice's device) and the finish delay's two inverters
# (cells/cedar_fdly.sch: 1 PMOS and 2 NMOS fingers, then 2 and 1). Every row holds the same fingers in
# the same places; where a row has no such stage (slice 0: the finish delay; slices 1-3: the driver
# and the finish delay) its fingers are shorted dummies. Each stage's output is a metal-2 bar over
# its fingers (y 2.32-2.64), for the level above. The finish delay follows the slow rs edge here
# (rd 264 ps after rs at fast, extracted); other fingers moved the finish point little (F41).
set ::sharpw [expr {9 * $::pitch + 0.5}]
proc sharp {name used} {
    cellname create $name
    set ::cur $name
    load $name
    rails 0 $::sharpw
    set x 0.8
    set i 0
    set prev {}
    foreach {stage out fingers} {inv m {{1 1}} drv y {{1 1} {1 1} {1 0} {1 0}}
                                 fdly1 d1 {{1 1} {0 1}} fdly2 out {{1 1} {1 0}}} {
        set real [expr {[string match fdly* $stage] ? "fdly" in $used : $stage in $used}]
        set xs {}
        foreach f $fingers {
            lassign $f hp hn
            if {!$real} { set hp 1; set hn 1 }
            if {!$real} {
                # shorted dummies: the NMOS under a plate on VSS, the PMOS under one on VLOW; each
                # 60 nm away from the middle, so that their gates' pads keep the poly spacing
                D xn$i sky130_fd_pr__nfet_01v8_lvt 0.42 0.15 $x [expr {$::yn - 0.06}] top
                D xp$i sky130_fd_pr__pfet_01v8 0.42 0.15 $x [expr {$::yp + 0.06}] bot
                R metal1 [expr {$x-0.335}] 0.5 [expr {$x+0.335}] 1.585
                R metal1 [expr {$x-0.335}] 1.895 [expr {$x+0.335}] 3.0
            } else {
                if {$hn} { D xn$i sky130_fd_pr__nfet_01v8_lvt 0.42 0.15 $x $::yn top }
                if {$hp} { D xp$i sky130_fd_pr__pfet_01v8 0.42 0.15 $x $::yp bot }
                R poly [expr {$x-0.165}] 1.6 [expr {$x+0.165}] 1.9
                R metal1 [expr {$x-0.145}] 1.415 [expr {$x+0.145}] 2.065
                if {$hn} { R metal1 [expr {$x-0.335}] 0.5 [expr {$x-0.105}] 0.9 }
                if {$hp} { R metal1 [expr {$x-0.335}] 2.6 [expr {$x-0.105}] 3.0 }
                R metal1 [expr {$x+0.105}] 0.835 [expr {$x+0.55}] 1.255
                R metal1 [expr {$x+0.105}] 2.27 [expr {$x+0.55}] 2.69
                R metal1 [expr {$x+0.40}] 0.835 [expr {$x+0.55}] 2.69
                V1 [expr {$x+0.40}] 2.48
                lappend xs $x
            }
            set x [expr {$x + $::pitch}]
            incr i
        }
        if {$real} {
            # the fingers' gates on one poly bar, their drains on one metal-2 bar
            R poly [expr {[lindex $xs 0]-0.165}] 1.6 [expr {[lindex $xs end]+0.165}] 1.9
            # (the first inverter's bar reaches 2 um back, where the level above takes it)
            set xb1 [expr {[lindex $xs 0] + ($out eq "m" ? -1.73 : 0.27)}]
            R metal2 $xb1 2.32 [expr {[lindex $xs end]+0.53}] 2.64
            set bar($out) [list $xb1 [expr {[lindex $xs end]+0.53}]]
            # input: from the left edge, or from the previous stage's last finger
            set xg [lindex $xs 0]
            if {$prev eq {}} {
                R metal1 0 1.655 [expr {$xg+0.145}] 1.825
            } else {
                R metal1 [expr {$prev+0.40}] 1.655 [expr {$xg+0.145}] 1.825
            }
            set prev [lindex $xs end]
        }
    }
    set k 1
    if {$used ne {}} { P a 1 metal1 0 1.655 0.3 1.825; set k 2 }
    foreach net {m y out} {
        if {[info exists bar($net)]} {
            P $net $k metal2 [lindex $bar($net) 0] 2.32 [lindex $bar($net) 1] 2.64
            incr k
        }
    }
    P vlow $k metal1 0 2.9 $::sharpw 3.5
    P vss [incr k] metal1 0 0 $::sharpw 0.6
    save $name
}
sharp cedar_sharp_r {inv drv fdly}
sharp cedar_sharp_0 {inv drv}
sharp cedar_sharp_1 {inv}
sharp cedar_sharp_d {}

# the delay comparator (cells/cedar_dcomp.sch), symmetric about its axis: the a side left, the b side
# mirrored right; the input inverters outermost, the latch and its cross-coupled nets next to the
# axis (its nodes' wires short); the reset inverter, tail and output stage on the axis.
set P sky130_fd_pr__pfet_01v8
set PL sky130_fd_pr__pfet_01v8_lvt
set N sky130_fd_pr__nfet_01v8_lvt
ccell cedar_dcomp [list \
    [list xmna1 $N 0.84 0.15 n vss a a1] [list xmna2 $N 0.42 0.15 n vss a1 a2] \
    [list xmna $N 1.68 0.15 n tail a2 sa1] [list xmnaf $N 0.84 0.15 n sa1 yb ya] \
    [list xmnfa $N 0.42 0.15 n ya yb na] \
    [list xmnri $N 0.42 0.15 n vss rst rstb] [list xmnt $N 1.68 0.15 n vss rstb tail] \
    [list xmnq $N 0.42 0.15 n q nb vss] \
    [list xmnfb $N 0.42 0.15 n nb ya yb] [list xmnbf $N 0.84 0.15 n yb ya sb1] \
    [list xmnb $N 1.68 0.15 n sb1 b2 tail] [list xmnb2 $N 0.42 0.15 n b2 b1 vss] \
    [list xmnb1 $N 0.84 0.15 n b1 b vss] \
    [list xmpa1 $P 0.42 0.15 p vlow a a1] [list xmpa2 $PL 0.84 0.35 p vlow a1 a2] \
    [list xmpna $PL 0.42 0.35 p na a2 pua] [list xmpa $PL 0.42 0.35 p ya a2 pua] \
    [list xmpah $PL 0.42 0.35 p pua b2 vlow] [list xmpaf $PL 0.84 0.35 p vlow yb ya] \
    [list xmpar $PL 0.42 0.35 p vlow rstb ya] [list xmpnar $PL 0.42 0.35 p vlow rstb na] \
    [list xmpri $P 0.42 0.15 p vlow rst rstb] [list xmpq $PL 0.84 0.35 p q nb vlow] \
    [list xmpnbr $PL 0.42 0.35 p nb rstb vlow] [list xmpbr $PL 0.42 0.35 p yb rstb vlow] \
    [list xmpbf $PL 0.84 0.35 p yb ya vlow] [list xmpbh $PL 0.42 0.35 p vlow a2 pub] \
    [list xmpb $PL 0.42 0.35 p pub b2 yb] [list xmpnb $PL 0.42 0.35 p pub b2 nb] \
    [list xmpb2 $PL 0.84 0.35 p b2 b1 vlow] [list xmpb1 $P 0.42 0.15 p b1 b vlow] \
] {a b rst q vlow vss} {q tail sa1/sb1 na ya a1/b1 yb nb a2 rstb b2 pua/pub rst a/b}

# --- the top cell
proc place {cell inst x y} {
    load $cell
    select top cell
    lassign [box values] x1 y1
    load $::cur
    box values [expr {[u $x] + $x1}] [expr {[u $y] + $y1}] [expr {[u $x] + $x1}] [expr {[u $y] + $y1}]
    getcell $cell
    identify $inst
}
# A metal-4 column from a track at y1 to one at y2 (vias where the track is named), at x.
set ::cols {}
proc M4 {net x y1 y2 {v1 1} {v2 1}} {
    foreach c $::cols {
        lassign $c xc a b n
        if {$n ne $net && abs($xc - $x) < 0.7 && min($b, max($y1,$y2)) + 0.5 > max($a, min($y1,$y2))} { error "metal-4 columns meet at $x [list $y1 $y2] and $c" }
    }
    lappend ::cols [list $x [expr {min($y1,$y2)}] [expr {max($y1,$y2)}] $net]
    R metal4 [expr {$x-0.17}] [expr {min($y1,$y2)-0.17}] [expr {$x+0.17}] [expr {max($y1,$y2)+0.17}]
    if {$v1} { V3 $x $y1 }
    if {$v2} { V3 $x $y2 }
}
# metal 3 (um) that rs carries past a comparator input track's length (see core, "rs matched")
set ::stub 12.0
proc core {} {
    cellname create cedar_core
    set ::cur cedar_core
    load cedar_core
    lassign $::size(cedar_dcomp) wd hd yrd
    set ws $::sharpw
    set H 4.3
    # the comparators in one row, one orientation, abutted (rails shared); their end dummies outside.
    # Rising, finish, falling: the finish comparator under the slices, s0s and rs both to its left.
    foreach inst {xdr xdn xdf} i {0 1 2} { place cedar_dcomp $inst [expr {$i * $wd}] 0 }
    # the channel of the core's nets between the comparators and the slices
    # (s0s and rs side by side, each with its own inverted copy as its other neighbour; a free track
    # keeps the static rst and the later rd off s0i and ri, so the four race nets see the same
    # neighbours)
    set k 0
    foreach net {rst - s0i s0s rs ri - rd} {
        if {$net ne "-"} { set yc($net) [expr {$hd + 1.0 + $k * 0.8}] }
        incr k
    }
    set y0 [expr {$hd + 1.0 + $k * 0.8 + 0.8}]
    # the slices as twins, one strip each, stage over stage: dummy, reference, 0, 1, 2, 3, dummy (the
    # reference and slice 0 nearest the comparators, each between two strips of the same devices);
    # each strip goes on into its sharpeners on VLOW, 1.3 um on (the wells' spacing)
    set x0 [expr {1.5 * $wd - ($::chainw + 1.3 + $ws / 2.0)}]
    set xs [expr {$x0 + $::chainw + 1.3}]
    set xr [expr {$xs + $ws + 0.6}]
    set rows {dum r s0 s1 s2 s3 dum}
    set k 0
    foreach row $rows {
        set b [expr {$y0 + $k * $H}]
        set base($row) $b
        # VSS rail out to the left spine, and on into the sharpeners
        R metal1 [expr {$x0-3.0}] $b $x0 [expr {$b+0.6}]
        V1 [expr {$x0-2.7}] [expr {$b+0.3}]
        R metal1 [expr {$x0 + $::chainw}] $b $xs [expr {$b+0.6}]
        # VLOW rail of the sharpeners out to the right spine
        R metal1 [expr {$xs+$ws}] [expr {$b+2.9}] [expr {$xr+0.6}] [expr {$b+3.5}]
        V1 [expr {$xr+0.3}] [expr {$b+3.2}]
        if {$row eq "dum"} {
            place cedar_chain_dummy xdum$k $x0 $b
            place cedar_sharp_d xshdum$k $xs $b
            incr k
            continue
        }
        place cedar_chain xs$row $x0 $b
        place [dict get {s0 cedar_sharp_0 r cedar_sharp_r s1 cedar_sharp_1 s2 cedar_sharp_1 s3 cedar_sharp_1} $row] xsh$row $xs $b
        # the slice's output straight on into the first inverter
        R metal1 [expr {$x0 + $::chainw}] [expr {$b+1.655}] $xs [expr {$b+1.825}]
        # supply strap: every slice's the same length, out to the left edge
        R metal1 [expr {$x0-1.6}] [expr {$b+2.9}] $x0 [expr {$b+3.5}]
        if {$row eq "r"} { V1 [expr {$x0-1.3}] [expr {$b+3.2}] }
        # input port
        R metal1 [expr {$x0-0.5}] [expr {$b+1.655}] $x0 [expr {$b+1.825}]
        incr k
    }
    # spines: VSS on the left (down to the comparators' VSS rail around their row), VLOW left and right
    R metal2 [expr {$x0-3.0}] [expr {$hd+0.3}] [expr {$x0-2.4}] [expr {$y0 + ($k-1)*$H + 0.6}]
    V1 [expr {$x0-2.7}] [expr {$hd+0.5}]
    R metal1 -1.0 [expr {$hd+0.3}] [expr {$x0-2.4}] [expr {$hd+0.7}]
    V1 -0.7 [expr {$hd+0.5}]
    R metal2 -1.0 0 -0.4 [expr {$hd+0.7}]
    R metal1 -1.0 0 0 0.6
    V1 -0.7 0.3
    R metal2 [expr {$x0-1.6}] $yrd [expr {$x0-1.0}] [expr {$base(r)+3.5}]
    V1 [expr {$x0-1.3}] [expr {$yrd+0.3}]
    R metal2 $xr $yrd [expr {$xr+0.6}] [expr {$y0 + ($k-1)*$H + 3.5}]
    V1 [expr {$xr+0.3}] [expr {$yrd+0.3}]
    # the core's nets: from the sharpeners' metal-2 bars down to the channel, then to the comparators;
    # the reference's columns run on up to slice 0's row, so that both are of one length
    foreach {net row dx} {s0i s0 -0.6 ri r 0.6 s0s s0 3.0 rs r 4.4 rd r 9.4} {
        set xv [expr {$xs + $dx}]
        set yb [expr {$base($row) + 2.48}]
        V2 $xv $yb
        R metal3 [expr {$xv-0.25}] [expr {$yb-0.25}] [expr {$xv+0.25}] [expr {$yb+0.25}]
        M4 $net $xv [expr {$base(s0) + 2.48}] $yc($net) 0 1
        V3 $xv $yb
        set xl($net) [list $xv]
    }
    set xl(rst) {}
    foreach {inst a b q} {xdr s0s rs ck1 xdn s0s rd fin xdf s0i ri ck2} i {0 1 2} {
        set xo [expr {$i * $wd}]
        foreach net [list $a $b rst] port {a b rst} {
            lassign $::trk(cedar_dcomp,$port) yp x1 x2
            set xp [expr {$xo + ($x1 + $x2) / 2.0}]
            # where the net's column from the slices comes down close by, go on straight below it
            foreach xc $xl($net) {
                if {abs($xc - $xp) < 1.0} {
                    R metal3 [expr {min($xc,$xp)-0.19}] [expr {$yp-0.17}] [expr {max($xc,$xp)+0.19}] [expr {$yp+0.17}]
                    set xp $xc
                }
            }
            M4 $net $xp $yc($net) $yp
            lappend xl($net) $xp
        }
        lassign $::trk(cedar_dcomp,q) yq x1 x2
        set xq [expr {$xo + ($x1 + $x2) / 2.0}]
        M4 $q $xq $yq -1.5 1 0
        P $q [dict get {ck1 13 ck2 14 fin 15} $q] metal4 [expr {$xq-0.17}] -1.5 [expr {$xq+0.17}] -1.0
    }
    # rs matched to s0s: s0s reaches a second comparator (finish, xdn) where rs reaches the finish
    # delay inside its own sharpener, so rs gets the same wire there, unconnected: a metal-4 column of
    # the same length down into xdn (between the sharpeners' ri and s0s columns) and a metal-3 piece
    # as long as a comparator's input track plus ::stub, on the input tracks' line between xdn's a
    # track and its rst track (no net of the race under it). ::stub balances what is left (the
    # comparators' inner couplings to s0s, which reaches two of them): 12 um brought s0s and rs to
    # within 0.5 fF of each other (extracted, tt).
    lassign $::trk(cedar_dcomp,a) ya xa1 xa2
    set xm [expr {$xs + 1.8}]
    M4 rs $xm $yc(rs) $ya 1 0
    R metal3 [expr {$wd + $xa2 + 0.4}] [expr {$ya-0.17}] [expr {$wd + $xa2 + 0.4 + $xa2 - $xa1 + $::stub}] [expr {$ya+0.17}]
    V3 $xm $ya
    lappend xl(rs) $xm
    # equal wires: s0s and rs on tracks of one extent, as s0i and ri
    foreach {p q} {s0s rs s0i ri} {
        set l [lsort -real [concat $xl($p) $xl($q)]]
        set xl($p) $l
        set xl($q) $l
    }
    foreach net {rst s0s rs s0i ri rd} {
        set l [lsort -real $xl($net)]
        R metal3 [expr {[lindex $l 0] - 0.4}] [expr {$yc($net)-0.17}] [expr {[lindex $l end] + 0.4}] [expr {$yc($net)+0.17}]
        set xle($net) [expr {[lindex $l 0] - 0.4}]
    }
    # ports, in the schematic's order
    set i 1
    foreach {row net} {s0 in0 s1 in1 s2 in2 s3 in3 r inr} {
        P $net $i metal1 [expr {$x0-0.5}] [expr {$base($row)+1.655}] $x0 [expr {$base($row)+1.825}]
        incr i
    }
    foreach {row net} {s0 vct0 s1 vct1 s2 vct2 s3 vct3} {
        P $net $i metal1 [expr {$x0-1.0}] [expr {$base($row)+2.9}] [expr {$x0-0.4}] [expr {$base($row)+3.5}]
        incr i
    }
    foreach net {rst s0s rs} {
        P $net $i metal3 $xle($net) [expr {$yc($net)-0.17}] [expr {$xle($net)+0.8}] [expr {$yc($net)+0.17}]
        incr i
    }
    P vlow 16 metal2 [expr {$x0-1.6}] [expr {$base(r)+2.9}] [expr {$x0-1.0}] [expr {$base(r)+3.5}]
    P vss 17 metal2 -1.0 0 -0.4 0.6
    save cedar_core
}
core

# Write every cell (the device generators' too) and the GDS that `make` builds.
foreach c [cellname list allcells] { if {$c ne "(UNNAMED)"} { load $c; save $c } }
load cedar_core
gds write cedar_core.gds
if {![info exists ::keep_open]} { quit -noprompt }
