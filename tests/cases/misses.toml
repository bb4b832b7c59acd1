# Known misses: test cases the project wrote whose outcome differs from
# their expectation today. Each stays in the suite and is listed here with
# its reason and when it was found; `.ci/run` prints this list after the
# unmet list (a known miss does not fail CI). Read by crates/spec/src/misses.rs.
#   test    a test fn marked #[ignore = "known miss: <reason>"], as file::fn
#           (crates/flow/tests/known_misses.rs holds the marks and this list
#           to each other)
#   case    a corpus case, as <folder under tests/cases>/<file>: the corpus
#           tests (crates/checker/tests/lab1_corpus.rs, hostile.rs, cases.rs)
#           accept it, fail on a miss not listed, and fail on a listed case
#           that now meets its expectation
#   reason  why it misses; found: when (date, and the commit or issue)
# Finds in files a change could not touch go here too, as a `case` naming
# the file.

[[miss]]
case = "lab1/dda_cmshift.spice"
reason = "the slew bench's latch test applies the zero-signal CM band (0.1 V) at its start, where the differential input is held at -0.4 V: this design's outputs follow the input but their common mode sits about 0.4 V below vcmref there, so slew is reported 'op point latched' and is n/a at tt, ss and ff"
found = "2026-12-18, issue 29 (a correct design 106 mV above vcmref at ss; this case reproduces it)"
