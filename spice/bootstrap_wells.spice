* Sampling switches' isolated wells

* Magic extracts no device for the isolated p-well of each switch (layout/bootstrap.tcl), so
* its two junctions (cn to cp, cp to vss) are added here: the kit's isolbox at the drawn deep
* n-well's size, which that script prints. Include this file beside instances named xbootp
* and xbootn, at the top level of a deck or inside the subcircuit that holds them.
xwellp xbootp.cn xbootp.cp 0 isolbox l=14.15u w=8.2u
xwelln xbootn.cn xbootn.cp 0 isolbox l=14.15u w=8.2u
