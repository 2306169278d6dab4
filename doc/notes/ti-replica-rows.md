# Replica rows of maira_ti

The fingers of `xmr` (0.3 um by 12 um) are drawn in rows of five, in pairs that share one gate strap. The first draw, with 100 fingers in 20 rows, failed two rules of the kit's DRC deck (main and extra rules, run by hand on the GDS).

A source strip of a 0.3 um finger with its Via1 landing covers less than the 0.09 um2 of M1.d (67 markers, on every such strip, the stack's open inner strips and the two narrow devices). Each of these strips now gets a Metal1 pad of 0.29 um by 0.36 um, drawn away from the nearest gate bar.

The pSD of a ptap1 rail reaches 0.03 um past its Activ and came 0.29 um from the gates of the first row of each half, against 0.30 um (pSD.j). The first row now starts 1.2 um above its rail instead of 1.1 um.
