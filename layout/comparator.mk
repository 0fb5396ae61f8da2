# Comparator layout: Magic draws it from its script (the rule is the Makefile's)

LAYOUTS += build/layout/comparator.gds
