# Ring

The ring is five `ring_stage` instances in a loop, each a current-starved inverter with its share of the band bank. The starving devices mirror vsn and vsp from the `idac` at twice its diodes, so the range, band and code set the frequency: the range and code through the starving current, the band through the node capacitance. Every node carries one output buffer, one tap buffer and one injector, real or dummy. `bench/ring.tcl` measures the tuning of the ring with its bias, DAC and buffers on schematic transistors, and writes the tuning table of the corner.

## Stage

| device | size | reason |
|---|---|---|
| starving NMOS | 240 fins, 84 nm | nfin x L / 21 nm = 960, a threshold sigma of 0.97 mV. Its diode in `idac` has 120 fins of the same length |
| starving PMOS | 240 fins, 84 nm | the same matching. Its diode carries 0.78 of the NMOS diode's current |
| inverter NMOS | 125 fins, 42 nm | 2.46 mA at ss (vgs = vdd, vds = vdd/2), 2.97 times the starving current at ss for 4.0 GHz (0.83 mA), 3.4 times at vds = vdd |
| inverter PMOS | 152 fins, 42 nm | 1.90 mA at ss, 2.9 times the PMOS starving current there, 3.6 times at vds = vdd |
| band capacitor k | PMOS gate, 84 nm, 25 - k fins | one step of 5 to 7 % of frequency |
| channel drivers | 8-fin PMOS, 2-fin NMOS, 21 nm | drive capacitor k's channel to vdd (bandk low, capacitor in) or vss (bandk high, out) |

The plan asks for inverter devices of three times the starving current at ss. At vds = vdd/2 they reach 2.97 and 2.9 times, and raising them from 110 / 140 to 115 / 140 and then 125 / 152 fins left the ratio at 2.94 to 2.97: the setting for 4.0 GHz at ss needs more starving current in proportion to the capacitance the larger devices add (ring bench at ss, three stage sizes).

The flicker-optimal ratio weffP / weffN = sqrt(KFP / KFN), about 0.78 at tt (flicker fit notes), is taken as the ratio of the starving pair's currents, since the starving devices set the peak currents. Both starving devices keep one size, so the PMOS runs at a lower current density and keeps its headroom at ss. The inverter devices are sized for current, not for the ratio.

Each band capacitor is the gate of a PMOS on the node. With its channel at vdd it inverts over the low part of the swing, and with its channel at vss it never inverts and leaves only its overlap capacitance. A gate capacitor follows the process as the inverter's own capacitance does, so the step in frequency moves little over the corners. The thermometer lines switch one capacitor each, and the capacitors lose one fin each band upward, so the steps grow slowly with the band instead of shrinking.

## Tuning bench

`bench/ring.tcl` runs as the `ring` bench of `signoff/ilcm.toml`. Its deck holds the bias, the DAC, the ring, the real injector's copy on n0 (pulse low), five output buffers with 8 fF and the two tap buffers, with every route of the top level. It measures every range, band and code 0, 32 and 63 (96 settings) in twelve transients, one for each range and code, whose band lines step from band 0 to band 7 (see Tuning runs). It then runs the measured setting nearest 4.0 GHz with the ring supply at its value and 1 % either way, three single runs measured over six periods. The transients are split over two ngspice processes. Its cost is under Cost.

| figure | meaning |
|---|---|
| `fmin_ghz`, `fmax_ghz` | range 0, band 0, code 0 and range 3, band 7, code 63 (the specification's range rows) |
| `overlap_min_mhz`, `overlap_min_lsb` | least of f(band, 63) - f(band + 1, 0) over every range and band pair, in MHz and in LSB of the lower band's upper half |
| `lsb_max_pct`, `lsb_min_pct` | the LSB of each half of every band's span, against the frequency at the half's outer end, so the extremes sit at codes 0 and 63 |
| `band_step_max_lsb` | widest step between bands at code 32, in the band's mean LSB |
| `coverage_min` | least ratio f(band 7, 63) / f(band 0, 0) of one range setting |
| `target_ranges` | number of range settings whose coverage holds 3.5 to 4.5 GHz |
| `range_step_min`, `range_step_max` | ratios of adjacent range settings at band 3, code 32 |
| `band3_code32_ghz`, `spread_pct` | range 1, band 3, code 32, and its departure from the tt value of the plan |
| `current_sensitivity_min`, `_max` | d ln f / d ln I between codes 0 and 32 and between 32 and 63 of every range and band, with I the vsn diode's mean current in the run |
| `supply_sensitivity` | d ln f / d ln vdd at the setting nearest 4.0 GHz, the ring supply (ring, bias and DAC) moved 1 % either way |

The bench writes `tuning.json` in its run folder, the tuning table of the shared format (`python3 -m nukilcm.tuning table LOG OUT.json`).

## Tuning runs

`tune_ring` in `bench/lib/tuning.tcl` measures a list of settings for this bench, the preset and the model and loop benches. Settings of one range, code and supply share one transient started from its own operating point, with the ring preset mid-swing, every buffer and stack guessed at the level that the preset gives it (Failures met), 3 ps steps and the KLU solver. The first setting is measured from the second to the eighth rising edge of ph0, as every single run was before. At each later setting the band lines step at the stop after the last measured edge, and the frequency is taken over the two periods that follow the first rising edge after the step. The transient stops at checks placed from the period that it measures, so it runs only as long as its edges need. The starving current and the ring supply's power are averaged over the measured periods. A caller may measure the first setting on fewer periods, as this bench and the preset's range and band searches do (two).

A band step settles within the period that it falls in, since the band lines only switch the capacitors' channels. A code or range step moves the starving bias for several nanoseconds, so codes and ranges are never stepped inside a transient. The log lines (`tune`, `starve`, `power`, `supply`) and the interface are those of the single runs.

## Preset

`preset_codes settings target` returns the range, band and code nearest a target, for the dj, spacing, model and loop benches. It keeps the rules of the 25-run preset: the range whose coverage has its geometric middle nearest the target, the band nearest at code 32, and the code nearest of those measured. Each choice comes from a search (`python3 -m nukilcm.tuning preset TARGET LOG ...`) that starts at range 1, band 0 code 0 and band 7 code 63, and measures the one or two settings nearest a guess until adjacent measured settings lie either side of the target, or an end setting lies beyond it. The frequency rises with the range, the band and the code, so the bracketed choice is the one that measuring every setting would give. The guesses interpolate log frequency between the measured settings nearest the target, or step by the plan's ratios (1.15 a range, 6 % a band, 0.13 % a code). The code search measures its runs over six periods, as the 25-run preset did. The runs are gathered in `preset_range.log`, `preset_band.log` and `preset_near.log`, which the model bench's tuning table reuses.

## Results

Schematic transistors, `ring` bench through `signoff sim` at each corner (`make logic-tables`, whose runs wrote the tuning tables in `tests/cases/`), wire loads at 1, on the cells as built. The LSB, overlap, coverage and sensitivity to the current cover every range, band and code measured. The supply sensitivity, its frequency and the power (ring, bias and DAC on the ring supply) are taken at the measured setting nearest 4.0 GHz.

| figure | plan | tt | ss | ff |
|---|---|---|---|---|
| `fmin_ghz` | 3.5 or less | 2.138 | 2.327 | 1.842 |
| `fmax_ghz` | 4.5 or more | 5.874 | 5.274 | 5.793 |
| `overlap_min_mhz` | 1 or more | 103.3 | 63.6 | 75.5 |
| `overlap_min_lsb` | 8 or more | 27.4 | 17.2 | 23.3 |
| `lsb_min_pct`, `lsb_max_pct` | 0.10 to 0.18 | 0.125, 0.166 | 0.086, 0.152 | 0.140, 0.174 |
| `band_step_max_lsb` | | 38.3 | 48.5 | 41.8 |
| `coverage_min` | 1.53 or more | 1.557 | 1.472 | 1.642 |
| `target_ranges` | 1 or more | 1 | 1 | 1 |
| `range_step_min`, `range_step_max` | | 1.194, 1.213 | 1.138, 1.167 | 1.226, 1.262 |
| `band3_code32_ghz` | | 3.188 | 3.288 | 2.845 |
| `spread_pct` | | -3.09 | -0.05 | -13.53 |
| `current_sensitivity_min`, `_max` | 0.8 or more | 0.580, 0.835 | 0.407, 0.721 | 0.728, 0.903 |
| `supply_sensitivity` | magnitude 0.6 or less | +0.063 | +0.560 | -0.282 |
| setting for 4.0 GHz (range, band, code) | | 2, 4, 31 | 2, 4, 48 | 2, 5, 46 |
| ring, bias and DAC supply power at 4.0 GHz, mW | | 2.083 | 1.973 | 2.365 |
| band steps at range 1, code 32 | about 7 % | 5.3 to 5.4 % | 4.8 to 4.9 % | 5.7 to 6.2 % |

Range 2 covers 3.10 to 4.90 GHz at tt, 3.12 to 4.68 GHz at ss and 2.79 to 4.62 GHz at ff, so 4.5 GHz also lies in range 2 at every corner, and range 3 (3.77 to 5.87, 3.58 to 5.27 and 3.53 to 5.79 GHz) carries the passives' spread (Crossings). At ss the lowest LSB lies in range 3, whose current the ring follows by only 0.41 to 0.45, and misses the plan's 0.10 % there, while range 2, which holds 4.0 GHz, keeps 0.111 to 0.133 %. One range setting covers 1.47:1 (range 3) to 1.53:1 (range 0) at ss, against the plan's 1.53 (listed). The spread is taken against 3.29 GHz, the plan's value at tt. At fixed codes ff runs 13.5 % slow, because the gate capacitance of the devices and of the band bank is largest at ff and -40 C, while the bias current moves by only a few percent.

The sensitivity to the supply is small at tt because two effects cancel: at fixed current the starved stage slows with a rising supply (its swing grows), while the 84 nm feed devices of the DAC raise the starving current with it. At ss the inverter-limited share of the delay adds a positive term, and at ff the ring is closest to fully starved and the negative term wins.

## Cost

The `ring` bench at tt through `signoff sim`, wire loads at 1, on a machine shared with other benches. The 99-run bench is the one before the tuning runs shared transients (commit 09c33e2, run folder `base/ring/spec/ring/tt`, CPU from `/usr/bin/time` of the whole bench). The stepped bench is the present one (run folder `build/work/tuning/ring3/spec/ring/tt`, CPU from `bench_cpu_min`).

| figure | 99 single runs | stepped | row | a tenth of the row's margin |
|---|---|---|---|---|
| `fmin_ghz` | 2.14201 | 2.14233 | 3.5 or less | 0.136 |
| `fmax_ghz` | 4.89705 | 4.89706 | 4.5 or more | 0.040 |
| `overlap_min_mhz` | 98.68 | 99.08 | 1 or more | 9.8 |
| `overlap_min_lsb` | 27.96 | 28.05 | | |
| `lsb_min_pct`, `lsb_max_pct` | 0.13779, 0.16651 | 0.13802, 0.16645 | | |
| `band_step_max_lsb` | 37.09 | 36.99 | | |
| `coverage_min` | 1.5800 | 1.5798 | | |
| `band3_code32_ghz`, `spread_pct` | 3.0323, -7.83 | 3.0317, -7.85 | | |
| `range_step_min`, `range_step_max` | 1.0925, 1.1520 | 1.0926, 1.1521 | | |
| `current_sensitivity_min`, `_max` | 0.683, 0.837 | 0.687, 0.835 | | |
| `supply_sensitivity` | 0.0596 | 0.0628 | | |
| setting for 4.0 GHz, ring supply power | 3, 4, 31, 2.083 mW | 3, 4, 31, 2.083 mW | | |
| CPU-minutes | 10.7 | 2.76 | | |

Over the 96 settings the stepped frequencies lie within -0.050 % and +0.015 % of the single runs'. The stepped settings read up to 0.05 % lower, as the single runs' edges fall in the first two nanoseconds after the operating point, while the ring still drifts. The supply sensitivity moved by 0.003, the size of the stop checks' effect on a run (below). The same bench took 2.47 CPU-minutes at ss and 3.51 at ff (run folders `build/work/tuning/ring_ss2` and `ring_ff2`), and met the three rows there (fmin 2.325 and 1.846 GHz, fmax 4.675 and 4.615 GHz, overlap 99.5 and 71.9 MHz). ff costs most, as its ring runs slowest at fixed codes (band 3, code 32 at 2.69 GHz) and one transient there needs its third operating point option.

The preset at tt chose range 3, band 4, code 30 from 25 single runs in the model bench's run of commit 09c33e2 (`base/model/spec/model/tt`), and the same from ten runs in the search (`preset_codes` alone in the ring bench's environment, run folder `build/work/tuning/pc_tt`). The decks of the 25-run preset took 188 s of deck time there, about 160 CPU-seconds at the ring bench's ratio of CPU to deck time in the same set of runs. The search took 21 CPU-seconds at tt, 25 at ss and 27 at ff (`pc_tt`, `pc_ss`, `pc_ff`). At ss it chose 3, 4, 49 and at ff 3, 5, 45, the range and band that the 25-run rules give on the ring bench's full tables at those corners, with the bracketing codes inside the seven that the 25-run preset would have measured. With the model bench's tuning table after it (`tuning_table` of commit ed08f01 in the same environment, run folder `build/work/tuning/pt_tt`), preset and table took 1.72 CPU-minutes at tt, and the fit missed its check runs by 0.044 %.

Trials on single decks at tt, outside the benches:

| trial | result |
|---|---|
| time step, range 3, code 63, bands 0 to 7 stepped, against 1 ps | 2 ps reads 0.03 to 0.07 % low, 3 ps 0.07 to 0.19 %, 4 ps 0.14 to 0.35 %, 5 ps 0.21 to 0.55 %. 3 ps is kept: 4 ps stopped at ff before (Failures met), and a larger step moves the preset against the other benches' runs |
| KLU, range 1, band 3, code 32, 12 ns | the same edges to six digits, 14 % less CPU |
| band steps 0 to 7 at range 1, code 32, 3 ns each | the first whole period after a step lies within 0.05 ps of the settled one |
| code steps 0, 32, 63, 0 at range 1, band 3, 4 ns each | the ring still read 1.3 % slow 4 ns after the step from 0 to 32, so codes are not stepped |
| drift after the operating point, range 1, band 3, code 32 | edges 2 to 8 read 0.024 % faster than the periods between 4 and 12 ns |
| stop checks inside a run | range 3, band 4, code 30 read 3.99724 GHz against 3.99697 GHz with the first check after the eighth edge, 0.007 %. The twelve first settings of the bench on six periods read within 0.004 % of the single runs (run folder `build/work/tuning/ring2`) |

## Sensitivity to the starving current

The plan asks for d ln f / d ln I of 0.8 or more at every corner and crossing. The ring reaches it at ff only. Three designs were measured, and the bound is the inverter's own speed rather than its size.

| attempt | stage | tt | ss | ff | run |
|---|---|---|---|---|---|
| 1 | inverter 110 / 140 fins, starving 240 fins at 84 nm, fixed band capacitors | 0.64 to 0.80 | 0.47 to 0.67 | 0.77 to 0.87 | ring bench, first cut |
| 2 | inverter from 30 / 40 to 200 / 260 fins, starving 150 fins at 126 nm, ideal mirrored currents, band 3, 1.7 to 3.4 GHz | 0.49 to 0.88 | 0.32 to 0.78 | | exploration decks outside the benches |
| 3 | starving 300 fins at 126 nm and 450 fins at 42 nm (lower saturation voltage), 600 uA | 0.64, 0.71 | 0.43 | | exploration decks |

The starved delay scales with 1/I, but each stage also waits for its input to rise far enough for the inverter device to carry the starving current, and that wait does not scale with I. A larger inverter shortens the wait and adds its own capacitance in proportion, so the ring needs more current for the same frequency and the ratio stays. With the starving devices' gates tied to the rails the ring of 40 / 40 fins runs at 10.9 GHz at tt and 7.8 GHz at ss, and the measured sensitivity follows roughly 1 - 0.7 f / f_unstarved, which gives about 0.6 at 4 GHz and ss. A sensitivity of 0.8 at 4.5 GHz and ss would need an unstarved ring near 15 GHz there, out of reach with 42 nm inverter devices. The sensitivity also falls with the current, by about 10 % a range step at ss.

The rows that depend on it are held instead by the DAC: the LSB in frequency is the sensitivity times the LSB in current, and the unit current rises with temperature and with the range (bias and DAC notes).

## Crossings

`make range-crossings` runs `bench/crossings.toml` through `signoff run`: the specification's three range rows on the ring bench at tt, ss and ff with the resistors and capacitors both 10 % low and both 10 % high, each at -40 and 125 C and at 0.665 and 0.735 V, 24 runs. The passives against the transistors are ff with the passives high and ss with them low, the ends of the spread away from the ones that the sign-off corners pair with those processes. The capacitors move the ring by about 0.3 %, so cscale follows rscale. On the cells as built the configuration ends SIGNOFF PASS, and no run needed a tuning group run again alone (Failures met). Each row below gives the worst of its four runs.

| process, passives | highest `fmin_ghz` | lowest `fmax_ghz` | least `overlap_min_mhz` (LSB) | `lsb_min_pct` to `lsb_max_pct` |
|---|---|---|---|---|
| tt, 10 % low | 2.419 (125 C, 0.665 V) | 5.780 (125 C, 0.665 V) | 73.5 (16.3) | 0.093 to 0.172 |
| tt, 10 % high | 2.036 (125 C, 0.665 V) | 5.272 (125 C, 0.665 V) | 81.1 (26.5) | 0.113 to 0.183 |
| ss, 10 % low | 2.736 (125 C, 0.735 V) | 5.622 (125 C, 0.665 V) | 10.0 (3.0) | 0.067 to 0.153 |
| ss, 10 % high | 2.327 (125 C, 0.665 V) | 5.274 (125 C, 0.665 V) | 63.6 (17.2) | 0.086 to 0.166 |
| ff, 10 % low | 2.022 (125 C, 0.665 V) | 5.574 (125 C, 0.665 V) | 73.2 (22.5) | 0.121 to 0.189 |
| ff, 10 % high | 1.669 (125 C, 0.665 V) | 4.915 (-40 C, 0.735 V) | 60.8 (22.3) | 0.134 to 0.204 |

Every run keeps 3.5 to 4.5 GHz inside one or more range settings. The least overlap, 10.0 MHz (3.0 LSB) at ss with the passives low, 125 C and 0.665 V, lies in range 3, where the ring follows its current by 0.34 to 0.37 and the DAC's span in frequency barely exceeds a band step, so it meets the row's 1 MHz and misses the plan's 8 LSB (listed). The LSB there spans 0.067 to 0.137 %, and ff with the passives high at 125 C and 0.735 V reads 0.160 to 0.204 %, over the plan's 0.18 % in part of every range, as on the earlier trim, which read 0.205 % there (listed).

`make crossings` runs `make range-crossings` first, then the ring bench through `signoff sim --at` at ss with -40 C, at ff with 125 C and 0.665 V, at tt with the resistors and capacitors set against each other, and at tt with -40 C and 125 C, and each block's shortest bench at ss with -40 C, ff with 125 C and 0.665 V, the passive crossings above at the corners' own supply and temperature, and tt with the resistors and capacitors set against each other. The ring's results on the cells as built are below, each run by hand with the target's own `signoff sim` line.

| figure | ss, -40 C | ff, 125 C, 0.665 V | tt, rscale 0.9, cscale 1.1 | tt, rscale 1.1, cscale 0.9 | tt, -40 C | tt, 125 C |
|---|---|---|---|---|---|---|
| `fmin_ghz` | 2.286 | 2.022 | 2.355 | 1.955 | 2.119 | 2.186 |
| `fmax_ghz` | 5.798 | 5.574 | 6.246 | 5.526 | 5.996 | 5.672 |
| `overlap_min_mhz` | 97.7 | 104.6 | 109.6 | 97.2 | 89.3 | 116.7 |
| `overlap_min_lsb` | 28.3 | 22.6 | 25.1 | 29.1 | 26.6 | 23.9 |
| `lsb_min_pct`, `lsb_max_pct` | 0.112, 0.150 | 0.121, 0.176 | 0.114, 0.160 | 0.132, 0.172 | 0.130, 0.163 | 0.113, 0.172 |
| `coverage_min` | 1.476 | 1.612 | 1.542 | 1.568 | 1.556 | 1.550 |
| `band3_code32_ghz` | 3.308 | 3.048 | 3.483 | 2.935 | 3.166 | 3.231 |
| `current_sensitivity_min`, `_max` | 0.549, 0.792 | 0.533, 0.831 | 0.531, 0.812 | 0.616, 0.857 | 0.644, 0.845 | 0.500, 0.813 |
| `supply_sensitivity` | +0.367 | +0.034 | +0.158 | +0.175 | +0.009 | +0.166 |
| ring, bias and idac at 4.0 GHz (mW) | 1.67 | 2.33 | 2.37 | 2.24 | 1.94 | 2.34 |
| setting for 4.0 GHz (range, band, code) | 2, 3, 49 | 2, 5, 28 | 2, 2, 48 | 3, 1, 50 | 2, 4, 29 | 2, 4, 35 |

Every one keeps the range rows and at least 22 LSB of overlap, and no tuning group needed a second run alone. The sensitivity to the starving current stays under 0.8 at part of every crossing (0.50 to 0.86).

At fixed codes (range 1, band 3, code 32) the ring moves with temperature by

| process | -40 C | 25 C | 125 C | spread |
|---|---|---|---|---|
| tt, 0.70 V | 3.166 GHz | 3.188 GHz | 3.231 GHz | -0.7 to +1.3 % |
| ss, 0.665 V | 3.308 GHz | | 3.288 GHz | 0.6 % |
| ff | 2.845 GHz at 0.735 V | | 3.048 GHz at 0.665 V | +7.1 %, part of it the lower supply |

which holds the plan's 8 % either way. The ff pair was not run at one supply. The block benches' results at the crossings are in their own notes.

## Failures met

**Band steps followed cscale against the devices.** With fixed band capacitors the node was about two thirds device capacitance, which is smaller at ss and larger at ff, while the capacitors scale with cscale the other way. Steps were 7.4 to 8.5 % at ss and 5.0 to 5.8 % at ff, so at ss the steps outgrew the DAC span (overlap 11 MHz, 1.9 LSB), and steps small enough for ss would have left ff short of coverage. Fix: band capacitors made of PMOS gates, which follow the devices. Steps are now 5.2 to 5.4 % at ss, 5.7 to 6.2 % at tt and 6.3 to 7.2 % at ff, in the order of the LSB.

**A floating plate made the operating point singular.** A gate capacitor whose channel floated while switched out left a node defined only by leakage, and at ff the operating point failed with a singular matrix. Fix: the channel is driven to vss by a 2-fin NMOS while the capacitor is out.

**False operating points of the tuning deck.** With the ring preset mid-swing, the transient's operating point converged in one setting in eight at ss to a solution with 8e6 A in the ring supply, and the first time point failed at the bias core. Skipping the plain Newton step cured ss and broke every run at ss once the band capacitors were gates, and 50 gmin steps broke ff. Starting with `uic` from the bias cell's own operating point ran 10 % slow for the first 3 ns, as vsp settles about 30 mV lower in oscillation than at rest. Fix: each transient is tried plainly, then with `noopiter`, then with 50 gmin steps, and a transient that fails all three gives its settings no frequency and fails the bench. At ff the stepped bench still needs the gmin steps at range 2, code 63 (run folders `build/work/tuning/ring_ff1` and `ring_ff2`).

**Operating points that depend on the solver.** A sign-off run at ff retried the plain operating point in two tuning decks, range 2, code 63 of the ring bench and range 0, code 63 of the model bench's tuning table. In both, the point that dynamic gmin stepping reached drew 4e18 A from the ring supply and put the middle and output of every tap buffer on a held-low ring node at 4.2e15 V, and the first time point stopped at `xidac.unitpart1`. `noopiter` failed the same way and 50 gmin steps solved both. The plain Newton step fails in every group of every deck, so each operating point is the end of a gmin or source stepping whose result moves with the solver, and a point whose devices were last evaluated far from the solution can pass its convergence test.

The tuning decks never held the bias and DAC, so the spacing bench's fix does not apply as it stands. Trials, with each deck's groups and options otherwise unchanged:

| trial | result |
|---|---|
| ring bench, KLU as committed | retries at ff in range 2, code 63 (noopiter, then 50 gmin steps). None at tt. None in the two decks at ss, run by hand |
| ring bench, sparse 1.3 | no retry at tt or ff, and the model bench's ff deck of the sign-off run, run again by hand, solved all seven groups at once. At ss range 3, code 32 retried with noopiter, its first point having the right node voltages and 1.9 GA in the buffer supply |
| range 2, code 63, band 0 at ff, to 30 ps by hand | KLU fails with the hold and with `itl1=1000`, solves without the hold. Sparse solves with the hold |
| range 3, code 32, band 0 at ss, to 30 ps by hand | sparse fails with the hold alone in its deck, so the previous group's state is not the cause. Without the hold, sparse needs source stepping after both gmin steppings fail. KLU solves with the hold |

| figure | tt, KLU | tt, sparse | ff, KLU | ff, sparse | a tenth of the row's margin |
|---|---|---|---|---|---|
| `fmin_ghz` | 2.14233 | 2.14233 | 1.84555 | 1.84555 | 0.136 |
| `fmax_ghz` | 4.89706 | 4.89709 | 4.61509 | 4.61508 | 0.040 |
| `overlap_min_mhz` | 99.08 | 99.08 | 71.87 | 71.87 | 9.8 |
| `overlap_min_lsb` | 28.047 | 28.047 | 22.349 | 22.349 | |
| `lsb_min_pct`, `lsb_max_pct` | 0.13802, 0.16645 | 0.13802, 0.16645 | 0.13764, 0.17293 | 0.13764, 0.17293 | |
| setting for 4.0 GHz | 3, 4, 31 | 3, 4, 31 | 3, 5, 46 | 3, 5, 46 | |
| operating point retries | none | none | 2 | none | |
| CPU-minutes | 2.52 | 2.45 | 3.86 | 2.89 | |

The runs are the ring bench through `signoff sim` in `build/work/retry/before_tt`, `after_tt`, `before_ff` and `after_ff`, and at ss with sparse in `after_ss` (fmin 2.32492 GHz, fmax 4.67473 GHz, overlap 99.46 MHz, setting 3, 4, 50). The solver moves no frequency at ff by more than 0.002 %. Neither solver reaches every corner at the first attempt, so the decks keep KLU and the three attempts. What is left to find is why the plain Newton step fails, with or without the hold.

**The plain Newton step fails from zero bias.** The plain step starts with every node at 0 V, where every BSIM-CMG device, which runs through OSDI without voltage limiting, sees 0 V on each terminal. A deck of range 2, code 63, band 0 at ff alone, outside the bench, with the plain step and nothing after it (`gminsteps=0 srcsteps=0`), failed with `itl1` anywhere from 1 to 50 and left every node at NaN with the default 100. The step fails in every setting tried at tt, ss and ff, so every operating point of the tuning decks is the end of the dynamic gmin stepping that follows it, and at ff in range 2, code 63 that stepping ended on the point with the tap buffers' middles at 4.2e15 V. The plain step converged at once with a `.nodeset` of every node at the solved point, but not with one of the bias and DAC alone, the buffers alone or the stacks alone, nor with the buffers and stacks guessed and the bias and DAC guessed at range 1, code 32. A plain step that converges therefore needs nearly every node guessed at the setting's own bias, which the deck does not have.

Fix: each tuning deck guesses, by `.nodeset`, the middle and output of every phase and tap buffer, the ring's dummy taps included, and the top and bottom of every stage's stack, at the levels that the held ring gives them (the middle at the supply and the output at 0 on a held-low node and the reverse on a held-high one, each top at the ring supply and each bottom at 0). A guess holds only through the first iterations, so the solution is the same. The plain step still fails, and the dynamic gmin stepping after it reached the true point in every one of 27 settings at each corner by hand (ranges 0 to 3, codes 0, 32 and 63, bands 0, 3, 4 and 7), where without the guesses it reached the false point at ff in range 2, code 63, at bands 0 and 7. The buffers' guesses alone, or the stacks' alone, also cured that setting, and the deck carries both. Not taken: source stepping from the start (`noopiter gminsteps=0`) for every deck, which reached the true point in every setting at tt and ss but NaN at ff in range 3, code 63, band 7.

| figure | ff, without guesses | ff, with guesses | tt, with guesses | ss, with guesses |
|---|---|---|---|---|
| `fmin_ghz` | 1.84555 | 1.84555 | 2.14233 | 2.32492 |
| `fmax_ghz` | 4.61509 | 4.61509 | 4.89706 | 4.67473 |
| `overlap_min_mhz` | 71.87 | 71.87 | 99.08 | 99.46 |
| `overlap_min_lsb` | 22.3493 | 22.3392 | 28.047 | 25.3607 |
| `lsb_min_pct`, `lsb_max_pct` | 0.137638, 0.17293 | 0.137638, 0.17293 | 0.138021, 0.166452 | 0.107655, 0.149548 |
| `supply_sensitivity` | -0.281577 | -0.281577 | 0.0628317 | 0.563925 |
| setting for 4.0 GHz | 3, 5, 46 | 3, 5, 46 | 3, 4, 31 | 3, 4, 50 |
| operating point retries | 2 (`ring_a`, range 2, code 63) | none | none | none |
| `bench_cpu_min` | 3.79 | 4.60 | 3.39 | 3.24 |

The runs are the ring bench through `signoff sim` in `build/work/ring_ff0` and `ring_ff1` at ff, `ring_tt1` at tt and `ring_ss1` at ss. At tt and ss the figures are those of `after_tt` and `after_ss` above to every digit printed, and no deck printed a retry or a second start in its command log and deck log. Over the 97 settings no frequency moved by more than 0.0018 % (range 1, band 7, code 32, 3.40727 against 3.40733 GHz), and the overlap in LSB, a ratio of two small differences, moved in its fourth digit. The deck `ring_a` of each run, run again by hand one after the other on the same loaded machine, took 106.4 CPU-s without the guesses and 108.4 with them, in 89,206 and 87,590 Newton iterations and 22,416 and 22,414 time points, so the guesses add no work, and the bench's CPU at ff moved with the load of the machine.

**Time step too small at ff.** At ff, range 1, band 7, code 63, the transient with 4 ps steps stopped at 0.66 ns. Fix: 3 ps steps, about 60 a period at the fastest setting.

**LSB out of the window at the ends.** With a unit current in fixed proportion to the bias, the LSB in frequency spanned 0.077 % (ss) to 0.175 % (ff) and the bands did not overlap at ss. With the unit current rising with temperature and by 3 % a range step, ff at 125 C and 0.665 V still read 0.193 % at range 0, where the ring follows its current by 0.83, against 0.105 % at ss, range 3. Fix: 6 % a range step, which gives 0.105 to 0.173 % over every corner and crossing (bias and DAC notes).

**Range steps smaller in frequency than in current.** See the bias and DAC notes.

**Stop checks lost the current.** `delete all`, which clears a stop before the next, also clears the deck's save list, so the transient saved every node and the starving current read zero. Fix: the save list is given again before each transient.

**Resume ran a failed transient again.** After an operating point failed, each `resume` of the stop checks started the whole analysis again from its operating point, 192 times in one deck at ff. Fix: a transient without a second time point is marked as not running, and the checks neither stop nor resume it.

**Highest setting short of 4.5 GHz with the passives high at ff.** At ff, 0.735 V and -40 C with rscale and cscale 1.1, range 3, band 7, code 63 read 3.859 GHz and no range setting held 3.5 to 4.5 GHz. Over the whole supply and temperature range that crossing read 3.86 to 4.07 GHz, and tt with the passives high 4.51 to 4.56 GHz (`make range-crossings` on the cells of commit `15b5823`). Every current of the bias is set by a resistor, so the starving current falls as 1/R, and at ff the ring gives about 12 % less frequency for its current than at tt. The range trim had been set on the corners' pairing of fast transistors with low resistors, and its top setting was the one that held 4.0 GHz at every corner. Fix: a fourth setting above the earlier top one, with a segment for each range bit and a third for both, so the settings are 1, 1.28, 1.65 and 2.23 times the fixed part, and the logic's third range threshold at 170 (logic notes). The designs run on the way, each through the ring bench at ff with the passives high (-40 C, 0.735 V) and at ss with them low (125 C, 0.735 V):

| design | settings, times the earlier fixed part | fmax, ff high | fmin, ss low | outcome |
|---|---|---|---|---|
| earlier trim | 1, 1.2, 1.45, 1.65 | 3.859 GHz | 2.736 GHz | range row missed |
| fixed part scaled | 1.27, 1.53, 1.84, 2.10 | 4.667 GHz | 3.200 GHz | 3.7 % to spare at ff, not taken further |
| fixed part 1.22, segments 0.27 and 0.56 of it, 42 to 54 units | 1.22, 1.55, 1.90, 2.23 | 4.917 GHz | 3.121 GHz | 4.0 GHz moved to range 1, band 5 at tt and range 2, band 3 at ss and ff. The `model` bench read 25.46 MHz of bandwidth at ff, over the row, as beta rises in the lower bands, and the `loop` bench's spur read -32.6 dBc at tt and -29.97 dBc at ss |
| four settings, top one 2.44 | 1, 1.28, 1.65, 2.44 | 5.258 GHz | 2.739 GHz | overlap -16.9 MHz at ss with the passives low, 125 C and 0.665 V, where the feeds run out of headroom and the ring follows its current by 0.34 |
| built | 1, 1.28, 1.65, 2.23 | 4.915 GHz | 2.736 GHz | setting 2 holds 4.0 GHz at band 4, code 31 at tt, band 4, code 48 at ss and band 5, code 46 at ff, the earlier trim's range 3 codes |

**Operating points at -40 C at the crossings.** At -40 C the tuning decks at some crossings stopped at the first time point of one group with every option, with the bias core in trouble (ss with the passives low at 0.735 V on the earlier trim, and ss with the passives high at 0.665 V and both ss crossings at 0.665 V on later designs). Run alone, outside its deck, the same group solved at once, or with the sparse solver, so its operating point depends on the state that the groups before it left. Guessing the bias core at the cell's own operating point, and a reset before each group, each cured one case and not another. Fix: a group that fails every option runs again alone in a fresh ngspice process with the sparse solver, which solved every such group met, and the bench prints that it did.
