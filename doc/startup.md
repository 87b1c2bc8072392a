# Start-up after a supply ramp

The follower has no start-up circuit, so it must come up from any supply ramp on its own. Each bench ramps the supply from 0 V to VDD, with the input following VDD/2, and measures the time from the end of the ramp until `out` stays within 5 mV of its final value. The final value is the average of `out` over whole limit cycles in the last 20 us of the run. The 10 us ramp is the `startup` bench of `signoff/follower.toml` that CI runs, and the 1 us and 1 ms ramps are the benches of `signoff/extra/ramps.toml`, which run for 250 us after the ramp.

The figures come from the extracted layout, at slow_cold.

A settle time of 0 means that `out` was inside the band when the ramp ended, because it tracked the ramp.

| ramp | bench | settle time after the ramp (us) | row |
|---|---|---|---|
| 1 us | `startup_1us` | 14.64 | met |
| 10 us | `startup` | 13.74 | met |
| 1 ms | `startup_1ms` | 0 | met |

## Run

The run finished at 2026-12-24 14:20 UTC. `make startup-ramps` makes a new run and writes this file again. The command was:

```
signoff sim signoff/extra/ramps.toml startup_1us startup startup_1ms --corner slow_cold -j 3 --out build/signoff/startup_ramps
```
