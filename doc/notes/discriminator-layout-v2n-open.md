# Discriminator layout: V2n gates left open

The first extraction of the drawn discriminator had the gate of the V2n varactor half on a net of its own (m1_7464_2983#) instead of v2n. The two V2 tracks ran at different heights, V2p upper and V2n lower, but the landing pads under the C1 top plates were drawn as mirror images at the upper track's height. On the right the V2n track ended short of its landing, so the top plate and port reached nothing but the resistor. The V2 tracks now meet their landings at the same height on both sides, and LVS matches.
