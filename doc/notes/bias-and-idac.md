# Bias and current DAC

`bias` makes the reference current of the ring and hands it to `idac` as an NMOS gate voltage, vbn. `idac` adds a base current and a 6-bit code and drives two diodes whose gate voltages, vsn and vsp, starve the ring stages, the pulse generator's replica stages and the injector. Each starving device carries ten times the current of its diode. `bench/bias_check.tcl` measures both cells on schematic transistors at one corner.

## Cells

| cell | ports | devices | function |
|---|---|---|---|
| `bias` | vdd vss vbn | 7 | weak-inversion beta multiplier with a three-device start-up. vbn is the gate of the multiplier's own diode |
| `idac` | vdd vss vbn d0 d1 d2 d3 d4 d5 vsn vsp | 28 | base current plus a binary DAC (d5 the MSB), summed at a quarter of I_ref and copied into the NMOS diode on vsn (8 fins) and the PMOS diode on vsp (12 fins) |

The two cells put 35 devices, one resistor and two capacitors into the loop deck. The code inputs see gates only: each bit loads its line with one PMOS and one NMOS gate, 2^k PMOS fins and one NMOS fin for bit k.

### bias

The core is a beta multiplier in weak inversion. The diode has 32 fins and its degenerated partner 256 fins, both 336 nm long, so about 0.09 V stands across the 5.5 kohm resistor and the current goes as n VT ln 8 / R. It rises by 22 % at ss, where the temperature gains more than the resistor's 10 %, and falls by 15 % at ff, which is the sign the ring's spread asks for. A core in moderate inversion did the opposite (see the failures below). The PMOS mirror is 64 fins at 336 nm, in weak inversion, which leaves 0.21 V on the degenerated device at ss and keeps its offset to 0.9 mV (one sigma).

The multiplier also has a zero-current state. While vbn is low, a weak PMOS holds node kick high, and the kick device pulls vbp down and vbn up. Once vbn is up, the sense NMOS pulls kick to vss and the kick device is off by 0.3 V. The start-up branch then draws 0.2 uA at tt. With the kick device removed, a zero state released at ss and -40 C took 2.5 us to leave on leakage alone. With it, vbn is within 2 % of its final value 2.3 ns after release at every corner.

### idac

The LSB is 0.15 % of I_ref, about 1/630 of the base current. Taken off the base mirror, each unit fin would need some 660 fins of base. The DAC therefore runs its units from their own diode, a 30-fin PMOS 672 nm long that takes 1/16 of the bias current (1.05 uA at tt). Each one-fin unit then carries 35 nA, and the LSB is set by fin ratios alone. The units are long for matching, and bit k has 2^k of them.

The DAC subtracts. Bit k steers its units into the summing node while dk is low and dumps them to vss through a 168 nm NMOS while dk is high. The summing node gets the base (44/32 of the bias current) less the unselected units, so it rises with the code, and every unit stays saturated whether steered or dumped, which keeps their shared gate still when the code steps. The steering PMOS has as many fins as its bit has units, so all tails sit at one voltage.

The sum is taken at a quarter of I_ref, in a 40-fin PMOS diode 168 nm long and in weak inversion. A 160-fin copy feeds the vsn diode. A 40-fin copy feeds a 40-fin NMOS diode (mid), whose 160-fin copy sinks the current of the vsp diode. All copies are long and in weak inversion, so they stay out of triode with about 0.17 V across them at ss.

| branch, tt, code 32 | uA |
|---|---|
| bias core, both branches, and start-up | 32.95 |
| unit bias, and all 63 units | 1.05, 2.25 |
| summing diode | 21.63 |
| vsn feed and diode | 84.58 |
| mid feed and diode | 21.89 |
| vsp feed and diode | 85.74 |
| total from vdd | 250.2 |

Each ring diode has a 0.5 pF filter capacitor, vsn's to vss and vsp's to vdd, so each gate stays referred to the rail of its starving device. With the diode's 1.5 kohm and the gates of the load, vsn's time constant is about 1 ns, which settles a full-scale step in 7 ns. It also limits the bandwidth of the idac's own noise, which every starving device receives in common. The noise model should count it.

## Bench

`tclsh bench/bias_check.tcl CORNER` (tt, ss or ff) writes its decks and logs into `build/bias_check/CORNER/`, runs two ngspice processes at a time and prints figures as `name = value`, also written to `results.txt`. The options `-temp`, `-vdd`, `-rscale` and `-cscale` override the corner's values and add their settings to the folder's name (`build/bias_check/ss_temp-40/`). A corner takes about 4.5 minutes of wall time and 5 to 6 CPU-minutes, most of it in the settling run. The bench exits non-zero if ngspice fails, a transient stops before its end time, the sweep misses a code or a figure is missing.

| deck | circuit and stimulus | figures |
|---|---|---|
| `start` | vdd ramped from 0 in 100 ns, every node at 0 (`uic`), code 32 | `bias_start_ns` (from the end of the ramp until vbn stays within 2 %, 0 if already there), `bias_settled_ns` (the same from the ramp's start), `ibias_ua` (the bias diode's current at 400 ns) |
| `release` | vdd on, vbn and vbp held at the rails by bench switches until 20 ns | `bias_release_ns`, from the release until vbn stays within 2 % |
| `sweep` | an operating point at each code from 0 to 63, with `reltol` at 1e-5 | I_ref (the vsn diode's current) at codes 0, 32 and 63, the LSB (span over 63) in % of I_ref(32), the worst DNL, `monotonic`, the vsp diode's current and LSB, and the supply current of both cells at codes 32 and 63 |
| `settle` | the ring cell at band 3 with the injector (pulse low), code 31, then 32, 31, 0, 63 and 0, one step every 15 ns | settling of vsn to half an LSB for both one-LSB steps (the major carry) and both full-scale steps, the ring's frequency |

The load on vsn and vsp follows the cells: the ring's five stages and five injector devices (one real, four dummies), and the pulse generator's seven replica stages. In `start`, `release` and `sweep` every starving device is a bench device held still, drain on its source, which gives the gate its full capacitance. In `settle` the ring runs and only the replicas are held still. vsn therefore carries twelve 80-fin gates and five 40-fin gates, vsp twelve 120-fin gates. The output buffers and the two working taps of the top level are not in the settling deck, so its ring runs a few percent fast.

The ring's ripple on vsn (0.4 mV peak-to-peak at tt) is larger than half an LSB (about 90 uV), so the bench averages vsn over one ring period, measured from n0 before the first step. The final value of each step is the mean over the last 3 ns of its 15 ns window, the LSB in volts is the full-scale step over 63, and the settling time ends at the last excursion beyond half of it.

## Results

Schematic transistors, `bias_check` bench, wire loads at 1.

| figure | unit | tt | ss | ff |
|---|---|---|---|---|
| `ibias_ua` | uA | 16.42 | 20.07 | 14.00 |
| `bias_start_ns` | ns | 0 | 0 | 0 |
| `bias_settled_ns` (ramp ends at 100) | ns | 76.4 | 87.1 | 68.0 |
| `bias_release_ns` | ns | 1.73 | 2.31 | 1.03 |
| I_ref at code 0, 32, 63 | uA | 80.45, 84.58, 88.55 | 88.34, 91.66, 94.68 | 70.98, 74.75, 78.40 |
| LSB at the vsn diode | % of I_ref(32) | 0.152 | 0.110 | 0.158 |
| vsp diode current at code 32 | uA | 85.74 | 95.96 | 76.44 |
| LSB at the vsp diode | % | 0.149 | 0.124 | 0.154 |
| worst DNL | LSB | -0.007 | -0.067 | +0.001 |
| monotonic | | 1 | 1 | 1 |
| supply current at code 32 and 63 | uA | 250.2, 260.4 | 284.3, 293.6 | 220.1, 229.4 |
| one-LSB step, up and down | ns | 3.74, 3.51 | 3.81, 3.50 | 3.30, 3.13 |
| full-scale step, up and down | ns | 4.75, 6.53 | 5.11, 6.81 | 4.00, 6.23 |
| LSB on vsn | uV | 187 | 194 | 136 |
| ring, band 3, code 31 | GHz | 3.787 | 2.752 | 4.592 |

The power at tt is 0.175 mW for both cells. The one-LSB step at the major carry takes about 3.5 ns although it is small, because every tail moves and the charge they draw disturbs vsn by several LSB before the filter recovers.

The bench was also run once at each crossing of the corners.

| figure | unit | ss, -40 C | ff, 125 C, 0.665 V | tt, rscale 0.9, cscale 1.1 | tt, rscale 1.1, cscale 0.9 |
|---|---|---|---|---|---|
| `ibias_ua` | uA | 12.16 | 23.02 | 18.87 | 14.51 |
| `bias_settled_ns` | ns | 75.2 | 82.6 | 78.0 | 74.9 |
| `bias_release_ns` | ns | 1.91 | 1.94 | 1.78 | 1.68 |
| I_ref at code 32 | uA | 61.02 | 116.01 | 95.82 | 75.53 |
| LSB at the vsn and vsp diodes | % | 0.154, 0.150 | 0.139, 0.142 | 0.149, 0.148 | 0.154, 0.150 |
| worst DNL | LSB | -0.005 | +0.045 | -0.012 | -0.005 |
| monotonic | | 1 | 1 | 1 | 1 |
| supply current at code 32 | uA | 180.0 | 348.3 | 284.2 | 223.0 |
| one-LSB and full-scale step, worst | ns | 4.56, 7.23 | 3.04, 6.02 | 3.70, 6.35 | 3.75, 6.67 |
| ring, band 3, code 31 | GHz | 2.872 | 4.411 | 3.688 | 3.903 |

The start-up and the release work at every corner and crossing, the bias current stays between 12.2 and 23.0 uA, and the code is monotonic everywhere. The slowest step is the full-scale step down at ss and -40 C, where the diodes carry the least current.

## Mismatch

Two runs outside the bench, at tt, shift each device's threshold through `delvtrand` by the sigma of the specification, 30 mV / sqrt(nfin x L / 21 nm), on the sweep deck. One sigma on one device at a time adds up in quadrature to 6.1 % of I_ref at the vsn diode and 7.3 % at the vsp diode. The largest parts are the bias diode (3.7 %), the bias PMOS mirror (2.5 % each), the mid pair (2.5 and 3.2 %, vsp only) and the summing diode (2.4 %). Eight fixed seeds with every device drawn gave I_ref(32) from 79.1 to 92.9 uA and LSBs from 0.141 to 0.167 %. The worst DNL of each seed, mostly at code 32, was +2.88, +0.94, -0.87, -0.44, +1.24, +1.05, -0.67 and -1.59 LSB, and two seeds were not monotonic. A one-fin unit 672 nm long has a threshold sigma of 5.3 mV, about 16 % of its current in weak inversion, and the major carry compares 32 units with 31.

## Failures met

**Copy of one ring diode into the other.** The first `idac` summed base and DAC straight into the vsp diode and copied it into the vsn diode with a 12-fin PMOS of the diode's own 42 nm. At ss the copy had 0.22 V across it against 0.48 V on the diode, sat in triode and gave 66 uA against 85 uA, with an LSB of 0.080 % at vsn against 0.131 % at vsp. Fix: the sum in its own long diode at a quarter of I_ref, with long weak-inversion copies into both ring diodes.

**Bias current fell at ss.** A first core in moderate inversion (84 nm, 2-fin diode) gave 0.87 times its tt current at ss, because the resistor's 10 % outweighed the mobility. Fix: the core in weak inversion, 1.22 times at ss.

**Units' tails at different voltages.** With one-fin steering switches for every bit, the MSB's tail stood 0.1 V above the LSB's at ss, and the unit's drain-induced barrier lowering left the MSB 0.2 LSB short at tt. Fix: steering fins in proportion to the bit.

**Dump leakage at 125 C.** One-fin 42 nm dump switches leaked 1.8 nA each at ff and 125 C, 4 % of a unit, which every bit loses while steered in, so each carry gained about one tenth of an LSB (DNL +0.14 at code 32, ff, 125 C, 0.665 V). Fix: dumps 168 nm long, 0.5 nA.

**Mismatch of I_ref.** The first sizes gave 26 % of I_ref per sigma. The bias's PMOS mirror (8 fins, 42 nm) alone moved it by 18 % per sigma of each device. Fix: that mirror at 64 fins and 336 nm, and the bias diode, the base and the unit bias at 336 nm, for 6 to 7 %.

**Operating-point tolerance.** With the default `reltol` of 1e-3 the sweep at tt with rscale 0.9 showed steps of -0.09 and +0.10 LSB at codes 8 and 9, which vanished at tighter tolerances. Tightening `vntol` and `abstol` as well made operating points fail at ff (code 26) and at tt with rscale 0.9 (code 38). Fix: `reltol` alone at 1e-5.

## Open problems

**LSB at ss.** At ss the LSB is 0.110 % of I_ref at the vsn diode and 0.124 % at the vsp diode, against 0.152 and 0.149 % at tt, under the 0.14 % that the architecture asks of the ring. At 0.665 V and 125 C each ring diode needs about 0.5 V, so the device that feeds it has 0.16 to 0.17 V, and its output conductance takes part of each step from the diode. A copy of twice the fins (a 320-fin feed) raised the current at ss as well and moved the LSB only to 0.111 %. The crossing at ss and -40 C holds 0.154 %, and ff at 125 C and 0.665 V gives 0.139 %, so the loss comes from low supply and high temperature together. A fix needs more headroom at the ring, which its current density sets (10.5 uA per fin at tt): more fins for the same current in the starving devices and in both diodes. The ring bench decides whether the ring's own frequency slope makes this better or worse.

**DNL under mismatch.** With the specification's threshold sigma, the major carry differs from one LSB by about 1.3 LSB (one sigma), and a quarter of the seeds are not monotonic. The tracking loop's dead zone (0.18 %) is only 1.2 LSB wide, so some codes will not rest. Matching to 0.1 LSB would need about 170 times the unit area, and its gate capacitance would slow the unit diode past the 10 ns step. A segmented DAC with unary upper bits, or a wider dead zone, would be a change of the architecture and has not been tried.

**Ring spread.** The settling run's ring (band 3, code 31, no output buffers) runs at 3.787 GHz at tt, 2.752 GHz at ss (-27 %) and 4.592 GHz at ff (+21 %), wider than the 17 % either way in the frequency plan, although I_ref is 8 % higher at ss and 12 % lower at ff. The ring bench owns this figure.

## Not run

No ring or loop bench, no noise (`.noise` of the idac's devices into the starving gates), no supply-ripple run, no doubled wire loads and no mismatch inside the bench. The mismatch figures come from one-off runs at tt only.

## DAC span too small for the ring

With an LSB of 0.15 % of I_ref, the ring bench at tt measured an LSB of 0.045 % of the ring's frequency and an overlap of -188 MHz between adjacent bands. The ring is only partly starved: its frequency moves by about a quarter to a third of the starving current (0.30 % of frequency for 1.3 % of current with ideal gate voltages at tt, band 3). The DAC units were raised from 2/32 to 7/32 of the bias current, and the base from 44/32 to 49/32 so that code 32 stays near 84 uA. The LSB is now about 0.5 % of I_ref, and the ring bench's figures are in the README. The bias bench figures above were taken before this change. Rerun at tt after it, the bench gives I_ref of 70.3, 84.4 and 97.7 uA at codes 0, 32 and 63, an LSB of 0.514 % of I_ref, a worst DNL of -0.025 LSB, monotonic, one-LSB and full-scale settling of 2.7 and 5.3 ns, and 258 uA of supply at code 32. It has not been rerun at ss and ff. A ring that follows its starving current more closely, with stronger inverter devices against smaller starving devices, would restore the smaller LSB and is left for later work.
