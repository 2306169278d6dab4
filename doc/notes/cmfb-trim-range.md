# Common-mode loop out of trim range at slow-cold

After the offset resizing, the 6 um by 12 um bleeds were ratioed to a 2 um by 4 um diode and drew 1.86 uA each at ss_cold, while the trim sources reached only 1.3 uA. The loop saturated and both outputs went to 1.05 V, with the gain at -40 dB at ctrl 0.25.

Every `vbn` mirror now shares the diode's 12 um length, and the trim sources are twice as wide (1.3 uA nominal, about 3 uA at full drive).
