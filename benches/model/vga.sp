* vga.sp: MAIRA Verilog-A model in the ac bench
* ============================================================================
* vga.sp                MAIRA Verilog-A model in the ac bench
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
* Input through 1 kohm from the LNA common mode
* ----------------------------------------------------------------------------
vinp  sp    0     dc 0.35 ac 0.5
vinn  sn    0     dc 0.35 ac -0.5
rinp  sp    inp   1k
rinn  sn    inn   1k

ndut  vdd 0 inp inn outp outn vctrl iref vga
cop   outp  0     2p
con   outn  0     2p

.model vga maira @PARAMETERS@

.control
set num_threads=1
pre_osdi @OSDI@
op
ac dec 40 100 10meg
let vod = v(outp) - v(outn)
meas ac gain_db find vdb(vod) at=10k
let gain_corner = gain_db - 3
meas ac bw_hz when vdb(vod)=gain_corner fall=last
let bw_khz = bw_hz / 1000
print bw_khz

let vod_db = vdb(vod)
let vod_phase_deg = 180 / pi * cph(vod)
set wr_singlescale
set wr_vecnames
wrdata model_response.dat vod_db vod_phase_deg
.endc
.end
