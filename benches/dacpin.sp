* dacpin.sp: pin gate and leakage of maira_dac
* ============================================================================
* dacpin.sp             pin gate and leakage of maira_dac
* ============================================================================
* Every figure is taken at the ports, so the bench also runs on an
* extraction whose inner nets carry no names.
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

* ----------------------------------------------------------------------------
* Pin mode
* ----------------------------------------------------------------------------
op
let string_off_na = -i(vdd) * 1e9
let pin_leak_na = abs(i(vctrl) + i(vload)) * 1e9
print string_off_na
print pin_leak_na
let supply = v(vdd)
set supply = "$&supply"

* Each point takes the resistance from a 1 Hz test current into vc, so
* that vc stays at vctrl.
set tg_max_kohm = 0
foreach point 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75
  alter vctrl dc = $point * $supply
  ac lin 1 1 1
  let resistance = real(v(vc) / i(vctrl)) / 1k
  if resistance > $tg_max_kohm
    set tg_max_kohm = "$&resistance"
  end
  if $point = 0.25
    set tg_low_kohm = "$&resistance"
  end
  if $point = 0.5
    set tg_kohm = "$&resistance"
  end
  if $point = 0.75
    set tg_high_kohm = "$&resistance"
  end
end
echo "tg_kohm = $tg_kohm"
echo "tg_low_kohm = $tg_low_kohm"
echo "tg_high_kohm = $tg_high_kohm"
echo "tg_max_kohm = $tg_max_kohm"

* ----------------------------------------------------------------------------
* Code mode, every tap open
* ----------------------------------------------------------------------------
* The load source stays at 0.5 vdd, so that vc sits there and the load
* current is the leakage of the open gates into vc.
alter ven dc = $supply
alter vctrl dc = 0.5 * $supply
alter vload dc = 0.5 * $supply
op
let string_ua = -i(vdd) * 1e6
let tap_off_na = abs(i(vload)) * 1e9
print string_ua
print tap_off_na

* vctrl inside the control range, then at the rails
set pin_off_na = 0
set pin_off_rail_na = 0
foreach point 0.25 0.75
  alter vctrl dc = $point * $supply
  op
  let leakage = abs(i(vctrl)) * 1e9
  if leakage > $pin_off_na
    set pin_off_na = "$&leakage"
  end
end
foreach point 0 1
  alter vctrl dc = $point * $supply
  op
  let leakage = abs(i(vctrl)) * 1e9
  if leakage > $pin_off_rail_na
    set pin_off_rail_na = "$&leakage"
  end
end
echo "pin_off_na = $pin_off_na"
echo "pin_off_rail_na = $pin_off_rail_na"

.endc
.end
