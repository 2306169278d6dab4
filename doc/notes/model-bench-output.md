# Figures split by a note of ngspice

With `maira_dac` in the offset deck of the model bench, the second operating point of that deck fell to gmin stepping, and ngspice's note on stderr landed inside the figure on stdout (`vod_0 = -2.770135865e-08Note: Starting dynamic gmin stepping`). The bench read that as no number and stopped. The model bench now reads stdout and stderr apart, takes figures from stdout alone, and still searches both for errors and writes both to the deck's log.
