* bench without its last line
.include tests/cases/decks/part.spice
