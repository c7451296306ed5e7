* slicer: delay, levels and pulse width at 200 Mb/s
.include ../spice/bias.spice
.include ../spice/slicer.spice

.param ampmv=80
.param amp={ampmv/1000}
.param cm={vdd-0.35}
.param ripple=0
.param rsource=500

* supplies, the slicer on its own rail
vdd vdd 0 {vdd}
vss vss 0 0
vdds vdds 0 {vdd}
ib vdd ibr 50u
rb ibr ib 50
xb vdd vss ib en nbias vcm1 vcmi vbl vcas bias
* en high and hold low from a kit tie cell
xmodes vss vss vdd vdd en hold sky130_fd_sc_hd__conb_1

* data 001110001010110100 (10 edges) with 100 ps edges, optional double-frequency ripple
vinp inps 0 pwl(0 {cm-amp/2} 10n {cm-amp/2} 10.1n {cm+amp/2} 25n {cm+amp/2}
+ 25.1n {cm-amp/2} 40n {cm-amp/2} 40.1n {cm+amp/2} 45n {cm+amp/2} 45.1n {cm-amp/2}
+ 50n {cm-amp/2} 50.1n {cm+amp/2} 55n {cm+amp/2} 55.1n {cm-amp/2} 60n {cm-amp/2}
+ 60.1n {cm+amp/2} 70n {cm+amp/2} 70.1n {cm-amp/2} 75n {cm-amp/2} 75.1n {cm+amp/2}
+ 80n {cm+amp/2} 80.1n {cm-amp/2})
vinn inns 0 pwl(0 {cm+amp/2} 10n {cm+amp/2} 10.1n {cm-amp/2} 25n {cm-amp/2}
+ 25.1n {cm+amp/2} 40n {cm+amp/2} 40.1n {cm-amp/2} 45n {cm-amp/2} 45.1n {cm+amp/2}
+ 50n {cm+amp/2} 50.1n {cm-amp/2} 55n {cm-amp/2} 55.1n {cm+amp/2} 60n {cm+amp/2}
+ 60.1n {cm-amp/2} 70n {cm-amp/2} 70.1n {cm+amp/2} 75n {cm+amp/2} 75.1n {cm-amp/2}
+ 80n {cm-amp/2} 80.1n {cm+amp/2})
vrp inps inpr sin(0 {ripple/4} 4.032e9)
vrn inns innr sin(0 {-ripple/4} 4.032e9)
rinp inpr inp {rsource}
rinn innr inn {rsource}

xs vdds vss inp inn dout nbias en slicer
xload dout vss vss vdd vdd dout_load sky130_fd_sc_hd__inv_1

.save vdd inps inns dout vdds#branch

.control
foreach a 80 400
  destroy all
  alterparam ampmv = $a
  reset
  tran 5p 90n
  let half = v(vdd)[0]/2
  let vin = v(inps) - v(inns)
  meas tran tplh trig vin val=0 rise=1 targ v(dout) val=$&half rise=1
  meas tran tphl trig vin val=0 fall=1 targ v(dout) val=$&half fall=1
  meas tran width trig v(dout) val=$&half rise=2 targ v(dout) val=$&half fall=2
  meas tran voh find v(dout) at=22.5n
  meas tran vol find v(dout) at=37.5n
  meas tran isup avg vdds#branch from=0 to=90n
  let high = v(dout) gt $&half
  let last = length(high) - 1
  let before = last - 1
  let edges = mean(abs(high[1,$&last] - high[0,$&before])) * $&last
  let delay = 1e9*max(tplh, tphl)
  let dcd = 1e12*(width - 5n)
  let idd = -1e3*isup
  set delay$a = $&delay
  set dcd$a = $&dcd
  set voh$a = $&voh
  set vol$a = $&vol
  set idd$a = $&idd
  set edges$a = $&edges
end

echo "delay_80_ns = $delay80"
echo "delay_400_ns = $delay400"
echo "dcd_80_ps = $dcd80"
echo "dcd_400_ps = $dcd400"
echo "edges_80 = $edges80"
echo "edges_400 = $edges400"
echo "voh_v = $voh80"
echo "vol_v = $vol80"
echo "idd_ma = $idd400"
.endc
.end
