# Power-down switch of maira_ti

The output switch `xpo` (w=0.3u l=0.3u) was placed in the n-well of the PMOS row of `maira_ti`, above `xmb`, with its drain under the `out` track. The layout script puts the Metal1 pad of a 0.3 um strip 0.06 um below its Activ, which on this device with its gate strap below would have left the pad about 0.14 um from the strap's Metal1 bar, under the 0.18 um of Metal1 spacing. The pad of `xpo` is drawn upward from the Activ instead, 0.2 um from the bar. The cell kept its outline, and `signoff run signoff/maira_ti.toml` ends with SIGNOFF PASS (ti_bandwidth 149 kHz at ss_cold to 361 kHz at ff_hot, the planted fault caught by LVS).
