# Steering logic joined the timer's node

The first steered OTA (see the note on the steered acquisition) named the output of its window NOR `inside`, which is also the timer's node between the two pfets that charge it only inside the near window. The NOR drove that node to vdd whenever the window was entered, so the timer jumped to vdd at once and the OTA handed over to its 6 uA step the moment the average first came inside. On the chain at tt with L at -10 % the hand-over came at 0.66 us with the detector average still sweeping through the window, and four of eight runs never locked (2.82 us).

The NOR output was renamed `centred`. A subcircuit's node names are one flat space, so a new gate in the OTA gets names that the file does not use yet (`grep -w` on each before it goes in).
