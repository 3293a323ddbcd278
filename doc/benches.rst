Testbenches
===========

``kutsizer views --kit KIT`` writes the testbenches of the channel into ``build/KIT/benches/``,
with the sizes and references that the size step chose. Each bench is a plain ngspice deck that
instantiates ``channel`` by name as ``xdut`` and prints its figures as ``name = number``. The
models, the temperature, the supply ``{vdd}`` and the channel netlist (the schematic, or the
extracted netlist in sign-off) are supplied by ``signoff``, which runs every bench at the three
corners of the specification. Both sign-off configurations list the noise bench as
``[[bench]] noise`` and load the package model through ``[spice] include``.

Every chip pin reaches the board through the locked package model. The five pins that the model
carries (``in``, ``avss``, ``avdd``, ``dvdd``, ``dvss``) go through its ``package`` subcircuit, with
the coupled bond wires, and every other input pin through one ``bondwire``. The board side is
ideal. An output port that no block reads yet (``shaper_out`` and ``vbn``) has no wire and no load,
and the bench probes ``shaper_out`` at its pad.

.. list-table:: Board-side sources
   :header-rows: 1

   * - Pin
     - Source
   * - ``in``
     - the detector, 5 pF to the board ground, with 1 nA of leakage and the hit current drawn
       out of the node
   * - ``avdd``, ``dvdd``
     - ``{vdd}``
   * - ``avss``, ``dvss``
     - 0 V
   * - ``ibias``
     - 10 uA into the chip (``[bias] ibias_ua``)
   * - ``vref``
     - the shaper baseline that the size step chose
   * - ``rst``, ``rstb``
     - 0 V and ``{vdd}``, the reset switch held open until the reset loop exists

A hit is a triangle of current with a 0.2 ns rise and a 1.3 ns fall that carries the hit charge.
It starts at 5.0137 ns, off any round time step.

Noise bench
-----------

The noise bench (``noise.sp``) runs ``.op``, a ``.noise`` analysis of the shaper output from
1 kHz to 10 GHz at 40 points a decade, and a transient of 60 ns with one 4 fC hit.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``op_ok``
     - 1 when the channel sits at its working point (see below), else 0
   * - ``snr_4fc``
     - the hit's peak above the starting level, over the rms noise, times ``op_ok``
   * - ``enc_fc``
     - the noise as input charge, 4 fC times the rms noise over the peak
   * - ``noise_mv``
     - rms noise at the shaper output, integrated over the ``.noise`` band
   * - ``amplitude_mv``
     - the hit's peak above the starting level
   * - ``idd_ma``
     - the current of both supplies at the operating point, plus the 10 uA of ``ibias``

``idd_ma`` is no figure of this bench's rows, and sign-off only prints it. The supply current row
is judged on the rate bench, which is not built yet. ``tests/test_benches.py`` holds it within
0.1 % of the 1.01 mA that 1.8 V over a 1.8 kOhm load and the 10 uA of ``ibias`` give on the
stand-in channel.

Operating point
---------------

The bench sets ``.options noopiter gminsteps=0``, so ngspice skips both its first plain iteration
and gmin stepping and finds the operating point by source stepping alone, which ramps the supplies
as a power-up does. Gmin stepping landed the extracted SKY130 channel at fast_cold in a second,
unphysical solution, with the CSA input below ``avss`` and ``csa_out`` above the supply, where the
bench read an SNR far above any real one. In a run of the third review, a plain first iteration
with ``gminsteps=0`` found a false solution in one SKY130 mismatch sample of the DC-coupled shaper
(``shaper_out`` 775 mV low), where source stepping found the right one. The proof's bench finds its operating point the same
way. The check below guards every run against a false solution.

The bench prints ``baseline_mv``, ``shaper_out`` less ``vref`` at the operating point in mV, which
the baseline holder keeps within a fraction of a mV at every corner.

``op_ok`` is 1 when, at the operating point, ``csa_out`` lies more than 0.05 V above ``avss`` and
more than 0.05 V below ``avdd`` at the board, and the shaper output lies within 0.1 V of ``vref``
at its pin. Otherwise it is 0, and ``snr_4fc`` with it, so a channel off its working point fails
the SNR row. ``test_operating_point_check_just_past_its_limits`` in ``tests/test_benches.py`` holds
each limit on the stand-in channel described below, with its shaper output at 1.000 V and its
``csa_out`` at a level source on a 1.8 V supply.

.. list-table::
   :header-rows: 1

   * - Case
     - Passes
     - Fails
   * - ``vref`` under the shaper output
     - 0.9011 V
     - 0.8989 V
   * - ``vref`` over the shaper output
     - 1.0989 V
     - 1.1011 V
   * - ``csa_out`` level near ``avss``
     - 0.0511 V
     - 0.0489 V
   * - ``csa_out`` level near ``avdd``
     - 1.7489 V
     - 1.7511 V

Resistor noise
--------------

The SKY130 poly resistor model computes its resistance from the node voltages, so ngspice's
``.noise`` gives its body no thermal noise (a one-resistor run gave 2.5 uV rms into 1 pF, where
kT/C is 64 uV). The bench therefore places a current noise of 4kT/R across every poly resistor of
the channel: a plain resistor sits across a 0 V source, and a current-controlled current source
copies that source's current between the resistor's nodes. It carries no DC or signal current. The
SG13G2 ``rhigh`` model (``r3_cmc``) gives the full kT/C in the same run, so no source is added on
that kit. The kit key ``[devices.res] model_noise`` records this, and ``tests/test_benches.py``
holds it against that one-resistor run on both kits.

R must be the kit's resistance at the corner of the run, which the bench cannot know when it is
written, because ``signoff`` supplies the models and the temperature. An ngspice op of a 20 um
``xhigh_po_0p35`` body at 0.1 V gives the following (the plain op in
``test_replica_reads_the_corner_resistance``, pytest at commit c76a6e0), so the resistance moves by
15 % either way.

.. list-table::
   :header-rows: 1

   * - Corner
     - Library section
     - Resistance
     - Over tt
   * - tt
     - ``tt``, 27 C
     - 147.31 kOhm
     - 1
   * - slow_hot
     - ``hh`` (high res), 85 C
     - 169.38 kOhm
     - 1.150
   * - fast_cold
     - ``ll`` (low res), -40 C
     - 125.21 kOhm
     - 0.850

The deck therefore reads every resistance at run time. Each poly resistor has a replica: the kit
resistor in the series segments that the layout draws, so as extraction reports it, with its m end
and body on E sources that follow the real resistor's nodes. A B source raises its p end above m by
the magnitude of the real p to m voltage, added in quadrature to 1 mV, so that a resistor that
carries no current still gives a reading. Resistors of one size on the same nodes (the four units
``RL0`` to ``RL3`` of the shaper's load) share one replica. After ``op`` the control block divides
each replica's voltage by the current in its 0 V source and sets the noise resistors with ``alter``
before ``noise``. The proof uses the same lines on the schematic, where every resistor is one whole
body.

A reading must lie between half and twice the sized tt value. A reading outside that range, or one
that cannot be made (no operating point, no current in the replica), makes the deck echo
``error: the replica of ... reads no resistance within ...`` and quit with exit code 1 before the
noise run, so sign-off gets no figures and fails the SNR row.

The replica follows the voltage across the resistor because the model's body resistance falls with
it. A hand run of single segments at tt gave -0.14 % at 0.5 V and -1.25 % at 1.5 V across a
1.35 um segment, and -0.03 % at 1.5 V across 16.95 um. The substrate term moves the resistance by
0.09 % with the body 1.8 V below the m end. Extraction may orient a segment either way, so the
replica matches this term only to that 0.09 %. The segments matter more, because each carries its
own two heads. In a hand op at tt at commit df80f72, an extracted 3.9 um resistor unit of the
shaper of that time (two segments of 1.95 um) read 28.34 kOhm against 28.55 kOhm for one whole body,
and the sizing's tt value was 28.77 kOhm.

Two residual errors remain. The heads are plain resistors with their own noise (about 112 Ohm each
at tt), so the added source counts their share twice. On the sizes of ``make`` at commit a9d8707,
where ``RF`` and each load unit have two segments, that is about 1.8 % of the noise power of ``RF``
(25.25 kOhm) and 2.2 % of a load unit's (20.65 kOhm), by hand from 112 Ohm a head. Under mismatch
sampling the replica draws its own mismatch, so the noise follows the corner and not the sample. Run
with ``signoff sim --schematic``, the segmented replicas read up to 1.1 % below the whole schematic
bodies (``RCN`` read 19.49 kOhm at tt in the extracted run at commit c76a6e0 of the table below and
19.70 kOhm in ``kutsizer proof`` at that commit).

``tests/test_benches.py`` runs the written lines at tt, slow_hot and fast_cold with the resistor at
1.0 V to 0.6 V, at 0.9 V on both ends and reversed, and holds the set noise resistance within 0.1 %
of the plain op. It holds a two-segment replica against two 1.95 um bodies in series at fast_cold,
each limit of the range with a stand-in model just inside and just past it, and the stop of the
run where the replica draws no current.

The bench's own figures are tested on a stand-in channel of ideal parts: 1 Mohm (a noiseless
behavioural resistor, its replica a plain resistor under the kit model's name, and the added noise
source) at the input and a gain of -1000 behind a 1 ns pole. The hand calculation gives 28.50 mV
rms (kT/C of the 5 pF detector, less the 2 % below 1 kHz) and a peak of 800 mV (Q/C times 1000).
The bench printed 28.52 mV, 798.6 mV and an SNR of 28.00 against 28.07 (pytest at commit c76a6e0).
Without the added source the same stand-in reads under 3 mV, the package wires alone.

The replicas moved the SKY130 figures of ``signoff sim signoff/channel_sky130.toml noise`` on the
extracted channel of those commits as follows (commit bce2fb9 before, c76a6e0 after). The SG13G2
figures were unchanged, because that kit adds no source.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``noise_mv`` before
     - ``noise_mv`` after
     - ``snr_4fc`` before
     - ``snr_4fc`` after
   * - tt
     - 1.3279
     - 1.3290
     - 17.071
     - 17.056
   * - slow_hot
     - 1.3689
     - 1.3567
     - 14.866
     - 15.045
   * - fast_cold
     - 1.2797
     - 1.2925
     - 20.141
     - 19.944

Extracted figures
-----------------

``signoff run`` runs the noise bench on the extracted ``channel`` (``csa``, ``shaper`` and ``bias``)
at every corner. The figures below are from ``build/signoff/channel_KIT/spec/noise/CORNER/run.log``
of ``signoff run`` at commit a9d8707. The SNR row (at least 10) is met on both kits.

.. list-table::
   :header-rows: 1

   * - Kit
     - Corner
     - ``op_ok``
     - ``snr_4fc``
     - ``enc_fc``
     - ``noise_mv``
     - ``amplitude_mv``
   * - SKY130
     - tt
     - 1
     - 18.99
     - 0.211
     - 0.793
     - 15.05
   * - SKY130
     - slow_hot
     - 1
     - 17.07
     - 0.234
     - 0.788
     - 13.46
   * - SKY130
     - fast_cold
     - 1
     - 22.23
     - 0.180
     - 0.784
     - 17.44
   * - SG13G2
     - tt
     - 1
     - 24.30
     - 0.165
     - 0.762
     - 18.51
   * - SG13G2
     - slow_hot
     - 1
     - 21.22
     - 0.189
     - 0.753
     - 15.97
   * - SG13G2
     - fast_cold
     - 1
     - 28.76
     - 0.139
     - 0.734
     - 21.13

The spec check took 93 s (SKY130) and 65 s (SG13G2) in the same run, unpinned on the 8-core
machine with other runs beside it. The noise sizing document sets these figures against the
prediction.
