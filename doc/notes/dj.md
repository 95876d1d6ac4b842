# Supply-induced jitter bench

`bench/dj.tcl` runs as the `dj` bench of `signoff/ilcm.toml`. It puts a 1 mV peak, 20 MHz sine on the ring supply of the whole `ilcm` at 4.0 GHz on schematic transistors and measures the peak-to-peak deviation of the five phases' rising edges, locked to the reference and free-running. The specification's row is "Supply-induced deterministic jitter" (30 ps, stretch 15 ps), read from `dj.pp_ps`.

## Circuit

Each deck holds the top level as the loop bench builds it, `ilcm` from `cells/ilcm.sp` with every route's wire load, 8 fF on each phase, the reference at the pad through 100 ohm with 50 ps edges, and range, band and code from DC sources at the corner's preset for 4.0 GHz (`preset_codes`, about 25 tuning runs of the corner's own ring). The divider is held in reset for the whole run, so it loads tap2 as in the product and never switches. The operating point is held as in the loop bench (`ilcm_holds` and the bias and DAC at their own operating point).

`vring` carries `{vdd}` plus the sine, which starts at a zero crossing. It feeds the ring, bias, DAC and pulse generator. `vdd` feeds the buffers, the reference receiver, the divider and the detector and stays clean.

Two decks run side by side, one ngspice process of one thread each, with `method=trap`, the KLU solver and a largest step of 2 ps. A deck that stops short runs again with the loop bench's ladder (1.5 ps, then 1 ps) and operating point options, and the bench prints the step each deck finished with.

| deck | reference | injection | tone from | quiet window | measured window | stop |
|---|---|---|---|---|---|---|
| `locked` | 4 ns, first edge at 0.5 ns | on | 88.5 ns | 56.5 to 88.5 ns | 112.5 to 212.5 ns | 213 ns |
| `free` | held low | off (`inj_en` low) | 1 ns | none | 6 to 106 ns | 106.5 ns |

The locked deck gives injection 14 reference periods to pull the ring from the preset, then 8 quiet periods, then 6 periods after the tone starts. Injection takes about 0.35 of the phase error each period, so a start half a ring period off comes within 0.2 ps, and 5 % of the tone's start is left when the window opens. The measured window is two periods of the tone and 25 reference periods.

## Measurement

`python3 -m nukilcm.dj locked|free RECORD --vdd V --tone-start T --window START STOP [--quiet START STOP]` reads the `wrdata` record of ph0 to ph4 and `vring` and takes the rising crossings of each phase at vdd/2.

In the locked deck each phase gives the 400 edges from the first at or after the window's start. An interval outside half to one and a half ring periods, or a mean period more than 0.05 % from 250 ps, fails the bench as not locked. The ideal edges are a line of slope 4 ns / 16 with the offset fitted. The injection moves the cycles near its edge by the same amount in every reference period, so the deviation holds a pattern that repeats every 16 cycles. The mean of each of the 16 cycles over the window is that pattern, and the tone, two whole periods in 25 whole reference periods, has no mean in any cycle. `pp_ps` is the peak-to-peak of the deviation less the pattern, the worst phase. The quiet window gets the same treatment for `quiet_pp_ps`, and the bench fails when that exceeds 1 ps, since the ring has then not settled.

In the free deck the ideal edges are a line of fitted slope. The supply sensitivity comes from a least-squares fit of the deviations to the tone. A time deviation of phasor D gives a fractional frequency of phasor -j 2 pi fm D, and its ratio to the supply's own fitted phasor over vdd is the sensitivity. The bench also checks that the ring supply carries the tone's amplitude within 10 % in each measured window and moves by less than a tenth of it in the quiet window.

| figure | meaning |
|---|---|
| `pp_ps` | supply-induced peak-to-peak deviation of the worst phase in lock, the pattern at the reference period left out |
| `quiet_pp_ps` | the same before the tone starts |
| `total_pp_ps` | peak-to-peak deviation of the worst phase in lock with the pattern kept |
| `pattern_pp_ps` | peak-to-peak of the pattern in the quiet window, the worst phase |
| `pp_ph0_ps` to `pp_ph4_ps`, `pp_phase` | each phase's `pp_ps` and the worst phase's index |
| `period_error_max_pct` | largest departure of a phase's mean period from 250 ps over the window |
| `free_pp_ps`, `free_pp_phase` | peak-to-peak deviation from a line of fitted slope, free-running, the worst phase |
| `free_frequency_ghz` | the free ring's mean frequency with the tone on |
| `supply_sensitivity` | d ln f / d ln V of the ring supply at 20 MHz, free-running, positive when the frequency rises with the supply. Its magnitude carries the sign of the in-phase part |
| `supply_phase_deg` | phase of the frequency's modulation against the supply sine |
| `range`, `band`, `code`, `frequency_ghz` | the preset and its frequency in the tuning runs |
| `locked_cpu_min`, `free_cpu_min` | CPU time of each deck over all its attempts, from `/usr/bin/time -v` |

## Results

dj bench, schematic, `signoff sim` at each corner, wire loads at 1, with `outbuf` on the phases before the phase buffers of the spacing notes.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| preset (range, band, code) | | 2, 4, 31 | 3, 3, 26 | 3, 4, 21 |
| `pp_ps` | 30 (stretch 15) | 5.06 | 8.49 | 8.79 |
| `quiet_pp_ps` | | 0.16 | 0.09 | 0.08 |
| `total_pp_ps` | | 13.40 | 18.36 | 19.06 |
| `pattern_pp_ps` | | 9.65 | 12.19 | 12.38 |
| `period_error_max_pct` | 0.05 | 0.0008 | 0.0012 | 0.0007 |
| `free_pp_ps` | | 5.74 | 9.75 | 10.30 |
| `free_frequency_ghz` | | 4.0026 | 4.0066 | 4.0024 |
| `supply_sensitivity` | | -0.222 | +0.364 | -0.429 |
| `supply_phase_deg` | | -140 | -26 | -165 |
| step of the locked deck, ps | | 2 | 2 | 1.5 |

Every phase lies within 4 % of the worst one at each corner. In lock the injection removes little of the tone at 20 MHz, which lies near the injection-locked bandwidth, and the locked figure is 0.88 of the free one at tt, 0.87 at ss and 0.85 at ff. The pattern repeats at the reference period with the supply clean, so it is the reference spur seen in time (the ph3 and ph4 edge after the injection about 8 ps early at tt), which the spur row judges. `total_pp_ps` keeps it for the record.

The ring's sensitivity to its supply at 20 MHz differs from the ring bench's static figure (+0.009 at tt, +0.542 at ss, -0.277 at ff), and its phase lags the supply by 26 to 165 degrees. A path through the bias and DAC filters would give such a lag, but it was not traced.

### Time step

The tt locked deck, run again by hand with ngspice at 1.25 ps steps (200 a ring period) and nothing else changed, gave `pp_ps` 5.00, `quiet_pp_ps` 0.14, `total_pp_ps` 13.61 and `pattern_pp_ps` 9.95, against 5.06, 0.16, 13.40 and 9.65 at 2 ps, at 1.42 times the CPU time. The free deck at 1.25 ps gave `free_pp_ps` 5.72 and `supply_sensitivity` -0.2205 against 5.74 and -0.2215, and ran 0.035 % faster (4.0040 GHz against 4.0026 GHz), which the locked deck does not see.

## CPU

CPU time of each deck from `/usr/bin/time -v`, on a machine shared with other benches, and the bench's whole CPU and wall time from `signoff sim`.

| corner | preset and bias point | `locked` | `free` | bench CPU | wall |
|---|---|---|---|---|---|
| tt | 2.3 min | 14.5 min | 6.8 min | 23.6 min | 15.7 min |
| ss | 2.3 min | 13.5 min | 6.7 min | 22.6 min | 14.9 min |
| ff | 2.5 min | 20.4 min | 7.6 min | 30.4 min | 28.1 min |

The whole `ilcm` costs about 0.27 CPU-minutes a reference period in these decks, against the 0.15 that the architecture's budget of 6 CPU-minutes a corner assumed, and the bench takes about four times that budget. Most of it is device evaluation (3.7 Newton iterations a time point at 2 ps, 93 % of the time in loading the matrix).

## Failures met

**Quiet window not quiet.** The first locked run read 10.4 ps peak to peak at ph4 before the tone started. The injection moves the edge of ph3 and ph4 after each reference edge about 8 ps early, and every phase by about 0.4 ps at mid-period, where the reference falls, in every period. Fix: the pattern that repeats every reference period is taken out of both windows, which leaves the tone whole, and `total_pp_ps` and `pattern_pp_ps` are printed beside.

**Ring still settling in the quiet window.** With the reference's first edge at 1 ns and 10 periods of settling, ph0 started 64 ps from its rest at tt and was still 0.94 ps from it over the quiet window. Fix: 14 periods of settling, which leave 0.16 ps at tt and 0.09 ps at ss.

**Bench over its budget.** The first form took 27.5 CPU-minutes at tt, of which a 55-period locked deck took 15.5 and a free deck with 40 ns of settling 9.8. The free ring's figures move by less than 2 % whether its window starts at 3 or 41 ns, so its window now starts at 6 ns. The KLU solver ran an 8 ns locked deck in 33 s of CPU against 39 s for the default solver, with edges within 1 fs. With fewer quiet periods and a shorter wait after the tone starts, the bench takes about 23 CPU-minutes a corner.

**Locked deck stopped at ff.** With 2 ps steps the ff locked deck stopped with timestep too small at 16.678 ns, 178 ps after a reference edge, naming ref_pad, as the loop bench's decks did at ff (Ring and loop bench, Loop deck stops at ff). The ladder ran it again at 1.5 ps to the end, which took 19.2 CPU-minutes against about 14 at 2 ps. Fix: none in the bench beyond the ladder, and the bench's time-out is 60 minutes.

**Time-out at ff.** In the sign-off runs of `.ci/run` with the 32-fin phase buffers, every bench started at once on 8 cores, the ff corner of this bench took 55 minutes of wall time in one run and passed its 60-minute time-out in the next, as the 2 ps locked deck stopped and ran again at 1.5 ps. Fix: the bench's time-out in the sign-off configuration is 90 minutes. Starting the ff locked deck at 1.5 ps would save the stopped attempt, and was not tried.

## Not run

The doubled wire loads, the crossings of the corners and mismatch were not run. The tone was tried only at 20 MHz and 1 mV.
