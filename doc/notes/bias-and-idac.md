# Bias and current DAC

`bias` makes the reference current of the ring and hands it to `idac` as an NMOS gate voltage, vbn. `idac` adds a base current and a 6-bit code, scales the sum by a 2-bit range trim and drives two diodes whose gate voltages, vsn and vsp, starve the ring stages, the pulse generator's replica stages and the injector. Each ring starving device carries twelve times the current of its diode. Both cells sit on the ring supply, `vring`. `bench/bias_check.tcl` measures both cells on schematic transistors at one corner.

## Cells

| cell | ports | devices | function |
|---|---|---|---|
| `bias` | vdd vss vbn | 14 | weak-inversion beta multiplier with a three-device start-up, a loop that holds a gate-source voltage across a second resistor, and an output diode that sums a third of the multiplier's current with the loop's current |
| `idac` | vdd vss vbn range0 range1 d0 d1 d2 d3 d4 d5 vsn vsp | 44 | base current plus a subtracting binary DAC (d5 the MSB) summed in one diode, two range inverters, and copies of the sum through switched segments into the NMOS diode on vsn and, through a middle diode, the PMOS diode on vsp |

The code inputs see gates only: bit k loads its line with 2^k PMOS fins and one NMOS fin. Each range bit drives one inverter and one unit-diode switch.

### bias

The core is the first landing's beta multiplier in weak inversion: a 32-fin diode and a 256-fin degenerated partner, both 336 nm long, with 5.5 kohm, so its current goes as n VT ln 8 / R and rises by about 1.7 times from -40 to 125 C. A ring that follows its starving current would follow that rise, so the output adds a current that falls with temperature. A PMOS copy of a quarter of the core current biases a 16-fin, 84 nm NMOS in weak inversion (the sense device), and a 64-fin follower holds the sense device's gate-source voltage across 22 kohm. That voltage falls by about 0.3 mV/K, and the follower's current with it. The output diode (32 fins, 336 nm, the node vbn) receives a third of the core current and all of the follower's current, so the sum rises by a few percent from -40 to 125 C, which makes up for the ring at fixed current slowing by about 6 % over the same span.

The start-up is unchanged. While the core diode is low, a weak PMOS holds node kick high, and the kick device pulls vbp down and the core diode up. The falling-current loop needs no start-up of its own, because the core current through its PMOS copy raises the follower's gate as soon as the core runs.

### idac

The DAC units run from their own diode, a 672 nm PMOS of 45 to 54 fins, so the LSB is set by fin ratios. The unit current comes from an 8-fin copy of vbn with 48 kohm in its source. That current goes as the thermal voltage over the resistor, so the LSB rises by 15 to 20 % against the sum from -40 to 125 C. The ring follows its current less closely when hot (0.64 to 0.79 at ss and -40 C against 0.50 to 0.72 at ss and 125 C), and the larger LSB keeps the LSB in frequency inside the plan's window. The range bits also switch three and six fins out of the unit diode, so the LSB rises by about 6 % for each range step, as the ring follows its current less closely at higher currents (0.83 at range 0 against 0.68 at range 3, ff at 125 C and 0.665 V).

The DAC subtracts, as in the first landing. Bit k steers its units into the summing node while dk is low and dumps them to vss through a 168 nm NMOS while dk is high. The summing diode (11 fins, 84 nm) gets the base (25/32 of the bias current) less the unselected units, so it rises with the code and every unit stays saturated whether steered or dumped.

The sum is copied into the vsn diode by a 40-fin PMOS with segments of 8 and 18 fins, and into the middle NMOS diode by a 20-fin PMOS with segments of 4 and 9 fins, each segment switched by a PMOS driven from an inverted range bit. The four range settings (range = 2 range1 + range0, 0 slowest) give 1, 1.2, 1.45 and 1.65 times the fixed part. The middle diode's copy into the vsp diode is 44/28, which puts the ring's PMOS starving current at 0.78 of the NMOS one, the flicker-optimal ratio of the peak currents.

The feed devices are 84 nm long, against 168 nm in the first landing. Their drain voltage rises with vring one for one, and their output conductance makes the starving current rise with the supply, which offsets part of the ring's own fall of frequency with a rising supply (see the ring notes).

Each ring diode has a 0.5 pF filter capacitor, vsn's to vss and vsp's to vring, so each gate stays referred to the rail of its starving device.

## Bench

`tclsh bench/bias_check.tcl CORNER` (tt, ss or ff) writes its decks and logs into `build/bias_check/CORNER/`, runs two ngspice processes at a time and prints figures as `name = value`, also written to `results.txt`. The options `-temp`, `-vdd`, `-rscale`, `-cscale` and `-range` override the corner's values and add their settings to the folder's name (`build/bias_check/ss_temp-40/`). The bench exits non-zero if ngspice fails, a transient stops before its end time, the sweep misses a code or a figure is missing.

| deck | circuit and stimulus | figures |
|---|---|---|
| `start` | vdd ramped from 0 in 100 ns, every node at 0 (`uic`), code 32 | `bias_start_ns` (from the end of the ramp until vbn stays within 2 %, 0 if already there), `bias_settled_ns` (the same from the ramp's start), `ibias_ua` (the output diode's current at 400 ns) |
| `release` | vdd on, the core diode and vbp held at the rails by bench switches until 20 ns | `bias_release_ns`, from the release until vbn stays within 2 % |
| `sweep` | an operating point at each code from 0 to 63, with `reltol` at 1e-5 | I_ref (the vsn diode's current) at codes 0, 32 and 63, the LSB (span over 63) in % of I_ref(32), the worst DNL, `monotonic`, the vsp diode's current and LSB, and the supply current of both cells at codes 32 and 63 |
| `settle` | the ring cell at band 3 with the injector (pulse low), code 31, then 32, 31, 0, 63 and 0, one step every 15 ns | settling of vsn to half an LSB for both one-LSB steps (the major carry) and both full-scale steps, the ring's frequency |

The load on vsn and vsp follows the cells. In `start`, `release` and `sweep` every starving device is a bench device held still, drain on source, which gives the gate its full capacitance, and its size is read from the `Nstarven` and `Nstarvep` lines of `cells/ring_stage.sp`: five ring stages and the pulse generator's eight replicas, and five `injector` cells with the pulse low. In `settle` the ring runs and only the replicas are held still. The output buffers and the two working taps of the top level are not in the settling deck, so its ring runs a few percent fast.

The ring's ripple on vsn is larger than half an LSB, so the bench averages vsn over one ring period, measured from n0 before the first step. The final value of each step is the mean over the last 3 ns of its 15 ns window, the LSB in volts is the full-scale step over 63, and the settling time ends at the last excursion beyond half of it.

## Results

Schematic transistors, `bias_check` bench, range 1, wire loads at 1. The last four columns are the crossings, run by `make crossings`.

| figure | unit | tt | ss | ff | ss, -40 C | ff, 125 C, 0.665 V | tt, rscale 0.9, cscale 1.1 | tt, rscale 1.1, cscale 0.9 |
|---|---|---|---|---|---|---|---|---|
| `bias_start_ns` | ns | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| `bias_settled_ns` (ramp ends at 100) | ns | 75.4 | 83.5 | 72.7 | 83.8 | 78.3 | 76.9 | 74.0 |
| `bias_release_ns` | ns | 1.30 | 1.98 | 0.68 | 1.27 | 1.69 | 1.34 | 1.25 |
| `ibias_ua` | uA | 16.97 | 16.72 | 17.82 | 15.33 | 18.76 | 19.26 | 15.15 |
| I_ref at code 0, 32, 63 | uA | 51.3, 54.6, 57.8 | 48.9, 52.4, 55.7 | 55.4, 58.6, 61.7 | 44.7, 47.4, 50.1 | 57.5, 61.5, 65.4 | 57.6, 61.3, 65.0 | 46.1, 49.1, 52.0 |
| LSB at the vsn and vsp diodes | % of I_ref(32) | 0.190, 0.184 | 0.203, 0.193 | 0.172, 0.168 | 0.181, 0.174 | 0.205, 0.196 | 0.192, 0.185 | 0.189, 0.182 |
| worst DNL | LSB | -0.003 | +0.032 | -0.001 | -0.003 | +0.067 | -0.004 | +0.002 |
| monotonic | | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| supply current at code 32 and 63 | uA | 205.6, 213.7 | 207.0, 215.4 | 212.9, 220.8 | 175.1, 181.8 | 240.2, 250.1 | 232.1, 241.3 | 184.2, 191.5 |
| one-LSB and full-scale step, worst | ns | 5.55, 8.70 | 6.07, 9.87 | 5.09, 8.07 | 5.75, 8.82 | 5.49, 8.95 | 5.31, 8.44 | 5.79, 9.01 |
| ring, band 3, code 31 | GHz | 3.349 | 3.457 | 2.996 | 3.462 | 3.202 | 3.665 | 3.078 |

The bias starts within 84 ns of the ramp's start, before the ramp ends, and leaves a released zero state within 2 ns at every corner and crossing, against the plan's 200 ns. The code is monotonic everywhere, and every step settles to half an LSB within 10 ns, the slowest being the full-scale step down at ss (9.87 ns). Both cells draw 0.144 mW at tt (range 1, code 32), against the plan's 0.2 mW. The LSB in current rises from 0.172 % (ff, -40 C) to 0.205 % (ff, 125 C) as designed, and the ring bench turns it into 0.105 to 0.173 % of frequency.

At ss the first attempt of the settling run failed on its operating point and the third option succeeded, as in the tuning decks.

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

## Open problems

**Noise of the shared bias.** The noise of the bias and the DAC reaches every stage in common through vsn and vsp, and the 0.5 pF filters act only above about 160 MHz. A first estimate from the model bench on the first landing's cells put it about 20 dB above the ring devices' own noise at 1 MHz. A lower filter corner would slow the DAC's steps beyond 10 ns, so a fix needs either more current in the bias chain or a filter placed before the DAC's summing node.

**DNL under mismatch.** With the specification's threshold sigma, a one-fin 672 nm unit has a current sigma of about 16 % in weak inversion, and the major carry compares 32 units with 31. Matching to 0.1 LSB would need about 170 times the unit area. Not rerun on the present cell.
