# Bias and current DAC

`bias` makes the reference current of the ring and hands it to `idac` as an NMOS gate voltage, vbn. `idac` adds a base current and a 6-bit code, scales the sum by a 2-bit range trim and drives two diodes whose gate voltages, vsn and vsp, starve the ring stages, the pulse generator's replica stages and the injector. Each ring starving device carries twice the current of its diode. Both cells sit on the ring supply, `vring`. `bench/bias_check.tcl` measures both cells on schematic transistors at one corner.

## Cells

| cell | ports | devices | function |
|---|---|---|---|
| `bias` | vdd vss vbn | 14 | weak-inversion beta multiplier with a three-device start-up, a loop that holds a gate-source voltage across a second resistor, and an output diode that sums a third of the multiplier's current with the loop's current |
| `idac` | vdd vss vbn range0 range1 d0 d1 d2 d3 d4 d5 vsn vsp | 52 | base current plus a subtracting binary DAC (d5 the MSB) summed in one diode, a diode for the dumped units, two range inverters, and copies of the sum through switched segments into the NMOS diode on vsn and, through a middle diode, the PMOS diode on vsp |

The code inputs see gates only: bit k loads its line with 12 × 2^k PMOS fins and as many NMOS fins, all 42 nm long. Each range bit drives one inverter and one unit-diode switch.

### bias

The core is the first landing's beta multiplier in weak inversion: a 512-fin diode and a 4096-fin degenerated partner, both 336 nm long, with 344 ohm, so its current goes as n VT ln 8 / R and rises by about 1.7 times from -40 to 125 C. A ring that follows its starving current would follow that rise, so the output adds a current that falls with temperature. A PMOS copy of a quarter of the core current biases a 256-fin, 84 nm NMOS in weak inversion (the sense device), and a 1024-fin follower holds the sense device's gate-source voltage across 1.375 kohm. That voltage falls by about 0.3 mV/K, and the follower's current with it. The output diode (512 fins, 336 nm, the node vbn) receives a third of the core current and all of the follower's current, so the sum rises by a few percent from -40 to 125 C, which makes up for the ring at fixed current slowing by about 6 % over the same span.

Every branch runs at sixteen times the current of the first cut, at the same current density (sixteen times the fins, a sixteenth of each resistance), for noise (see Noise below), 267 µA in the output diode at ss. vbn carries an 80 pF filter capacitor, whose corner with the output diode's 3.4 mS is 6.4 MHz at ss, the corner of the 40 pF on half the current. It filters the cell's noise before the idac, so it costs the DAC's steps nothing, but it slows the start-up: vbn rises at the output current, about 2.3 V/µs at ss, for the first 200 ns.

The start-up is unchanged but for a 16-fin kick device, in step with the core. The weak load and the sense device keep one and two fins, as the core diode's gate voltage, which sets both, does not change with the core's size. While the core diode is low, a weak PMOS holds node kick high, and the kick device pulls vbp down and the core diode up. The falling-current loop needs no start-up of its own, because the core current through its PMOS copy raises the follower's gate as soon as the core runs.

### idac

The DAC units run from their own diode, a 672 nm PMOS of 42 to 53 units of 12 fins, so the LSB is set by fin ratios. The unit current comes from a 96-fin copy of vbn with 4 kohm in its source. That current goes as the thermal voltage over the resistor, so the LSB rises by 15 to 20 % against the sum from -40 to 125 C. The ring follows its current less closely when hot (0.64 to 0.79 at ss and -40 C against 0.50 to 0.72 at ss and 125 C), and the larger LSB keeps the LSB in frequency inside the plan's window. The range bits also switch three (range0) and eight (range1) units out of the unit diode, so the four settings have 53, 50, 45 and 42 units and the LSB rises with the setting, as the ring follows its current less closely at higher currents (0.83 at range 0 against 0.68 at range 3, ff at 125 C and 0.665 V, on the earlier trim).

The DAC subtracts, as in the first landing. Bit k steers its units into the summing node while dk is low and dumps them through a 42 nm NMOS of 12 × 2^k fins, as many as its steering device, into the dump diode while dk is high. The dump diode (20 fins, 84 nm) holds the dumped tails at 0.31 V at codes 31 and 32, 30 to 70 mV under the steered ones, and a 12-fin copy of the sum keeps it on at code 0, when nothing is dumped. A tail dumped to vss would fall by 0.3 V and, when its bit is steered back, recharge from its own current for several nanoseconds before its current reaches sum (Failures met). The summing diode (132 fins, 84 nm) gets the base (300/512 of the vbn diode's current) less the unselected units, so it rises with the code and every unit stays saturated whether steered or dumped. The base, the summing diode and the units run at twelve times the current of the first cut, and a unit is twelve fins, so every ratio, and the LSB as a share of the sum, is unchanged.

The sum is copied into the vsn diode by a 240-fin PMOS with segments of 68, 156 and 72 fins, and into the middle NMOS diode by a 120-fin PMOS with segments of 34, 78 and 36 fins. The inverted range bits switch the segments through PMOS switches, the first segment while range0 is high, the second while range1 is high and the third, through two switches in series, while both are. The switches of the vsn segments have as many fins as their segment and those of the middle segments twice the vsn segment's, four times their own in the series pair, so the four range settings (range = 2 range1 + range0, 0 slowest) give 1, 1.28, 1.65 and 2.23 times the fixed part. The copies, the middle diode and the ring diodes run at six times the current of the first cut, so each ring diode has 120 fins, half the ring's starving device. Setting 2 holds 4.0 GHz in band 4 or 5 at tt, ss and ff, and setting 3 carries the passives' spread (ring notes, Failures met). The middle diode's copy into the vsp diode is 264/168, which puts the ring's PMOS starving current at 0.78 of the NMOS one, the flicker-optimal ratio of the peak currents.

The feed devices are 84 nm long, against 168 nm in the first landing. Their drain voltage rises with vring one for one, and their output conductance makes the starving current rise with the supply, which offsets part of the ring's own fall of frequency with a rising supply (see the ring notes).

vsn carries 10 pF to vss and vsp 6.6 pF to vring, so each gate stays referred to the rail of its starving device. The PMOS diode has less gm for its current (2.0 mS against 3.4 mS at ss, range 1, code 32), hence the smaller capacitor. Both capacitors doubled with their diodes, so each filter keeps its corner. Each code step injects some charge into sum through the switches and tails, and the vsn and vsp filters hold its effect for their time constant, so the capacitors are set by the one-LSB settling rather than by the noise. On the diodes of 60 fins, 15 and 10 pF took only 0.25 ps more off the model jitter at ff, but left the step down 12 to 16 ns from half an LSB.

### Noise

The thermal noise of every mirror of the chain reaches the starving gates of all stages at once, and it set the model's jitter at 10.5 ps (tt), 6.6 ps (ss) and 11.7 ps (ff) on the first cut, against the specification's 4 ps (model notes, Bias noise and its fix). Two levers act on it. A mirror's relative current noise falls as its current at a fixed gm/I, so each branch runs at a multiple of its first-cut current with the same multiple of fins and a resistance divided by it, which leaves every voltage and ratio of the DAC plan where it was. Filters cut the noise above their corners: 80 pF on vbn acts on the bias cell alone and costs the DAC's steps nothing, while 10 pF on vsn and 6.6 pF on vsp act on every source but also on the DAC's steps.

The factors and capacitors were chosen on the model bench's own steps, rerun with each candidate: the bias noise deck (`bias_noise.sp`) and `python3 -m nukilcm.jitter report` on the run folders of the last whole sign-off run at tt, ss and ff, with every other input of that run (impulse sensitivities, device noise of the stage, rates per volt, flicker fit, tuning table and correction curve) kept. The rates per volt and the curve belong to the ring and injector, so they hold while vsn and vsp keep their operating points, which every candidate did within 5 µV. The start-up of each candidate was checked on the same folders with the model bench's `bias.sp` deck (10 ns supply ramp, every node discharged, until vsn and vsp stay within half an LSB, limit 512 ns). Candidate h was measured on its own runs of the `model` and `bias_check` benches instead (Results).

| candidate | bias, idac, feeds and ring diodes | vbn, vsn, vsp (pF) | model rj tt, ss, ff (ps) | start-up at ss | outcome |
|---|---|---|---|---|---|
| first cut | 1, 1, 1 | none, 0.5, 0.5 | 10.46, 6.58, 11.71 | 27 ns | the sign-off run's figures |
| a | 4, 8, 2 | none, 1, 1 | 5.11, 3.26, 5.61 | | currents alone fall short |
| b | 4, 8, 2 | 40, 10, 10 | 3.08, 1.78, 3.71 | | under 4 ps with little margin at ff |
| c | 6, 12, 3 | 60, 15, 15 | 2.56, 1.52, 3.07 | 549 ns | vbn slews at the output current for 300 ns, start-up beyond 512 ns |
| d | 6, 12, 3 | 30, 15, 15 | 2.78, 1.62, 3.35 | | halving the vbn filter costs 0.3 ps at ff |
| e | 8, 12, 3 | 40, 15, 15 | 2.63, 1.56, 3.14 | 290 ns | vsp's corner 11.8 MHz at ss, too close to the 10 ns settling |
| f | 8, 12, 3 | 40, 15, 10 | 2.76, 1.65, 3.26 | 281 ns | vsp's corner 17 MHz at ss. Model bench at ff (run ff2 of the model notes) 3.19 ps with the sign-off run's curve. One-LSB step down 15.0 ns at ss and 12.0 ns at ff, beyond 10 ns |
| g | 8, 12, 3 | 40, 5, 3.3 | 3.08, 1.91, 3.51 | 273 ns | one-LSB steps within 10 ns at tt, ss and ff (Results, Candidate g) |
| h, built | 16, 12, 6 | 80, 10, 6.6 | 2.84, not run, 3.16 | not run | tt and ff from the `model` bench end to end on these cells. One-LSB steps 8.65 ns at ss and 5.76 ns at ff (Results) |

Per microampere the idac's base, sum and units are the cheapest noise to remove, the bias cell next and the feeds the dearest, so the idac takes the largest factor. Candidate h spends part of the power row's room on the two groups that led run ff2's jitter, the bias output and the feeds (model notes, Built), by doubling the bias cell and the feeds at the same density, with each filter capacitor doubled so that its corner, and with it the settling, stays that of candidate g. The settling, not the power, limits the capacitors: a lower vbn corner slows the start-up, which is slew-limited (vbn charges at the output current, 0.35 V at about 2.3 V/µs at ss), and larger vsn and vsp capacitors hold the charge that each code step injects (Failures met). The start-up column is the model bench's `bias.sp` deck at ss. The model bench's start-up limit is 512 ns.

## Bench

`tclsh bench/bias_check.tcl CORNER` (tt, ss or ff) writes its decks and logs into `build/bias_check/CORNER/`, runs two ngspice processes at a time and prints figures as `name = value`, also written to `results.txt`. The options `-temp`, `-vdd`, `-rscale`, `-cscale` and `-range` override the corner's values and add their settings to the folder's name (`build/bias_check/ss_temp-40/`). The bench exits non-zero if ngspice fails, a transient stops before its end time, the sweep misses a code or a figure is missing.

| deck | circuit and stimulus | figures |
|---|---|---|
| `start` | vdd ramped from 0 in 100 ns, every node at 0 (`uic`), code 32, 700 ns | `bias_start_ns` (from the end of the ramp until vbn stays within 2 %, 0 if already there), `bias_settled_ns` (the same from the ramp's start), `core_settled_ns` (the same for vbp, the core's start), `ibias_ua` (the output diode's current at 700 ns) |
| `release` | vdd on, the core diode and vbp held at the rails by bench switches until 20 ns, 700 ns | `bias_release_ns`, from the release until vbn stays within 2 %, and `core_release_ns`, the same for vbp |
| `sweep` | an operating point at each code from 0 to 63, with `reltol` at 1e-5 | I_ref (the vsn diode's current) at codes 0, 32 and 63, the LSB (span over 63) in % of I_ref(32), the worst DNL, `monotonic`, the vsp diode's current and LSB, and the supply current of both cells at codes 32 and 63 |
| `settle` | the ring cell at band 3 with the injector (pulse low), code 31 for 10 ns, then 32 and 31 for 40 ns each, then 0, 63 and 0 for 60 ns each | settling of vsn and of vsp to half an LSB for both one-LSB steps (the major carry) and both full-scale steps, the worst of the two nodes as `settle_lsb_ns` and `settle_full_ns`, the ring's frequency |

The load on vsn and vsp follows the cells. In `start`, `release` and `sweep` every starving device is a bench device held still, drain on source, which gives the gate its full capacitance, and its size is read from the `Nstarven` and `Nstarvep` lines of `cells/ring_stage.sp`: five ring stages and the pulse generator's eight replicas, and five `injector` cells with the pulse low. In `settle` the ring runs and only the replicas are held still. The output buffers and the two working taps of the top level are not in the settling deck, so its ring runs a few percent fast.

The ring's ripple on vsn and vsp is larger than half an LSB, so the bench averages each over one ring period, measured from n0 before the first step. The final value of each step is the mean over the last 3 ns of its window, the LSB in volts is the full-scale step over 63, and the settling time ends at the last excursion beyond half of it. The windows are about three time constants of the slower diode with its filter (vsp at ss), so that each final value is the settled one, and the deck runs 270 ns of ring, about 7 minutes at ss.

## Results

Schematic transistors, range 1, wire loads at 1, on the cells as built (candidate h, with the range trim of four settings). The `bias_check` rows are `tclsh bench/bias_check.tcl tt`, `ss` and `ff`, each run whole. The start-up row is the model bench's `bias.sp` deck in the `model` runs below.

| figure | unit | tt | ss | ff | run |
|---|---|---|---|---|---|
| start-up, vsn and vsp within half an LSB of their operating point (model bench deck, 10 ns ramp) | ns | 216.8 | 273.5 | 168.3 | `model` bench |
| `bias_settled_ns`, `core_settled_ns` (100 ns ramp) | ns | 183.4, 99.0 | 211.1, 99.0 | 163.5, 98.9 | `bias_check` |
| `bias_release_ns`, `core_release_ns` | ns | 123.8, 1.4 | 156.8, 2.2 | 96.2, 0.4 | as above |
| `ibias_ua` | µA | 271.6 | 267.4 | 285.1 | as above |
| I_ref at code 0, 32, 63 | µA | 327.6, 349.3, 370.3 | 312.7, 335.0, 356.2 | 354.2, 375.3, 395.8 | as above |
| LSB at the vsn and vsp diodes | % of I_ref(32) | 0.194, 0.187 | 0.206, 0.194 | 0.176, 0.171 | as above |
| worst DNL | LSB | +0.003 | −0.012 | −0.002 | as above |
| monotonic | | 1 | 1 | 1 | as above |
| supply current at code 32 and 63 | µA | 2038, 2096 | 2112, 2171 | 2059, 2115 | as above |
| one-LSB step, worst of vsn and vsp, up and down | ns | 6.20, 6.91 | 6.22, 8.39 | 5.28, 5.58 | as above |
| full-scale step, worst | ns | 12.6 | 18.5 | 9.1 | as above |
| ring, band 3, code 31 | GHz | 3.519 | 3.603 | 3.166 | as above |

Range 1 now carries 1.28 times the fixed part, against 1.2 on the trim of two binary segments, so I_ref at range 1 is 6 to 7 % higher than there, and the LSB as a share of I_ref is 2 % higher, as the unit diode has 50 units at range 1 against 51. Every one-LSB step settles to half an LSB within 8.39 ns, the slowest being the step down on vsp at ss. vbn still charges its filter at the output current and stays within 2 % of its final value 211 ns after the start of the ramp at ss, as on g. Both cells draw 2.04 mA at tt (1.43 mW at range 1, code 32).

`make crossings` ran `bias_check` at the crossings of the corners on the trim of two binary segments, in the same run as the ring's crossings then. It has not been run at the crossings on the present trim, nor at ff with the passives high or ss with them low, so the table below is of the earlier trim.

| figure | ss, -40 C | ff, 125 C, 0.665 V | tt, rscale 0.9, cscale 1.1 | tt, rscale 1.1, cscale 0.9 |
|---|---|---|---|---|
| `bias_settled_ns`, `core_settled_ns` | 229.3, 99.1 | 152.1, 98.9 | 184.0, 99.0 | 180.5, 98.9 |
| `bias_release_ns`, `core_release_ns` | 154.3, 1.6 | 102.3, 1.7 | 123.7, 1.5 | 121.5, 1.3 |
| LSB at the vsn diode (% of I_ref(32)) | 0.181 | 0.206 | 0.192 | 0.189 |
| worst DNL (LSB), monotonic | −0.003, 1 | −0.004, 1 | −0.003, 1 | −0.002, 1 |
| supply current at code 32 (µA) | 1682 | 2368 | 2255 | 1776 |
| one-LSB step, full-scale step (ns) | 7.55, 13.98 | 6.56, 12.36 | 6.90, 13.08 | 7.27, 12.73 |

Every crossing starts its core within 1.7 ns of a release and by the end of the 100 ns ramp, keeps the DAC monotonic, and settles a one-LSB step within 7.6 ns.

The `model` bench (`signoff sim signoff/ilcm.toml model --corner tt,ss,ff`) ran end to end on the cells as built, every deck at its first attempt.

| figure | tt | ss | ff |
|---|---|---|---|
| preset range, band, code | 2, 4, 30 | 2, 4, 47 | 2, 5, 45 |
| half an LSB on vsn, vsp (µV) | 87.5, 100.5 | 114.0, 138.0 | 63.0, 67.5 |
| rate per volt on vsn, vsp, direct | −3.39, +4.65 | −1.88, +2.51 | −5.27, +6.52 |
| L(1 MHz), free-running (dBc/Hz) | −76.1 | −79.4 | −75.3 |
| bias and idac, thermal and flicker | −76.5, −92.5 | −79.9, −94.8 | −75.7, −92.9 |
| ring devices, thermal and flicker | −88.3, −100.6 | −89.7, −111.2 | −87.4, −97.0 |
| ring cell supply (mW) | 0.508 | 0.413 | 0.653 |
| `rj_ps` | 2.60 | 1.66 | 2.78 |
| `bw_mhz` | 16.7 | 17.9 | 19.6 |
| `beta_early`, `beta_late` | 0.359, 0.343 | 0.366, 0.348 | 0.395, 0.368 |
| `hold_early_pct`, `hold_late_pct` | 0.475, 0.398 | 0.499, 0.423 | 0.566, 0.396 |
| `lock_us` | 17.23 | 17.23 | 17.23 |

| group, jitter after injection (ps) | tt | ss | ff |
|---|---|---|---|
| bias output | 1.09 | 0.61 | 1.29 |
| bias core | 0.64 | 0.37 | 0.69 |
| idac base | 1.25 | 0.80 | 1.32 |
| idac sum | 1.16 | 0.73 | 1.29 |
| idac units | 0.59 | 0.23 | 0.39 |
| idac feeds | 1.02 | 0.70 | 1.03 |
| vsn and vsp diodes | 0.50 | 0.35 | 0.52 |
| ring devices | 0.79 | 0.64 | 0.84 |

The model's jitter is 2.60, 1.66 and 2.78 ps at tt, ss and ff against the specification's 4 ps, with the bandwidth inside 10 to 25 MHz and lock in 17.2 µs at each. The bias output, the idac's base and sum and the feeds give about equal shares, 1.0 to 1.25 ps each at tt. The `ring` bench's figures on the cells as built are in the ring notes (Results).

### Candidate g

Figures of the cells before the last, superseded by those above. The bench's four decks were not all run on candidate g, so each row names its run. `sweep` and `settle` are the decks that `bench/bias_check.tcl` writes, run one at a time from `build/noise/` with only the corner's lines changed, and measured as the bench measures them. The start-up row is the model bench's `bias.sp` deck on the sign-off run's folders with candidate g.

| figure | unit | tt | ss | ff | run |
|---|---|---|---|---|---|
| start-up, vsn and vsp within half an LSB of their operating point (model bench deck, 10 ns ramp) | ns | 218.3 | 273.2 | 168.2 | candidate g |
| `bias_settled_ns`, `core_settled_ns` (100 ns ramp) | ns | | 211.2, 99.0 | | `bias_check ss`, bias cell as built, idac of candidate f with one-fin dumps |
| `bias_release_ns`, `core_release_ns` | ns | | 156.9, 2.3 | | as above |
| `ibias_ua` | µA | | 133.7 | | as above |
| I_ref at code 0, 32, 63 | µA | 153.8, 163.8, 173.4 | 146.8, 157.1, 167.0 | 166.1, 175.8, 185.2 | `sweep` |
| LSB at the vsn and vsp diodes | % of I_ref(32) | 0.190, 0.184 | 0.204, 0.193 | 0.172, 0.168 | as above |
| worst DNL | LSB | +0.004 | −0.012 | −0.004 | as above |
| monotonic | | 1 | 1 | 1 | as above |
| supply current at code 32 and 63 | µA | 1093, 1125 | 1130, 1163 | 1106, 1137 | as above |
| one-LSB step, worst of vsn and vsp, up and down | ns | 6.60, 7.46 | 6.44, 8.94 | 5.73, 6.05 | `settle`, candidate g |
| full-scale step, worst | ns | 14.0 | 20.2 | 10.1 | as above |
| ring, band 3, code 31 | GHz | 3.347 | 3.456 | 2.993 | as above |

The currents and LSBs are three times and equal to the first cut's, as the vsn diode is three times larger, so the DAC plan holds. The bias cell's core starts within 2.3 ns of a release and by the end of a 100 ns ramp, against the plan's 200 ns, but vbn takes about 200 ns more to charge its filter. The model bench's start-up, which ends when vsn and vsp stay within half an LSB, takes 168 to 273 ns against its 512 ns. Every one-LSB step settles to half an LSB within 8.94 ns, the slowest being the step down across the major carry on vsp at ss. A full-scale step takes up to 20 ns at ss. Both cells draw 0.77 mW at tt (range 1, code 32), against 0.14 mW for the first cut and the plan's 0.2 mW.

Candidate g was not run at the crossings.

The `ring` bench through `signoff sim` on candidate g (with a dump diode of 14 fins, whose operating-point currents equal those of 20 fins within 0.01 µA) keeps its rows and figures against the sign-off run's ring logs (in brackets), with every frequency 0.1 to 0.5 % lower.

| figure | tt | ss | ff |
|---|---|---|---|
| fmin, fmax (GHz) | 2.299, 5.422 (sign-off run 2.305, 5.436) | 2.484, 5.106 (2.489, 5.111) | 1.992, 5.196 (1.997, 5.220) |
| least band overlap (MHz) | 96.2 (95.8) | 94.8 (93.6) | 66.5 (66.4) |
| LSB in frequency (%) | 0.137 to 0.166 (0.136 to 0.166) | 0.106 to 0.149 (0.105 to 0.149) | 0.136 to 0.173 (0.136 to 0.173) |
| coverage of one range setting | 1.630 (1.631) | 1.535 (1.535) | 1.725 (1.729) |
| range 1, band 3, code 32 (GHz) | 3.295 (3.304) | 3.402 (3.408) | 2.948 (2.958) |
| ring supply at 4.0 GHz, ring, bias and idac (mW) | 1.287 (0.629) | 1.229 (0.564) | 1.532 (0.811) |

The tuning runs last 4.5 ns from an operating point. The 0.5 pF filters let vsn and vsp follow the running ring's kickback within a nanosecond, while the larger ones hold them near the operating point through the run, which may account for part of the shift. The two were not separated.

## Failures met

**Copy of one ring diode into the other.** The first landing's first `idac` summed base and DAC straight into the vsp diode and copied it into the vsn diode with a short PMOS. At ss the copy sat in triode and gave 66 uA against 85 uA. Fix: the sum in its own diode, with copies into both ring diodes.

**Bias current fell at ss.** A core in moderate inversion gave 0.87 times its tt current at ss, because the resistor's 10 % outweighed the mobility. Fix: the core in weak inversion.

**Units' tails at different voltages.** With one-fin steering switches for every bit, the MSB's tail stood 0.1 V above the LSB's at ss and the MSB fell 0.2 LSB short. Fix: steering fins in proportion to the bit.

**Dump leakage at 125 C.** One-fin 42 nm dump switches leaked 4 % of a unit at ff and 125 C. Fix: dumps 168 nm long.

**Operating-point tolerance.** With the default `reltol` the sweep showed false steps of 0.1 LSB. Fix: `reltol` at 1e-5 in the sweep.

**LSB in frequency fell at ss.** With a unit current in fixed proportion to vbn, the LSB was 0.186 % of I_ref at every corner, and the ring's frequency followed it by 0.47 to 0.67 at ss against 0.77 to 0.87 at ff. The LSB in frequency spanned 0.077 % (ss) to 0.175 % (ff), outside the plan's 0.10 to 0.18 %, and the bands did not overlap at ss (ring bench, first cut). Fix: the degenerated unit bias, whose current rises with temperature, and the unit diode's range segments.

**False operating point in the settling run.** At ss the settling run's operating point with the ring preset failed at its first time point, as the tuning decks' did. Fix: the run is tried again with `noopiter` and then with 50 gmin steps.

**Whole stages as the bench's load.** Five ring stages and eight replicas held still as whole cells ran the start-up deck for over ten minutes at ss and -40 C. Fix: only their starving devices, sized from the ring stage's netlist.

**Range steps smaller in frequency.** Feed segments of 6 and 14 fins on 40 (1.15, 1.17 and 1.11 in current) gave frequency steps of 1.05 to 1.12, because the ring follows its current by less than one. Fix: segments of 8 and 18 fins.

**Bias start-up slowed by the vbn filter.** With the bias cell at six times its current and 60 pF on vbn (corner 3.2 MHz at ss), the model bench's start-up deck settled in 549 ns at ss, beyond the sequencer's 512 ns. The core starts within 10 ns, but vbn then rises at the output current for 300 ns before its small-signal tail. Fix: the bias cell at eight times its current and 40 pF (6.4 MHz at ss), 281 ns at ss.

**Major carry with one-fin dumps.** With the units at twelve times their current and the one-fin dumps kept, the dumped MSB's 10 µA lifted its tail to 0.57 V, above sum, and its off steering device leaked 47 nA into sum: DNL −0.135 LSB at the major carry at ss (`bias_check` sweep). Fix: dump fins that follow the bit.

**LSB step down slowed by dumped tails at vss.** With the dumps sized by the bit and returned to vss, a dumped tail sat 0.3 V below a steered one. On the step from 32 to 31 the MSB's tail had to charge up from its own 10 µA before its current reached sum, the sum jumped by 1.7 LSB the wrong way, and vsn and vsp took 15.8 and 16.5 ns to settle to half an LSB at ss (`settle` deck). Fix: the dumps return into a diode held near the sum's voltage, fed at code 0 by a tenth of the sum's current.

**Operating points with a smaller dump diode.** A dump diode of 10 fins, which put the dump node at the sum's voltage at ss, stopped the model bench's bias operating point at ss (timestep too small at sum), and 14 and 16 fins left one code of the ff sweep without an operating point. Fix: 20 fins, with the dumped tails 30 to 70 mV under the steered ones.

**Decoded range stopped the operating point at ff.** A NOR and a NAND of the range bits first switched three segments in turn. Their 1-fin stack nodes were held only by leakage, and the `bias_check` code sweep at ff found no operating point at most codes, from zero bias and from the last code's point, while the same cell with inverters alone solved every code. Switching the first segment through two switches in parallel, one for each bit, solved the sweep but not the `model` bench's bias deck at ss and ff, whose first operating point failed and cost 80 to 110 CPU-seconds before `noopiter` solved it. Fix: a segment for each bit and a third, through two switches in series, for both, which gives the same four currents (vsn within 0.02 % at every range at ff). With the vsn series pair at twice its segment's fins the bias deck's first operating point still failed at tt, where it took 82 CPU-seconds before `noopiter` solved it, and at the segment's own fins it solved at once at tt, ss and ff (`model` bench through `signoff sim`), and the `bias_check` sweep at ff solved all 64 codes at every range.

## Open problems

**Noise of the shared bias.** Built as candidate h (Noise above). The `model` bench gives 2.60, 1.66 and 2.78 ps at tt, ss and ff end to end on the cells as built (Results). The sign-off run's figures at every corner are in the README's results.

**DNL under mismatch.** With the specification's threshold sigma, a one-fin 672 nm device has a current sigma of about 16 % in weak inversion, so a twelve-fin unit has about 4.6 %, and the major carry compares 32 units with 31. Matching to 0.1 LSB would need about 14 times the present unit area. Not rerun on the present cell.
