# Bent feedback resistor of maira_ti

Rf (rhigh, w=0.5u l=406u) is drawn as one bent PCell, so that the extracted netlist holds exactly one resistor between `out` and `fb`, which the model bench reads. Magic reports the length of a bent rhigh as the sum of its stripes plus 2w + ps for each bend. A trial cell of 20 stripes of 20.3 um at ps 0.4 um read 432.6 um (`signoff extract` on a scratch configuration). The drawn cell uses 12 stripes of 32.275 um at ps 0.7 um, which reads 406.0 um.

The first draw used ps 0.4 um with dummy strips 0.4 um off, and the extra rules of the kit's DRC deck (run by hand on the GDS) failed. The PCell leaves an EXTBlock notch of 0.02 um at each bent head (EXTB.b), and the dummies broke pSD.b and EXTB.b against the resistor. A box of nSD, pSD and EXTBlock over the group cleared those, but it would turn an rppd drawn in its place into an rhigh, and the rppd PCell stops with a Python error at ps 0.4 um with more than two stripes (in its fill of pSD notches) and draws nothing. The box was therefore dropped. The stripes now stand 0.7 um apart, where neither PCell leaves a notch, and the dummies 0.85 um off, which also clears the SalBlock space of 0.42 um (Sal.b). The main and extra rules then pass.

With the same stripes, an rppd PCell in place of Rf reads 406.0 um as well, so the planted fault `feedback_resistor_rppd` changes the device name in the schematic and in the layout and LVS still matches (`signoff extract` on a patched copy).
