# Comparator layout: Magic draws it from its script

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# a Tcl error leaves Magic running on, so the log decides
build/layout/comparator.gds: layout/comparator.tcl
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/comparator.tcl \
	  > comparator.log 2>&1 < /dev/null
	@if grep -q -i 'error' build/layout/comparator.log || ! test -f $@; then \
	  grep -i -B2 -A2 'error' build/layout/comparator.log; rm -f $@; \
	  echo "magic did not draw $@ (build/layout/comparator.log)"; exit 1; fi
	@grep '^margin' build/layout/comparator.log

LAYOUTS += build/layout/comparator.gds
