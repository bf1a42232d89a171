loop phase margin of the residue amplifier
* ============================================================================
* loop.sp  loop gain between out and vfb in S, F and A at three trim codes
* ============================================================================
*
* A voltage and a current injection at the break between out and vfb give the
* loop gain with both sides loaded:  T = (Tv Ti - 1) / (Tv + Ti + 2).
* The switch controls are held static for each configuration.  In F and A the
* summing node has no DC path, so a 100 MOhm resistor from vfb holds its
* operating point against the junction leakage of the switches on it at
* 125 C; it is an open circuit above a few kHz.
* Each configuration runs at the centre trim code (0) and at both end codes
* (+15 and -16), where the input pair carries 97 mV of imbalance.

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

* ---------------------------------------------------------------- trim pins
.param ct0=0 ct1=0 ct2=0 ct3=0 ct4=0
Vt0   ts0   0     {vdd*ct0}
Rt0   ts0   t0    1k
Vt1   ts1   0     {vdd*ct1}
Rt1   ts1   t1    1k
Vt2   ts2   0     {vdd*ct2}
Rt2   ts2   t2    1k
Vt3   ts3   0     {vdd*ct3}
Rt3   ts3   t3    1k
Vt4   ts4   0     {vdd*ct4}
Rt4   ts4   t4    1k

* ---------------------------------------------------------------- blocks
Xbias  vdd 0 ib_amp ib_trim bias
Xlad   vdd 0 vrefh vrefl vcm t0 t1 t2 t3 t4 th_hi th_lo vtp vtn vcmf ladder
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
Rhold  vfb xcore.x 100meg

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
set codes = ( centre p15 m16 )
set worst = 1000
let crossing_amplify = vector(3)
let fold_worst = 1000
foreach code 1 2 3

  * ------------------------------------------------------------ trim code
  * two's complement on t4..t0: 0 is 00000, +15 is 01111, -16 is 10000
  if $code = 1
    alterparam ct0=0
    alterparam ct1=0
    alterparam ct2=0
    alterparam ct3=0
    alterparam ct4=0
  end
  if $code = 2
    alterparam ct0=1
    alterparam ct1=1
    alterparam ct2=1
    alterparam ct3=1
    alterparam ct4=0
  end
  if $code = 3
    alterparam ct0=0
    alterparam ct1=0
    alterparam ct2=0
    alterparam ct3=0
    alterparam ct4=1
  end

  foreach index 1 2 3

    * ---------------------------------------------------------- switch states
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

    * ---------------------------------------------------------- voltage injection
    alter vprobe acmag=1
    alter iprobe acmag=0
    ac dec 40 10 1g
    let tv = -v(out)/v(vfb)
    set voltage_plot = $curplot

    * ---------------------------------------------------------- current injection
    * The second AC run opens a new plot, so the voltage ratio is read back
    * from the first by its plot name.
    alter vprobe acmag=0
    alter iprobe acmag=1
    ac dec 40 10 1g
    let iv = i(vprobe)
    let ti = iv/(1-iv)
    let tv = {$voltage_plot}.tv

    * ---------------------------------------------------------- margin
    let loopgain = (tv*ti - 1)/(tv + ti + 2)
    let magnitude = mag(loopgain)
    let phase = 180/pi*cph(loopgain)
    meas ac unity_hz when magnitude=1 fall=1
    meas ac unity_phase_deg find phase at=unity_hz
    let margin = 180 + unity_phase_deg
    let crossing = unity_hz/1e6
    echo "pm_$names[$index]_$codes[$code]_deg = $&margin"
    echo "ugf_$names[$index]_$codes[$code]_mhz = $&crossing"
    if margin < $worst
      set worst = "$&margin"
    end
  end

  * ------------------------------------------------------------ folding headroom
  * Operating point in the amplify configuration. The smaller folding source
  * is compared with the input tail plus the larger side of the auxiliary pair.
  let index = $code - 1
  let crossing_amplify[index] = crossing
  op
  let fold_p = @m.xcore.xamp.xmfp.msky130_fd_pr__pfet_01v8[id]
  let fold_n = @m.xcore.xamp.xmfn.msky130_fd_pr__pfet_01v8[id]
  let tail = 0
  let aux_p = 0
  let aux_n = 0
  let tail = tail + @m.xcore.xamp.xmip1.msky130_fd_pr__nfet_01v8_lvt[id]
  let tail = tail + @m.xcore.xamp.xmin1.msky130_fd_pr__nfet_01v8_lvt[id]
  let tail = tail + @m.xcore.xamp.xmip2.msky130_fd_pr__nfet_01v8_lvt[id]
  let tail = tail + @m.xcore.xamp.xmin2.msky130_fd_pr__nfet_01v8_lvt[id]
  let tail = tail + @m.xcore.xamp.xmip3.msky130_fd_pr__nfet_01v8_lvt[id]
  let tail = tail + @m.xcore.xamp.xmin3.msky130_fd_pr__nfet_01v8_lvt[id]
  let tail = tail + @m.xcore.xamp.xmip4.msky130_fd_pr__nfet_01v8_lvt[id]
  let tail = tail + @m.xcore.xamp.xmin4.msky130_fd_pr__nfet_01v8_lvt[id]
  let aux_p = aux_p + @m.xcore.xtrim.xmap1.msky130_fd_pr__nfet_01v8_lvt[id]
  let aux_p = aux_p + @m.xcore.xtrim.xmap2.msky130_fd_pr__nfet_01v8_lvt[id]
  let aux_p = aux_p + @m.xcore.xtrim.xmap3.msky130_fd_pr__nfet_01v8_lvt[id]
  let aux_p = aux_p + @m.xcore.xtrim.xmap4.msky130_fd_pr__nfet_01v8_lvt[id]
  let aux_n = aux_n + @m.xcore.xtrim.xman1.msky130_fd_pr__nfet_01v8_lvt[id]
  let aux_n = aux_n + @m.xcore.xtrim.xman2.msky130_fd_pr__nfet_01v8_lvt[id]
  let aux_n = aux_n + @m.xcore.xtrim.xman3.msky130_fd_pr__nfet_01v8_lvt[id]
  let aux_n = aux_n + @m.xcore.xtrim.xman4.msky130_fd_pr__nfet_01v8_lvt[id]
  let fold = fold_p
  if fold_n < fold_p
    let fold = fold_n
  end
  let aux_high = aux_p
  if aux_n > aux_p
    let aux_high = aux_n
  end
  let ratio = fold/(tail + aux_high)
  let tail_ua = tail*1e6
  let fold_ua = fold*1e6
  let aux_high_ua = aux_high*1e6
  echo "tail_$codes[$code]_ua = $&tail_ua"
  echo "fold_$codes[$code]_ua = $&fold_ua"
  echo "aux_high_$codes[$code]_ua = $&aux_high_ua"
  echo "fold_ratio_$codes[$code] = $&ratio"
  if $code > 1
    if ratio < fold_worst
      let fold_worst = ratio
    end
  end
end

* ---------------------------------------------------------------- figures
let gm_ratio = crossing_amplify[1]/crossing_amplify[0]
if crossing_amplify[2]/crossing_amplify[0] < gm_ratio
  let gm_ratio = crossing_amplify[2]/crossing_amplify[0]
end
echo "gm_ratio = $&gm_ratio"
echo "fold_ratio = $&fold_worst"
echo "phase_margin_deg = $worst"
.endc
.end
