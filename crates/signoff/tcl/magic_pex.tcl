# Magic parasitic extraction of one cell for ngspice.
# Filled in by crates/signoff (src/magic.rs); run with the kit's sky130A.magicrc.
# MODE is "c" (coupling capacitances, no threshold) or "rc" (also extresist).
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
if {$mode eq "rc"} {
    extract do resistance
}
extract all
if {$mode eq "rc"} {
    extresist tolerance 10
    extresist all
}
ext2spice lvs
if {$mode eq "rc"} {
    ext2spice extresist on
}
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice -o $out
set f [open $done w]
puts $f "END"
close $f
exit 0
