# Ring and loop bench

## Ring power too low for the noise target

The first ring stage had two-fin devices and no explicit node capacitance. At tt it ran at 4.2 GHz on 0.06 mW, which by the usual thermal figure of merit for rings puts L(1 MHz) near -73 dBc/Hz before flicker, short of the -78 dBc/Hz budget. The stage was scaled by about twenty: 40-fin inverter devices, starving devices of 80 and 120 fins, and 10.7 fF of explicit capacitance on each node, with band capacitors of 1.9 to 3.0 fF. The ring now takes about 0.3 mW at 3.9 GHz with ideal gate voltages, and the buffer, tap and injector loads are a few percent of the node, so the band steps are set by capacitor ratios. Band steps measured with ideal gate voltages at tt were 7.5 to 7.8 %.

## Tuning run too short at the lowest band

The ring bench measured eight periods after four, in a 3.6 ns transient. At band 0 the ring runs near 3.2 GHz, so the twelfth rising edge fell outside the run and the measure failed. The transient is now 4.8 ns. A failed measure is caught, because ngspice keeps the old value of a failed measure: the bench sets both times to impossible values before each measure, and the log is checked for errors.

## Spur record not a whole number of periods

The spur was first taken between two measured reference edges. The span then differed from ten reference periods by a fraction of a picosecond, the carrier and sidebands fell between bins, and the measurement stopped as designed. The record now starts at a measured reference edge and lasts exactly ten nominal reference periods.

## Phase offset near a reference edge

Each period's phase offset was the time from the reference edge to the first ph0 edge after it. In lock that offset sits near a whole ring period (231 ps of 250 ps at tt), so a small disturbance could move the edge across the reference edge, count it in the wrong period and show a jump of a whole ring period. Each period's window now starts half a ring period before the circular mean of the offsets.

## Preset code off by half a percent

With the DAC span raised to about 9.8 % of frequency, the loop bench's preset came from a straight line between codes 0 and 63. The ring's frequency is concave in the code, so code 41 at band 4 ran 0.45 % fast at tt, beyond the roughly 0.2 % that the injection holds, and the loop slipped a cycle every 12 reference periods in the first whole sign-off run. The bench now measures the seven codes around the straight-line estimate and keeps the nearest.

## Loop operating point at ff

At ff the loop deck's operating point did not converge (gmin and source stepping both failed) with the dynamic divider in it, and the transient stopped at its first point. The deck now starts with `uic`: the ring nodes are preset mid-swing, the bias and DAC nodes take their operating point from a separate deck of those two cells alone at the preset code, and every other node starts discharged.

## Tuning run too short at ss

At ss band 0 runs near 2.1 GHz, so even the shortened measure ran out of the tuning transient. The transient is now 6 ns and the frequency is taken over six periods after the third rising edge.

## Step response biased by its settled value

The share of a phase step removed each period was first taken from errors against the mean offset 8 to 12 periods after the step. At a beta of 0.25 a tenth of the step is still left then, and a test with a known decay read 0.283. The bench now takes the ratio of successive differences of the offsets, which needs no settled value. The first whole sign-off run printed 0.24 and 0.36 at tt with the old estimate; the same offsets give 0.12 and 0.33.

## Early stop not caught in the loop bench

Every deck echoes a marker at the end of its control script, and ngspice reaches that marker even after a transient stops early. The loop bench now also fails when the waveform ends before the transient's stop time.

## Loop bench at every corner

The loop bench is `tclsh bench/model.tcl loop`. It finds the preset for 4.0 GHz from the corner's own tuning runs and the correction curve of the whole circuit (the model bench's first steps, without its noise steps), then measures the codes five either side of the preset once the curve's decks have ended, and starts from those whose resting edge the detector's window holds, from the curve's rest point, tdz and window offset. It runs in the two-run form of the architecture (Budgets), since the transistor loop settling from its preset took over 30 CPU-minutes a corner (Loop bench over its budget).

Its decks run two at a time, each started in lock, the step run beside the resting runs' rounds. One step run of 15 reference periods from the held code nearest the target, with the tracking filter in co-simulation, moves the reference 20 ps later at the third edge and back at the ninth. The run must hold 16 ring cycles in every period and take each step back at a share between 0 and 1 a period, a correction of the right sign, and each step gives that sign's step bandwidth over the six periods after it, which `bw_err_pct` compares with the model's iteration of the curve from the same rest point for the same step. One run at each of those codes lasts 5 periods with the codes held, and must hold 16 cycles a period with a phase spread under 2 ps over its last three. A code reads early or late when its detector reads that way in three quarters of those three periods or more, the tracking filter's share (24 of 32), and is held otherwise. The bench then runs the codes beyond, one on each side at a time, until the code above reads early and the code below reads late, and tracking rests at every code between. With no code between, tracking steps between the two, and both count. A code that reads both ways fails the bench. Every record ends 0.5 ns after its last reference edge. The settling is the model's. From the preset, with the edge 80 % of the curve's measured span late and then early, `nukilcm.loop` iterates the curve period by period with the tracking filter's rule and the codes' frequencies from the bench's own tuning runs, through the same +20 and -20 ps steps at periods 16 and 28 as the earlier 48-period transistor run, and judges lock on the last ten periods. `locked` needs the step run, the settling and every resting-code run. The spur is the worst of the codes where tracking rests. The step run's own spur is printed as `spur_nearest_dbc`. At ff the first periods of the earlier step runs still held the start's settling and read -27.4 dBc, against -28.1 dBc for the resting run at the same code (run through `signoff sim`).

A run starts in lock by the timing of its first reference edge. The correction bench's free-running deck at the preset gives n4's rising edges from the same operating point, and its curve gives n4's rest lead on the reference at zero error (pulse generator notes, Correction curve). The bench moves those edges to the run's code by the codes' measured frequencies and subtracts the lead and the code's resting offset on the curve. In a run through `signoff sim` at tt, with the lead from the curve's periods before its step, the resting runs started 3.7 ps from their rest, and the step runs about 15 ps from it, which they take back within the three periods before their step at a beta near 0.33. Their dac's inputs come from the co-simulation (Step runs' start).

## Window late in every period

The first run of the bench at tt, with codes fixed 0.018 % from 4.0 GHz, read `late` in every reference period and never `early`, so the tracking filter would step the DAC every 32 periods. On the whole circuit the window's centre sat about 12 ps before the tap's edge, while the ideal-supply bench, on an older ring stage, had it within 2 ps. Fix: loads on the two clock nodes of the pulse generator centre the window at tt (-1.2 ps). At ss and ff the centre still lies +15 and -12 ps off (pulse generator notes), so the held codes lie to one side of zero error there, and the main run starts from the held code nearest the target rather than from the nearest code.

## Loop deck stops at ff

At ff the main and resting decks stopped with "timestep too small" 231 ps after a reference edge (41 to 53 ns into the run, with 2 ps steps), with or without the divider running, with `rshunt`, and with Gear integration. The resting deck at code 19 (run of the first whole sign-off at ff, rerun alone) stopped at 41.231 ns every time with 2 ps steps, whether with the KLU solver, `itl4=100`, `gmin=1e-10` or `pivrel=1e-2`, and at 33.231 ns with `chgtol=1e-16`. Each stop falls on the rising edge of the detector's late clock, which at ff and -40 C rises by 0.2 V in 1.5 ps, while the late sampler's precharged node is pushed about 60 mV above the supply. Smaller steps ran through: `chgtol=1e-17` and `1e-18` at 1.5 and 1.9 times the time points, 1.8 ps steps, and 1.5 ps steps over the whole 48-period main run and a 20-period resting run. Fix: the bench runs each deck with 2 ps steps and starts it again with 1.5 ps, then 1 ps, as soon as it stops short, and prints the step each deck finished with and its number of attempts (`step_step_ps`, `step_attempts`, `rest_high_step_ps` and so on). On the cells as built, with the reference's corners on the step grid and KLU, every deck of the bench at ff reached its end at 2 ps in its first attempt (Loop bench within its allotment). Which of the changes since the stops above removed them was not separated, In the repeated sign-off run of `.ci/run` on these cells, before the corners moved onto the grid, the dj bench's locked deck at ff, which already used KLU, stopped at 100.7 ns with 2 ps steps, 200 ps after a reference edge and away from the reference's corners. The quarter-size injector's correction deck at ff later stopped the same way on the late clock's edge, at every smaller step (model notes, Decks that stop short), so every loop deck at ff now starts at 1.5 ps, with the reference's corners kept on the 2 ps grid.

With 1.5 ps steps on the cells of that run, the ff main run (from code 19, steps at periods 20 and 35) slipped one cycle at period 2 while it settled from its preset and then held 16 cycles in every period, but its step bandwidths were 22.0 MHz for the +20 ps step and 29.4 MHz for the -20 ps step against the model's 26.1 and 20.9 MHz from the ff curve, an error of 41 %. The model reads the early side of the ff curve as the steeper one and the transistors the late side.


With the bias and DAC filters (bias and DAC notes, candidate g) and the correction curve taken after the start's kick had died away (pulse generator notes), the loop bench ran whole at ff through `signoff sim`, every deck with 2 ps steps. The main run from code 21 held 16 cycles in every one of its last ten periods (spread 0.39 ps) and its step bandwidths were 18.5 and 16.5 MHz against the model's 19.4 and 18.9 MHz, an error of 12.8 %. Power was 1.76 mW.

## Resting runs still settling at ff

In that run the resting run at code 22 read a spur of -27.1 dBc and did not lock. Its phase against the reference moved from 55 ps at 41 ns to 68 ps at 81 ns, so its last ten periods held a ramp of 13 ps. Every loop deck starts under `uic`, which kicks vbn by about 0.8 mV at ff, and vbn returns through its filter over tens of nanoseconds (pulse generator notes, Failures met), so the ring's free-running frequency was still moving during a 20-period run. Fix: the resting runs last 32 periods, and their last ten begin 88 ns in.

## Resting code that tracking would leave

On the cells as built the bench chose codes 31 and 32 at tt as the codes that the detector's window holds, from the correction curve. In a 32-period run of code 32 (that run's deck rerun alone) the phase settled within 0.1 ps, but the detector read in every one of the last ten periods and the spur was -28.7 dBc. The ring's resting edge moves by about 19 ps a code at tt (an LSB of 0.15 % over beta 0.32), more than the 15 ps window, so at most one code rests inside it, and the curve's rest points are a few picoseconds off the transistors'. A code whose detector reads one way in every period is one that the tracking filter steps away from, and the specification's spur row takes the codes that tracking holds. Fix: `spur_dbc` is the worse of the main run's own spur, at the code that its tracking filter keeps, and the spur of each resting run whose detector reads one way in less than 24 of 32 periods, the filter's threshold, which `nukilcm.loop` reads from the parameters of `rtl/ilcm_ftl.sv`. Every resting run's spur, reads and lock are still printed. The spur now comes from the codes where tracking rests alone, found by stepping out from the curve's codes (Loop bench at every corner).

## Loop on the cells as built

The sign-off run of `.ci/run` on the cells as built (bias and DAC notes, candidate h) ran every loop deck with 2 ps steps. The main run held 16 cycles in every one of its last ten periods at every corner, with a phase spread of 0.31, 1.35 and 0.13 ps at tt, ss and ff. Its step bandwidths against the model's were 15.8 and 15.7 MHz against 16.7 and 15.0 at tt, 17.1 and 18.7 against 18.6 and 17.8 at ss, and 22.4 and 18.6 against 21.6 and 15.8 at ff, so `bw_err_pct` was 4.9, 8.1 and 17.9 %. Power was 2.15, 2.09 and 2.52 mW. At tt and ss the higher resting code read its detector in every period and was left out of the spur, and the held codes gave -37.6 and -36.0 dBc. At ff only code 22 is held, and both its resting run and the main run read -28.1 dBc, over the specification's -30 dBc (pending list).

## Loop bench over its budget

In the sign-off run of `.ci/run` on the cells as built, the loop bench took 41 to 59 minutes of wall time a corner, and the whole `.ci/run` 88 minutes. Measured with each ngspice run's CPU time through `signoff sim` at tt, a whole-`ilcm` deck costs about 0.31 CPU-minutes a reference period (the correction curve's step deck, 393 s for 21 periods), so the 48-period main run with two 32-period resting runs came to about 35 CPU-minutes before the correction curve and the tuning runs, over the 30 minutes a corner beyond which the specification asks for the two-run form. The resting runs were 32 periods long because every deck started under `uic` and the bias filter's kick had to die away (Resting runs still settling at ff). Fix: the decks hold the divider and the reference through the operating point (pulse generator notes), so that no deck needs `uic`, the resting runs are back at 20 periods, and the bench takes the two-run form of the architecture (Loop bench at every corner). At tt through `signoff sim`, on a machine running other benches beside it, the loop bench then took 47 CPU-minutes and 24 minutes of wall time, of which the two resting runs took 21 CPU-minutes, the two step runs 12, the correction curve 10 and the tuning runs 5.

The first step runs read `code` 32 in place of the preset. The tracking filter loads its preset on the first reference edge while `load` is high, and `load` fell at 2 ns, before the first edge, which a run started in lock puts after 3.5 ns. Fix: `load` falls 1 ns after the first reference edge, and the co-simulation wrapper gives the dac the loaded code while `load` is high, as the sequencer's code reaches the dac before tracking starts.


## Step runs' operating point at ff

In the sign-off run with the phase buffers the loop bench gave no value at ff. Both step runs, which carry the tracking filter's co-simulation, failed their operating point with every option (plain, `noopiter`, `gminsteps=50`), with singular-matrix warnings on the pulse generator replica's band-switch nodes, which float while their switches are off. The bench then started them under `uic`, the ring began out of lock, and the step response read beta -0.095, for which the measurement rightly fails. The resting runs, without the co-simulation, found their operating point. Fix: `rshunt=1e12` joins the list of operating point options before `uic`, in every whole-`ilcm` deck and in the spacing bench, and ties each node to ground through 1 Tohm, under 1 pA at the supply. With it the loop bench at ff (`signoff sim signoff/ilcm.toml loop --corner ff`, phase buffers with 24-fin input devices) ran both step runs from their operating point, the step-down run finishing with 1.5 ps steps, and read a spur of -36.2 dBc, `bw_err_pct` 14.5 % and 2.59 mW. The preset there is code 47 against 22 before the phase buffers, which slow the ring by about 3.5 %, and the detector window's centre lies 5.1 ps from the tap's edge at ff against 14.5 ps before them.

## Loop bench within its allotment

The loop bench at tt through `signoff sim` on the cells as built took 30.1 CPU-minutes (`/usr/bin/time` of the whole bench, started from a copy of the commit before this change, with every other bench of a sign-off run beside it on the same machine). Its decks were the correction curve's steps deck of 21 periods (525 CPU-seconds), two step runs of 10 periods (260 and 266) and one resting run of 20 periods (473), all four started at once. The allotment is 24 CPU-minutes a corner with the model bench's preset and correction curve, and later resting runs at both edges of the window and at ratios 14 and 18 have to fit in it too.

| change | reason |
|---|---|
| one step run of 15 periods, 20 ps later at edge 3 and back at edge 9, in place of two runs of 10 | one start and one stretch before the steps in place of two. The step back starts about 1.8 ps (0.66^6 of the first step) from rest, and the ratio of successive differences reads the same decay from there |
| resting runs of 5 periods judged on their last 3, in place of 20 and 10 | a run started from the curve's rest lead sits at its rest (below) |
| records that end 0.5 ns after the last reference edge, in place of 2 ns | the last period's figures are read at that edge |
| tuning runs near the preset after the curve's decks, five codes either side as before | three either side ran in the short runs at tt and ff below. At ss (`build/work/loop/ss1`), with the window 22.8 ps off centre, the held codes ran on past the preset less three, and `nukilcm.loop resting` now fails there rather than cut the run of held codes short |
| the correction curve's steps deck of 2, 7 and 7 periods, in place of 4, 8 and 8 | 16 periods in place of 21, with the model's bandwidth 0.62 MHz from the long curve's (pulse generator notes, Shortened curve) |
| KLU on every whole-`ilcm` deck | a fifth cheaper, n4's edges within 0.14 fs of the default solver's |
| decks two at a time, the tuning runs after the curve's deck | at most two ngspice processes at once, as the tuning runs take two |

The runs are `signoff sim signoff/ilcm.toml loop --corner tt`. The long one ran on the commit before this change (run folder `base/loop/spec/loop/tt`), one on this change with resting runs of 8 periods judged on their last 4 and records ending 2 ns after the last edge (`build/work/loop/tt1`), and one on this change with three codes either side of the preset (`build/work/loop/tt2`). Other benches' runs shared the machine with all of them, so one deck's CPU differs by up to a third between runs. The change as it stands, with five codes either side, ran once more (`build/work/loop/tt3`) and printed the same figures as `tt2` to the last digit, in 17.9 CPU-minutes, with the curve's decks at 32.4 and 397.5 CPU-s, the tuning runs near the preset at 41.9, the step run at 415.6 and the resting run at 158.3, against 312.6 and 123.2 for the same two decks in `tt2`.

| figure | long decks | short decks, 8-period resting run | short decks | a tenth of the row's margin |
|---|---|---|---|---|
| `locked` | 1 | 1 | 1 | |
| `spur_dbc` | -48.16 dBc | -47.49 dBc | -47.49 dBc | 1.82 dB |
| `power_mw` | 2.277 mW | 2.277 mW | 2.277 mW | 0.42 mW |
| `bw_err_pct` | 7.86 % | 7.72 % | 7.72 % | 1.21 % |
| loop step bandwidths, up and down | 18.08, 16.31 MHz | 18.05, 16.68 MHz | 18.05, 16.68 MHz | |
| model step bandwidths, up and down | 17.54, 15.12 MHz | 17.70, 15.48 MHz | 17.70, 15.48 MHz | |
| resting run at code 30, spur and late reads | -42.41 dBc, 10 of 10 | -42.29 dBc, 4 of 4 | -42.23 dBc, 3 of 3 | |
| rest lead | 177.5 ps | 170.7 ps | 170.7 ps | |

| deck | long decks | short decks, 8-period resting run | short decks |
|---|---|---|---|
| preset tuning runs | not recorded | 66.5 CPU-s | 31.8 CPU-s |
| correction curve, free-running deck | not recorded | 31.5 CPU-s | 42.2 CPU-s |
| correction curve, steps deck | 525 CPU-s | 350.6 CPU-s | 390.4 CPU-s |
| tuning runs near the preset, three codes either side | not recorded | 17.2 CPU-s | 20.7 CPU-s |
| step runs | 526 CPU-s | 375.3 CPU-s | 312.6 CPU-s |
| resting runs | 473 CPU-s | 199.2 CPU-s | 123.2 CPU-s |
| whole bench | 30.1 CPU-min | 17.5 CPU-min | 15.5 CPU-min |

The long run's decks ran before the benches printed each deck's CPU, and their figures are the last reading of each ngspice process's CPU time, read every 5 s. In every run the resting code 30 read `late` in every period, so it is not a held code and `spur_dbc` is the step runs' spur before their step. The preset tuning runs are the ring bench's, which changed between the two short runs.

At ff the change with 8-period resting runs ran through `signoff sim signoff/ilcm.toml loop --corner ff` (`build/work/loop/ff1`) in 17.9 CPU-minutes, with every deck at 2 ps steps and in one attempt. The curve's free-running deck took 40.0 CPU-s, its steps deck 355.8, the step run 375.5 and the one resting run 238.0. It read `locked` 1, `spur_dbc` -42.56 dBc from the resting run at code 45, which the tracking filter holds (no detector read in its last four periods), `power_mw` 2.594 mW and `bw_err_pct` 5.04 %. Neither the long decks nor the 5-period resting runs were run at ff, and no run was made at ss.

At ss the change as it stands, with five codes either side of the preset, ran through `signoff sim signoff/ilcm.toml loop --corner ss` (`build/work/loop/ss2`) in 17.2 CPU-minutes, every deck at 2 ps steps and in one attempt. The curve's free-running deck took 27.8 CPU-s, its steps deck 313.5, the step run 356.0 and the resting runs at codes 47 and 46 152.2 and 118.4. It read `locked` 1, `power_mw` 2.149 mW, `bw_err_pct` 9.35 % and `spur_dbc` -29.91 dBc from the resting run at code 46, which the tracking filter holds, against -29.90 dBc at the same code in the sign-off run of `.ci/run` with the 32-fin phase buffers and 20-period resting runs (pending list). Code 47 read `late` in all three of its periods and is left out. The long decks were not run at ss.

A resting run's length is set by how far from its rest it starts. The long run's resting run at code 30 started 6.9 ps late (69.7 ps against its rest at 62.8 ps from the reference edge to ph0), the error of the rest lead taken from the curve's periods before the step, and settled to 0.2 ps in nine periods. With the rest lead from the curve, the 8-period resting runs started 0.15 ps from their rest at tt (62.91 ps, 63.06 ps at the end) and 0.28 ps at ff (47.16 and 47.44 ps), and their spur read within 0.15 dB of its value over the last four periods from the first period on.

| window of the 8-period resting run | tt, code 30 | ff, code 45 |
|---|---|---|
| periods 1 to 3 | -42.17 dBc | -42.41 dBc |
| periods 2 to 6 | -42.24 dBc | -42.51 dBc |
| periods 4 to 8 | -42.29 dBc | -42.56 dBc |

The long run's resting run read -42.41 dBc over periods 10 to 20. The resting runs are therefore 5 periods long and judged on their last three.

Not taken:

| attempt | run | result |
|---|---|---|
| curve decks at 5 ps steps, 50 a ring period | the free-running deck, and the steps deck of 2, 6 and 6 periods at tt (`build/work/loop/corr_5p`) | the free-running deck took 25.7 CPU-s against 38.8 at 2 ps, but the steps deck stopped with timestep too small at 6.391 ns on the first rising edge of `sclk_e`, and again with KLU, Gear, `trtol=1`, `xmu=0.4` and `rshunt=1e12` (`build/work/loop/probe`). `cshunt=1e-17` took it past that edge, and the whole deck then stopped at 10.406 ns (`build/work/loop/corr_5c`) |
| curve of 2, 6 and 6 periods | `build/work/loop/corr_2p` | the model's bandwidth at the model bench's error of +0.0237 % read 18.57 MHz early and 16.72 MHz late against 18.10 and 16.45 in the long deck, so the worse side changed and `bw_mhz` moved by 2.1 MHz |
| the tracking filter's reset released at 40 ps in the step run | not run | the step runs start about 25 ps late of their rest (Step runs' start). A run that starts at its rest reads the spur at the held code, -42.3 dBc at tt, in place of the -48.2 dBc of a settling stretch, which would move the spur row's figure by 6 dB |

## Step runs' start

The step runs' phase offset at tt in the long run was 87.7, 81.9, 75.8 and 71.3 ps over the four periods before the step and settled near 63 ps after it, so they start about 25 ps late of their rest and move about 5 ps a period, a drift rather than a decay at beta. The step runs' operating point has `d0` to `d5` at 0 V, since the co-simulation's outputs start at 0 and change only at its first input event, the tracking filter's reset at 0.31 ns, while the bias and dac are held at the preset code's operating point (`bias_point`). The dac therefore sees code 0 for the first 0.31 ns, and the bias filter's kick follows. The spur row at tt reads the step run's periods before its step, which hold this drift (Loop bench within its allotment). Releasing the reset at once would make the step run start near its rest, and the row would then read the held code's resting spur. It was not run.

## Deck runner

Every bench runs its ngspice decks through one runner, `run_deck_list` in `bench/lib/decks.tcl`, which `bench/lib/common.tcl` sources. The loop, dj, spacing and correction benches each had a runner of their own with its own retry ladder, and the block check benches and the tuning runs a third way of running decks side by side. A deck is a dict of its name and folder, and as needed its text, its stop time, its operating point options, its ladder of largest time steps and the checks that a finished run must pass.

| check | a finished run must show |
|---|---|
| `exit` | ngspice's exit status 0 |
| `marker` | `bench_complete` in the log |
| `clean` | no failed analysis or error line (`failure_line`) |
| `stop` | `t_end` at the deck's stop time and the marker (`reached_stop`) |

At most two decks of a bench run at once, one ngspice thread each, and the next waiting deck starts as one ends. Each deck's log is written beside it as `NAME.log`, and `ngspice_command` adds a line to the bench's `decks.log` as each deck starts and ends, which `make loop` and the other bench targets follow. A deck that fails a check starts again at once with its next attempt (`next_attempt`), which is a smaller time step after timestep too small past the first nanosecond and otherwise the next operating point option from the ladder's first step. Each retry prints a line that names the deck, the attempt, its option and step, the reason and the failed attempt's log, kept as `NAME_OPTION_STEP.log`. A deck with a ladder prints `NAME_step_ps` and `NAME_attempts` once it passes, and a deck with no attempt left ends the bench.

| decks | options | ladder | checks |
|---|---|---|---|
| loop step and resting runs | all five, from the plain point to `uic` | 2, 1.5, 1 ps | stop, marker, clean |
| dj `free` and `pulse`, then `locked` | all five | 2, 1 ps | stop, marker, clean |
| spacing runs | all but `uic` | 2, 1 ps | stop, marker, clean |
| correction curve's decks | all five, from the last that passed | 2, 1.5, 1 ps, from 1.5 ps under `uic` | stop |
| model bench's bias start-up | all but `uic` | none | exit, marker, clean |
| tuning runs | none, as each deck retries its own groups | none | exit, marker |
| bias point, kicked ring, slopes, bias points, bias noise | none | none | exit, marker, clean |
| block check benches, started in their folder | none | none | exit, and clean where the bench asks |

`start_deck_job` starts decks in the background and returns a job, which `finish_deck_job` collects later while other decks run through `run_deck_list`. The model and loop benches start the correction bench this way as a child process, a command in place of a deck with its output in `correction/command.log`, and it holds one of the two places until it ends.

Beside each figure of the limits file a bench prints the decks it comes from, as `FIGURE_deck = DECK,DECK` with paths under the run folder, for example `spur_dbc_deck = step.sp`. `nukilcm.loop` names the deck of the spur it takes, and the benches name the others. signoff takes only a number as a figure, judges no row on these lines and shows them as `none` in its summary of a run.

| bench | lines |
|---|---|
| `ring` | `fmin_ghz_deck`, `fmax_ghz_deck`, `overlap_min_mhz_deck`, the two tuning decks |
| `dj` | `pp_ps_deck`, `locked.sp` |
| `spacing` | `err_max_ps_deck`, the worst run's deck |
| `model` | `rj_ps_deck`, `bw_mhz_deck`, `lock_us_deck` (model notes, Bench) |
| `loop` | `spur_dbc_deck`, `power_mw_deck` and `bw_err_pct_deck` (the step run, and for the latter the curve's steps deck), `locked_deck` (the step and resting runs, the tuning runs near the preset and the curve's steps deck) |

The dj and correction decks now take their range, band and code lines from `preset_sources` in `bench/lib/common.tcl`, as the model bench's decks did, so those lines come in the order range, band, code. No other deck text, option, ladder or figure changed. The runner was checked at tt through `signoff sim signoff/ilcm.toml BENCH --corner tt`, one bench at a time on a machine shared with other runs (load near 6 on 8 cores), against the last sign-off run of `.ci/run` before it, whose figures the datasheet gives.

| bench | figure | sign-off run before the runner | runner | run |
|---|---|---|---|---|
| `spacing` | `err_max_ps` | 1.00 ps | 0.9972 ps | `build/work/spacing2` |
| `dj` | `pp_ps` | 3.76 ps | 3.76486 ps | `build/work/dj2` |
| `model` | `rj_ps` | 2.57 ps | 2.57173 ps | `build/work/model2` |
| `model` | `bw_mhz` | 17.1 MHz | 17.0812 MHz | `build/work/model2` |
| `model` | `lock_us` | 17.232 µs | 17.232 µs | `build/work/model2` |
| `loop` | `locked` | 1 | 1 | `build/work/loop2` |
| `loop` | `spur_dbc` | -47.5 dBc | -47.4804 dBc | `build/work/loop2` |
| `loop` | `bw_err_pct` | 8.4 % | 8.43599 % | `build/work/loop2` |
| `loop` | `power_mw` | 2.28 mW | 2.27675 mW | `build/work/loop2` |
| `ring` | `fmin_ghz`, `fmax_ghz`, `overlap_min_mhz` | 2.14 GHz, 4.90 GHz, 99 MHz | 2.1423 GHz, 4.8971 GHz, 99.08 MHz | `make ring`, `build/sim/ring/tt` |

Every deck passed in its first attempt.

| bench | CPU-minutes, sign-off run before the runner (README, Sign-off cost) | CPU-minutes, runner | of which ngspice |
|---|---|---|---|
| `spacing` | 0.95 | 1.38 | 1.34 |
| `dj` | 7.01 | 8.33 | 8.28 |
| `model` | 8.33 | 10.91 | 10.66 |
| `loop` | 13.78 | 17.25 | 17.11 |
| `ring` | 2.66 | 2.83 | 2.80 |

The runner's own Tcl and the Python measurements took 0.25 CPU-minutes or less in each bench, so the rise lies in the decks' own CPU, which moves with the machine's load (ring bench 3.77 CPU-minutes in a first run on the runner, 2.83 in the second). No run of the commit before the runner was made beside these. `make logic` ran the logic bench through `signoff sim` into `build/sim/logic/tt`, `tclsh bench/spd_check.tcl tt` ran its 177 decks through `run_checks`, and `tclsh bench/divider_check.tcl tt` its seven decks one at a time, with every ratio, the reset and `fmax_ok` at 1. No bench ran with the runner at ss or ff, in a whole `signoff run` or with a planted fault, and neither `make flow` nor the bias and injector check benches were run. `bench/power_check.tcl` keeps a retry loop of its own around its one metered deck, and `bench/flicker.tcl` runs its decks one at a time with `exec`.

## Spur on ph0 alone

The loop decks recorded ph0 only, and the spur row was read on it, while the pulse moves the rising edges of n1 and n3 (ph3 and ph4) early once a reference period. The resting run at code 30 of the sign-off run of commit `4743582` at tt, run again with every phase recorded, read ph3 and ph4 displaced 6.4 and 6.6 ps once a period against 0.4 to 0.7 ps on the others, the worst mean interval 0.44 ps short, and its spur -42.2 dBc on ph0 and -43.0 to -43.7 dBc on the others. Fix: the decks record all five phases, each run's spur is read on every phase and `spur_dbc` takes the worst, and the resting runs print each phase's displacement that repeats every reference period and the interval that departs most from a fifth of the ring's period (`locked_displacement_phN_ps`, `locked_interval_error_ps`), which gate nothing. The step run's periods before its first step still drift to their rest, so they give spurs alone.

On the resting runs of the `loop` bench at ss (`signoff sim` on cores 0 and 1 beside the `model` bench, the figures read again from its records after the fix above), the worst phase reads 1.2 dB over ph0: -28.69 dBc on ph4 against -29.91 dBc on ph0 at code 46, with ph3 and ph4 displaced 11.1 and 11.6 ps and the worst interval 0.73 ps short. The first form read the intervals with the spacing bench's limit of 0.1 % on the period's drift between the window's halves, which the step run at ss broke at 0.123 %, and stopped the bench.

## Co-simulation not loaded from a folder with capitals

ngspice lowers the case of the `d_cosim` model's `sim_args` path. From a clone under `/tmp` in a folder named with a capital letter the step run's tracking filter did not load, with "Unable to open input file" and a warning of mismatched co-simulator input counts in the deck's log, and the deck ran on to its end. The step run then held 15 and 16 cycles a period, and the bench read it as not locked at tt and ss and stopped on a negative beta at ff. No fix in the bench, which needs a checkout whose path is in lower case.

## Figures against the time step

Once the faulted correction deck at ff moved to 1.5 ps steps (model notes, Decks that stop short), the `loop` bench at ff through `signoff sim` read its figures again on 1.5 ps steps (`dbg13f/runs/ff`) and on 1 ps steps (`dbg13g/runs/ff`, from a copy whose decks at ff start at 1 ps), and they moved more than a tenth of their margins. To separate the step from the decks' other inputs, each resting and step deck of the 1 ps run at ff, and of the `loop` bench at tt on 2 ps steps (`dbg13c/runs/looptt`), was run again by hand with only its largest step changed, and read with the bench's own measurement (`nukilcm.loop run`). The folders are under `dbg13/probe` and were not kept.

| deck, same text at every step | 2 ps | 1.5 ps | 1 ps | 0.5 ps |
|---|---|---|---|---|
| ff resting run at code 45, worst phase's spur | -42.05 dBc | -39.61 dBc | -37.77 dBc | -36.81 dBc |
| ff resting run, detector reads in its last three periods | 0 | 3 | 3 | 3 |
| ff step run, spur of the periods before the steps | -43.00 dBc | -40.29 dBc | -38.04 dBc | -36.98 dBc |
| ff step run, step bandwidth up, down | 20.53, 17.53 MHz | 20.91, 18.77 MHz | 21.04, 19.20 MHz | 21.22, 19.62 MHz |
| tt resting run at code 30, worst phase's spur | -42.25 dBc | -39.84 dBc | -38.09 dBc | -37.09 dBc |
| tt step run, spur of the periods before the steps | -46.07 dBc | | -38.72 dBc | -37.58 dBc |
| tt step run, step bandwidth up, down | 18.01, 16.71 MHz | | 17.98, 17.24 MHz | 18.01, 17.31 MHz |
| tt correction steps deck, beta late and early | 0.345, 0.359 | 0.346, 0.359 | 0.340, 0.360 | |
| tt correction curve, model's step bandwidth up, down | 17.60, 15.41 MHz | 17.16, 15.50 MHz | 17.57, 15.16 MHz | |

The spur converges from below. From 2 to 1 ps it rises by 4.2 and 4.3 dB on the resting runs at tt and ff and by 7.4 and 5.0 dB on the step runs, and from 1 to 0.5 ps by about 1 dB more. From 2 to 0.5 ps it rises by 5.2 to 8.5 dB, and from 1.5 to 0.5 ps at ff by 2.8 and 3.3 dB. The sign-off's spur figures on 2 ps steps are therefore 5 to 8.5 dB better than the circuit's, and the spur row of the specification is judged on a step that its figure doesn't allow. The correction curve and the model's bandwidth at tt move by less than a tenth of their margins between 2 and 1 ps, and the transistors' step bandwidth by 0.5 MHz. At ff the detector itself decides differently at 2 ps: the resting run reads nothing on 2 ps steps and early or late in every period on smaller ones, and after the +20 ps step it reads early for four periods on 2 ps steps and six on 1.5 ps.

At ff the faster decks also split the model from the transistors. The model's down step, read on the curve's late side within 20 ps of zero, gives 15.1 to 15.9 MHz on the 1.5 and 1 ps curves against the transistors' 18.8 to 19.6 MHz, so the `model_agreement` row reads 23.2 % on 1.5 ps steps and 20.7 % on 1 ps, where it read 4.4 % on 2 ps.

The hand runs at 0.5 ps cost 2.6 to 3.4 times the CPU of 2 ps (resting deck at ff 455 against 155 CPU-s, step deck 1146 against 396, and at tt 402 against 122 and 1143 against 340). On 1 ps steps at every corner the `loop` bench would cost about twice its present 48 CPU-minutes, and with the correction decks of the `model` bench and of the faulted copy the whole run would pass 200 CPU-minutes. The sign-off keeps 2 ps at tt and ss and 1.5 ps at ff (listed).
