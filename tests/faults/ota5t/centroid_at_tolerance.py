# DELIBERATE TEST BUG: not part of any design. A KLayout script that the
# fault manifest's test (crates/flow/tests/fault_manifest.rs) runs on a
# copy of the built ota5t GDS.
# What it breaks: nothing a gate may catch: the twin inside the limit of
# centroid_one_grid_past.py. The leftmost units of M1 (inp) and M2 (inn)
# are drawn shorter alike by the deepest cut on the 5 nm grid that keeps
# A's gate centroid within the flow's centroid tolerance of B's
# (the table's layout_check.centroid_tol_nm, passed in by the test as
# $FAULT_CENTROID_TOL_NM); one step deeper is the fault.
# The gate that must catch it: none; every gate passes it (the layout
# check at its tolerance).
from gdsedit import centroid_shorten_units, centroid_tolerance_nm, gds_from_argv

g = gds_from_argv()
cut, before, after = centroid_shorten_units(g, "inp", "inn", centroid_tolerance_nm(), past=False)
print(f"cut {cut} nm: centroids {before:.3f} nm apart before, {after:.3f} nm after")
g.save()
