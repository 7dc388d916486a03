package ifneeded odax 0.1 [list apply {{dir} {
    foreach f {common spec} {
        source [file join $dir $f.tcl]
    }
    package provide odax 0.1
}} $dir]
