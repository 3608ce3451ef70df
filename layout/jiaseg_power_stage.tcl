# SIZES (the schematic's; a change of value is one edit here)
set L       0.45   ;# every MOS length
set W_CS    7.5    ;# common-source devices, 300u ng=40
set NF_CS   40
set W_CG    9.0    ;# cascodes, 360u ng=40, the same pitch as the common-source devices
set W_SS    6.0    ;# series switch, 120u ng=20
set NF_SS   20
set W_SH    5.0    ;# shunt switch, 20u ng=4
set NF_SH   4
set W_REP   7.5    ;# sense replica, 75u ng=10
set NF_REP  10
set W_CGR   9.0    ;# sense cascode, 90u ng=10
set W_PCS   4.0    ;# sense-cascode pass pmos
set W_NCS   2.0    ;# sense-cascode pull-down nmos
set W_DUM   6.0    ;# dummies at both ends of the array
set NF_DUM  4
set RPW_W   0.5  ; set RPW_L  40.4 ; set RPW_N  5    ;# p-well and isolation-well resistors, five bars each
set RSG_W   0.5  ; set RSG_L  40.0                  ;# switch-gate resistors (series and shunt)
set RB_W    2.0  ; set RB_L   1.8                   ;# Rb
set RCAS_W  1.0  ; set RCAS_L 7.0                   ;# cascode-gate feed
set CCAS    30.0                                    ;# each of the four cascode-gate cap_cmim (w = l)
set ISO_W   40.0 ; set ISO_L  20.0                  ;# isolbox of each series switch, to the ring's outer edges
set CG_GAP  2.4    ;# between the cascodes' source and drain straps
set COV     90                                      ;# source and drain via coverage (%), clears the gate strips

# PLACE
set P       50.0   ;# segment pitch
set XSEG    {-88.0 -38.0 38.0 88.0}   ;# segment centres, sense replica at x = 0
set DSEG    {-1 -1 1 1}   ;# -1: drawn mirrored (segments 0 and 1)
set XDUM    118.0         ;# dummies at -XDUM .. and .. XDUM
set Y_BUS0  0.0   ; set Y_BUS1 6.0     ;# gate bus
set Y_VDD0  7.0   ; set Y_VDD1 8.0     ;# vdd line
set Y_RES   9.0                      ;# resistor band
set Y_ISO   66.0                     ;# isolated p-wells
set Y_VSS0  88.0  ; set Y_VSS1 98.0    ;# vss bus over the common-source row
set Y_CS    94.0                     ;# common-source row
set Y_CG    105.5                    ;# cascode row
set Y_VCAS0 115.8 ; set Y_VCAS1 116.8  ;# vcas line
set Y_DRN0  111.0 ; set Y_DRN1 120.0  ;# drain bus, clear of the cascodes' source straps
set Y_TAP0  117.6 ; set Y_TAP1 119.1  ;# substrate tap row above the cascodes
set X_TAP   121.5                    ;# its ends, past both dummies
set XTAP    [list -$X_TAP -119.0 -64.5 -61.5 -14.5 -11.5 11.5 14.5 61.5 64.5 119.0 $X_TAP]   ;# its vss straps
set X_END   125.0         ;# ends of the buses
set X_MIM   130.0         ;# first cascode-gate capacitor

if {[info exists env(OUT)]} {set out $env(OUT)} else {set out build/gds}
file mkdir $out

# SMALL PROCS FOR REPEATED PLACEMENT

# One kit generator cell, drawn once for each set of parameters.
proc mk {type params} {
    set p [dict merge [sg13g2::${type}_defaults] $params]
    if {[catch {set p [sg13g2::${type}_check $p]} err]} {puts stderr "check $type: $err"}
    set g [magic::gencell_makecell sg13g2::$type {*}$p]
    units microns
    return $g
}

# Place a generated cell with its boundary's lower-left corner at (x, y).
proc put {cell x y} {
    load jiaseg_power_stage
    select top cell
    units microns
    box position $x $y
    getcell $cell
    select clear
}

# Paint a rectangle (global um).
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

# A via between two metals over a rectangle: both metals over all of it, the cuts inset so that
# the metals enclose them.
array set VIAMET {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5} via5 {m5 m6} via6 {m6 m7}}
array set VIAIN  {via1 0.06 via2 0.06 via3 0.06 via4 0.06 via5 0.35 via6 0.0}
proc via {v x1 y1 x2 y2} {
    global VIAMET VIAIN
    foreach m $VIAMET($v) {rect $m $x1 $y1 $x2 $y2}
    set i $VIAIN($v)
    rect $v [expr {min($x1,$x2)+$i}] [expr {min($y1,$y2)+$i}] [expr {max($x1,$x2)-$i}] [expr {max($y1,$y2)-$i}]
}
# A stack of vias from metal a to metal b (1..7).
proc stack {a b x1 y1 x2 y2} {
    for {set m $a} {$m < $b} {incr m} {via via$m $x1 $y1 $x2 $y2}
}

# A port label on a metal, in the order of the .subckt line.
proc pin {name layer x y} {
    box values [expr {$x-0.05}] [expr {$y-0.05}] [expr {$x+0.05}] [expr {$y+0.05}]
    label $name c $layer
    select area label
    port make
    select clear
}
# A label that names an inner net in the extraction: the wells, and the nets that the macro's
# benches and the stage bench probe.
proc net {name layer x y} {
    box values [expr {$x-0.05}] [expr {$y-0.05}] [expr {$x+0.05}] [expr {$y+0.05}]
    label $name c $layer
}

# Segment-local x: lx measured from the segment's centre xc, towards its outer side when d = 1.
proc gx {xc d lx} {expr {$xc + $d*$lx}}
proc lrect {xc d layer lx1 y1 lx2 y2} {rect $layer [gx $xc $d $lx1] $y1 [gx $xc $d $lx2] $y2}
proc lvia {xc d v lx1 y1 lx2 y2} {via $v [gx $xc $d $lx1] $y1 [gx $xc $d $lx2] $y2}
proc lstack {xc d a b lx1 y1 lx2 y2} {stack $a $b [gx $xc $d $lx1] $y1 [gx $xc $d $lx2] $y2}
# Global x of the lower-left corner of a cell of width w that spans lx .. lx+w.
proc lput {xc d cell lx w y} {put $cell [expr {$d > 0 ? $xc+$lx : $xc-$lx-$w}] $y}

# MOS finger geometry of the kit's generator (origin: left edge of the diffusion, bottom of the
# poly). Contact column k is at x0 + 0.83 k; even columns are drains, odd ones sources. Each
# column has a Metal2 stripe over COV % of it; the gates are joined by Metal2 strips at the
# bottom and the top.
proc mos_width {nf} {expr {0.83*$nf + 0.3}}
proc stripe {w} {
    global COV
    set yc [expr {($w+0.74)/2.0}]
    set h [expr {($w-0.15)*$COV/200.0 + 0.045}]
    list [expr {$yc-$h}] [expr {$yc+$h}]
}
# Metal2 stripes of the common-source devices and cascodes, drains over the upper half only and
# sources over the lower half only. The generator's stripes over 90% of every column gave 43 fF
# from each segment's drain to its cascode node, which turned the cascode into a Colpitts loop
# (|S22| of 1.008 at 9.4 GHz, mu 0.992 at tt); these gave 24 fF, and 28 fF with the 360 um
# cascodes, whose straps lie CG_GAP apart.
proc half_stripes {x0 y0 nf w} {
    lassign [stripe $w] s0 s1
    set yc [expr {($w+0.74)/2.0}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0+0.83*$k+0.15}]
        # The kit's helper grows Metal2 0.045 um past the box at both ends: each stripe reaches
        # 0.05 um past the ends of its strap's Via2 at the outer end and 0.14 um at the inner one.
        if {$k % 2 == 0} {
            set y1 [expr {$y0+$yc+0.205}] ; set y2 [expr {$y0+$s1-0.045}]
        } else {
            set y1 [expr {$y0+$s0+0.045}] ; set y2 [expr {$y0+$yc-0.205}]
        }
        box values [expr {$x-0.105}] $y1 [expr {$x+0.105}] $y2
        # The helper reads the box in internal units, as the generators call it.
        units internal
        sg13g2::via1_draw horz 2
        units microns
    }
}
# Metal3 strap over the lower (sources) or upper (drains) half, with a Via2 on each such stripe.
# The halves are 0.6 um apart (Metal3 next to a wide plate).
proc strap {x0 y0 nf w half {gap 0.6}} {
    lassign [stripe $w] s0 s1
    set yc [expr {($w+0.74)/2.0}]
    if {$half eq "lower"} {
        set y1 [expr {$y0+$s0+0.05}]; set y2 [expr {$y0+$yc-$gap/2}]; set first 1
    } else {
        set y1 [expr {$y0+$yc+$gap/2}]; set y2 [expr {$y0+$s1-0.05}]; set first 0
    }
    rect m3 $x0 $y1 [expr {$x0+[mos_width $nf]}] $y2
    for {set k $first} {$k <= $nf} {incr k 2} {
        set x [expr {$x0+0.83*$k}]
        rect via2 [expr {$x+0.05}] $y1 [expr {$x+0.25}] $y2
    }
    return [list $y1 $y2]
}

# THE CELLS
set c_cs   [mk sg13_hv_nmos [list w $W_CS  l $L nf $NF_CS  doports 0 conn_gates 1 viasrc 0 viadrn 0 guard 0]]
set c_cg   [mk sg13_hv_nmos [list w $W_CG  l $L nf $NF_CS  doports 0 conn_gates 1 viasrc 0 viadrn 0 guard 0]]
set c_ss   [mk sg13_hv_nmos [list w $W_SS  l $L nf $NF_SS  doports 0 conn_gates 1 viasrc $COV viadrn $COV guard 1]]
set c_sh   [mk sg13_hv_nmos [list w $W_SH  l $L nf $NF_SH  doports 0 conn_gates 1 viasrc $COV viadrn $COV guard 0]]
set c_cgr  [mk sg13_hv_nmos [list w $W_CGR l $L nf $NF_REP doports 0 conn_gates 1 viasrc $COV viadrn $COV guard 0]]
set c_rep  [mk sg13_hv_nmos [list w $W_REP l $L nf $NF_REP doports 0 conn_gates 1 viasrc $COV viadrn $COV guard 0]]
set c_ncs  [mk sg13_hv_nmos [list w $W_NCS l $L nf 1 doports 0 conn_gates 1 viasrc $COV viadrn $COV guard 0]]
set c_pcs  [mk sg13_hv_pmos [list w $W_PCS l $L nf 1 doports 0 conn_gates 1 viasrc $COV viadrn $COV guard 1]]
set c_dum  [mk sg13_hv_nmos [list w $W_DUM l $L nf $NF_DUM doports 0 conn_gates 1 viasrc $COV viadrn $COV guard 0]]
set c_rpw  [mk rppd [list w $RPW_W l $RPW_L bar 0 doports 0]]
set c_rsg  [mk rppd [list w $RSG_W l $RSG_L bar 0 doports 0]]
set c_rb   [mk rppd [list w $RB_W l $RB_L bar 0 doports 0]]
set c_rcas [mk rppd [list w $RCAS_W l $RCAS_L bar 0 doports 0]]
set c_mim  [mk cap_cmim [list w $CCAS l $CCAS doports 0]]

# Sizes of the generated cells (their boundaries), from the generator's rules.
set WCS  [mos_width $NF_CS]
set WSS  [mos_width $NF_SS]
set WSH  [mos_width $NF_SH]
set WREP [mos_width $NF_REP]
set WBAR   [expr {$RPW_W + 1.12}]
set WCHAIN [expr {$RPW_N*$WBAR}]
set BAR_TOP0 [expr {$RPW_L+1.045}] ; set BAR_TOP1 [expr {$RPW_L+1.415}]   ;# top pad of a bar, y
set WRSG [expr {$RSG_W + 1.12}]
set PAD0 0.565 ; set PAD1 0.935                                ;# resistor end pads (Metal2), y
proc rtop {l} {list [expr {$l+1.055}] [expr {$l+1.425}]}      ;# top pad of a straight resistor

# Straight bars side by side from x0, in series through Metal2 joins at alternate ends: the first
# bar's bottom pad and the last bar's top pad are the resistor's ends.
proc chain {cell n wbar x0 y top0 top1} {
    global PAD0 PAD1
    for {set k 0} {$k < $n} {incr k} {put $cell [expr {$x0+$k*$wbar}] $y}
    for {set k 0} {$k < $n-1} {incr k} {
        set xa [expr {$x0+($k+0.5)*$wbar-0.18}] ; set xb [expr {$xa+$wbar+0.36}]
        if {$k % 2 == 0} {
            rect m2 $xa [expr {$y+$top0}] $xb [expr {$y+$top1}]
        } else {
            rect m2 $xa [expr {$y+$PAD0}] $xb [expr {$y+$PAD1}]
        }
    }
}

load jiaseg_power_stage -quiet
select top cell
units microns

# SEGMENTS
foreach seg {0 1 2 3} xc $XSEG d $DSEG {
    # Resistor band. rpw (pw -> gbus) inner, rnw (vdd -> nw) outer; rsg, rsh beside the feed.
    foreach lx [list [expr {-9.0-$WCHAIN}] 9.0] {
        chain $c_rpw $RPW_N $WBAR [expr {$d > 0 ? $xc+$lx : $xc-$lx-$WCHAIN}] $Y_RES $BAR_TOP0 $BAR_TOP1
    }
    lput $xc $d $c_rsg  -7.0  $WRSG  $Y_RES
    lput $xc $d $c_rsg   5.38 $WRSG  $Y_RES
    set ypad0 [expr {$Y_RES+$PAD0}] ; set ypad1 [expr {$Y_RES+$PAD1}]
    lassign [rtop $RSG_L] t0 t1
    set ytop0 [expr {$Y_RES+$t0}] ; set ytop1 [expr {$Y_RES+$t1}]

    # Isolated p-well with the series switch in it (its guard ring is the p-well tap). The
    # generator's ring reaches 0.805 um past the box it is given, and 10 nm more at the top.
    set iw [expr {$ISO_W-1.61}] ; set il [expr {$ISO_L-1.62}]
    set x1 [gx $xc $d [expr {-$iw/2}]] ; set x2 [gx $xc $d [expr {$iw/2}]]
    box values [expr {min($x1,$x2)}] $Y_ISO [expr {max($x1,$x2)}] [expr {$Y_ISO+$il}]
    sg13g2::hvdeep_nwell_draw
    # Widen the ring's top diffusion and its NWell by 10 nm outwards: Magic's output grows the
    # thick oxide over that side to 0.85 um only, under the 0.86 um of TGO.f.
    set ytop [expr {$Y_ISO+$il}]
    box values [expr {min($x1,$x2)-0.185}] [expr {$ytop+0.185}] [expr {max($x1,$x2)+0.185}] [expr {$ytop+0.195}]
    paint hvnsd
    box values [expr {min($x1,$x2)-0.805}] [expr {$ytop+0.805}] [expr {max($x1,$x2)+0.805}] [expr {$ytop+0.815}]
    paint nwell
    set yss [expr {$Y_ISO + ($il - ($W_SS+0.74))/2.0}]
    lput $xc $d $c_ss [expr {-$WSS/2 - 0.36}] [expr {$WSS+0.72}] [expr {$yss-0.22}]
    set xss [expr {$d > 0 ? $xc-$WSS/2 : $xc-$WSS/2}]
    lassign [strap $xss $yss $NF_SS $W_SS lower] ssl0 ssl1
    lassign [strap $xss $yss $NF_SS $W_SS upper] ssu0 ssu1

    # Common-source device, cascode and shunt switch.
    set xcs [expr {$xc-$WCS/2}]
    put $c_cs $xcs $Y_CS
    put $c_cg $xcs $Y_CG
    half_stripes $xcs $Y_CS $NF_CS $W_CS
    half_stripes $xcs $Y_CG $NF_CS $W_CG

    lput $xc $d $c_sh 18.5 $WSH $Y_CS
    set xsh [expr {$d > 0 ? $xc+18.5 : $xc-18.5-$WSH}]

    # gbus: Metal3 feed from the bus up to the switch's sources.
    lrect $xc $d m3 -3.0 $Y_BUS0 3.0 $ssl1
    # g: switch drains up to the gate bar under the common-source device, and the shunt's drains.
    lrect $xc $d m3 [expr {-$WSS/2}] $ssu0 [expr {$WSS/2}] 93.6
    lrect $xc $d m3 -16.6 92.6 23.2 93.6
    lrect $xc $d m2 -16.6 92.6 16.6 [expr {$Y_CS+0.295}]
    lvia  $xc $d via2 -16.5 92.6 16.5 93.6
    strap $xsh $Y_CS $NF_SH $W_SH upper
    lrect $xc $d m3 22.4 92.6 23.2 [expr {$Y_CS+$W_SH+0.29}]
    lrect $xc $d m3 [expr {18.5+$WSH-0.1}] [expr {$Y_CS+($W_SH+0.74)/2.0+0.15}] 23.2 [expr {$Y_CS+$W_SH+0.29}]
    # vss: sources of the common-source device and of the shunt switch to the vss bus.
    lassign [strap $xcs $Y_CS $NF_CS $W_CS lower] a0 a1
    rect via3 [expr {$xcs+0.06}] [expr {$a0+0.06}] [expr {$xcs+$WCS-0.06}] [expr {$a1-0.06}]
    lassign [strap $xsh $Y_CS $NF_SH $W_SH lower] a0 a1
    rect via3 [expr {$xsh+0.06}] [expr {$a0+0.06}] [expr {$xsh+$WSH-0.06}] [expr {$a1-0.06}]
    # d: common-source drains to cascode sources, one Metal3 plate.
    lassign [strap $xcs $Y_CS $NF_CS $W_CS upper] a0 a1
    lassign [strap $xcs $Y_CG $NF_CS $W_CG lower $CG_GAP] b0 b1
    rect m3 $xcs $a0 [expr {$xcs+$WCS}] $b1
    net d$seg m3 $xc [expr {($a0+$b1)/2}]
    net g$seg m3 $xc 90.0
    # drain: cascode drains up to the drain bus.
    lassign [strap $xcs $Y_CG $NF_CS $W_CG upper $CG_GAP] a0 a1
    stack 3 6 $xcs $a0 [expr {$xcs+$WCS}] $a1
    # vcas: cascode gates (top strip) to the vcas line.
    rect m2 [expr {$xcs+0.15}] [expr {$Y_CG+$W_CG+0.445}] [expr {$xcs+$WCS-0.15}] $Y_VCAS0

    # Substrate taps under the vss bus, on both sides of the switch's drain feed.
    foreach {t0 t1} {-16.0 -10.0 10.0 16.0} {
        set x1 [gx $xc $d $t0] ; set x2 [gx $xc $d $t1]
        box values [expr {min($x1,$x2)}] 89.0 [expr {max($x1,$x2)}] 91.5
        sg13g2::hvsubconn_draw
        lrect $xc $d m1 $t0 88.9 $t1 91.6
        lstack $xc $d 1 4 $t0 88.9 $t1 91.6
    }

    # sg: switch gate (bottom strip) down to its resistor.
    lrect $xc $d m2 [expr {-$WSS/2+0.15}] [expr {$yss-1.3}] -5.5 [expr {$yss+0.295}]
    lrect $xc $d m2 -6.37 $ytop0 -6.01 [expr {$yss-0.8}]
    net sg$seg m2 [gx $xc $d -6.0] [expr {$yss-0.5}]
    # Chain ends: the bottom pad on the chain's west bar, the top pad on its east bar.
    set lo [expr {-9.0-$WCHAIN+$WBAR/2}] ; set hi [expr {-9.0-$WBAR/2}]
    if {$d > 0} {set rpw_bot $lo ; set rpw_top $hi} else {set rpw_bot $hi ; set rpw_top $lo}
    set lo [expr {9.0+$WBAR/2}] ; set hi [expr {9.0+$WCHAIN-$WBAR/2}]
    if {$d > 0} {set rnw_bot $lo ; set rnw_top $hi} else {set rnw_bot $hi ; set rnw_top $lo}
    set sy0 [expr {$Y_RES+$BAR_TOP0}]
    # pw: the switch's guard ring to the top of the p-well resistor.
    set lring [expr {-$WSS/2-0.44}]
    lrect $xc $d m1 [expr {$lring-0.7}] [expr {$yss+2.5}] [expr {$lring+0.2}] [expr {$yss+3.5}]
    lvia  $xc $d via1 [expr {$lring-0.7}] [expr {$yss+2.5}] [expr {$lring+0.2}] [expr {$yss+3.5}]
    lrect $xc $d m2 [expr {$rpw_top-0.18}] [expr {$yss+2.5}] [expr {$lring+0.2}] [expr {$yss+3.5}]
    lrect $xc $d m2 [expr {$rpw_top-0.18}] $sy0 [expr {$rpw_top+0.18}] [expr {$yss+3.5}]
    net pw$seg m2 [gx $xc $d $rpw_top] [expr {$yss+3.0}]
    # gbus: bottom of the p-well resistor, down to the bus in Metal3.
    lvia  $xc $d via2 [expr {$rpw_bot-0.4}] [expr {$Y_RES+0.4}] [expr {$rpw_bot+0.4}] [expr {$Y_RES+1.1}]
    lrect $xc $d m3 [expr {$rpw_bot-0.4}] $Y_BUS0 [expr {$rpw_bot+0.4}] [expr {$Y_RES+1.1}]
    # nw: isolation well (its ring, at the bottom edge) to the top of the isolation-well resistor.
    lrect $xc $d m1 [expr {$rnw_top-0.55}] [expr {$Y_ISO-0.4}] [expr {$rnw_top+0.55}] [expr {$Y_ISO+0.4}]
    lvia  $xc $d via1 [expr {$rnw_top-0.55}] [expr {$Y_ISO-0.4}] [expr {$rnw_top+0.55}] [expr {$Y_ISO+0.4}]
    lrect $xc $d m2 [expr {$rnw_top-0.18}] $sy0 [expr {$rnw_top+0.18}] [expr {$Y_ISO+0.4}]
    net nw$seg m2 [gx $xc $d $rnw_top] [expr {$Y_ISO-5.0}]
    # vdd: bottom of the isolation-well resistor, down to the vdd line.
    lrect $xc $d m2 [expr {$rnw_bot-0.18}] $Y_VDD0 [expr {$rnw_bot+0.18}] $ypad1
    # Port pads of the gate resistors, large enough for Metal2's minimum area.
    foreach lx {-6.19 6.19} {lrect $xc $d m2 [expr {$lx-0.35}] [expr {$Y_RES+0.4}] [expr {$lx+0.35}] [expr {$Y_RES+1.1}]}
    # shg: shunt gate (bottom strip) down to its resistor, across in Metal3 at the resistor's top.
    lvia  $xc $d via2 5.8 [expr {$ytop0-0.25}] 6.6 [expr {$ytop1+0.25}]
    lrect $xc $d m3 5.8 [expr {$ytop0-0.25}] 20.72 [expr {$ytop1+0.25}]
    lvia  $xc $d via2 19.9 [expr {$ytop0-0.25}] 20.72 [expr {$ytop1+0.25}]
    lrect $xc $d m2 20.06 $ytop0 20.56 [expr {$Y_CS-0.5}]
    lrect $xc $d m2 18.65 [expr {$Y_CS-0.5}] [expr {18.5+$WSH-0.15}] [expr {$Y_CS+0.295}]
}

# SENSE REPLICA (x = 0)
set xr [expr {-$WREP/2}]
put $c_rep $xr $Y_CS
put $c_cgr $xr $Y_CG
lassign [strap $xr $Y_CS $NF_REP $W_REP lower] a0 a1
rect via3 [expr {$xr+0.06}] [expr {$a0+0.06}] [expr {$xr+$WREP-0.06}] [expr {$a1-0.06}]
lassign [strap $xr $Y_CS $NF_REP $W_REP upper] a0 a1
lassign [strap $xr $Y_CG $NF_REP $W_CGR lower] b0 b1
rect m3 $xr $a0 [expr {$xr+$WREP}] $b1
net dr m3 0.0 [expr {($a0+$b1)/2}]
lassign [strap $xr $Y_CG $NF_REP $W_CGR upper] sen0 sen1
# Gate from the bus, ahead of the switches.
rect m3 -1.0 $Y_BUS0 1.0 93.6
rect m2 [expr {$xr+0.15}] 92.6 [expr {-$xr-0.15}] [expr {$Y_CS+0.295}]
via via2 -1.0 92.6 1.0 93.6
# Rb from vg to the middle of the bus.
put $c_rb 2.0 $Y_RES
via via2 2.4 [expr {$Y_RES+0.35}] 4.7 [expr {$Y_RES+1.15}]
rect m3 2.4 $Y_BUS0 4.7 [expr {$Y_RES+1.15}]
# Enable devices of the sense cascode and the cascode-gate feed.
put $c_pcs -10.0 70.0
put $c_ncs -5.0 72.0
put $c_rcas 10.0 $Y_ISO
# vcs: bottom gate strip of the sense cascode, down to both enable devices.
rect m2 [expr {$xr+0.15}] 103.3 -3.5 [expr {$Y_CG+0.295}]
rect m2 -6.5 103.3 -3.5 103.8
rect m2 -6.5 72.0 -6.0 103.8
rect m2 -8.76 72.0 -6.0 72.5
rect m2 -6.5 73.0 -4.75 73.5
# sense_enb: both gates.
rect m2 -9.3 67.0 -8.85 70.515
rect m2 -9.3 67.0 -4.32 67.5
rect m2 -4.55 67.0 -4.32 72.295
# vss: source of the pull-down.
rect m3 -4.12 72.7 -3.4 89.0
rect via2 -4.12 72.8 -3.92 73.9
via via3 -4.12 88.0 -3.4 89.0
# vcas: source of the pass pmos up to the vcas line; the feed resistor's top end too.
rect m2 -12.0 73.5 -9.39 74.0
rect m2 -12.0 73.5 -11.5 $Y_VCAS1
rect m2 10.63 [expr {$Y_ISO+[lindex [rtop $RCAS_L] 0]}] 11.49 $Y_VCAS1
# vdd_pa: body of the pass pmos (its n-tap ring) and the bottom of the feed resistor.
rect m1 -10.9 72.0 -9.9 73.0
via via1 -10.9 72.0 -9.9 73.0
rect m2 -10.9 64.0 -10.4 73.0
rect m2 -10.9 64.0 11.49 65.0
rect m2 10.63 64.0 11.49 [expr {$Y_ISO+$PAD1}]

# Substrate taps of the sense column, under the vss bus.
foreach {t0 t1} {-10.0 -7.0 5.0 9.0} {
    box values $t0 89.0 $t1 91.5
    sg13g2::hvsubconn_draw
    rect m1 $t0 88.9 $t1 91.6
    stack 1 4 $t0 88.9 $t1 91.6
}

# Substrate tap row above the cascode row, from one dummy's outer side to the other's: the taps
# under the vss bus alone leave the cascodes' drains and the dummies' upper ends up to 25.4 um from
# a tie, against the kit's 20 um for every portion of an N+ diffusion (LU.b). Tied to the vss bus
# by Metal4 straps in the gaps between the columns and past both dummies, clear of every device.
box values -$X_TAP $Y_TAP0 $X_TAP $Y_TAP1
sg13g2::hvsubconn_draw
rect m1 -$X_TAP [expr {$Y_TAP0-0.1}] $X_TAP [expr {$Y_TAP1+0.1}]
foreach {x1 x2} $XTAP {
    stack 1 4 $x1 [expr {$Y_TAP0-0.1}] $x2 [expr {$Y_TAP1+0.1}]
    rect m4 $x1 $Y_VSS1 $x2 [expr {$Y_TAP1+0.1}]
}

# DUMMIES: every terminal to vss.
foreach x [list [expr {-$XDUM}] [expr {$XDUM-[mos_width $NF_DUM]}]] {
    put $c_dum $x $Y_CS
    put $c_dum $x $Y_CG
    rect m2 $x $Y_CS [expr {$x+[mos_width $NF_DUM]}] [expr {$Y_CG+$W_DUM+0.74}]
    stack 2 4 $x [expr {$Y_CS+0.5}] [expr {$x+[mos_width $NF_DUM]}] $Y_VSS1
}

# BUSES
# Gate bus: Metal3 and Metal4 along the south side.
rect m3 -$X_END $Y_BUS0 $X_END $Y_BUS1
via via3 -$X_END $Y_BUS0 $X_END $Y_BUS1
# vdd line (Metal2) under the resistor band.
rect m2 -$X_END $Y_VDD0 $X_END $Y_VDD1
# vss bus: Metal4, Metal5 and TopMetal1 over the common-source row.
stack 4 6 -$X_END $Y_VSS0 $X_END $Y_VSS1
# vcas line (Metal2) above the cascodes, out to the capacitors.
rect m2 -105.0 $Y_VCAS0 [expr {$X_MIM+2*$CCAS+9.6}] $Y_VCAS1
net vcas m2 -104.0 [expr {($Y_VCAS0+$Y_VCAS1)/2}]
# Drain bus: TopMetal1 and TopMetal2 along the north side, the whole drain current of some 70 mA
# peak: 12 um of each, against 15 and 16 mA/um.
stack 6 7 -106.0 $Y_DRN0 106.0 $Y_DRN1

# CASCODE-GATE CAPACITORS (four cap_cmim in parallel) and their connections
set xm0 $X_MIM ; set xm1 [expr {$X_MIM+$CCAS+3.0}]
set ym0 $Y_RES ; set ym1 [expr {$Y_RES+$CCAS+3.0}]
set cs  [expr {$CCAS+1.2}]
foreach x [list $xm0 $xm1] {
    foreach y [list $ym0 $ym1] {put $c_mim $x $y}
}
# Bottom plates (Metal5) joined and tied to the vss bus.
rect m5 $xm0 $ym0 [expr {$xm1+$cs}] [expr {$ym1+$cs}]
rect m5 $X_END $Y_VSS0 [expr {$xm1+$cs}] $Y_VSS1
rect m5 $xm0 [expr {$ym1+$cs}] [expr {$xm1+$cs}] $Y_VSS1
rect m4 $X_END $Y_VSS0 [expr {$X_END+1.0}] $Y_VSS1
# Top plates (TopMetal1) joined and fed from the vcas line.
foreach y [list $ym0 $ym1] {rect m6 [expr {$xm0+0.8}] [expr {$y+14.0}] [expr {$xm1+$cs-0.8}] [expr {$y+17.0}]}
foreach x [list $xm0 $xm1] {rect m6 [expr {$x+14.0}] [expr {$ym0+0.8}] [expr {$x+17.0}] [expr {$ym1+$cs-0.8}]}
set xv [expr {$xm1+$cs+3.0}]
rect m6 [expr {$xm1+$cs-0.8}] [expr {$ym1+14.0}] [expr {$xv+3.0}] [expr {$ym1+17.0}]
stack 2 6 $xv [expr {$ym1+14.0}] [expr {$xv+3.0}] [expr {$ym1+17.0}]
rect m2 $xv [expr {$ym1+14.0}] [expr {$xv+1.0}] $Y_VCAS1

# PORTS, in the order of the .subckt line
pin gbus      m3 0.0 3.0
pin vg        m2 3.56 [expr {$Y_RES+$RB_L+1.23}]
pin drain     m7 0.0 [expr {($Y_DRN0+$Y_DRN1)/2}]
pin vdd_pa    m2 0.0 64.5
pin vdd       m2 0.0 [expr {($Y_VDD0+$Y_VDD1)/2}]
pin vss       m4 0.0 [expr {($Y_VSS0+$Y_VSS1)/2}]
foreach seg {0 1 2 3} xc $XSEG d $DSEG {
    pin s$seg m2 [gx $xc $d -6.19] [expr {$Y_RES+0.75}]
}
foreach seg {0 1 2 3} xc $XSEG d $DSEG {
    pin s${seg}b m2 [gx $xc $d 6.19] [expr {$Y_RES+0.75}]
}
pin sense     m3 0.0 [expr {($sen0+$sen1)/2}]
pin sense_enb m2 -7.0 67.25

# WRITE
select top cell
gds write $out/jiaseg_power_stage.magic.gds
puts "wrote $out/jiaseg_power_stage.magic.gds"
quit -noprompt
