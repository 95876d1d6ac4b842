Design review
=============

The plan was reviewed before design work by reading it against the specification. Each finding below has its failing case, its severity, the fix taken or the reason for none, and the test or run that covers it. A run marked *not yet run* has no result behind it.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - R1
     - A pulse shorter than n0's low time only advances a slow ring, so a fast ring drifts and the tracking loop cycles between two codes. The phase-step bandwidth then depends on the step's sign.
     - blocks lock, bandwidth, model agreement
     - The pulse lasts 0.55 to 0.6 of a ring period, timed by replica ring stages with the same band and starving, so it also holds back an early rising edge. The injector is starved from vsn.
     - Reference-frequency sweep on the ring and injector at tt (``inject_check`` with ``sweep``), -0.2 to +0.2 % in 0.04 % steps: the locked edge moves monotonically through zero error, and the zero-error positions from opposite starting phases agree within 0.01 ps. Phase steps of +20 and -20 ps give beta of 0.356 and 0.359 at tt on that bench. In the transistor loop's step runs the two step signs give bandwidths of 18.1 and 16.9 MHz against the model's 17.1 and 14.7 MHz at tt (``loop`` bench, sign-off run of commit ``535e00a``). The ``logic`` bench case at beta 0.25 with two codes straddling zero error rests on one code for 2,000 cycles at five target positions.
   * - R2
     - Samplers on n0 see the edge after the pulse moved it, so tracking rests at beta tdz / ((1 - beta) 4 ns), a spur near -27 dBc.
     - blocks spur
     - The detector samples the tap of n4, with clocks from the replica one stage before the pulse.
     - ``loop`` bench spur row on the worst of the five phases: -32.3, -26.1 and -34.1 dBc at tt, ss and ff (``loop`` bench through ``signoff sim`` on commit ``2bf931a``, on 2 ps steps at tt and ss and 1.5 ps at ff, which at tt and ff read the spur 5 to 8.5 dB and 2.8 to 3.3 dB better than 0.5 ps steps, listed). The row fails at ss at code 44, the lower code where tracking rests, as the window now lies after the tap's edge (S2, listed). The window offset is measured by ``inject_check`` and on the whole circuit by the correction curve.
   * - R3
     - Seven percent band steps and an 8 % span give 1.73:1, and a binary capacitor bank gives unequal steps with a gap at the top.
     - blocks range_high, band_overlap
     - Eight equal steps of about 7.8 % from seven graded capacitors, thermometer coded, and a DAC span of about 9.5 %.
     - ``ring`` bench at every corner: overlap 103, 64 and 75 MHz at tt, ss and ff (sign-off run of commit ``535e00a``). ``make range-crossings``: at least 10.0 MHz (3.0 LSB), at ss with the passives 10 % low, 125 C and 0.665 V, short of the plan's 8 LSB (listed). The ring runs of ``make crossings``: at least 89 MHz (22 LSB) (ring notes).
   * - R4
     - A 64-cycle count resolves 1.56 %, so the band search can end 17 LSB off and the loop never locks.
     - blocks cold start, lock
     - 256-cycle band windows, both bracketing bands compared, three measured-error code steps.
     - ``logic`` bench: the target swept across a band step in 0.1 % steps with random counter phases, at each ratio on the measured tt, ss and ff tables, ends within 1 LSB of the ideal code and locks in 17.2 us. A 1 % step in 100 ns during TRACK raises lol and relocks.
   * - R5
     - Keeping whichever bracketing band the search ends on strands the DAC at an end stop.
     - blocks cold start
     - The nearer band is kept, CODE is retried in the other band, and an end stop in TRACK hops bands.
     - ``logic`` bench: the tables shifted in eighths of a band step lock with cal_fail low at each ratio and corner, a target outside every band and range raises cal_fail, and a CODE end stop is retried in the other band. The 2 % drift over 100 us holds lock at every ratio and sign on the measured tables of the cells as built. On the tt table of the cells before the bias and DAC filters, kept as a case input, the code at ratio 18 going slow reaches an end stop, and the hop clears lock as S4 requires (listed miss).
   * - R6
     - Lock survives a ratio write and a missing reference.
     - blocks logic bench
     - A CTRL write clears lock and restarts, each TRACK window checks 256 plus or minus 1 divider edges, and the watchdog gates lock.
     - ``logic`` bench: ratio writes 16 to 18 and 18 to 14 clear lock within two cycles and relock in 17.2 us, the old harmonic raises lol within 228 cycles, and a reference stopped for 2 us drops lock and raises lol within 30 ns and relocks after its return.
   * - R7
     - The transistor loop and CI exceed their time.
     - blocks the 30 minute CI aim
     - The loop bench takes the two-run form: its transistor runs start in lock (one step run of 15 periods with a step of each sign, and resting runs of 5), and the settling from the preset is the model's on the corner's correction curve and tuning runs. CI runs one bench command a core.
     - Bench times of the sign-off run in the README. A whole ``.ci/run`` took 68 minutes on 8 cores with the dj, spacing and flow benches and four faults, the rows 55 and the faults 12, against the 30 minutes aimed at (listed).
   * - R8
     - A ring noise target of -84 dBc/Hz at 1 MHz would push the ring to 4 to 7 mW.
     - degrades the power margin
     - The target is -78 dBc/Hz at 1 MHz at the worst corner.
     - ``model`` bench: L(1 MHz) free-running -76.1, -79.4 and -75.3 dBc/Hz at tt, ss and ff (sign-off run of commit ``535e00a``), still set by the bias and DAC (D5), so the -78 dBc/Hz target is met at ss only. The jitter row it serves is met (D5). A pytest case checks the integrator against a known 1/f^2 spectrum.
   * - R9
     - An inverting output buffer gives each phase a falling ring edge.
     - departs from the specification
     - The output buffer has two inverters.
     - ``cells/phasebuf.sp`` is non-inverting. The ``spacing`` bench reads each interval in the fixed order ph0 to ph4, and the planted ring-order wiring (fault ``phase_order``) reads 106 ps at tt (spacing notes) and is caught by ``signoff run`` once the row is met at every corner.
   * - R10
     - The process corners move more than mobility, so a spread estimated from mobility alone is too small.
     - misleads design
     - The spread is taken from the ring bench.
     - ``ring`` bench prints the frequency at range 1, band 3, code 32 at every corner: 3.19, 3.29 and 2.84 GHz at tt, ss and ff (sign-off run of commit ``535e00a``).

Cases from a second reading
---------------------------

These cases were found by reading the plan a second time, without simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - S1
     - The bias start-up is never simulated, so a bias that stays off passes every row.
     - blocks start-up
     - The bias has a three-device start-up circuit. The bias bench ramps the supply from zero with every node discharged, and releases a bias held at zero current.
     - ``bias_check`` at ss and ff and at the four crossings, run outside CI: the core settles by the end of a 100 ns ramp and a released zero state starts within 2.2 ns, while vbn takes up to 211 ns to charge its filter (bias and DAC notes). The ``model`` bench starts bias and DAC from a discharged state at every corner and fails beyond the 512 ns BIAS state: 217, 274 and 168 ns at tt, ss and ff (sign-off run of commit ``535e00a``).
   * - S2
     - The detector window is centred one stage before the pulse start, not on n4's edge at zero error, so tracking rests 0.20 to 0.26 % off.
     - blocks spur
     - The window is centred on n4's measured edge with injection on and zero frequency error.
     - Correction curve on the whole circuit (``model`` bench, sign-off run of commit ``535e00a``): the window's centre lies +11.7 ps from the tap's edge at zero error at tt, +22.7 ps at ss and +8.2 ps at ff, with tdz of 13.2 to 13.8 ps, against -1.9, +12.0 and -14.5 ps before the phase buffers. The centring is met at no corner and is listed, with one attempt at ss in the pulse generator notes.
   * - S3
     - After a supply step the loop stays unlocked, because most causes of loss of lock start no restart.
     - blocks relock
     - The sequencer restarts at BIAS on every cause of loss of lock except a hop, and not while inj_off or override is set.
     - ``logic`` bench: a 35 mV supply step while locked (3 % of frequency at the budgeted -0.6 sensitivity) raises lol and relocks in 18.2 us.
   * - S4
     - A band hop can slip a whole ring cycle while lock stays asserted.
     - silent phase slip
     - Every hop clears lock and asserts loss of lock until a clean TRACK window follows.
     - ``logic`` bench: drift through a band edge at each ratio hops with lol raised and relocks.
   * - S5
     - The spur row measures a chosen preset code, not a code where tracking comes to rest.
     - spur row measures the wrong case
     - The loop bench holds the codes that the correction curve places inside the detector's window, each from a locked start, then the codes beyond until the code above reads early and the code below reads late, and takes the worst spur of the codes between, where tracking rests.
     - ``loop`` bench ``spur_dbc`` on the worst of the five phases: -32.3 dBc at tt at code 29, where code 28 reads late and 30 early, -26.1 dBc at ss at code 44 of codes 44 and 45, over the limit (listed), and -34.1 dBc at ff at code 44 (``loop`` bench through ``signoff sim`` on commit ``2bf931a``). The decks hold the divider and the reference through their operating point, so none starts under ``uic`` (loop notes).
   * - S6
     - Lock is asserted on a free-running ring with injection off.
     - false lock
     - Lock needs injection on and a window without both early and late, and loss of lock clears lock.
     - ``logic`` bench: inj_off while locked with a free-running ring drops lock within two cycles and freezes the codes, and a 0.35 % beat on a 0.25 % hold range raises lol after 491 cycles.

Findings on the first landing
-----------------------------

The first landing closed the loop at tt on transistors. Its netlists, waveforms and pending list were read against the second revision of the plan, and the revision was read once more by a reviewer who had only the requirements, the plan and the landing's figures. D1 to D6 come from the landing and V1 to V5 from that reading. Figures in the last column come from the schematic unless they name the model, and name their run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - D1
     - The partly starved ring follows its starving current by only 0.15 at ss, 0.3 at tt and 0.6 at ff, so it spreads 1.65:1 over the corners and band 7, code 63 reaches only 3.74 GHz at ss.
     - blocks range_high, band_overlap, lock at ss
     - Starving devices of 240 fins at 84 nm under inverter devices of 125 and 152 fins, a bias whose output sums the multiplier's current with one that falls with temperature, gate-capacitor bands, and a four-step range trim in the DAC.
     - ``ring`` bench (sign-off run of commit ``535e00a``): fmin 2.14, 2.33 and 1.84 GHz, fmax 5.87, 5.27 and 5.79 GHz, overlap 103, 64 and 75 MHz at tt, ss and ff, and range 1, band 3, code 32 at 3.19, 3.29 and 2.84 GHz. The sensitivity to the starving current is 0.58 to 0.83 at tt, 0.41 to 0.72 at ss and 0.73 to 0.90 at ff, short of the plan's 0.8 and listed, with three attempts in the ring notes. ``make range-crossings`` and the ring runs of ``make crossings`` keep the range rows at every crossing (ring notes).
   * - D2
     - The correction per period levels off near 9 ps at offsets of 35 to 60 ps, so injection holds only about 0.23 % of frequency error at tt, less than one ff LSB.
     - blocks lock at ff, degrades bandwidth and model agreement
     - A stronger injector (50-fin switch over a 130-fin starving device) whose gate is driven by a starved inverter from vsp and vsn, so its current ramps in and out over about 100 ps.
     - Correction curve on the whole circuit (``model`` bench, sign-off run of commit ``535e00a``): hold 0.398 % late and 0.475 % early at tt, 0.423 and 0.499 % at ss, 0.396 and 0.566 % at ff. The early side meets the plan's 0.45 %, the late side does not and is listed. ``make hold`` at tt, on the injector's block bench with ideal vsn and vsp, held 0.411 % late (moving at 0.461 %) and 0.539 % early, the largest error tried. It was not run at ss or ff.
   * - D3
     - The transistor loop rests 12 ps from zero error before its first tracking step, so a +20 ps step drives the edge into the flat part of the correction curve, and beta reads 0.12 and 0.33 for the two signs.
     - blocks model_agreement
     - The wider linear range of D2, step runs that start in lock at the held code nearest the target, and a model step response taken at the same rest point with the same steps.
     - ``loop`` bench ``bw_err_pct``: 14.6, 7.7 and 7.9 % at tt, ss and ff (sign-off run of commit ``535e00a``), with the bandwidth of each step sign in the README's results.
   * - D4
     - A fully starved rail-to-rail ring runs at f = I / (C V), so 1 mV of supply moves it by about 0.14 %, about 17 to 22 ps peak-to-peak after the injection's high-pass.
     - degrades supply_dj, stretch row at risk
     - 84 nm feed devices in the DAC, whose output conductance raises the starving current with the supply.
     - ``ring`` bench, d ln f / d ln vdd at 4.0 GHz: +0.06 at tt, +0.56 at ss, -0.28 at ff. ``dj`` bench, 1 mV at 20 MHz on the ring supply, locked: ``pp_ps`` 3.79, 9.71 and 8.77 ps at tt, ss and ff against 30 ps and the 15 ps stretch row, with 9.4 to 15.6 ps when the pattern that repeats every reference period is kept, and a sensitivity at 20 MHz of -0.16, +0.40 and -0.41 (sign-off run of commit ``535e00a``).
   * - D5
     - The loop draws 0.67 mW at tt against a 3.7 mW budget while no phase-noise figure exists.
     - degrades the jitter margin
     - The model shows where the power must go: the bias and DAC's thermal noise through vsn and vsp. The bias runs at sixteen times its first cut's current, the DAC's base, sum and units at twelve and its feeds and ring diodes at six, with 80, 10 and 6.6 pF on vbn, vsn and vsp, about 1.2 mW more than the first cut at tt (bias and DAC notes, candidates a to h).
     - ``model`` bench ``rj_ps``: 2.60, 1.66 and 2.78 ps at tt, ss and ff against 4 ps, and ``loop`` bench ``power_mw`` 2.28 mW at tt (sign-off run of commit ``535e00a``). ``make power`` on the sign-off run with the 32-fin phase buffers puts 0.73 mW in the bias and 0.84 mW in the DAC (datasheet). The parts by source are in the bias and DAC notes and the phase noise plot.
   * - D6
     - The lock rules of S3, S4 and S6 exist only in the plan.
     - blocks logic_bench
     - The logic builds them as the second revision states them.
     - ``logic`` bench, 46 cases on the measured tt, ss and ff tables and curves: failures 0, two listed misses (a 2 % drift at ratio 18 that hops and clears lock, and a hop at a band edge that restarts), unknown outputs after reset 0.
   * - V1
     - An LSB of 0.2 % is wider than the 0.18 % dead zone at beta 0.30 and tdz 12 ps, so the code toggles, lock never asserts and the error dithers by 0.2 %.
     - blocks lock, cold_start and spur at ff
     - Beta 0.32 to 0.38, tdz 14 to 16 ps centred within 2 ps, and an LSB of 0.10 to 0.18 % at every code.
     - ``ring`` bench LSB 0.125 to 0.166 % at tt, 0.086 to 0.152 % at ss, 0.140 to 0.174 % at ff (sign-off run of commit ``535e00a``), under 0.10 % in range 3 at ss alone (listed). On the whole circuit tdz is 13.2 to 13.8 ps and beta late and early 0.343 and 0.359 at tt, 0.348 and 0.366 at ss and 0.368 and 0.395 at ff, so tdz lies just under 14 ps and beta at ff's early side over 0.38 (listed). The window's centre lies +11.7, +22.7 and +8.2 ps from the tap's edge, so the centring is met at no corner (listed). Logic-bench cases at beta 0.25 and at the weakest beta hold one code for 2,000 cycles.
   * - V2
     - 1/(R C) alone spans 1.49:1 between the ss and ff passives, and at the crossings the spread reaches about 1.75:1 against 2.03:1 of coverage.
     - blocks range rows at a crossing
     - A range trim of the starving current in the DAC, chosen once at start-up by one count. Its settings, 1, 1.28, 1.65 and 2.23 times its fixed part, reach ff with the passives 10 % high, which the first trim missed at 3.86 GHz.
     - ``make range-crossings``: the range rows hold at tt, ss and ff with the passives 10 % low and high, at -40 and 125 C and 0.665 and 0.735 V, fmax at least 4.92 GHz, fmin at most 2.74 GHz (ring notes).
   * - V3
     - Starving devices of 80 and 120 fins at 42 nm give threshold offsets of 2.4 and 1.9 mV, so a fully starved stage puts 0.66 to 0.82 ps of sigma on each 72 degree interval.
     - blocks spacing
     - Every starving device has 240 fins at 84 nm, a threshold offset sigma of 0.97 mV.
     - ``spacing`` bench, eight fixed seeds through ``delvtrand`` on 235 devices: 2.47, 3.21 and 2.58 ps at tt, ss and ff with 4-fin buffer inputs, set by the phase buffers' input NMOS, while the ring, injectors and taps give 0.40 ps rms an interval. With phase buffers of 24-fin input NMOS at 42 nm, 1.27 ps at tt and 1.61 ps at ff (``signoff sim`` of the bench). With 32 fins at 84 nm and a 3-fin 84 nm input PMOS, 1.39, 1.41 and 1.48 ps at tt, ss and ff on 241 devices (sign-off run of commit ``535e00a``, a new draw of offsets since the DAC's device count changed), met at every corner (spacing notes).
   * - V4
     - With every lol restarting the sequencer, every hop restarts at BIAS and inj_off restarts a search, and a hop estimated from a 256-cycle count lands outside a 0.4 % hold range.
     - blocks logic_bench, degrades drift tracking
     - A hop keeps its own sequence with one 1,024-cycle count and restarts the sequencer only without a clean window within 512 cycles. inj_off and override freeze the codes and restart nothing.
     - ``logic`` bench cases for a hop at the hold range's edge, drift through a band edge at each ratio, a failed hop, inj_off and override while locked. Every case passes on the measured tables of the cells as built. The band-edge case at ratio 16 restarts once on the tt table of the cells before the bias and DAC filters, kept as a case input, and is a listed miss.
   * - V5
     - At 0.15 to 0.2 CPU-minutes a reference period, slip sweeps and phase steps inside the model and loop benches would cost over 430 CPU-minutes with the faults.
     - blocks the 30-minute CI aim
     - The correction curve comes from one deck of two large steps, the slip sweep is a make target, the loop bench takes the two-run form with its transistor runs started in lock (one step run of 15 periods, resting runs of 5), every whole-ilcm deck holds the divider and the reference through its operating point so that none waits out a start under ``uic``, a bench's decks run side by side, the correction curve runs beside the model bench's noise decks and the loop bench's code runs, and CI runs one bench command a core.
     - Bench times of the sign-off run in the README. A whole ``.ci/run`` took 68 minutes on 8 cores, the rows 55 and the faults 12, against the 30 minutes aimed at (listed). At tt the loop bench's two resting runs are the largest part, 21 of its 47 CPU-minutes (loop notes).

Findings on the corner-closing cells
------------------------------------

The cells that closed lock at tt, ss and ff were read as netlists and bench scripts, their sign-off run was repeated on a clean clone, and the plan's third revision was read once more by a reviewer who worked its changes by hand. E1 to E7 come from the cells and the repeated run, G1 to G5 from the reading of the revision, and H1 from the locked waveforms read edge by edge. A run marked *not yet run* has no result behind it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - E1
     - Tracking holds any rest inside the detector's window, so drift can leave the edge at the window's edge, -29.1, -25.9 and -30.0 dBc at tt, ss and ff by the plan's formula, while the bench read codes near the preset.
     - blocks spur
     - Resting runs keep the held code and set the reference period so that the edge rests inside each edge of the window, with no fallback.
     - ``loop`` bench resting runs at the window's edges, *not yet run*. The present bench reads the resting codes near the preset (README).
   * - E2
     - The detector's clocks are timed by replica nodes with fixed capacitors and pass gates that the data doesn't, so the window's centre moved by 10 to 23 ps when the phase buffers grew.
     - blocks spur
     - Every replica node carries a ring node's devices, each clock passes one tap buffer, and the window is set by the choice of taps and a trim.
     - ``model`` bench window centre at tt, ss and ff and in ``make wire2``, *not yet run* on such cells. Now +11.8, +22.7 and +8.2 ps (listed). A design with loaded replica nodes, run with the window bench on the schematic, put the centre at ratio 16 at +0.4, +3.6 and -5.3 ps at tt, ss and ff, and cost 6 CPU-minutes more in the ``loop`` bench at tt, so it is not in the cells (pulse generator notes, listed).
   * - E3
     - With the window off centre tracking can rest 0.32 % slow at ss against a late hold of 0.424 %, a 1.3 mV supply step from a slip.
     - degrades drift tracking
     - The centred window of E2, and a late hold of 0.45 %.
     - ``model`` bench hold range at every corner and ``make hold``. Now 0.393 to 0.424 % late (listed).
   * - E4
     - The injector's switch limits its current while its gate ramps, so beta follows that device's threshold, 0.19 to 0.22 at ss and -40 C and 0.47 to 0.48 at ff with 0.665 V and 125 C.
     - blocks bandwidth at the crossings
     - Each injector segment is a scaled copy of a ring stage's pull-down, so beta is a ratio of currents.
     - ``make crossings`` and the ``model`` bench's beta, *not yet run* on such an injector (listed).
   * - E5
     - The binary DAC's major carry spans -0.56 to +0.21 LSB of differential nonlinearity over 12 seeds, so about one part in twenty has a step wider than the dead zone and its tracking limit-cycles.
     - blocks lock on some parts
     - The upper bits as equal unary segments decoded in the logic, and the largest code step over 8 seeds printed by the ``ring`` bench.
     - ``ring`` bench largest code step over 8 seeds, *not yet run* (segmented DAC not yet built, listed).
   * - E6
     - The repeated sign-off run took 83 minutes on eight cores and 528 CPU-minutes, over four hours on two cores against the 120 minutes after which a run can't land.
     - blocks landing on a two-core machine
     - Each bench brought toward its allotment of the Benches section by fewer, shorter and smaller decks, each shortened deck checked against the long one at tt, each bench printing its CPU by deck, one deck runner for every bench, the flow run with padding and fewer threads, and every deck whose reference fires the detector's clocks started at 1.5 ps at ff, where 2 ps steps stopped on the late clock's edge.
     - One whole ``.ci/run`` of commit ``535e00a`` on a clean clone took 217.5 CPU-minutes and 43.3 minutes on 8 cores, and that of commit ``9d7b2bf`` 203.7 CPU-minutes and 39.9 minutes, over the Budgets' 200 (listed), with every row, corner and fault that ran before and all four faults caught. Three mismatch decks of the spacing bench at ss needed a second attempt. Each bench's share and its wall time on two cores are in the README (Sign-off cost), and each shortened deck's figures beside the long deck's at tt in the bench's notes.
   * - E7
     - At ff the quarter-size injector's correction curve is too short for the model's fit, so the bandwidth row has no figure and the fault is an error.
     - blocks the fault's catch
     - The model's bandwidth from the curve's slope at zero error and its step response from the curve as measured.
     - Planted fault ``injector_quarter`` at every corner: 5.8, 6.0 and 1.1 MHz at tt, ss and ff against the 10 MHz floor, caught in the sign-off run of commit ``f301908``. The correction curve takes a side short of the model's 20 ps step as measured and says so.
   * - G1
     - With ring-node loads on the replicas adjacent taps lie T/10 apart with opposite edges, so no pair of whole taps gives the window, and a window fixed in picoseconds can't suit every ratio.
     - blocks lock at ratio 18
     - tdz of 0.060 to 0.066 T from a trim that scales with the ring.
     - ``model`` bench tdz at ratios 14, 16 and 18, *not yet run*. The window bench on the loaded replica design, which is not in the cells, read 0.063 to 0.065 T at ratios 14 and 16 and 0.059 to 0.060 T at ratio 18 at tt, ss and ff.
   * - G2
     - Taps move the centre in whole stages, and the pulse path's fixed gates stay uncancelled, so a window centred at tt lies about 4.8 ps off at ss.
     - blocks spur at ss
     - Copies of the pulse path's gates in both clock paths, a sub-stage trim, and the centre within 0.008 T at every ratio.
     - ``model`` bench window centre at ratios 14, 16 and 18 at every corner, *not yet run*. The window bench on the loaded replica design read -0.028 to +0.066 T over the three ratios, since copies of the gating and driver don't follow the band (pulse generator notes).
   * - G3
     - With the ramp timed in whole stages beta follows the ring's current sensitivity, 0.235 to 0.414 over corners, and hard segments a stage apart leave flats in the curve.
     - blocks bandwidth
     - Injector segments as scaled copies of a ring stage's pull-down, at most half a stage apart.
     - ``model`` bench beta and hold range at the band and code extremes, *not yet run*.
   * - G4
     - One decaying step samples offsets about 5 ps apart near the window's edge, so the centre and tdz are known only to about 2.6 ps.
     - blocks spur judgement
     - The window from a settled run's clock edges and the sampler's own aperture offset.
     - The window measurement's tests (a window read from a falling clock edge, an aperture offset of the wrong sign, an unsettled, missing or garbled record) and the window bench at tt, ss and ff. The ``model`` bench and the resting runs don't read it yet, *not yet run* there.
   * - G5
     - With a window fixed in picoseconds the spur at ratio 18 reads up to 1.5 dB worse than at ratio 16, where alone it is judged.
     - blocks spur at ratio 18
     - A window in fractions of T, and resting runs at ratios 14, 16 and 18.
     - ``loop`` bench resting runs at every ratio, *not yet run*.
   * - H1
     - The pulse moves the rising edges of n1 and n3 (ph3 and ph4) 5.5 to 6.7 ps early once a period, so their spur is up to 12 dB above ph0's, on which alone the spur was read.
     - blocks spur, degrades spacing in lock
     - The spur taken on the worst phase, and the pulse timed so that its start meets n0's natural falling edge at zero error.
     - ``loop`` bench spur, displacement and interval error on every phase (phase figures in the loop tests). The resting run at code 30 of the sign-off run of commit ``4743582`` at tt, run again with every phase recorded, read ph3 and ph4 displaced 6.4 and 6.6 ps once a period, the others 0.4 to 0.7 ps, and the worst mean interval 0.44 ps short, with the worst spur on ph0 at -42.2 dBc. The pulse's timing is not yet changed.

Changes to the plan
-------------------

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - change
     - reason
     - test or run
   * - The band reaches ``ring_stage``, ``ring`` and ``pulsegen`` as seven thermometer lines, band1 to band7, decoded in the logic, in place of b0 to b2.
     - A decoder in every ring stage and replica stage would add about 150 devices to the transistor loop.
     - ``ring`` bench, all eight bands.
   * - The band bank is made of PMOS gate capacitors, whose channel is driven to vdd or vss by the band line, in place of ideal capacitors switched by PMOS devices.
     - Ideal capacitors scale with cscale while the ring's own device capacitance moves the other way over the corners, so at ss the band steps outgrew the DAC span (overlap 1.9 LSB). Gate capacitors follow the devices.
     - ``ring`` bench: band steps 5.2 to 7.2 % over the corners, least overlap 66 MHz (15.6 LSB) at ff.
   * - The range trim's settings are 1.14 to 1.26 apart in frequency rather than about 1.15, and the ring follows its starving current by 0.41 to 0.90 rather than 0.8 or more.
     - The top setting carries the passives' spread at ff, and 4.0 GHz stays in setting 2, in band 4 or 5, where beta holds the bandwidth row (ring notes, Failures met). Each stage waits for its input to turn the inverter device on, a delay that does not scale with the starving current (ring notes, three attempts). The DAC's unit current rises with temperature and with the range, which holds the LSB in frequency near 0.10 to 0.18 %.
     - ``ring`` bench: LSB 0.125 to 0.166 % at tt, 0.086 to 0.152 % at ss (under 0.10 % in range 3 alone, listed) and 0.140 to 0.174 % at ff.
   * - The detector's clocks pass through two copies of the tap buffer.
     - The detector sees n4 behind its tap buffer, 17 ps after the ring node at tt, which put the window off centre.
     - ``inject_check`` window offset.
   * - The bias and DAC draw about 1.4 mW at tt, against the plan's 0.2 mW.
     - Their thermal noise reaches every ring stage at once through vsn and vsp, and at the plan's currents it set the model's jitter near 11 ps at tt and ff. Higher mirror currents and filters on vbn, vsn and vsp bring it under 4 ps at every corner (bias and DAC notes).
     - ``model`` bench ``rj_ps`` and ``loop`` bench ``power_mw`` (sign-off run).
   * - The phases take their own buffer, ``phasebuf``, with an input NMOS of 32 fins at 84 nm and an input PMOS of 3 fins at 84 nm, and ``outbuf`` stays the tap buffer.
     - The 4-fin input NMOS of ``outbuf`` set most of the phase spacing error (2.47 to 3.21 ps). Growing only the phase buffers keeps one phase buffer and one tap buffer on every ring node and leaves the pulse generator's clock buffers as they were.
     - ``spacing`` bench, 1.39, 1.41 and 1.48 ps at tt, ss and ff (sign-off run of commit ``535e00a``). The ring runs about 8 % slower at a fixed code than with ``outbuf``, and the ``ring`` bench keeps the range rows with fmax 5.27 GHz at ss and 5.79 GHz at ff. The heavier nodes moved the detector's window late (S2).
