Design review
=============

The plan was broken by reading and hand calculation before any circuit was drawn, and a second reading of the plan added three cases. Each finding below has a fix in the plan and a test or run that covers it. The result column says what has been run so far and what has not. Figures name the run that made them and whether they come from the schematic, the extracted layout or the model.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 24 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - The fb count was sampled on the rising edge of ref_clk, which in lock meets fb within the static phase error, so counts read 0, 2 or 1 at random and a count-only lock flag rose with 0.28 ns of error left.
     - Blocks lock time and the logic bench
     - Synchroniser on the falling edge of ref_clk, counts judged within one, lock also needs 32 cycles of pwin (PFD window of about 0.6 ns).
     - Controller bench around the model with forced static phase errors. Not built yet (controller and model pending). The PFD's pwin window is measured by the pfd_cp bench (pwin_window_ps).
   * - R2
     - A 3-step binary search never counts band 000, so cal_fail judged at mid flags good rings and passes bad ones.
     - Blocks the logic bench
     - cal_fail is decided after the trim by extrapolating the two trim counts to the ends of W.
     - Controller bench cases at slow, N = 10 and fast, N = 6. Not built yet.
   * - R3
     - Free-running trim counts err by up to two counts, so the gain erred by 10 to 18%, and the bandwidth spread was added instead of multiplied.
     - Blocks the bandwidth rows
     - fbdiv restarts at every window, trim taps at 0.40 and 0.75 V, geometric pump ladder, spread budgeted as a product.
     - fbdiv bench (first_edge_ok) checks the restart. Model runs over fb start phases are not built yet.
   * - R4
     - An NMOS degenerated V-to-I is dead in the lower part of W, so the trim sees part of the true gain.
     - Blocks the bandwidth rows
     - Ring tuning linear over W with no dead region.
     - Ring bench, every band and corner, prints kvco_dev_max_pct (row ring_kvco_spread). Results in the table below.
   * - R5
     - At slow with 0.15 to 0.2 pF of parasitics on vctrl and 1.5 ns of loop delay, phase margin fell to 48 degrees.
     - Blocks the phase margin row at slow
     - C2 is the total on vctrl (0.75 pF, at most 0.2 pF parasitic), margin stated per corner.
     - vctrl_cap bench measures the total and the parasitic part (row vctrl_parasitic). Model margin runs are not built yet.
   * - R6
     - The jitter budget used a single-pole shortcut and nominal Kvco, and came to 7.2 to 8.2 ps at the worst corner.
     - Erodes the jitter row
     - The ring must reach -93 dBc/Hz at 1 MHz from 1 GHz with its flicker corner under 1 MHz.
     - First estimate from the ISF and .noise in jitter_budget.rst. The model's noisy run is not built yet.
   * - R7
     - The lock-time sum left out a band step, the synchroniser latency and the return to mid.
     - Erodes lock time margin
     - Waits of 3 cycles, every term budgeted (452 cycles).
     - Model lock time at slow. Not built yet.
   * - R8
     - The preset ladder settled with a 53 to 200 ns time constant at slow and cold, shrinking the trim span.
     - Breaks the trim at slow and cold
     - Ladder of about 1.2 kohm, powered only while calibrating, gates of 1 kohm or less at slow and cold.
     - preset bench with the planned waits (rows preset_settle and preset_span). Results below.
   * - R9
     - A DIV write near the reload could load 0 or 15, and kept the old band and code.
     - Breaks the fixed sampling phase
     - Shadow register and full restart with fbdiv held in reset.
     - Controller bench. Not built yet.
   * - R10
     - Gating clk_out with out_en cut runt pulses, and a separate release of outdiv gave 0 or 180 degrees.
     - Breaks the 50% clock and the fixed phase
     - outdiv's en is loaded by a ring-domain flip-flop at the fb terminal count.
     - outdiv bench prints first_pulse_pct after en. The loop run toggling out_en in lock is not built yet.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 24 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - C1
     - With bands that overlap by only 3%, the binary search can keep a band that cannot reach the target although its neighbour can, and cal_fail is set for a frequency that the ring covers.
     - Blocks calibration at some N and corners
     - Every band must reach, within W and with 3% margin, the mid-tap frequency of each neighbour.
     - Ring bench prints neighbour_margin_min_pct at every corner (row ring_neighbour_reach).
   * - C2
     - A band chosen at -40 C leaves vctrl only 60 mV from the pump window's edge, and the ring's drift as the chip warms takes vctrl out of the window, so lock is lost in operation.
     - Loses lock in operation
     - Small band steps with wide overlap so the chosen lock point sits near mid, and a drift check across temperature.
     - ring_drift bench prints the drift from -40 to 125 C and the vctrl move that corrects it. The calibrate-then-drift run needs the controller and model, and is not built yet.
   * - C3
     - Local Kvco may differ by 25% from the band's mean, but the bandwidth budget leaves room for 10%, so a ring that meets its own rule misses the bandwidth row.
     - Blocks the bandwidth rows
     - Local Kvco within 10% of the mean between the trim points, over all of W.
     - Ring bench prints kvco_trim_dev_max_pct (row ring_kvco_trim_spread). Model bandwidth over W is not built yet.
