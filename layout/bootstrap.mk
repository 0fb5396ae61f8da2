# Bootstrapped switch layout, drawn by Magic from its script in the project's root

build/layout/bootstrap.gds: layout/bootstrap.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/bootstrap.tcl > build/layout/bootstrap.log 2>&1 \
	  || { cat build/layout/bootstrap.log; exit 1; }
	@grep "^margin:\|^isolated well:" build/layout/bootstrap.log
	@test -f $@ || { echo "Magic wrote no $@"; exit 1; }

LAYOUTS += build/layout/bootstrap.gds

# the isolated p-well's test cell: one NMOS in the well, drawn before the switch to try the
# kit's extraction of isolbox on it
build/layout/isolated_test.gds: layout/isolated_test.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/isolated_test.tcl > build/layout/isolated_test.log 2>&1 \
	  || { cat build/layout/isolated_test.log; exit 1; }
	@test -f $@ || { echo "Magic wrote no $@"; exit 1; }

LAYOUTS += build/layout/isolated_test.gds
