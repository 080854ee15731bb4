.include tests/cases/decks/part.spice
.end
