# Timer pull-ups leaked at fast and hot

The acquisition timer used to be pulled up by four pfet_01v8_lvt devices (W=0.84 L=0.35) whose gates were the comparator outputs themselves. A comparator output with its mirror load only rises to 0.16 to 0.2 V below vdd, and at ff, 1.98 V and 85 C (ff_cold at 85 C) the four devices leaked 4.28 uA against the 6.77 uA sink. The OTA testbench with a quiet input then took 1029 ns to reach tracking instead of 300 ns, and 643 ns at ff, 1.62 V and 85 C. In ota_range at that crossing the run of ones after the quiet part fell into acquisition and moved vctrl by 158 mV. About 18 mV more threshold on the pull-ups would have stopped the timer altogether.

Every comparator output now goes through an inverter (`abovenear`, `belownear`, `abovefar`, `belowfar`) before it reaches the timer, so the timer devices see full logic levels. The timer devices are plain pfet_01v8 and nfet_01v8, and the nfets that pull the timer low while tracking (the far and reset paths and the start-up hold) are L=0.5 to keep their leakage small at ff and 85 C. The charge path is a 6 uA pfet mirror of nbias that is switched by the inverted near outputs.

| Corner | Start-up release to tracking, quiet input |
|---|---|
| tt | 291 ns |
| ss_cold | 355 ns |
| ff_cold | 262 ns |
| ff, 1.98 V, 85 C | 262 ns |

The figures are `track_ns` of `signoff sim signoff/daufsk.toml ota_range --corner CORNER` on the schematic, with ff at 85 C run as `--corner ff_cold --at temp=85`. The row `time_to_tracking_hot` holds that crossing to 400 ns.
