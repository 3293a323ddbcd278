Noise sizing
============

``kutsizer size`` sizes the CSA by predicting the signal-to-noise ratio of a 4 fC hit at the
shaper output at every corner, from a small-signal model built out of the gm/ID tables. The model
lives in ``kutsizer/noise.py`` and the search in ``kutsizer/blocks/csa.py``. The search keeps the
least input current that meets the SNR row of the specification with its design margin, together
with the charge loss, the peaking time and every headroom check of the CSA.

Model
-----

The CSA is a nodal network of its four inner nodes (``in``, ``n1``, ``out`` and ``n2``) and the
source gate line ``vbp``, solved in the frequency domain. Every other net is AC ground, as it is
with an ideal bias. Each of ``MIN``, ``MCN``, ``MCP``, ``MSC`` and ``MSB`` contributes its gm, gds
and gmb, its gate capacitances (cgs, cgd, and cgg less both as cgb) and its drain's own
capacitance beyond cgd (``cdd_w`` less ``cgd_w``, from drain to bulk), taken from the tables at its
operating point at the corner. The drain part grows with the whole width on SKY130, whose
instances carry no drain area, so that the tables' part is channel charge, and goes by shared
drains on SG13G2, whose model cards compute the diffusion areas (``drain_area`` of the kit's
devices, ``sizing.drain_capacitance``). ``vbp`` reaches avdd through the bias block's filter,
``[bias] filter_pf`` and ``filter_kohm``.
The operating points are those of the headroom check: the currents of the typical sizing are held
by the bias, ``n1`` is held, and ``n2`` sits at a fixed drop below the supply. So the open-loop
gain follows from the input device's gm and the output resistance of both cascodes, and the
closed-loop pole of the CSA is part of the response. The input node carries the 5 pF detector,
and ``CF`` and ``RF`` run from ``in`` to ``out``. The output node is loaded by the shaper input and
50 fF of wiring (``[noise] wiring_ff``) on top of the device capacitances.

The shaper is a gain G (``[shaper] gain``, 4.5 on SKY130 and 4.6 on SG13G2) with one pole at tau_s.
The model leaves out the shaper's AC coupling and its baseline holder (see the shaping amplifier
document), so the only differentiation in it is the ``RF`` ``CF`` decay of the CSA (20 ns). The
shaper's white input noise is added at its input. Its density at each corner and its input
capacitance are the shaper block's own, from a shaper sized against a first pass of the search (see
below). The first pass uses the stand-ins ``[noise] shaper_noise_nv`` (10 nV/sqrt(Hz)) and
``shaper_input_ff`` (100 fF). G and tau_s are the same at every corner.

.. list-table:: Noise sources
   :header-rows: 1

   * - Source
     - Where
     - Density
   * - drain current of each of the five devices
     - drain to source
     - ``sth_w`` W + ``sfl_w`` W / f (1 MHz / f)^(``ef`` - 1)
   * - ``RF``
     - ``in`` to ``out``
     - 4kT / RF
   * - detector leakage (1 nA)
     - ``in``
     - 2qI
   * - shaper
     - shaper input
     - the shaper block's white input density at the corner

The ``MSB`` noise enters ``n1`` and adds to the input device's, and the ``MSC`` noise reaches
``out`` through ``MCP``. The model leaves out the source junctions, the part of the drain current
that the gate drives through the transcapacitance (the tables hold cgd, not the drain's cdg), the
off reset switch and its dummy, the parasitics of ``RF`` and ``CF``, gate noise, the noise of the
``vbp`` filter, the impedance and noise of the other bias lines, and the shaper's own corner spread
of gain and time constant.

The output noise density is integrated from 1 kHz to 10 GHz on a log grid of 40 points a decade.
The detector current is a triangle of 0.2 ns rise and 1.3 ns fall drawn from ``in``, and the pulse
at the shaper output comes from its spectrum times the transfer to the output, by an inverse FFT
with a 25 ps step over ten ``RF`` ``CF`` decays. The peak is refined by a parabola through the
three samples around it.

.. list-table:: Figures
   :header-rows: 1

   * - Figure
     - Definition
   * - ``snr_4fc``
     - peak of a 4 fC hit over the rms noise, both at the shaper output
   * - ``enc_fc``, ``enc_e``
     - 4 fC over the SNR, in fC and in electrons
   * - ``noise_mv``, ``amplitude_mv``
     - rms noise and the 4 fC peak at the shaper output
   * - ``charge_loss``
     - 1 - (step at ``out``) / (Q / ``CF``) with ``RF`` open, so only finite open-loop gain counts
   * - ``peaking_ns``
     - time from the start of the detector current to the peak, the same for 4 fC and 6 fC

``tests/test_noise.py`` holds the arithmetic against hand calculations: white current noise
through R and C (S R^2 / 4 tau, taken in closed form over the band), a CR-RC of equal time
constants (peak Q/C G/e at tau, parallel noise S R^2 G^2 / 8 tau), both orders of two unequal time
constants (peak at tau1 tau2 ln(tau1/tau2) / (tau1 - tau2)), the time at which half of the
triangle's charge has arrived for both orders of its edges (0.513 ns and 0.987 ns), the charge
loss of a transconductor with a known gain, and the shares of two sources. On the sized CSA it
holds that doubling the frequency points moves the rms by less than 0.5 %, and that halving the
time step or doubling the record moves the peak by less than 0.2 %.

Resistor noise
--------------

The SKY130 ``res_xhigh_po_0p35`` model takes its resistance from the node voltages, so ngspice's
``.noise`` and ``trnoise`` give its body no thermal noise. A ``.noise`` run of each resistor alone
at tt, made by hand with the kit models, gave 1.9 nV/sqrt(Hz) for 32.2 kOhm on SKY130, where 4kTR is
23.1 nV/sqrt(Hz). The SG13G2
``rhigh`` model (``r3_cmc``) gave 21.9 nV/sqrt(Hz) for 28.8 kOhm, which is 4kTR. The resistor table
of each kit records this as ``model_noise``. The noise model always counts 4kT/``RF``, and the
noise bench adds it on SKY130 (see the testbench document).

Search
------

The search runs by count over the grids of the ``[noise]`` section, with no randomness and no
time limit.

.. list-table:: Search variables
   :header-rows: 1

   * - Variable
     - Grid
   * - input current
     - 0.1 to 1 mA in 50 uA steps
   * - input gm/ID
     - 14 to 22 in steps of 2
   * - input length
     - 0.15 and 0.25 um (SKY130), 0.25 and 0.5 um (SG13G2)
   * - ``CF``
     - 1, 1.25 and 1.5 times the bound from 120 fC over the worst swing
   * - ``RF``
     - follows ``CF`` for a fall time constant of 20 ns
   * - tau_s
     - 1.25, 1.5, 2, 2.5 and 3 ns (SG13G2), 2, 2.5 and 3 ns (SKY130)
   * - cascode lengths
     - ``MCN`` 0.15 then 0.25 um (0.13 then 0.25 um on SG13G2), ``MCP`` as in ``[csa]``

Each combination of current, gm/ID and input length is sized at tt as before, and the candidates
are taken in rising order of the current that their whole source units give. For each, the
shortest cascodes whose headroom holds at every corner and whose charge loss stays below 10 % at
every corner for some ``CF`` step are kept. Every ``CF`` step and tau_s is then judged at every
corner. A candidate passes when the shaped pulse peaks within 7 ns and the SNR at the worst corner
is at least 12.5 (the 10 of the specification with the design margin of 25 %). The search stops
after the last candidate of the first current that passes, and among those the largest worst-corner
SNR wins.

A choice is dropped only when a lookup leaves the tables or a node leaves a device without
headroom. Any other error stops the step. The search counts every drop by its reason, and the
sizing report lists the counts of the second pass. Grid points count over the whole grid, and
cascode pairs, ``CF`` steps and time constants only over the candidates that were evaluated.

.. list-table::
   :header-rows: 1

   * - Dropped
     - SKY130
     - SG13G2
   * - choices that leave the tables
     - 0
     - 0
   * - grid points or cascode pairs without headroom
     - 0
     - 0
   * - ``CF`` steps without output swing
     - 0
     - 0
   * - ``CF`` steps past the charge loss limit
     - 56
     - 9
   * - time constants past the peaking time
     - 1019
     - 623
   * - ``CF`` steps and time constants below the SNR target
     - 0
     - 0
   * - ``CF`` steps and time constants whose noise the input device does not lead
     - 0
     - 5

The counts are from ``build/KIT/sizing.md`` of ``make`` at commit a9d8707. The last row is the
noise budget (see Noise budget below).

The CSA's sizing step belongs to the channel block (``size_front_end`` in
``kutsizer/blocks/channel.py``), so that neither the CSA nor the shaper imports the other. It runs
the search twice. The first pass takes the stand-in shaper noise and input capacitance. The shaper
is then sized against the first-pass CSA at its own ``[shaper] tau_ns`` of 2 ns (``join_shaper``),
and its white input density at each corner and its input capacitance replace the stand-ins for the
second pass (``joined`` in the CSA block reads them back from the sizes). The second pass gives
the sizes, and the sizing report prints the joined shaper noise per corner. The channel's shaper is
sized once more against the second pass at the tau_s that it chose, so its own figures differ a
little from the joined ones where that tau_s is not 2 ns (5.54 against 5.67 nV/sqrt(Hz) at tt on
SG13G2, in the sizes of ``make`` at commit a9d8707; SKY130 chose 2 ns, and both read 7.60).

The tau_s grid holds only time constants that the shaper can make. The drain and wiring
capacitance on the shaper output sits behind its load ``R2`` and sets its least time constant:
``R2`` times that capacitance is 5.16 kOhm times 294 fF, about 1.5 ns, on SKY130 and 4.45 kOhm
times 239 fF, about 1.1 ns, on SG13G2 (``r2_ohm``, ``out_drain_ff`` and ``out_wiring_ff`` of the
shaper sizing report of ``make`` at commit a9d8707). The SKY130 grid starts at 2 ns, a bound set
for the earlier DC-coupled shaper, whose load was larger, and not sought again for the present one.

The peaking limit is a design choice. The reset starts about 1 ns after the threshold crossing,
which a 6 fC pulse reaches well before its peak. A limit of 6 ns leaves no candidate on either kit:
on SKY130 the closest was the peaking time, 6.53 ns at 1.000 mA (first pass), and on SG13G2 the
noise budget, -3.9 points at 0.900 mA (second pass), in ``kutsizer size`` on a copy of commit
a9d8707 with ``peaking_max_ns = 6.0``, made outside the repository. So the limit is 7 ns on both
kits. The pair bench, not built yet, decides whether this choice holds the 10 ns pair resolution.

The source unit is a fraction p/q of the 10 uA ``ibias`` with q at most 4, so the bias block can
mirror it exactly. The fraction nearest to the unit current at the source gm/ID of ``[csa]`` is
taken on a log scale, and the source gm/ID is moved to give that current. The sizes record
``unit_current_ua`` and ``ibias_ratio``.

The sizes also hold, for every corner, the predicted SNR of a copy with half the input fingers
and every count derived from them (the source units and the cascode fingers), with the same
feedback and shaper. Its bias again holds its own currents.

Limits and their figures
------------------------

The search meets its limits in a fixed order: the tables, the headroom, the output swing of the
feedback, the charge loss, the peaking time and the SNR. Every drop keeps a figure with its corner.

.. list-table::
   :header-rows: 1

   * - Limit
     - Figure of a drop
     - Bound
   * - tables
     - the message of the lookup, with the device and corner
     - the span of the table
   * - headroom
     - the least saturation margin over the corners, or the missing drain-source voltage
     - 0 mV
   * - output swing
     - the swing at the worst corner
     - 0 mV
   * - charge loss
     - the largest charge loss over the corners
     - ``[noise] charge_loss_max``
   * - peaking time
     - the longest peaking time over the corners
     - ``[noise] peaking_max_ns``
   * - SNR
     - the least SNR over the corners
     - ``snr_spec`` with the design margin

For every limit the search keeps the best figure that it turned away, over the whole search and
at each grid current. The limit that came closest is the one met last of those that turned a choice
away, with the best figure that it turned away. A choice whose SNR was judged has passed every other
limit, so an SNR short of the target counts as closer than any peaking time, however near. When
nothing passes, the step fails with that limit, its figure against its bound, the grid current where
it was reached, the last current of the grid and the pass (SKY130 at 10 pF, ``make range`` at
commit 55ea8d0)::

   no candidate of the noise search passes every limit: the closest was the peaking time, 7.30 ns
   against 7.00 ns at 1.000 mA (slow_hot), the grid ends at 1.000 mA (first pass, stand-in shaper)

When a design is found, the same rule at the grid current just below the chosen one gives the limit
that set the current. The sizing report prints it, and ``sizes.json`` keeps it as ``set_by`` in the
CSA's noise record. At the lowest current of the grid, that is said instead. Rounded to whole source
units, a candidate of the lower grid current can carry as much current as the chosen one or more.
If one of them passed or was never reached, the whole source units are named as the limit.

``kutsizer size`` ends by printing the chosen design: the input current, gm/ID and length, ``CF``,
``RF``, tau_s, the channel current at tt, the worst-corner SNR with its corner, and the limit that set
the current. The channel current is the sum of the CSA current that the bias block's tt gate
voltages give, the shaper's supply current, the bias block's own branches and ``ibias``.

The peaking time of every shaper time constant is taken at every corner. A ``CF`` step stops early
only when every time constant is past the limit and none of them can improve the closest peaking
time that the search holds, so the figure kept is always that of the worst corner. With this and
the wider gm/ID scan, which lets more cascode pairs reach the noise model, ``kutsizer size`` on
SKY130 took 38.6 s at commit cfbb356 against 30.7 s at commit bea0008 (single runs on the shared
machine, same tables).

The half-width copy is sized and judged after the search. A lookup outside the tables or a lack of
headroom there stops the step with the copy, its input finger count, the device and the corner
named, and so does a failure of its channel prediction.

Predicted figures
-----------------

The figures below are from ``build/KIT/sizing.md`` of ``make`` at commit a9d8707. The second pass
evaluated 120 of 190 candidates on SKY130 and 45 of 95 on SG13G2, whose grid holds one input
length.

.. list-table:: Chosen design
   :header-rows: 1

   * - Value
     - SKY130
     - SG13G2
   * - input current
     - 0.645 mA
     - 0.5025 mA
   * - input gm/ID at tt
     - 18
     - 20
   * - ``MIN`` length and fingers
     - 0.25 um, 61
     - 0.25 um, 67
   * - ``MCN`` length and fingers
     - 0.15 um, 3
     - 0.13 um, 3
   * - source unit
     - 15 uA (3/2 of ``ibias``)
     - 7.5 uA (3/4 of ``ibias``)
   * - ``CF``
     - 792 fF (1.5 times the bound)
     - 634 fF (1.0 times the bound)
   * - ``RF``
     - 25.25 kOhm
     - 31.56 kOhm
   * - tau_s
     - 2 ns
     - 1.25 ns
   * - shaper input noise, tt / slow_hot / fast_cold (nV/sqrt(Hz))
     - 7.6 / 8.8 / 6.2
     - 5.7 / 6.7 / 4.6
   * - shaper input capacitance
     - 87 fF
     - 104 fF

.. list-table:: Predicted figures for 4 fC
   :header-rows: 1

   * - Kit
     - Corner
     - SNR
     - ENC (e)
     - Noise (mV)
     - Peak (mV)
     - Charge loss
     - Peaking (ns)
     - Half-width SNR
   * - SKY130
     - tt
     - 21.11
     - 1183
     - 0.813
     - 17.17
     - 0.018
     - 6.80
     - 17.72
   * - SKY130
     - slow_hot
     - 18.66
     - 1338
     - 0.920
     - 17.17
     - 0.014
     - 6.99
     - 15.72
   * - SKY130
     - fast_cold
     - 24.81
     - 1006
     - 0.692
     - 17.17
     - 0.021
     - 6.61
     - 20.65
   * - SG13G2
     - tt
     - 26.09
     - 957
     - 0.814
     - 21.23
     - 0.085
     - 6.57
     - 22.56
   * - SG13G2
     - slow_hot
     - 22.63
     - 1103
     - 0.918
     - 20.77
     - 0.096
     - 6.91
     - 19.48
   * - SG13G2
     - fast_cold
     - 31.45
     - 794
     - 0.695
     - 21.87
     - 0.067
     - 6.19
     - 27.31

On both kits the peaking time sets the current, not the SNR: the sizing report names the peaking
time at the grid current below the chosen one (7.06 ns at 0.600 mA on SKY130, 7.19 ns at 0.450 mA
on SG13G2, both at slow_hot). In the second pass the SNR target turned away no option on either
kit, and the noise budget turned away 5 on SG13G2.

The half-width copy carries 0.315 mA (SKY130) and 0.240 mA (SG13G2). Its SNR lies 16 to 17 % under
the full design on SKY130 and 13 to 14 % on SG13G2 at every corner, and it stays above the 10 of
the specification, so the SNR row alone cannot catch the half-width fault.

The input device is the largest source of the output noise at every corner on both kits, and the
shaper carries at most a quarter; the shares per corner are in Noise budget below. ``MCP`` and the
leakage give less than 0.5 %.

Comparison with ngspice
-----------------------

The model is compared at tt with an ngspice run of the sized schematic netlist
(``build/KIT/views/csa.spice``). The deck drives the bias gates with ideal sources at the voltages
that the headroom step gives for tt, puts an ideal 5 pF detector and the joined shaper input
capacitance plus 50 fF on the CSA, and shapes ``out`` with a VCVS of the design's shaper gain into a
noiseless RC of tau_s. The shaper noise is the thermal noise of a resistor in series with the VCVS
input, sized to the joined density at tt. On SKY130 a noise-only copy of ``RF`` (a resistor across a
0 V source whose current a CCCS drives from ``in`` to ``out``) adds the missing thermal noise.
``.noise`` runs from 1 kHz to 10 GHz at 40 points a decade, and one 4 fC hit runs in ``.tran``.

The figures below are those that ``test_model_against_ngspice_at_tt`` in ``tests/test_noise.py``
printed in a pytest run at commit a9d8707. The test sizes on tables of the design's lengths only,
and chose the same designs as ``make``. The CSA's own noise is the total less the shaper's part,
which reaches both outputs alike.

.. list-table:: Model against ngspice at tt
   :header-rows: 1

   * - Figure
     - SKY130 model
     - SKY130 ngspice
     - SG13G2 model
     - SG13G2 ngspice
   * - rms noise (mV)
     - 0.813
     - 0.817
     - 0.814
     - 0.792
   * - rms noise of the CSA alone (mV)
     - 0.718
     - 0.722
     - 0.726
     - 0.702
   * - 4 fC peak (mV)
     - 17.17
     - 17.12
     - 21.23
     - 21.17
   * - peaking time (ns)
     - 6.80
     - 6.80
     - 6.57
     - 6.67

The test allows 10 % in the rms noise, in the CSA's own rms and in the peak, and 0.5 ns in the
peaking time. The other corners were not compared with ngspice.

The same model, joined with the sized shaper's own gain, noise and poles instead of the ideal
one, gives the ``channel`` entry of ``sizes.json``: the figures of the schematic channel at tt, and
those of the half-width copy. ``kutsizer proof`` holds them against the schematic netlist of the
whole channel with its bias block, and the half-width SNR against the patched copy's netlist
(see the proof document).

After extraction
----------------

Sign-off runs the noise bench on the extracted channel at every corner (see the testbench
document). The channel there carries the drawn shaper and the bias block, and reaches the board
through the package model. The predicted figures are from ``build/KIT/sizing.md`` of ``make`` and
the extracted ones from ``build/signoff/channel_KIT/spec/noise/CORNER/run.log`` of ``signoff run``
on that build, both at commit a9d8707.

.. list-table:: Predicted against extracted, 4 fC
   :header-rows: 1

   * - Kit
     - Corner
     - SNR, predicted
     - SNR, extracted
     - Noise (mV), predicted / extracted
     - Peak (mV), predicted / extracted
   * - SKY130
     - tt
     - 21.11
     - 18.99
     - 0.813 / 0.793
     - 17.17 / 15.05
   * - SKY130
     - slow_hot
     - 18.66
     - 17.07
     - 0.920 / 0.788
     - 17.17 / 13.46
   * - SKY130
     - fast_cold
     - 24.81
     - 22.23
     - 0.692 / 0.784
     - 17.17 / 17.44
   * - SG13G2
     - tt
     - 26.09
     - 24.30
     - 0.814 / 0.762
     - 21.23 / 18.51
   * - SG13G2
     - slow_hot
     - 22.63
     - 21.22
     - 0.918 / 0.753
     - 20.77 / 15.97
   * - SG13G2
     - fast_cold
     - 31.45
     - 28.76
     - 0.695 / 0.734
     - 21.87 / 21.13

The SNR row (at least 10) is met at every corner, least at slow_hot with 17.07 (SKY130) and 21.22
(SG13G2). The extracted SNR reads 8 to 10 % under the prediction on SKY130 and 6 to 9 % under it
on SG13G2. The extracted peak falls furthest under the prediction at slow_hot (22 % on SKY130, 23 %
on SG13G2), where the shaper sizing predicts its longest time constant (2.39 ns and 1.45 ns) while
the model holds the shaper's gain and time constant at every corner, and the extracted noise falls
with it. The model also leaves out the shaper's high-pass. No run has separated the causes.

Away from the design point
--------------------------

``make range`` sizes and proves the channel at the detector capacitances of ``RANGE_PF`` (2, 5 and
10 pF) on both kits. It is not part of ``make check``. Each copy of the project lies in
``build/range/KIT-PF`` with only ``[detector] capacitance_pf`` changed and reads the main build's
tables through a link. It runs the size and views steps, its own half-width copy and the proof,
and ``python -m kutsizer.detector_range table`` then writes the table below between its marker
comments. The shares are those of ``MIN`` and of the shaper in the output noise power at the
worst corner, and each error is the proof's predicted figure over the simulated one, less one. A
copy whose size step fails gets a row with the step's message. ``PYTHON`` must be an absolute
path, because the steps run inside the copies. With ``make -j3`` the six copies took 2 min 20 s
on three cores of the shared machine.

.. detector range table start

Generated by ``make range`` at commit 55ea8d0.

.. list-table:: Sizing and proof by detector capacitance
   :header-rows: 1

   * - Kit
     - Cdet (pF)
     - Input current (mA)
     - gm/ID
     - CF (fF)
     - tau_s (ns)
     - Worst SNR
     - MIN share
     - Shaper share
     - Worst gm error
     - Noise error
     - CSA -3 dB error
     - Shaper -3 dB error
     - Half-width SNR error
     - Proof
     - Current set by
   * - SKY130
     - 2
     - 0.300
     - 18.0
     - 518
     - 2.00
     - 27.68 (slow_hot)
     - 50 %
     - 22 %
     - +3.4 % (``csa.MCN``)
     - -7.6 %
     - +4.2 %
     - -6.7 %
     - +7.5 %
     - PASS
     - the peaking time, 7.06 ns against 7.00 ns at 0.250 mA (slow_hot)
   * - SKY130
     - 5
     - 0.645
     - 18.0
     - 792
     - 2.00
     - 18.66 (slow_hot)
     - 53 %
     - 23 %
     - +3.7 % (``csa.MCN``)
     - -8.0 %
     - +3.3 %
     - -6.7 %
     - +8.1 %
     - PASS
     - the peaking time, 7.06 ns against 7.00 ns at 0.600 mA (slow_hot)
   * - SKY130
     - 10
     - fails
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - no candidate of the noise search passes every limit: the closest was the peaking time, 7.30 ns against 7.00 ns at 1.000 mA (slow_hot), the grid ends at 1.000 mA (first pass, stand-in shaper)
   * - SG13G2
     - 2
     - fails
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - no candidate of the noise search passes every limit: the closest was the noise budget, a margin of -11.2 points against 0 at 0.300 mA (slow_hot), the grid ends at 1.000 mA (second pass, joined shaper)
   * - SG13G2
     - 5
     - 0.502
     - 20.0
     - 634
     - 1.25
     - 22.63 (slow_hot)
     - 27 %
     - 23 %
     - -3.0 % (``shaper.M2``)
     - +1.6 %
     - +8.2 %
     - +0.7 %
     - +4.2 %
     - PASS
     - the peaking time, 7.19 ns against 7.00 ns at 0.450 mA (slow_hot)
   * - SG13G2
     - 10
     - fails
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - n/a
     - no candidate of the noise search passes every limit: the closest was the noise budget, a margin of -3.0 points against 0 at 0.950 mA (slow_hot), the grid ends at 1.000 mA (second pass, joined shaper)

.. detector range table end

The same copies at 1 and 8 pF, from ``make range-KIT-1 RANGE_PF=1`` and ``make range-check`` at
commit 55ea8d0. The SKY130 copy at 8 pF and both copies at 15 pF were not run on the present
shaper, so their cells say not run.

.. list-table:: Other detector capacitances
   :header-rows: 1

   * - Detector
     - SKY130
     - SG13G2
   * - 1 pF
     - 0.405 mA, SNR 36.28, PROOF PASS (CSA -3 dB -0.4 %), commit 55ea8d0
     - fails, closest the noise budget, -18.2 points at 0.150 mA (second pass), commit 55ea8d0
   * - 8 pF
     - not run
     - 0.892 mA, SNR 17.22, PROOF PASS (CSA -3 dB +10.0 %), commit 55ea8d0
   * - 15 pF
     - not run
     - not run

Every figure of a failed run was reached at the slow_hot corner. A failed search names its closest
limit with the figure, the grid current, the corner and the pass: the first with the stand-in
shaper, or the second with the joined one. On SG13G2 the noise budget now binds at both ends of the
range: at small detectors the CSA's noise falls under the shaper's, and at large ones the CSA's
sources and ``RF`` overtake the input device. The failed sizings are listed in ``signoff/pending``.

``make check`` runs ``make range-check``, which sizes and proves SKY130 at 2 pF and SG13G2 at 8 pF
and fails unless both size and end PROOF PASS or PROOF OPEN. SKY130 at 2 pF is where its CSA
bandwidth error lay furthest from the design point, and SG13G2 at 8 pF is the largest detector
that it sizes, where the SNR sets the current. Pinned to two cores of the shared machine
(``taskset -c 2,3 make range-check`` at commit 6841326), the two copies took 2 min 50 s.

A misspelt key (``capacitance_pff``), a value with its unit (``"10 pF"``) and a misspelt section
(``[kits.sky130.noize]``) each stopped the step while the design file was read, with the file, the
section and the key named.

CSA bandwidth and the detector
------------------------------

The input device's cgd lies between ``in`` and ``n1``. ``MCN`` carries a tenth of the input current,
so its gm is about a tenth of the input device's, and ``n1`` swings several times the input voltage
(seven times at 100 MHz on SKY130 at 2 pF). That cgd therefore loads ``in`` several times over at
low frequencies, and less above the pole of ``n1``. The model gave ``n1`` only the gate capacitances
of its three devices (88 fF on SKY130), while in ngspice the input device's drain holds 124.6 fF
against its cgd of 67.1 fF and the drain of ``MSB`` 32.6 fF against 11.9 fF. The multiplied cgd
weighs most against a small detector, where the loop also crosses over at the highest frequency, so
the model's CSA fell furthest behind the schematic at small detectors. On SG13G2 the gate-drain
capacitance of ``MSB`` (84 fF) also couples ``n1`` into ``vbp``, whose filter and gate capacitance
divide it, and ``MSB`` turns that into a current at ``n1``. With the bias block's ``vbp`` in place
of an ideal source the SG13G2 schematic read 10 to 12 % slower at every capacitance (SKY130 about 2
%). That offset hid the trend at the SG13G2 design point.

Each device's four-terminal admittance was measured by ngspice at its operating point in the
channel and put into the model's network in place of its table stamp. With the load on ``out``
that ngspice reads at the shaper input, that network gave the CSA bandwidth of the schematic with
ideal bias and without the reset switch and its dummy within 1.3 % at 2, 5 and 10 pF on both kits.
Replacing the input device's stamp alone moved the SKY130 figure at 2 pF from 565 to 671 MHz,
against 685 MHz with every device replaced. These were hand runs outside the repository on the
5 pF sizes of commit df21d2a.

The model now counts each drain's own capacitance and the ``vbp`` filter. On those sizes, with
only the detector changed in the model and in the proof's deck, the CSA -3 dB error moved as
below (hand runs outside the repository).

.. list-table:: CSA -3 dB error on the 5 pF sizes of commit df21d2a
   :header-rows: 1

   * - Model
     - SKY130, 2 / 5 / 10 pF
     - SG13G2, 2 / 5 / 10 pF
   * - commit df21d2a
     - -20.6 / -7.9 / -3.6 %
     - -2.4 / +5.8 / +10.9 %
   * - commit 6841326
     - -11.3 / -5.6 / -4.0 %
     - -4.3 / -1.0 / +0.5 %

On copies sized at each capacitance (``make range`` and the copies above), the error moved from
-33.1, -16.1 (PROOF FAIL) and -7.9 % to -18.5, -10.8 and -7.1 % at 1, 2 and 5 pF on SKY130, and
from -31.5, -2.8 and +5.8 % to -22.6, -6.4 and -1.2 % on SG13G2 (commit df5d192 against 6841326).

The rest of the trend came from the load on ``out``. The model took the shaper block's
``input_cap_ff``, the cgg of the DC-coupled shaper's pair input (118 fF on SKY130, 144 fF on
SG13G2), but the pair's source followed its gate through the degeneration, and ngspice read 73 to
79 fF and 92 to 103 fF at ``csa_out`` from 1 MHz to 1 GHz. With those values the model of the same
sizes reads 0.0, +2.5 and +3.0 % (SKY130) and +6.6, +6.2 and +6.1 % (SG13G2) at 2, 5 and 10 pF.
The AC-coupled shaper reads its input capacitance from its own network with ``in`` left open (see
the shaping amplifier document). The tables hold no cdg, so the drain's response to the
gate is still taken as cgd. The reset switch and its dummy, also left out, slow the schematic by 1
to 5 %. At 1 pF the transimpedance ratio falls slowly through its -3 dB level (0.73 at 316 MHz and
0.66 at 562 MHz on SG13G2 in ngspice), so a level error of a few percent moves the -3 dB frequency
by a fifth, and there the switches alone slow the SG13G2 schematic by 24 %.

Noise budget
------------

The input device must carry more of the output noise power than any other source at every corner,
the shaper taken whole, and the shaper at most ``[noise] shaper_share_max`` (a quarter) of it. The
search's second pass, which holds the shaper's own noise, drops every choice that breaks the rule
(limit ``budget``, after the SNR), so a design whose current a later stage's noise would waste is
never chosen. The first pass sizes the shaper on a stand-in for its noise and does not judge the
rule. The sizing report prints the share of every source per corner, and the shaper's report the
parts of its own noise.

The rule set the shaper's design: the DC-coupled shaper with a replica took about 55 % of the power.
Its mirror ran in moderate inversion, its pair was degenerated, and the replica's noise reached the
pair's second input unfiltered. The redesigned shaper drops the replica and the degeneration, runs
the mirror in strong inversion and spends the replica's current on the pair (see the shaping
amplifier document). The shares at the chosen designs, from ``sizes.json`` of ``make`` at commit
a9d8707:

.. list-table:: Share of the output noise power (%)
   :header-rows: 1

   * - Kit, corner
     - ``MIN``
     - ``MSB``
     - ``RF``
     - shaper
     - CSA transistors together
   * - SKY130 tt
     - 54.4
     - 6.8
     - 14.3
     - 22.0
     - 63.7
   * - SKY130 slow_hot
     - 53.5
     - 7.3
     - 13.4
     - 23.2
     - 63.4
   * - SKY130 fast_cold
     - 56.0
     - 6.2
     - 15.3
     - 20.0
     - 64.7
   * - SG13G2 tt
     - 27.8
     - 21.2
     - 17.7
     - 20.4
     - 61.9
   * - SG13G2 slow_hot
     - 27.2
     - 20.5
     - 16.4
     - 22.6
     - 61.0
   * - SG13G2 fast_cold
     - 28.3
     - 21.7
     - 19.3
     - 18.1
     - 62.6

On SG13G2 the input device leads by a few points only, because the second branch's sources run at
gm/ID 9, which the 1.2 V supply leaves them, and carry a fifth of the power. The ``noise_share`` kind
of ``kutsizer proof`` holds the input device's predicted share at tt against ngspice's per-device
contributions (see the proof document).

Half-width study
----------------

Halving the input fingers, and the source units with them, doubles the noise power of the CSA
transistors and leaves the rest, so the copy keeps about SNR / sqrt(1 + s) of the design's SNR,
where s is the CSA transistors' share. The SNR row of 10 can catch the fault only where the design's
worst-corner SNR lies below 10 sqrt(1 + s), about 12.8 at these shares. The chosen designs sit far
above that, because the 7 ns peaking limit, a stand-in for the pair resolution, sets their current,
and the quieter shaper lifted their SNR further (worst corner 18.7 on SKY130 and 22.6 on SG13G2,
against 16.1 and 17.0 before).

.. list-table:: Half-width copy, predicted by the sizing of ``make`` at commit a9d8707
   :header-rows: 1

   * - Kit, corner
     - design SNR
     - s
     - SNR / sqrt(1 + s)
     - copy's own sizing
   * - SKY130 tt
     - 21.11
     - 0.637
     - 16.50
     - 17.72
   * - SKY130 slow_hot
     - 18.66
     - 0.634
     - 14.60
     - 15.72
   * - SKY130 fast_cold
     - 24.81
     - 0.647
     - 19.33
     - 20.65
   * - SG13G2 tt
     - 26.09
     - 0.619
     - 20.51
     - 22.56
   * - SG13G2 slow_hot
     - 22.63
     - 0.610
     - 17.83
     - 19.48
   * - SG13G2 fast_cold
     - 31.45
     - 0.626
     - 24.67
     - 27.31

The copy's own sizing reads higher than SNR / sqrt(1 + s) because its halved input device also
halves its gate capacitance, which lowers the CSA's noise gain. The extracted figures of the
``half_input_width`` fault in ``signoff run`` are given in ``signoff/pending``.

Attempts to catch the fault without weakening the design, and their figures:

1. A shaper with a passive time constant after the CSA and the source units following the input
   fingers (first review, R3): the copy's predicted worst corner read 14.24 against the design's
   15.99 on SKY130 and 13.07 against 14.77 on SG13G2 (CI run of commit d024824), 11 % down.
2. A noise budget led by the input device (this section): s rose from 0.38 (SKY130) and 0.31
   (SG13G2) in the third review's runs to 0.61 to 0.65, which takes the copy to 0.78 of the
   design's SNR, but the quieter shaper raised the design's SNR by more, so the copy's predicted
   worst corner rose from 14.24 to 15.72 on SKY130 and from 14.96 to 19.48 on SG13G2 (the
   pending rows at commit bcc37c5 against ``make`` at commit a9d8707).

The limit that keeps the design's SNR above the level at which the fault can be caught is the
peaking time. The fault stays listed with its best figure.
