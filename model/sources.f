model/discriminator.sv
model/limiter.sv
model/gilbert.sv
model/ota.sv
model/slicer.sv
model/daufsk.sv
