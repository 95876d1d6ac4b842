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
     - Reference-frequency sweep on the ring and injector at tt (``inject_check`` with ``sweep``), -0.2 to +0.2 % in 0.04 % steps: the locked edge moves monotonically through zero error, and the zero-error positions from opposite starting phases agree within 0.01 ps. Phase steps of +20 and -20 ps give beta of 0.356 and 0.359 at tt on that bench, and 0.12 and 0.33 in the transistor loop at its preset code, a difference still open. The logic-bench case at beta 0.25 is not yet run (no logic bench).
   * - R2
     - Samplers on n0 see the edge after the pulse moved it, so tracking rests at beta tdz / ((1 - beta) 4 ns), a spur near -27 dBc.
     - blocks spur
     - The detector samples the tap of n4, with clocks from the replica one stage before the pulse.
     - ``loop`` bench spur row. The window offset is measured by ``inject_check``.
   * - R3
     - Seven percent band steps and an 8 % span give 1.73:1, and a binary capacitor bank gives unequal steps with a gap at the top.
     - blocks range_high, band_overlap
     - Eight equal steps of about 7.8 % from seven graded capacitors, thermometer coded, and a DAC span of about 9.5 %.
     - ``ring`` bench at every corner. The crossings are not yet run.
   * - R4
     - A 64-cycle count resolves 1.56 %, so the band search can end 17 LSB off and the loop never locks.
     - blocks cold start, lock
     - 256-cycle band windows, both bracketing bands compared, three measured-error code steps.
     - Not yet run (no sequencer).
   * - R5
     - Keeping whichever bracketing band the search ends on strands the DAC at an end stop.
     - blocks cold start
     - The nearer band is kept, CODE is retried in the other band, and an end stop in TRACK hops bands.
     - Not yet run (no sequencer).
   * - R6
     - Lock survives a ratio write and a missing reference.
     - blocks logic bench
     - A CTRL write clears lock and restarts, each TRACK window checks 256 plus or minus 1 divider edges, and the watchdog gates lock.
     - Not yet run (no lock detector).
   * - R7
     - The transistor loop and CI exceed their time.
     - blocks the 30 minute CI aim
     - The transistor loop starts from preset codes and voltages for about 60 reference periods.
     - A 20-period transistor loop at tt took 7.3 minutes before the 60-period bench was written. The 60-period ``loop`` bench takes about 12 CPU-minutes a corner, and the whole sign-off run 13 minutes on 8 cores (README).
   * - R8
     - A ring noise target of -84 dBc/Hz at 1 MHz would push the ring to 4 to 7 mW.
     - degrades the power margin
     - The target is -78 dBc/Hz at 1 MHz at the worst corner.
     - Not yet run (no model bench).
   * - R9
     - An inverting output buffer gives each phase a falling ring edge.
     - departs from the specification
     - The output buffer has two inverters.
     - ``cells/outbuf.sp`` is non-inverting. The spacing bench is not yet run.
   * - R10
     - The process corners move more than mobility, so a spread estimated from mobility alone is too small.
     - misleads design
     - The spread is taken from the ring bench.
     - ``ring`` bench prints the frequency at band 3, code 32 at every corner.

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
     - ``bias_check`` at tt, ss, ff and the crossings, run outside CI: vbn settles before the ramp ends, and a released zero state starts within 2.3 ns. The row in the model bench waits for that bench.
   * - S2
     - The detector window is centred one stage before the pulse start, not on n4's edge at zero error, so tracking rests 0.20 to 0.26 % off.
     - blocks spur
     - The window is centred on n4's measured edge with injection on and zero frequency error.
     - ``inject_check`` in lock at zero error, after both clocks were passed through two copies of the tap buffer: the tap of n4 sits +0.57 ps from the window centre at tt, -4.8 ps at ss and +2.3 ps at ff, inside tdz of 13 ps. The rest points at ss and ff are therefore not yet symmetric about zero error.
   * - S3
     - After a supply step the loop stays unlocked, because most causes of loss of lock start no restart.
     - blocks relock
     - Not built yet. The sequencer must restart on every cause of loss of lock, except while inj_off or override is set.
     - Listed as pending.
   * - S4
     - A band hop can slip a whole ring cycle while lock stays asserted.
     - silent phase slip
     - Not built yet. Lock must be cleared and loss of lock asserted at the start of every hop, until a clean TRACK window follows.
     - Listed as pending.
   * - S5
     - The spur row measures a chosen preset code, not a code where tracking comes to rest.
     - spur row measures the wrong case
     - Still open. The spur must be measured at the highest and lowest codes that the tracking loop holds.
     - Listed as pending.
   * - S6
     - Lock is asserted on a free-running ring with injection off.
     - false lock
     - Not built yet. Lock needs injection on and a window without both early and late, and loss of lock clears lock.
     - Listed as pending.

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
   * - The detector's clocks pass through two copies of the tap buffer.
     - The detector sees n4 behind its tap buffer, 17 ps after the ring node at tt, which put the window off centre.
     - ``inject_check`` window offset.
