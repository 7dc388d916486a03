# UNMET.md names everything of the product requirements that is not built:
# every cell of the specification without a layout, every corner outside the
# CI list, and the product's block and faults while they are not built.

set unmet [odax::read_file [file join $::t::root UNMET.md]]

test unmet.lists_every_undrawn_cell {
    set built [odax::built_cells]
    foreach cell [dict keys [odax::spec cells]] {
        if {$cell in $built} { continue }
        check {[regexp "\\m$cell\\M" $unmet]} "cell $cell is not drawn and not on UNMET.md"
    }
}

test unmet.no_drawn_cell_listed_as_undrawn {
    # the "Cells not built" section must not name a drawn cell
    regexp {## Cells not built[^\n]*?\n(.*?)\n## } $unmet -> section
    foreach cell [odax::built_cells] {
        check {![regexp "\\m$cell\\M" [regsub {Only \w+ is drawn} $section {}]]} "$cell is drawn but listed as not built"
    }
}

test unmet.lists_every_corner_outside_ci {
    foreach corner [dict keys [odax::spec corners]] {
        if {$corner in [odax::spec ci_corners]} { continue }
        check {[regexp "\\m$corner corner\\M" $unmet]} "corner $corner is not checked in CI and not on UNMET.md"
    }
}

test unmet.lists_product_block_and_faults {
    foreach word {csla4 odax_fapn_1 "node H" odax_csmx_1 "make temps"} {
        check {[string first $word $unmet] >= 0} "UNMET.md does not mention $word"
    }
}
