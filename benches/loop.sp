loop phase margin of the residue amplifier
* ============================================================================
* loop.sp  loop gain between out and vfb in S, F and A
* ============================================================================
*
* A voltage and a current injection at the break between out and vfb give the
* loop gain with both sides loaded:  T = (Tv Ti - 1) / (Tv + Ti + 2).
* The switch controls are held static for each configuration.  In F and A the
* summing node has no DC path, so a 10 GOhm resistor from vfb holds its
* operating point; it is an open circuit above a few hundred Hz.

.include $ROOT/cells/mdac_core.sp

* ---------------------------------------------------------------- supply and references
Vsup  sup   0     {vdd}
Rsup  sup   vdd   1
Vrh   rh    0     1.3
Rrh   rh    vrefh 100
Crh   vrefh 0     100p
Vcmr  cm    0     0.8
Rcmr  cm    vcm   100
Ccmr  vcm   0     100p
Vrl   rl    0     0.3
Rrl   rl    vrefl 100
Crl   vrefl 0     100p
Vin   ins   0     0.8
Rin   ins   vin   100
Cin   vin   0     10p
Vtrim tz    0     0
Rtrim tz    tlow  1k

* ---------------------------------------------------------------- blocks
Xbias  vdd 0 ib_amp ib_trim bias
Xlad   vdd 0 vrefh vrefl vcm tlow tlow tlow tlow tlow th_hi th_lo vtp vtn vcmf ladder
Xcore  vdd 0 vin vcm vcmf out vfb c1b c2b vtp vtn ib_amp ib_trim
+ az az_b smp smp_b fbk fbk_b c1o c1o_b c1v c1v_b c1x c1x_b
+ c2o c2o_b c2v c2v_b c2x c2x_b mdac_core
Xsdac  vdd 0 vrefh vcm vrefl lvl0 lvl1 lvl0 lvl1 pa pa_b pb pb_b c1b c2b subdac
Xcmphi vdd 0 vfb th_hi stb qh qhb comparator
Xcmplo vdd 0 th_lo vfb stb ql qlb comparator
Cwfb   vfb 0 60f
Vstb   stb  0 0
Vlvl0  lvl0 0 0
Vlvl1  lvl1 0 {vdd}

* ---------------------------------------------------------------- operating-point hold
Rhold  vfb xcore.x 10g

* ---------------------------------------------------------------- probe
Vprobe vfb out dc 0 ac 0
Iprobe 0   vfb dc 0 ac 0

* ---------------------------------------------------------------- switch controls
.param caz=1 csmp=1 cfbk=0 cc1o=0 cc1v=0 cc1x=1 cc2o=0 cc2v=0 cc2x=0 cpa=0 cpb=0
Vaz   az    0 {vdd*caz}
Vazb  az_b  0 {vdd*(1-caz)}
Vsmp  smp   0 {vdd*csmp}
Vsmpb smp_b 0 {vdd*(1-csmp)}
Vfbk  fbk   0 {vdd*cfbk}
Vfbkb fbk_b 0 {vdd*(1-cfbk)}
Vc1o  c1o   0 {vdd*cc1o}
Vc1ob c1o_b 0 {vdd*(1-cc1o)}
Vc1v  c1v   0 {vdd*cc1v}
Vc1vb c1v_b 0 {vdd*(1-cc1v)}
Vc1x  c1x   0 {vdd*cc1x}
Vc1xb c1x_b 0 {vdd*(1-cc1x)}
Vc2o  c2o   0 {vdd*cc2o}
Vc2ob c2o_b 0 {vdd*(1-cc2o)}
Vc2v  c2v   0 {vdd*cc2v}
Vc2vb c2v_b 0 {vdd*(1-cc2v)}
Vc2x  c2x   0 {vdd*cc2x}
Vc2xb c2x_b 0 {vdd*(1-cc2x)}
Vpa   pa    0 {vdd*cpa}
Vpab  pa_b  0 {vdd*(1-cpa)}
Vpb   pb    0 {vdd*cpb}
Vpbb  pb_b  0 {vdd*(1-cpb)}

.control
set num_threads=1
set names = ( sample flip amplify )
set worst = 1000
foreach index 1 2 3

  * ------------------------------------------------------------ switch states
  if $index = 1
    alterparam caz=1
    alterparam csmp=1
    alterparam cfbk=0
    alterparam cc1o=0
    alterparam cc1x=1
    alterparam cc2o=0
    alterparam cc2v=0
    alterparam cpa=0
  end
  if $index = 2
    alterparam caz=0
    alterparam csmp=0
    alterparam cfbk=1
    alterparam cc1o=1
    alterparam cc1x=1
    alterparam cc2o=1
    alterparam cc2v=1
    alterparam cpa=0
  end
  if $index = 3
    alterparam caz=0
    alterparam csmp=0
    alterparam cfbk=1
    alterparam cc1o=0
    alterparam cc1x=1
    alterparam cc2o=1
    alterparam cc2v=1
    alterparam cpa=1
  end
  reset

  * ------------------------------------------------------------ voltage injection
  alter vprobe acmag=1
  alter iprobe acmag=0
  ac dec 40 10 1g
  let tv = -v(out)/v(vfb)
  set voltage_plot = $curplot

  * ------------------------------------------------------------ current injection
  * The second AC run opens a new plot, so the voltage ratio is read back
  * from the first by its plot name.
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 40 10 1g
  let iv = i(vprobe)
  let ti = iv/(1-iv)
  let tv = {$voltage_plot}.tv

  * ------------------------------------------------------------ margin
  let loopgain = (tv*ti - 1)/(tv + ti + 2)
  let magnitude = mag(loopgain)
  let phase = 180/pi*cph(loopgain)
  meas ac unity_hz when magnitude=1 fall=1
  meas ac unity_phase_deg find phase at=unity_hz
  let margin = 180 + unity_phase_deg
  let crossing = unity_hz/1e6
  echo "pm_$names[$index]_deg = $&margin"
  echo "ugf_$names[$index]_mhz = $&crossing"
  if margin < $worst
    set worst = "$&margin"
  end
end
echo "phase_margin_deg = $worst"
.endc
.end
