set out build/layout/dco_core.gds

proc g {v} { return [expr {round($v * 200.0) / 200.0}] }

# drops and tracks: 0.4 um wide, 0.35 um apart
set drop 0.75

# a rectangle in row coordinates: v runs from the diffusion's rail-side edge towards the rail
proc rv {layer x1 x2 v1 v2} {
    global y0 sgn
    set ya [g [expr {$y0 + $sgn * $v1}]]
    set yb [g [expr {$y0 + $sgn * $v2}]]
    if {$ya > $yb} { set t $ya; set ya $yb; set yb $t }
    box values [g $x1]um ${ya}um [g $x2]um ${yb}um
    paint $layer
}

proc r {layer x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

set localnets {}

# metal1 pad up to metal3: via1 and via2 stacked
proc stack12 {x y} {
    r via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    r m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    r via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    r m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# pins: each channel keeps the x of every metal3 drop, a drop pitch apart
proc free {ch x} {
    global used
    foreach u $used($ch) { if {abs($u - $x) < $::drop} { return 0 } }
    return 1
}

proc takeslot {ch from} {
    set x [g $from]
    while {![free $ch $x]} { set x [g [expr {$x + 0.05}]] }
    return $x
}

# one transistor of nf fingers; returns the x after it
proc mos {ch name kind w l nf d gnet s xa} {
    global y0 sgn pins used railnet
    set fw [expr {double($w) / $nf}]
    set pitch [expr {$l + 0.29}]
    # gate pin first, then the device is drawn to its right
    while {![free $ch [expr {$xa + 0.3}]]} { set xa [g [expr {$xa + 0.05}]] }
    set xg [g [expr {$xa + 0.3}]]
    lappend used($ch) $xg
    set xd [g [expr {$xa + 0.75}]]
    set xr [g [expr {$xd + 0.29 + $nf * $pitch}]]
    set sdrail [expr {$d eq $railnet && $s eq $railnet}]
    set srail [expr {$s eq $railnet}]
    # a local source net is joined along the rail side of its row, with no channel pin
    set slocal [expr {$s in $::localnets}]
    set xb $xr
    if {!$sdrail} {
        set xD [takeslot $ch [expr {$xg + $::drop}]]
        lappend used($ch) $xD
        if {$xD + 0.3 > $xb} { set xb [g [expr {$xD + 0.3}]] }
    }
    if {!$srail && !$slocal} {
        set xS [takeslot $ch [expr {$xg + $::drop}]]
        lappend used($ch) $xS
        if {$xS + 0.3 > $xb} { set xb [g [expr {$xS + 0.3}]] }
    }
    if {$kind eq "p"} { set diff pdiff; set dc pdc } else { set diff ndiff; set dc ndc }
    set gate [dict get {n nfet nl nfetlvt p pfet} $kind]
    rv $diff $xd $xr [expr {-$fw}] 0
    # source and drain columns, even ones the source
    for {set j 0} {$j <= $nf} {incr j} {
        set cx [expr {$xd + 0.145 + $j * $pitch}]
        rv $dc [expr {$cx - 0.085}] [expr {$cx + 0.085}] [expr {-$fw + 0.06}] -0.06
        rv li [expr {$cx - 0.085}] [expr {$cx + 0.085}] [expr {-$fw - 0.02}] 0.02
        rv mcon [expr {$cx - 0.085}] [expr {$cx + 0.085}] [expr {-$fw + 0.1}] -0.1
        if {$sdrail || ($j % 2 == 0 && $srail)} {
            rv m1 [expr {$cx - 0.13}] [expr {$cx + 0.13}] [expr {-$fw + 0.04}] 1.1
        } elseif {$j % 2 == 0} {
            rv m1 [expr {$cx - 0.13}] [expr {$cx + 0.13}] [expr {-$fw + 0.04}] 0.56
        } else {
            rv m1 [expr {$cx - 0.13}] [expr {$cx + 0.13}] [expr {-$fw - 1.36}] -0.04
        }
    }
    # gates into a poly bar below the diffusion, contacted along its length
    set vb [expr {-$fw - 0.425}]
    for {set i 0} {$i < $nf} {incr i} {
        set gx [expr {$xd + 0.29 + $i * $pitch}]
        rv poly $gx [expr {$gx + $l}] [expr {-$fw - 0.25}] 0.13
        rv $gate $gx [expr {$gx + $l}] [expr {-$fw}] 0
    }
    set xlast [expr {$xd + 0.29 + ($nf - 1) * $pitch + $l / 2.0}]
    rv poly [expr {$xg - 0.25}] [expr {max($xlast + 0.25, $xd + 0.29 + ($nf - 1) * $pitch + $l)}] [expr {$vb - 0.175}] [expr {$vb + 0.175}]
    rv pc [expr {$xg - 0.085}] [expr {$xlast + 0.085}] [expr {$vb - 0.085}] [expr {$vb + 0.085}]
    rv li [expr {$xg - 0.165}] [expr {$xlast + 0.165}] [expr {$vb - 0.085}] [expr {$vb + 0.085}]
    rv mcon [expr {$xg - 0.085}] [expr {$xg + 0.085}] [expr {$vb - 0.085}] [expr {$vb + 0.085}]
    rv m1 [expr {$xg - 0.13}] [expr {$xg + 0.13}] [expr {$vb - 0.18}] [expr {$vb + 0.18}]
    lappend pins($ch) [list $gnet $xg [expr {$y0 + $sgn * $vb}]]
    if {!$sdrail} {
        rv m1 $xd $xb [expr {-$fw - 1.36}] [expr {-$fw - 1.0}]
        lappend pins($ch) [list $d $xD [expr {$y0 + $sgn * (-$fw - 1.18)}]]
    }
    if {!$srail} {
        rv m1 $xd $xb 0.2 0.56
        if {!$slocal} { lappend pins($ch) [list $s $xS [expr {$y0 + $sgn * 0.38}]] }
    }
    return [g [expr {$xb + 0.6}]]
}

# devices side by side against a rail
proc row {ch devs x0 ry0 rsgn rnet} {
    global y0 sgn railnet
    set y0 $ry0
    set sgn $rsgn
    set railnet $rnet
    set x $x0
    foreach dv $devs {
        set x [mos $ch {*}$dv $x]
    }
    return $x
}

# a rail with a tap under it, and the nwell of a pfet row
proc rail {x1 x2 ry0 rsgn rh tap well {wd 4.5}} {
    global y0 sgn
    set y0 $ry0
    set sgn $rsgn
    rv m1 $x1 $x2 1.0 [expr {1.0 + $rh}]
    set c [expr {1.0 + $rh / 2.0}]
    if {$tap eq "n"} { set t nsd; set tc nsc } else { set t psd; set tc psc }
    rv $t [expr {$x1 + 0.5}] [expr {$x2 - 0.5}] [expr {$c - 0.25}] [expr {$c + 0.25}]
    rv $tc [expr {$x1 + 0.62}] [expr {$x2 - 0.62}] [expr {$c - 0.085}] [expr {$c + 0.085}]
    rv li [expr {$x1 + 0.54}] [expr {$x2 - 0.54}] [expr {$c - 0.085}] [expr {$c + 0.085}]
    rv mcon [expr {$x1 + 0.7}] [expr {$x2 - 0.7}] [expr {$c - 0.085}] [expr {$c + 0.085}]
    if {$well ne ""} {
        rv nwell [expr {$x1 - 0.5}] [expr {$x2 + 0.5}] -$wd [expr {1.0 + $rh + 0.5}]
    }
}

# tracks: one line a net, a drop from each pin: metal2 tracks and metal3 drops in the ring's
# channel, metal1 tracks and metal2 drops under the decap
proc channel {ch ytop order style} {
    global pins track trackx
    set k 0
    foreach n $order {
        set track($ch,$n) [g [expr {$ytop - $k * $::drop}]]
        incr k
    }
    foreach p $pins($ch) {
        lassign $p n x y
        if {![info exists track($ch,$n)]} { error "no track for $n in $ch" }
        lappend span($n) $x
        set ty $track($ch,$n)
        if {$style eq "m3"} {
            stack12 $x $y
            r m3 [expr {$x - 0.2}] [expr {min($y, $ty) - 0.2}] [expr {$x + 0.2}] [expr {max($y, $ty) + 0.2}]
            r via2 [expr {$x - 0.14}] [expr {$ty - 0.14}] [expr {$x + 0.14}] [expr {$ty + 0.14}]
        } else {
            r via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
            r m2 [expr {$x - 0.2}] [expr {min($y, $ty) - 0.2}] [expr {$x + 0.2}] [expr {max($y, $ty) + 0.2}]
            r via1 [expr {$x - 0.13}] [expr {$ty - 0.13}] [expr {$x + 0.13}] [expr {$ty + 0.13}]
        }
    }
    foreach n $order {
        set xs [lsort -real $span($n)]
        set ty $track($ch,$n)
        set trackx($ch,$n) [lindex $xs 0]
        set tl [expr {$style eq "m3" ? "m2" : "m1"}]
        r $tl [expr {[lindex $xs 0] - 0.25}] [expr {$ty - 0.2}] [expr {[lindex $xs end] + 0.25}] [expr {$ty + 0.2}]
    }
    return [g [expr {$ytop - ($k - 1) * $::drop}]]
}

proc portlabel {name layer x y} {
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    label $name c $layer
    port make
}

# the decap unit, drawn once
load dco_mim
set p [dict merge $sky130::ruleset [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 32 l 32}]
sky130::sky130_fd_pr__cap_mim_m3_1_draw $p
# its bottom-plate strip in metal4 gets no via3 cuts (0.17 um wide); the plate is reached in metal3
box values 16.52um -16.3um 16.9um 16.3um
erase m4
erase via3

load dco_core
snap internal
set used(ring) {}
set used(prop) {}
set pins(ring) {}
set pins(prop) {}

# name kind W L nf drain gate source
# fingers 6 um (p) and 4 um (n): one side's poly contact leaves a gate RC under 10 ps against
# the 160 ps stage, and the extracted netlist has a third fewer devices than with 4 and 2 um,
# which the loop's benches pay for in CPU
# stage groups in folded order 0 3 1 2, so that no ring net spans more than two groups;
# in each group the p chain's devices mirror the n chain's
set ringp {
    {{xenp p 1 0.15 1 enb en vring}}
    {{xp0e p 48 0.15 8 p0s enb vring} {xp0 p 24 0.15 4 p0 n3 p0s} {xlp0 p 12 0.15 2 p0 n0 vring}
     {xlq0 p 12 0.15 2 n0 p0 vring} {xq0 p 24 0.15 4 n0 p3 n0s_p} {xq0e p 48 0.15 8 n0s_p enb vring}}
    {{xp3 p 24 0.15 4 p3 p2 vring} {xlp3 p 12 0.15 2 p3 n3 vring}
     {xlq3 p 12 0.15 2 n3 p3 vring} {xq3 p 24 0.15 4 n3 n2 vring}}
    {{xp1 p 24 0.15 4 p1 p0 vring} {xlp1 p 12 0.15 2 p1 n1 vring}
     {xlq1 p 12 0.15 2 n1 p1 vring} {xq1 p 24 0.15 4 n1 n0 vring}}
    {{xp2 p 24 0.15 4 p2 p1 vring} {xlp2 p 12 0.15 2 p2 n2 vring} {xbp p 3 0.15 1 ph_p p2 vring}
     {xbq p 3 0.15 1 ph_n n2 vring} {xlq2 p 12 0.15 2 n2 p2 vring} {xq2 p 24 0.15 4 n2 n1 vring}}
    {{xn0hold p 0.84 0.15 1 n0 en vring}}
}
set ringn {
    {{xenn n 1 0.15 1 enb en vss}}
    {{xn0e n 8 0.15 2 n0s en vss} {xn0 nl 8 0.15 2 p0 n3 n0s} {xln0 nl 2 0.15 1 p0 n0 vss}
     {xlm0 nl 2 0.15 1 n0 p0 vss} {xm0 nl 8 0.15 2 n0 p3 n0s_n} {xm0e n 8 0.15 2 n0s_n en vss}}
    {{xn3 nl 8 0.15 2 p3 p2 vss} {xln3 nl 2 0.15 1 p3 n3 vss}
     {xlm3 nl 2 0.15 1 n3 p3 vss} {xm3 nl 8 0.15 2 n3 n2 vss}}
    {{xn1 nl 8 0.15 2 p1 p0 vss} {xln1 nl 2 0.15 1 p1 n1 vss}
     {xlm1 nl 2 0.15 1 n1 p1 vss} {xm1 nl 8 0.15 2 n1 n0 vss}}
    {{xn2 nl 8 0.15 2 p2 p1 vss} {xln2 nl 2 0.15 1 p2 n2 vss} {xbn nl 1 0.15 1 ph_p p2 vss}
     {xbm nl 1 0.15 1 ph_n n2 vss} {xlm2 nl 2 0.15 1 n2 p2 vss} {xm2 nl 8 0.15 2 n2 n1 vss}}
    {{xp0hold n 0.84 0.15 1 p0 enb vss}}
}
# prop_pulse in two segments. The first holds the inverters: kp's, then the drives'. The second
# starts past both rows' first segments with the steering pairs (placed below), then the cascodes, kp pairs, the
# sink reference and the units in common-centroid order about it (xsg, xsr), the cascode biases and
# the follower. The drive tracks run only from the drive inverters to the pairs, so that no drop of
# a unit node, a bias or vring crosses them, and every drive drop has a complementary partner on
# the same device (gate and drain) or in the same pair, which crosses the same tracks
set propn1 {
    {xk0n n 0.42 0.15 1 kpb0 kp0 vss} {xk1n n 0.42 0.15 1 kpb1 kp1 vss} {xk2n n 0.42 0.15 1 kpb2 kp2 vss}
    {xdan n 0.42 0.15 1 dna dn vss} {xdsn n 0.42 0.15 1 dns dna vss}
    {xdbn n 1.26 0.15 1 dnb dns vss} {xddn n 1.26 0.15 1 dnd dnb vss}
    {xuan n 0.42 0.15 1 upa up vss} {xudn n 1.26 0.15 1 upd upa vss} {xubn n 1.26 0.15 1 upb upd vss}
}
set pairn {{xsdn nl 0.42 0.15 1 vring dnd sd} {xsdx nl 0.42 0.15 1 vdump dnb sd} {xdc n 1.68 0.5 1 dm ncas sd}}
set pairp {{xsup p 0.42 0.15 1 vring upb su} {xsux p 0.42 0.15 1 vdump upd su} {xsc p 3.36 0.5 1 sm pcas su}}
set propn2 {
    {xdk1 n 0.42 0.15 1 da1 kp0 dm} {xdx1 n 0.42 0.15 1 da1 kpb0 vdump}
    {xdk2 n 0.42 0.15 1 da2 kp1 dm} {xdx2 n 0.42 0.15 1 da2 kpb1 vdump}
    {xdk3 n 0.42 0.15 1 da3 kp2 dm} {xdx3 n 0.42 0.15 1 da3 kpb2 vdump}
    {xsgc n 0.42 0.5 1 sg ncas sgm}
    {xsd4 n 0.42 7.3 1 da3 sg vss} {xsd2 n 0.42 7.3 1 da2 sg vss} {xsd1 n 0.42 7.3 1 da1 sg vss}
    {xsd5 n 0.42 7.3 1 da3 sg vss} {xsg n 0.42 7.3 1 sgm sg vss} {xsd6 n 0.42 7.3 1 da3 sg vss}
    {xsd0 n 0.42 7.3 1 dm sg vss} {xsd3 n 0.42 7.3 1 da2 sg vss} {xsd7 n 0.42 7.3 1 da3 sg vss}
    {xpci n 0.42 4 1 pcas nb vss} {xncd n 0.42 12 1 ncas ncas vss}
    {xft n 4 1 1 ft nb vss} {xfi1 n 4 0.5 1 fm vring ft} {xfi2 n 4 0.5 1 vdump vdump ft}
    {xfc n 8 4 2 vss vdump vss}
}
set propp1 {
    {xk0p p 0.42 0.15 1 kpb0 kp0 vdd} {xk1p p 0.42 0.15 1 kpb1 kp1 vdd} {xk2p p 0.42 0.15 1 kpb2 kp2 vdd}
    {xdap p 0.84 0.15 1 dna dn vdd} {xdsp p 0.84 0.15 1 dns dna vdd}
    {xdbp p 2.52 0.15 1 dnb dns vdd} {xddp p 2.52 0.15 1 dnd dnb vdd}
    {xuap p 0.84 0.15 1 upa up vdd} {xudp p 2.52 0.15 1 upd upa vdd} {xubp p 2.52 0.15 1 upb upd vdd}
}
set propp2 {
    {xsk1 p 0.42 0.15 1 sa1 kpb0 sm} {xsx1 p 0.42 0.15 1 sa1 kp0 vdump}
    {xsk2 p 0.42 0.15 1 sa2 kpb1 sm} {xsx2 p 0.42 0.15 1 sa2 kp1 vdump}
    {xsk3 p 0.42 0.15 1 sa3 kpb2 sm} {xsx3 p 0.42 0.15 1 sa3 kp2 vdump}
    {xsrc p 0.84 0.5 1 sg pcas sr}
    {xsu4 p 0.84 6.5 1 sa3 pb vdd} {xsu2 p 0.84 6.5 1 sa2 pb vdd} {xsu1 p 0.84 6.5 1 sa1 pb vdd}
    {xsu5 p 0.84 6.5 1 sa3 pb vdd} {xsr p 0.84 6.5 1 sr pb vdd} {xsu6 p 0.84 6.5 1 sa3 pb vdd}
    {xsu0 p 0.84 6.5 1 sm pb vdd} {xsu3 p 0.84 6.5 1 sa2 pb vdd} {xsu7 p 0.84 6.5 1 sa3 pb vdd}
    {xpcd p 0.42 6 1 pcas pcas vdd} {xnci p 0.42 2 1 ncas pb vdd}
    {xfl1 p 8 0.5 2 fm fm vdd} {xfl2 p 8 0.5 2 vdump fm vdd}
}

# tracks of nets that switch together side by side, quiet ones between the two sets. In
# prop_pulse, from the n row: the n side's unit nodes and biases, a shield tied to vss, the dn
# drives, the static kp lines, the up drives, a shield tied to vdd, then vring, vdump and the p
# side's biases and unit nodes. Drives of one pair (upb and upd, dnb and dnd) span alike, and the
# unit, bias and vring tracks reach back over both pairs, so that each pair's two gate drops cross
# the same tracks
set ringnets {en p0 p2 n1 n3 ph_p p0s n0s_p enb n0s n0s_n ph_n p1 p3 n0 n2 vring}
set propnets {dm da1 da2 da3 sgm sg ncas nb ft fm vss dnd dnb dns dna dn kp0 kpb0 kp1 kpb1 kp2 kpb2 up upa upb upd vdd vring vdump pcas pb sr sa3 sa2 sa1 sm}

# ring: pfets with the vring rail above, nfets with the vss rail below, each group
# starting at the same x in both rows; the rows share one channel
set y1 0.0
set c1 [expr {$y1 - 6.0 - 1.36 - 1.0}]
set c1b [g [expr {$c1 - ([llength $ringnets] - 1) * $drop}]]
set y2 [g [expr {$c1b - 1.0 - 4.0 - 1.36}]]
set xe1 0
set xe2 0
foreach gp $ringp gn $ringn {
    set x [expr {max($xe1, $xe2)}]
    set xe1 [row ring $gp $x $y1 1 vring]
    set xe2 [row ring $gn $x $y2 -1 vss]
}
set order1 {}
foreach n $ringnets { foreach p $pins(ring) { if {[lindex $p 0] eq $n} { lappend order1 $n; break } } }
channel ring $c1 $order1 m3

set y3 [g [expr {$y2 - 6.0}]]
set c2 [expr {$y3 - 4.0 - 1.36 - 1.0}]
set c2b [g [expr {$c2 - ([llength $propnets] - 1) * $drop}]]
set y4 [g [expr {$c2b - 1.0 - 4.0 - 1.36}]]
set xe3 [row prop $propn1 0 $y3 1 vss]
set xe4 [row prop $propp1 0 $y4 -1 vdd]
# the steering pairs with their cascodes, the n side's and then the p side's. The pair's common node
# (sd, su) is each device's source, joined along the rail side to the cascode's, so it has no track
# and no drop. The second switch's gate drop sits a drop pitch past the first switch's drain drop
# (vring), so that vring's drop has both gates beside it alike
set xseg [g [expr {max($xe3, $xe4) + 0.6}]]
set localnets {sd su}
set x $xseg
foreach pair [list $pairn $pairp] yr [list $y3 $y4] sg [list 1 -1] rn {vss vdd} {
    set first [lindex $pair 0]
    set xa $x
    row prop [list $first] $xa $yr $sg $rn
    set x2 [g [expr {$xa + 1.55}]]
    set x3 [row prop [list [lindex $pair 1]] $x2 $yr $sg $rn]
    set x4 [row prop [list [lindex $pair 2]] $x3 $yr $sg $rn]
    # the common node's strap, from the first switch's diffusion to the cascode's end
    set y0 $yr
    set sgn $sg
    rv m1 [expr {$xa + 0.75}] [expr {$x4 - 0.6}] 0.2 0.56
    set x [g [expr {$x4 + 1.5}]]
}
set localnets {}
set xe3 [row prop $propn2 $x $y3 1 vss]
set xe4 [row prop $propp2 $x $y4 -1 vdd]
# shield tracks: drops from the rails at both ends of the prop rows
set xsh [g [expr {max($xe3, $xe4) + 0.2}]]
foreach xs [list -0.5 $xsh] {
    lappend pins(prop) [list vss $xs [g [expr {$y3 + 3.0}]]]
    lappend pins(prop) [list vdd $xs [g [expr {$y4 - 1.7}]]]
}
set order2 {}
foreach n $propnets { foreach p $pins(prop) { if {[lindex $p 0] eq $n} { lappend order2 $n; break } } }
channel prop $c2 $order2 m2
# each drive pair's two tracks over one span
foreach {a b} {upb upd dnb dnd} {
    set xs {}
    foreach p $pins(prop) { if {[lindex $p 0] eq $a || [lindex $p 0] eq $b} { lappend xs [lindex $p 1] } }
    set xs [lsort -real $xs]
    foreach n [list $a $b] {
        set ty $track(prop,$n)
        r m1 [expr {[lindex $xs 0] - 0.25}] [expr {$ty - 0.2}] [expr {[lindex $xs end] + 0.25}] [expr {$ty + 0.2}]
    }
}
# the other tracks of the second segment reach back to its start, over both pairs
foreach n $order2 {
    if {$n in {vss vdd up upa upb upd dn dna dns dnb dnd kp0 kpb0 kp1 kpb1 kp2 kpb2}} { continue }
    set ty $track(prop,$n)
    r m1 [expr {$xseg - 0.25}] [expr {$ty - 0.2}] [expr {$trackx(prop,$n) + 0.25}] [expr {$ty + 0.2}]
}

set xrows [expr {max($xe1, $xe2, $xe3, $xe4)}]
set xt [g [expr {$xrows + 1.5}]]

# rails; vring's runs on to the trunk
rail -1.0 [expr {$xt + 4.5}] $y1 1 4.0 n vring 6.5
rail -1.0 [expr {$xrows + 0.5}] $y2 -1 4.0 p ""
rail -1.0 [expr {$xrows + 0.5}] $y4 -1 1.4 n vdd

# vring: rail up to a metal4 trunk, down to the prop channel's vring track
set yr1 [expr {$y1 + 1.4}]
set yr2 [expr {$y1 + 4.6}]
r via1 $xt $yr1 [expr {$xt + 4.0}] $yr2
r m2 [expr {$xt - 0.1}] [expr {$yr1 - 0.1}] [expr {$xt + 4.1}] [expr {$yr2 + 0.1}]
r via2 $xt $yr1 [expr {$xt + 4.0}] $yr2
r m3 [expr {$xt - 0.1}] [expr {$yr1 - 0.1}] [expr {$xt + 4.1}] [expr {$yr2 + 0.1}]
r via3 $xt $yr1 [expr {$xt + 4.0}] $yr2
set tv $track(prop,vring)
r m4 [expr {$xt - 0.1}] [expr {$tv - 0.5}] [expr {$xt + 4.1}] [expr {$y1 + 5.0}]
r m1 $trackx(prop,vring) [expr {$tv - 0.2}] [expr {$xt + 2.3}] [expr {$tv + 0.2}]
r via1 [expr {$xt + 1.87}] [expr {$tv - 0.13}] [expr {$xt + 2.13}] [expr {$tv + 0.13}]
r m2 [expr {$xt + 1.75}] [expr {$tv - 0.25}] [expr {$xt + 2.25}] [expr {$tv + 0.25}]
r via2 [expr {$xt + 1.86}] [expr {$tv - 0.14}] [expr {$xt + 2.14}] [expr {$tv + 0.14}]
r m3 [expr {$xt + 1.7}] [expr {$tv - 0.3}] [expr {$xt + 2.3}] [expr {$tv + 0.3}]
r via3 [expr {$xt + 1.84}] [expr {$tv - 0.16}] [expr {$xt + 2.16}] [expr {$tv + 0.16}]

# decap over prop_pulse: four units in a row, bottom plates joined in metal3 and up to the
# vss rail's end, top plates joined in metal4 and on to the trunk
set cy [g [expr {($y2 - 5.0 + $y4 - 2.4) / 2.0}]]
set cxs {}
for {set k 0} {$k < 4} {incr k} { lappend cxs [g [expr {16.4 + $k * 35.0}]] }
foreach cx $cxs {
    box values [g [expr {$cx - 16.895}]]um [g [expr {$cy - 16.2}]]um [g [expr {$cx + 16.89}]]um [g [expr {$cy + 16.2}]]um
    getcell dco_mim
}
set cxl [lindex $cxs 0]
set cxr [lindex $cxs end]
r m3 [expr {$cxl - 16.0}] [expr {$cy - 16.0}] [expr {$cxr + 16.0}] [expr {$cy + 16.0}]
set xv [g [expr {$cxr + 10.0}]]
set ys1 [expr {$y2 - 4.6}]
set ys2 [expr {$y2 - 1.4}]
r via1 $xv $ys1 [expr {$xv + 4.0}] $ys2
r m2 [expr {$xv - 0.1}] [expr {$ys1 - 0.1}] [expr {$xv + 4.1}] [expr {$ys2 + 0.1}]
r via2 $xv $ys1 [expr {$xv + 4.0}] $ys2
r m3 [expr {$xv - 0.1}] [expr {$cy}] [expr {$xv + 4.1}] [expr {$ys2 + 0.1}]
r m4 [expr {$cxl}] [expr {$cy - 2.0}] [expr {$xt + 4.1}] [expr {$cy + 2.0}]

# ports on metal, in this cell
portlabel vring m1 1.0 [expr {$y1 + 1.3}]
portlabel vss m1 1.0 [expr {$y2 - 1.3}]
portlabel vdd m1 1.0 [expr {$y4 - 1.15}]
foreach n {en ph_p ph_n} {
    set xs {}
    foreach p $pins(ring) { if {[lindex $p 0] eq $n} { lappend xs [lindex $p 1] } }
    portlabel $n m2 [expr {[lindex [lsort -real $xs] 0] - 0.2}] $track(ring,$n)
}
foreach n {up dn kp0 kp1 kp2 pb nb} {
    set xs {}
    foreach p $pins(prop) { if {[lindex $p 0] eq $n} { lappend xs [lindex $p 1] } }
    portlabel $n m1 [expr {[lindex [lsort -real $xs] 0] - 0.2}] $track(prop,$n)
}

select top cell
puts "dco_core bbox [box values] rows $xe1 $xe2 $xe3 $xe4"
file mkdir build/layout
feedback why
gds write $out
quit -noprompt
