# Test cases

The decks here need no PDK. `rc_ascii.raw` is written by `ngspice -b rc.cir` run in this folder, which also writes a binary copy that is not kept. The tests run `rc.cir`, `sine.cir` and `ripple.cir` again into their own temporary folders.
