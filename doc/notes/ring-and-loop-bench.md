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
