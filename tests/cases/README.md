# Test cases

The decks here need no PDK. The tests run `rc.cir`, `sine.cir` and `ripple.cir` with ngspice into their own temporary folders, so no raw file is kept.

run_folder/ holds files that `signoff sim` left for the thd bench at tt_27c_400mv and 40 mV: the spec table (values.csv), the cells as run (cells.spice) and the ngspice log, whole (ngspice_done.log) and split where the transient ends. cells_unheaded.spice lacks the head of cal_filter, values_garbled.csv has a value that is no number, and the limits files are written by hand.
