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
#   reason  why it misses; found: when (date, and the commit)
# Finds in files a change could not touch go here too, as a `case` naming
# the file.
