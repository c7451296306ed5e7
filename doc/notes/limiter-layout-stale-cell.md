# Limiter layout script drew over an old cell

DRC errors on the second run of layout/limiter.tcl sat at places that the script no longer drew. `load limiter -force` reads build/layout/limiter.mag when one is there, and the first version of the script had saved one, so every run painted over the previous layout.

The script now deletes everything in the cell right after the load and writes only the GDS, so a run starts from an empty cell whatever is left in build/layout.
