Jitter budget
=============

BOWRA's integrated jitter comes from the loop model. The model bench measures the noise of every block on the schematic at the corner, writes it into the model's parameter file with the rest of the block measurements, and the model integrates each source through its own transfer to the ring's phase from 10 kHz to 50 MHz. Every figure on this page is an estimate from device noise. ngspice has no periodic noise analysis and its devices are silent in transient, so none of these figures is a measured jitter, and no noiseless transient is read as random jitter here.

The specification allows 8 ps rms at typical (row 5), which the model bench judges as ``model.jitter_ps`` at tt. The plan's budget for the worst corner with the bandwidth at 3 MHz is 6.4 ps: ring 5.1 ps, filter resistor 2.8 ps, PFD and pump 2.5 ps, dividers and reference buffer 1.0 ps and reference 0.6 ps.

Noise sources
-------------

The model bench (benches/model.py, ``signoff sim signoff/bowra.toml model``) measures these inputs at each corner.

Ring
   The ring runs at the lock point for N = 10 that the controller's band search would pick from the bench's own ring table (the slowest band that reaches 1.0 GHz at the mid tap, and vctrl for 1.0 GHz in that band). Its phase noise comes from the ring noise function of the jitter bench (benches/jitter/run.py). That function takes the impulse sensitivity function from charge kicks in a noiseless transient and the device noise from .noise at frozen points of the cycle, as in Design of Fractional-N Phase Locked Loops For Frequency Synthesis From 30 To 40 GHz, section 3.2. The model takes the 1/f² level at 1 MHz, its carrier and the flicker corner, and scales the level with the carrier squared at other lock frequencies.

Pump
   The pump's output current noise is read by .noise (default solver, because KLU breaks .noise) with both sources switched to the output, the output held at the mid tap through a noiseless 1 ohm, and the code at 7, the largest current. With both sources on, no current reaches the dump node, so in a static run the op-amp would rail. The bench therefore holds the dump node at the level it takes with both switches off, which leaves the trim where the idle part of each reference cycle puts it in lock. A white level W and corner fc are fitted to S(f) = W (1 + fc / f) from 1 kHz to 30 MHz. The model lets the white part through for the overlap of up and dn (the PFD's reset width times fref) and the flicker part as the mean of the gated current.

Filter resistor
   4kTR at the corner's temperature, with R measured on the lpf cell at that corner.

Reference
   The model adds the -140 dBc/Hz floor at 100 MHz that is required of the source. The dividers and the reference buffer are not estimated.

Results
-------

The figures below come from the model bench on the schematic, at tt, slow and fast in the CI run of commit e0196f9 (``make test``), with the drift-repaired ring. The code-forced figures come from ``bowra-model jitter`` run on that CI run's parameter files. Every one is an estimate from device noise.

.. list-table:: Jitter by source at the controller's own choice, 10 kHz to 50 MHz (model bench)
   :header-rows: 1
   :widths: 30 14 14 14

   * - ps rms
     - tt
     - slow
     - fast
   * - Total, worst N
     - 12.4
     - 12.1
     - 12.1
   * - Ring
     - 12.3
     - 11.9
     - 11.9
   * - Filter R
     - 1.36
     - 1.52
     - 1.33
   * - PFD and pump
     - 1.23
     - 1.51
     - 0.94
   * - Reference
     - 0.67
     - 0.66
     - 0.75
   * - Ring 1/f2 level at 1 MHz from 1 GHz (dBc/Hz)
     - -83.8
     - -84.3
     - -83.2
   * - Ring flicker corner (MHz)
     - 0.73
     - 0.85
     - 0.82

The ring's share is more than twice the plan's 5.1 ps, because its 1/f2 level sits 9 to 10 dB above the -93 dBc/Hz that the budget needs. The drift repair's static reference, biased from the bias cell, added 0.7 dB of it at tt (11.3 ps in all before, CI run of 4de69e9). The filter resistor and the pump sit well inside their shares of 2.8 and 2.5 ps. Row 5 is therefore missed by the ring alone, and it stays listed. The ring noise function's breakdown at the N = 10 lock point (tt, schematic, before the follower bleed) puts 40% of the ring's noise in the N static line's filter resistor, whose corner near 0.6 MHz hardly filters at 1 MHz, and 12% each in the follower's xm2 and the N tuning diode. Filtering the follower's bias took the bias cell's share from about 30% to 5%. The three attempts at the ring's noise are in doc/design_notes.rst (Ring).

With the pump code forced (finding R6), the loop runs at N = 10 in the band that the search picks, and the model gives the following (``bowra-model jitter PARAMS --force-code C`` on the CI run's parameter files, model).

.. list-table:: Jitter by source with the code forced, N = 10 (model)
   :header-rows: 1
   :widths: 22 13 13 13 13 13

   * - Corner and code
     - Bandwidth (MHz)
     - Margin (deg)
     - Total (ps)
     - Ring (ps)
     - R, pump (ps)
   * - tt, code 0
     - 2.59
     - 60.7
     - 15.2
     - 15.0
     - 1.63, 1.62
   * - tt, code 7
     - 6.73
     - 53.3
     - 9.91
     - 9.76
     - 1.08, 0.89
   * - slow, code 0
     - 2.16
     - 62.0
     - 16.3
     - 16.0
     - 1.95, 2.20
   * - slow, code 7
     - 5.63
     - 55.5
     - 10.2
     - 10.1
     - 1.28, 1.19

A wider loop suppresses more of the ring's noise, so the total falls from code 0 to code 7. The resistor's share is largest at code 0, as the review expected, but it stays under 2 ps. The phase noise by source at tt, N = 10, with the band and code the controller picks there (3 and 3, 12.4 ps), is plotted in doc/plots/phase_noise_tt.png (model, on the CI run's parameter file).

Pump noise
----------

The pump's white noise at code 7 is 6.4 pA/rtHz at tt (3.7 at code 0), and it reaches the filter for the 236 ps reset width of every 10 ns (pfd_cp and model benches, tt, schematic). Its fitted flicker corner is high, because the output noise keeps falling above 10 MHz where the mirrors' gate capacitors filter it, so the fit reads part of that slope as flicker. The model counts the flicker part with the duty squared, so it weighs little.

What is not estimated
---------------------

* The dividers, the reference buffer and the PFD's own gates are not in the estimate. The plan's budget carries 1.0 ps for them.
* The pump's noise is measured at code 7 and used at every code, so the pump share at code 0 is an upper bound.
* The ring's shared-bias noise is counted at low frequency only, as the jitter bench does.
* The fast corner, mismatch and the extracted layout have not been run for jitter.

Rerunning
---------

``make jitter`` runs the model bench at tt and slow, then ``bowra-model jitter PARAMS --force-code 0`` and ``--force-code 7`` on each corner's parameter file, which the bench leaves as model_parameters.txt in its folder under build/signoff/bowra.sim.model/spec/model/. The code-forced figures above were copied from that output, on the parameter files of the CI run.
