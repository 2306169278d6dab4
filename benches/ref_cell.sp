* ref_cell.sp: vmid level of one drawn maira_ref
* ============================================================================
* ref_cell.sp           vmid level of maira_ref
* ============================================================================
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../spice/maira_ref.spice
.param vdd=1.2

* ----------------------------------------------------------------------------
* Supply and bias lines
* ----------------------------------------------------------------------------
* The diodes have the sizes of those in maira_bias, so that the amplifier
* tail and the start-up pull-up carry their design currents.
vdd   vdd   0     {vdd}
iref  vdd   vbn   1u
cref  vbn   0     1p
xnd   vbn   vbn   0     0     sg13_lv_nmos w=6u l=12u
xnp   vbp   vbn   0     0     sg13_lv_nmos w=6u l=12u
xpd   vbp   vbp   vdd   vdd   sg13_lv_pmos w=2u l=4u
vpdn  pdn   0     {vdd}
xdut  vdd 0 vbn vbp pdn vmid maira_ref

.control
set num_threads=1
op
let vmid_v = v(vmid)
print vmid_v
.endc
.end
