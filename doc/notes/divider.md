# Divider

## Design

The divider counts the tap of ring node n2 down to the reference rate. A TSPC divide-by-two prescaler runs at the clock rate and clocks a five-bit shift register of TSPC flops at half rate, which counts 7, 8 or 9 half-rate cycles. The block has 68 devices.

Every TSPC flop inverts, so `bit1`, `bit3` and `bit5` carry the complements of count bits q1, q3 and q5, and `bit2` and `bit4` carry q2 and q4 directly. The first stage of each flop follows its input while the clock is low, so at each rising edge `sample2` and `sample5` give q1 and !q4 without extra inverters. The feedback gate is merged into the first stage of flop 1 and sets the next q1:

    q1 next = (r1 & !q5) | (!q4 & (!q3 | (q1 & r0)))

The output `div` is q5 through one inverter. In each ratio the count cycle holds one run of ones, so `div` has exactly one rising edge per period.

| r1 | r0 | ratio | q1 next | div high |
|---|---|---|---|---|
| 0 | 0 | 14 | !q3 & !q4 | 3 of 7 half-rate cycles |
| 0 | 1 | 16 | !q4 & (!q3 \| q1) | 4 of 8 |
| 1 | 0 | 18 | !q5 \| (!q4 & !q3) | 5 of 9 |
| 1 | 1 | 18 (reserved code) | !q5 \| (!q4 & (!q3 \| q1)) | 5 of 9 |

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | |
| clk | input | ring tap through the tap buffer, rail to rail |
| rst_n | input | low holds the count at zero and `div` low |
| r0, r1 | input | ratio code, static levels |
| div | output | divided clock, drives the logic's input and its route |

## Reset and ratio changes

While `rst_n` is low, flop 1 loads zero on every half-rate edge, so the count is zero and `div` is low after five half-rate cycles (10 clock cycles) with the clock running. The prescaler has no reset and runs freely. The first rising edge of `div` comes on the fifth half-rate edge after `rst_n` rises, about 10 clock cycles later.

Ratios 14 and 16 and the reserved code reach their count cycle from every state. Ratio 18 reaches it from every state except the alternating pair 01010 and 10101, which needs two wrong bits at once and is cleared only by reset. A change of `r0` and `r1` while the divider runs needs no reset: at worst flop 1 samples one wrong bit, and every ratio recovers from that within 17 half-rate cycles, two periods at most. These properties were checked by enumerating the 32 states of the count logic, not by simulation.

## Results

Schematic transistors with the specification's wire loads, from `bench/divider_check.tcl`. The bench drives `clk` from an ideal pulse through two kit inverters (2 and 4 fins) and loads `div` with 1 fF and a 2-fin inverter. At each clock of the sweep (3.0, 4.0, 5.5, 6.6, 7.6, 11 and 15 GHz) it measures two consecutive `div` periods of every ratio in clock cycles. Power and edges are for ratio 16 at 4 GHz, with edges from 10 to 90 %.

| run | required clock | divides correctly up to | power | div rise, fall |
|---|---|---|---|---|
| tt | 7.6 GHz | 15 GHz, top of sweep | 5.1 uW | 17.8 ps, 14.1 ps |
| ss | 6.6 GHz | 15 GHz, top of sweep | 4.6 uW | 26.4 ps, 20.0 ps |
| ff | 7.6 GHz | 15 GHz, top of sweep | 6.1 uW | 12.8 ps, 10.6 ps |
| sscold (ss at -40 C) | 5.5 GHz | 15 GHz, top of sweep | 4.1 uW | 20.1 ps, 15.9 ps |
| ffhot (ff at 0.665 V, 125 C) | 7.6 GHz | 15 GHz, top of sweep | 5.3 uW | 17.8 ps, 14.1 ps |
| ss, wire=2 | 5.5 GHz | 11 GHz | 6.8 uW | 44.7 ps, 33.6 ps |

The bench prints these figures, and exits non-zero when ngspice fails, when a transient stops early or when a measure is missing at or below the required clock.

| figure | meaning |
|---|---|
| ratio14_ok, ratio16_ok, ratio18_ok | 1 when every measured period is within 0.25 clock cycles of the ratio, at every clock up to the required one |
| reset_ok | 1 when `div` stays below 0.1 vdd during reset |
| fmax_ghz | highest clock of the sweep up to which every ratio divides correctly |
| fmax_required_ghz, fmax_ok | the run's required clock, and 1 when fmax_ghz reaches it |
| power_uw, div_rise_ps, div_fall_ps | ratio 16 at 4 GHz |

Below each limit every period was exactly 14, 16 or 18 clock cycles, and `div` stayed low during reset in every run. With doubled wire loads at ss, ratio 14 divided by 16 at 15 GHz, because `bit3` reached the feedback gate too late for the !q3 term. A run takes 7 to 10 minutes of one CPU.

Two scratch decks outside the bench, with the same source and loads, looked at `div` between its edges. At ss and 5.5 GHz `div` rose at most 21 mV while low and fell at most 37 mV while high, and at ff and 7.6 GHz 8 mV and 2 mV. A third scratch deck at tt and 7.6 GHz switched the code six times while running, at three offsets within a half-rate cycle. Every period was 14, 16 or 18 clock cycles, and the new ratio took over within one period.

## Crossings

`tclsh bench/divider_check.tcl CORNER` takes the options `-temp`, `-vdd`, `-rscale` and `-cscale`, which override the corner's values and add their settings to the run's name and folder (`build/divider_check/ss_temp-40/`). The required clock stays the process corner's. The bench prints the settings it ran at before the sweep. `make crossings` runs it at the crossings of the corners, and each row below is one such run, made outside the make target with the same arguments.

| crossing | arguments | required clock | divides correctly up to | power | div rise, fall | ratio and reset figures | result |
|---|---|---|---|---|---|---|---|
| ss, -40 C | `ss -temp -40` | 5.5 GHz | 15 GHz, top of sweep | 4.13 uW | 20.1 ps, 15.9 ps | all 1 | met |
| ff, 125 C, 0.665 V | `ff -temp 125 -vdd 0.665` | 7.6 GHz | 15 GHz, top of sweep | 5.31 uW | 17.8 ps, 14.1 ps | all 1 | met |
| tt, rscale 0.9, cscale 1.1 | `tt -rscale 0.9 -cscale 1.1` | 6.6 GHz | 15 GHz, top of sweep | 5.13 uW | 17.8 ps, 14.1 ps | all 1 | met |
| tt, rscale 1.1, cscale 0.9 | `tt -rscale 1.1 -cscale 0.9` | 6.6 GHz | 15 GHz, top of sweep | 5.13 uW | 17.8 ps, 14.1 ps | all 1 | met |
| ff, rscale 1.1, cscale 1.1 | `ff -rscale 1.1 -cscale 1.1` | 7.6 GHz | 15 GHz, top of sweep | 6.06 uW | 12.8 ps, 10.6 ps | all 1 | met |
| ss, rscale 0.9, cscale 0.9 | `ss -rscale 0.9 -cscale 0.9` | 6.6 GHz | 15 GHz, top of sweep | 4.57 uW | 26.4 ps, 20.0 ps | all 1 | met |

Every period at every clock of the sweep was exactly 14, 16 or 18 clock cycles. The ring's fastest setting at the crossings is 6.91 GHz (ss with the passives 10 % low, -40 C and 0.735 V, ring notes, Crossings), so the architecture's 1.2 times it (Blocks) is 8.3 GHz, inside the sweep. The first two rows repeat the sscold and ffhot runs of the results. The block has no resistor or capacitor besides its wire loads, so the passive crossings give the figures of their process corner. The first four rows took 236 to 256 CPU-seconds each, on the earlier required clocks of 5.5 GHz at ss and 6.6 GHz at tt, and the last two 5.6 to 5.7 CPU-minutes on a loaded machine.

The required clocks of 7.6 GHz at tt and ff and 6.6 GHz at ss are 1.2 times the ring's fastest setting at those corners (5.88, 5.28 and 5.79 GHz, ring notes, Results). The tt and ss rows of the results were run again with them (`tclsh bench/divider_check.tcl tt` and `ss`) and read the same figures, and the ff row already required 7.6 GHz.

## Design failures

Ratio 16 divided by 14 at tt and 7.6 GHz in the first netlist. The clocked PMOS of the merged feedback gate sat at the supply end of the pull-up, so the gate's inner nodes charged to vdd while the clock was low and shared that charge with `sample1` while it was high, which flipped the sampled bit. The clocked PMOS now sits next to `sample1`.

A four-flop shift register can't count nine with one `div` edge per period, because a nine-bit cycle with one run of ones repeats a four-bit window, and the first four-flop gate, enumerated before any simulation, gave `div` several edges per period at ratios 16 and 18. A search of four-flop counters with two gated flops found none with up to seven gate inputs. The counter has five flops.

The first five-flop feedback gate, without the q1 term, left ratio 16 as a plain Johnson counter. Half of its 32 states never reach the count cycle, and a ratio change at the wrong moment could leave the divider in one of them, dividing by 16 with several `div` edges per period. The q1 term (two devices) makes ratio 16 self-correcting.

The DC operating point does not converge with the TSPC nodes floating, so the bench starts the transient from zero with `uic`. At ff and 4 GHz a 2 ps maximum step stopped the transient with "timestep too small" in the clock driver. The bench uses 1 ps, or a hundredth of the clock period where that is shorter.

## Not run

Mismatch, supply noise, the project's output buffer as the clock source and the whole loop were not run with this block.
