* discriminator: centre frequency against vctrl, and the lock point
.include ../spice/bias.spice
.include ../spice/discriminator.spice
.include ../spice/limiter.spice

.param lerr=0
.include varactor_sweep.inc
