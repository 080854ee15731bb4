* bench whose include is gone
.include tests/cases/decks/absent.spice
.end
