# UNMET.md names everything of the product requirements that is not built:
# every cell of the specification without a layout (and no drawn cell as
# not built), every corner outside the CI list, and the product's block and
# faults while they are not built.
# lane: unmet 0 (tests/run.tcl: the files of a lane run one after another,
#   lanes side by side; here: reads UNMET.md alone)

set unmet [odax::read_file [file join $::t::root UNMET.md]]

test unmet.lists_every_undrawn_cell {
    set built [odax::built_cells]
    foreach cell [dict keys [odax::spec cells]] {
        if {$cell in $built} { continue }
        check {[regexp "\\m$cell\\M" $unmet]} "cell $cell is not drawn and not on UNMET.md"
    }
}

test unmet.no_drawn_cell_listed_as_undrawn {
    # no list item ("- " lines and their continuation lines) of the "Cells
    # not built" section names a drawn cell; its opening text may name the
    # drawn ones
    check {[regexp {## Cells not built[^\n]*?\n(.*?)\n## } $unmet -> section]} "UNMET.md has no 'Cells not built' section"
    set items [regexp -all -inline -line {^(?:- |  ).*$} $section]
    check {[llength $items] > 0} "the 'Cells not built' section lists no cell"
    foreach cell [odax::built_cells] {
        foreach l $items {
            check {![regexp "\\m$cell\\M" $l]} "$cell is drawn but listed as not built: $l"
        }
    }
}

test unmet.lists_every_corner_outside_ci {
    foreach corner [dict keys [odax::spec corners]] {
        if {$corner in [odax::spec ci_corners]} { continue }
        check {[regexp "\\m$corner corner\\M" $unmet]} "corner $corner is not checked in CI and not on UNMET.md"
    }
}

# What is not built: the product's block, the planted faults and damaged
# copies of undrawn cells, `make temps`.  (The node H cut of odax_fa_1 is
# built: tests/cases/odax_fa_1/fault_inner_cut.patch; a case of it that
# fails is listed by its test name.)
test unmet.lists_product_block_and_faults {
    foreach word {csla4 odax_fapn_1 odax_csmx_1 "make temps"} {
        check {[string first $word $unmet] >= 0} "UNMET.md does not mention $word"
    }
}

# The calibration of the extraction and characterisation chain on kit
# cells (odax product requirements, section 4, docs/calibration.md) is on
# the list while that report is not built.
test unmet.lists_calibration_while_not_built {
    if {![file isfile [file join $::t::root docs calibration.md]]} {
        check {[string first "docs/calibration.md" $unmet] >= 0} "docs/calibration.md is not built and UNMET.md does not say so"
    }
}

# Every pin that the specification's pin_layers lets off Metal1 (odax
# product requirements, section 3: pins on Metal1) is named on UNMET.md.
test unmet.lists_pins_off_metal1 {
    dict for {c pins} [odax::spec pin_layers] {
        foreach p [dict keys $pins] {
            check {[regexp "\\m$c\\M\[^\n\]*\\mpin $p\\M|\\m$c\\M's $p pin" $unmet]} "pin $p of $c is off Metal1 and not on UNMET.md"
        }
    }
}
