# Runner fixture: a file that records no case.
set x 1
