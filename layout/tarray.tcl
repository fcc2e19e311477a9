set width 17.4   ;# slice pitch, set by the drivers
set height 26.7
set pitch 1.6    ;# logic columns
set rail 0.48    ;# supply rail width

snap internal

# HELPERS
proc u {value} {return [expr {round($value * 200)}]}

proc rect {layer x0 y0 x1 y1} {
    box values [u [expr {min($x0, $x1)}]] [u [expr {min($y0, $y1)}]] \
        [u [expr {max($x0, $x1)}]] [u [expr {max($y0, $y1)}]]
    paint $layer
}

proc via1 {x y {dx 0.16}} {
    rect m1 [expr {$x - $dx}] [expr {$y - 0.16}] [expr {$x + $dx}] [expr {$y + 0.16}]
    rect m2 [expr {$x - $dx}] [expr {$y - 0.16}] [expr {$x + $dx}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# wire on one layer along x or y, centred on the given line
proc hwire {layer y x0 x1 {w 0.2}} {
    rect $layer $x0 [expr {$y - $w / 2.0}] $x1 [expr {$y + $w / 2.0}]
}
proc vwire {layer x y0 y1 {w 0.3}} {
    rect $layer [expr {$x - $w / 2.0}] $y0 [expr {$x + $w / 2.0}] $y1
}

# tap strip along its longer side: diffusion, contacts and metal1 over them
proc tap {kind x0 y0 x1 y1 {metal 1}} {
    set diffusion [dict get {psc psd nsc nsd} $kind]
    if {$x1 - $x0 > $y1 - $y0} {
        rect $diffusion [expr {$x0 - 0.12}] $y0 [expr {$x1 + 0.12}] $y1
        rect li [expr {$x0 - 0.08}] $y0 [expr {$x1 + 0.08}] $y1
    } else {
        rect $diffusion $x0 [expr {$y0 - 0.12}] $x1 [expr {$y1 + 0.12}]
        rect li $x0 [expr {$y0 - 0.08}] $x1 [expr {$y1 + 0.08}]
    }
    rect $kind $x0 $y0 $x1 $y1
    if {$metal} {rect mcon $x0 $y0 $x1 $y1}
}

# TABLE
# Rows of cells/tarray_sizes.txt by array, each with its class, channels and
# W/L of S1 NMOS, S1 PMOS, shunt, S2 NMOS and S2 PMOS.
set switches {s1n s1p shunt s2n s2p}

proc read_table {path} {
    global switches
    set table [dict create]
    set file [open $path]
    set lines [split [read $file] "\n"]
    close $file
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} [lindex [split $line "#"] 0]]
        if {$fields eq ""} continue
        if {[llength $fields] != 10} {
            error "$path:$number: [llength $fields] fields, expected 10"
        }
        lassign $fields array class first last
        set row [dict create class $class first $first last $last]
        foreach column $switches text [lrange $fields 4 8] {
            set size [split $text /]
            if {[llength $size] != 2 || ![string is double -strict [lindex $size 0]]
                    || ![string is double -strict [lindex $size 1]]} {
                error "$path:$number: $column size $text is not W/L"
            }
            dict set row $column $size
        }
        dict lappend table $array $row
    }
    dict for {array rows} $table {
        set next 0
        foreach row $rows {
            if {[dict get $row first] != $next || [dict get $row last] < $next} {
                error "$path: $array does not list channels 0 to N-1 once each, in order"
            }
            set next [expr {[dict get $row last] + 1}]
        }
    }
    return $table
}

proc width_of {row column} {return [lindex [dict get $row $column] 0]}
proc length_of {row column} {return [lindex [dict get $row $column] 1]}

proc widest {rows column index} {
    set most 0
    foreach row $rows {set most [expr {max($most, [lindex [dict get $row $column] $index])}]}
    return $most
}

# Sizes that the slice below cannot hold stop the run, naming the size.
proc refuse {array row column reason} {
    error "tarray.tcl: $array [dict get $row class] $column [join [dict get $row $column] /]: $reason"
}

proc check {array rows} {
    global switches
    foreach row $rows {
        foreach column $switches {
            if {[width_of $row $column] < 0.42 || [length_of $row $column] < 0.15} {
                refuse $array $row $column "below the kit's minimum of 0.42/0.15"
            }
        }
        foreach {first second} {s1n s2n s1p s2p} {
            if {[width_of $row $first] != [width_of $row $second]} {
                refuse $array $row $second "S1 and S2 share one column, so their widths must equal $first's"
            }
        }
        foreach {first second} {s1n s1p s2n s2p} {
            if {[length_of $row $first] != [length_of $row $second]} {
                refuse $array $row $second "NMOS and PMOS share one row, so their lengths must equal $first's"
            }
            if {[length_of $row $first] > 1} {
                refuse $array $row $first "the rows hold a series L of up to 1 um"
            }
        }
        if {[width_of $row shunt] > 4.5} {
            refuse $array $row shunt "the shunt stands between the ring and the mx band, which holds W up to 4.5 um"
        }
    }
    # The gate and vdd risers must stay left of the drivers' own routes.
    set lh [widest $rows shunt 1]
    set wn [widest $rows s1n 0]
    set wp [widest $rows s1p 0]
    if {$lh + $wn + $wp > 8.2} {
        error "tarray.tcl: $array: shunt L $lh, NMOS W $wn and PMOS W $wp add up to more than the 8.2 um that fits under the drivers"
    }
}

set table [read_table [file normalize [file join [file dirname [info script]] .. cells tarray_sizes.txt]]]
dict for {array rows} $table {check $array $rows}

# DEVICES
# Each device is drawn by the kit's generator into its own cell, with its
# gate contact on one side only, and is later placed by its channel centre.
proc device {name model w l pads} {
    global centre
    load $name -silent
    box values 0 0 0 0
    set params [dict merge [sky130::${model}_defaults] \
        [list w $w l $l guard 0 topc [expr {$pads ne "bottom"}] botc [expr {$pads ne "top"}]]]
    sky130::${model}_draw $params
    box values -20000 -20000 20000 20000
    select area [expr {[string match *pfet* $model] ? "pmos" : "nmos"}]
    lassign [select bbox] x0 y0 x1 y1
    select clear
    set centre($name) [list [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
    save $name
}

proc put {name x y {turn 0}} {
    global centre
    lassign $centre($name) cx cy
    box values [u $x] [u $y] [u $x] [u $y]
    if {$turn} {
        getcell $name 90 child $cx $cy parent [u $x] [u $y]
    } else {
        getcell $name child $cx $cy parent [u $x] [u $y]
    }
}

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
foreach side {top bottom} {
    device logic_n_$side $nfet 0.42 0.15 $side
    device logic_p_$side $pfet 0.84 0.15 $side
    device delay_n_$side $nfet 0.42 7 $side
    device delay_p_$side $pfet 0.42 3.5 $side
}

# one cell for each switch size, named by it
proc switch_cell {model size} {
    global centre
    lassign $size w l
    set name [string map {. p} "[expr {[string match *pfet* $model] ? "p" : "n"}]_${w}_$l"]
    if {![info exists centre($name)]} {device $name $model $w $l both}
    return $name
}

# gate contact offsets from the channel centre, as the generator draws them
proc pad_x {l} {return [expr {max(0.145, $l / 2.0 - 0.02)}]}
proc pad_n {w} {return [list [expr {$w / 2.0 + 0.16}] [expr {$w / 2.0 + 0.39}]]}
proc pad_p {w} {return [list [expr {$w / 2.0 + 0.205}] [expr {$w / 2.0 + 0.435}]]}

# RING
# Substrate ring on the slice edge, in metal all round except where the
# vdd rails cross it.
proc ring {} {
    global width height vdd_rails
    set a 0.165
    set b 0.335
    set c 0.75
    foreach y [list $a [expr {$height - $b}]] {
        rect psd $a $y [expr {$width - $a}] [expr {$y + 0.17}]
        tap psc $c $y [expr {$width - $c}] [expr {$y + 0.17}]
        hwire m1 [expr {$y + 0.085}] 0.105 [expr {$width - 0.105}] 0.29
    }
    foreach x [list $a [expr {$width - $b}]] {
        rect psd $x $a [expr {$x + 0.17}] [expr {$height - $a}]
        tap psc $x $c [expr {$x + 0.17}] [expr {$height - $c}] 0
    }
    set bottom $c
    foreach y [concat $vdd_rails [expr {$height + 0.5}]] {
        set top [expr {min($y - 0.6, $height - $c)}]
        foreach x [list $a [expr {$width - $b}]] {
            rect mcon $x $bottom [expr {$x + 0.17}] $top
            vwire m1 [expr {$x + 0.085}] [expr {$bottom - 0.06}] [expr {$top + 0.06}] 0.29
        }
        set bottom [expr {$y + 0.6}]
    }
    foreach x [list 0.25 [expr {$width - 0.25}]] {
        vwire m1 $x 0.105 0.8 0.29
        vwire m1 $x [expr {$height - 0.8}] [expr {$height - 0.105}] 0.29
    }
}

# SUPPLY RAILS
proc vss_rail {y} {
    global width rail
    hwire m1 $y 0 $width $rail
    tap psc 1.0 [expr {$y - 0.085}] [expr {$width - 1.0}] [expr {$y + 0.085}]
}
proc vdd_rail {y} {
    global width rail
    hwire m1 $y 0 $width $rail
    tap nsc 1.2 [expr {$y - 0.085}] [expr {$width - 1.2}] [expr {$y + 0.085}]
}

# LOGIC COLUMN
# One NMOS and one PMOS on a common vertical line. The row puts the PMOS above
# (up 1) or below (up -1) the NMOS, with both gate contacts facing the gap.
# The output side is +dir, the rail side -dir.
proc column {x dir row n p {nrail 1} {prail 1}} {
    lassign $row yn yp up yss ydd
    lassign $n nw nl ncell
    lassign $p pw pl pcell
    set nside [expr {$up > 0 ? "top" : "bottom"}]
    set pside [expr {$up > 0 ? "bottom" : "top"}]
    put ${ncell}_$nside $x $yn
    put ${pcell}_$pside $x $yp

    # rail side strips
    set sn [expr {$x - $dir * ($nl / 2.0 + 0.145)}]
    set sp [expr {$x - $dir * ($pl / 2.0 + 0.145)}]
    if {$nrail} {vwire m1 $sn $yn $yss 0.23}
    if {$prail} {vwire m1 $sp $yp $ydd 0.23}

    # gate line across the gap
    set gn [expr {$yn + $up * [lindex [pad_n $nw] 0]}]
    set gp [expr {$yp - $up * [lindex [pad_p $pw] 0]}]
    vwire m1 $x $gn $gp 0.29
}

# output line of a column, from the NMOS drain to the PMOS drain through the gap
proc output {x dir row n p ymid} {
    lassign $row yn yp up
    set on [expr {$x + $dir * ([pad_x [lindex $n 1]] + 0.21)}]
    set op [expr {$x + $dir * ([pad_x [lindex $p 1]] + 0.21)}]
    vwire m1 $on $yn [expr {$ymid + 0.1 * $up}] 0.14
    vwire m1 $op [expr {$ymid - 0.1 * $up}] $yp 0.14
    if {$on != $op} {hwire m1 $ymid $on $op 0.2}
}

set logic_n {0.42 0.15 logic_n}
set logic_p {0.84 0.15 logic_p}
set delay_n {0.42 7 delay_n}
set delay_p {0.42 3.5 delay_p}

# VERTICAL PLAN
set s1 2.5        ;# lower switch row
set plane {5.5 8.3}
set mx_y 6.9
set riser_top 8.75
set track1 {9.4 9.95}
set vdd_rails {10.6 21.865}
set vss_rails {14.985 17.9 25.83}
set track2 {15.8 16.3 16.8 17.3}
set row1 [list 14.225 11.57 -1 14.985 10.6]
set row2 [list 18.66 21.105 1 17.9 21.865]
set row3 [list 25.07 22.625 -1 25.83 21.865]

# DRIVERS
# The ring, the rails and the gate logic are the same in every slice.
load drivers -silent
ring
foreach y $vdd_rails {vdd_rail $y}
foreach y $vss_rails {vss_rail $y}

set x0 1.6
proc col {k} {global x0 pitch; return [expr {$x0 + $k * $pitch}]}
lassign $row1 yn1 yp1
set link [expr {$yp1 + 1.13}]     ;# chain links in the gap
set jump [expr {$yp1 + 1.23}]     ;# NOR output jumpers
set feed [expr {$yp1 + 1.78}]     ;# vias of signals from above

# inverters and NOR gates of the first row, from the left:
# drv_s drv_h nor_h(b a) | inv_on nor_s(a b) drv_p drv_n
# The shunt chain runs leftwards and the series chain rightwards.
foreach {k dir} {0 -1 1 -1 4 1 7 1 8 1} {
    column [col $k] $dir $row1 $logic_n $logic_p
    output [col $k] $dir $row1 $logic_n $logic_p $link
}

proc nor {a dir} {
    global row1 logic_n logic_p pitch link jump
    lassign $row1 yn yp
    set xa [col $a]
    set xb [expr {$xa + $dir * $pitch}]
    column $xa $dir $row1 $logic_n $logic_p 1 1
    column $xb $dir $row1 $logic_n $logic_p 0 0
    # NMOS in parallel, their shared drain between the columns
    vwire m1 [expr {$xb + $dir * 0.22}] $yn [lindex $row1 3] 0.23
    rect m1 [expr {$xa + $dir * 0.105}] [expr {$yn - 0.21}] [expr {$xb - $dir * 0.105}] [expr {$yn + 0.21}]
    # PMOS in series
    rect m1 [expr {$xa + $dir * 0.105}] [expr {$yp - 0.42}] [expr {$xb - $dir * 0.105}] [expr {$yp + 0.42}]
    # output from the PMOS drain only, joined to the NMOS drains in metal2
    set xm [expr {($xa + $xb) / 2.0}]
    set xo [expr {$xb + $dir * 0.445}]
    vwire m1 [expr {$xb + $dir * 0.355}] $yp [expr {$jump + 0.16}] 0.14
    via1 $xm $yn
    vwire m2 $xm $yn $jump
    hwire m2 $jump $xm $xo 0.3
    via1 $xo $jump
}
nor 3 -1
nor 5 1

# links along the chain
proc chain {from to dir} {
    global link
    hwire m1 $link [expr {[col $from] + $dir * 0.285}] [col $to]
}
chain 1 0 -1
chain 2 1 -1
chain 4 5 1
chain 6 7 1
chain 7 8 1
hwire m1 $feed [col 3] [col 4]

# DELAY ROWS
# dly_n in the second row, dly_h in the third, each pair left to right.
set xa 4.7
set xb 12.7
foreach row [list $row2 $row3] {
    lassign $row yn yp up
    set ymid [expr {$yn + $up * 1.2}]
    foreach x [list $xa $xb] {
        column $x 1 $row $delay_n $delay_p
        output $x 1 $row $delay_n $delay_p $ymid
    }
    hwire m1 $ymid [expr {$xa + 3.62}] $xb
}

# WELLS
rect nwell 0.8 10.15 [expr {$width - 0.8}] 13.0
rect nwell 0.8 19.8 [expr {$width - 0.8}] 24.2

# ROUTES BETWEEN ROWS
# metal2 runs up and down, metal1 along the channel tracks
proc route {x0 y0 ytrack x1 y1} {
    via1 $x0 $y0
    vwire m2 $x0 $y0 $ytrack
    via1 $x0 $ytrack
    hwire m1 $ytrack $x0 $x1 0.2
    via1 $x1 $ytrack
    vwire m2 $x1 $ytrack $y1
    via1 $x1 $y1
}
set gs_x 1.155    ;# shunt gate riser
set strap_x 9.0   ;# vdd strap
vwire m2 $gs_x $riser_top $feed
via1 $gs_x $feed

lassign $track2 t_gs t_gn2 t_gnl t_gsl
set yn2 [lindex $row2 0]
set yn3 [lindex $row3 0]
route $gs_x $feed $t_gs 5.6 [expr {$yn3 - 0.53}]
route [expr {[col 8] + 0.445}] $feed $t_gn2 3.0 [expr {$yn2 + 0.53}]
route [col 2] $feed $t_gnl 15.4 [expr {$yn2 + 1.2}]
route [col 6] $feed $t_gsl 16.2 [expr {$yn3 - 1.2}]

# select input from the top edge
set on_x [expr {([col 3] + [col 4]) / 2.0}]
vwire m2 $on_x $feed $height
via1 $on_x $feed

save drivers

# SLICES
# One slice for each class. The columns are placed for the widest devices of
# the array, so every slice has its gate and vdd risers in the same place.
# Each device sits against the gate side of its column.
proc slice {array row} {
    global s1 x_left p_right gn_x gp_x vdd_x xmx gs_x strap_x plane mx_y riser_top \
        track1 vdd_rails width link feed nfet pfet
    set l1 [length_of $row s1n]
    set l2 [length_of $row s2n]
    set wn [width_of $row s1n]
    set wp [width_of $row s1p]
    lassign [dict get $row shunt] wh lh
    set s2 [expr {$s1 + max(1.6, ($l1 + $l2) / 2.0 + 1.1)}]
    set mid [expr {($s1 + $s2) / 2.0}]
    set xh [expr {1.05 + $lh / 2.0}]
    set xn [expr {$x_left + $wn / 2.0}]
    set xp [expr {$p_right - $wp / 2.0}]
    set xin $xn
    foreach column {s1n s1p shunt s2n s2p} model [list $nfet $pfet $nfet $nfet $pfet] {
        set cell($column) [switch_cell $model [dict get $row $column]]
    }

    load ${array}_[dict get $row class] -silent
    box values 0 0 0 0
    getcell drivers child 0 0 parent 0 0

    # SWITCHES
    # S1 below S2 in each column, turned so that the input enters the bottom
    # diffusion and mx leaves the top one. The shunt sits left of the NMOS column.
    put $cell(s1n) $xn $s1 1
    put $cell(s2n) $xn $s2 1
    put $cell(s1p) $xp $s1 1
    put $cell(s2p) $xp $s2 1
    put $cell(shunt) $xh $mid

    # middle node
    set bottom [expr {$s1 + $l1 / 2.0 + 0.03}]
    set top [expr {$s2 - $l2 / 2.0 - 0.03}]
    set bar [expr {min(0.29, $wh / 2.0)}]
    rect m1 $x_left $bottom [expr {$x_left + $wn}] $top
    rect m1 [expr {$p_right - $wp}] $bottom $p_right $top
    rect m1 [expr {$xh + $lh / 2.0 + 0.03}] [expr {$mid - $bar}] [expr {$p_right - $wp}] [expr {$mid + $bar}]

    # input and mx bars under and over the columns
    set input_y [expr {$s1 - $l1 / 2.0 - 0.42}]
    set mx_bar_y [expr {$s2 + $l2 / 2.0 + 0.42}]
    rect m1 $x_left [expr {$input_y - 0.16}] $p_right [expr {$input_y + 0.16}]
    rect m1 $x_left [expr {$mx_bar_y - 0.16}] $p_right [expr {$mx_bar_y + 0.16}]

    # shunt source to the ring
    rect m1 0.25 [expr {$mid - $bar}] [expr {$xh - $lh / 2.0 - 0.03}] [expr {$mid + $bar}]

    # gates: NMOS pair joined in metal2 over the middle node, PMOS pair on metal1
    via1 $gn_x $s1 0.13
    via1 $gn_x $s2 0.13
    vwire m2 $gn_x $s1 $s2
    vwire m1 $gp_x [expr {$s1 - 0.23}] $riser_top 0.23
    vwire m1 $gn_x [expr {$s2 - 0.23}] $riser_top 0.23
    vwire m1 $gs_x [expr {$mid + $wh / 2.0 + 0.16}] $riser_top 0.23

    # The unused gate contacts (NMOS right, PMOS left, shunt bottom) are too
    # small for the metal1 area rule at L = 0.15, so each gets a patch of
    # minimum area.
    foreach y [list $s1 $s2] {
        rect m1 [expr {$x_left + $wn + 0.16}] [expr {$y - 0.185}] [expr {$x_left + $wn + 0.39}] [expr {$y + 0.185}]
        rect m1 [expr {$p_right - $wp - 0.435}] [expr {$y - 0.185}] [expr {$p_right - $wp - 0.205}] [expr {$y + 0.185}]
    }
    rect m1 [expr {$xh - 0.185}] [expr {$mid - $wh / 2.0 - 0.39}] [expr {$xh + 0.185}] [expr {$mid - $wh / 2.0 - 0.16}]

    # PMOS well and its tap
    rect nwell [expr {$p_right - $wp - 0.85}] [expr {$s1 - max($l1, 0.5) / 2.0 - 0.65}] \
        [expr {$vdd_x + 0.6}] [expr {$s2 + max($l2, 0.5) / 2.0 + 0.65}]
    tap nsc [expr {$vdd_x - 0.085}] [expr {$s1 - 0.5}] [expr {$vdd_x + 0.085}] [expr {$s2 + 0.5}]
    vwire m1 $vdd_x [expr {$s1 - 0.56}] $riser_top 0.29

    # input entry, shielded by grounded metal2 on both sides
    vwire m2 $xin 0 $input_y 0.3
    via1 $xin $input_y
    foreach side {-1 1} {
        set x [expr {$xin + $side * 0.8}]
        vwire m2 $x 0 [expr {$input_y - 0.43}] 0.3
        via1 $x 0.25
    }

    # MX BAND
    # mx on metal3 between grounded metal3 lines, over a grounded metal2 plane.
    lassign $plane p0 p1
    rect m2 0 $p0 $width $p1
    rect m3 0 [expr {$mx_y - 1.3}] $width [expr {$mx_y - 0.9}]
    rect m3 0 [expr {$mx_y + 0.9}] $width [expr {$mx_y + 1.3}]
    rect m3 0 [expr {$mx_y - 0.2}] $width [expr {$mx_y + 0.2}]
    foreach x {1.0 3.0 8.0 11.0 14.0 16.4} {
        if {abs($x - $xmx) < 1.0} continue
        via2 $x [expr {$mx_y - 1.1}]
        via2 $x [expr {$mx_y + 1.1}]
    }
    foreach x [list 0.25 [expr {$width - 0.25}]] {
        foreach y {5.9 7.9} {via1 $x $y}
    }

    # mx drop through a hole in the plane
    box values [u [expr {$xmx - 0.5}]] [u $p0] [u [expr {$xmx + 0.5}]] [u [expr {$mx_y + 0.5}]]
    erase m2
    via1 $xmx $mx_bar_y
    vwire m2 $xmx $mx_bar_y $mx_y 0.3
    via2 $xmx $mx_y

    # risers up to the drivers
    foreach x [list $gn_x $gp_x $vdd_x $gs_x] {via1 $x $riser_top}
    lassign $track1 t_gn t_gp
    route $gn_x $riser_top $t_gn [expr {[col 8] + 0.445}] $feed
    route $gp_x $riser_top $t_gp [expr {[col 7] + 0.445}] $link

    # vdd riser and the strap between the rails of the first and the delay rows
    lassign $vdd_rails y0 y1
    vwire m2 $vdd_x $riser_top $y0
    via1 $vdd_x $y0
    via1 $strap_x $y0
    vwire m2 $strap_x $y0 $y1
    via1 $strap_x $y1
    hwire m2 $y0 $vdd_x $strap_x 0.32

    # Two vias closer than their spacing are drawn as one contact, which
    # Magic then cuts as one.
    if {abs($vdd_x - $strap_x) < 0.6} {hwire via1 $y0 $vdd_x $strap_x 0.26}

    save ${array}_[dict get $row class]
    return $xin
}

# PORTS
proc pin {name layer x y} {
    rect $layer [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    box values [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
    port make
}

# ARRAYS
dict for {array rows} $table {
    set wn [widest $rows s1n 0]
    set x_left [expr {1.9 + [widest $rows shunt 1]}]                  ;# NMOS column, gate side
    set p_right [expr {$x_left + $wn + 1.3 + [widest $rows s1p 0]}]   ;# PMOS column, gate side
    set gn_x [expr {$x_left - 0.275}]
    set gp_x [expr {$p_right + 0.32}]
    set vdd_x [expr {$gp_x + 0.78}]
    set xmx [expr {$x_left + $wn + 0.05}]

    set slices {}
    foreach row $rows {
        set xin [slice $array $row]
        for {set k [dict get $row first]} {$k <= [dict get $row last]} {incr k} {
            lappend slices ${array}_[dict get $row class] $xin
        }
    }

    load $array -silent
    set k 0
    foreach {cell xin} $slices {
        box values [u [expr {$k * $width}]] 0 [u [expr {$k * $width}]] 0
        getcell $cell child 0 0 parent [u [expr {$k * $width}]] 0
        incr k
    }

    pin vdd m1 0.05 [lindex $vdd_rails 0]
    pin vss m1 0.05 [lindex $vss_rails 0]
    pin mx m3 0.1 $mx_y
    set k 0
    foreach {cell xin} $slices {
        pin in$k m2 [expr {$k * $width + $xin}] 0.05
        pin on$k m2 [expr {$k * $width + $on_x}] [expr {$height - 0.05}]
        incr k
    }

    save $array
    gds write $array.gds
}
quit -noprompt
