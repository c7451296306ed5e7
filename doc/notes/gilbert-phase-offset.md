# Gilbert cell: zero crossing away from 90 degrees

The first cut was a single Gilbert cell with limiter A's outputs on the upper quad and limiter B's outputs MIM-coupled onto the lower pair. In the gilbert bench at tt it read -62 mV at 90 degrees, and -87 mV once the lower pair was widened to 40 um for tail headroom. That is a shift of about 12 degrees, or roughly 100 MHz of centre error at 0.85 mV/MHz.

The cause is the lower pair's switching delay. When rf changes state, the tail current has to discharge the common-source node of the upper pair that is turning on (lower drain, two upper sources and their gate-source capacitance, about 0.25 V of swing) before it reaches the loads. The upper quad swaps current without moving that node much, so the lower input always reads late. Source impedance and edge rate made no difference. Keep-alive sinks of 50 uA on both common-source nodes did not help either.

The fix is two half-current cells on the same loads, one with lo on top and rf below and one swapped. Each input then sees the delay once, in opposite directions, and the two errors cancel at 90 degrees. The bench now reads under 1 mV at 90 degrees at every corner, with the slicer as load. Each input still presents 34 to 39 fF (small-signal, tt and ss_cold).
