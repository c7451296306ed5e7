* the chain's packet at 200 Mb/s
.include ../tests/cases/fsk_packet.inc
.include fsk_tones.inc
