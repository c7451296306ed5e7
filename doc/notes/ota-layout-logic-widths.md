# OTA layout: two wake inverter pfets drawn at half width

Once the short at the wake capacitor was gone, LVS still failed on XM513 and XM515, the pfets of the two wake inverters. The schematic has W=0.84 and the row table had them at 0.42, the width of the hold pull-ups XM510 and XM511 listed just above. The table now gives both 0.84 and LVS matches every device.
