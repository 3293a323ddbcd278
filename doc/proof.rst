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

From ``kutsizer proof`` on both kits after ``make`` and ``make half-KIT`` at commit a9d8707. Both
kits ended ``PROOF PASS``.

.. list-table::
   :header-rows: 1

   * - Figure
     - SKY130, predicted / ngspice
     - Error
     - SG13G2, predicted / ngspice
     - Error
   * - worst gm
     - ``csa.MCN``, 0.991 / 0.956 mS
     - +3.7 %
     - ``shaper.M2``, 1.915 / 1.975 mS
     - -3.0 %
   * - rms noise at ``shaper_out``
     - 0.917 / 0.997 mV
     - -8.0 %
     - 0.899 / 0.885 mV
     - +1.6 %
   * - CSA -3 dB
     - 245.4 / 237.5 MHz
     - +3.3 %
     - 119.4 / 110.4 MHz
     - +8.2 %
   * - shaper -3 dB
     - 116.3 / 124.6 MHz
     - -6.7 %
     - 192.7 / 191.4 MHz
     - +0.7 %
   * - SNR of the half-width copy
     - 16.66 / 15.41
     - +8.1 %
     - 21.21 / 20.35
     - +4.2 %
   * - SNR of the design (not judged)
     - 19.77 / 17.77
     - +11.2 %
     - 24.39 / 23.53
     - +3.6 %
   * - peak of a 4 fC hit (not judged)
     - 18.13 / 17.72 mV
     - +2.3 %
     - 21.92 / 20.82 mV
     - +5.3 %
   * - ``RF`` at 1 kHz (not judged)
     - 25.25 / 24.86 kOhm
     - +1.6 %
     - 31.56 / 31.57 kOhm
     - -0.0 %
   * - ``CF`` at 1 kHz (not judged)
     - 792.0 / 792.0 fF
     - -0.0 %
     - 633.7 / 633.6 fF
     - +0.0 %

The SKY130 ``RF`` reads 1.5 % under its sized value at the DC voltage of ``in`` (0.72 V). The
half-width copies size their own shaper and bias: the shaper's devices equal the main build's on
both kits, and the bias differs in ``RCN`` (2.8 against 2.6 um on SKY130, 11.5 against 10.85 um on SG13G2)
and in ``RCP`` on SG13G2 (10.15 against 9.9 um).

The gm errors of the bias block lie within 0.2 %, those of the shaper within 3.0 % and those of the
CSA within 3.7 %. The simulated SKY130 SNR lies 10.1 % under its prediction, with the simulated
noise 8.7 % above the prediction and the simulated peak 2.3 % below it. No run has separated the
causes. The model takes the bias lines other than ``vbp`` as ideal, leaves out the shaper's
high-pass, and the SKY130 schematic gives its drains no diffusion area. The CSA bandwidth against
the detector capacitance, and the figures of copies sized at 1 to 10 pF, are in the noise sizing
document (sections Away from the design point and CSA bandwidth and the detector).

Noise share
~~~~~~~~~~~

From the same proof runs at commit a9d8707.

.. list-table:: Share of the output noise power at tt, in %, predicted / ngspice
   :header-rows: 1

   * - Group
     - SKY130
     - SG13G2
   * - ``MIN`` (judged)
     - 54.38 / 51.80
     - 27.76 / 26.89
   * - other CSA transistors
     - 9.3 / 9.6
     - 34.1 / 29.2
   * - ``RF``
     - 14.3 / 9.6
     - 17.7 / 13.4
   * - shaper
     - 22.0 / 26.9
     - 20.4 / 26.2
   * - bias
     - 0.0 / 2.2
     - 0.0 / 4.4
   * - rest
     - 0.0 / 0.0
     - 0.0 / 0.0

``MIN`` lies 2.6 points over ngspice on SKY130 and 0.9 points over it on SG13G2. The simulated
shaper takes 4.9 and 5.8 points more than predicted and the bias block 2.2 and 4.4 points, which
the model leaves out. No run has separated the rest of the gaps.

The proof's reading was checked once by a second integration, at commit 140e715 on the channel of
the earlier DC-coupled shaper: the simulated shares integrated by hand from ngspice's noise spectra
of every generator (``noise1`` of the same decks, written out as raw files), trapezoids in ln f on
the 40-a-decade grid, gave the same 32.76 % (SKY130) and 15.22 % (SG13G2) for ``MIN`` as the proof
read then. That check was not repeated on the present design.

On SKY130 each poly resistor's model also gives its two end resistors (``rend1``, ``rend2``) thermal
noise, while the explicit source carries 4kT/R of the whole resistance read from its replica, so the
end resistances count twice. With about 112 Ohm an end at tt (see the testbench document), that
adds about 0.9 % to the power of the 25.25 kOhm ``RF`` (0.09 points), a hand calculation on the
sizes of commit a9d8707.

The half-width fault in sign-off
--------------------------------

Both sign-off configurations list the ``half_input_width`` fault, whose build runs
``make rebuild-KIT`` on the patched copy and which must turn ``spec:snr_4fc`` from pass to fail.
It is not caught, because the extracted copy stays above the row's 10 at every corner, and it
stays on the pending list as ``channel_KIT:faults:half_input_width``. The design is not weakened to
catch it. Predicted figures are those of the csa sizing report of ``make`` at commit a9d8707,
extracted ones those of the noise bench in ``signoff run`` on that build.

.. list-table::
   :header-rows: 1

   * - Kit
     - Corner
     - Design, predicted / extracted
     - Half-width copy, predicted / extracted
   * - SKY130
     - tt
     - 21.11 / 18.99
     - 17.72 / 16.23
   * - SKY130
     - slow_hot
     - 18.66 / 17.07
     - 15.72 / 14.69
   * - SKY130
     - fast_cold
     - 24.81 / 22.23
     - 20.65 / 18.75
   * - SG13G2
     - tt
     - 26.09 / 24.30
     - 22.56 / 21.07
   * - SG13G2
     - slow_hot
     - 22.63 / 21.22
     - 19.48 / 18.43
   * - SG13G2
     - fast_cold
     - 31.45 / 28.76
     - 27.31 / 24.81

In that run, unpinned on the 8-core machine with other runs beside it, the fault's build,
extraction and noise bench took 402 s on SKY130 and 90 s on SG13G2.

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
