# Gilbert layout: stacked coupling capacitors too close

The two coupling capacitors on each side of the drawn Gilbert cell are stacked one above the other. With the cells 1.0 um apart, Magic flagged capm.11 six times: met3 that does not belong to a capacitor must stay 1.34 um from its MIM, and each capacitor's bottom plate is such met3 for its neighbour, because the generator's plate reaches 0.2 um beyond the MIM. The gap is now 1.2 um, which puts 1.4 um between one MIM and the other's plate.

The same rule sets where the top-plate wiring may drop from met4 to the met2 tracks. Each via3 and via2 landing sits at least 1.35 um from the nearest MIM, so the top band of loads starts above the rf tracks rather than beside them.
