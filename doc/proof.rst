Proof
=====

``kutsizer proof --kit KIT`` runs the schematic netlist of ``channel`` in ngspice at tt and holds
the result against the sizing report. ``make check`` runs it on both kits after the unit tests and
before ``signoff run``. The proof passes when every figure lies within its limit, or when a figure
outside its limit is listed as ``KIT:proof:KIND`` in ``signoff/pending``. A listed kind that meets
its limit fails the proof, so the row must leave the list in the change that meets it.

.. list-table::
   :header-rows: 1

   * - Kind
     - Figures
     - Limit
   * - ``gm``
     - gm of every sized transistor
     - 5 %
   * - ``noise``
     - rms noise at ``shaper_out`` from 1 kHz to 10 GHz
     - 10 %
   * - ``bandwidth``
     - -3 dB frequency of the CSA and of the shaper
     - 15 %
   * - ``half_width``
     - SNR of a 4 fC hit on the half-width copy
     - 10 %

Each error is the predicted figure over the simulated one, less one. The proof prints every
figure in a table and names the worst one of each kind. It writes the same table to
``build/KIT/proof/proof.md`` and the figures to ``proof.json`` beside it.

Benches
-------

The channel bench drives the channel's pins from ideal sources at tt: the supplies, ``vref`` at
the shaper's design value, ``rst`` low, ``rstb`` high and ``ibias`` from a current source. The
5 pF detector, its leakage and one 4 fC hit sit on ``in``. On SKY130 each poly resistor gets a
4kT/R current source beside it, as in the noise bench, because the kit's model gives it no noise.
The bench runs ``.op``, ``.ac`` and ``.noise`` with a unit AC current on ``in``, and a transient
of 60 ns for the peak. It keeps ngspice's default gmin stepping. With source stepping alone
(``gminsteps=0``, as in the noise bench) the SKY130 schematic settles with the shaper's sources far
below ``avss``. The proof fails when any transistor node lies more than 0.1 V past a rail, or when
``shaper_out`` lies more than 0.1 V from ``vref``.

The gm of a transistor is read from its terminal currents, not from the model's internal gm. Each
transistor is placed alone, with its own instance parameters, on four sources at the voltages
that its nodes have in the channel's operating point, and a unit AC source on its gate gives
gm as the real part of the drain current. The reset switch ``MRS``, its dummy ``MDU`` and the
``vcp`` tie ``MTL`` are switches and are not compared.

The CSA bandwidth is the frequency at which the transimpedance from ``in`` to ``csa_out``, over
that of an ideal ``RF`` parallel to ``CF`` of the sized values, falls 3 dB below its value at
1 kHz. The shaper bandwidth is the -3 dB frequency of ``shaper_out`` over ``csa_out``. Both are
read with straight lines in log magnitude over log frequency between the grid points of 40 a
decade.

The half-width copy is built by ``make half-KIT``. It copies the package, the design file and the
limits to ``build/KIT/half_width/``, applies ``tests/faults/half_input_width.patch`` there and runs
the size and views steps with the main build's tables. The patch halves the input fingers after
the noise search, so the source units that follow them halve too, while ``CF``, ``RF``, the reset
switch and the search's choice stay. The proof runs the channel bench on the copy's netlist and
holds its SNR against the prediction of the unpatched sizing for the copy.

Predictions
-----------

The predicted figures are those of the ``channel`` entry of ``sizes.json``, which the sizing
computes after the other blocks for the schematic netlist: no wiring on ``csa_out`` or
``shaper_out``, the shaper's own input capacitance as the CSA load, and the shaper's own gain,
input noise and poles at tt. The CSA part is the noise model of the noise sizing, rebuilt from the
search's choice, with the input fingers of the entry or half of them. The shaper's -3 dB frequency
is that of its small-signal network, which holds ``ref`` on the replica alone (see the shaper
document). The noise and pulse pass the shaper as one pole with half the signal through the
mirror's pole. Every block gives each transistor's drain current and gm at tt from the table
points that its sizing used. The gate capacitances count the part that comes once a device
(``tables.capacitance``), and the drain junction goes by drains (``sizing.junction``).

Results
-------

From the CI run of commit ed042c0.

.. list-table::
   :header-rows: 1

   * - Figure
     - SKY130, predicted / ngspice
     - Error
     - SG13G2, predicted / ngspice
     - Error
   * - worst gm
     - ``csa.MCN``, 1.180 / 1.142 mS
     - +3.4 %
     - ``shaper.MRC``, 0.514 / 0.524 mS
     - -1.9 %
   * - rms noise at ``shaper_out``
     - 1.476 / 1.564 mV
     - -5.6 %
     - 1.121 / 1.048 mV
     - +6.9 %
   * - CSA -3 dB
     - 225.0 / 247.8 MHz
     - -9.2 %
     - 120.3 / 113.6 MHz
     - +5.9 %
   * - shaper -3 dB
     - 102.1 / 99.0 MHz
     - +3.1 %
     - 124.8 / 125.4 MHz
     - -0.4 %
   * - SNR of the half-width copy
     - 15.88 / 14.97
     - +6.1 %
     - 16.92 / 17.36
     - -2.5 %
   * - SNR of the design (not judged)
     - 17.96 / 16.64
     - +7.9 %
     - 19.13 / 19.31
     - -0.9 %
   * - peak of a 4 fC hit (not judged)
     - 26.51 / 26.02 mV
     - +1.9 %
     - 21.44 / 20.24 mV
     - +5.9 %

The gm errors of the bias block lie within 0.3 %, those of the shaper within 1.9 % and those of
the CSA within 3.4 %. The simulated SKY130 SNR lies 7.3 % under its prediction, with the
simulated noise 6.0 % above the prediction and the simulated peak 1.8 % below it. No run has
separated the causes. The model takes the bias lines as ideal, and the SKY130 schematic gives its
drains no diffusion area.

In the CI run of commit 05631ad, on tables of the one-finger unit device alone, the SG13G2 shaper
network read 117.0 MHz against 131.4 MHz (-11.0 %). Those tables overstate the gate capacitances
of wide SG13G2 devices by about a fifth (see the tables document), and the feedback through
``ref`` multiplies the gate-drain capacitance of ``M2``. With the part that comes once a device,
the network lies within 0.4 %. The same change lowered the SG13G2 input device's gate capacitance
and moved the search to a smaller ``CF``, so the SG13G2 figures of that run differ from these.

The -3 dB frequency of the SG13G2 shaper's one-pole estimate, 161.1 MHz, lies 28 % over ngspice.
That estimate sizes ``C2``, so the SG13G2 shaper is slower than its design time constant of
1.25 ns: the network puts the drawn shaper at 100.1 MHz against the 121.5 MHz of the estimate. The
noise search takes the time constant as the estimate gives it.

The half-width fault in sign-off
--------------------------------

Both sign-off configurations list the ``half_input_width`` fault, whose build runs
``make rebuild-KIT`` on the patched copy and which must turn ``spec:snr_4fc`` from pass to fail.
It is not caught, because the extracted copy stays above the row's 10 at every corner, and it
stays on the pending list as ``channel_KIT:faults:half_input_width``. The design is not weakened to
catch it. Predicted figures are those of the csa sizing report, extracted ones those of the noise
bench in sign-off, from the CI run of commit ed042c0.

.. list-table::
   :header-rows: 1

   * - Kit
     - Corner
     - Design, predicted / extracted
     - Half-width copy, predicted / extracted
   * - SKY130
     - tt
     - 18.54 / 17.07
     - 16.45 / 15.48
   * - SKY130
     - slow_hot
     - 15.99 / 14.87
     - 14.24 / 13.69
   * - SKY130
     - fast_cold
     - 22.43 / 20.14
     - 19.72 / 18.02
   * - SG13G2
     - tt
     - 19.74 / 19.72
     - 17.51 / 18.13
   * - SG13G2
     - slow_hot
     - 17.00 / 17.12
     - 14.96 / 15.86
   * - SG13G2
     - fast_cold
     - 24.17 / 23.73
     - 21.61 / 21.60

In that CI run the fault's build, extraction and noise bench took 49 s on SKY130 and 51 s on
SG13G2 of the run's 16 min 52 s on the 8-core machine. ``make proof`` adds the two half-width
copies (about 15 s each) and the proof runs (about 30 s on SKY130 and 10 s on SG13G2).

Tests
-----

``tests/test_proof.py`` runs the bench's own measurement on a stand-in channel of ideal parts, a
1 kOhm input load, a 400 MHz pole behind the CSA gain and a 900 MHz pole behind the shaper gain,
and holds the result against a hand calculation: both -3 dB frequencies within 1 %, the rms noise
within 1 % of the integral of the analytic density and the peak within 2 % of the analytic pulse.
The device deck is held against the table's direct point run (``tables.simulate_points``) of the
same device within 0.1 %. The other tests take each limit just inside and just outside in both
senses, the worst figure in both orders, a missing or repeated printed value, missing files and
columns, an operating point just past each of its limits, and the pending rows. On the sized
kits, the CSA record must follow from the search's choice (a drifted finger count fails), and
every transistor must have an operating point or be a switch.
