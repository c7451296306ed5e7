* bench inductor, 6 nH differential scaled by 1 + lerr, Q of 5 at 2.016 GHz
.param ltank={6n*(1+lerr)}
.param w0={2*3.14159265*2.016g}
ltank lp ltap {ltank}
rseries ltap ln {w0*ltank/10}
rparallel lp ln {10*w0*ltank}
