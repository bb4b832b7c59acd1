# Magic layout-versus-schematic extraction of one cell.
# Filled in by crates/signoff (src/magic.rs); run with the kit's sky130A.magicrc.
# Text on xx/16 becomes ports; the netlist follows label order, not the schematic's.
set gds {{GDS}}
set top {{TOP}}
set out {{OUT}}
set done {{DONE}}

gds read $gds
if {[lsearch -exact [cellname list allcells] $top] < 0} {
    puts stderr "signoff: cell $top is not in $gds"
    exit 3
}
load $top
select top cell
extract all
ext2spice lvs
ext2spice -o $out
set f [open $done w]
puts $f "END"
close $f
exit 0
