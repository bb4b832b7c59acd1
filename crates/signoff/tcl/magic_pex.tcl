# Magic parasitic extraction of one cell for ngspice.
# Filled in by crates/signoff (src/magic.rs, pex_script); run with the kit's sky130A.magicrc.
# MODE is "c" (coupling capacitances) or "rc" (also wire resistance: extresist).
# The settings are the block's table's ([extraction.magic]): the extraction
# style of the kit's tech file, extresist's tolerance, and ext2spice's
# capacitance (fF) and resistance (ohm) thresholds; the sign-off reads them
# back from this script (magic::pex_ran) and the style from Magic's log.
set gds {{GDS}}
set top {{TOP}}
set out {{OUT}}
set done {{DONE}}
set mode {{MODE}}

gds read $gds
if {[lsearch -exact [cellname list allcells] $top] < 0} {
    puts stderr "signoff: cell $top is not in $gds"
    exit 3
}
load $top
select top cell
extract style {{STYLE}}
if {$mode eq "rc"} {
    extract do resistance
}
extract all
if {$mode eq "rc"} {
    extresist tolerance {{EXTRESIST_TOLERANCE}}
    extresist all
}
ext2spice lvs
if {$mode eq "rc"} {
    ext2spice extresist on
}
ext2spice cthresh {{CTHRESH}}
ext2spice rthresh {{RTHRESH}}
ext2spice -o $out
set f [open $done w]
puts $f "END"
close $f
exit 0
