power supply power over whole conversions
* ============================================================================
* power.sp  supply power at 100 kS/s
* ============================================================================
*
* Two whole conversions after reset, input at Vcm + 0.1 V.  Reference
* currents are printed apart; they are not supply power.

.model alfric_seq_cosim d_cosim simulation="$ROOT/build/cosim/alfric_cosim.so" delay=0.5n
.include $ROOT/benches/tb_alfric.spi
.param vinput=0.9
.save v(valid) v(sup) i(vsup) i(vrh) i(vcm) i(vrl)

.control
set num_threads=1
alter vin dc=0.9
tran 10n 22.6u 0 5n
meas tran isup avg i(vsup) from=2.5u to=22.5u
meas tran irh  avg i(vrh)  from=2.5u to=22.5u
meas tran icm  avg i(vcm)  from=2.5u to=22.5u
meas tran irl  avg i(vrl)  from=2.5u to=22.5u
meas tran vsupply avg v(sup) from=2.5u to=22.5u
let supply = -isup*vsupply*1e3
let vrefh_ua = -irh*1e6
let vcm_ua = -icm*1e6
let vrefl_ua = -irl*1e6
echo "supply_mw = $&supply"
echo "vrefh_ua = $&vrefh_ua"
echo "vcm_ua = $&vcm_ua"
echo "vrefl_ua = $&vrefl_ua"
.endc
.end
