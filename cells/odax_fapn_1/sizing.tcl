# Sizing sweep of odax_fapn_1 (run from the project root):
#   tclsh cells/odax_fapn_1/sizing.tcl
#
# Reads the schematic subckt of cells/odax_fapn_1/odax_fapn_1.cdl and makes
# four widths parameters (the devices that set the ratios of the level
# restorers and of the carry block's pull-up):
#   wsr  MP5, the sum block's level-restoring pull-up
#   wsp  MN5, MN6, MP11, MP12: the sum block's transmission gates
#   wcu  MP9, the carry block's pull-up
#   wcd  MP10, the carry ALDC's PMOS (charges the pull-up's gate to VDD)
# Every other character of the device lines is kept (M -> X: the kit's
# sg13_lv devices are subcircuits in its ngspice models).
# Writes decks into build/sizing/odax_fapn_1/ and runs ONE ngspice batch
# session per check point: the 16 candidates are 16 instances of that
# subckt in one deck on shared ideal inputs; each output carries 0.0234 pF.
# Pick point: cornerMOSlv.lib mos_ss, 1.08 V, 125 C (the slow corner).
# Check points: mos_ss 1.08 V at -40 C and 150 C, mos_tt 1.20 V 25 C and
# mos_ff 1.32 V -40 C: the pick must settle there too.
# Input shape: a linear ramp (PWL), 0-100 % in 0.0966/0.6 = 0.161 ns.
# One transient per (switching input X, state of the other two inputs): X
# rises at 0.1 ns, falls at 3.1 ns, the run ends at 6.1 ns, so every
# single-input change from every one of the 8 input states is simulated.
# Delay: input 50 % to the last 50 % crossing of the output in its expected
# direction inside the edge's window.  Every output and every level
# restorer's node (SN, COB) must be within 2 % of VDD of its logic value at
# the end of each window.  Then one .op per input state: the supply current,
# and the ratio check: a second instance of each candidate with MP9's gate
# on VSS (the carry pull-up always on, as a pseudo-NMOS load) must still
# drive CO to 90 % of VDD or more in every state where CO is high, so that
# the carry's pull-down wins against its pull-up, as a pseudo-NMOS gate's
# must.
# Pick: among the candidates that settle and pass the ratio check at every
# point, the least sum of
# the worst S delay and the worst CO delay at the pick point (both outputs
# count; the carry is what an adder is chosen for, and the worst-overall
# delay alone is the sum path's, which four candidates share to 0.1 ps).  Any missing ngspice, failed run, or
# missing/garbled/failed measure is a one-line error and exit code 1.

set load_pf 0.0234
set slew2080_ns 0.0966
set ramp_ns [expr {$slew2080_ns / 0.6}]
set ta 0.1; set tb 3.1; set tend 6.1;  # ns
set points {
    pick   {model mos_ss vdd 1.08 temp 125}
    cold   {model mos_ss vdd 1.08 temp -40}
    hot    {model mos_ss vdd 1.08 temp 150}
    typ    {model mos_tt vdd 1.20 temp 25}
    fast   {model mos_ff vdd 1.32 temp -40}
}
set pmap {MP5 wsr MN5 wsp MN6 wsp MP11 wsp MP12 wsp MP9 wcu MP10 wcd}
set cands {}
foreach wsr {0.15 0.30} { foreach wsp {0.60 0.80} {
    foreach wcu {0.50 0.80} { foreach wcd {0.15 0.30} {
        lappend cands [list $wsr $wsp $wcu $wcd] } } } }

proc fail {msg} { return -code error -errorcode {SIZING FAIL} $msg }
proc readfile {f} {
    if {![file isfile $f]} { fail "missing file $f" }
    set fh [open $f r]; set t [read $fh]; close $fh; return $t
}
proc writefile {f t} { set fh [open $f w]; puts -nonewline $fh $t; close $fh }
proc fmt {x} { return [format %.6g $x] }

# The CDL's subckt with the mapped W values replaced by parameters.
proc subckt {cdl} {
    global pmap
    set txt [readfile $cdl]
    if {![regexp -nocase {\n\.SUBCKT\s+odax_fapn_1\s+([^\n]*)\n(.*?)\n\.ENDS} $txt -> pins body]} {
        fail "$cdl: no .SUBCKT odax_fapn_1 ... .ENDS"
    }
    if {[string trim $pins] ne "S CO A B CI VDD VSS"} { fail "$cdl: pins '$pins' are not 'S CO A B CI VDD VSS'" }
    set out {}
    set seen {}
    foreach line [split $body \n] {
        if {[string trim $line] eq "" || [string match {\**} [string trim $line]]} { continue }
        if {![regexp {^(M\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$} $line -> nm d g s b mod rest]} {
            fail "$cdl: unexpected line in subckt: '$line'"
        }
        if {[dict exists $pmap $nm]} {
            if {[regsub -all {\mw=\S+} $rest "w=\{[dict get $pmap $nm]\}" rest] != 1} { fail "$cdl: $nm has not exactly one w=" }
            lappend seen $nm
        }
        lappend out "X$nm $d $g $s $b $mod $rest"
    }
    if {[lsort $seen] ne [lsort [dict keys $pmap]]} { fail "$cdl: devices [dict keys $pmap] expected, found $seen" }
    # the ratio variant: MP9's gate on VSS (the carry pull-up always on)
    set rat [lmap l $out {expr {[string match "XMP9 *" $l] ? [regsub {^XMP9 (\S+) GC } $l {XMP9 \1 VSS }] : $l}}]
    if {[lsearch -glob $rat "XMP9 * VSS VDD VDD *"] < 0} { fail "$cdl: MP9 is not 'MP9 COB GC VDD VDD ...'" }
    return ".subckt odax_fapn_1 S CO A B CI VDD VSS wsr=0.3u wsp=0.6u wcu=0.5u wcd=0.3u\n[join $out \n]\n.ends\n.subckt odax_fapn_1_ratio S CO A B CI VDD VSS wsr=0.3u wsp=0.6u wcu=0.5u wcd=0.3u\n[join $rat \n]\n.ends\n"
}

proc logic {a b ci} {
    set n [expr {$a + $b + $ci}]
    return [dict create S [expr {$n % 2}] CO [expr {$n >= 2}] SN [expr {1 - $n % 2}] COB [expr {$n < 2}]]
}

# One point: a transient session and an .op session; returns
# dict k -> {settled 0/1 worstS worstCO arcS arcCO why ileak_max_pA}
proc run_point {dir sub pt} {
    global cands load_pf ramp_ns ta tb tend
    set ng [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set model [dict get $pt model]; set vdd [dict get $pt vdd]; set temp [dict get $pt temp]
    file mkdir $dir
    writefile $dir/.spiceinit "set num_threads=1\nosdi '$ng/osdi/psp103.osdi'\nosdi '$ng/osdi/psp103_nqs.osdi'\n"
    set d "* odax_fapn_1 sizing\n.lib '$ng/models/cornerMOSlv.lib' $model\n.temp $temp\n$sub"
    append d "Vdd vdd 0 $vdd\n"
    foreach x {a b ci} { append d "V$x $x 0 pwl(0 0 1 0)\n" }
    set k 0
    foreach c $cands {
        lassign $c wsr wsp wcu wcd
        # each candidate its own supply source, so that its current is its own
        append d "Vdd$k vdd$k 0 $vdd\n"
        append d "Xc$k s$k co$k a b ci vdd$k 0 odax_fapn_1 wsr=${wsr}u wsp=${wsp}u wcu=${wcu}u wcd=${wcd}u\n"
        append d "Cs$k s$k 0 ${load_pf}p\nCco$k co$k 0 ${load_pf}p\n"
        append d "Xr$k rs$k rco$k a b ci vdd 0 odax_fapn_1_ratio wsr=${wsr}u wsp=${wsp}u wcu=${wcu}u wcd=${wcd}u\n"
        incr k
    }
    append d ".end\n"
    writefile $dir/cell.cir $d
    set mid [fmt [expr {$vdd / 2.0}]]
    set c "* session\n.control\nsource cell.cir\n"
    set keys {}
    set trs {}
    set ins {a b ci}
    foreach x $ins {
        set side [lsearch -all -inline -not -exact $ins $x]
        foreach st {{0 0} {0 1} {1 0} {1 1}} {
            set id $x[join $st {}]
            set v0 [dict create $x 0 [lindex $side 0] [lindex $st 0] [lindex $side 1] [lindex $st 1]]
            set v1 [dict replace $v0 $x 1]
            set val [dict create r [logic {*}[dict values [dict filter $v1 key a]] [dict get $v1 b] [dict get $v1 ci]] \
                                 f [logic [dict get $v0 a] [dict get $v0 b] [dict get $v0 ci]]]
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
                    }
                    foreach o {S CO SN COB} {
                        set node [expr {$o in {S CO} ? "[string tolower $o]$k" : "xc$k.[string tolower $o]"}]
                        append c "meas tran v$o$k$e find v($node) at=$at\n"
                        append c "echo R $id.$k.$e.$o.v \$&v$o$k$e >> results.txt\n"
                        lappend keys $id.$k.$e.$o.v
                    }
                }
            }
            append c "destroy all\n"
        }
    }
    # .op per input state: each candidate's supply current
    foreach st {000 001 010 011 100 101 110 111} {
        foreach x $ins v [split $st ""] { append c "alter @v$x\[pwl\] = \[ 0 [expr {$v * $vdd}] 1 [expr {$v * $vdd}] \]\n" }
        append c "op\n"
        for {set k 0} {$k < [llength $cands]} {incr k} {
            append c "echo R op$st.$k \$&i(vdd$k) >> results.txt\n"
            append c "echo R rco$st.$k \$&v(rco$k) >> results.txt\n"
            lappend keys op$st.$k rco$st.$k
        }
        append c "destroy all\n"
    }
    append c "echo R done 1 >> results.txt\nquit\n.endc\n.end\n"
    lappend keys done
    writefile $dir/session.cir $c
    set ::env(OMP_NUM_THREADS) 1
    set ::env(PDK) ihp-sg13g2
    file delete $dir/results.txt
    set here [pwd]
    cd $dir
    set rc [catch {exec ngspice -b session.cir >& ngspice.log} msg]
    cd $here
    if {$rc} { fail "ngspice failed (see [file join $dir ngspice.log]): [lindex [split $msg \n] 0]" }
    set r {}
    foreach line [split [readfile $dir/results.txt] \n] {
        if {[string trim $line] eq ""} { continue }
        # a failed measure echoes an empty value: that candidate did not
        # switch (judged below); any other line is an error
        if {[regexp {^R (\S+)$} [string trim $line] -> key]} { set v failed
        } elseif {![regexp {^R (\S+) (\S+)$} [string trim $line] -> key v] || ![string is double -strict $v]} {
            fail "bad result line '[string trim $line]' in $dir/results.txt"
        }
        if {[dict exists $r $key]} { fail "result $key written twice" }
        dict set r $key $v
    }
    foreach key $keys {
        if {![dict exists $r $key]} { fail "missing result $key (a measure failed? see $dir/ngspice.log)" }
    }
    set out {}
    for {set k 0} {$k < [llength $cands]} {incr k} {
        set w(S) 0.0; set w(CO) 0.0; set arc(S) ""; set arc(CO) ""; set why ""
        foreach t $trs {
            lassign $t id x val
            foreach e {r f} {
                foreach o {S CO SN COB} {
                    set v [dict get $r $id.$k.$e.$o.v]
                    if {$v eq "failed"} { fail "measure $id.$k.$e.$o.v failed (see $dir/ngspice.log)" }
                    if {abs($v - [dict get $val $e $o] * $vdd) > 0.02 * $vdd && $why eq ""} {
                        set why "$id$e: $o at [format %.3f $v] V"
                    }
                }
                foreach o {S CO} {
                    if {![dict exists $r $id.$k.$e.$o.d]} { continue }
                    if {[dict get $r $id.$k.$e.$o.d] eq "failed"} {
                        if {$why eq ""} { set why "$id$e: $o did not cross 50 %" }
                        continue
                    }
                    set dl [expr {[dict get $r $id.$k.$e.$o.d] * 1e9}]
                    if {$dl <= 0 && $why eq ""} { set why "$id$e: $o delay $dl ns" }
                    if {$dl > $w($o)} { set w($o) $dl; set arc($o) "$id$e" }
                }
            }
        }
        # ratio: with MP9 always on, CO must still reach 90 % of VDD in
        # every state where it is high (the pull-down wins against MP9)
        set rmin 1e9
        foreach st {000 001 010 011 100 101 110 111} {
            lassign [split $st ""] a b ci
            if {[dict get [logic $a $b $ci] CO]} {
                set v [dict get $r rco$st.$k]
                if {$v eq "failed"} { fail "op $st of candidate $k failed" }
                set rmin [expr {min($rmin, $v)}]
            }
        }
        if {$rmin < 0.9 * $vdd && $why eq ""} { set why "ratio: CO [format %.3f $rmin] V with MP9 on" }
        set imax 0.0
        foreach st {000 001 010 011 100 101 110 111} {
            set i [dict get $r op$st.$k]
            if {$i eq "failed"} { fail "op $st of candidate $k failed" }
            set imax [expr {max($imax, -$i * 1e12)}]
        }
        dict set out $k [dict create settled [expr {$why eq ""}] why $why S $w(S) CO $w(CO) arcS $arc(S) arcCO $arc(CO) imax $imax rco $rmin]
    }
    return $out
}

proc main {} {
    global points cands
    set root [file normalize [file join [file dirname [info script]] .. ..]]
    if {[auto_execok ngspice] eq ""} { fail "ngspice not found on PATH" }
    if {![info exists ::env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
    set ng [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    foreach f [list $ng/models/cornerMOSlv.lib $ng/osdi/psp103.osdi $ng/osdi/psp103_nqs.osdi] {
        if {![file isfile $f]} { fail "kit file missing: $f" }
    }
    set sub [subckt [file join $root cells odax_fapn_1 odax_fapn_1.cdl]]
    set base [file join $root build sizing odax_fapn_1]
    if {[llength $::argv] == 2 && [lindex $::argv 0] eq "-point"} {
        # a child: one point, its result dict into the point's folder
        set name [lindex $::argv 1]
        set dir [file join $base $name]
        file delete -force $dir
        writefile [file join $dir result.dict] [run_point $dir $sub [dict get $points $name]]
        return -code break
    }
    # the points side by side, one process (one ngspice thread) each
    file delete -force $base
    set sh ""
    dict for {name pt} $points {
        file mkdir [file join $base $name]
        append sh "'[info nameofexecutable]' '[file normalize [info script]]' -point $name > '[file join $base $name.out]' 2>&1 &\n"
    }
    append sh "wait\n"
    exec sh -c $sh
    dict for {name pt} $points {
        set f [file join $base $name result.dict]
        if {![file isfile $f]} { fail "point $name gave no result: [string trim [readfile [file join $base $name.out]]]" }
        dict set res $name [readfile $f]
    }
    puts "odax_fapn_1 sizing: 0.0234 pF on S and CO, linear input ramp 20-80 % 0.0966 ns"
    puts "worst 50 %-50 % delay (ns) over all 24 single-input changes; Imax: greatest supply current over the 8 input states (pA)"
    set rows {}
    for {set k 0} {$k < [llength $cands]} {incr k} {
        lassign [lindex $cands $k] wsr wsp wcu wcd
        set ok 1; set line [format "%2d wsr %.2f wsp %.2f wcu %.2f wcd %.2f |" $k $wsr $wsp $wcu $wcd]
        dict for {name pt} $points {
            set q [dict get $res $name $k]
            if {![dict get $q settled]} { set ok 0 }
            append line [format " %s %s %.4f/%.4f %.3g" $name [expr {[dict get $q settled] ? "ok" : "NO([dict get $q why])"}] \
                             [dict get $q S] [dict get $q CO] [dict get $q imax]]
        }
        puts $line
        set p [dict get $res pick $k]
        if {$ok} { lappend rows [list $k [expr {[dict get $p S] + [dict get $p CO]}]] }
    }
    if {![llength $rows]} { fail "no candidate settles at every point" }
    set pick [lindex [lsort -real -index 1 $rows] 0]
    set next [lindex [lsort -real -index 1 $rows] 1]
    foreach {what row} [list pick $pick next-best $next] {
        lassign $row k wa
        lassign [lindex $cands $k] wsr wsp wcu wcd
        puts [format "%s: #%d wsr %.2f wsp %.2f wcu %.2f wcd %.2f um: worst S + worst CO at slow 125 C %.4f ns" $what $k $wsr $wsp $wcu $wcd $wa]
        dict for {name pt} $points {
            set q [dict get $res $name $k]
            puts [format "   %-5s %s %s %s C: worst S %.4f ns (%s), CO %.4f ns (%s), Imax %.4g pA, CO with MP9 on %.3f V" $name \
                      [dict get $pt model] [dict get $pt vdd] [dict get $pt temp] [dict get $q S] [dict get $q arcS] [dict get $q CO] [dict get $q arcCO] [dict get $q imax] [dict get $q rco]]
        }
    }
}

set rc [catch main msg]
if {$rc == 3} { exit 0 }
if {$rc} {
    puts stderr "sizing.tcl: [lindex [split $msg \n] 0]"
    exit 1
}
