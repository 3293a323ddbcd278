Noise sizing
============

``kutsizer size`` sizes the CSA by predicting the signal-to-noise ratio of a 4 fC hit at the
shaper output at every corner, from a small-signal model built out of the gm/ID tables. The model
lives in ``kutsizer/noise.py`` and the search in ``kutsizer/blocks/csa.py``. The search keeps the
least input current that meets the SNR row of the specification with its design margin, together
with the charge loss, the peaking time and every headroom check of the CSA.

Model
-----

The CSA is a nodal network of its four inner nodes (``in``, ``n1``, ``out`` and ``n2``), solved in
the frequency domain. Every other net is AC ground, as it is with an ideal bias. Each of ``MIN``,
``MCN``, ``MCP``, ``MSC`` and ``MSB`` contributes its gm, gds and gmb and its gate capacitances
(cgs, cgd, and cgg less both as cgb), taken from the tables at its operating point at the corner.
The operating points are those of the headroom check: the currents of the typical sizing are held
by the bias, ``n1`` is held, and ``n2`` sits at a fixed drop below the supply. So the open-loop
gain follows from the input device's gm and the output resistance of both cascodes, and the
closed-loop pole of the CSA is part of the response. The input node carries the 5 pF detector,
and ``CF`` and ``RF`` run from ``in`` to ``out``. The output node is loaded by the shaper input and
the wiring (``[noise] shaper_input_ff`` and ``wiring_ff``, 150 fF together) on top of the device
capacitances.

The shaper is a gain G with one pole at tau_s. It is DC-coupled, so the only differentiation is
the ``RF`` ``CF`` decay of the CSA (20 ns). The shaper's white input noise is added at its input.
Until the shaper block gives its own gain and noise, the model takes ``[noise] shaper_gain`` (4.5)
and ``shaper_noise_nv`` (10 nV/sqrt(Hz)), and ``[shaper] gain`` wins once that section exists.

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
     - ``shaper_noise_nv`` squared

The ``MSB`` noise enters ``n1`` and adds to the input device's, and the ``MSC`` noise reaches
``out`` through ``MCP``. The model leaves out the drain and source junction capacitances (the
tables hold none), the off reset switch and its dummy, the parasitics of ``RF`` and ``CF``, gate
noise, and the impedance and noise of the bias lines.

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
of each kit records this as ``model_noise``. The noise model always counts 4kT/``RF``, and a
bench on SKY130 must add it.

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
     - 0.5, 0.75, 1, 1.5, 2 and 3 ns
   * - cascode lengths
     - ``MCN`` 0.15 then 0.25 um (0.13 then 0.25 um on SG13G2), ``MCP`` as in ``[csa]``

Each combination of current, gm/ID and input length is sized at tt as before, and the candidates
are taken in rising order of the current that their whole source units give. For each, the
shortest cascodes whose headroom holds at every corner and whose charge loss stays below 10 % at
every corner for some ``CF`` step are kept. Every ``CF`` step and tau_s is then judged at every
corner. A candidate passes when the shaped pulse peaks within 5 ns and the SNR at the worst corner
is at least 12.5 (the 10 of the specification with the design margin of 25 %). The search stops
after the last candidate of the first current that passes, and among those the largest worst-corner
SNR wins. When nothing passes, the step fails and names the best SNR that was reached, with its
corner and current.

The peaking limit is a design choice. The reset starts about 1 ns after the threshold crossing, and
a peak within half of the 10 ns pair spacing leaves the other half for the reset and for the fall
below the threshold before the second hit. tau_s stops at 0.5 ns, because below it the shaper
amplifier's own pole would no longer sit well above 1/tau_s at a gain of 4.5.

The source unit is a fraction p/q of the 10 uA ``ibias`` with q at most 4, so the bias block can
mirror it exactly. The fraction nearest to the unit current at the source gm/ID of ``[csa]`` is
taken on a log scale, and the source gm/ID is moved to give that current. The sizes record
``unit_current_ua`` and ``ibias_ratio``.

The sizes also hold, for every corner, the predicted SNR of a copy with half the input fingers
and every count derived from them (the source units and the cascode fingers), with the same
feedback and shaper. Its bias again holds its own currents.

Predicted figures
-----------------

The figures below were made by ``kutsizer size`` at commit 17ac687, on the tables built by
``kutsizer tables`` at commit f8f236e. The search took 3.6 s on SKY130 and 5.1 s on SG13G2 on
the 8-core machine, and evaluated 80 and 130 of 190 candidates.

.. list-table:: Chosen design
   :header-rows: 1

   * - Value
     - SKY130
     - SG13G2
   * - input current
     - 0.450 mA
     - 0.698 mA
   * - input gm/ID at tt
     - 20
     - 20
   * - ``MIN`` length and fingers
     - 0.25 um, 81
     - 0.25 um, 94
   * - ``MCN`` length and fingers
     - 0.15 um, 2
     - 0.13 um, 3
   * - source unit
     - 15 uA (3/2 of ``ibias``)
     - 7.5 uA (3/4 of ``ibias``)
   * - ``CF``
     - 703 fF (1.5 times the bound)
     - 801 fF (1.25 times the bound)
   * - ``RF``
     - 28.4 kOhm
     - 25.0 kOhm
   * - tau_s
     - 0.5 ns
     - 0.5 ns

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
     - 14.49
     - 1722
     - 1.467
     - 21.26
     - 0.021
     - 4.67
     - 12.81
   * - SKY130
     - slow_hot
     - 13.49
     - 1850
     - 1.559
     - 21.04
     - 0.016
     - 5.00
     - 11.85
   * - SKY130
     - fast_cold
     - 15.81
     - 1580
     - 1.360
     - 21.49
     - 0.026
     - 4.31
     - 14.07
   * - SG13G2
     - tt
     - 14.56
     - 1715
     - 1.208
     - 17.59
     - 0.088
     - 4.69
     - 13.62
   * - SG13G2
     - slow_hot
     - 13.76
     - 1815
     - 1.251
     - 17.21
     - 0.097
     - 5.00
     - 12.77
   * - SG13G2
     - fast_cold
     - 15.60
     - 1600
     - 1.161
     - 18.12
     - 0.072
     - 4.35
     - 14.75

On both kits the peaking time binds, not the SNR: at the least current that peaks within 5 ns the
worst SNR is already above 12.5. With a limit of 6 ns the same search, run by hand at commit
17ac687, picks 0.345 mA on SKY130 and 0.450 mA on SG13G2, with an SNR at slow_hot of 14.3 and 13.2. The half-width copy carries 0.210 mA (SKY130) and 0.353 mA
(SG13G2) and stays above the 10 of the specification at every corner, so the SNR row alone cannot
catch the half-width fault.

The shaper's stand-in noise of 10 nV/sqrt(Hz) is the largest source at every corner but the SKY130
slow corner.

.. list-table:: Share of the output noise power at tt, in %
   :header-rows: 1

   * - Kit
     - ``MIN``
     - ``MCN``
     - ``MSC``
     - ``MSB``
     - ``RF``
     - shaper
   * - SKY130
     - 41
     - 1
     - 1
     - 6
     - 5
     - 46
   * - SG13G2
     - 11
     - 2
     - 5
     - 9
     - 6
     - 68

``MCP`` and the leakage give less than 0.5 %. The SG13G2 input device has a gamma of 0.73 against
1.65 for SKY130 at its operating point, and a larger gm.

Comparison with ngspice
-----------------------

The model was compared at tt with an ngspice run of the sized schematic netlist
(``build/KIT/views/csa.spice``). The deck drives the bias gates with ideal sources at the voltages
that the headroom step gives for tt, puts an ideal 5 pF detector and the 150 fF load on the CSA,
and shapes ``out`` with a VCVS of gain 4.5 into a noiseless RC of 0.5 ns. The shaper noise is the
thermal noise of a resistor in series with the VCVS input. On SKY130 a noise-only copy of ``RF``
(a resistor across a 0 V source whose current a CCCS drives from ``in`` to ``out``) adds the
missing thermal noise. ``.noise`` runs from 1 kHz to 10 GHz at 40 points a decade, and one 4 fC
hit runs in ``.tran``.

The figures below are from ``test_model_against_ngspice_at_tt`` in ``tests/test_noise.py`` at
commit 17ac687, which sizes on tables of the design's lengths only and chose the same designs.
The CSA's own noise is the total less the shaper's part, which reaches both outputs alike.

.. list-table:: Model against ngspice at tt
   :header-rows: 1

   * - Figure
     - SKY130 model
     - SKY130 ngspice
     - SG13G2 model
     - SG13G2 ngspice
   * - rms noise (mV)
     - 1.467
     - 1.479
     - 1.208
     - 1.208
   * - rms noise of the CSA alone (mV)
     - 1.076
     - 1.094
     - 0.684
     - 0.683
   * - 4 fC peak (mV)
     - 21.26
     - 21.38
     - 17.59
     - 17.86
   * - peaking time (ns)
     - 4.67
     - 4.66
     - 4.69
     - 4.58

The test allows 10 % in the rms noise, in the CSA's own rms and in the peak, and 0.5 ns in the
peaking time. The other corners and the half-width copy were not compared with ngspice.
