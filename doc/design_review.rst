Design review
=============

The plan was broken by reading and hand calculation before any circuit was drawn, and a second reading of the plan added three cases. The first transistor loop and revision 2 of the plan were reviewed the same way (R11 to R23), and so were the controller, model and quiet ring and revision 3 (R24 to R35), and the PFD, ring bench and two-run CI (R36 to R41). Each finding below has a fix in the plan and a test or run that covers it. The result column says what has been run so far and what has not. Figures name the run that made them and whether they come from the schematic, the extracted layout or the model.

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
     - Logic bench around the model (hand-written corner files): static phase error forced to -20, -5, 0, 5 and 20 ps with 5 ps rms of jitter over 10^4 locked cycles, no lock_lost; 3 missed pwin cycles hold lock and 4 drop it; window counts one off hold lock and two off drop it. The pwin window is 1.30, 1.59 and 1.03 ns full width at tt, slow and fast (pfd_cp bench, schematic), wider than the plan's 0.6 ns, and the model takes it from the model bench.
   * - R2
     - A 3-step binary search never counts band 000, so cal_fail judged at mid flags good rings and passes bad ones.
     - Blocks the logic bench
     - cal_fail is decided after the trim by extrapolating the two trim counts to the ends of W.
     - Logic bench: at slow, N = 10, band 0 reaching 1.01 GHz locks and 0.95 GHz sets cal_fail with the loop never closed; at fast, N = 6, the slowest band starting at 0.59 GHz locks and at 0.62 GHz sets cal_fail (model, hand-written corner files).
   * - R3
     - Free-running trim counts err by up to two counts, so the gain erred by 10 to 18%, and the bandwidth spread was added instead of multiplied.
     - Blocks the bandwidth rows
     - fbdiv restarts at every window, trim taps at 0.40 and 0.75 V, geometric pump ladder, spread budgeted as a product.
     - fbdiv bench: rst is retimed, three counter stages are set by it, and the first fb edge comes N ring cycles after it falls at every release phase (R16). Logic bench: the two trim counts one high and one low, in both orders, move the code by at most one step in the right direction. Model bench: bandwidth over every N, 16 fb start phases and every band the search can choose (see README).
   * - R4
     - An NMOS degenerated V-to-I is dead in the lower part of W, so the trim sees part of the true gain.
     - Blocks the bandwidth rows
     - Ring tuning linear over W with no dead region.
     - Ring bench, every band and corner, now also at -40 and 125 C (row ring_kvco_spread). The first ring met it at the three corners (7.8, 9.1 and 5.6%). The redesigned ring, whose V-to-I subtracts a replica follower, reads 24 to 94% (schematic), worst in bands 0 to 2 at the low end of W and at -40 C. Listed.
   * - R5
     - At slow with 0.15 to 0.2 pF of parasitics on vctrl and 1.5 ns of loop delay, phase margin fell to 48 degrees.
     - Blocks the phase margin row at slow
     - C2 is the total on vctrl (0.75 pF, at most 0.2 pF parasitic), margin stated per corner.
     - vctrl_cap bench (rows vctrl_parasitic and vctrl_total): 0.143, 0.142 and 0.145 pF of parasitics at tt, slow and fast, 0.75, 0.81 and 0.69 pF in all (schematic). The jitter bench's linear loop gives 62.6 and 54.4 degrees at slow for 3 and 6 MHz. The model bench now gives the least margin over every N, start phase and band at each corner from the measured C2, lag and delays (see README), and the loop bench compares the transistor step with the model at slow.
   * - R6
     - The jitter budget used a single-pole shortcut and nominal Kvco, and came to 7.2 to 8.2 ps at the worst corner.
     - Erodes the jitter row
     - The ring must reach -93 dBc/Hz at 1 MHz from 1 GHz with its flicker corner under 1 MHz.
     - The first estimate (jitter bench, schematic) put the first ring at -83 dBc/Hz at 1 MHz from 1 GHz at slow, 10 dB above the budget. The redesigned ring is no quieter at 1 MHz (R11). The model gives jitter by source at every corner in the model bench, and ``make jitter`` with the code forced to 0 and 7 at tt and slow (jitter_budget.rst). Listed.
   * - R7
     - The lock-time sum left out a band step, the synchroniser latency and the return to mid.
     - Erodes lock time margin
     - Waits of 3 cycles, every term budgeted (452 cycles).
     - Model bench lock_time_us over every N at each corner, from reset release to lock with the phase error settled (see README). The logic bench's lock cases lock in 386 to 394 reference cycles on the hand-written corner files (model).
   * - R8
     - The preset ladder settled with a 53 to 200 ns time constant at slow and cold, shrinking the trim span.
     - Breaks the trim at slow and cold
     - Ladder of about 1.2 kohm, powered only while calibrating, gates of 1 kohm or less at slow and cold.
     - preset bench with the planned waits (rows preset_tap, preset_span, preset_off): tap error 0.17, 0.52 and 0.24 mV and span error -0.06, -0.22 and +0.03% at tt, slow and fast, -0.34% at slow and cold (run by hand), all schematic.
   * - R9
     - A DIV write near the reload could load 0 or 15, and kept the old band and code.
     - Breaks the fixed sampling phase
     - Shadow register and full restart with fbdiv held in reset.
     - Logic bench: lock at N = 7, then DIV writes of 8, 9 and 8. No fb period lies outside 6 to 10 ring cycles (0 of 1274), each relock takes 388 cycles, and clk_out sits 2099.8 ps after ref at N = 8 both times, as straight after reset (model).
   * - R10
     - Gating clk_out with out_en cut runt pulses, and a separate release of outdiv gave 0 or 180 degrees.
     - Breaks the 50% clock and the fixed phase
     - outdiv's en is loaded by a ring-domain flip-flop at the fb terminal count.
     - outdiv bench: the first pulse after en is 100.3%, 100.1% and 100.3% of a half period at tt, slow and fast (schematic). The loop bench now lets the controller raise out_en in the transistor loop and reads clk_out's first pulse (rows loop_first_pulse_low and loop_first_pulse_high, see README). Setting and clearing out_en in lock on transistors is not run.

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
     - ring_drift bench (row ring_drift): the drift-repaired ring moves by -2.5%, 4.3% and -6.5% from -40 to 125 C at tt, slow and fast process and supply, which vctrl corrects with +23.9, -50.2 and +50.7 mV against 100 mV (CI run of e0196f9, schematic; the first ring needed -1, -33 and +32 mV, the quiet-bias ring before the repair +34, -128 and +130 mV). The calibrate-then-drift run needs the controller and the model, and is listed as not built.
   * - C3
     - Local Kvco may differ by 25% from the band's mean, but the bandwidth budget leaves room for 10%, so a ring that meets its own rule misses the bandwidth row.
     - Blocks the bandwidth rows
     - Local Kvco within 10% of the mean between the trim points, over all of W.
     - Ring bench (row ring_kvco_trim_spread): 8.0%, 9.1% and 5.9% at tt, slow and fast (schematic). At the slow and cold crossing it is far off (listed). Model bandwidth over W is not built yet.

Findings of the review of the first transistor loop
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 24 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R11
     - The ring's 1/f2 phase noise was -83.4 dBc/Hz at 1 MHz from 1 GHz at slow with a 2.7 MHz flicker corner, 10 dB above the budget, 86% of it from the shared bias path.
     - Blocks row 5
     - Split starve bias: a static part from a long-channel, RC-filtered line set by a voltage across rppd, and a tuning part from the V-to-I. Filter scaled with Kvco/f.
     - Model bench rows ring_phase_noise and ring_flicker_corner at every corner. The redesigned ring first read -82.2 dBc/Hz at tt and -82.8 at slow with a 0.46 MHz flicker corner (ring noise function, schematic, estimate), so the flicker corner is fixed and the 1/f2 level is not. With the follower's bias filtered and the drift repair the ring reads -83.8, -84.3 and -83.2 dBc/Hz at tt, slow and fast with flicker corners of 0.73, 0.85 and 0.82 MHz (model bench in the CI run of e0196f9, schematic, estimate); the static filter resistor dominates. Listed.
   * - R12
     - At slow no band reached 1.0 GHz at the mid tap, and the loop pulled in 15% and had not settled after 1000 ns.
     - Blocks settling and hold at slow
     - Band 0 at the mid tap at 1.03 GHz or more everywhere, with a 4-bit bank.
     - Ring bench row ring_band0_mid at every corner and at -40 and 125 C: 1.152 GHz at slow and 1.099 GHz at slow and -40 C, met (CI run of e0196f9, schematic; 1.024 GHz there, 0.6% short, with the first redesign). Loop bench settles at slow (see README).
   * - R13
     - The pfd_cp bench read pump currents from 1 ns pulses into the filter, and static phase error at code 3 alone.
     - Hides pump mismatch
     - Output held by a bench source, currents read once settled, static phase error at codes 0, 3 and 7.
     - pfd_cp rows pump_match and static_phase_error: 0.15, 0.86 and 0.16% and 3.8, 11.2 and 5.3 ps at tt, slow and fast (schematic, with the PFD's buffered output stage). The new reading found the pump's op-amp at its rail at fast, code 0, 0.30 V, which is mended.
   * - R14
     - The dead zone was a 0 or 30 ps flag.
     - Hides a dead zone
     - Charge against skew at 1, 2, 5 and 10 ps either way at both ends of the window.
     - pfd_cp row pfd_dead_zone: 0 ps at tt, slow and fast (schematic).
   * - R15
     - The PFD's reset was the gate delay of its own loop, 313 ps at slow.
     - Lengthens the blind zone at slow
     - An rppd and cap_cmim RC in the reset path.
     - Not fixed. The gates of the present flip-flop alone take over 250 ps at slow, and an RC only adds to them (three attempts in design_notes.rst). The output stage that brought the PFD's gain near lock to 1.05 added about 20 ps. pfd_cp rows pfd_reset_low and pfd_reset_high: 235 to 237, 332 to 336 and 171 to 173 ps at tt, slow and fast (schematic). Listed.
   * - R16
     - fbdiv's rst was not retimed, so a trim window could lose a count.
     - Erodes the bandwidth rows
     - Two ring-domain flip-flops retime rst inside fbdiv, and three counter stages are set by reset to make up for the retiming.
     - fbdiv bench (rows fbdiv_restart and fbdiv_restart_cycles): the first fb edge comes 10 ring cycles after rst falls at N = 10 (6 at N = 6) at all eight release phases (slow, schematic, by hand; 13 and 9 before the preset at tt, slow and fast and at two crossings). The model takes the same count.
   * - R17
     - The loop bench took band and code from a Python copy of the search and trim and drove the enables from bench sources.
     - Blocks the lock-on-transistors rows
     - The Verilated controller calibrates the model at the corner, and the controller's RTL runs in the transistor loop through d_cosim.
     - Loop bench at every corner, rows loop_lock_flag, loop_lock_kept, loop_first_pulse_low and loop_first_pulse_high (see README). The Python copy is removed.
   * - R18
     - The transistor loop cost 1765 to 1993 s of CPU a corner.
     - Puts CI's time limit at risk
     - The loop starts within one band step of the target and saves only what it measures. CI's wall time is recorded.
     - cpu_s of the loop bench (row loop_cpu_time, listed, the whole run is kept) and CI's wall time in the README.

Findings of the review of revision 2
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 24 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R19
     - The filtered static bias line would still be settling during the band search.
     - Breaks the band search
     - A switch across the static line's filter, closed while bypass is high.
     - Ring bench rows ring_startup and ring_bypass_step at every corner and at -40 and 125 C: the start-up error is 0.004 to 0.20% at 200 ns, and the step when bypass falls is -0.035 to -0.066% (CI run of e0196f9, schematic). Before half-size dummies on the filter side of the bypass gates it was -0.113% at fast and 125 C.
   * - R20
     - A static current from the beta multiplier doubles from -40 to 125 C.
     - Blocks row 1 at the crossings
     - The static current is set across rppd, and the spread at a given band and vctrl is at most 1.5.
     - Ring bench rows ring_band0_mid and ring_band15_mid, held in windows of ratio 1.5, at every corner and at -40 and 125 C. Band 0 at mid spans 1.099 to 1.470 GHz (1.34) and band 15 0.446 to 0.604 GHz (1.35, CI run of e0196f9, schematic).
   * - R21
     - Closed from mid, the model's ring table error at mid swamped the step comparison.
     - Blocks model_agreement on table accuracy
     - The model starts from the transistors' own open-loop fb period and first offset, and carries the preset's release step and the pump's trim loop.
     - Loop bench step_error_pct at every corner, with the model seeded from the two fb edges before the close (the controller now lets fbdiv run for five cycles of the return to mid) and the first offset after it. Comparing the two showed that the PFD's widths, not the ring table, set the rest of the difference: the lagging output's pulse was cut short, so the first PFD's gain near lock was 1.44. With the PFD's output stage buffered (gain 1.05), the widths in the model and the release step driven through kit buffers, the step differs by 6.4, 6.9 and 4.9% at tt, slow and fast (loop bench in the CI run of e0196f9, with the drift-repaired ring and the lag decks started from a supply ramp, model and schematic), where it was 20.0 and 28.3% at tt and slow with the first PFD and 16.4 and 10.9% with the buffered PFD before the lag decks were ramped (CI run of 4de69e9).
   * - R22
     - Nothing bounded band 15 at mid, so at fast the loop pulled in three band steps.
     - Erodes lock time
     - Band 15 at the mid tap at 0.62 GHz or less everywhere, and the 10% local-Kvco rule over all of W.
     - Ring bench rows ring_band15_mid (0.446 to 0.604 GHz) and ring_kvco_trim_spread (9.6 to 57.9%, listed, CI run of e0196f9, schematic). Model lock time at fast (see README).
   * - R23
     - A Kvco/f of 0.35 per volt would leave too few trim counts.
     - Blocks row 6 under 0.37 per volt
     - Kvco/f between 0.6 and 1.8 per volt, R at most 9.25 kohm.
     - Ring bench rows ring_gain_low and ring_gain_high at every corner and temperature extreme: 0.733 to 1.332 per volt (CI run of e0196f9, schematic). R is 8.62 kohm, C1 22.2 pF and C2 0.695 pF in all.

Findings of the review of the controller, model and quiet ring
--------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 24 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R24
     - pd reached only the bias cell and the ring, so a power-down in lock ended in FAIL or left out_en high with the static lines restarting through their filters.
     - Breaks the clean start and stop
     - pd becomes a controller input that stops the loop from any state, and its release restarts from START with bypass high.
     - Not built yet (the controller's power-down path is the next work item). Listed.
   * - R25
     - A lost reference left lock, out_en and pump_en high while dn pulled vctrl down.
     - Breaks the lock flag's meaning
     - A watchdog in the fb domain clears lock and out_en and drops the PFD and pump, and sets ref_lost.
     - Not built yet. Listed.
   * - R26
     - The model's pump trim is linear and unbounded, so a long pull-in that drives the op-amp to a rail is not seen.
     - Erodes lock time at slow
     - The trim is bounded by the op-amp's range and the up source at each rail, and slews at its measured rate.
     - Not built yet. The pull-in run (make pullin) is not written. Listed.
   * - R27
     - pfd_cp read 3.8, 11.2 and 5.3 ps of static phase error while the loop settled at -18.6, -26.7 and +1.4 ps.
     - Hides the fixed sampling phase
     - A project row on the loop's static offset, the difference budgeted term by term, pfd_cp driven as the loop drives it.
     - The loop bench prints the static offset in lock from the settling run (row loop_static_offset, 50 ps either way at every corner): -3.9, -23.4 and +5.4 ps at tt, slow and fast (run of .ci/run at 744b366, schematic). The offset bench (make offset) splits the whole loop's -18.8 and -22.6 ps at tt and slow (make loops at b6b333c) into the PFD and pump from identical sources (-1.6 and -1.8 ps), the loop's input edges (-1.5 and -11.4 ps, fb's slower edge through the PFD's input buffer at slow), the preset's leakage at slow (-1.5 ps), the ring's drift over the hold window (-1.5 and -4.9 ps) and a short deck's estimate of the loop deck's default chgtol (-13.0 and +3.9 ps), and leaves -1.2 and -6.7 ps unexplained (offset bench at b206f9a, schematic; table in design_notes.rst). A whole loop with chgtol=1e-16 did not bear the chgtol estimate out (-22.4 and -36.2 ps), and at tt the whole loop's offset moves by -17 ps once out_en lets clk_out switch, a move that decks of bowra_top started in lock show to be numerical (under 1 ps with reltol 3e-4, which the whole loop's deck now sets; with it the whole loop reads -14.4 and -25.8 ps at tt and slow, of which about -11.8 and -4.0 ps follow the ring's static-line creep). pfd_cp now drives the PFD as the loop does, fb from a copy of fbdiv's output stage behind its clock buffer and the ring's output buffer with their loads, with the skews read at the pins and the dead-zone frames centred on the measured zero. Its worst static phase error, -21.5 ps at slow, lies 1.1 ps from the whole loop, and at tt the loop-driven copy at the lock point reads -3.1 ps, 1.5 ps from the whole loop before out_en rises. Listed until the shift after out_en and the numerical term are understood.
   * - R28
     - The model extends the ring's 1/f2 level at 1 MHz to every offset, so the filtered static lines' noise is overstated near the loop's bandwidth.
     - Misleads the jitter row's redesign
     - The ring's phase noise enters the model as a spectrum, each source through its own filter.
     - Not built yet. Listed with the jitter row.
   * - R29
     - The whole transistor loop takes about 80 minutes of one core at fast, so CI ran 105 minutes with priorities set by hand and later failed on a clean clone.
     - Puts every landing at risk of CI's time-out
     - In CI the specification's two runs stand in for the whole loop, which stays the main job outside CI; the locked rows stand longest bench first.
     - The loop bench in CI runs the settling run and the ten-cycle run side by side, and the whole loop is the bench loop_whole (make loop, make loops), which signoff run leaves out because no row reads it. The benches then shared one simulation cache keyed on all that ngspice reads for a deck, so the loop bench took its block measurement from the model bench, the ring bench its table and its repeated conditions, and a fault run reran only the decks of the patched cell (the cache has since been removed, R36); pfd_cp's mismatch samples run the static phase error alone. The run of .ci/run on a clean clone of 744b366 with an empty HOME took 2494 s (42 minutes) on 8 cores and ended SIGNOFF OPEN, with the spec check at 1878 s and the faults at 576 s (README). The settling run's model step reads 10.0, 6.3 and 2.2% at tt, slow and fast in that run, since the settling run carries the ring's static lines and their bypass switches on the bypass pin (it read 30.3% at tt without them). The whole loop took 2421, 1950 and 2843 s of one core at tt, slow and fast with reltol 3e-4 (signoff sim loop_whole with the deck of 88d833a, schematic) and is recorded in the README.
   * - R30
     - R15's RC reset delay could not be built, because the flip-flop resets through its master and slave gates (311 to 336 ps at slow).
     - Lengthens the blind zone at slow
     - A flip-flop whose reset acts on q through one device, so the RC sets most of the delay and the gain near lock stays 1.
     - Fixed. Each flip-flop clears q through one 4 um NMOS, and the reset delay comes from a ramp charged through 1.11 um of rhigh into a 2 by 2 um cap_cmim, sensed by an inverter and a NAND with en. The window samplers watch the inverted q, so q's settling is not loaded, and q's NOR has 5 um pull-ups. The reset is 198.7 to 202.2, 241.2 to 243.8 and 154.8 to 159.9 ps at tt, slow and fast (pfd_cp in the run of .ci/run at 671e4da, schematic), and a project row (pfd_gain_near_lock) holds the gain near lock within 0.95 to 1.05, which it meets with 1.014, 1.042 and 1.011 (model bench, same run). The dead zone reads 1, 0 and 0 ps against the 1 ps row. At the temperature crossings the reset is 307 ps at slow and -40 C and 131 ps at fast and 125 C (model bench's reset deck, schematic), which no row judges yet (listed under the crossings). The cell ran in the whole transistor loop at every corner (make loops at b6b333c).
   * - R31
     - The ring bench swept the ring with bypass low from the operating point, and disagreed with the model's table and the loop by 35 to 40 mV of lock vctrl.
     - Row 1 and the ring rows judged on a curve the loop does not have
     - The ring bench measures the ring as the loop runs it, and the cause is written down.
     - Cause: in the operating point the .ic holds the ring still, and with bypass low each filtered static line sits off its raw line by the stages' gate leakage through the 208 kohm filter resistor, so the old bench swept a ring that ran 4.7% fast at tt. The model's table had its own fault at the bottom of W, where its up ramp started below the V-to-I's turn-on. The ring bench is now a command bench that sets the lines at the mid tap with bypass high and holds them, with the dividers' clock buffers and loads, and computes the model's table in the same run. Its curve gives lock points of 0.559, 0.516 and 0.597 V against the loop's 0.561, 0.520 and 0.599 V. Rows ring_table_mid (1%) and ring_table_w (3%) hold the two tables together at tt, slow and fast, within 0.10 to 0.22% and 0.72 to 1.71% (run of .ci/run at 671e4da, schematic). At slow and -40 C, where the model bench does not run, they parted by 1.07 and 3.36% (run of .ci/run at 6f1a415), and the bench now compares them at each corner's own temperature only. The lines still creep after bypass falls (listed).

Findings of the review of revision 3
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 24 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R32
     - pd stopped the bias and ring before the controller saw it, so clk_out's last pulse was cut and lock_lost could be set.
     - Breaks the clean stop
     - The controller owns the analog power-down (pd_a) and stops the loop before it raises pd_a.
     - Not built yet. Listed.
   * - R33
     - A watchdog tripping after 16 fb edges let vctrl fall about 0.22 V while lock read 1.
     - Breaks the lock flag's meaning for hundreds of ns
     - The toggle is launched on ref_clk's falling edge and the watchdog trips after 2 fb edges in lock (3 while calibrating).
     - Not built yet. Listed.
   * - R34
     - The settling run's behavioural dividers would replace fbdiv's retiming flip-flop and output stage, which set part of the static offset.
     - Hides the fixed sampling phase
     - fbdiv's clock buffer, retiming flip-flop and output stage stay on transistors with their loads behind the behavioural counter.
     - The settling run keeps fbdiv's clock buffer, retiming flip-flop and output stage with fb's loads on transistors behind a behavioural counter in d_cosim, and lets ring edges through to them only around each fb pulse (a check in every run holds fb's edges within 1 ps of the free-running path). The ring's input devices and its static lines with their bypass switches also stay on transistors. Its static offset is -23.4 ps at slow and -3.9 ps at tt (run of .ci/run at 744b366, schematic). The whole loop, whose deck now sets reltol 3e-4 because at the default tolerance clk_out's switching moved its offset by about -8 ps through the time steps alone (decks of bowra_top started in lock, design_notes.rst), settles at -25.8 ps at slow and -14.4 ps at tt (signoff sim loop_whole with the deck of 88d833a, schematic), 2.4 and 10.5 ps from the settling run, so R34's 5 ps is met at slow and missed at tt. At tt the whole loop's vctrl still falls 1.59 mV/us over its last 300 ns as the ring's static lines creep, and the loop follows with about -11.8 ps of offset; less that term it reads -2.6 ps, 1.3 ps from the settling run, whose behavioural ring has no creep. Listed with the ring's creep.
   * - R35
     - A ten-cycle run started at the settling run's vctrl would inherit the ring table's error, and no CI run would see outdiv load its enable.
     - Lets a wrong sign or a broken enable pass CI
     - The run starts from a vctrl found open-loop on the transistor ring, with offsets of both signs, and raises and clears out_en through its output cell.
     - The ten-cycle run searches vctrl on the open-loop transistor ring until fb is within 0.1% of 10 ns, starts the whole chip there with the filter floating, and in one run keeps the reference on time for three edges, then places it 100 ps ahead of and 100 ps behind fb's next edge as a parabola through fb's last three edges predicts it, so the loop's own ringing after the pump's enable cannot mask the offset; out_en is raised and cleared through its kit buffer. A project row (loop_offset_margin) holds the offset at least five times the larger residual: 16.1, 10.6 and 6.1 at tt, slow and fast. fb counted 10 ring cycles every period and both corrections had the right sign at every corner (-33.5 and +26.2 ps at tt, -43.0 and +3.6 ps at slow, -73.8 and +17.8 ps at fast), the spur was -50.5, -48.4 and -46.9 dBc and the first and last pulses 100.1 to 101.1% (run of .ci/run at 671e4da, schematic).

Findings of the review of the PFD, ring bench and two-run CI
------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 24 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R36
     - A simulation cache under build/spice_cache let the loop bench, the ring bench and the fault runs take simulations that the model bench had run, so benches shared results.
     - Breaks the independence of benches
     - The cache and every path into it are removed. Each bench simulates all that it prints in its own folder and measures only what its figures need.
     - No cache path is left in benches/, scripts/ or the Makefile. The run of .ci/run on a clean clone of 6e82ee5 with an empty HOME is recorded in the README.
   * - R37
     - The ten-cycle run raised and cleared out_en at the default reltol, where the whole loop's offset had moved by about 8 ps.
     - May blur the sign check
     - Run once at both tolerances and use 3e-4 if the readings move by more than 2 ps.
     - At tt the lead residual moved by 4.9 ps and the lag correction by 3.1 ps (loop bench, schematic, design notes), so CI's ten-cycle run now uses reltol 3e-4.
   * - R38
     - Without the cache CI's CPU grows by about 5100 CPU-s, past the 45-minute budget.
     - Breaks the time budget
     - Measure each bench's CPU first and make the cuts that fit.
     - Each bench's CPU at tt without the cache and the cuts made are in the design notes ("Benches without a shared cache"). The run of .ci/run on a clean clone of 9b634e8 with an empty HOME was green in 3894 s, over the 45-minute budget and the 60-minute ceiling, with the faults at 909 s behind the pump fault's pfd_cp (README). Listed as ci_wall_time.
   * - R39
     - Slow at 125 C and fast at -40 C repeated the corners in the ring bench.
     - Wastes a sixth of the ring bench
     - The ring rows take their temperatures corner by corner.
     - signoff/bowra.toml's ring rows run seven conditions: tt at -40 and 125 C, slow at -40 C and fast at 125 C beside the three corners.
   * - R40
     - The C1 fault reran the whole model bench at three corners, noise decks included.
     - Puts the longest bench on the faults' path
     - The jitter estimate in a bench of its own.
     - Not done as written, because the locked rows jitter and jitter_every_corner read model.jitter_ps, so the noise stays in the bench named model. The C1 fault is judged on a phase-margin row at tt instead (phase_margin_typical), one model bench run in place of three (design notes).
   * - R41
     - Wiring on up, upb, dn, dnb, rst and ramp moves the PFD's thin margins, and a netlist-only fault no longer reaches pfd_cp once the layout is extracted.
     - Turns the drawn block into a CI failure
     - A capacitance budget for those nets, checked before the layout key goes in, and circuit faults made alike in the netlist and the layout script.
     - The budget is 7 fF on up, upb, dn and dnb, 2 fF on rst and 1 fF on ramp, the wire loads that the schematic carried. The first drawn cell missed it (16 to 22 fF on the switch nets, 40 fF on rst, 12 fF on ramp) and read 60.5, 74.8 and 70.0 ps of static phase error at tt, slow and fast against 50 (run of .ci/run at 6e82ee5). With the PFD placed under the pump's switches and its gates sized for the drawn wiring (788b670) the switch nets carry 10.7 to 12.5 fF, rst 23.2 fF and ramp 6.4 fF, still over the budget. On the extracted cell the static phase error is 19.9, 17.6 and 23.9 ps, the gain near lock 1.021, 1.041 and 1.012, the dead zone 1, 0 and 0 ps and the pump match 0.61 to 0.75%, but the reset at slow is 252.7 to 258.0 ps against 250 (pfd_cp and the model bench's PFD width deck on the extracted cell, signoff sim). So the layout key is not in signoff/bowra.toml and the models configuration still simulates the schematic. Listed. The pump's op-amp swap is made alike in circuits/pfd_pump.spice and layout/pfd_pump.tcl, and the drawn cell's circuit fault (the dn source halved in both) is caught by its static phase error row in signoff/pfd_pump.toml.

