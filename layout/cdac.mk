# CDAC array layout: Magic draws it from its script and the generated unit table

# the unit table comes with the schematic from the array's generator
layout/cdac_units.tcl: xschem/cdac_gen.py
	python3 xschem/cdac_gen.py

# Magic draws it by the Makefile's rule, from its script and the generated unit table
build/layout/cdac.gds: layout/cdac_units.tcl

LAYOUTS += build/layout/cdac.gds

# the extracted array: a fixture of the block configurations (comparator, bootstrap), which
# load their benches with both arrays as drawn
build/extracted/cdac.spice: build/layout/cdac.gds build/xschem/cdac.spice signoff/cdac.toml
	signoff extract signoff/cdac.toml cdac --to build/extracted > build/layout/cdac_extract.log 2>&1 \
	  || { cat build/layout/cdac_extract.log; exit 1; }

LAYOUTS += build/extracted/cdac.spice
