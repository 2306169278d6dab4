# Drawing maira_ref

The first layout of the reference passed LVS, and the kit's DRC deck reported three rules. Each was mended in `layout/maira_ref.py` as below (`signoff run signoff/maira_ref.toml`, SIGNOFF PASS after the last change).

| Failure | Cause | Fix |
|---|---|---|
| M2.d | where Via1 and Via2 stack on the middle row of the pnp array, the Metal2 between them was only the 0.29 um landing | a 0.4 um Metal2 pad at each such stack |
| M1.b | the Metal1 of the ntap rail began 0.2 um from the source strip of the first dummy PMOS and left a notch | the rail's Metal1 reaches the strip. Moving the tap left instead would put its buried layer 3.17 um from that of the pnp array, under the 3.2 um of NBL.c |
| TM1.a | the TopMetal1 links from the MIM top plates to their Metal5 islands were 1.26 um wide | widened to 1.64 um |

The pnpMPA PCell of w=2u l=2u draws a 2 um by 2 um emitter, and the extraction reports it as a=4p p=8u, the values of the schematic. Neighbouring pnp devices share their collector rings, and every base ring is strapped to its collector ring on `vss`.
