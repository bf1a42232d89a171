ALFRIC op-amp design bench
* ---------------------------------------------------------------------------
* opamp.sp  Op-amp design bench: gain, GBW, phase margin, slew
* ---------------------------------------------------------------------------

.param vcm     = 0.8

* ---------------------------------------------------------------- supplies
Vsup   vdd   0   {vdd}
Vgnd   vss   0   0
Vcm    cmsrc 0   {vcm}
Rcm    cmsrc cm  100
Ccm    cm    0   100p

* ---------------------------------------------------------------- open loop, DC servo sets the output level
* The 1 GOhm and 1 F pair closes the loop at DC only, so the source at inn sees the open-loop gain.
.subckt olbench vdd vss cm out level=0.8
Ib    vdd   b     10u
X1    vdd vss cm in out fp fn b opamp
Efb   srv   0     vol='v(out) - level + 0.8'
Rbrk  srv   in     1e9
Cbrk  in    ac    1
Vac   ac    0     dc 0 ac 1
Cl    out   0     1.5p
Ifp   fp    0     15u
Ifn   fn    0     15u
.ends olbench

X1a   vdd vss cm out1a olbench level=0.30
X1b   vdd vss cm out1b olbench level=0.55
X1    vdd vss cm out1  olbench level=0.80
X1d   vdd vss cm out1d olbench level=1.05
X1e   vdd vss cm out1e olbench level=1.30

* ---------------------------------------------------------------- sampling, beta 1
* auto-zero switch about 1 kOhm, 2 pF of Cf and C1 to the input source, 2 pF load
Ib2    vdd   b2    10u
X2     vdd vss cm in2 out2 fp2 fn2 b2 opamp
Rsw2   out2  x2    1k
Cs2    x2    cm    2p
Cp2    x2    0     0.2p
Rbrk2  x2    in2    1e9
Cbrk2  in2   ac2   1
Vac2   ac2   0     dc 0 ac 1
Cl2    out2  0     2p
Ifp2   fp2   0     15u
Ifn2   fn2   0     15u

* ---------------------------------------------------------------- flip, beta 0.9
Ib3    vdd   b3    10u
X3     vdd vss cm in3 out3 fp3 fn3 b3 opamp
Cf3    out3  x3    2p
Cp3    x3    0     0.2p
Rdc3   out3  x3    1e12
Efb3   srv3  0     vol='v(out3)'
Rbrk3  srv3  in3    1e9
Cbrk3  in3   ac3   1
Vac3   ac3   0     dc 0 ac 1
Cl3    out3  0     1.3p
Ifp3   fp3   0     15u
Ifn3   fn3   0     15u

* ---------------------------------------------------------------- amplify, beta 0.45
Ib4    vdd   b4    10u
X4     vdd vss cm in4 out4 fp4 fn4 b4 opamp
Cf4    out4  x4    1p
Ci4    x4    cm    1p
Cp4    x4    0     0.2p
Rdc4   out4  x4    1e12
Efb4   srv4  0     vol='v(out4)'
Rbrk4  srv4  in4    1e9
Cbrk4  in4   ac4   1
Vac4   ac4   0     dc 0 ac 1
Cl4    out4  0     1.5p
Ifp4   fp4   0     15u
Ifn4   fn4   0     15u

* ---------------------------------------------------------------- amplify transient, 0.5 V residue steps
* C1 bottom plate steps 0.25 V, so the output moves 0.5 V
Ib5    vdd   b5    10u
X5     vdd vss cm x5 out5 fp5 fn5 b5 opamp
Cf5    out5  x5    1p
Ci5    x5    d5    1p
Cp5    x5    0     0.2p
Rdc5   out5  x5    1e12
Vst5   st5   0     pwl(0 0.925 1u 0.925 1.002u 0.675 2u 0.675 2.002u 0.925 3u 0.925)
Rst5   st5   d5    100
Cl5    out5  0     1.5p
Ifp5   fp5   0     15u
Ifn5   fn5   0     15u

.control
set num_threads=1
save v(out1) v(out2) v(x2) v(in2) v(out3) v(x3) v(in3) v(out4) v(x4) v(in4) v(out5) i(vsup) v(x1.x1.tail) v(out1a) v(out1b) v(out1d) v(out1e) v(x1a.in) v(x1b.in) v(x1.in) v(x1d.in) v(x1e.in)

* loop figures at mid-scale
op
let idd = -1e6*i(vsup)/9
echo supply_ua = $&idd
echo tail_v = $&v(x1.x1.tail)
echo out_dc_v = $&v(out1)

ac dec 20 0.1 1g
let adb0p30 = db(v(out1a)/v(x1a.in))
let adb0p55 = db(v(out1b)/v(x1b.in))
let adb0p80 = db(v(out1)/v(x1.in))
let adb1p05 = db(v(out1d)/v(x1d.in))
let adb1p30 = db(v(out1e)/v(x1e.in))
meas ac gain_db_out0p30 find adb0p30 at=0.1
meas ac gain_db_out0p55 find adb0p55 at=0.1
meas ac gain_db_out0p80 find adb0p80 at=0.1
meas ac gain_db_out1p05 find adb1p05 at=0.1
meas ac gain_db_out1p30 find adb1p30 at=0.1
let aol = v(out1)/v(x1.in)
meas ac ugf_hz when vdb(out1)=0 cross=1
let at1m = mag(aol)
meas ac aol_at_1mhz find at1m at=1e6
echo gbw_mhz = $&aol_at_1mhz
let tsample = -v(x2)/v(in2)
let tflip   = -v(x3)/v(in3)
let tamp    = -v(x4)/v(in4)
let tsample_db = db(tsample)
let tflip_db   = db(tflip)
let tamp_db    = db(tamp)
let tsample_ph = 180/pi*cph(tsample)
let tflip_ph   = 180/pi*cph(tflip)
let tamp_ph    = 180/pi*cph(tamp)
meas ac fc_sample when tsample_db=0 cross=1
meas ac fc_flip   when tflip_db=0 cross=1
meas ac fc_amp    when tamp_db=0 cross=1
meas ac ph_sample find tsample_ph when tsample_db=0 cross=1
meas ac ph_flip   find tflip_ph   when tflip_db=0 cross=1
meas ac ph_amp    find tamp_ph    when tamp_db=0 cross=1
let pm_sample_deg = 180 + ph_sample
let pm_flip_deg   = 180 + ph_flip
let pm_amp_deg    = 180 + ph_amp
let fc_amp_mhz    = fc_amp/1e6
let fc_sample_mhz = fc_sample/1e6
echo pm_sample_deg = $&pm_sample_deg
echo pm_flip_deg = $&pm_flip_deg
echo pm_amp_deg = $&pm_amp_deg
echo fc_sample_mhz = $&fc_sample_mhz
echo fc_amp_mhz = $&fc_amp_mhz

* slew and settling of the amplify step
tran 2n 3u
let dout = deriv(v(out5))/1e6
meas tran slew_up_vus   max dout from=2u to=2.3u
let ndout = -dout
meas tran slew_down_vus max ndout from=1u to=1.3u
meas tran vend_up   find v(out5) at=2.94u
meas tran vend_down find v(out5) at=1.94u
let errup = abs(v(out5) - vend_up)
let errdn = abs(v(out5) - vend_down)
meas tran tsettle_up   when errup=1e-4 fall=last from=2u to=2.94u
meas tran tsettle_down when errdn=1e-4 fall=last from=1u to=1.94u
let settle_up_ns   = (tsettle_up - 2u)*1e9
let settle_down_ns = (tsettle_down - 1u)*1e9
echo settle_up_ns = $&settle_up_ns
echo settle_down_ns = $&settle_down_ns
.endc
.end
