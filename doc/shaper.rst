Shaping amplifier
=================

The shaper amplifies the CSA output by about 4.5 and band-limits it with one pole, set by a poly
resistor and a MIM capacitor. The time constant is chosen by the noise search (2 ns on SKY130 and
1.25 ns on SG13G2). The shaper is AC-coupled to the CSA, and a baseline holder returns its output to
``vref``, so every DC offset ahead of the output (the CSA's output level, the pair's and the mirror's
mismatch, the drift over the corners) reaches ``shaper_out`` with a gain of at most 1.

The amplifier is a PMOS pair ``M1`` and ``M2`` on one tail ``MT`` with an NMOS mirror ``MM1`` and
``MM2``. The mirror turns the pair's output into a single-ended current on ``out``, where the load
``R2`` (``LOAD_UNITS`` poly units in parallel) and ``C2`` return to ``vref``. ``CC`` couples the CSA
output onto the gate of ``M1`` (net ``g1``), and ``RB`` holds that gate at ``hb``. ``M2``'s gate is
``ref``, which the holder drives. When the CSA output rises, ``out`` rises. In the pass band the gain
is

.. math::

   A = \frac{C_C}{C_C + C_{g1}} \, g_m R_{out}, \qquad R_{out} = R_2 \parallel
   \frac{1}{g_{ds,MM2} + g_{ds,M2}}

and the pole is R_out times the capacitance on ``out``. Half of the signal also passes the mirror's
own pole at ``d1``. The pair has no degeneration, because its resistor and the tails' noise behind
it took a quarter of the shaper's noise power (see Noise below); the gain holds its range over the
corners without it. The sizing takes the gain from the small-signal network of the shaper (every
device with its table capacitances), which counts the mirror's losses. R2 is sized on the
one-line formula first and then scaled by the ratio of the two.

Baseline holder
---------------

The holder is a five-transistor transconductor on a few hundred nA. Its pair ``MH1`` (gate
``out``) and ``MH2`` (gate ``vref``) share the tail ``MHT`` and their own n-well at ``hs``. The
NMOS mirror ``MH3``, ``MH4`` returns ``MH1``'s current, and the difference charges ``CH`` on ``ref``.
The loop is an integrator: ``out`` settles where the holder's pair is balanced, that is at ``vref``
less the holder's own offset, and the shaper's response to the CSA becomes a high-pass at the loop's
unity-gain frequency

.. math::

   f_{loop} = \frac{A_{g1} \, g_{m,MH}}{2 \pi C_H}

where A_g1 is the gain from ``g1`` and g_m,MH the transconductance of one side of the holder's pair.
``CH`` is sized for ``holder_loop_khz`` (500 kHz on SKY130, 1 MHz on SG13G2), ``RB`` for a coupling
corner of ``coupling_khz`` (100 kHz) with ``CC`` plus the gate, and ``CC`` is ``coupling_ratio``
(20) times the gate capacitance of ``M1``.

A five-transistor transconductor has an offset of its own wherever its two drains sit apart. Here
``MH2``'s drain is ``ref``, which the loop takes to ``g1`` plus the shaper's own input offset, so
``g1`` is held at a copy of the mirror's gate: ``MHS`` feeds ``MHB`` at the mirror's current
density, and ``RB`` ties ``g1`` to their node ``hb``. ``RB`` does not go to ``hd`` itself, because
``hd`` carries the loop's signal, which ``RB`` would pass onto the pair's gate. Both drains of the
holder's pair then sit within a few mV of each other, and the offset that remains is that of
the shaper's own mismatch over the holder's intrinsic gain (under 0.5 mV at every corner in the
predicted figures below).

On SG13G2 the mirror's gate sits near 0.15 V in weak inversion, too low for the pair's gates, so
the mirror is stacked (``holder_stack = 2``): ``MH5`` lifts ``hd`` by a second diode and ``MH6``
cascodes ``MH4``, whose drain then sits at ``MH3``'s; ``MHC`` does the same for the copy.

The loop takes the mean out of ``shaper_out``, so a train of hits of one polarity sinks the level
under the pulses. With no reset one pulse's area at the shaper output is at most Q R_F A, and the
sizing report prints the rate times Q R_F A of a 70 MHz train of 4 fC hits per corner
(``train_shift``, in Predicted figures below).
That is an upper bound on how far the level under the pulses sinks, because the holder's high-pass
trims each pulse. It is not the height that a hit loses in a train, because the tails of earlier
pulses still stand under each new hit; only the rate bench, not built yet, can measure that
height. The reset loop shortens the pulse and the shift with it.

Pair per kit
------------

Both kits use the standard PMOS for the pair. With the pair's gates at the holder's copy of the
mirror gate (0.39 V on SKY130, 0.41 V on SG13G2 at tt, ``make`` at commit a9d8707), the standard
pfet of SKY130 lifts the common source to about 1.4 V, clear of the mirror's gate at ``d1``, where
the low-threshold pfet of the earlier DC-coupled shaper left too little. The holder's pair is
``holder_kind``: the low-threshold pfet on SKY130, whose tables reach the holder's current density
of about 1 nA/um (the standard pfet's gm/ID branch ends near 48 nA/um), and the standard pmos on
SG13G2, at one finger a side, because the SG13G2 branches end near 20 nA/um (the top of
``gm_id_span`` at L = 1 um and VDS 0.4 V in the tables of this build, read by a script outside the
repository).

The mirror runs in strong inversion (gm/ID 5 on SKY130, 6 on SG13G2), because its noise current,
referred through the pair's gm, was the largest part of the shaper's noise. ``vref`` is 0.6 V on
SKY130 and 0.48 V on SG13G2, which leaves ``MM2`` its saturation at every corner.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``in``
     - input
     - CSA output (channel net ``csa_out``), the bottom plate of ``CC``
   * - ``vref``
     - input
     - output baseline, the return of R2 and ``C2``, and the holder's reference
   * - ``out``
     - output
     - shaper output (channel net ``shaper_out``, a port of ``channel``)
   * - ``vbt``
     - input
     - gate of the tail units, from the bias block
   * - ``vbh``
     - input
     - gate of the holder's tail and of the copy's feed, from the bias block
   * - ``avdd``, ``avss``
     - supply
     - analog supply and ground

The bias needs are given in ``sizes["shaper"]["bias_needs"]``: net ``vbt`` (pmos, 0.5 um, 2.5 uA a
finger) and net ``vbh`` (pmos, 1 um, 0.3125 uA a finger, a sixteenth of the bias block's pmos
unit).

Sizing
------

``kutsizer size`` sizes the shaper after the CSA, from the CSA's sizes and the gm/ID tables.

1. Holder. The pair, the mirror and the tail take their finger counts from the design file. The
   tail carries the bias need's unit per finger, and the mirror's gate follows from the tables at
   half of it. The copy ``MHB`` carries one feed finger's current at the mirror's density.
2. Pair and mirror. The pair current is half of the tail units times 2.5 uA (80 units, 100 uA a
   side on SG13G2; 64 units, 80 uA on SKY130). The pair's finger count follows from its gm/ID with its
   gates at the copy's node, the mirror's from its own gm/ID at L = 1 um.
3. ``CC``, ``RB``, R2 and ``CH`` as described above, then ``C2`` from the time constant that the
   noise search chose, less the drain capacitance and the wiring on ``out`` of the drawn cell (see
   Wiring on out below). The search's first pass sizes the shaper at ``[shaper] tau_ns`` (2 ns).
4. Corners. At every corner the tail, holder and unit currents are held, each device at its own
   drain voltage, and the passives take the kit's corner figures (see Passives at the corners
   below). The sizing predicts the gain from the network, the time constant, the loop and coupling
   corners, the baseline, its spread under mismatch, the train shift, the current, the saturation
   margins and the input noise. The CSA's load is the input capacitance of the network with ``in``
   left open at 10 MHz, which counts the mirror's multiplication of ``M1``'s gate-drain capacitance.

The step stops with a message when the design gain lies outside 4 to 5, when the network gain at
any corner lies outside that range, when any margin is at or below zero, when no R2 reaches the
gain, or when a resistor is shorter than two segments of the kit's least length.

Baseline and its spread
-----------------------

The baseline is ``out`` less ``vref`` with no hit. The prediction is the shaper's own input offset
(the drain voltages of both halves of the pair and of the mirror, from the tables) times the
holder's drain conductance over its transconductance. The spread under mismatch is the holder's
input offset from the kit's matching data (``kutsizer matching``, see the matching document): the
pair's offset and the mirror's current error over the pair's gm/ID, added in quadrature. The
shaper's own mismatch reaches the output only through the same ratio and is left out.

The predicted baseline (``make`` at commit a9d8707), the noise bench's ``baseline_mv`` on the
extracted channel (``signoff run`` at commit a9d8707), and the spread at tt against 30 mismatch
samples of the schematic channel (``signoff sim signoff/channel_KIT.toml noise --schematic --samples
30`` on the build of commit 55ea8d0, whose shaper devices equal those of a9d8707; operating point by
source stepping, every sample with ``op_ok`` = 1):

.. list-table::
   :header-rows: 1

   * - Figure
     - SKY130
     - SG13G2
   * - baseline predicted, tt / slow_hot / fast_cold (mV)
     - +0.39 / +0.49 / +0.35
     - +0.03 / +0.05 / +0.02
   * - ``baseline_mv`` extracted, tt / slow_hot / fast_cold
     - +0.40 / +0.48 / +0.35
     - +0.06 / +0.10 / +0.03
   * - spread at tt, predicted (mV)
     - 1.91
     - 3.46
   * - spread over 30 samples, schematic (mV)
     - 2.10
     - 3.13
   * - least and greatest sample (mV)
     - -3.44 / +4.25
     - -6.43 / +6.23
   * - DC-coupled shaper, review run of 30 samples (mV)
     - 18.4
     - 14.6

The holder runs at the top of the tables' weak-inversion branch, so its area, and with it its
offset, is bound by the current that ``CH`` can integrate: a tenfold area needs a tenfold current
or a tenfold lower density, and ``CH`` grows with the transconductance. At the chosen sizes the
spread stays above the 1 mV that the third review's test for T1 sets (``kutsizer:miss:shaper_offset``);
the threshold trim of the next release is the plan's answer to what remains.

Noise
-----

The input noise is referred to the CSA output through the network's transconductance and the
coupling share. Its parts are the pair, the mirror and R2 (white), and two parts that fall with
frequency: the holder's output current into ``CH``, and the thermal noise of ``RB`` with the copy's
noise through the coupling pole. The latter two are counted from the loop's corner up, as the white
density that gives the same power through the shaper's pole. The tail's noise is common to both
halves and leaves out.

Wiring on out
-------------

The wiring on ``out`` is measured on the shaper itself. ``shaper.size`` draws the cell in memory
with the same code as ``kutsizer layout``, first with a ``C2`` sized for no wiring, and
``wiring.net_capacitance`` measures the net labelled ``out``. ``C2`` is sized again on that
figure and the cell redrawn until a pass asks for a side that was already drawn. Two sides one
size step apart can ask for each other, and the first one drawn is then kept with its own
wiring. After six drawings the sizing stops with a message. In ``kutsizer size`` at commit
ed6b0e5, traced by a script outside the repository, the channel's shaper was drawn with sides of
9.2, 7.85 and 7.95 um on SKY130 and 9.6, 7.65 and 7.75 um on SG13G2, and the shaper of the
search's first pass took four drawings on SKY130. The figure is ``out_wiring_ff`` in
``sizes.json`` and in the sizing report.

The measurement follows Magic's extraction model with the figures of the kit's own Magic
technology file (section extract, style ngspice, nominal variant), read at run time. The kit
description names the file and maps Magic's type lists onto the drawing roles (table
``[wiring]``). The nets are traced with KLayout's netlist extraction over diffusion, poly (less
the resistor bodies), the metals and their cuts. A MIM cut joins the MIM's top plate and never
the two metals around it. Each part of the net couples to the nearest conductor below it, with
the overlap figure of the pair, or to the substrate. Each edge spreads its fringe over 8 um with
Magic's arctangent fall-off onto the nearest conductor beside it, and the substrate takes what
is left. Facing edges on one layer couple by the sidewall figure over their distance plus its
offset. A shape of the same layer hides what lies behind it from an edge. A development run of
the estimate without that shadowing, not kept, read about 60 fF on both kits, because the
substrate took the whole fringe. One measurement took 1.2 to 1.3 s in the traced run above, so
the 7 (SKY130) and 6 (SG13G2) drawings of one ``kutsizer size`` add about 9 and 8 s.

``test_out_wiring_against_extraction`` in ``tests/test_passives.py`` draws the shaper from the
sizes of ``tests/fixtures/shaper_drawn_KIT.json`` and holds the estimate within 10 % of the
extracted capacitance on ``out`` that ``tests/fixtures/shaper_extracted_wiring.json`` records. Both
fixtures come from ``make rebuild-KIT`` and ``signoff extract signoff/channel_KIT.toml shaper`` on
the tree of the baseline holder, the second as the sum of the capacitors on ``out`` in the
extracted netlist, which is not committed. The holder's pair hangs its gate on ``out``, so the
wiring there is about three times that of the DC-coupled shaper. The table gives the test's
figures in the pytest run on that tree.

.. list-table::
   :header-rows: 1

   * - Kit
     - ``C2`` side (um)
     - Estimate (fF)
     - Extracted (fF)
   * - SKY130
     - 8.75
     - 145.8
     - 139.9
   * - SG13G2
     - 11.7
     - 164.7
     - 161.1

The couplings to single nets of the earlier DC-coupled shaper were compared once in a development
run (SKY130, ``C2`` at 7.9 um): 13.4 fF to ``s2``, 10.4 fF to ``ref`` and 7.5 fF to ``vref`` against
13.6, 10.2 and 7.6 fF extracted. That run was not repeated on the present shaper.

Passives at the corners
-----------------------

The corner figures of the resistor and the MIM are kept once, in the kit description, and read by
the shaper and the bias block. The resistor's ``corner_scale`` is its resistance over tt. The
MIM's ``corner_scale`` is its density over tt, and on SKY130 ``corner_grow_um`` gives the growth
that the kit's model adds to each side at the corner (0.245 um high, 0.055 um low, against
0.15 um at tt). One factor alone would miss by 1.4 % between a 20 um and an 8 um square, which
is the size of ``C2``. SKY130's ``res_xhigh_po`` has no temperature dependence in ngspice, so its
factors are those of the kit's high and low res parameters alone.

The kit's own SKY130 corner sections keep the passives typical. The test therefore loads the
kit's ``hh`` and ``ll`` sections, which pair typical transistors with the high and low passives
(``passive_sections`` in the kit's ``[spice]``), as the specification's runs see them. SG13G2
loads its ``res`` and ``cap`` sections with the corner.

``test_resistor_corners_against_ngspice`` and ``test_mim_corners_against_ngspice`` run an ngspice
operating point (0.1 V across each resistor) and an AC run at 1 MHz at each corner's temperature,
for a 20 um body or square and for every size of the recorded blocks (``tests/cases``). They hold
each factor within 1 %, and the MIM's tt value within 1 % of the kit's density. A swapped
corner misses by far more (``test_a_swapped_resistor_corner_is_caught``). Ranges over the sizes
in the pytest of ``tests/test_passives.py`` at commit dbbb278:

.. list-table::
   :header-rows: 1

   * - Kit, device
     - slow_hot, ngspice
     - slow_hot, kit
     - fast_cold, ngspice
     - fast_cold, kit
   * - SKY130 resistor (2.7 to 67.8 um)
     - 1.149 to 1.150
     - 1.150
     - 0.850
     - 0.850
   * - SG13G2 resistor (5.2 to 154.3 um)
     - 1.088 to 1.092
     - 1.091
     - 0.873 to 0.878
     - 0.874
   * - SKY130 MIM (8.1 to 22.2 um)
     - 1.125 to 1.141
     - density 1.115 with growth
     - 0.870 to 0.883
     - density 0.890 with growth
   * - SG13G2 MIM (7.7 to 25.75 um)
     - 1.099 to 1.100
     - 1.100
     - 0.900 to 0.901
     - 0.900

Predicted figures
-----------------

From ``build/KIT/sizing.md`` of ``make`` at commit a9d8707. The gain is the network's, noise the
input density referred to the CSA output, the train shift the rate times Q R_F A of 70 MHz of 4 fC
hits with no reset (see Baseline holder).

.. list-table::
   :header-rows: 1

   * - Kit, corner
     - Gain
     - Time constant (ns)
     - Loop (kHz)
     - Baseline (mV)
     - Spread (mV)
     - Train shift (mV)
     - Noise (nV/√Hz)
     - Current (uA)
     - Least margin (V)
   * - SKY130 tt
     - 4.50
     - 2.00
     - 500
     - +0.39
     - 1.91
     - -31.9
     - 7.60
     - 148
     - MM2 0.178
   * - SKY130 slow_hot
     - 4.40
     - 2.39
     - 390
     - +0.49
     - 1.89
     - -35.8
     - 8.84
     - 151
     - MM2 0.103
   * - SKY130 fast_cold
     - 4.62
     - 1.62
     - 639
     - +0.35
     - 1.96
     - -27.8
     - 6.17
     - 143
     - MM2 0.264
   * - SG13G2 tt
     - 4.61
     - 1.25
     - 1000
     - +0.03
     - 3.46
     - -40.7
     - 5.54
     - 197
     - MM2 0.088
   * - SG13G2 slow_hot
     - 4.32
     - 1.45
     - 737
     - +0.05
     - 3.43
     - -41.6
     - 6.58
     - 190
     - MM2 0.017
   * - SG13G2 fast_cold
     - 4.76
     - 1.03
     - 1425
     - +0.02
     - 3.51
     - -36.7
     - 4.47
     - 202
     - MH3 0.106

Against ngspice
---------------

``test_sized_shaper_against_ngspice`` in ``tests/test_shaper.py`` runs the sized CSA and shaper in
ngspice at tt on the schematic netlists, with ideal sources on ``vbp``, ``vcp``, ``vcn`` and
``vref`` and a diode-connected unit for each bias need (``vbt``, ``vbh``). The operating point
comes from source stepping. The CSA drives one shaper from a 5 pF detector for the baseline, and a
source at the CSA's DC level drives a copy for the gain at 10 MHz, the -3 dB frequency below the
largest gain and the input noise at 200 MHz. The test holds the gain within 10 % of the prediction
and within 3 % of the network's, the baseline within 1 mV of zero and within 0.5 mV of the
prediction, the largest gain within 10 % of the gain at 10 MHz, the noise of the pair, the mirror
and R2 within 10 % (on SKY130 without R2, whose model gives no noise), and both -3 dB estimates
within 15 %. The lower -3 dB frequency is held within 30 % of the one that the loop and the
coupling corner give together as two first-order high-passes (519 against 431 kHz on SKY130, 1010
against 875 kHz on SG13G2, in a pytest run at commit a9d8707). A miss of the one-pole estimate is
kept as a listed miss. In the same run, the network read 116.3 and 192.7 MHz (SKY130, SG13G2), the
one-pole estimate 115.8 and 190.2 MHz, and ngspice 125.1 and 193.2 MHz. An earlier version of the
test read the SKY130 corner against the gain at 10 MHz and found 143.1 MHz, because the response
falls slowly above the holder's peak.

On SKY130 the holder's mirror gate ``hd`` has its pole near the loop's corner (16 fingers a side on
78 nA), so the response rises about 4 % above the band near 1.5 MHz.

Resistor noise in ngspice
-------------------------

A 20 um resistor fed by 1 uA DC and 1 A AC gave these ``.noise`` densities at 0.1 to 10 MHz and
27 C, against sqrt(4kTR) from its own DC resistance:

.. list-table::
   :header-rows: 1

   * - Model
     - R (kOhm)
     - ngspice (nV/√Hz)
     - sqrt(4kTR) (nV/√Hz)
   * - SG13G2 ``rhigh``, w 0.5 um
     - 65.1
     - 32.9 to 33.1
     - 32.9
   * - SG13G2 ``rppd``, w 0.5 um
     - 10.3
     - 13.06
     - 13.06
   * - SKY130 ``res_xhigh_po_0p35``
     - 147.3
     - 1.93
     - 49.4
   * - SKY130 ``res_high_po_0p35``
     - 20.9
     - 18.60
     - 18.60

The SG13G2 resistors carry their thermal noise (``rhigh`` a little more at 100 kHz, from its flicker
part). SKY130's ``res_xhigh_po``, the kit resistor of both blocks, gives almost none, so a SKY130
bench must add the thermal noise of ``RF``, ``RB``, R2 and the bias block's resistors itself.
``res_high_po`` gives it.

Layout
------

The cell is one row of groups drawn with ``build_row`` and routed with ``route_channel``: the
pair in a filled n-well with an n+ ring on ``avdd``, the holder's pair in a filled n-well of its
own on ``hs``, the tails and the feed of the copy in a third such well, the NMOS devices of the
mirror, the holder and the copy in a p+ ring on ``avss``, and the load group with R2, ``RB``,
``C2``, ``CC``, ``CH`` and a p+ tap. Neighbouring resistor units keep their covers 0.84 um (urpm.2)
or 0.42 um (Sal.b) apart, and neighbouring MIMs keep their bottom plates the plate space plus the
plate's enclosure apart (1.34 um on SKY130, 0.84 um on SG13G2), which the cap-to-metal rules ask
for. All ports are labelled on their tracks.

The three MIMs dominate the cell: in ``signoff run`` at commit a9d8707 the shaper took 22784 um² on
SKY130 and 24135 um² on SG13G2, and passed DRC, LVS and extraction on both.

Open items
----------

- The spread of the baseline under mismatch is about 2 mV (SKY130) and 3 mV (SG13G2), above the
  1 mV of the third review's test (``kutsizer:miss:shaper_offset``).
- The holder takes the mean of ``shaper_out``, so the level under the pulses sinks with the hit
  rate until the reset loop shortens the pulse (bounded by ``train_shift``; no bench measures it,
  ``kutsizer:miss:review_baseline_shift``).
- The holder, ``RB`` and the copy are counted as white densities of equal power through the
  shaper's pole, from the loop's corner up; the high-pass of the loop and of ``CC`` is not in the
  CSA's noise and pulse model, which therefore keeps the low-frequency noise of the CSA.
- ``shaper_out`` is an output port of ``channel`` until the discriminator reads it.
