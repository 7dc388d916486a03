# Runner fixture: one case that passes, then the file raises outside any case.
test runner_c.passes_before_raise { check 1 }
error "planted raise outside a case"
