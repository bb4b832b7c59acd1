# Magic DRC of one cell with the kit's full rule style.
# Filled in by crates/signoff (src/magic.rs); run with the kit's sky130A.magicrc.
# Writes one line per rule: "<box count>\t<rule text>", then "END".
set gds {{GDS}}
set top {{TOP}}
set out {{OUT}}

gds read $gds
if {[lsearch -exact [cellname list allcells] $top] < 0} {
    puts stderr "signoff: cell $top is not in $gds"
    exit 3
}
# The default style drc(fast) skips latch-up, nwell.4 and licon.16.
drc style drc(full)
load $top
select top cell
drc check
# Without catchup the counts read 0; count listall boxes, not "drc list count".
drc catchup
set res [drc listall why]
set f [open $out w]
foreach {why boxes} $res {
    regsub -all {[\t\n\r]+} $why { } why
    puts $f "[llength $boxes]\t$why"
}
puts $f "END"
close $f
exit 0
