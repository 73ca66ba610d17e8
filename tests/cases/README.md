Inputs that the tests write at run time (records, decks); not committed.
