a deck with no sp line
