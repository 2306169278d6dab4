# rhigh strips of unequal length side by side

The resistor array of `maira_cmfb` first placed every rhigh strip on one pitch of 0.8 um, with all tops aligned and lengths of 17 um, 26 um, 23.96 um and 22 um in neighbouring groups. At each step in length, the SalBlock of the longer strip ran 0.1 um from the GatPoly head and 0.17 um from the Cont of the shorter one, and the kit's extra rules reported Sal.d and Sal.e (hand run of sg13g2_maximal.drc on the GDS). Opening the pitch to 1.0 um there cleared those two rules but left the implants, EXTBlock and SalBlock of the two strips 0.1 um to 0.14 um apart instead of merged, which broke pSD.b, EXTB.b, EXTB.c and Sal.b.

Strips of equal length may share their implants and SalBlock on a pitch of 0.68 um, as the kit's bent rhigh does. Where the length changes, the pitch is now 1.35 um, so that the two SalBlocks keep the 0.42 um of Sal.b. All three decks then reported no marker.
