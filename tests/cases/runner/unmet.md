# Unmet list of the runner fixtures
- test: runner_b.listed_miss (planted)
