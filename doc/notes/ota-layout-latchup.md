# OTA layout: devices too far from their taps

Every row of the OTA stands on its own supply rail, a p tap under the nfet rows and an n tap under the pfet rows, with the row's source and drain tracks between the rail and the devices. In the comparator row and the comparator loads row those channels hold 15 and 16 tracks, about 13 um, and Magic's full rules flagged 114 areas under LU.2 (n diffusion more than 15 um from a p tap) and 81 under LU.3 (p diffusion more than 15 um from an n tap). Once those two rows had taps, the long logic rows failed in the same way, 62 and 53 areas, and the mirror XM4 once more.

Each row now also carries taps in the row itself, 1.1 by 2 um, tied down to the rail on a metal 1 strip through the channel like a source. There is one before each comparator and one after the last, one before each group of comparator loads and one after the last, and six along each logic row, one of them just right of the mirror pair. Magic's full rules then pass.
