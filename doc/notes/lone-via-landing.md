# Lone via landings on Metal2 to Metal4

The first `maira_cmfb` layout joined the ntap rail to the `vdd` column with Via1 and Via2 stacked on one spot. The Metal2 between them was only the 0.29 um square landing that each via draws, 0.084 um2 against the 0.144 um2 of M2.d, and the kit's extra rules reported it. Every stack whose middle layers carry no wire now gets a pad of 0.4 um square on each middle layer (Metal2 to Metal4), and M2.d to M4.d report no marker.
