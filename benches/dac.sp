* dac.sp: tap switches and string of maira_dac
* ============================================================================
* dac.sp                tap switches and string of maira_dac
* ============================================================================
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/maira_dac.spice
.param vdd=1.2

* ----------------------------------------------------------------------------
* Supply, mode and tap lines
* ----------------------------------------------------------------------------
vdd   vdd   0     {vdd}
ven   en    0     0
vs0   s0    0     0
vs1   s1    0     0
vs2   s2    0     0
vs3   s3    0     0
vs4   s4    0     0
vs5   s5    0     0
vs6   s6    0     0
vs7   s7    0     0
vs8   s8    0     0
vs9   s9    0     0
vs10  s10   0     0
vs11  s11   0     0
vs12  s12   0     0
vs13  s13   0     0
vs14  s14   0     0
vs15  s15   0     0

* ----------------------------------------------------------------------------
* Pin source, network load and test current
* ----------------------------------------------------------------------------
* The load is one rhigh of 2.74 Mohm at tt to 0.5 vdd, as the vgc network
* loads vc. iinj is the test current into vc.
vctrl vctrl 0     {vdd/2}
xload vc    load  0    rhigh w=0.5u l=845u
vload load  0     {0.5*vdd}
iinj  0     vc    dc 0 ac 1
xdut  vdd 0 en s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+     vctrl vc 0 maira_dac

.control
set num_threads=1

op
let supply = v(vdd)
set supply = "$&supply"

* ----------------------------------------------------------------------------
* Code mode, every tap open
* ----------------------------------------------------------------------------
alter ven dc = $supply
alter vctrl dc = 0.5 * $supply
alter vload dc = 0.5 * $supply
op
let string_ua = -i(vdd) * 1e6
let top_kohm = (v(vdd) - v(xdut.u192)) / string_ua * 1e3
let bottom_kohm = v(xdut.u0) / string_ua * 1e3
print string_ua
print top_kohm
print bottom_kohm

* ----------------------------------------------------------------------------
* Code mode, one tap at a time
* ----------------------------------------------------------------------------
* The switch carries the part of the test current that the load does not
* take. A DC test current moved the tap by 140 mV at ss_cold and read 17%
* high on the steep side of the resistance peak.
alter vctrl dc = 0.5 * $supply
alter vload dc = 0.5 * $supply
set tap_kohm = 0
set tap_drop_mv = 0
foreach tap 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vs$tap dc = $supply
  op
  let offset = abs(v(vc) - v(xdut.t$tap)) * 1e3
  if offset > $tap_drop_mv
    set tap_drop_mv = "$&offset"
  end
  ac lin 1 1 1
  let resistance = real((v(vc) - v(xdut.t$tap)) / (1 - i(vload))) / 1k
  if resistance > $tap_kohm
    set tap_kohm = "$&resistance"
  end
  alter vs$tap dc = 0
end
echo "tap_kohm = $tap_kohm"
echo "tap_drop_mv = $tap_drop_mv"

* ----------------------------------------------------------------------------
* Code mode, vctrl at the rails
* ----------------------------------------------------------------------------
* Tap 13 has the highest source resistance, so it shows the largest shift of
* vc by the current of the open pin gate.
alter vs13 dc = $supply
op
let middle = v(vc)
set middle = "$&middle"
set pin_rail_shift_mv = 0
foreach point 0 1
  alter vctrl dc = $point * $supply
  op
  let shift = abs(v(vc) - $middle) * 1e3
  if shift > $pin_rail_shift_mv
    set pin_rail_shift_mv = "$&shift"
  end
end
echo "pin_rail_shift_mv = $pin_rail_shift_mv"
.endc
.end
