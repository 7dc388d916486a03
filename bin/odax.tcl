#!/usr/bin/env tclsh
# odax: open datapath cells for IHP SG13G2.  Usage:
#   tclsh bin/odax.tcl views <cell>
#   tclsh bin/odax.tcl check <cell> ?<cell> ...? ?-only drc|lvs|xor|lef?
#   tclsh bin/odax.tcl char -corner <corner> ?-temp <C>? ?-jobs <N>? ?-reference?
#   tclsh bin/odax.tcl libcheck -corner <corner> ?-temp <C>? ?-lib <file>?
#   tclsh bin/odax.tcl func <cell> ?-corner <corner>? ?-temp <C>?
#   tclsh bin/odax.tcl static <cell> ?-corner <corner>? ?-temp <C>?
#   tclsh bin/odax.tcl pex <cell> ?<cell> ...? ?-jobs <N>? | pex -kit ?-jobs <N>?
#   tclsh bin/odax.tcl block <block>
#   tclsh bin/odax.tcl report odax_ha_1
# Any error: one line on stderr, exit 1, no committed file written.
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. tcl]
package require odax

proc usage {} {
    odax::die "usage: odax.tcl views|check|pex <cell> | char|libcheck -corner <corner> ?-temp <C>? | func|static <cell> ?-corner <corner>? ?-temp <C>? | block <block>"
}

set argv_ [lassign $argv sub]
set steps {views check pex char libcheck func static block report}
if {$sub ni $steps} {
    if {$sub eq ""} { usage }
    odax::die "unknown command: $sub (known: [join $steps {, }])"
}
set rc [catch {
    # every step reads the kit: an unset PDK_ROOT, a PDK_ROOT without the
    # specification's kit, or a kit folder without its libraries stops here
    odax::pdk
    set f [file join $here .. tcl odax $sub.tcl]
    if {![file isfile $f]} {
        odax::fail "step $sub is not built yet (missing tcl/odax/$sub.tcl)"
    }
    source $f
    odax::${sub}::main {*}$argv_
} msg opts]
if {$rc} {
    if {[dict get $opts -errorcode] eq {ODAX FAIL}} {
        odax::die $msg
    }
    # an unexpected Tcl error is still one line on stderr
    puts stderr "odax: error: internal: [lindex [split $msg \n] 0]"
    if {[info exists env(ODAX_DEBUG)]} { puts stderr [dict get $opts -errorinfo] }
    exit 1
}
exit 0
