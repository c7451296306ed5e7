# OTA layout: wake node shorted to vctrl at a capacitor landing

The first LVS of the drawn OTA found enslow merged into vctrl. The wake capacitor XC8, the gates of XM512 and XM513 and one end of XR9 all sat on vctrl, and the layout had one net fewer than the schematic.

Each capacitor's top plate reaches its metal 3 bus column on a metal 4 lane, through via3. The script kept the lane heights in the same list as the net's track heights, and it put a via2 with its metal 2 pad at every height in that list. At enslow's column the lane from XC8 sits at 62.0 um, and the pad there (61.835 to 62.165 um) overlapped the vctrl track of the pfet row's channel (61.32 to 61.96 um), which runs under enslow's column on its way to its own.

The lanes' heights are now a list of their own. They set how far a column reaches, and a via2 goes only where a track of the net meets its column. LVS then matched.
