# Gilbert layout: detector swing lost to inner-node wiring

The drawn Gilbert cell keeps its offset at lock, but its full-scale output is 7 to 10 % smaller than the schematic's. The gilbert_drawn testbench drives the cell with limited 2.016 GHz signals through 380 ohm and loads it with the OTA and the slicer:

| Corner | Schematic at 0 / 90 / 180 degrees | Extracted at 0 / 90 / 180 degrees |
|---|---|---|
| tt | 544.8 / 0.66 / -540.4 mV | 490.9 / 0.56 / -485.5 mV |
| ss_cold | 637.9 / 0.95 / -626.0 mV | 576.3 / 0.82 / -565.5 mV |
| ss_hot | 609.8 / 0.64 / -601.8 mV | 545.0 / 0.01 / -535.0 mV |
| ff_cold | 481.5 / -0.46 / -477.9 mV | 446.8 / 0.17 / -438.2 mV |

The extracted figures come from `signoff run signoff/gilbert.toml`, the schematic ones from `signoff sim signoff/gilbert.toml gilbert_drawn --corner CORNER --schematic`.

Most of the loss is on the four common-source nodes of the quads (na1, na2, nb1, nb2). Each carries about 14 fF of wiring after extraction and none in the schematic. About 6 fF of that is the coupling between the source and drain strips that the generator draws in full metal on every finger, roughly 0.17 fF per um of finger width. The rest is the met2 tracks that join the fingers of each ABBA group. The lower pair has to charge this node before its current reaches the loads, which is the same delay that the two-cell arrangement cancels at 90 degrees (see the note on the zero crossing away from 90 degrees), so the offset stays put and only the swing drops.

Hand runs of the tt deck with the extracted netlist edited show where it goes. With every wiring capacitor removed the output at 0 degrees is 536 mV, with only those on the four inner nodes removed it is 528 mV, and with the lower fingers' drain areas set to the schematic's shared drains it is 496 mV. Drawing the lower pairs as two-finger halves with a shared drain would therefore win only about 5 mV, and we kept one finger a device.

The detector slope falls by the same fraction, so the centre error per mV of offset and the loop gain change with it. The chain on the extracted netlist has to show that lock time and the mismatch row keep their margins.
