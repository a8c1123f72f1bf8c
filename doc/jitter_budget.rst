Jitter budget
=============

The loop removes the ring's phase noise only inside its bandwidth of 3 to 6 MHz. Above that the ring runs free, so its noise from a few MHz out to 50 MHz sets most of BOWRA's integrated jitter. The filter resistor and the pump add their noise inside the bandwidth. This page gives the first estimate of the three at 1.0 GHz (N = 10) and at 0.6 GHz (N = 6), at the slow corner where the budget is set and at tt.

Every figure on this page is an estimate from device noise on the schematic. ngspice has no periodic noise analysis and its devices are silent in transient, so we combine noiseless transients, which give the impulse sensitivity function (ISF), with .noise at frozen operating points of the cycle. The figures come from the bench ``jitter`` (benches/jitter/run.py, analysis in scripts/jitter_estimate.py), which ``make jitter`` runs at slow and tt. No row judges it.

Ring phase noise
----------------

The method is the ISF theory of phase noise as used in Design of Fractional-N Phase Locked Loops For Frequency Synthesis From 30 To 40 GHz, section 3.2.

Lock point
   The ring runs with the bias cell, and its tap drives copies of the clock buffers of fbdiv and outdiv. The band is chosen as the controller's search chooses it (the slowest band that reaches the target at the mid tap, else band 0), and vctrl for the target is interpolated from a staircase over the control window. Kvco is taken 25 mV either side of that point.

ISF
   One quiet transient and two kicked ones run with trap integration at 200 steps a cycle. The kicked runs inject 32 current pulses of 10 ps into n1, the output of the first stage, one every 5 cycles and each at a different phase of the cycle. A pulse carries 1% of q_max = C vdd, where C is the capacitance of n1 from an ac run with the ring held halfway through a falling edge. The lasting shift of the n1 edges after each pulse gives Γ = 2π Δt / T · q_max / Δq, positive where added charge advances the phase. The second kicked run uses twice the charge to check linearity. Each pulse's phase is read from its own run, because the earlier pulses have already moved the edges by up to 5% of a cycle.

Device noise
   At each of the 32 phases we hold n1, n2 and n3 at their voltages from the quiet run, through noiseless 1 ohm resistors, and run .noise of the current into n1 from 1 kHz to 100 MHz. ngspice reports every device's share, split into its white and flicker parts. The direction of the stage current at that phase gives the sign of each share.

Summation
   Devices inside a stage are independent from stage to stage, so the three stages add in power. Devices on the shared bias lines (the bias cell, the ring's reference mirrors, the floor source, the V-to-I and the nsum and pbias mirrors) move all three stages together. We count them once, with the three stages added in amplitude, and keep only their low-frequency part, which is what turns into frequency noise. With g = Γ / q_max and the noise current i(x) at phase x,

   .. math::

      L(f) = \frac{3 \sum_{stage} \left( \overline{g^2 i_w^2} + \overline{g\, i_f}^{\,2} \right) + 9 \sum_{shared} \overline{g\, i}^{\,2}}{2 (2 \pi f)^2}

   which is the thesis' form from section 3.2 applied to each source in turn. The 1/f² level is the white part alone, and the flicker corner is where the flicker part meets it.

Check
   A dc current of 2 uA into nsum changes the ring's frequency. The ISF and the frozen transfers from nsum to n1 predict that step, and the bench compares the prediction with a transient (``isf_check_pct``). This checks the normalisation and the coherent sum, which carry almost all of the ring's noise.

Pump, filter resistor and loop
------------------------------

The pump's dn source is measured at every code with dn on and the output held at the lock voltage. In any static state with up on, the dump node floats and the op-amp runs to a rail, so the up source is taken to be as noisy as dn and independent of it. In lock both sources reach the filter for the reset width, 250 ps of every 10 ns. The white part of their noise is scaled by that fraction, and the flicker part by its square, because the filter sees the mean of the gated current.

The filter values are measured on the lpf cell at the corner (R is 8.95 kohm at slow and 7.99 kohm at tt), and 0.15 pF of pump, preset, ring and wire load is added to C2. The resistor's noise is 4kTR at the corner's temperature.

The loop gain is G(s) = Icp Kvco Z(s) e^(-sτ) / (N s), where τ is the 1.5 ns of divider and PFD delay plus half a reference period for the sampling. This gives 62.6 and 54.4 degrees of margin at slow, close to the plan's phase margin budget (62.8 and 54.7 degrees). For each bandwidth case Icp is set to put the crossover at 3 or 6 MHz, and the pump noise is interpolated between codes at that current. Each source's phase noise at the output is integrated from 10 kHz to 50 MHz, and σt = sqrt(2 ∫ L df) / (2π f).

Results
-------

The figures below are from ``make jitter`` on the schematic. All jitter and phase noise figures are estimates from device noise.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11

   * - Figure
     - slow, 1.0 GHz
     - tt, 1.0 GHz
     - slow, 0.6 GHz
     - tt, 0.6 GHz
     - Budget
   * - Band, vctrl (V)
     - 0, 0.694
     - 0, 0.536
     - 3, 0.500
     - 7, 0.555
     -
   * - Kvco (GHz/V)
     - 1.00
     - 1.25
     - 0.83
     - 0.76
     -
   * - Γ rms, Γ dc (q_max = C vdd)
     - 1.24, -0.17
     - 1.37, -0.21
     - 1.21, -0.15
     - 1.19, -0.15
     -
   * - ISF linearity, 2x charge (%)
     - 6.8
     - 8.8
     - 5.6
     - 5.6
     -
   * - ISF check against a transient (%)
     - 8.5
     - 7.5
     - 4.5
     - 2.4
     -
   * - Ring, 1/f² level at 1 MHz (dBc/Hz)
     - -83.4
     - -83.2
     - -85.9
     - -87.9
     - -93 at 1 GHz
   * - Ring, total at 1 MHz (dBc/Hz)
     - -77.7
     - -77.7
     - -80.9
     - -82.2
     -
   * - Ring flicker corner (MHz)
     - 2.7
     - 2.6
     - 2.2
     - 2.7
     - under 1
   * - Pump noise, up and dn at code 3, 1 MHz (pA/√Hz)
     - 14.6
     - 14.9
     - 14.5
     - 14.9
     -
   * - Jitter at 3 MHz, ring (ps rms)
     - 18.4
     - 18.4
     - 21.9
     - 18.1
     - 5.1
   * - Jitter at 3 MHz, filter R (ps rms)
     - 1.7
     - 1.8
     - 2.4
     - 1.8
     - 2.8
   * - Jitter at 3 MHz, pump (ps rms)
     - 2.4
     - 2.2
     - 2.5
     - 2.2
     - 2.5
   * - Jitter at 3 MHz, sum of the three (ps rms)
     - 18.7
     - 18.6
     - 22.1
     - 18.3
     - 6.3
   * - Jitter at 6 MHz, ring, R, pump (ps rms)
     - 12.5, 1.3, 2.9
     - 12.4, 1.3, 2.8
     - 15.1, 1.8, 3.3
     - 12.2, 1.3, 2.8
     - 2.6, 4.4, 2.5
   * - Jitter at 6 MHz, sum of the three (ps rms)
     - 12.9
     - 12.8
     - 15.6
     - 12.6
     - 5.7

The budget column holds the plan's jitter budget for 1.0 GHz at the worst corner. Its sums leave out the dividers (1.0 ps) and the reference (0.6 ps), which the bench does not estimate.

One run at fast, outside ``make jitter`` (``signoff sim signoff/bowra.toml jitter --corner fast``), puts 1.0 GHz in band 3 at 0.597 V. It gives a 1/f² level of -85.0 dBc/Hz at 1 MHz, a flicker corner of 3.0 MHz, and 15.5 ps from the ring at 3 MHz (15.7 ps for the three sources, 10.7 ps at 6 MHz).

.. figure:: plots/phase_noise_slow.png

   Phase noise by source at slow, 1.0 GHz, with the loop set for 3 MHz (schematic, estimate).

Comparison with the budget
--------------------------

The filter resistor and the pump are inside their shares. The ring is not. Its 1/f² level at slow is about 10 dB above the -93 dBc/Hz that the budget needs, and its flicker corner is near 2.7 MHz instead of under 1 MHz. The ring then gives 18 ps at 3 MHz and 12.5 ps at 6 MHz, against 5.1 and 2.6 ps. The specification's limit of 8 ps rms at typical (row 5) cannot be met with the ring as it stands, because at tt the ring alone gives 18 ps at 3 MHz and 12 ps at 6 MHz. The 0.6 GHz point is no better in time, because a ring whose frequency follows its bias current has the same relative frequency noise in every band.

Almost all of the ring's noise comes from the shared bias path and very little from the stages. The devices' shares at slow, 1.0 GHz and 1 MHz offset are:

.. list-table::
   :header-rows: 1
   :widths: 50 15

   * - Devices
     - Share (%)
   * - nsum and pbias mirrors (xmnd, xmpd, xmnp)
     - 50
   * - V-to-I (xm2, xm3, xr1)
     - 28
   * - floor source (xm3c, xm4c, xr1c, xmcb, xm1c)
     - 16
   * - ring reference mirrors and bias cell
     - 4
   * - the three stages
     - 2

A dc change in the current into nsum moves every stage at once, so its noise adds in amplitude across the stages and turns directly into frequency noise. The diode xmnd alone carries a third of the total. The nsum and pbias mirrors are at the minimum length of 0.13 um, which also explains the high flicker corner. The ring's frequency follows the current in nsum, so the ring needs the relative noise of that current about 10 dB lower. Longer mirror devices, more current in the V-to-I and its mirrors, and a lower mirror ratio into the starve devices all help.

What was not done
-----------------

* The PFD, the reference buffer and the dividers are not in this estimate.
* The up source's noise is assumed, not measured, because the pump has no static state in which its op-amp holds the up current with up switched on.
* The shared-line noise is counted at low frequency only. Its white part near 3f and 6f of the ring also reaches the phase, and is left out.
* Icp is set to the exact bandwidth. The trim's 17% code steps and its count quantisation are left to the model.
* The fast corner, mismatch and the extracted layout have not been run.

Rerunning
---------

``make jitter`` runs the bench at slow and tt, about 11 minutes a corner. Each corner's folder under build/signoff/bowra.sim.jitter/spec/jitter/ holds the decks and logs, the ISF (isf.txt), the device shares (ring_devices.txt) and the phase noise by source (phase_noise.txt), with the same files prefixed f600\_ for 0.6 GHz. The plot above is made from the slow folder with ``python3 scripts/jitter_estimate.py plot .../slow/phase_noise.txt doc/plots/phase_noise_slow.png``, and the analysis has known-answer tests in scripts/test_jitter_estimate.py.
