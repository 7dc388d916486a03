# Runner fixture: one case that passes.
test runner_a.passes { check {1 + 1 == 2} }
