Design notes
============

Each entry is a failure met while building BOWRA, with its cause and its fix. The figures name the run that showed them.

Behavioural loop
----------------

We closed the planned loop on behavioural PFD, pump, ring and divider around the lpf schematic (``make loop-behavioural``) before any transistor block went in. The ring is a phase integrator (1.0 GHz at 0.575 V, 1.2 GHz/V), the pump 32 uA, and the loop starts at the lock voltage with fb 1 ns behind ref. At tt the error undershoots by 121 ps at 123 ns (12.4%) and is within 10 ps of its final value after 550 ns. Slow settles in 610 ns and fast in 470 ns. Most of the settling time is the slow tail from about 60 ps down to 10 ps, set by the real closed-loop pole near the filter zero. The linear loop gives 4.74 MHz and 61.7 degrees of margin once sampling is counted.

Overshoot does not give the phase margin in this loop. It follows how far the crossover sits above the filter zero, so it is 18.4% at 16 uA (about 62 degrees) and 9.8% at 48 uA (56.5 degrees). Margin comes from the linear loop.

False PFD edge
   The behavioural loop slipped three cycles at 397 ns, because a down flip-flop was set on the falling edge of fb while both halves of the behavioural latch were partly open. The master now opens below vdd/4 and the slave above vdd/2, so the two never conduct together.

Phase error quantised to 1 ps
   ngspice's meas returns absolute times to 7 digits, which is 1 ps at 3 us, so the hold read 1 to 2 ps in steps. Each cycle is now measured as one trig/targ delay between ref and fb.

Held error wandering by 2 to 3 ps
   The kit's cap_cmim has 55 mohm in series, a femtosecond node on which plain trapezoidal integration rings, and the default timestep tolerance let latch delays move with step placement. ``.option method=trap xmu=0.45 trtol=1`` fixed both, and the ideal and kit filters then agree within 0.02 ps.

Comparison in a let
   In an ngspice ``let``, ``<`` and ``>`` are read as output redirects, so the behavioural measurement's known-answer check always failed. It uses ``lt`` and ``gt``.

Measurement code
----------------

Spur read low on short records
   A straight-line fit of edge time against index takes part of the tone into the period, so the spur read 0.35 dB low over four offset periods. The ideal clock and a tone at the offset are now fitted together before the single-bin DFT.

Spur window at N = 9
   At 450 MHz there are 4.5 edges in a 100 MHz period, so an odd number of periods is not a whole number of edges. The window is the longest whole number of offset periods that also holds a whole number of edges.

Last phase sample at the end of a run
   The last ref edge can have its fb edge after the stop time, and was paired with the previous fb edge (about -10 ns). A ref edge whose nearest fb edge is more than half a period away is dropped.

Settled on the last sample
   A sequence that entered the band only on its last sample counted as settled. It now has to stay in the band through the whole hold span. An error that never settles reports the whole record as its settling time and ``settled = 0``, so the loop bench still prints its other figures.

Signal names split by CMake
   Unquoted ``v(clk)`` in ``add_test`` arguments was split into separate words. The names are quoted.
