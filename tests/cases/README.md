# Test cases

The decks here need no PDK. The tests run `rc.cir`, `sine.cir` and `ripple.cir` with ngspice into their own temporary folders, so no raw file is kept.
