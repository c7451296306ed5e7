# CI over 30 minutes with the model

The first clean-clone `.ci/run` with the model (revision cd85dc6) took 32.6 minutes and 151.5 CPU-minutes, against 22.1 and 113.1 before. The model bench ran its block benches one after the other (5.75 minutes, 2.3 of them ota_range) and then its transistor chain (4.7 minutes), 12 minutes on one thread that started 13 minutes into the run. The planted fault on the model's ripple reran the block benches again and was the longest of the three faults.

The block benches of every model bench now run as child processes beside each other, each on one ngspice thread. The discriminator runs first, since its lock point sets the noise and OTA decks, and the model bench starts its transistor chain before them all. The parameter file is the same as before, and so are the figures. The `model` bench takes 7.3 minutes of wall time and `model_run` 3.9 minutes, against 12 and about 6.

The clean-clone run at 674a6a4 then took 29.97 minutes and 164.3 CPU-minutes. The wall time is back within 30 minutes, but the CPU rose by 12.8 minutes, because runs that share the cores slow each other down. Our aim of 150 CPU-minutes is missed and stays in `signoff/pending`. What the model costs on its own is about 30 CPU-minutes: the model bench (14.7), `model_run` at tt (6.7), the fault's rerun of it (6.7) and the model's self-checks (1.6).
