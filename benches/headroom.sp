gerstrip DC headroom of loads, tails and sinks
.include cells/gerstrip_channel.spice

* supply and references
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Ithr vdd ithr 4.8u
Vhigh high 0 {vdd}
Rt3 high t3 1k
Rt2 high t2 1k
Rt1 high t1 1k
Rt0 high t0 1k
Rcal cal 0 50
Cdet in 0 18p

X1 in cal out t3 t2 t1 t0 iref ithr vdd 0 gerstrip_channel
Cl out 0 20f


.control
set num_threads=1
* trim code 15 draws the most current through the threshold sinks
op
let least = 10
set n = sky130_fd_pr__nfet_01v8
set nl = sky130_fd_pr__nfet_01v8_lvt
set p = sky130_fd_pr__pfet_01v8
set pl = sky130_fd_pr__pfet_01v8_lvt

* amplifiers, discriminator tail, threshold sinks
set devices = ( xpre.xm1.m$nl xpre.xmc.m$nl xpre.xml.m$p xpre.xmi.m$pl xpre.xms.m$n )
set devices = ( $devices xint1.xm1.m$nl xint1.xmc.m$nl xint1.xml.m$p xint1.xmi.m$pl xint1.xms.m$n )
set devices = ( $devices xint2.xm1.m$nl xint2.xmc.m$nl xint2.xml.m$p xint2.xmi.m$pl xint2.xms.m$n )
set devices = ( $devices xdisc.xmtail1.m$p xdisc.xmtail2.m$p xbias.xn7.m$n xbias.xn8.m$n )
set devices = ( $devices xdac.xunit14.xmsink.m$n xdac.xunit14.xmcascode.m$n )

* bias cell sinks and sources
set devices = ( $devices xbias.xn1.m$n xbias.xn2.m$n xbias.xn11.m$n xbias.xp3.m$p xbias.xp5.m$p )
set devices = ( $devices xbias.xp6.m$p xbias.xpv.m$p xbias.xpf.m$p xbias.xms.m$n )

* baseline holder correction
set devices = ( $devices xbl.xmn.m$n xbl.xmp.m$pl xbl.xnr.m$n )

foreach device $devices
  * A name that does not resolve leaves the margin at -1 V, so the row fails rather than skipping it.
  let margin = -1
  let margin = abs(@m.x1.{$device}[vds]) - abs(@m.x1.{$device}[vdsat])
  let margin_mv = margin*1000
  echo "# $device $&margin_mv mV"
  if margin < least
    let least = margin
  end
end
let headroom_mv = least*1000
echo "headroom_mv = $&headroom_mv"
.endc
.end
