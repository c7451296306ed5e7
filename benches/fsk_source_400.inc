* the chain's packet at 400 Mb/s
.include ../tests/cases/fsk_packet_400.inc
.include fsk_tones.inc
