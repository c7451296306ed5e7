# Gilbert layout: outputs shorted to vss through a load capacitor

The first extraction of the drawn Gilbert cell failed LVS with outp and outn both on the substrate net. Each load capacitor's top plate (the output) was brought out in met4 across the capacitor's own edge towards the load resistor. The kit's MIM generator draws a met4 strip, joined to the bottom plate by via3, along one side of the cell, and on that side the bottom plate is vss. The strap crossed the strip and joined the output to vss.

The load capacitors are now placed so that the strip faces the substrate ring: the one on cell a's side is flipped and the one on cell b's side is not, so the two still mirror each other. The top plate leaves from the other side. The coupling capacitors keep their strips towards the core, where only their own bottom-plate wiring runs, and their top plates leave upwards and round the outside.
