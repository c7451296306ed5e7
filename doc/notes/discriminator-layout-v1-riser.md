# Discriminator layout: V1 riser drawn over the capacitor

The V1 riser was painted from a two-number list spread into the rectangle's corners, so its x range landed in the y arguments. Instead of a 2 um strip above the capacitor it became a met3 sheet 22 um wide over the whole of C1 and up to the top edge, 0.2 um from the V2 landing. Magic's full rules flagged met3.2 and met3.3d 40 and 26 times there, and the extraction showed 2.5 fF between each V1 and V2 beside C1. We moved the landing first, which hid the errors, and found the sheet in the first picture of the block. The riser is now drawn from named edges, V1 to V2 is 0.27 fF, and V1 carries 11.8 fF to vss instead of 12.7.
