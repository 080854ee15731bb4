* two-part bench
.include tests/cases/decks/part.spice
R2 b 0 2k
.control
op
print v(b)
.endc
.end
