# Runner fixture: a file whose process ends (exit 3) inside a case, so that
# no results are written.
# lane: gx
test runner_g.exits { exit 3 }
