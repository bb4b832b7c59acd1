# Known misses

Test cases the project wrote that fail today. Each stays in the suite,
marked `#[ignore = "known miss: <reason>"]`, and is listed here with its
reason; `.ci/run` prints this list (a known miss does not fail CI), and
`crates/flow/tests/known_misses.rs` holds the list and the marks to each
other. Finds in files a change could not touch go here too, as plain
entries without a test.

| test | reason |
|---|---|
