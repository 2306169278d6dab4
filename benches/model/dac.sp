* dac.sp: maira_dac alone, tap fractions and source resistance
* ============================================================================
* dac.sp                maira_dac alone, tap fractions and resistances
* ============================================================================
.include @HEADER@
.include @NETLIST@
.param vdd=1.2

* ----------------------------------------------------------------------------
* Code mode, tap 8 switched onto a held vc
* ----------------------------------------------------------------------------
vdd       vdd       0         {vdd}
ven       en        0         {vdd}
vs8       s8        0         0
vpin      vctrl     0         {0.5*vdd}
vhold     vc        0         {0.5*vdd}
xdac  vdd 0 en 0 0 0 0 0 0 0 0 s8 0 0 0 0 0 0 0 vctrl vc 0 maira_dac

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Open taps: fractions of the supply and the string's resistance
* ----------------------------------------------------------------------------
op
let supply = v(vdd)
let r_string = -v(vdd) / i(vdd)
print r_string
let tap0 = v(xdac.t0) / supply
print tap0
let tap1 = v(xdac.t1) / supply
print tap1
let tap2 = v(xdac.t2) / supply
print tap2
let tap3 = v(xdac.t3) / supply
print tap3
let tap4 = v(xdac.t4) / supply
print tap4
let tap5 = v(xdac.t5) / supply
print tap5
let tap6 = v(xdac.t6) / supply
print tap6
let tap7 = v(xdac.t7) / supply
print tap7
let tap8 = v(xdac.t8) / supply
print tap8
let tap9 = v(xdac.t9) / supply
print tap9
let tap10 = v(xdac.t10) / supply
print tap10
let tap11 = v(xdac.t11) / supply
print tap11
let tap12 = v(xdac.t12) / supply
print tap12
let tap13 = v(xdac.t13) / supply
print tap13
let tap14 = v(xdac.t14) / supply
print tap14
let tap15 = v(xdac.t15) / supply
print tap15

* ----------------------------------------------------------------------------
* Tap 8 closed: source resistance at vc from two held levels
* ----------------------------------------------------------------------------
set fraction = $&tap8
set resistance = $&r_string
set high = $&supply
let level = v(xdac.t8)
set level = $&level
alter vs8 = $high
alter vhold = $level
op
let current_at_tap = i(vhold)
set first = $curplot
let above = $level + 0.01
set above = $&above
alter vhold = $above
op
let r_source = 0.01 / ({$first}.current_at_tap - i(vhold))
let r_tap = r_source - $resistance * $fraction * (1 - $fraction)
print r_source r_tap
.endc
.end
