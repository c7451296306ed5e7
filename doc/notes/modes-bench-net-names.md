# Bench nets named like the new ports

The chain decks named the control of their start switch `hold`, and the loop's OTA deck named the node behind its 1 MH inductor `hold`. Once daufsk had a hold port, both nets landed on it. In the loop deck the hold input sat at the lock level (0.91 V), the switch to the filter capacitor was open, and the OTA's response to vctrl read -130 dB, so the loop bench found no crossover. In the chain decks that start from VDD, hold would have been high through the supply ramp.

The start switch's control is now `start` and the loop deck's node `anchor`. Every bench drives en and hold from a kit standard cell, a tie cell for the static levels.
