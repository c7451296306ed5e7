* Integration of the chain, offset, loop detector-gain and run-length transients,
* each with a 20 ps step in its .tran line. The trapezoidal rule does not damp the
* 2 GHz signals as gear does at 22 points a carrier period: against gear at 5 ps at
* tt it reads the eye 1 % low, vctrl at lock 7 mV low and the same lock time, as
* close as gear at 10 ps came, for half the time points (note: the chain's
* transient cost twice what CI could carry). Every other bench keeps gear.
.options klu method=trap
