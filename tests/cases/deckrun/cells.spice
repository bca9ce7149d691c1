* cells of the deck runner tests: the divider comes from the deck's own include
