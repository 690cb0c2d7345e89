gerstrip first integrator loop gain, driven by the preamplifier and loaded by the second integrator, Tian probe at fb
.include benches/probe.spice
.include cells/gerstrip_preamp.spice
.include cells/gerstrip_integrator2.spice
.include cells/gerstrip_baseline.spice
.include cells/gerstrip_discriminator.spice
.include cells/gerstrip_trimdac.spice
.include cells/gerstrip_bias.spice

* supply and references
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Ithr vdd ithr 4.8u
Vhigh high 0 {vdd}
Rt3 high t3 1k
Rt2 t2 0 1k
Rt1 t1 0 1k
Rt0 t0 0 1k
Rcal cal 0 50

* sensor: 4 pF to backplane, 7 pF to each neighbour at AC ground
Cback in 0 4p
Cleft in 0 7p
Cright in 0 7p

* channel from its blocks, the first integrator loop opened by the probe
Xbias ithr cal in ith vbp vpi vcas iref vbnt vbnc vbl vth vdd 0 gerstrip_bias
Xpre in pre pre vbp vpi vcas iref vdd 0 gerstrip_preamp
Xint1 pre sh1 sh1_fb hold vbp vpi vcas iref vdd 0 gerstrip_integrator1
Xint2 sh1 sh2 sh2 vbp vpi vcas iref vdd 0 gerstrip_integrator2
Xbl sh2 vbl hold vbp iref vdd 0 gerstrip_baseline
Xdac t3 t2 t1 t0 ith vbnt vbnc vdd 0 gerstrip_trimdac
Xdisc sh2 vth ith out vbp iref vdd 0 gerstrip_discriminator
Cl out 0 20f
Xp_int1 sh1 sh1_fb tian_probe

* estimated wire loads of the blocks still schematic
Cw_in in 0 30f
Cw_sh2 sh2 0 30f
Cw_vbl vbl 0 40f
Cw_ith ith 0 20f
Cw_out out 0 10f


.control
set num_threads=1
op

* Middlebrook double injection: voltage first, then current
alter @v.xp_int1.vprobe[acmag] = 1
alter @i.xp_int1.iprobe[acmag] = 0
ac dec 40 1e3 1e11
let tv = -v(sh1)/v(sh1_fb)
set voltage_plot = $curplot
alter @v.xp_int1.vprobe[acmag] = 0
alter @i.xp_int1.iprobe[acmag] = 1
ac dec 40 1e3 1e11
let ix = i(v.xp_int1.vprobe)
let ti = -ix/(1 + ix)
let t = ({$voltage_plot}.tv*ti - 1)/(2 + {$voltage_plot}.tv + ti)
let tmag = mag(t)
let tph = 180/PI*cph(t)
let fc = 0
meas ac fc when tmag=1 fall=1
if fc = 0
  echo "loop gain never crosses unity"
  quit 1
end
meas ac phc find tph at=fc

* wrap the margin into -180..180 deg
let pm = 180 + phc - 360*floor((180 + phc + 180)/360)
echo "integrator1_pm_deg = $&pm"
let fc_mhz = fc/1e6
echo "# crossover at $&fc_mhz MHz"
.endc
.end
