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

[[miss]]
test = "lab2::reference_meets_the_noise_transfer_rows"
reason = "the baseband LPF paper's eqs. 2 and 3 assume ideal op-amps; with the reference's element values, pre-distorted for lab1_ota's finite GBW (biquad 2 designed at Q 1.84, f0 4.4 MHz so that it realizes the prototype's 2.18, 4.15 MHz), they agree with .noise to 0.01 dB in the flat passband and miss it by 2.0 to 2.5 dB (Ra2, rows ntf_ra2) and 2.6 to 3.4 dB (the last op-amp, ntf_op) near the high-Q pole, against the table's 1 dB: the milestone's hand analysis (loop gain above 5, so within 1 dB) left out the peak's sensitivity to Q. With one-pole OTAs of lab 1's GBW the differences are 0.3 to 0.4 dB and 1.3 to 1.6 dB (datasheet). The limit is frozen; left for the table's owner."
found = "2026-12-18, lab 2 part 2 (the noise bench's first run)"

[[miss]]
case = "lab2/reference.spice"
reason = "expected to pass every binding row; it meets every one but ntf_ra2 and ntf_op (2.0 to 2.5 dB and 2.6 to 3.4 dB against 1 dB): the paper's ideal-op-amp equations against a design pre-distorted for the OTA's finite GBW, as the test entry lab2::reference_meets_the_noise_transfer_rows says. tests/cases/lab2/reference.spice is the generator's reference, graded by um build"
found = "2026-12-18, lab 2 part 2 (the noise bench's first run)"

[[miss]]
case = "lab2/apart.spice"
reason = "a correct filter designed apart from the reference (another split of the resistors, pre-distorted the same way): every binding row met but ntf_ra2 and ntf_op (2.1 to 2.6 dB and 2.8 to 3.7 dB against 1 dB), for the reference's reason"
found = "2026-12-18, lab 2 part 2 (the noise bench's first run)"

[[miss]]
test = "lab1_layout::monte_carlo_rows_keep_the_goal_margin_after_extraction"
reason = "with every device's draws keyed to its name (crates/sim/src/mismatch.rs, table seed 42), the offset sigma of lab1_ota's R+C netlist reads 931.8 uV over the table's 30 draws: the limit (1 mV) is met, the design's 10 % goal is not (6.8 %). The same draws' 300-draw sigma is 742.0 uV (25.8 % margin; umcheck --extracted --mc-runs 300 on build/lab1_ota/lab1_ota.pex.spice at f7fbbbd), Pelgrom at the tt op point 687.7 uV, and the pre-layout 300-draw sigma 680.1 uV: the 30-draw figure is a high sample of a statistic that scatters by 13 %, more than the goal's band (ngspice's own draws had read 630.8 uV). Left for the table's owner: judge a Monte Carlo row's goal on the full count, or take the 30-draw figure as it reads."
found = "2026-12-18, the keyed Monte Carlo's first build of lab1_ota (f7fbbbd)"

[[miss]]
case = "lab5/input_two_fingers_short.patch"
reason = "expected to fail cmp_offset_sys at every corner; it fails at tt and ff (trip point 2.50 and 3.17 mV from vref against 1 mV) and passes at ss (0.86 mV; the reference's own is 0.76 mV there): at ss, 125 C, 1.62 V the narrower device moves the trip point by about 0.1 mV where it moves it by about 2 mV at tt. The grade fails (two corners past the limit), so the fault is caught; the case's every-corner expectation, written from lab 1's, is not met at ss. Left as written: why the slow corner hardly sees a 25 % narrower input device (the comparator's trip point there is set more by its kickback onto the two hold capacitors than by the pair's currents) is not analysed yet."
found = "2026-12-18, lab 5 part 1 (cargo test -p flow --test lab5_cases, its first run at 47f6242; the figures as at 5a9da7f)"
