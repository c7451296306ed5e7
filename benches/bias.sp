* bias references
.include ../spice/bias.spice
vdd vdd 0 {vdd}
ib vdd ibr 50u
rb ibr ib 50
xb vdd 0 ib en nbias vcm1 vcmi vbl vcas bias
* en high and hold low from a kit tie cell
xmodes 0 0 vdd vdd en hold sky130_fd_sc_hd__conb_1
.control
op
echo "vnbias = $&v(nbias)"
echo "vcmi = $&v(vcmi)"
echo "vbl = $&v(vbl)"
echo "vcm1 = $&v(vcm1)"
echo "idd = $&i(vdd)"
.endc
.end
