* ti_cell.sp: closed-loop transimpedance bandwidth of one drawn maira_ti
* ============================================================================
* ti_cell.sp            closed-loop bandwidth of one drawn maira_ti
* ============================================================================
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/maira_ti.spice
.param vdd=1.2

* ----------------------------------------------------------------------------
* Supply and vbq diode
* ----------------------------------------------------------------------------
* The diode is one finger of the TI NMOS and carries the 0.47 uA that the
* bias block gives it at tt.
vdd   vdd   0     {vdd}
ibq   vdd   vbq   0.47u
xnq   vbq   vbq   0    0    sg13_lv_nmos w=1u l=2u

* ----------------------------------------------------------------------------
* Loop closed at the cell, current input
* ----------------------------------------------------------------------------
* The 1 Mohm source is close to the steering drains at mid gain, which load
* the TI input with 1.18 uS at tt. It returns to AC ground through 1 uF, so
* that it draws no DC current.
iin   0     in    dc 0 ac 1
rsrc  in    rs    1meg
csrc  rs    0     1u
xdut  vdd 0 in in out vbq 0 vdd maira_ti
cout  out   0     2p

.control
set num_threads=1
op
ac dec 40 1k 10meg
let zt = mag(v(out))
meas ac zt_ohm find zt at=10k
let zt_corner = zt_ohm / sqrt(2)
meas ac f3db_hz when zt=zt_corner fall=last
let f3db_khz = f3db_hz / 1000
print f3db_khz
.endc
.end
