# ============================================================================
# sta.tcl                slack and power of the routed block, one corner
# ============================================================================

foreach library $::env(STA_LIBERTY) {
  read_liberty $library
}
read_db $::env(STA_ODB)

# The SPEF is read after the SDC, because a load set later is not timed
# until the parasitics are read again.
read_sdc  $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_power -digits 4
