* dc.sp: MAIRA Verilog-A model, output offset and gain at DC
* ============================================================================
* dc.sp                 Verilog-A model, output offset and gain at DC
* ============================================================================
.param vdd=1.2 ctrl=0.75

* ----------------------------------------------------------------------------
* Supply, reference and control
* ----------------------------------------------------------------------------
vdd       vdd       0         {vdd}
iref      0         iref      1u
vcontrol  control   0         {ctrl*vdd}
rcontrol  control   vctrl     10k

* ----------------------------------------------------------------------------
* Inputs shorted at the LNA common mode, as in benches/offset.sp
* ----------------------------------------------------------------------------
vinp  sp    0     0.35
vinn  sn    0     0.35
rinp  sp    inp   1k
rinn  sn    inn   1k

* en and every tap line low: pin mode
ndut  vdd 0 inp inn outp outn vctrl iref 0
+     0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vga
cop   outp  0     2p
con   outn  0     2p

.model vga maira @PARAMETERS@

.control
set num_threads=1
pre_osdi @OSDI@
op
let vod_zero = v(outp) - v(outn)
set vod_zero = $&vod_zero
alter vinp = 0.3505
alter vinn = 0.3495
op
let gain = (v(outp) - v(outn) - $vod_zero) / 1m
let vod_mv = 1000 * $vod_zero
print gain vod_mv
.endc
.end
