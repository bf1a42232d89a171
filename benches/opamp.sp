ALFRIC op-amp gain over the output swing at three trim codes
* ============================================================================
* opamp.sp  open-loop gain of the op-amp with its trim pair
* ============================================================================
*
* Every instance has its own bias block and an auxiliary pair driven as the
* ladder drives it at the centre code (0) and the end codes (+15 and -16).
* The DC servo closes the loop at DC only and holds the output at its level
* whatever the input offset that the trim code sets, so the source at the
* inverting input sees the open-loop gain.

.param vcm = 0.8

* ---------------------------------------------------------------- supplies
Vsup   vdd   0     {vdd}
Vcm    cmsrc 0     {vcm}
Rcm    cmsrc cm    100
Ccm    cm    0     100p

* ---------------------------------------------------------------- open loop with trim pair
.subckt olbench vdd cm out level=0.8 trim=0.003125
Xbias  vdd   0     iba   ibt   bias
Xamp   vdd   0     cm    in    out   fp    fn    iba   ibt   opamp
Xtrim  vdd   0     vtp   vtn   fp    fn    iba   trimdac
Vtp    vtp   cm    {trim/2}
Vtn    vtn   cm    {-trim/2}
Efb    srv   0     vol='0.8 + 1000*(v(out) - level)'
Rbrk   srv   in    1e9
Cbrk   in    ac    1
Vac    ac    0     dc 0 ac 1
Cl     out   0     1.5p
.ends olbench

Xc0a   vdd cm oc0a   olbench level=0.30 trim=0.003125
Xc0b   vdd cm oc0b   olbench level=0.55 trim=0.003125
Xc0c   vdd cm oc0c   olbench level=0.80 trim=0.003125
Xc0d   vdd cm oc0d   olbench level=1.05 trim=0.003125
Xc0e   vdd cm oc0e   olbench level=1.30 trim=0.003125
Xp15a  vdd cm op15a  olbench level=0.30 trim=0.096875
Xp15b  vdd cm op15b  olbench level=0.55 trim=0.096875
Xp15c  vdd cm op15c  olbench level=0.80 trim=0.096875
Xp15d  vdd cm op15d  olbench level=1.05 trim=0.096875
Xp15e  vdd cm op15e  olbench level=1.30 trim=0.096875
Xm16a  vdd cm om16a  olbench level=0.30 trim=-0.096875
Xm16b  vdd cm om16b  olbench level=0.55 trim=-0.096875
Xm16c  vdd cm om16c  olbench level=0.80 trim=-0.096875
Xm16d  vdd cm om16d  olbench level=1.05 trim=-0.096875
Xm16e  vdd cm om16e  olbench level=1.30 trim=-0.096875

.control
set num_threads=1
save v(oc0a) v(oc0b) v(oc0c) v(oc0d) v(oc0e) v(op15a) v(op15b) v(op15c) v(op15d) v(op15e)
+ v(om16a) v(om16b) v(om16c) v(om16d) v(om16e)
+ v(xc0a.in) v(xc0b.in) v(xc0c.in) v(xc0d.in) v(xc0e.in) v(xp15a.in) v(xp15b.in) v(xp15c.in)
+ v(xp15d.in) v(xp15e.in) v(xm16a.in) v(xm16b.in) v(xm16c.in) v(xm16d.in) v(xm16e.in) i(vsup)

* ---------------------------------------------------------------- operating point
op
let idd = -1e6*i(vsup)/15
echo supply_ua = $&idd

* ---------------------------------------------------------------- open-loop gain
ac dec 10 1 10
let gain_min_db = 1000
let gain = db(v(oc0a)/v(xc0a.in))
let gain_centre_0p30_db = gain[0]
echo "gain_centre_0p30_db = $&gain_centre_0p30_db"
if gain_centre_0p30_db < gain_min_db
  let gain_min_db = gain_centre_0p30_db
end
let gain = db(v(oc0b)/v(xc0b.in))
let gain_centre_0p55_db = gain[0]
echo "gain_centre_0p55_db = $&gain_centre_0p55_db"
if gain_centre_0p55_db < gain_min_db
  let gain_min_db = gain_centre_0p55_db
end
let gain = db(v(oc0c)/v(xc0c.in))
let gain_centre_0p80_db = gain[0]
echo "gain_centre_0p80_db = $&gain_centre_0p80_db"
if gain_centre_0p80_db < gain_min_db
  let gain_min_db = gain_centre_0p80_db
end
let gain = db(v(oc0d)/v(xc0d.in))
let gain_centre_1p05_db = gain[0]
echo "gain_centre_1p05_db = $&gain_centre_1p05_db"
if gain_centre_1p05_db < gain_min_db
  let gain_min_db = gain_centre_1p05_db
end
let gain = db(v(oc0e)/v(xc0e.in))
let gain_centre_1p30_db = gain[0]
echo "gain_centre_1p30_db = $&gain_centre_1p30_db"
if gain_centre_1p30_db < gain_min_db
  let gain_min_db = gain_centre_1p30_db
end
let gain = db(v(op15a)/v(xp15a.in))
let gain_p15_0p30_db = gain[0]
echo "gain_p15_0p30_db = $&gain_p15_0p30_db"
if gain_p15_0p30_db < gain_min_db
  let gain_min_db = gain_p15_0p30_db
end
let gain = db(v(op15b)/v(xp15b.in))
let gain_p15_0p55_db = gain[0]
echo "gain_p15_0p55_db = $&gain_p15_0p55_db"
if gain_p15_0p55_db < gain_min_db
  let gain_min_db = gain_p15_0p55_db
end
let gain = db(v(op15c)/v(xp15c.in))
let gain_p15_0p80_db = gain[0]
echo "gain_p15_0p80_db = $&gain_p15_0p80_db"
if gain_p15_0p80_db < gain_min_db
  let gain_min_db = gain_p15_0p80_db
end
let gain = db(v(op15d)/v(xp15d.in))
let gain_p15_1p05_db = gain[0]
echo "gain_p15_1p05_db = $&gain_p15_1p05_db"
if gain_p15_1p05_db < gain_min_db
  let gain_min_db = gain_p15_1p05_db
end
let gain = db(v(op15e)/v(xp15e.in))
let gain_p15_1p30_db = gain[0]
echo "gain_p15_1p30_db = $&gain_p15_1p30_db"
if gain_p15_1p30_db < gain_min_db
  let gain_min_db = gain_p15_1p30_db
end
let gain = db(v(om16a)/v(xm16a.in))
let gain_m16_0p30_db = gain[0]
echo "gain_m16_0p30_db = $&gain_m16_0p30_db"
if gain_m16_0p30_db < gain_min_db
  let gain_min_db = gain_m16_0p30_db
end
let gain = db(v(om16b)/v(xm16b.in))
let gain_m16_0p55_db = gain[0]
echo "gain_m16_0p55_db = $&gain_m16_0p55_db"
if gain_m16_0p55_db < gain_min_db
  let gain_min_db = gain_m16_0p55_db
end
let gain = db(v(om16c)/v(xm16c.in))
let gain_m16_0p80_db = gain[0]
echo "gain_m16_0p80_db = $&gain_m16_0p80_db"
if gain_m16_0p80_db < gain_min_db
  let gain_min_db = gain_m16_0p80_db
end
let gain = db(v(om16d)/v(xm16d.in))
let gain_m16_1p05_db = gain[0]
echo "gain_m16_1p05_db = $&gain_m16_1p05_db"
if gain_m16_1p05_db < gain_min_db
  let gain_min_db = gain_m16_1p05_db
end
let gain = db(v(om16e)/v(xm16e.in))
let gain_m16_1p30_db = gain[0]
echo "gain_m16_1p30_db = $&gain_m16_1p30_db"
if gain_m16_1p30_db < gain_min_db
  let gain_min_db = gain_m16_1p30_db
end
echo "gain_min_db = $&gain_min_db"
.endc
.end
