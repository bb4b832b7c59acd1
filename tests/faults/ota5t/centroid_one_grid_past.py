# DELIBERATE TEST BUG: not part of any design. A KLayout script that the
# fault manifest's test (crates/flow/tests/fault_manifest.rs) runs on a
# copy of the built ota5t GDS.
# What it breaks: the leftmost unit of M1 (inp) and the leftmost unit of
# M2 (inn), each four fingers on a diffusion of their own, are drawn
# shorter by the same depth on the gate pad's side (every finger narrower,
# sources and drains with them), so that the areas stay equal and A's
# gate centroid moves off B's in x by one 5 nm grid step of that depth
# past the flow's centroid tolerance (the table's layout_check.centroid_tol_nm, passed in by
# the test as $FAULT_CENTROID_TOL_NM, never typed here). M1 and M2 lose
# the same width, under 0.2 %, inside netgen's 1 %.
# The gate that must catch it: the layout check (the pair's centroids),
# alone; its twin centroid_at_tolerance.py passes every gate.
from gdsedit import centroid_shorten_units, centroid_tolerance_nm, gds_from_argv

g = gds_from_argv()
cut, before, after = centroid_shorten_units(g, "inp", "inn", centroid_tolerance_nm(), past=True)
print(f"cut {cut} nm: centroids {before:.3f} nm apart before, {after:.3f} nm after")
g.save()
