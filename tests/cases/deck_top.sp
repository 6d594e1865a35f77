composer case, title line
.include tests/cases/deck_levels.spice
.include $CASE_LIBRARY/deck_library.spice

xdut a b top
.control
op
print v(a)
.endc
.end
