# tests/cases/lab3_filter: the filter with lab 3's arrays graded against
# specs/lab3_filter.toml by crates/flow/tests/lab3_filter.rs, each on the
# rows it names only (a copy of the table cut to them) at the corners it
# names. reference.spice is the generator's filter to the byte (the test
# holds it so); each <name>.patch is a DELIBERATE TEST BUG, a unified diff
# applied with `patch` to a copy of it.
#   rows      the rows graded
#   corners   the corners graded (empty: the table's three)
#   expect    fail: every row fails at every graded corner
#   worst_only  fail at the worst graded corner only (a case just past)
#   near      the worst figure within this of the row's limit
#   sign      the sign of the worst corner's figure (the side it is past)
# A case that misses its expectation stays here and is listed in
# tests/cases/misses.toml with its reason.

[[case]]
file = "fc_hi_past_high.patch"
what = "every resistor unit 1.4 % short: the highest setting just past +3 % at ff"
rows = ["fc_err_hi"]
corners = ["ff"]
expect = "fail"
worst_only = true
near = 0.005
sign = 1

[[case]]
file = "fc_hi_past_low.patch"
what = "every resistor unit 1.3 % long: the highest setting just past -3 % at ss"
rows = ["fc_err_hi"]
corners = ["ss"]
expect = "fail"
worst_only = true
near = 0.005
sign = -1

[[case]]
file = "fc_lo_past_high.patch"
what = "every resistor unit 2.8 % short: the lowest setting just past +3 % at ff"
rows = ["fc_err_lo"]
corners = ["ff"]
expect = "fail"
worst_only = true
near = 0.005
sign = 1

[[case]]
file = "fc_lo_past_low.patch"
what = "every resistor unit 2.9 % long: the lowest setting just past -3 % at ss"
rows = ["fc_err_lo"]
corners = ["ss"]
expect = "fail"
worst_only = true
near = 0.005
sign = -1

[[case]]
file = "q2_bit6_on_c1.patch"
what = "fault: biquad 2's four arrays take bit 6 from biquad 1's code: 64 units too many at 0.3 MHz"
rows = ["fc_err_lo"]
# one corner: the fault moves the cut-off by tens of per cent at each
corners = ["tt"]
expect = "fail"
