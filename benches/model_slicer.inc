* slicer: input threshold, inp - inn as in the chain's slicer convention
.param cm={vdd-0.35}

vdd vdd 0 {vdd}
ib vdd ibr 50u
rb ibr ib 50
xb vdd 0 ib en nbias vcm1 vcmi vbl vcas bias
* en high and hold low from a kit tie cell
xmodes 0 0 vdd vdd en hold sky130_fd_sc_hd__conb_1

vcm cm 0 {cm}
vdiff diff 0 0
ep inp cm diff 0 0.5
en cm inn diff 0 0.5
xs vdd 0 inp inn dout nbias en slicer
xload dout 0 0 vdd vdd dout_load sky130_fd_sc_hd__inv_1

.control
op
let half = v(vdd) / 2
set halfv = "$&half"
destroy
dc vdiff -40m 40m 0.02m
meas dc threshold when v(dout)=$halfv cross=1
echo "slicer_offset_v = $&threshold"
.endc
