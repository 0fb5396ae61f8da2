# CDAC array layout: Magic draws it from its script and the generated unit table

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# the unit table comes with the schematic from the array's generator
layout/cdac_units.tcl: xschem/cdac_gen.py
	python3 xschem/cdac_gen.py

# a Tcl error leaves Magic running on, so the log decides
build/layout/cdac.gds: layout/cdac.tcl layout/cdac_units.tcl
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/cdac.tcl \
	  > cdac.log 2>&1 < /dev/null
	@if grep -q -i 'error' build/layout/cdac.log || ! test -f $@; then \
	  grep -i -B2 -A2 'error' build/layout/cdac.log; rm -f $@; \
	  echo "magic did not draw $@ (build/layout/cdac.log)"; exit 1; fi
	@grep '^unit\|^ring\|^margin\|^array' build/layout/cdac.log

LAYOUTS += build/layout/cdac.gds

# the extracted array: a fixture of the block configurations (comparator, bootstrap), which
# load their benches with both arrays as drawn
build/extracted/cdac.spice: build/layout/cdac.gds build/xschem/cdac.spice signoff/cdac.toml
	signoff extract signoff/cdac.toml cdac --to build/extracted > build/layout/cdac_extract.log 2>&1 \
	  || { cat build/layout/cdac_extract.log; exit 1; }

LAYOUTS += build/extracted/cdac.spice
