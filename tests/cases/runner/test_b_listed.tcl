# Runner fixture: a case that fails and is listed in unmet.md beside it (a
# listed miss), and a case that fails and is not listed.
test runner_b.listed_miss { error "planted failure, listed" }
test runner_b.unlisted_fail { error "planted failure, not listed" }
