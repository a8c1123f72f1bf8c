# pfd_pump layout, run by layout/build.sh in build/layout

set out [pwd]
drc off
snap internal
load pfd_pump

set pitch 1.0
set capgap 2.0
# caps of this side and larger reach their top plate through TopMetal2
set bigcap 5
# space after each kind of device; a pmos's own nwell already reaches 0.31 um past its diffusion
set gaps {sg13_lv_nmos 0.35 sg13_lv_pmos 0.0 rppd 0.6 rhigh 0.6 cap_cmim 2.0}

# netlist
set rows {}
proc row {name kind {flip 0} {merge 0}} {
    global rows cur
    lappend rows $name
    set ::rowkind($name) $kind
    set ::rowflip($name) $flip
    set ::rowmerge($name) $merge
    set ::devs($name) {}
    set cur $name
}
proc dev {name gen params pins} {
    global cur
    lappend ::devs($cur) [list $name $gen $params $pins]
}
proc nmos {name w l d g s {nf 1}} {
    dev $name sg13_lv_nmos [list w $w l $l nf $nf] [list d $d g $g s $s]
}
proc pmos {name w l d g s {nf 1}} {
    dev $name sg13_lv_pmos [list w $w l $l nf $nf] [list d $d g $g s $s]
}
proc res {name gen w l a b} {
    dev $name $gen [list w $w l $l nx 1 snake 0 bar 0] [list a $a b $b]
}
proc mim {name w l n top bot} {
    dev $name cap_cmim [list w $w l $l nx 1 ny $n tconnect 0 bconnect 0] [list top $top bot $bot]
}

# A gate puts its nmos into the row named by ::nrow and its pmos into ::prow. Its devices are folded
# into fingers of at most 2.5 um, so that the rows stay low and the wires that cross them short.
proc fingers {w} {
    set n [expr {max(1, int(ceil($w / 2.5 - 1e-6)))}]
    while {round($w * 100) % $n} {incr n}
    return $n
}
proc folded {kind row name w l d g s} {
    global cur
    set c $cur
    set cur $row
    set n [fingers $w]
    $kind $name [expr {double($w) / $n}] $l $d $g $s $n
    set cur $c
}
proc inn {args} {folded nmos $::nrow {*}$args}
proc inp {args} {folded pmos $::prow {*}$args}
proc inv {name a y wn wp {l 0.13}} {
    inn $name/n $wn $l $y $a vss
    inp $name/p $wp $l $y $a vdd
}

proc nand2 {name a b y w wp} {
    inn $name/na $w 0.13 $y $a $name/mid
    inn $name/nb $w 0.13 $name/mid $b vss
    inp $name/pa $wp 0.13 $y $a vdd
    inp $name/pb $wp 0.13 $y $b vdd
}
proc nor2 {name a b y wn wp} {
    inn $name/na $wn 0.13 $y $a vss
    inn $name/nb $wn 0.13 $y $b vss
    inp $name/pa $wp 0.13 $name/mid $a vdd
    inp $name/pb $wp 0.13 $y $b $name/mid
}

# Devices of one group start at one x in both rows of the pair.
proc group {} {
    foreach r [list $::nrow $::prow] {lappend ::devs($r) {| sync}}
}

# The devices drawn by body are laid out right to left, for the dn half of a mirrored pair. Each
# group keeps its mark at its left end.
proc mirrored {body} {
    foreach r $::rows {set n($r) [llength $::devs($r)]}
    uplevel 1 $body
    foreach r $::rows {
        set head [lrange $::devs($r) 0 [expr {$n($r) - 1}]]
        set tail [lreverse [lrange $::devs($r) $n($r) end]]
        if {[lindex $tail end 0] eq "|"} {set tail [linsert [lrange $tail 0 end-1] 0 [lindex $tail end]]}
        set ::devs($r) [concat $head $tail]
    }
}

proc clkbuf {name in ck ckm} {
    group
    inv $name/i1 $in $name/inb 1 2
    inv $name/i2 $name/inb $ck 1 2
    inv $name/i3 $ck $ckm 0.5 1
}

# The devices on r sit at the end next to the reset driver.
proc flop {name ck r q qb} {
    set a1 $name/a1; set armed $name/armed; set b1 $name/b1; set q1 $name/q1
    group
    inn $name/bn1 2 0.13 $qb $ck $b1
    inn $name/bn2 2 0.13 $b1 $armed vss
    inn $name/bkn 0.3 0.5 $qb $q vss
    inp $name/ak 0.3 0.5 $armed $qb vdd
    inp $name/bp 2 0.13 $qb $armed vdd
    inp $name/bk 0.3 0.5 $qb $q vdd
    inp $name/ap1 1 0.13 $a1 $ck vdd
    group
    inn $name/qn 2 0.13 $q $qb vss
    inn $name/an 1 0.13 $armed $r vss
    inn $name/qr 12 0.13 $q $r vss
    inp $name/ap2 1 0.13 $armed $r $a1
    inp $name/qp2 12 0.13 $q $qb $q1
    inp $name/qp1 12 0.13 $q1 $r vdd
}

proc outbuf {name q out outb} {
    group
    inv $name/i1 $q $name/qi 1.5 3
    inn $name/tn 1 0.13 $q vdd $name/qp
    inp $name/tp 2 0.13 $q vss $name/qp
    group
    inv $name/i3 $name/qp $outb 3 6
    inv $name/k2 $outb $out 0.3 0.6
    group
    inv $name/k1 $out $outb 0.3 0.6
    inv $name/i2 $name/qi $out 3 6
}

proc window {name in out} {
    inv $name/i1 $in $name/w1 0.5 1
    inv $name/i2 $name/w2 $name/w3 0.5 1
    inv $name/i3 $name/w3 $out 0.5 1
}

proc sampler {name d ck q} {
    set ckb $name/ckb; set m1 $name/m1; set m2 $name/m2; set m3 $name/m3
    set s1 $name/s1; set s3 $name/s3
    inv $name/ckb $ck $ckb 0.5 1
    inn $name/t1n 0.5 0.13 $d $ckb $m1
    inp $name/t1p 0.5 0.13 $d $ck $m1
    inv $name/m1 $m1 $m2 0.5 1
    inv $name/mk $m2 $m3 0.3 0.3 0.26
    inn $name/t2n 0.3 0.13 $m3 $ck $m1
    inp $name/t2p 0.3 0.13 $m3 $ckb $m1
    inn $name/t3n 0.5 0.13 $m2 $ck $s1
    inp $name/t3p 0.5 0.13 $m2 $ckb $s1
    inv $name/s1 $s1 $q 0.5 1
    inv $name/sk $q $s3 0.3 0.3 0.26
    inn $name/t4n 0.3 0.13 $s3 $ckb $s1
    inp $name/t4p 0.3 0.13 $s3 $ck $s1
}

# Rows from the bottom up. A row drawn upside down (flip) has its gates below and its sources and
# drains above, so that in each pair of rows the gates of both face each other across two
# neighbouring channels.

# window delays and the phase window flag
row win_n n
row win_p p 1
set nrow win_n
set prow win_p
# Long resistors are two straight halves in series, because the generator's bent ones do not
# extract as one resistor. Each window's cap sits in the pmos row above its resistor, so that
# w2 reaches the cap and the next inverter's gates without crossing the tall resistor row.
proc window_rc {name} {
    global cur
    set cur win_n
    res $name/ra rppd 0.5 17 $name/w1 $name/rm
    res $name/rb rppd 0.5 17 $name/w2 $name/rm
    set cur win_p
    mim $name/c 6 6 1 $name/w2 vss
}
window_rc ref_win
window ref_win ref_ckm ref_win
nand2 pwin_n up_early dn_early pwin_n 0.5 0.5
inv pwin pwin_n pwin 0.5 1
window fb_win fb_ckm fb_win
window_rc fb_win

# Reset start and ramp, under the reset driver. This pair alone shares its middle channel: in
# the others two nets each came up beside the other's drop down, and no order of tracks served.
row reset_n n
row reset_p p 1 1
set nrow reset_n
set prow reset_p
group
inv up_set up_qb up_set 3 6
group
nand2 start up_set dn_set start 9 6
group
inv dn_set dn_qb dn_set 3 6
group
set cur reset_p
pmos rc_p 2.25 0.13 rd start vdd 4
set cur reset_n
nmos rc_n 1 0.13 ramp start vss
res r rhigh 0.5 1.11 rd ramp
mim c 2 2 1 ramp vss
group
inv sense ramp sense 8 1

# flip-flops either side of the reset driver
row core_n n
row core_p p 1
set nrow core_n
set prow core_p
clkbuf ref_buf ref ref_ck ref_ckm
flop up_ff ref_ck rst up_q up_qb
group
nand2 rst_drv sense pfd_en rst 5 16
mirrored {
    clkbuf fb_buf fb fb_ck fb_ckm
    flop dn_ff fb_ck rst dn_q dn_qb
}

# the inverters on q, with the window samplers at the outer ends
row out_n n
row out_p p 1
set nrow out_n
set prow out_p
group
sampler up_smp up_qn ref_win up_early
group
inv up_inv up_q up_qn 6 12
mirrored {
    group
    sampler dn_smp dn_qn fb_win dn_early
    group
    inv dn_inv dn_q dn_qn 6 12
}

# Output buffers and switch drivers, the up and dn sides mirrored. Their outputs meet between
# the two rows, and the switch gates face each other across the pump rows' middle, so the up and
# dn gate nets run alike. They stay below the pump rows, because between them the mirrors' gate
# nets ran beside upb and the gate nets and took their kicks.
row drv_n n 1
row drv_p p
set nrow drv_n
set prow drv_p
outbuf up_out up_qn upb up
group
nand2 gup_out up pump_en gup_out 2 4
group
nand2 gup_dump upb vdd gup_dump 2 4
group
inv enb pump_en enb 0.5 1
mirrored {
    outbuf dn_out dn_qn dnb dn
    group
    nor2 gdn_out dnb enb gdn_out 0.5 4
    group
    nor2 gdn_dump dn vss gdn_dump 0.5 4
}

# Pump rows. The steering switches sit one above the other beside their sources.
row pump_n n
row pump_p p 1

# up source, fixed part around its mirror diode, trim part beside, then the switches
set cur pump_p
pmos pupfa 3 1 sp bpf vdd 4
pmos pbpf 3 1 bpf bpf vdd 5
pmos pupfb 3 1 sp bpf vdd 3
pmos pupt 3 1 sp bpt vdd 3
pmos swup 3 0.13 out gup_out sp
pmos swupx 3 0.13 x gup_dump sp

# dn source and its mirrors, mirrored about the middle, then the switches
set cur pump_n
nmos ndna 1 1 sn dac vss 4
nmos nupa 1 1 bpf dac vss 2
nmos nrefa 1 1 dac dac vss 2
nmos nrefb 1 1 dac dac vss 2
nmos nupb 1 1 bpf dac vss 2
nmos ndnb 1 1 sn dac vss 4
nmos swdnx 1.5 0.13 x gdn_dump sn
nmos swdn 1.5 0.13 out gdn_out sn

# op-amp, pairs and loads split in halves and interleaved
set cur pump_p
pmos amp/pa 2 1 iref_amp iref_amp vdd 4
pmos amp/pt 2 1 amp/tp iref_amp vdd
pmos amp/pn 2 1 amp/nb iref_amp vdd
pmos amp/l1a 2 1 amp/an amp/an vdd
pmos amp/l2a 2 1 bpt amp/an vdd
pmos amp/l2b 2 1 bpt amp/an vdd
pmos amp/l1b 2 1 amp/an amp/an vdd
pmos amp/p1a 2 1 amp/f1 x amp/tp
pmos amp/p2a 2 1 amp/f2 out amp/tp
pmos amp/p2b 2 1 amp/f2 out amp/tp
pmos amp/p1b 2 1 amp/f1 x amp/tp
set cur pump_n
nmos amp/na 1 1 amp/nb amp/nb vss
nmos amp/nt 1 1 amp/tn amp/nb vss
nmos amp/n1a 2 1 amp/an x amp/tn
nmos amp/n2a 2 1 bpt out amp/tn
nmos amp/n2b 2 1 bpt out amp/tn
nmos amp/n1b 2 1 amp/an x amp/tn
nmos amp/f1 0.5 2 amp/f1 amp/f1 vss
nmos amp/g1 0.5 2 bpt amp/f1 vss
nmos amp/f2 0.5 2 amp/f2 amp/f2 vss
nmos amp/g2 0.5 2 amp/an amp/f2 vss

# decoder
set cur pump_n
foreach {n g} {t1n0 code0 t1n1 code1 t1n2 code2} {nmos $n 0.5 0.13 t1b $g vss}
set cur pump_p
pmos t1p0 0.5 0.13 t1a code0 vdd
pmos t1p1 0.5 0.13 t1c code1 t1a
pmos t1p2 0.5 0.13 t1b code2 t1c
set cur pump_n
nmos t2n1 0.5 0.13 t2b code1 vss
nmos t2n2 0.5 0.13 t2b code2 vss
nmos t3n2 0.5 0.13 t3b code2 vss
nmos t3n1 0.5 0.13 t3b code1 t3a
nmos t3n0 0.5 0.13 t3a code0 vss
set cur pump_p
pmos t2p1 0.5 0.13 t2a code1 vdd
pmos t2p2 0.5 0.13 t2b code2 t2a
pmos t3p2 0.5 0.13 t3c code2 vdd
pmos t3p1 0.5 0.13 t3b code1 t3c
pmos t3p0 0.5 0.13 t3b code0 t3c
inv t4 code2 t4b 0.5 0.5
set cur pump_n
nmos t5n2 0.5 0.13 t5b code2 t5a
nmos t5n1 0.5 0.13 t5a code1 vss
nmos t5n0 0.5 0.13 t5a code0 vss
nmos t6n2 0.5 0.13 t6b code2 t6a
nmos t6n1 0.5 0.13 t6a code1 vss
nmos t7n2 0.5 0.13 t7b code2 t7a
nmos t7n1 0.5 0.13 t7a code1 t7c
nmos t7n0 0.5 0.13 t7c code0 vss
set cur pump_p
pmos t5p2 0.5 0.13 t5b code2 vdd
pmos t5p1 0.5 0.13 t5c code1 vdd
pmos t5p0 0.5 0.13 t5b code0 t5c
pmos t6p2 0.5 0.13 t6b code2 vdd
pmos t6p1 0.5 0.13 t6b code1 vdd
pmos t7p2 0.5 0.13 t7b code2 vdd
pmos t7p1 0.5 0.13 t7b code1 vdd
pmos t7p0 0.5 0.13 t7b code0 vdd

# leg switches, then the DAC mirrored about the reference diode
set cur pump_p
pmos sw0 1 0.13 dac vss dac0
foreach k {1 2 3 4 5 6 7} {pmos sw$k 1 0.13 dac t${k}b dac$k}
foreach {k m} {7 5 6 5 5 4 4 4 3 3 2 2 1 2 0 12} {pmos leg${k}a 0.5 1 dac$k iref_pump vdd $m}
pmos prefa 0.5 1 iref_pump iref_pump vdd 12
pmos prefb 0.5 1 iref_pump iref_pump vdd 12
foreach {k m} {0 12 1 2 2 3 3 2 4 3 5 4 6 4 7 5} {pmos leg${k}b 0.5 1 dac$k iref_pump vdd $m}

# pump capacitors and the zero resistor, every cap a single unit so that no plates are bridged
row passive n
mim cdac 26 26 1 dac vss
mim cbpf 26 26 1 bpf vdd
foreach k {a b c d} {mim cx$k 18 18 1 x vss}
res rza rppd 0.5 38 bpt rzm
res rzb rppd 0.5 38 bpz rzm
foreach k {a b c d} {mim cc$k 18 18 1 bpz vdd}

set ports {vdd vss ref fb pfd_en pump_en code2 code1 code0 iref_pump iref_amp out pwin}
set timing {up upb dn dnb rst ramp rd start sense ref_ck fb_ck}

# drawing helpers, all in um
proc rect {layer x0 y0 x1 y1} {
    box $x0 $y0 $x1 $y1
    paint $layer
}
proc via {layer x y {h 0.1}} {rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]}
proc bbox {inst} {
    select cell $inst
    set b [box values]
    select clear
    return $b
}
proc labelpos {inst label} {
    findlabel $inst/$label
    set b [box values]
    return [list [lindex $b 0] [lindex $b 1]]
}

# In the logic rows the source and drain contacts cover about 0.7 um of each finger, which keeps
# the Metal1 beside the gate short. The silicided diffusion adds only a few ohms.
set logicrows {win_n win_p reset_n reset_p core_n core_p out_n out_p drv_n drv_p}
proc coverage {w} {expr {min(100, max(30, int(round(70.0 / $w))))}}

# Each row is placed apart first, so no two equal devices fall on one spot, and moved into place
# once the channels are sized.
set id 0
set gens {}
set devparams {}
foreach r $rows {
    set x 3.0
    set y0 [expr {-1000.0 * ([lsearch $rows $r] + 1)}]
    set top 0
    set ::inst($r) {}
    set ::syncs($r) {}
    foreach d $::devs($r) {
        lassign $d name gen params conn
        if {$name eq "|"} {
            lappend ::syncs($r) [list $x [llength $::inst($r)]]
            continue
        }
        set use d[incr id]
        set ::devname($use) $name
        set ::devuse($name) $use
        set small [expr {$gen eq "cap_cmim" && [dict get $params w] < $::bigcap}]
        if {$gen eq "cap_cmim"} {set x [expr {$x + ($small ? 0.3 : $capgap)}]}
        set extra {}
        if {$gen in {sg13_lv_nmos sg13_lv_pmos}} {
            # On a narrow device the gate contact's Metal1 and Metal2 come within the spacing rules
            # of the drain and source ones, so it is moved away from the channel.
            if {$::rowflip($r)} {set c {topc 0 botc 1}} else {set c {topc 1 botc 0}}
            set extra [concat {guard 0 viasrc 0 viadrn 0} $c]
            if {[dict get $params w] < 1.0} {lappend extra gate_to_polycont 0.42}
            if {$r in $::logicrows} {lappend extra diffcov [coverage [dict get $params w]]}
        }
        box $x $y0 $x $y0
        magic::gencell sg13g2::$gen $use {*}$params {*}$extra
        lassign [bbox $use] bx0 by0 bx1 by1
        if {$by0 != $y0 || $bx0 != $x} {
            select cell $use
            move to $x $y0
            select clear
            lassign [bbox $use] bx0 by0 bx1 by1
        }
        lappend ::inst($r) [list $use $gen $params $conn]
        dict set ::gens $use $gen
        dict set ::devparams $use $params
        set x [expr {$bx1 + ($small ? 2.0 : [dict get $gaps $gen])}]
        if {$by1 - $y0 > $top} {set top [expr {$by1 - $y0}]}
    }
    set ::rowy($r) $y0
    set ::width($r) [expr {$x + 2.3}]
    set ::height($r) $top
}

proc shiftx {use dx} {
    select cell $use
    move e $dx
    select clear
}

# The groups of a pair of rows start at the same x in both rows.
foreach {rn rp} {reset_n reset_p core_n core_p out_n out_p drv_n drv_p} {
    foreach r [list $rn $rp] {
        set s {}
        foreach g $::syncs($r) {lappend s [lindex $g 0]}
        lappend s [expr {$::width($r) - 2.3}]
        set ::groupx($r) $s
    }
    set at 3.0
    set n [llength $::syncs($rn)]
    if {$n == 0} continue
    for {set k 0} {$k < $n} {incr k} {
        set widest 0.0
        foreach r [list $rn $rp] {
            set x0 [lindex $::groupx($r) $k]
            set x1 [lindex $::groupx($r) [expr {$k + 1}]]
            set widest [expr {max($widest, $x1 - $x0)}]
        }
        foreach r [list $rn $rp] {
            set dx [expr {$at - [lindex $::groupx($r) $k]}]
            set first [lindex $::syncs($r) $k 1]
            set last [expr {$k + 1 < $n ? [lindex $::syncs($r) [expr {$k + 1}] 1] : [llength $::inst($r)]}]
            foreach i [lrange $::inst($r) $first [expr {$last - 1}]] {
                if {abs($dx) > 1e-6} {shiftx [lindex $i 0] $dx}
            }
        }
        set at [expr {$at + $widest}]
    }
    foreach r [list $rn $rp] {set ::width($r) [expr {$at + 2.3}]}
}

# The steering switches stand one above the other, and the PFD's rows are centred on them.
proc centre {names} {
    set xs {}
    foreach n $names {
        lassign [bbox $::devuse($n)] x0 y0 x1 y1
        lappend xs $x0 $x1
    }
    return [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
}
foreach r $rows {set ::left($r) 0.0}
set up [centre {swup swupx}]
set dn [centre {swdn swdnx}]
if {$up > $dn} {set ::left(pump_n) [expr {$up - $dn}]} else {set ::left(pump_p) [expr {$dn - $up}]}
set axis [expr {max($up, $dn)}]
foreach r $logicrows {
    set ::left($r) [expr {$axis - $::width($r) / 2.0}]
}
set low [tcl::mathfunc::min {*}[lmap r $rows {set ::left($r)}]]
foreach r $rows {
    set ::left($r) [expr {$::left($r) - $low}]
    foreach i $::inst($r) {shiftx [lindex $i 0] $::left($r)}
    set ::right($r) [expr {$::left($r) + $::width($r)}]
}

# pins of one placed device at row y = 0: {net up|down x y kind}
proc pins {use gen params pins flip} {
    set p {}
    if {$gen in {sg13_lv_nmos sg13_lv_pmos}} {
        set gdir [expr {$flip ? "down" : "up"}]
        set sdir [expr {$flip ? "up" : "down"}]
        set nf [dict get $params nf]
        lassign [expr {$nf == 1 ? {D S G} : {D0 S1 G0}}] dlabel slabel glabel
        lassign [labelpos $use $dlabel] x0 y
        lassign [labelpos $use $slabel] x1 y
        lassign [labelpos $use $glabel] gx gy
        set step [expr {$x1 - $x0}]
        for {set k 0} {$k <= $nf} {incr k} {
            set net [dict get $pins [expr {$k % 2 ? "s" : "d"}]]
            lappend p [list $net $sdir [expr {$x0 + $k*$step}] $y sd]
        }
        # The Metal1 over a folded device's gate contacts joins its fingers, so only the first
        # goes down to the channel.
        for {set k 0} {$k < $nf} {incr k} {
            lappend p [list [dict get $pins g] $gdir [expr {$gx + $k*$step}] $gy [expr {$k ? "bar" : "gate"}]]
        }
    } elseif {$gen in {rppd rhigh}} {
        lassign [bbox $use] bx0 by0 bx1 by1
        set yc [expr {($by0 + $by1)/2.0}]
        foreach {lab key} {R1 a R2 b} {
            lassign [labelpos $use $lab] x y
            lappend p [list [dict get $pins $key] [expr {$y > $yc ? "up" : "down"}] $x $y m2]
        }
    } else {
        lassign [bbox $use] bx0 by0 bx1 by1
        # a column's top plates are joined, so the lowest one is taken
        set cx [expr {($bx0 + $bx1) / 2.0}]
        set cy [expr {$by0 + ($by1 - $by0) / (2.0 * [dict get $params ny])}]
        lappend p [list [dict get $pins bot] down [expr {$bx0 - 1.0}] [expr {$by0 + 0.7}] capbot]
        if {[dict get $params w] < $::bigcap} {
            # A small cap's top plate comes out sideways and down to Metal2 beside the cap, so
            # the row needs no room below it. Its plate is too small for a TopVia2, and Magic's
            # MIM.e check still flags the strip (the kit's KLayout deck does not).
            lappend p [list [dict get $pins top] down [expr {$bx1 + 0.9}] [expr {$cy - 1.6}] capside $cx $cy]
        } else {
            lappend p [list [dict get $pins top] down $cx [expr {$by0 - 2.7}] captop]
        }
    }
    return $p
}

# A source on the row's own rail runs on Metal1 straight into the tap ring beside it.
proc tapnet {r} {expr {$::rowkind($r) eq "p" ? "vdd" : "vss"}}
proc onring {r p} {
    lassign $p net dir x y kind
    expr {$kind eq "sd" && $net eq [tapnet $r]}
}

foreach r $rows {
    set ::pins($r) {}
    foreach i $::inst($r) {
        foreach p [pins {*}$i $::rowflip($r)] {
            lset p 3 [expr {[lindex $p 3] - $::rowy($r)}]
            if {[lindex $p 4] eq "capside"} {lset p 6 [expr {[lindex $p 6] - $::rowy($r)}]}
            lappend ::pins($r) [concat $p [lindex $i 0]]
        }
    }
    lappend ::pins($r) [list [tapnet $r] down 1.0 ring ring ring]
}

# Channels. Each row has one below it (b) and one above it (a), but a merged row takes the row
# below's upper channel as its lower one, so that a net whose pins face each other across the
# two rows needs one track and no column. The ring's own pin sits on the ring's left side.
proc channel {r dir} {
    if {$dir eq "up"} {return $r/a}
    if {$::rowmerge($r)} {return [lindex $::rows [expr {[lsearch $::rows $r] - 1}]]/a}
    return $r/b
}
set slotno 0
set channels {}
foreach r $rows {
    if {!$::rowmerge($r)} {
        set ::slot($r/b) $slotno
        lappend channels $r/b
        incr slotno
    }
    set ::slot($r) $slotno
    set ::slot($r/a) [expr {$slotno + 1}]
    lappend channels $r/a
    incr slotno 2
    foreach p $::pins($r) {
        if {[onring $r $p] || [lindex $p 4] eq "bar"} continue
        lassign $p net dir x
        if {[lindex $p 4] eq "ring"} {
            set x [expr {$::left($r) + 0.5 + ($::rowkind($r) eq "p" ? 1.0 : 0.6) / 2.0}]
        }
        set ch [channel $r $dir]
        if {[lindex $p 4] ni {capbot captop}} {lappend ::drops($ch/$net/$dir) $x}
        lappend ::span($ch/$net) $x
        if {[lsearch [lindex [array get ::chans $net] 1] $ch] < 0} {lappend ::chans($net) $ch}
    }
}

# Metal4: capacitor stubs first, then one column for each net met in more than one channel, as
# close to the median of its pins as a free x allows. Two pieces clash when they are nearer than
# one pitch and share a channel or a row.
set m4 {}
foreach r $rows {
    foreach p $::pins($r) {
        if {[lindex $p 4] in {capbot captop}} {
            lappend m4 [list [lindex $p 2] $::slot([channel $r down]) $::slot($r)]
        }
        if {[lindex $p 4] eq "capside"} {
            lappend m4 [list [lindex $p 2] $::slot($r) $::slot($r)]
        }
    }
}
proc m4free {x s0 s1} {
    foreach seg $::m4 {
        lassign $seg sx a b
        if {abs($sx - $x) < 0.5 && $s0 <= $b && $s1 >= $a} {return 0}
    }
    return 1
}
set cellwidth 0
foreach r $rows {set cellwidth [expr {max($cellwidth, $::right($r))}]}
foreach net [lsort [array names chans]] {
    set chs $::chans($net)
    if {[llength $chs] < 2} continue
    set slots {}
    set xs {}
    foreach ch $chs {
        lappend slots $::slot($ch)
        set xs [concat $xs $::span($ch/$net)]
    }
    set s0 [tcl::mathfunc::min {*}$slots]
    set s1 [tcl::mathfunc::max {*}$slots]
    set xs [lsort -real $xs]
    set xm [expr {round([lindex $xs [expr {[llength $xs] / 2}]] / $pitch) * $pitch + 0.25}]
    for {set k 0} {$k < 2000} {incr k} {
        set x [expr {$xm + ($k % 2 ? 1 : -1) * ($k + 1) / 2 * $pitch}]
        if {$x > 0.3 && $x < $cellwidth - 0.3 && [m4free $x $s0 $s1]} break
    }
    if {$k == 2000} {error "no Metal4 column left for $net"}
    lappend m4 [list $x $s0 $s1]
    set ::column($net) $x
    foreach ch $chs {lappend ::span($ch/$net) $x}
}

# Tracks, packed from the left: a net takes the free track nearest the row over its span. The
# PFD's timing nets are packed first, so that their drops are the shortest. Every piece is at
# least 1 um long, so none falls under the minimum area.
foreach key [array names span] {
    set xs [lsort -real $::span($key)]
    set x0 [expr {[lindex $xs 0] - 0.25}]
    set ::extent($key) [list $x0 [expr {max([lindex $xs end] + 0.25, $x0 + 1.0)}]]
}
proc near {xs ys} {
    foreach x $xs {
        foreach y $ys {
            if {abs($x - $y) < 0.5} {return 1}
        }
    }
    return 0
}
set mergedchannels {}
foreach r $rows {
    if {$::rowmerge($r)} {lappend mergedchannels [channel $r down]}
}
foreach ch $channels {
    set keys {}
    foreach key [array names extent $ch/*] {lappend keys [list $key {*}$::extent($key)]}
    set ends {}
    set first {}
    set rest {}
    foreach item [lsort -real -index 1 $keys] {
        if {[lindex [split [lindex $item 0] /] 2] in $::timing} {lappend first $item} else {lappend rest $item}
    }
    if {[lsearch $mergedchannels $ch] < 0} {
        foreach item [concat $first $rest] {
            lassign $item key x0 x1
            for {set t 0} {$t < [llength $ends] && [lindex $ends $t] + 0.45 > $x0} {incr t} {}
            if {$t == [llength $ends]} {lappend ends $x1} else {lset ends $t $x1}
            set ::trackno($key) $t
        }
        set ::ntracks($ch) [llength $ends]
        continue
    }
    # In a merged channel a drop from below and one from above, of two nets and at one x, must
    # not pass each other, so the net whose drop comes up takes the lower track.
    set placed {}
    set n 0
    foreach item [concat $first $rest] {
        lassign $item key x0 x1
        set up [lindex [array get ::drops $key/up] 1]
        set down [lindex [array get ::drops $key/down] 1]
        for {set t 0} {$t < 60} {incr t} {
            set free 1
            foreach q $placed {
                lassign $q qt qx0 qx1 qup qdown
                if {($qt == $t && $qx0 < $x1 + 0.45 && $x0 < $qx1 + 0.45) ||
                    ($t >= $qt && [near $up $qdown]) || ($qt >= $t && [near $qup $down])} {
                    set free 0
                    break
                }
            }
            if {$free} break
        }
        if {$t == 60} {error "no track left in $ch for $key"}
        lappend placed [list $t $x0 $x1 $up $down]
        set ::trackno($key) $t
        set n [expr {max($n, $t + 1)}]
    }
    set ::ntracks($ch) $n
}

set y 0.0
foreach r $rows {
    set rw [expr {$::rowkind($r) eq "p" ? 1.0 : 0.6}]
    if {!$::rowmerge($r)} {
        set ::ch_y($r/b) [expr {$y + 0.7}]
        set y [expr {$y + 0.9 + $pitch * $::ntracks($r/b)}]
    }
    if {[lsearch -index 4 $::pins($r) captop] >= 0} {
        set y [expr {max($y, $::ch_y($r/b) + $pitch * $::ntracks($r/b) + 5.4)}]
    }
    set ::ring0($r) [expr {$y + 0.6}]
    set ::base($r) [expr {$::ring0($r) + $rw + 0.7}]
    set ::ring1($r) [expr {$::base($r) + $::height($r) + 0.7}]
    set y [expr {$::ring1($r) + $rw + 0.6}]
    set ::ch_y($r/a) [expr {$y + 0.3}]
    set y [expr {$y + 0.5 + $pitch * $::ntracks($r/a)}]
    set ::ringw($r) $rw
}
set cellheight [expr {$y + 1.0}]
foreach key [array names trackno] {
    regexp {^([^/]+/([ab]))/} $key -> ch side
    set t [expr {$side eq "b" ? $::ntracks($ch) - 1 - $::trackno($key) : $::trackno($key)}]
    set ::track($key) [expr {$::ch_y($ch) + $pitch * $t}]
}

foreach r $rows {
    foreach i $::inst($r) {
        select cell [lindex $i 0]
        move n [expr {$::base($r) - $::rowy($r)}]
        select clear
    }
}

# the four sides of a frame in x0 y0 x1 y1, each w wide, centred d in from the edge and ending e
# short of the corners
proc strips {x0 y0 x1 y1 d w e} {
    set lo [expr {$d - $w / 2.0}]
    set hi [expr {$d + $w / 2.0}]
    list [list [expr {$x0 + $e}] [expr {$y0 + $lo}] [expr {$x1 - $e}] [expr {$y0 + $hi}]] \
         [list [expr {$x0 + $e}] [expr {$y1 - $hi}] [expr {$x1 - $e}] [expr {$y1 - $lo}]] \
         [list [expr {$x0 + $lo}] [expr {$y0 + $e}] [expr {$x0 + $hi}] [expr {$y1 - $e}]] \
         [list [expr {$x1 - $hi}] [expr {$y0 + $e}] [expr {$x1 - $lo}] [expr {$y1 - $e}]]
}

# tap ring of each row, nwell over the pmos rows
foreach r $rows {
    set rw $::ringw($r)
    set x0 [expr {$::left($r) + 0.5}]
    set x1 [expr {$::right($r) - 0.5}]
    set y0 $::ring0($r)
    set y1 [expr {$::ring1($r) + $rw}]
    if {$::rowkind($r) eq "p"} {
        set diff nsubdiff; set cont nsubdiffcont
        rect nwell [expr {$x0 - 0.4}] [expr {$y0 - 0.4}] [expr {$x1 + 0.4}] [expr {$y1 + 0.4}]
    } else {
        set diff psubdiff; set cont psubdiffcont
    }
    set h [expr {$rw / 2.0}]
    foreach side [strips $x0 $y0 $x1 $y1 $h $rw 0] {
        lassign $side a0 b0 a1 b1
        rect $diff $a0 $b0 $a1 $b1
        rect metal1 [expr {$a0 + 0.05}] [expr {$b0 + 0.05}] [expr {$a1 - 0.05}] [expr {$b1 - 0.05}]
    }
    foreach side [strips $x0 $y0 $x1 $y1 $h 0.16 $rw] {rect $cont {*}$side}
}

set nextgate [dict create]
foreach r $rows {
    foreach p $::pins($r) {
        if {[lindex $p 4] in {gate bar}} {lappend gatex([lindex $p end]) [lindex $p 2]}
    }
}
foreach use [array names gatex] {
    set xs [lsort -real $gatex($use)]
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {dict set nextgate $use $a $b}
}

# Every pin leaves its device on Metal2 towards its channel, gates on the side of their contact
# and sources and drains on the other, and meets its net's track on a via. Capacitor plates come
# down on Metal4.
foreach r $rows {
    foreach p $::pins($r) {
        lassign $p net dir x py kind
        set use [lindex $p end]
        if {$kind in {sd gate bar m2 capside}} {set py [expr {$py + $::base($r)}]}
        set sign [expr {$dir eq "down" ? -1 : 1}]
        if {$kind eq "sd"} {
            # Sources and drains carry no Metal2 along the finger, which would couple to the
            # neighbouring fingers, and leave from a via at the finger's end.
            set w [dict get [dict get $::devparams $use] w]
            if {$r in $::logicrows} {set w [expr {$w * [coverage $w] / 100.0}]}
            set vy [expr {$py + $sign * max(0.0, ($w - 0.14) / 2.0 - 0.15)}]
            if {[onring $r $p]} {
                set ry [expr {$dir eq "down" ? $::ring0($r) + 0.1 : $::ring1($r) + $::ringw($r) - 0.1}]
                rect metal1 [expr {$x - 0.15}] [expr {min($py, $ry)}] [expr {$x + 0.15}] [expr {max($py, $ry)}]
                continue
            }
            set end [expr {$vy + $sign * ($r in $::logicrows ? 0.3 : 0.4)}]
            rect metal1 [expr {$x - 0.15}] [expr {min($py, $vy - 0.15, $end)}] \
                [expr {$x + 0.15}] [expr {max($py, $vy + 0.15, $end)}]
            via via1 $x $vy
            set from $vy
        } elseif {$kind in {gate bar}} {
            # A gate contact's Metal1 alone is below the minimum area on longer gates. On a folded
            # device the generator's contacts come too close to their neighbours, so the Metal1
            # runs on to the next finger's contact, and so does the Metal2, whose pads would be
            # below the minimum area.
            set x1 [expr {$x + 0.15}]
            if {[dict exists $::nextgate $use $x]} {set x1 [dict get $::nextgate $use $x]}
            rect metal1 [expr {$x - 0.15}] [expr {min($py - $sign * 0.11, $py + $sign * 0.4)}] \
                $x1 [expr {max($py - $sign * 0.11, $py + $sign * 0.4)}]
            if {$x1 > $x + 0.15} {
                rect metal2 [expr {$x - 0.1}] [expr {$py - 0.145}] [expr {$x1 + 0.1}] [expr {$py + 0.145}]
            }
            set from $py
            if {$kind eq "bar"} continue
        } elseif {$kind eq "m2"} {
            set from $py
        } elseif {$kind eq "capside"} {
            set cx [lindex $p 5]
            set cy [expr {[lindex $p 6] + $::base($r)}]
            rect metal6 $cx [expr {$cy - 0.82}] [expr {$x + 0.82}] [expr {$cy + 0.82}]
            rect metal5 [expr {$x - 0.5}] [expr {$cy - 0.9}] [expr {$x + 0.5}] [expr {$cy + 0.45}]
            via via5 $x $cy 0.31
            via via4 $x [expr {$cy - 0.6}]
            rect metal4 [expr {$x - 0.15}] [expr {$cy - 1.3}] [expr {$x + 0.15}] [expr {$cy - 0.4}]
            via via3 $x [expr {$cy - 1.1}]
            rect metal3 [expr {$x - 0.15}] [expr {$cy - 1.8}] [expr {$x + 0.15}] [expr {$cy - 0.9}]
            via via2 $x $py
            set from $py
        }
        set ty $::track([channel $r $dir]/$net)
        if {$kind in {sd gate m2 capside}} {
            rect metal2 [expr {$x - 0.1}] [expr {min($ty, $from) - 0.15}] [expr {$x + 0.1}] [expr {max($ty, $from) + 0.15}]
            via via2 $x $ty
        } elseif {$kind eq "ring"} {
            set x [expr {$::left($r) + 0.5 + $::ringw($r) / 2.0}]
            set vy [expr {$::ring0($r) + $::ringw($r) / 2.0}]
            via via1 $x $vy
            rect metal2 [expr {$x - 0.1}] [expr {$ty - 0.15}] [expr {$x + 0.1}] [expr {$vy + 0.15}]
            via via2 $x $ty
        } elseif {$kind eq "capbot"} {
            set b $::base($r)
            set vy [expr {$py + $b}]
            rect metal5 [expr {$x - 0.5}] [expr {$vy - 0.5}] [expr {$x + 1.3}] [expr {$vy + 0.5}]
            via via4 $x $vy
            rect metal4 [expr {$x - 0.1}] [expr {$ty - 0.15}] [expr {$x + 0.1}] [expr {$vy + 0.15}]
            via via3 $x $ty
        } else {
            # Magic's MIM.e check takes a TopMetal1 strip that crosses the edge of a large MIM for
            # an unrelated one, so the top plate goes up to TopMetal2 and comes down again
            # beside the cap.
            set b $::base($r)
            rect via6 [expr {$x - 1.0}] [expr {$b + 1.2}] [expr {$x + 1.0}] [expr {$b + 3.2}]
            rect metal7 [expr {$x - 1.1}] [expr {$b - 3.4}] [expr {$x + 1.1}] [expr {$b + 3.3}]
            rect via6 [expr {$x - 1.0}] [expr {$b - 3.3}] [expr {$x + 1.0}] [expr {$b - 1.3}]
            rect metal6 [expr {$x - 1.1}] [expr {$b - 6.0}] [expr {$x + 1.1}] [expr {$b - 0.9}]
            via via5 $x [expr {$b - 5.3}] 0.31
            rect metal5 [expr {$x - 0.5}] [expr {$b - 6.0}] [expr {$x + 0.5}] [expr {$b - 3.9}]
            via via4 $x [expr {$b - 4.5}]
            rect metal4 [expr {$x - 0.1}] [expr {$ty - 0.15}] [expr {$x + 0.1}] [expr {$b - 4.35}]
            via via3 $x $ty
        }
    }
}

# In a merged channel a net's drops from both sides that meet its track close together are
# joined there on Metal2 with one via, which the spacing rules would otherwise refuse.
foreach ch $mergedchannels {
    foreach key [array names extent $ch/*] {
        set ty $::track($key)
        foreach a [lindex [array get ::drops $key/up] 1] {
            foreach b [lindex [array get ::drops $key/down] 1] {
                if {abs($a - $b) < 0.5} {
                    box [expr {$b - 0.1}] [expr {$ty - 0.1}] [expr {$b + 0.1}] [expr {$ty + 0.1}]
                    erase via2
                    rect metal2 [expr {min($a, $b) - 0.1}] [expr {$ty - 0.15}] [expr {max($a, $b) + 0.1}] [expr {$ty + 0.15}]
                    via via2 $a $ty
                }
            }
        }
    }
}

# Metal4 columns and Metal3 tracks
foreach net [array names column] {
    set x $::column($net)
    set ys {}
    foreach ch $::chans($net) {
        lappend ys $::track($ch/$net)
        via via3 $x $::track($ch/$net)
    }
    rect metal4 [expr {$x - 0.1}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
        [expr {$x + 0.1}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
}
foreach key [array names extent] {
    lassign $::extent($key) x0 x1
    set ty $::track($key)
    rect metal3 $x0 [expr {$ty - 0.13}] $x1 [expr {$ty + 0.13}]
}

# port labels on the first track of each port net
foreach net $ports {
    set ch [lindex $::chans($net) 0]
    set x [lindex [lsort -real $::span($ch/$net)] 0]
    box $x $::track($ch/$net) $x $::track($ch/$net)
    label $net n metal3
}

puts "pfd_pump: [format %.2f $cellwidth] x [format %.2f $cellheight] um, [array size devname] devices"
gds write $out/pfd_pump.gds

# Magic's own rules, run after the GDS is written because the check leaves its own output style set
drc euclidean on
drc style drc(full)
drc check
drc catchup
puts "Magic DRC: [drc list count total] errors"
select top cell
foreach {why boxes} [drc listall why] {puts "Magic DRC: [llength $boxes] of $why [lrange $boxes 0 7]"}
quit -noprompt
