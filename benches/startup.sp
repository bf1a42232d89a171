ALFRIC bias start-up bench
* ---------------------------------------------------------------------------
* startup.sp  Bias start-up on a 10 us supply ramp
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------- supply ramp
Vramp  src   0     pwl(0 0 1u 0 11u {vdd} 40u {vdd})
Rsrc   src   vdd   10
Cdec   vdd   0     100p
Vgnd   vss   0     0

* ---------------------------------------------------------------- common mode from the ramped supply
Rtop   vdd   cm    {100k*(vdd - 0.8)/0.8}
Rbot   cm    0     100k
Rcmf   cm    inp   20k
Ccmf   inp   0     20p
Rvtp   cm    vtp   20k
Rvtn   cm    vtn   20k

* ---------------------------------------------------------------- bias and its loads
X1     vdd vss ibamp ibtrim bias
Vpamp  ibamp  ibamp_load  0
Vptrim ibtrim ibtrim_load 0
X2     vdd vss inp out out foldp foldn ibamp_load ibtrim_load opamp
X3     vdd vss vtp vtn foldp foldn ibamp_load trimdac
Cl     out   0     2p

.control
set num_threads=1
save i(vpamp) i(vptrim) v(vdd)
tran 20n 40u
meas tran amp_final   avg i(vpamp)  from=38u to=40u
meas tran trim_final  avg i(vptrim) from=38u to=40u
let amp_error  = abs(i(vpamp)/amp_final - 1)
let trim_error = abs(i(vptrim)/trim_final - 1)
meas tran amp_last  when amp_error=0.02  cross=last
meas tran trim_last when trim_error=0.02 cross=last
let settle_us = (amp_last - 11u)*1e6
if trim_last > amp_last
  let settle_us = (trim_last - 11u)*1e6
end
if settle_us < 0
  let settle_us = 0
end
* error left at the end of the ramp, the margin that a settle_us of 0 hides
meas tran amp_ramp_end  find amp_error  at=11u
meas tran trim_ramp_end find trim_error at=11u
let ramp_end_error_pct = 100*amp_ramp_end
if trim_ramp_end > amp_ramp_end
  let ramp_end_error_pct = 100*trim_ramp_end
end
let iamp_ua  = amp_final*1e6
let itrim_ua = trim_final*1e6
echo settle_us = $&settle_us
echo ramp_end_error_pct = $&ramp_end_error_pct
echo iamp_ua = $&iamp_ua
echo itrim_ua = $&itrim_ua
.endc
.end
