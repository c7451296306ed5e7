* bias references
.include ../spice/bias.spice
vdd vdd 0 {vdd}
ib vdd ibr 50u
rb ibr ib 50
xb vdd 0 ib nbias vcm1 vcmi vbl bias
.control
op
echo "vnbias = $&v(nbias)"
echo "vcmi = $&v(vcmi)"
echo "vbl = $&v(vbl)"
echo "vcm1 = $&v(vcm1)"
echo "idd = $&i(vdd)"
.endc
.end
