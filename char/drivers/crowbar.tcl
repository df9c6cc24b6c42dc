# char/drivers/crowbar.tcl: output-stage currents of a driver on its R+C extraction.
#   tclsh char/drivers/crowbar.tcl CELL CORNER LOAD_PF [SIDE [SLEW_NS]]  -> prints one result dict
# Sourced by report.tcl for char::crowbar_points.
#
# The extracted netlist is rewritten with a 0 V sense source in series with every
# transistor terminal on the output net (the output stage: its PMOS source current
# into the pad, its NMOS sink current from it).  One transient: input rises, then
# falls, each edge given time to settle.  Per edge (rise = output rising):
#   cb_q_*    crowbar charge: the integral of min(|I_P|, |I_N|), the current that
#             runs from VPWR through both halves of the stage at once (pC)
#   cb_pk_*   the peak of that current (mA)
#   ip_pk, in_pk   peak PMOS / NMOS stage current (mA): what the output pin, the
#             drain straps and the rails carry (EM)
source [file join [file dirname [info script]] .. bench.tcl]

namespace eval char {}

# sense netlist: every MOS terminal on OUT (OUT or OUT.tN) through a 0 V source;
# returns {file nsense psense}
proc char::sense_netlist {cell out dir tag} {
    set src [netlist $cell]
    set fh [open $src]; set lines [split [read $fh] \n]; close $fh
    # a stage behind a series resistor (drvslew): its node is the resistor's other end
    set hasmos 0
    foreach l $lines {
        set w [regexp -inline -all {\S+} $l]
        if {[string match X* [lindex $w 0]] && [regexp {sky130_fd_pr__[np]fet} $l]} {
            foreach t [list [lindex $w 1] [lindex $w 3]] { if {$t eq $out || [string match $out.* $t]} { set hasmos 1 } }
        }
    }
    if {!$hasmos} {
        foreach l $lines {
            set w [regexp -inline -all {\S+} $l]
            if {[string match X* [lindex $w 0]] && [regexp {sky130_fd_pr__res_} $l]} {
                lassign $w - a b
                foreach {t u} [list $a $b $b $a] {
                    if {$t eq $out || [string match $out.* $t]} { set out [regsub {\.t[0-9]+$} $u ""] }
                }
            }
        }
    }
    set res {}; set ns {}; set ps {}; set dev {}
    set k 0
    foreach l $lines {
        set w [regexp -inline -all {\S+} $l]
        if {[string match X* [lindex $w 0]] && [regexp {sky130_fd_pr__([np])fet\S*} $l model pol]} {
            set touched 0
            foreach i {1 3} {
                set t [lindex $w $i]
                if {$t eq $out || [string match $out.* $t]} {
                    set v [format "Vcb_%s_%d" $pol $k]
                    lset w $i cb$k
                    lappend sl "$v $t cb$k 0"
                    if {$pol eq "n"} { lappend ns $v } else { lappend ps $v }
                    dict set dev [string tolower [lindex $w 0]] [list $pol $model]
                    incr k
                    set touched 1
                }
            }
            set l [join $w " "]
        }
        lappend res $l
        if {[info exists sl]} {
            # the sense sources go right after their device, inside the subckt
            foreach x $sl { lappend res $x }
            unset sl
        }
    }
    if {![llength $ns] || ![llength $ps]} { error "$cell: no output stage found on $out in $src" }
    file mkdir $dir
    set f [file join $dir [full $cell].$tag.sense.spice]
    set fh [open $f w]; puts $fh [join $res \n]; close $fh
    return [list $f $ns $ps $dev]
}

# one run; side: dict of the other inputs' levels (0/1)
proc char::crowbar {cell corner load {side {}} {slew 0.1}} {
    variable B
    set cell [full $cell]
    set d [desc $cell]
    set in [lindex [pins_dir $d input] 0]
    foreach q [pins_dir $d input] { if {![dict exists $side $q]} { set in $q } }
    set out [lindex [pins_dir $d output] 0]
    set dir [file join $B char drivers crowbar]
    set tag ${corner}_${load}_$slew
    lassign [sense_netlist $cell $out $dir $tag] net ns ps dev
    set vdd [corner $corner vdd]
    set L [deck_header $cell $corner tran $net]
    # the sense sources are inside the subckt: their currents as x1 branch vectors
    set half [expr {(1.0 + 12.0 * $load) * 1e-9}]
    set td 0.1e-9; set tr [expr {$slew * 1e-9 / 0.6}]
    lappend L ".control" "set noaskquit"
    foreach q [pins_dir $d input] {
        if {$q eq $in} {
            lappend L "alter @v_$q\[pulse\] = \[ 0 $vdd [num $td] [num $tr] [num $tr] [num $half] 1 \]"
        } else {
            set v [expr {[dict get $side $q] ? $vdd : 0}]
            lappend L "alter @v_$q\[pulse\] = \[ $v $v 1 1p 1p 1 2 \]"
        }
    }
    lappend L "alter cl_$out [num [expr {$load * 1e-12}]]"
    set tstop [expr {$td + 2 * $half + 2 * $tr}]
    # channel currents of the stage's devices (BSIM4 id: no junction or overlap
    # displacement current) for the crowbar; terminal currents (the sense sources)
    # for the peak currents the metal carries
    set id {}
    dict for {x pm} $dev {
        lassign $pm pol model
        lappend id $pol "@m.x1.$x.m$model\[id\]"
    }
    lappend L "save all [join [lmap {a b} $id {set b}] { }]"
    lappend L "tran 2p [num $tstop] 0 20p"
    set chp {}; set chn {}
    foreach {pol v} $id { if {$pol eq "n"} { lappend chn "abs($v)" } else { lappend chp "abs($v)" } }
    lappend L "let ip = abs([join [lmap v $ps {string cat "i(" [string tolower $v] ")"}] +])"
    lappend L "let in = abs([join [lmap v $ns {string cat "i(" [string tolower $v] ")"}] +])"
    lappend L "let cp = [join $chp +]"
    lappend L "let cn = [join $chn +]"
    lappend L "let cb = (cp + cn - abs(cp - cn)) / 2"
    set t1 [expr {$td + $tr + $half}]
    foreach {w a b} [list r $td $t1 f $t1 $tstop] {
        lappend L "meas tran q_$w integ cb from=[num $a] to=[num $b]"
        lappend L "meas tran pk_$w max cb from=[num $a] to=[num $b]"
    }
    lappend L "meas tran ip_pk max ip" "meas tran in_pk max in"
    lappend L "echo \"CB q_r \$&q_r q_f \$&q_f pk_r \$&pk_r pk_f \$&pk_f ip_pk \$&ip_pk in_pk \$&in_pk\"" ".endc" ".end"
    # the sense sources' names inside x1: ngspice flattens them as v.x1.vcb_...
    set L [lmap l $L {regsub -all {i\((vcb_[np]_[0-9]+)\)} $l {i(v.x1.\1)}}]
    set f [file join $dir [short $cell]_${corner}_${load}_$slew.sp]
    set fh [open $f w]; puts $fh [join $L \n]; close $fh
    set txt [ngspice_batch $f]
    set fh [open [file rootname $f].log w]; puts $fh $txt; close $fh
    if {![regexp -line {^CB (.*)$} $txt -> r] || [llength [lmap {k v} $r {if {[string is double -strict $v]} continue; set v}]]} {
        error "crowbar $cell $corner $load: no result (see [file rootname $f].log)"
    }
    set res [dict create cell $cell corner $corner load $load slew $slew]
    foreach {k v} $r {
        # charge in pC, currents in mA
        dict set res $k [expr {[string match q_* $k] ? $v * 1e12 : $v * 1e3}]
    }
    return $res
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    lassign $argv cell corner load side slew
    if {$slew eq ""} { set slew 0.1 }
    puts [char::crowbar $cell $corner $load $side $slew]
}
