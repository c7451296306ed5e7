# Bias tracks too thin for two via1 cuts

The first drawn bias block drew signal tracks 0.3 um high at a 0.55 um pitch, as in the gate channels. Every source or drain rise and every resistor head lands with two via1 cuts, whose metal 2 is 0.64 um high, so where such a rise landed on a 0.3 um track its pad reached within 0.06 to 0.08 um of the next track. Magic's full DRC reported met2.2 (metal 2 spacing under 0.14 um) at 60 places in the nfet row's channel, the resistor channel and the channel above the resistors.

Every track that a rise or a head lands on is now 0.64 um high at a 0.9 um pitch, whether or not its net carries current, and only the gate channels keep 0.3 um tracks. The block grew 2.6 um taller.
