# CI-time benchmark (`make ci-scale`; not part of CI, not a test).
#   tclsh tests/ci_scale.tcl ?-counts {1 4 8}? ?-out docs/ci-time.md? ?-quick?
# Took 30 minutes on 8 CPUs at commit 5a89ab5.  -quick (a trial of the script itself)
# leaves out steps 2 to 4 and writes the gate times only.
#
# 1. For each count N and each CPU set (the first two CPUs through taskset,
#    and every CPU this process may use), makes a project copy in a
#    temporary folder outside the repository whose only cells are N copies
#    of odax_ha_1 under made-up names (scl_ha_01 ...; text copies of the
#    .mag, .cdl and specification entry, never committed), then times:
#      views  `odax.tcl views <cell>` for every copy, as many at once as CPUs;
#      char   `odax.tcl char -corner typ` (one session a cell, -jobs = CPUs);
#      check  `odax.tcl check <every copy>` (one kit DRC run for every
#             layout, the other gates cell by cell while it runs).
# 2. odax_ha_1 alone at typ, the default and the reference mode side by side,
#    each pinned to a CPU of its own: the time per cell at one corner on one
#    CPU, after and before the default mode.
# 3. The test suite (`tclsh tests/run.tcl`, as CI runs it) in a clone of the
#    commit, on each CPU set: the time of each group of test cases.
# 4. The projection for twenty cells of three inputs on each CPU set (the
#    model is written into the output file), and the output file itself,
#    naming the command and commit of every figure.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require odax

set counts {1 4 8}
set outfile [file join $root docs ci-time.md]
set quick 0
while {[llength $argv]} {
    set argv [lassign $argv a]
    switch -- $a {
        -counts { set argv [lassign $argv counts] }
        -out    { set argv [lassign $argv v]; set outfile [file normalize $v] }
        -quick  { set quick 1 }
        default { puts stderr "usage: tclsh tests/ci_scale.tcl ?-counts {1 4 8}? ?-out FILE? ?-quick?"; exit 2 }
    }
}
odax::pdk
odax::need_tool taskset ngspice magic netgen timeout

set cell odax_ha_1
set ncpu [odax::cpus]
set cpusets [list 2 0,1 $ncpu 0-[expr {$ncpu - 1}]]
set tmp [exec mktemp -d /tmp/odax-ci-scale.XXXXXX]
puts "ci-scale: work folder $tmp"

proc fail {msg} { puts stderr "ci-scale: $msg"; exit 1 }

# A project copy (sources only) with n copies of the cell.
proc make_copy {dir names} {
    global root cell
    file mkdir $dir
    foreach item [glob -directory $root -tails *] {
        if {$item in {build}} { continue }
        file copy [file join $root $item] [file join $dir $item]
    }
    file delete -force [file join $dir cells $cell]
    # only typ is characterised here: the Verilog model then takes every
    # corner from the typ file (tcl/odax/verilog.tcl)
    foreach f [glob -nocomplain -directory [file join $dir lib] *.lib] {
        if {[file tail $f] ne "odax_[odax::libname typ].lib"} { file delete $f }
    }
    set spec [odax::read_file [file join $dir spec odax.tcl]]
    if {![regexp -line "^(\\s+)${cell}(\\s+\\{phase 1 .*\\})\$" $spec -> ind entry]} {
        fail "no specification entry of $cell"
    }
    set add ""
    foreach n $names {
        file mkdir [file join $dir cells $n]
        foreach ext {mag cdl} {
            odax::write_file [file join $dir cells $n $n.$ext] \
                [string map [list $cell $n] [odax::read_file [file join $root cells $cell $cell.$ext]]]
        }
        append add "\n$ind$n$entry"
    }
    set at [string first "\nset cells \{" $spec]
    if {$at < 0} { fail "no cells list in the specification" }
    set at [expr {$at + [string length "\nset cells \{"]}]
    set spec [string range $spec 0 [expr {$at - 1}]]$add[string range $spec $at end]
    odax::write_file [file join $dir spec odax.tcl] $spec
}

# Runs one odax command under taskset in a copy; returns seconds.
proc timed {dir cpus args} {
    set t0 [clock milliseconds]
    set log [file join $dir ci-scale-[lindex $args 0].log]
    if {[catch {exec taskset -c $cpus [info nameofexecutable] [file join $dir bin odax.tcl] {*}$args >& $log} msg]} {
        fail "odax.tcl $args in $dir failed (log $log): [lindex [split $msg \n] 0]"
    }
    return [expr {([clock milliseconds] - $t0) / 1000.0}]
}

set rows {}
foreach {ncores cpus} $cpusets {
    foreach n $counts {
        set names {}
        for {set i 1} {$i <= $n} {incr i} { lappend names [format scl_ha_%02d $i] }
        set dir [file join $tmp c${ncores}_n$n]
        make_copy $dir $names
        # views: as many at once as CPUs
        set items {}
        foreach c $names {
            lappend items [dict create key $c dir $dir log [file join $dir views-$c.log] \
                cmd [list taskset -c $cpus [info nameofexecutable] [file join $dir bin odax.tcl] views $c]]
        }
        set t0 [clock milliseconds]
        set r [odax::run_jobs $items $ncores 1800]
        set tv [expr {([clock milliseconds] - $t0) / 1000.0}]
        dict for {c res} $r {
            if {[dict get $res rc] != 0} { fail "views $c failed (log [file join $dir views-$c.log])" }
        }
        set tc [timed $dir $cpus char -corner typ]
        set tk [timed $dir $cpus check {*}$names]
        puts [format "ci-scale: %d CPUs, %d cells: views %.0f s, char %.0f s, check %.0f s" $ncores $n $tv $tc $tk]
        lappend rows [list $ncores $n $tv $tc $tk]
    }
}

if {$quick} {
    set L [list "# ci-scale trial (-quick): gate times only" "" "| CPUs | cells | views (s) | char typ (s) | check (s) |" "|---:|---:|---:|---:|---:|"]
    foreach r $rows { lappend L [format "| %d | %d | %.0f | %.0f | %.0f |" {*}$r] }
    odax::write_file $outfile [join $L \n]\n
    puts "ci-scale: wrote $outfile"
    file delete -force $tmp
    exit 0
}

# odax_ha_1 alone on one CPU: default and reference mode side by side.
set dir [file join $tmp one]
file mkdir $dir
foreach item [glob -directory $root -tails *] {
    if {$item ne "build"} { file copy [file join $root $item] [file join $dir $item] }
}
set items {}
set i 0
foreach mode {default reference} {
    set args [list char -corner typ -jobs 1]
    if {$mode eq "reference"} { lappend args -reference }
    lappend items [dict create key $mode dir $dir log [file join $dir one-$mode.log] \
        cmd [list taskset -c [expr {$i % $ncpu}] [info nameofexecutable] [file join $dir bin odax.tcl] {*}$args]]
    incr i
}
if {[catch {exec [info nameofexecutable] [file join $dir bin odax.tcl] views $cell >& [file join $dir views.log]}]} {
    fail "views $cell failed in $dir"
}
set r [odax::run_jobs $items 2 3600]
set one {}
foreach mode {default reference} {
    set log [odax::read_file [file join $dir one-$mode.log]]
    if {[dict get $r $mode rc] != 0} { fail "char $mode failed: $log" }
    if {![regexp -line "^odax char: $cell: ngspice session (\[0-9.\]+) s, (\\d+) time points, (\\d+) solver iterations\$" $log -> s p it]} {
        fail "char $mode: no session line"
    }
    dict set one $mode [dict create wall [dict get $r $mode seconds] session $s points $p iter $it]
}

# The test suite on each CPU set, in a clone of the commit: seconds per
# group of test cases (the runner prints each case's time).
set suite {}
foreach {ncores cpus} $cpusets {
    set dir [file join $tmp suite$ncores]
    if {[catch {exec git clone -q $root $dir} msg]} { fail "git clone: $msg" }
    set log [file join $tmp suite$ncores.out]
    set t0 [clock milliseconds]
    catch {exec taskset -c $cpus [info nameofexecutable] [file join $dir tests run.tcl] >& $log}
    set total [expr {([clock milliseconds] - $t0) / 1000.0}]
    set text [odax::read_file $log]
    if {![regexp -line {^(\d+) passed, (\d+) failed$} $text -> np nf]} { fail "test suite on $ncores CPUs: no summary line (log $log)" }
    set files {}
    foreach {- v name secs} [regexp -all -inline -line {^(PASS|FAIL|MISS)  (\S+) \(([0-9.]+) s[,)]} $text] {
        set f [lindex [split $name .] 0]
        dict set files $f [expr {[dict exists $files $f] ? [dict get $files $f] + $secs : $secs}]
    }
    dict set suite $ncores [dict create total $total passed $np failed $nf files $files]
    puts [format "ci-scale: test suite on %d CPUs: %.0f s, %d passed, %d failed" $ncores $total $np $nf]
    foreach line [regexp -all -inline -line {^FAIL  .*$} $text] { puts "ci-scale:   $line" }
    # kept: the work folder goes at the end
    file copy -force $log [odax::build ci-scale]
}

# Straight-line fit y = a + b x by least squares.
proc fit {xs ys} {
    set n [llength $xs]
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]; set sxy [expr {$sxy + $x * $y}]
    }
    set den [expr {$n * $sxx - $sx * $sx}]
    if {$den == 0} { return [list [expr {$sy / $n}] 0.0] }
    set b [expr {($n * $sxy - $sx * $sy) / $den}]
    return [list [expr {($sy - $b * $sx) / $n}] $b]
}

set commit [string trim [exec git -C $root rev-parse --short HEAD]]
set dirty [expr {[string trim [exec git -C $root status --porcelain --untracked-files=no]] ne "" ? " (with uncommitted changes)" : ""}]
set when [clock format [clock seconds] -format {%Y-%m-%d} -gmt 1]
set fits {}
foreach {ncores cpus} $cpusets {
    set mine [lsearch -all -inline -index 0 -exact $rows $ncores]
    set xs [lmap r $mine {lindex $r 1}]
    foreach g {views char check} k {2 3 4} {
        dict set fits $ncores $g [fit $xs [lmap r $mine {lindex $r $k}]]
    }
}

# The projection model (also written into the output file).  Per CPU set k:
#   projected(k) = suite(k) + 20 * cell3(k) - cell2(k)
# where suite(k) is today's test suite (one two-input cell) and cellF(k) the
# CI work that one more cell brings, F the work of that cell over
# odax_ha_1's (f_sim 6 for simulation: three times the input edges, twice
# the devices; f_lay 2 for views and layout gates: twice the devices):
#   cell(k) = f_sim * (2 * char_b(k) + sim(k) * share)
#           + f_lay * (views_b(k) + lay(k) * check_b(k) / (check_a(k) + check_b(k)))
# char_b, views_b, check_a, check_b: the fits above (two char runs a cell in
# CI: typ and slow); sim(k): today's time of the simulation benches that run
# cell by cell (test groups func, temps, indep, report, delays); lay(k):
# today's time of the layout groups (check, contact, lef_pins), of which the
# share that grows with cells is taken as in a check run.  share: 1 as the
# benches are built today (one cell after another), 1/k with each cell's
# benches side by side.
set sim_groups {func temps indep report delays}
set lay_groups {check contact lef_pins}
set known_groups [concat $sim_groups $lay_groups {char views cli runner spec block unmet guard}]
set f_sim 6
set f_lay 2
set proj {}
foreach {ncores cpus} $cpusets {
    set files [dict get $suite $ncores files]
    foreach n [dict keys $files] {
        if {$n ni $known_groups} { fail "test group $n is in no group of the projection model" }
    }
    set sim 0.0; set lay 0.0
    foreach n $sim_groups { if {[dict exists $files $n]} { set sim [expr {$sim + [dict get $files $n]}] } }
    foreach n $lay_groups { if {[dict exists $files $n]} { set lay [expr {$lay + [dict get $files $n]}] } }
    lassign [dict get $fits $ncores char] char_a char_b
    lassign [dict get $fits $ncores views] views_a views_b
    lassign [dict get $fits $ncores check] check_a check_b
    set growth [expr {$check_b / ($check_a + $check_b)}]
    set suite_t [dict get $suite $ncores total]
    foreach {how share} [list "as built" 1.0 "benches side by side" [expr {1.0 / $ncores}]] {
        set cell [expr {2 * $char_b + $sim * $share}]
        set layc [expr {max(0.0, $views_b) + $lay * $growth}]
        set cell2 [expr {$cell + $layc}]
        set cell3 [expr {$f_sim * $cell + $f_lay * $layc}]
        set p [expr {$suite_t + 20 * $cell3 - $cell2}]
        dict set proj $ncores $how [dict create sim $sim lay $lay growth $growth cell3 $cell3 cell2 $cell2 total $p]
    }
}

set L {}
lappend L "# CI time: how it grows with cells"
lappend L ""
lappend L "Every figure below was made by \`make ci-scale\` (tclsh tests/ci_scale.tcl) at"
lappend L "commit $commit$dirty on $when, on this machine ($ncpu CPUs); \"2 CPUs\" runs"
lappend L "pin every command to the first two CPUs with taskset.  Not run in CI."
lappend L ""
lappend L "## Time per gate, by number of cells"
lappend L ""
lappend L "Wall time of one command in a temporary project copy whose cells are N"
lappend L "copies of odax_ha_1 under made-up names: views of every copy (as many at"
lappend L "once as CPUs), \`char -corner typ\`, \`check\` of every copy."
lappend L ""
lappend L "| CPUs | cells | views (s) | char typ (s) | check (s) |"
lappend L "|---:|---:|---:|---:|---:|"
foreach r $rows {
    lassign $r c n tv tc tk
    lappend L [format "| %d | %d | %.0f | %.0f | %.0f |" $c $n $tv $tc $tk]
}
lappend L ""
lappend L "Least-squares straight lines, time = fixed + per cell x N (seconds):"
lappend L ""
lappend L "| CPUs | gate | fixed | per cell |"
lappend L "|---:|---|---:|---:|"
dict for {c gs} $fits {
    dict for {g ab} $gs {
        lassign $ab a b
        lappend L [format "| %d | %s | %.1f | %.1f |" $c $g $a $b]
    }
}
lappend L ""
lappend L "## One cell at one corner on one CPU, before and after"
lappend L ""
lappend L "\`tclsh bin/odax.tcl char -corner typ -jobs 1\` on odax_ha_1 in the default mode"
lappend L "and with \`-reference\` (the step rule of the characteriser before the default"
lappend L "mode, every input sample a breakpoint), run side by side, each pinned to a"
lappend L "CPU of its own:"
lappend L ""
lappend L "| mode | command (s) | ngspice session (s) | time points | solver iterations |"
lappend L "|---|---:|---:|---:|---:|"
foreach mode {reference default} {
    set o [dict get $one $mode]
    lappend L [format "| %s | %.1f | %.1f | %d | %d |" $mode [dict get $o wall] [dict get $o session] [dict get $o points] [dict get $o iter]]
}
set ratio [expr {[dict get $one reference wall] / [dict get $one default wall]}]
lappend L ""
lappend L [format "The default mode took %.2f of the reference mode's time (%.1f times faster)." [expr {1.0 / $ratio}] $ratio]
lappend L ""
lappend L "## The test suite today and projected for twenty three-input cells"
lappend L ""
lappend L "\`tclsh tests/run.tcl\` in a clone of the commit, pinned to the CPU set:"
foreach {ncores cpus} $cpusets {
    lappend L [format "%d CPUs: %.0f s, %d passed, %d failed." $ncores [dict get $suite $ncores total] [dict get $suite $ncores passed] [dict get $suite $ncores failed]]
}
lappend L ""
lappend L "Model: projected(k) = suite(k) + 20 x cell3(k) - cell2(k), where suite(k) is"
lappend L "today's suite (one two-input cell, odax_ha_1) on k CPUs and cellF(k) the CI"
lappend L "work that one more cell brings:"
lappend L ""
lappend L "    cell(k) = f_sim x (2 x char_b(k) + sim(k) x share)"
lappend L "            + f_lay x (views_b(k) + lay(k) x check_b(k) / (check_a(k) + check_b(k)))"
lappend L ""
lappend L "with char_b, views_b, check_a (fixed) and check_b (per cell) from the fits"
lappend L "above (CI characterises each cell at typ and slow); sim(k) the suite's time"
lappend L "in the simulation benches that run cell by cell (test groups"
lappend L "[join $sim_groups {, }]); lay(k) its time in the layout groups ([join $lay_groups {, }]),"
lappend L "of which the part that grows with cells is taken as in a check run;"
lappend L "f_sim = $f_sim for a three-input cell (three times the input edges, twice the"
lappend L "devices) and 1 for odax_ha_1; f_lay = $f_lay and 1 (twice the devices); share = 1"
lappend L "as the benches are built today (one cell after another) or 1/k with each"
lappend L "cell's benches side by side, as char's sessions are."
lappend L ""
lappend L "| CPUs | benches | sim(k) (s) | lay(k) (s) | cell2 (s) | cell3 (s) | projected CI (s) | minutes |"
lappend L "|---:|---|---:|---:|---:|---:|---:|---:|"
foreach {ncores cpus} $cpusets {
    dict for {how d} [dict get $proj $ncores] {
        lappend L [format "| %d | %s | %.0f | %.0f | %.1f | %.1f | %.0f | %.0f |" $ncores $how \
            [dict get $d sim] [dict get $d lay] [dict get $d cell2] [dict get $d cell3] [dict get $d total] [expr {[dict get $d total] / 60.0}]]
    }
}
lappend L ""
foreach {ncores cpus} $cpusets {
    foreach how {"as built" "benches side by side"} {
        set t [dict get $proj $ncores $how total]
        lappend L [format "Projected CI for twenty three-input cells on %d CPUs, %s: %.0f minutes (%s the 60-minute budget)." \
            $ncores $how [expr {$t / 60.0}] [expr {$t <= 3600 ? "within" : "over"}]]
    }
}
lappend L ""
odax::write_file $outfile [join $L \n]\n
puts "ci-scale: wrote $outfile"
file delete -force $tmp
