# Sizing sweep of odax_fa_1 (run from the project root):
#   tclsh cells/odax_fa_1/sizing.tcl
#
# Reads the schematic subckt of cells/odax_fa_1/odax_fa_1.cdl and makes its
# W values parameters: every carry/sum-stage NMOS W = wsn, every stage PMOS
# W = wsp, the output inverters' (drain on S or CO) NMOS W = win, PMOS W =
# wip.  All other characters of the device lines are kept (M -> X: the kit's
# sg13_lv devices are subcircuits in its ngspice models).
# Writes a deck into build/sizing/odax_fa_1/ and runs ONE ngspice batch
# session: the 16 candidates are 16 instances of that subckt in one deck,
# each with its own outputs, driven by the same ideal input sources; each
# output carries 0.0234 pF.  Corner: cornerMOSlv.lib mos_tt, 1.20 V, 25 C.
# Input shape: a linear ramp (PWL), 0-100 % in 0.0966/0.6 = 0.161 ns, so its
# 20-80 % time is 0.0966 ns.
# One transient per (switching input X, state of the other two inputs): X
# rises at 0.1 ns, falls at 2.1 ns, the run ends at 4.1 ns, so every
# single-input change from every one of the 8 input states is simulated.
# Delay: input 50 % to the last 50 % crossing of the output in its expected
# direction inside the edge's window.  Every output of every candidate must
# be within 1 % of VDD of its logic value at the end of each window.
# Pick: least worst-overall delay.  Width is not a criterion: within these
# limits the W values do not change the cell's area (the layout's diffusion
# heights are set by its Metal1 tracks and poly bridges).
# Any missing ngspice, failed run, or missing/garbled/failed measure is a
# one-line error and exit code 1; no pick is printed then.

set vdd 1.2
set temp 25
set model mos_tt
set load_pf 0.0234
set slew2080_ns 0.0966
set ramp_ns [expr {$slew2080_ns / 0.6}]
set ta 0.1; set tb 2.1; set tend 4.1;  # ns
set settle_tol [expr {0.01 * $vdd}]
set cands {}
foreach wsn {0.52 0.72} { foreach wsp {0.64 0.81} {
    foreach win {0.52 0.72} { foreach wip {0.81 1.04} {
        lappend cands [list $wsn $wsp $win $wip] } } } }

proc fail {msg} { return -code error -errorcode {SIZING FAIL} $msg }

proc readfile {f} {
    if {![file isfile $f]} { fail "missing file $f" }
    set fh [open $f r]; set t [read $fh]; close $fh; return $t
}
proc writefile {f t} { set fh [open $f w]; puts -nonewline $fh $t; close $fh }

# The CDL's subckt, W values replaced by the parameters.
proc subckt {cdl} {
    set txt [readfile $cdl]
    if {![regexp -nocase {\n\.SUBCKT\s+odax_fa_1\s+([^\n]*)\n(.*?)\n\.ENDS} $txt -> pins body]} {
        fail "$cdl: no .SUBCKT odax_fa_1 ... .ENDS"
    }
    if {[string trim $pins] ne "S CO A B CI VDD VSS"} { fail "$cdl: pins '$pins' are not 'S CO A B CI VDD VSS'" }
    set out {}
    array set n {wsn 0 wsp 0 win 0 wip 0}
    foreach line [split $body \n] {
        if {[string trim $line] eq "" || [string match {\**} [string trim $line]]} { continue }
        if {![regexp {^(M\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_([np])mos)\s+(.*)$} $line -> nm d g s b mod np rest]} {
            fail "$cdl: unexpected line in subckt: '$line'"
        }
        set p [expr {($d in {S CO} || $s in {S CO}) ? "wi$np" : "ws$np"}]
        if {[regsub -all {\mw=\S+} $rest "w=\{$p\}" rest] != 1} { fail "$cdl: $nm has not exactly one w=" }
        incr n($p)
        lappend out "X$nm $d $g $s $b $mod $rest"
    }
    if {$n(wsn) != 12 || $n(wsp) != 12 || $n(win) != 2 || $n(wip) != 2} {
        fail "$cdl: expected 12+12 stage and 2+2 inverter devices, found [array get n]"
    }
    return ".subckt odax_fa_1 S CO A B CI VDD VSS wsn=0.72u wsp=0.81u win=0.72u wip=1.04u\n[join $out \n]\n.ends\n"
}

proc fmt {x} { return [format %.6g $x] }

proc main {} {
    global vdd temp model load_pf ramp_ns ta tb tend settle_tol cands
    set root [file normalize [file join [file dirname [info script]] .. ..]]
    if {[auto_execok ngspice] eq ""} { fail "ngspice not found on PATH" }
    if {![info exists ::env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
    set ng [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    foreach f [list $ng/models/cornerMOSlv.lib $ng/osdi/psp103.osdi $ng/osdi/psp103_nqs.osdi] {
        if {![file isfile $f]} { fail "kit file missing: $f" }
    }
    set dir [file join $root build sizing odax_fa_1]
    file delete -force $dir
    file mkdir $dir
    writefile $dir/.spiceinit "set num_threads=1\nosdi '$ng/osdi/psp103.osdi'\nosdi '$ng/osdi/psp103_nqs.osdi'\n"

    # the circuit: 16 candidate instances on shared inputs
    set d "* odax_fa_1 sizing sweep\n.lib '$ng/models/cornerMOSlv.lib' $model\n.temp $temp\n"
    append d [subckt [file join $root cells odax_fa_1 odax_fa_1.cdl]]
    append d "Vdd vdd 0 $vdd\n"
    foreach x {a b ci} { append d "V$x $x 0 pwl(0 0 1 0)\n" }
    set k 0
    foreach c $cands {
        lassign $c wsn wsp win wip
        append d "Xc$k s$k co$k a b ci vdd 0 odax_fa_1 wsn=${wsn}u wsp=${wsp}u win=${win}u wip=${wip}u\n"
        append d "Cs$k s$k 0 ${load_pf}p\nCco$k co$k 0 ${load_pf}p\n"
        incr k
    }
    append d ".end\n"
    writefile $dir/cell.cir $d

    # the session: one transient per (input, side state)
    set mid [fmt [expr {$vdd / 2.0}]]
    set c "* odax_fa_1 sizing session\n.control\nsource cell.cir\n"
    set keys {}
    set trs {}
    set ins {a b ci}
    foreach x $ins {
        set side [lsearch -all -inline -not -exact $ins $x]
        foreach st {{0 0} {0 1} {1 0} {1 1}} {
            set id $x[join $st {}]
            set v0 [dict create $x 0 [lindex $side 0] [lindex $st 0] [lindex $side 1] [lindex $st 1]]
            set n0 [expr {[dict get $v0 a] + [dict get $v0 b] + [dict get $v0 ci]}]
            # values after the rising edge (r) and after the falling edge (f)
            set val [dict create r [dict create S [expr {($n0 + 1) % 2}] CO [expr {$n0 + 1 >= 2}]] \
                         f [dict create S [expr {$n0 % 2}] CO [expr {$n0 >= 2}]]]
            lappend trs [list $id $x $val]
            set r1 [fmt [expr {($ta + $ramp_ns) * 1e-9}]]
            set r3 [fmt [expr {($tb + $ramp_ns) * 1e-9}]]
            append c "alter @v$x\[pwl\] = \[ 0 0 [fmt [expr {$ta * 1e-9}]] 0 $r1 $vdd [fmt [expr {$tb * 1e-9}]] $vdd $r3 0 \]\n"
            foreach s $side v $st {
                set u [expr {$v * $vdd}]
                append c "alter @v$s\[pwl\] = \[ 0 $u 1 $u \]\n"
            }
            append c "tran 1p [fmt [expr {$tend * 1e-9}]] 0 2p\n"
            foreach e {r f} from [list 0 $tb] upto [list $tb $tend] {
                set fr [fmt [expr {$from * 1e-9}]]; set to [fmt [expr {$upto * 1e-9}]]
                set at [fmt [expr {($upto - 0.01) * 1e-9}]]
                append c "meas tran tin$e when v($x)=$mid [expr {$e eq "r" ? "rise" : "fall"}]=1 from=$fr to=$to\n"
                for {set k 0} {$k < [llength $cands]} {incr k} {
                    foreach o {S CO} {
                        set lo [string tolower $o]
                        set fin [dict get $val $e $o]
                        set other [dict get $val [expr {$e eq "r" ? "f" : "r"}] $o]
                        if {$fin != $other} {
                            append c "meas tran t$lo$k$e when v($lo$k)=$mid [expr {$fin ? "rise" : "fall"}]=last from=$fr to=$to\n"
                            append c "let d$lo$k$e = t$lo$k$e - tin$e\n"
                            append c "echo R $id.$k.$e.$o.d \$&d$lo$k$e >> results.txt\n"
                            lappend keys $id.$k.$e.$o.d
                        }
                        append c "meas tran v$lo$k$e find v($lo$k) at=$at\n"
                        append c "echo R $id.$k.$e.$o.v \$&v$lo$k$e >> results.txt\n"
                        lappend keys $id.$k.$e.$o.v
                    }
                }
            }
            append c "destroy all\n"
        }
    }
    append c "echo R done 1 >> results.txt\nquit\n.endc\n.end\n"
    lappend keys done
    writefile $dir/session.cir $c

    # run (one session, one thread, this kit)
    set ::env(OMP_NUM_THREADS) 1
    set ::env(PDK) ihp-sg13g2
    set here [pwd]
    cd $dir
    set rc [catch {exec ngspice -b session.cir >& ngspice.log} msg]
    cd $here
    if {$rc} { fail "ngspice failed (see [file join $dir ngspice.log]): [lindex [split $msg \n] 0]" }

    # results: every key once, finite
    set r {}
    foreach line [split [readfile $dir/results.txt] \n] {
        if {[string trim $line] eq ""} { continue }
        if {![regexp {^R (\S+) (\S+)$} [string trim $line] -> key v] || ![string is double -strict $v]
            || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]} {
            fail "bad result line '[string trim $line]' in $dir/results.txt (a measure failed?)"
        }
        if {[dict exists $r $key]} { fail "result $key written twice" }
        dict set r $key $v
    }
    foreach key $keys {
        if {![dict exists $r $key]} { fail "missing result $key (a measure failed? see $dir/ngspice.log)" }
    }
    if {[dict size $r] != [llength $keys]} { fail "unexpected extra results in $dir/results.txt" }

    # per candidate: worst delays (ns), settledness
    set rows {}
    for {set k 0} {$k < [llength $cands]} {incr k} {
        set w(S) 0.0; set w(CO) 0.0; set arc(S) ""; set arc(CO) ""
        foreach t $trs {
            lassign $t id x val
            foreach e {r f} {
                foreach o {S CO} {
                    set v [dict get $r $id.$k.$e.$o.v]
                    if {abs($v - [dict get $val $e $o] * $vdd) > $settle_tol} {
                        fail "candidate $k, $id edge $e: $o at $v V at the window's end, not settled"
                    }
                    if {![dict exists $r $id.$k.$e.$o.d]} { continue }
                    set dl [expr {[dict get $r $id.$k.$e.$o.d] * 1e9}]
                    if {$dl <= 0} { fail "candidate $k, $id edge $e: $o delay $dl ns is not positive" }
                    if {$dl > $w($o)} { set w($o) $dl; set arc($o) "$id$e" }
                }
            }
        }
        lassign [lindex $cands $k] wsn wsp win wip
        set tw [expr {12 * $wsn + 12 * $wsp + 2 * $win + 2 * $wip}]
        lappend rows [list $k $wsn $wsp $win $wip $tw $w(S) $w(CO) [expr {max($w(S), $w(CO))}] $arc(S) $arc(CO)]
    }

    # pick: least worst-overall delay; next-best: the least of the rest
    set pick [lindex [lsort -real -index 8 $rows] 0]
    set rest [lsearch -all -inline -not -exact $rows $pick]
    set next [lindex [lsort -real -index 8 $rest] 0]

    puts "odax_fa_1 sizing: mos_tt 1.20 V 25 C, load 0.0234 pF on S and CO, linear input ramp 20-80 % 0.0966 ns"
    puts "delays 50 %-50 % in ns over all 24 single-input changes (arc: input, other two inputs, r/f edge of the input)"
    puts [format "%3s %5s %5s %5s %5s %7s  %8s %-7s %8s %-7s %8s" # stgN stgP invN invP totW worstS arc worstCO arc worst]
    foreach row $rows {
        lassign $row k wsn wsp win wip tw ws wc wa as ac
        puts [format "%3d %5.2f %5.2f %5.2f %5.2f %7.2f  %8.4f %-7s %8.4f %-7s %8.4f%s" $k $wsn $wsp $win $wip $tw $ws $as $wc $ac $wa \
                  [expr {$row eq $pick ? "  <- pick" : ($row eq $next ? "  <- next-best" : "")}]]
    }
    foreach {what row} [list pick $pick next-best $next] {
        lassign $row k wsn wsp win wip tw ws wc wa
        puts [format "%s: #%d stage N %.2f P %.2f um, inverter N %.2f P %.2f um (total W %.2f um): worst S %.4f ns, CO %.4f ns, overall %.4f ns" \
                  $what $k $wsn $wsp $win $wip $tw $ws $wc $wa]
    }
}

if {[catch main msg]} {
    puts stderr "sizing.tcl: [lindex [split $msg \n] 0]"
    exit 1
}
