* Gilbert cell and OTA offset as a centre error, one mismatch sample
.include ../spice/bias.spice
.include ../spice/gilbert.spice
.include ../spice/ota.spice
.include ../spice/slicer.spice
.include ../tests/cases/fsk_packet.inc

.param f1=1.75g
.param f2=2.25g
.param w0={2*3.14159265*2.016g}
.param lhalf=3n
.param rseries={w0*lhalf/10}
.param rparallel={10*w0*lhalf}
.param locm={vdd-0.25}
.param loamp=0.25
.param rsource=300
.param vhold=1.0

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
ibias vddb ibias_src 50u
rbias ibias_src ibias 50
xbias vddb 0 ibias en nbias vcm1 vcmi vbl vcas bias
* en high and hold low from a kit tie cell
xmodes 0 0 vddb vddb en hold sky130_fd_sc_hd__conb_1

* tank centre 20 MHz low, then 20 MHz high. The detector is linear over
* +-20 MHz, so the response at 2.016 GHz is the mean of the two. Each half
* settles for 40 ns, four RF-CF time constants, before its 30 ns average.
vcentre centre 0 pwl(0 1.996 70n 1.996 71n 2.036 140n 2.036)

* 1010 data: the tone in use, and the phase the bench tank gives it
vbit bit 0 pulse(1 0 5n 10p 10p 4.99n 10n)
bfrequency frequency 0 v={f1/1g}+({f2/1g}-{f1/1g})*v(bit)
bsusceptance susceptance 0 v=2*3.14159265*v(frequency)*1g*({lhalf}/({rseries}*{rseries}+(2*3.14159265*v(centre)*1g*{lhalf})**2)-{lhalf}/({rseries}*{rseries}+(2*3.14159265*v(frequency)*1g*{lhalf})**2))
bconductance conductance 0 v=1/{rparallel}+{rseries}/({rseries}*{rseries}+(2*3.14159265*v(frequency)*1g*{lhalf})**2)
bphase phase 0 v=3.14159265/2-atan(v(susceptance)/v(conductance))

* limited drive, rf leading lo by the tank phase
blop lop_source 0 v={locm}+{loamp}*tanh(sin(2*3.14159265*({f1}*time+({f2}-{f1})*1e-9*v(ones)))/0.15)
blon lon_source 0 v={locm}-{loamp}*tanh(sin(2*3.14159265*({f1}*time+({f2}-{f1})*1e-9*v(ones)))/0.15)
brfp rfp_source 0 v={locm}+{loamp}*tanh(sin(2*3.14159265*({f1}*time+({f2}-{f1})*1e-9*v(ones))+v(phase))/0.15)
brfn rfn_source 0 v={locm}-{loamp}*tanh(sin(2*3.14159265*({f1}*time+({f2}-{f1})*1e-9*v(ones))+v(phase))/0.15)
rlop lop_source lop {rsource}
rlon lon_source lon {rsource}
rrfp rfp_source rfp {rsource}
rrfn rfn_source rfn {rsource}

xgilbert vdd 0 lop lon rfp rfn detn detp nbias vbl gilbert
xota vdd 0 detp detn vctrl nbias en hold ota
xslicer vdd 0 detn detp dout nbias en slicer
xload dout 0 0 vdd vdd dout_load sky130_fd_sc_hd__inv_1

* control held near its lock level; the OTA current flows into vhold
vcontrol vctrl 0 {vhold}

.tran 20p 140n
.save v(xota.filterp) v(xota.filtern) i(vcontrol) v(xota.acquire)
.include integration.inc
* With every block drawn, 7 of 40 mismatch samples at ss_cold stopped on a bit edge
* with a timestep too small at a device's body node. A little of the trapezoidal
* rule's own damping (xmu below 0.5) lets every sample through, and reads the
* centre within 0.1 MHz of gear at 5 ps, where plain trapezoidal read 0.25 MHz high.
.options xmu=0.45

.control
run
meas tran plus_low avg v(xota.filterp) from=40n to=70n
meas tran minus_low avg v(xota.filtern) from=40n to=70n
meas tran plus_high avg v(xota.filterp) from=110n to=140n
meas tran minus_high avg v(xota.filtern) from=110n to=140n
meas tran current_low avg i(vcontrol) from=40n to=70n
meas tran current_high avg i(vcontrol) from=110n to=140n
meas tran acquire_max max v(xota.acquire) from=0 to=140n

* slope and offset both at the OTA input
let input_low = plus_low - minus_low
let input_high = plus_high - minus_high
let slope = (input_high - input_low) / 40
let transconductance = (current_high - current_low) / (input_high - input_low)
let offset = (current_low + current_high) / 2 / transconductance
let error = abs(offset / slope)
let slope_mv = slope * 1e3
let offset_mv = offset * 1e3
let gm_us = transconductance * 1e6
echo "slope_mv_per_mhz = $&slope_mv"
echo "offset_mv = $&offset_mv"
echo "ota_gm_us = $&gm_us"
echo "centre_error_mhz = $&error"
.endc
