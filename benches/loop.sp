gerstrip loop gains, Tian probes at each fb and at the baseline holder's input
.include benches/probe.spice
.include cells/gerstrip_channel.spice

* supply and references
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Ithr vdd ithr 2.75u
Vhigh high 0 {vdd}
Rt3 high t3 1k
Rt2 t2 0 1k
Rt1 t1 0 1k
Rt0 t0 0 1k
Rcal cal 0 50

* sensor load, neighbours held at ground
Cdet in 0 18p

* channel built from its blocks, each feedback loop opened by a probe
Xbias iref ithr cal in ith vbp vpi vcas vbn vbnt vbl vth vdd 0 gerstrip_bias
Xpre in pre pre_fb vbp vpi vcas vbn vdd 0 gerstrip_preamp
Xint1 pre sh1 sh1_fb hold vbp vpi vcas vbn vdd 0 gerstrip_integrator1
Xint2 sh1 sh2 sh2_fb vbp vpi vcas vbn vdd 0 gerstrip_integrator2
Xbl sense vbl hold vbp vbn vdd 0 gerstrip_baseline
Xdac t3 t2 t1 t0 ith vbnt vdd 0 gerstrip_trimdac
Xdisc sh2 vth ith out vbp vdd 0 gerstrip_discriminator
Cl out 0 20f
Xp_pre pre pre_fb tian_probe
Xp_int1 sh1 sh1_fb tian_probe
Xp_int2 sh2 sh2_fb tian_probe
Xp_bl sh2 sense tian_probe

* wiring between the blocks, as in the channel
Xwire in pre sh1 sh2 hold vbl ith vth out t3 t2 t1 t0 cal iref ithr vbp vpi vcas vbn vbnt 0
+ gerstrip_wireloads


.control
set num_threads=1
op

* Middlebrook double injection at each probe: voltage first, then current
set probes = ( xp_pre xp_int1 xp_int2 xp_bl xp_pre )
set drivers = ( pre sh1 sh2 sh2 pre )
set loads = ( pre_fb sh1_fb sh2_fb sense pre_fb )
set figures = ( preamp_pm_deg integrator1_pm_deg integrator2_pm_deg baseline_pm_deg preamp_open_pm_deg )
set starts = ( 1e3 1e3 1e3 1 1e3 )
foreach k 1 2 3 4 5
  set probe = $probes[$k]
  set driver = $drivers[$k]
  set load = $loads[$k]
  set figure = $figures[$k]
  set start = $starts[$k]
  * open the input for the last case, an unbonded strip
  if $k = 5
    alter cdet = 1e-15
  end
  alter @v.{$probe}.vprobe[acmag] = 1
  alter @i.{$probe}.iprobe[acmag] = 0
  ac dec 40 $start 1e11
  let tv = -v($driver)/v($load)
  let beta = v(in)/v($load)
  set voltage_plot = $curplot
  alter @v.{$probe}.vprobe[acmag] = 0
  alter @i.{$probe}.iprobe[acmag] = 1
  ac dec 40 $start 1e11
  let ix = i(v.{$probe}.vprobe)
  let ti = -ix/(1 + ix)
  let t = ({$voltage_plot}.tv*ti - 1)/(2 + {$voltage_plot}.tv + ti)
  let tmag = mag(t)
  let tph = 180/PI*cph(t)
  meas ac fc when tmag=1 fall=1
  meas ac phc find tph at=fc
  * wrap the margin into -180..180 deg
  let pm = 180 + phc - 360*floor((180 + phc + 180)/360)
  echo "$figure = $&pm"
  let fc_mhz = fc/1e6
  echo "# $figure crossover at $&fc_mhz MHz"
  if $k = 1
    * Kv and GBW (unity-gain frequency) from the loop gain over the feedback network's own transfer
    let kvec = mag(t/{$voltage_plot}.beta)
    meas ac preamp_kv find kvec at=1e4
    meas ac preamp_unity_hz when kvec=1 fall=last
    let preamp_gbw_ghz = preamp_unity_hz/1e9
    echo "preamp_gbw_ghz = $&preamp_gbw_ghz"
  end
  if $k = 4
    * loop gain of the holder at the bottom of the sweep
    meas ac baseline_dc_gain find tmag at=$start
    let baseline_dc_db = 20*log10(baseline_dc_gain)
    echo "# baseline loop gain $&baseline_dc_db dB at $start Hz"
  end
  alter @i.{$probe}.iprobe[acmag] = 0
end
.endc
.end
