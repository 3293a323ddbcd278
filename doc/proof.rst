Proof
=====

The proof holds the sizing's predictions against ngspice on the schematic netlist of ``channel``
at tt. It compares the predicted gm of every sized transistor, the rms noise at ``shaper_out``,
the -3 dB frequencies of the CSA and of the shaper, the share of the output noise power that comes
from the input device ``MIN``, and the SNR of a 4 fC hit on the half-width copy with their
simulated values. The predictions are the ``channel`` entry and the operating
points of ``sizes.json`` (see Predictions). The half-width copy is held against its own sizing.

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
   * - ``noise_share``
     - share of ``csa`` ``MIN`` in the output noise power at ``shaper_out``
     - 5 points
   * - ``half_width``
     - SNR of a 4 fC hit on the half-width copy
     - 10 %

Each error is the predicted figure over the simulated one, less one. The error of ``noise_share``
is the predicted share less the simulated one, in percentage points, so a share of 35 % against
32 % is 3 points off. A kind is met when the worst error of its figures lies within its limit.

Verdict
-------

The report ends with one of three lines.

.. list-table::
   :header-rows: 1

   * - Last line
     - When
     - Exit status
   * - ``PROOF PASS``
     - every kind meets its limit and ``signoff/pending`` lists no proof row of the kit
     - 0
   * - ``PROOF OPEN``
     - a kind misses its limit, every such kind is listed as ``KIT:proof:KIND`` in
       ``signoff/pending``, and nothing else fails
     - 0
   * - ``PROOF FAIL``
     - a kind misses its limit and is not listed, a listed kind meets its limit, or a listed kind
       is not one that the proof makes
     - 1

Only ``PROOF PASS`` proves the tool, in the way that only ``SIGNOFF PASS`` signs off. A listed kind
that meets its limit fails the proof, so the row must leave the list in the change that meets it.
A missing or unreadable input (the sizes, either channel prediction, either netlist, the
half-width copy or ``signoff/pending``), a finger count of the copy other than the predicted one,
and an ngspice run that stops early or prints a value that cannot be read end the proof with a
message and exit status 1 before any verdict. The inputs are read and checked before the first
ngspice run.

``kutsizer proof --kit KIT`` runs the proof. ``make proof`` runs it on both kits after ``make``
and ``make half-KIT``, and ``make check`` runs it after the unit tests and before ``signoff run``.
The proof prints every figure in a table and names the worst one of each kind. It writes the same
table to ``build/KIT/proof/proof.md`` and the figures to ``proof.json`` beside it.

Benches
-------

The channel bench drives the channel's pins from ideal sources at tt: the supplies, ``vref`` at
the shaper's design value, ``rst`` low, ``rstb`` high and ``ibias`` from a current source. The
5 pF detector, its leakage and one 4 fC hit sit on ``in``. On SKY130 each poly resistor gets a
4kT/R current source beside it, as in the noise bench, because the kit's model gives it no noise.
The bench runs ``.op``, ``.ac`` and ``.noise`` with a unit AC current on ``in``, and a transient
of 60 ns for the peak. The noise analysis has a points-per-summary argument of 1, so ngspice
also integrates every noise generator of every device over the band, and the bench prints that
summary to ``proof_noise.txt``. The operating point comes from source stepping alone
(``.options noopiter gminsteps=0``, as in the noise bench), which ramps the supplies as a power-up
does. The earlier DC-coupled shaper settled by source stepping with its sources far below ``avss``
on SKY130, and the proof then kept gmin stepping; the AC-coupled shaper with its holder settles at
its working point on both kits. The proof fails when any transistor node lies more than 0.1 V past a rail, or when
``shaper_out`` lies more than 0.1 V from ``vref``.

The gm of a transistor is read from its terminal currents, not from the model's internal gm. Each
transistor is placed alone, with its own instance parameters, on four sources at the voltages
that its nodes have in the channel's operating point, and a unit AC source on its gate gives
gm as the real part of the drain current. The reset switch ``MRS``, its dummy ``MDU`` and the
``vcp`` tie ``MTL`` are switches and are not compared.

The CSA bandwidth is the frequency at which the transimpedance from ``in`` to ``csa_out``, over
the impedance of the netlist's own ``RF`` parallel to ``CF``, falls 3 dB below its value at
1 kHz. The ``RF`` and ``CF`` lines of the ``csa`` subcircuit are copied from the netlist into a
subcircuit of their own in the same deck. That pair has 1 V AC across it, and its current is read
on the side that stands for ``in``, which is held at AC ground. The SKY130 poly model takes its
resistance from its node voltages, so the pair is moved to the DC voltage of ``in`` (ngspice
``alter`` after the operating point) before the AC run. An error of the kit's passive models
therefore moves only the simulated reference, while the prediction keeps the sized ``RF`` and
``CF``. The proof reports the pair's ``RF`` and ``CF`` at 1 kHz beside the sized values, without
a limit. The shaper bandwidth is the -3 dB frequency of ``shaper_out`` over ``csa_out``. Both are
read with straight lines in log magnitude over log frequency between the grid points of 40 a
decade.

The noise share is read from ``proof_noise.txt``. ngspice prints each device there, followed by
its generators (``.id`` and ``.1overf`` of a BSIM4 device, ``_idid``, ``_igig`` and ``_flicker`` of
a PSP device, ``_thermal`` of a plain resistor). The power of a device is the sum of the squared
integrals of its generators. The device's own line is not used, because ngspice 45 prints it well
over the sum of its generators for some OSDI devices. In the SG13G2 run of the results below the
device lines add up to 15.9 % more power than ``onoise_total`` (``xshaper.xm2`` reads 0.428 mV
against 0.285 mV from its generators), while the generators add up to it within 0.0001 % on both
kits. The generators of all devices must
add up to the square of ``onoise_total`` within 0.1 %, or the proof fails. The explicit source
``rq_PATH`` of a SKY130 poly resistor counts for that resistor.

Each device is placed in a group by its instance path below ``xdut``. Within the ``csa`` instance
the device named ``MIN`` is its own group, the other transistors form one group, ``RF`` is one, and
every other ``csa`` device goes to the rest. The devices of every other block form one group named
after the block, whatever their names, and everything outside the channel (the copy of ``RF`` and
``CF``, the resistor replicas) goes to the rest. A device below ``xcsa`` that the ``csa`` cell does
not hold, a device below ``xdut`` in no block, a line that is not ``NAME = VALUE`` under
``inoise_total`` or ``onoise_total``, a value that is not a finite number of at least 0, a missing
or repeated ``onoise_total``, a missing file and a ``MIN`` without noise end the proof with a message
that names the file and the line or device. The group shares are reported beside the predicted ones
without a limit.

The half-width copy is built by ``make half-KIT``. It copies the package, the design file and the
limits to ``build/KIT/half_width/``, applies ``tests/faults/half_input_width.patch`` there and runs
the size and views steps with the main build's tables. The patch halves the input fingers after
the noise search, so the source units that follow them halve too, while ``CF``, ``RF``, the reset
switch and the search's choice stay. The copy's shaper and bias are sized again for the smaller
CSA. The proof reads the copy's sizes through the kit's own reader, rooted in the copy, runs the
channel bench on the copy's netlist and holds its SNR against the copy's own channel prediction.
The main build's half-width prediction keeps the main shaper and bias, so the proof uses it only to
check the copy's input finger count.

Predictions
-----------

The predicted figures are those of the ``channel`` entry of ``sizes.json``, which the sizing
computes after the other blocks for the schematic netlist: no wiring on ``csa_out`` or
``shaper_out``, the shaper's own input capacitance as the CSA load, and the shaper's own gain,
input noise and poles at tt. The CSA part is the noise model of the noise sizing, rebuilt from the
search's choice, with the input fingers of the entry or half of them. The shaper's -3 dB frequency
is that of its small-signal network, with ``ref`` and the holder at AC ground (see the shaper
document), and the proof reads the simulated one below the shaper's largest gain, because the
AC-coupled shaper is a band-pass. The noise and pulse pass the shaper as one pole with half the signal through the
mirror's pole. Every block gives each transistor's drain current and gm at tt from the table
points that its sizing used. The gate capacitances count the part that comes once a device
(``tables.capacitance``), and the drain junction goes by drains (``sizing.junction``).

The predicted noise shares are not those of the ``channel`` entry. They are the tt shares of the
noise sizing (``csa.noise.corners``), which pass the design's shaper gain and tau_s as one pole,
without the mirror's pole, with 50 fF of wiring on the CSA output and the input noise of the
shaper that was sized against the first pass of the search. ``MCN``, ``MCP``, ``MSC`` and ``MSB``
form the other CSA transistors, the shaper's input noise is the shaper group, and the detector
leakage goes to the rest. The model takes the bias lines as ideal, so the bias group has no
predicted share. ngspice gives the leakage source no shot noise, which the model puts at 0.01 %.

Results
-------

From ``kutsizer proof`` on both kits at commit bcc37c5, after ``make rebuild-KIT`` and
``make half-KIT`` on the tables built at commit bce2fb9. Both kits ended ``PROOF PASS``.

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
     - 1.470 / 1.559 mV
     - -5.7 %
     - 1.107 / 1.037 mV
     - +6.8 %
   * - CSA -3 dB
     - 225.0 / 244.4 MHz
     - -7.9 %
     - 120.3 / 113.7 MHz
     - +5.8 %
   * - shaper -3 dB
     - 101.0 / 98.0 MHz
     - +3.1 %
     - 121.6 / 122.0 MHz
     - -0.4 %
   * - SNR of the half-width copy
     - 15.95 / 14.96
     - +6.6 %
     - 17.85 / 17.36
     - +2.8 %
   * - SNR of the design (not judged)
     - 18.00 / 16.67
     - +8.0 %
     - 19.33 / 19.48
     - -0.8 %
   * - peak of a 4 fC hit (not judged)
     - 26.47 / 25.99 mV
     - +1.9 %
     - 21.40 / 20.20 mV
     - +5.9 %
   * - ``RF`` at 1 kHz (not judged)
     - 37.64 / 37.39 kOhm
     - +0.7 %
     - 31.56 / 31.57 kOhm
     - -0.0 %
   * - ``CF`` at 1 kHz (not judged)
     - 531.4 / 531.4 fF
     - -0.0 %
     - 633.7 / 633.6 fF
     - +0.0 %

The SKY130 ``RF`` reads 0.7 % under its sized value at the DC voltage of ``in`` (0.72 V). An
ngspice operating point of the same ``RF`` line alone, run by hand with 1 mV across it at 0.72 V,
gave the same 37.39 kOhm. The CSA transimpedance at 1 kHz reads 37.22 kOhm, 1.1 % under the sized
``RF``, and the rest of that gap is the CSA's finite loop gain. The proof at commit bce2fb9, which
divided by an ideal pair of the sized values, read the SKY130 CSA at -9.2 % and the SG13G2 CSA at
+5.9 % on the same builds.

In the same runs, made before the shaper's redesign, the SKY130 copy's shaper replica had 10 fingers
on ``MRI`` (7 in the main build),
4 on ``MRC`` (3) and 7 on ``MRS`` (5), and its bias ``RCN`` is 2.8 um long (2.7). The SG13G2 copy
has 21 fingers on ``MRI`` (4), 7 on ``MRC`` (2) and 20 on ``MRS`` (4), with ``RCN`` at 11.5 um
(10.85) and ``RCP`` at 10.15 um (9.9). The proof at commit bce2fb9 held the copies against the
main build's half-width prediction and read +6.1 % (15.88 / 14.97) on SKY130 and -2.5 %
(16.92 / 17.36) on SG13G2 on the same builds.

The gm errors of the bias block lie within 0.3 %, those of the shaper within 1.9 % and those of
the CSA within 3.4 %. The simulated SKY130 SNR lies 7.4 % under its prediction, with the
simulated noise 6.0 % above the prediction and the simulated peak 1.8 % below it. No run has
separated the causes. The model takes the bias lines other than ``vbp`` as ideal, and the SKY130
schematic gives its drains no diffusion area. The CSA bandwidth against the detector capacitance,
and the figures of copies sized at 1 to 15 pF, are in the noise sizing document (sections Away
from the design point and CSA bandwidth and the detector).

In the CI run of commit 05631ad, on tables of the one-finger unit device alone, the SG13G2 shaper
network read 117.0 MHz against 131.4 MHz (-11.0 %). Those tables overstate the gate capacitances
of wide SG13G2 devices by about a fifth (see the tables document), and the feedback through
``ref`` multiplies the gate-drain capacitance of ``M2``. With the part that comes once a device,
the network lies within 0.4 %. The same change lowered the SG13G2 input device's gate capacitance
and moved the search to a smaller ``CF``, so the SG13G2 figures of that run differ from these.

The -3 dB frequency of the SG13G2 shaper's one-pole estimate, 155.7 MHz, lies 28 % over ngspice
(pytest of tests/test_shaper.py at commit bcc37c5). That estimate sizes ``C2``, so the SG13G2
shaper is slower than its design time constant of 1.25 ns: with the wiring on ``out`` the network
puts the drawn shaper at 99.8 MHz against the 121.1 MHz of the estimate (shaper sizing report of
``make`` at commit bcc37c5). The
noise search takes the time constant as the estimate gives it.

Noise share
~~~~~~~~~~~

From ``kutsizer proof`` on both kits at commit 140e715, after ``make rebuild-KIT`` and
``make half-KIT`` at commit df21d2a on the tables of the main build at commit df21d2a. Both kits
ended ``PROOF PASS``, and the worst errors of the other kinds lie within 0.2 percentage points of
those above. The proof took 33.5 s on SKY130 and 8.4 s on SG13G2, pinned to two cores.

.. list-table:: Share of the output noise power at tt, in %, predicted / ngspice
   :header-rows: 1

   * - Group
     - SKY130
     - SG13G2
   * - ``MIN`` (judged)
     - 35.58 / 32.76
     - 15.89 / 15.22
   * - other CSA transistors
     - 6.1 / 6.0
     - 18.6 / 16.5
   * - ``RF``
     - 7.4 / 5.8
     - 10.1 / 10.0
   * - shaper
     - 50.9 / 54.4
     - 55.5 / 57.0
   * - bias
     - 0.0 / 1.1
     - 0.0 / 1.3
   * - rest
     - 0.0 / 0.0
     - 0.0 / 0.0

``MIN`` lies 2.8 points over ngspice on SKY130 and 0.7 points over it on SG13G2. The simulated
shares were integrated a second time by hand from ngspice's noise spectra of every generator
(``noise1`` of the same decks, written out as raw files), trapezoids in ln f on the 40-a-decade
grid, which gave the same 32.76 % and 15.22 %.

The one-pole shaper of the prediction does not explain the SKY130 gap. A hand run of the noise
model at tt with the schematic's CSA load (no wiring), the sized shaper's own gain, time constant
and input noise (1.544 ns on SKY130, 0.943 ns on SG13G2) puts ``MIN`` at 35.3 % (SKY130) and 15.2 %
(SG13G2) with one pole, and at 36.8 % and 16.6 % with the mirror's pole as ``noise.figures`` takes
it. The mirror's pole lets more of the CSA noise through, so it moves the prediction away from
ngspice on SKY130. The simulated shaper takes 3.5 points more than predicted there and the bias
block 1.1 points, which the model leaves out. No run has separated the rest of the gap.

On SKY130 each poly resistor's model also gives its two end resistors (``rend1``, ``rend2``) thermal
noise, while the explicit source carries 4kT/R of the whole resistance read from its replica, so the
end resistances count twice. For ``RF`` that adds 0.6 % to its power (0.03 points).

The half-width fault in sign-off
--------------------------------

Both sign-off configurations list the ``half_input_width`` fault, whose build runs
``make rebuild-KIT`` on the patched copy and which must turn ``spec:snr_4fc`` from pass to fail.
It is not caught, because the extracted copy stays above the row's 10 at every corner, and it
stays on the pending list as ``channel_KIT:faults:half_input_width``. The design is not weakened to
catch it. Predicted figures are those of the csa sizing report, extracted ones those of the noise
bench in sign-off, from a clean-clone run of ``.ci/run`` at commit d288317.

.. list-table::
   :header-rows: 1

   * - Kit
     - Corner
     - Design, predicted / extracted
     - Half-width copy, predicted / extracted
   * - SKY130
     - tt
     - 18.54 / 17.08
     - 16.45 / 15.47
   * - SKY130
     - slow_hot
     - 15.99 / 15.02
     - 14.24 / 13.80
   * - SKY130
     - fast_cold
     - 22.43 / 19.97
     - 19.72 / 17.87
   * - SG13G2
     - tt
     - 19.74 / 19.85
     - 17.51 / 18.13
   * - SG13G2
     - slow_hot
     - 17.00 / 17.23
     - 14.96 / 15.86
   * - SG13G2
     - fast_cold
     - 24.17 / 23.87
     - 21.61 / 21.60

In that run, pinned to six cores, the fault's build, extraction and noise bench took 60 s on
SKY130 and 50 s on SG13G2 of the run's 16 min 1 s, and in a second run pinned to two cores at the
same time, 93 s and 82 s of 21 min 16 s. ``make proof`` adds the two half-width copies (about 15 s
each) and the proof runs, which took 34 s on SKY130 and 8 s on SG13G2 in the runs of commit
6651dfd on the shared 8-core machine.

Tests
-----

``tests/test_proof.py`` runs the bench's own measurement on a stand-in channel of ideal parts, a
1 kOhm input load, a 400 MHz pole behind the CSA gain and a 900 MHz pole behind the shaper gain,
with an ideal feedback pair in its ``csa`` subcircuit, and holds the result against a hand
calculation: both -3 dB frequencies within 1 %, the copied ``RF`` and ``CF`` within 0.01 %, the
rms noise within 1 % of the integral of the analytic density and the peak within 2 % of the
analytic pulse. The same stand-in with its ``RF`` 10 % over the ideal one, and no sized ``RF``
or ``CF`` at all, must give the CSA bandwidth of the hand calculation with that ``RF``. The device
deck is held against the table's direct point run (``tables.simulate_points``) of the same device
within 0.1 %.

The noise share is held against a hand calculation on a stand-in channel whose ``csa`` holds
a 1 kOhm resistor as ``MIN`` and whose shaper holds a 1 kOhm resistor behind a transconductance.
The share that the proof reads from ngspice must lie within 0.1 points of the integral of the
analytic densities (69.2 %). Two summary cases in ``tests/cases/`` give the SKY130 form (generators
after a dot, the explicit ``RF`` source) and the SG13G2 form (a device line over its generators,
generator names with spaces, a repeated generator name), each with shares known by hand. Their
variants hold ``onoise_total`` just inside and just outside 0.1 % on both sides, leave ``MIN`` out,
add a garbled, negative or non-finite line or a second ``onoise_total``, and name a device in no
block and one that the ``csa`` cell does not hold. The limit of 5 points is taken at 4.9 and 5.1 points with
the prediction above and below the simulation.

The other tests take each limit just inside and just outside in both senses, the worst figure in
both orders, the three verdict lines with the pending list and the exit status of
``kutsizer proof`` on each. Each failure message has its own case: a missing, repeated, garbled
or non-finite printed value, unusable noise or pulse, missing files and columns, an operating
point just past each of its limits, a missing node voltage, a missing channel port, a netlist
without the ``csa`` feedback pair, sizes without a channel prediction or sized feedback, a missing
netlist, a missing half-width copy and a copy of other finger counts. On the sized kits, the CSA
record must follow from the search's choice (a drifted finger count fails), and every transistor
must have an operating point or be a switch, with its predicted gm under the weak-inversion bound
ID/UT.
