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
     - fbdiv bench: the first fb edge comes exactly N cycles after the restart at tt, slow and fast (first_edge_ok = 1, schematic). div_rst is not retimed in the ring domain yet (listed). Model runs over fb start phases are not built yet.
   * - R4
     - An NMOS degenerated V-to-I is dead in the lower part of W, so the trim sees part of the true gain.
     - Blocks the bandwidth rows
     - Ring tuning linear over W with no dead region.
     - Ring bench, every band and corner (row ring_kvco_spread): 7.8%, 9.1% and 5.6% at tt, slow and fast against 25% (schematic). At the slow and cold crossing (run by hand) the V-to-I turns on only at 0.37 V and the figure is 93%, listed in signoff/pending.
   * - R5
     - At slow with 0.15 to 0.2 pF of parasitics on vctrl and 1.5 ns of loop delay, phase margin fell to 48 degrees.
     - Blocks the phase margin row at slow
     - C2 is the total on vctrl (0.75 pF, at most 0.2 pF parasitic), margin stated per corner.
     - vctrl_cap bench (rows vctrl_parasitic and vctrl_total): 0.143, 0.142 and 0.145 pF of parasitics at tt, slow and fast, 0.75, 0.81 and 0.69 pF in all (schematic). The jitter bench's linear loop gives 62.6 and 54.4 degrees at slow for 3 and 6 MHz. Model margin runs and the transistor step at slow are not built yet.
   * - R6
     - The jitter budget used a single-pole shortcut and nominal Kvco, and came to 7.2 to 8.2 ps at the worst corner.
     - Erodes the jitter row
     - The ring must reach -93 dBc/Hz at 1 MHz from 1 GHz with its flicker corner under 1 MHz.
     - First estimate in jitter_budget.rst (make jitter, schematic): the ring is at -83 dBc/Hz at 1 MHz from 1 GHz at slow with a 2.7 MHz flicker corner, 10 dB above the budget, and gives about 18 ps at 3 MHz. The finding holds and the ring does not meet its share yet (listed). The model's noisy run is not built yet.
   * - R7
     - The lock-time sum left out a band step, the synchroniser latency and the return to mid.
     - Erodes lock time margin
     - Waits of 3 cycles, every term budgeted (452 cycles).
     - Model lock time at slow. Not built yet.
   * - R8
     - The preset ladder settled with a 53 to 200 ns time constant at slow and cold, shrinking the trim span.
     - Breaks the trim at slow and cold
     - Ladder of about 1.2 kohm, powered only while calibrating, gates of 1 kohm or less at slow and cold.
     - preset bench with the planned waits (rows preset_tap, preset_span, preset_off): tap error 0.17, 0.52 and 0.24 mV and span error -0.06, -0.22 and +0.03% at tt, slow and fast, -0.34% at slow and cold (run by hand), all schematic.
   * - R9
     - A DIV write near the reload could load 0 or 15, and kept the old band and code.
     - Breaks the fixed sampling phase
     - Shadow register and full restart with fbdiv held in reset.
     - Controller bench. Not built yet.
   * - R10
     - Gating clk_out with out_en cut runt pulses, and a separate release of outdiv gave 0 or 180 degrees.
     - Breaks the 50% clock and the fixed phase
     - outdiv's en is loaded by a ring-domain flip-flop at the fb terminal count.
     - outdiv bench: the first pulse after en is 100.3%, 100.1% and 100.3% of a half period at tt, slow and fast (schematic). The loop run toggling out_en in lock is not built yet.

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
     - Ring bench (row ring_neighbour_reach): every band reaches its neighbours' mid-tap frequency with 11.6%, 10.4% and 13.8% to spare beyond the 3% at tt, slow and fast, 8.6% at slow and cold (schematic). The 3-bit bank has about 7% between bands, so the gaps of the case cannot open.
   * - C2
     - A band chosen at -40 C leaves vctrl only 60 mV from the pump window's edge, and the ring's drift as the chip warms takes vctrl out of the window, so lock is lost in operation.
     - Loses lock in operation
     - Small band steps with wide overlap so the chosen lock point sits near mid, and a drift check across temperature.
     - ring_drift bench (row ring_drift): the ring moves by 0.2%, 4.2% and -4.2% from -40 to 125 C at tt, slow and fast process and supply, which vctrl corrects with -1, -33 and +32 mV (schematic). The calibrate-then-drift run needs the controller and the model, and is listed as not built.
   * - C3
     - Local Kvco may differ by 25% from the band's mean, but the bandwidth budget leaves room for 10%, so a ring that meets its own rule misses the bandwidth row.
     - Blocks the bandwidth rows
     - Local Kvco within 10% of the mean between the trim points, over all of W.
     - Ring bench (row ring_kvco_trim_spread): 8.0%, 9.1% and 5.9% at tt, slow and fast (schematic). At the slow and cold crossing it is far off (listed). Model bandwidth over W is not built yet.
