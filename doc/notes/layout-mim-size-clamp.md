# Core layout: Magic's generator clamps a MIM at 30 um

CCAS is a 36 um by 36 um cap_cmim (2 pF on M2's gate). A trial placement through
`magic::gencell_create` came out 30 um by 30 um, with no error: the generator's parameter check
limits cap_cmim to 30 um a side (its `wmax` and `lmax`) and quietly writes the limit in place of
the value asked for. LVS would then have failed on the size, and the cascode gate would have had
1.35 pF.

The kit's KLayout deck has no such limit for a MIM, so the script draws every device through
`magic::gencell_makecell`, which skips the check, and places the cell with `getcell`. The
extracted netlist gives CCAS as w=36u l=36u, and LVS matches every size.
