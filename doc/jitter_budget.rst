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

No figure of jitter by source from the model stands on this page yet. The model bench needs the ring's phase noise for its parameter file, and the ring noise function failed on the redesigned ring in every run of the model bench at tt (schematic, band 3 near 0.5 V). Its kicked and quiet transients drifted apart by up to 0.2 ns, so their edges no longer paired up. The quiet ring's period was still moving by 2% over its first 40 cycles, because its static bias lines start from the operating point with bypass low and settle with the 280 ns filter. A ring run of the model bench at the same point settled within 20 ns with bypass held high and moved by 0.3% over the next 120 ns with bypass low. The model bench itself does not write a parameter file without the ring noise, so ``bowra-model jitter`` was not run at tt or slow with --force-code 0 and 7. Until it is, the last estimate is the one from the jitter bench on the first-cut ring (18.6 ps at tt with a 3 MHz bandwidth, schematic), which the ring redesign replaces.

The table below gives the other noise inputs, from the same model bench run at tt on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Input (model bench, tt, schematic, estimate)
     - Value
   * - Pump white noise, code 7, both sources on (pA/√Hz)
     - 6.4
   * - Pump white noise, code 0 (pA/√Hz)
     - 3.7
   * - Pump flicker corner, code 7 (MHz)
     - 17
   * - PFD reset width, which sets the pump's duty in lock (ps)
     - 221
   * - Filter R (kohm)
     - 7.99
   * - Its thermal noise, 4kTR at 25 C (nV/√Hz)
     - 11.5

Comparison with the budget
--------------------------

The pump's white noise at code 7 is 6.4 pA/√Hz, and it reaches the filter for 221 ps of every 10 ns. Its fitted flicker corner is high (17 MHz), because the output noise keeps falling above 10 MHz where the gate capacitors of the mirrors filter it, so the fit reads part of that slope as flicker. The model counts the flicker part with the duty squared, so it weighs little. Whether the ring, the resistor and the pump stay inside the plan's shares of 5.1, 2.8 and 2.5 ps waits for the model run, because each share depends on the ring's gain at the lock point and on the code that the trim chooses, and the ring's share on its phase noise.

What is not estimated
---------------------

* The dividers, the reference buffer and the PFD's own gates are not in the estimate. The plan's budget carries 1.0 ps for them.
* The pump's noise is measured at code 7 and used at every code, so the pump share at code 0 is an upper bound.
* The ring's shared-bias noise is counted at low frequency only, as the jitter bench does.
* The fast corner, mismatch and the extracted layout have not been run for jitter.

Rerunning
---------

``make jitter`` runs the model bench at tt and slow, then ``bowra-model jitter PARAMS --force-code 0`` and ``--force-code 7`` on each corner's parameter file, which the bench leaves as model_parameters.txt in its folder under build/signoff/bowra.sim.model/spec/model/. The figures above were copied from that output.
