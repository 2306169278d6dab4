* ============================================================================
* maira_ref.spice       output common-mode reference vmid
* ============================================================================
* Sizes note the operating point at tt, 1.2 V and 27 C.
.subckt maira_ref vdd vss vbn vbp pdn vmid

* ----------------------------------------------------------------------------
* Bandgap core
* ----------------------------------------------------------------------------
* Current-mode bandgap: the amplifier holds bna and bnb equal, so each source
* carries VT ln 8 / R1 plus Vbe / R2, and R3 turns the third copy into
* vmid = R3 (VT ln 8 / R1 + Vbe / R2), 0.6 V. All four resistors are rhigh
* units, so only their ratios count: R2/R1 = 10 cancels the Vbe slope and
* R3 = 5 units sets the level. A fixed level keeps the outputs at 0.6 V at
* every supply, which the vdd-referred string could not.
xbp1  bna   bg    vdd  vdd  sg13_lv_pmos w=4u l=8u   $ 0.43 uA, 0.36 V of drain room over Vbe at ss_cold
xbp2  bnb   bg    vdd  vdd  sg13_lv_pmos w=4u l=8u   $ as xbp1
xbp3  vmid  bg    vdd  vdd  sg13_lv_pmos w=4u l=8u   $ as xbp1, 1% off moves vmid by 6 mV
xbq1  vss   vss   bna  pnpMPA a=4p p=8u              $ Vbe 0.57 V (85 C) to 0.73 V (0 C)
xbq2  vss   vss   bnr  pnpMPA a=4p p=8u              $ eight of xbq1, VT ln 8 is 54 mV at 27 C
xbq3  vss   vss   bnr  pnpMPA a=4p p=8u              $ as xbq2
xbq4  vss   vss   bnr  pnpMPA a=4p p=8u              $ as xbq2
xbq5  vss   vss   bnr  pnpMPA a=4p p=8u              $ as xbq2
xbq6  vss   vss   bnr  pnpMPA a=4p p=8u              $ as xbq2
xbq7  vss   vss   bnr  pnpMPA a=4p p=8u              $ as xbq2
xbq8  vss   vss   bnr  pnpMPA a=4p p=8u              $ as xbq2
xbq9  vss   vss   bnr  pnpMPA a=4p p=8u              $ as xbq2
xbr1  bnb   bnr   vss  rhigh w=0.5u l=84.5u          $ R1, one unit, 0.2 uA of PTAT current
xba1  bna   ba1   vss  rhigh w=0.5u l=84.5u          $ R2 at bna, ten units, 0.25 uA of Vbe current
xba2  ba1   ba2   vss  rhigh w=0.5u l=84.5u          $ as xba1
xba3  ba2   ba3   vss  rhigh w=0.5u l=84.5u          $ as xba1
xba4  ba3   ba4   vss  rhigh w=0.5u l=84.5u          $ as xba1
xba5  ba4   ba5   vss  rhigh w=0.5u l=84.5u          $ as xba1
xba6  ba5   ba6   vss  rhigh w=0.5u l=84.5u          $ as xba1
xba7  ba6   ba7   vss  rhigh w=0.5u l=84.5u          $ as xba1
xba8  ba7   ba8   vss  rhigh w=0.5u l=84.5u          $ as xba1
xba9  ba8   ba9   vss  rhigh w=0.5u l=84.5u          $ as xba1
xba10 ba9   vss   vss  rhigh w=0.5u l=84.5u          $ as xba1
xbb1  bnb   bb1   vss  rhigh w=0.5u l=84.5u          $ R2 at bnb, as xba1
xbb2  bb1   bb2   vss  rhigh w=0.5u l=84.5u          $ as xba1
xbb3  bb2   bb3   vss  rhigh w=0.5u l=84.5u          $ as xba1
xbb4  bb3   bb4   vss  rhigh w=0.5u l=84.5u          $ as xba1
xbb5  bb4   bb5   vss  rhigh w=0.5u l=84.5u          $ as xba1
xbb6  bb5   bb6   vss  rhigh w=0.5u l=84.5u          $ as xba1
xbb7  bb6   bb7   vss  rhigh w=0.5u l=84.5u          $ as xba1
xbb8  bb7   bb8   vss  rhigh w=0.5u l=84.5u          $ as xba1
xbb9  bb8   bb9   vss  rhigh w=0.5u l=84.5u          $ as xba1
xbb10 bb9   vss   vss  rhigh w=0.5u l=84.5u          $ as xba1
xbo1  vmid  bo1   vss  rhigh w=0.5u l=84.5u          $ R3, five units
xbo2  bo1   bo2   vss  rhigh w=0.5u l=84.5u          $ as xbo1
xbo3  bo2   bo3   vss  rhigh w=0.5u l=84.5u          $ as xbo1
xbo4  bo3   bo4   vss  rhigh w=0.5u l=84.5u          $ as xbo1
xbo5  bo4   vss   vss  rhigh w=0.5u l=84.5u          $ as xbo1

* ----------------------------------------------------------------------------
* Amplifier
* ----------------------------------------------------------------------------
* The loads are the size of the sources, so that all five stand in one
* matched row. At a third of the source current they hold bd about 0.1 V
* above bg, which leaves bna 1.7 mV to 2.9 mV above bnb over the corners and
* vmid 9 mV to 14 mV lower. That offset is part of the level that R3 sets. Any
* input offset reaches vmid five times larger (R3/R1).
xbia  bd    bnb   bt   vss  sg13_lv_nmos w=2u l=4u   $ 0.12 uA, 8 um2 for offset
xbib  bg    bna   bt   vss  sg13_lv_nmos w=2u l=4u   $ as xbia
xbit  bt    vbn   vss  vss  sg13_lv_nmos w=1.5u l=12u $ 0.25 uA copy of the diode
xbla  bd    bd    vdd  vdd  sg13_lv_pmos w=4u l=8u   $ as xbp1
xblb  bg    bd    vdd  vdd  sg13_lv_pmos w=4u l=8u   $ as xbp1
xbcc  vdd   bg    cap_cmim w=20u l=20u               $ 0.6 pF, dominant pole, bg follows vdd steps
xbcm  vmid  vss   cap_cmim w=20u l=20u               $ 0.6 pF, 0.8 us filter into the error amplifier

* ----------------------------------------------------------------------------
* Start-up and power-down
* ----------------------------------------------------------------------------
* The loop also rests with no current, and at 0 C with vmid near 0.26 V and
* Vbe near 0.52 V, where both sides look like R2 alone. While vmid sits below
* the threshold of the short xbsn, xbsu pulls bg down. Once vmid is up, xbsn
* holds bs at vss and the start-up draws only the 21 nA to 31 nA of xbsp.
xbsp  bs    vbp   vdd  vdd  sg13_lv_pmos w=0.15u l=16u $ about 25 nA
xbsn  bs    vmid  vss  vss  sg13_lv_nmos w=0.5u l=0.13u $ short for a high threshold, off at 0.26 V
xbsu  bg    bs    bsw  vss  sg13_lv_nmos w=0.15u l=1u  $ start-up pull on bg
xbsw  bsw   pdn   vss  vss  sg13_lv_nmos w=0.15u l=0.13u $ open in power-down
xbpd  bg    pdn   vdd  vdd  sg13_lv_pmos w=0.3u l=0.3u $ bg to vdd in power-down

.ends maira_ref
