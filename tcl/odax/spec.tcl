# Reads spec/odax.tcl in a safe interpreter and serves its values.
namespace eval odax {
    variable spec_cache {}
}

proc odax::spec_path {} {
    return [file join [odax::root] spec odax.tcl]
}

proc odax::spec_load {{path {}}} {
    if {$path eq ""} { set path [odax::spec_path] }
    if {![file isfile $path]} {
        odax::fail "missing specification file: $path"
    }
    set i [interp create -safe]
    set rc [catch {$i eval [odax::read_file $path]} msg]
    if {$rc} {
        interp delete $i
        odax::fail "specification file $path does not parse: $msg"
    }
    set d {}
    foreach v [lsort [$i eval info vars]] {
        if {[$i eval [list array exists $v]]} { continue }
        if {$v in {tcl_version tcl_patchLevel tcl_platform tcl_interactive}} { continue }
        dict set d $v [$i eval [list set $v]]
    }
    interp delete $i
    foreach key {kit library row corners ci_corners levels char tolerance cells} {
        if {![dict exists $d $key]} {
            odax::fail "specification file $path lacks '$key'"
        }
    }
    return $d
}

# odax::spec key ?key ...?  -> value from the spec (loaded once).
proc odax::spec {args} {
    variable spec_cache
    if {$spec_cache eq ""} {
        set spec_cache [odax::spec_load]
    }
    if {![dict exists $spec_cache {*}$args]} {
        odax::fail "specification has no entry [join $args /]"
    }
    return [dict get $spec_cache {*}$args]
}

# The VOL/VOH limits for a corner at a temperature.
proc odax::levels {corner temp} {
    set key "$corner,[expr {$temp == int($temp) ? int($temp) : $temp}]"
    set l [odax::spec levels]
    if {![dict exists $l $key]} {
        odax::fail "specification has no VOL/VOH limits for corner $corner at $temp C"
    }
    return [dict get $l $key]
}
