Bias generator
==============

The bias block turns the 10 uA reference current into the gate voltages of the CSA, so that the
CSA current follows ``ibias`` over the corners instead of the threshold voltages. ``ibias`` flows
into a diode-connected NMOS reference. NMOS mirror units of the reference sink the current of a
diode-connected PMOS made of the CSA's own source unit (the kind, length and finger width of
``MSB`` and ``MSC``), so each CSA source unit carries the same current as that diode. A second
branch of source units feeds an NMOS diode that sits on a resistor, and gives ``vcn``. ``vcp`` is
either held at ``avss`` or taken a resistor drop below a PMOS diode of its own, depending on the
kit. Each mirror gate line leaves the block through a 500 kOhm poly resistor onto a 1 pF MIM
capacitor, which keeps the noise of the small bias devices out of the CSA.

Every branch current is a whole number of mirror units. The CSA source unit current is a ratio
p/q of ``ibias`` with q at most 4. The reference has q fingers, and each sink has p fingers for
every source unit that its diode holds.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``ibias``
     - input
     - reference current, 10 uA into the chip
   * - ``vbp``
     - output
     - gate of the CSA sources ``MSB`` and ``MSC``, filtered against ``avdd``
   * - ``vcp``
     - output
     - gate of the PMOS cascode ``MCP``
   * - ``vcn``
     - output
     - gate of the NMOS cascode ``MCN``, filtered against ``avss``
   * - ``vbn``
     - output
     - gate line of the NMOS mirrors, filtered against ``avss``
   * - ``avdd``, ``avss``
     - supply
     - analog supply and ground

A block that asks for a bias of its own (see below) adds one output port for each request.

Circuit
-------

.. list-table::
   :header-rows: 1

   * - Device
     - Function
   * - ``MREF``
     - reference diode, q fingers at ``ibias``/q each
   * - ``MREFC``
     - cascode diode on top of the reference (SG13G2 only); its gate and drain are the ``ibias`` pin
   * - ``MNP``, ``MNPC``
     - sink of the ``vbp`` branch, p fingers, and its cascode (SG13G2 only)
   * - ``MBP``
     - ``vbp`` diode, one CSA source unit
   * - ``MPC``, ``MCB``, ``RCN``
     - ``vcn`` branch: one source unit feeds a diode of the length of ``MCN`` that sits on ``RCN``
   * - ``MTL``
     - tie that holds ``vcp`` at ``avss`` (SKY130)
   * - ``MBQ``, ``RCP``, ``MNQ``
     - ``vcp`` branch: a source unit diode, the drop ``RCP`` below it and its sink (SG13G2)
   * - ``MNN1``, ``MNC1``, ``MDP1``
     - the shaper's ``vbt``: a sink off ``vbn`` (cascoded by ``MNC1`` on SG13G2) feeds a PMOS diode
       of the tail unit's length
   * - ``RBN``, ``RBP``, ``RCF``
     - 500 kOhm filter resistors into ``vbn``, ``vbp`` and ``vcn``
   * - ``CBN``, ``CBP``, ``CCN``
     - 1 pF filter capacitors, ``CBP`` to ``avdd`` and the others to ``avss``

The two kits differ in the design file, each choice with its reason beside it. On SKY130 the PMOS
threshold is near 1 V, so the gate voltage that holds the CSA's ``n2`` at slow_hot lies 65 mV
above ``avss`` (``make`` at commit a9d8707). A sink at that node would leave saturation, so ``vcp``
is tied to ``avss`` through ``MTL`` (an NMOS with its gate on ``avdd``). The PMOS cascode then
sits at ``n2`` equal to its own source-gate voltage, which leaves 121 mV of margin on ``MSC`` at
slow_hot in the same run, against 45 mV with the CSA's own assumption, at the cost of output swing
(see the limits below).

On SG13G2 the NMOS at 1 um loses 6 to 9 % of its current for every 0.1 V of drain voltage in weak
inversion, where the 2.5 uA reference fingers sit. The ``vbp`` sink is therefore cascoded, with the
cascode gates on the ``ibias`` pin above the cascode diode ``MREFC``, and its drain is held at the
reference's drain voltage. ``vcp`` has its own branch, because the cascoded sink cannot reach down
to ``vcp``. In the sizing of ``make`` at commit a9d8707 the current of that branch moves by
-11 % to +13 % from its tt value over the corners, which the prediction carries, and ``vcp`` stays
within 13 mV of the gate voltage that the CSA needs. The sinks of other blocks' PMOS needs are cascoded in the
same way.

Sizing
------

``kutsizer size`` sizes the bias block after the CSA, from ``sizes["csa"]`` and the
``[bias]`` section of ``design/channel.toml``. The CSA unit current and its ratio come from
``unit_current_ua`` and ``ibias_ratio`` in the CSA figures. Where the CSA gives no ratio, the unit
current is the cascode branch current over the fingers of ``MSC``, and the ratio is the nearest
fraction with q at most 4. The noise search always gives the ratio.

The operating point of every branch is solved from the gm/ID tables at each corner, with each
device at its own drain and source-bulk voltage, so channel-length modulation and body effect are
part of the prediction. The resistors are scaled to each corner by the ``corner_scale`` of the
kit's resistor, the same factors that the shaper reads (see the shaper document, section
Passives at the corners).

``RCN`` is chosen so that ``n1`` of the CSA lands where the CSA sizing put it at tt, and ``RCP``
so that ``n2`` does. Both are solved at tt with the source currents that the generated ``vbp``
gives, and then rounded to the resistor's size step. The CSA is then solved at every corner on
the generated gate voltages: the source currents at their own drain voltages, ``in`` and ``out``
at the input device's gate voltage for that current, and ``n1`` and ``n2`` where the cascodes
carry the cascode branch current. Each device's margin is its drain-source voltage above the
saturation estimate 2/(gm/ID), at least 0.1 V, as in the CSA headroom table. The bias devices that
must stay saturated (the sinks, their cascodes and the source units that feed diodes) are judged
the same way. A margin at or below zero stops the step with the device and the corner named.

The sizing report in ``build/KIT/sizing.md`` lists the devices with their terminals, the gate
voltages against those that hold the CSA's tt currents, the branch currents, the total current
with and without ``ibias``, and the CSA node voltages and margins at every corner.

Bias needs of other blocks
--------------------------

A block that needs a bias current lists it in its sizes entry as ``bias_needs``, each with the
gate net, the kind (``nmos`` or ``pmos``), the length, the finger width and the current per
finger. For each need, the block places a diode-connected device of that kind, length and finger
width whose gate is the named net, and feeds it from mirror units. An NMOS diode is fed by CSA
source units off ``vbp``, and a PMOS diode by reference fingers off ``vbn``. The diode fingers and
the mirror units are the least whole numbers whose currents agree within 2 %, and a need that no
such pair serves stops the step. A need at ``vbn`` must equal the reference (NMOS, 1 um, ``ibias``/q
a finger) and reuses ``vbn`` without a new device. The finger width must be the table's 4 um.

Predicted operating points
--------------------------

The predictions below are from ``build/KIT/sizing.md`` of ``make`` at commit a9d8707, for the CSA
that the noise search chose. The bias current includes the shaper's ``vbt`` and ``vbh`` branches.

.. list-table:: SKY130, ratio 3/2, ``vcp`` tied to ``avss``
   :header-rows: 1

   * - Corner
     - CSA current (mA)
     - ``n1`` (V)
     - ``n2`` (V)
     - ``out`` (V)
     - ``vcn`` (V)
     - ``vbp`` (V)
     - Bias current with ``ibias`` (uA)
   * - tt
     - 0.6326
     - 0.249
     - 1.215
     - 0.721
     - 1.018
     - 0.484
     - 49.3
   * - slow_hot
     - 0.6250
     - 0.284
     - 1.124
     - 0.704
     - 1.066
     - 0.354
     - 48.6
   * - fast_cold
     - 0.6364
     - 0.215
     - 1.314
     - 0.746
     - 0.962
     - 0.608
     - 49.8

.. list-table:: SG13G2, ratio 3/4, cascoded ``vbp`` sink, ``vcp`` from its own branch
   :header-rows: 1

   * - Corner
     - CSA current (mA)
     - ``n1`` (V)
     - ``n2`` (V)
     - ``out`` (V)
     - ``vcn`` (V)
     - ``vcp`` (V)
     - Bias current with ``ibias`` (uA)
   * - tt
     - 0.5131
     - 0.200
     - 0.873
     - 0.362
     - 0.719
     - 0.370
     - 38.1
   * - slow_hot
     - 0.5056
     - 0.211
     - 0.758
     - 0.375
     - 0.753
     - 0.238
     - 37.0
   * - fast_cold
     - 0.5210
     - 0.180
     - 1.003
     - 0.355
     - 0.678
     - 0.523
     - 39.4

The CSA current stays within 2 % of its tt value over the corners on both kits. At tt it lies
1.9 % under the CSA's own figure on SKY130 (0.645 mA) and 2.1 % over it on SG13G2 (0.5025 mA).
``test_bias_against_ngspice_at_tt`` in ``tests/test_bias.py`` runs the tt case in ngspice and
holds it within 5 % in current and 30 mV in node voltages. In a pytest run at commit a9d8707 it
printed a CSA current of 0.6327 mA against 0.6326 mA predicted on SKY130 and 0.5119 mA against
0.5131 mA on SG13G2, with the worst node 3.5 mV and 0.8 mV off.

The saturation margins from the same sizing run, least over the three corners, in V:

.. list-table::
   :header-rows: 1

   * - Kit
     - MIN
     - MCN
     - MCP
     - MSC
     - MSB
     - least bias device
   * - SKY130
     - 0.115 (fast_cold)
     - 0.289 (slow_hot)
     - 0.233 (slow_hot)
     - 0.121 (slow_hot)
     - 0.965 (slow_hot)
     - ``MPC`` 0.181 (slow_hot)
   * - SG13G2
     - 0.080 (fast_cold)
     - 0.038 (slow_hot)
     - 0.244 (slow_hot)
     - 0.063 (slow_hot)
     - 0.612 (slow_hot)
     - ``MPC`` 0.068 (slow_hot)

With the CSA's own assumption of held ``n1`` and ``n2`` the least margins are 45 mV (``MSC`` at
slow_hot on SKY130) and 40 mV (``MCN`` at fast_cold on SG13G2). On SG13G2 ``MCN`` keeps the least
margin, 38 mV at slow_hot. ``MPC``, the source unit that feeds the ``vcn`` diode, is the thinnest
bias device because ``vcn`` rises to 1.066 V (SKY130) and 0.753 V (SG13G2) at slow_hot.

Operating points against ngspice at commit bde3b02
--------------------------------------------------

The tables below belong to the first-pass CSA of commit bde3b02, before the noise search, and
were not repeated on the present sizes. The predictions come from ``kutsizer size`` at that
commit, on the tables that ``make`` built. The simulation is a deck of
``build/KIT/views/bias.spice`` driving ``csa.spice`` (both written by ``kutsizer views``), with
10 uA into ``ibias``, each block on a supply source of its own and an ``op`` at each corner. On
SKY130 the resistor and capacitor corners were swapped into the ``ss`` and ``ff`` sections of the
model library, as signoff does, because the kit's own ``.lib`` sections keep the passives typical.
It was run by hand.

.. list-table:: SKY130, ratio 3/2, ``vcp`` tied to ``avss``
   :header-rows: 1

   * - Corner
     - CSA current (mA)
     - ``n1`` (V)
     - ``n2`` (V)
     - ``out`` (V)
     - ``vcn`` (V)
     - ``vbp`` (V)
     - Bias current with ``ibias`` (uA)
   * - tt
     - 0.5003 / 0.5003
     - 0.250 / 0.247
     - 1.219 / 1.217
     - 0.753 / 0.754
     - 1.024 / 1.021
     - 0.484 / 0.484
     - 39.2 / 39.2
   * - slow_hot
     - 0.4912 / 0.4943
     - 0.282 / 0.281
     - 1.128 / 1.127
     - 0.751 / 0.749
     - 1.071 / 1.068
     - 0.354 / 0.354
     - 38.6 / 38.6
   * - fast_cold
     - 0.5072 / 0.5033
     - 0.217 / 0.213
     - 1.317 / 1.316
     - 0.754 / 0.757
     - 0.967 / 0.964
     - 0.608 / 0.608
     - 39.6 / 39.5

.. list-table:: SG13G2, ratio 3/4, cascoded ``vbp`` sink, ``vcp`` from its own branch
   :header-rows: 1

   * - Corner
     - CSA current (mA)
     - ``n1`` (V)
     - ``n2`` (V)
     - ``out`` (V)
     - ``vcn`` (V)
     - ``vcp`` (V)
     - Bias current with ``ibias`` (uA)
   * - tt
     - 0.5361 / 0.5348
     - 0.200 / 0.200
     - 0.878 / 0.877
     - 0.386 / 0.386
     - 0.743 / 0.742
     - 0.369 / 0.369
     - 33.1 / 33.1
   * - slow_hot
     - 0.5283 / 0.5278
     - 0.212 / 0.211
     - 0.764 / 0.764
     - 0.402 / 0.402
     - 0.778 / 0.778
     - 0.237 / 0.237
     - 32.0 / 32.0
   * - fast_cold
     - 0.5444 / 0.5430
     - 0.180 / 0.180
     - 1.008 / 1.007
     - 0.376 / 0.375
     - 0.700 / 0.699
     - 0.522 / 0.522
     - 34.3 / 34.3

Each cell gives the prediction, then ngspice. The CSA current stays within 2 % of its tt value
over the corners on both kits, against 0.21 to 1.0 mA with fixed gate voltages. At tt it lies
above the CSA's own figure (0.494 and 0.497 mA). The rounded ratio adds 3.2 % on SKY130 and 5.7 %
on SG13G2. On SKY130 the uncascoded sink, at a lower drain voltage than the reference, takes 2.1 %
back. On SG13G2 the CSA sources, at a larger drain voltage than the ``vbp`` diode, add 2.7 %. The
same deck on the netlist that ``signoff extract`` writes for ``bias``, in place of the schematic
netlist, moved no node by more than 8 mV.

Noise
-----

The filters put the pole of each bias line near 0.3 MHz, far below the shaper band. A hand run of
``.noise`` at the CSA output at tt, on the sizes of commit bde3b02, with the 5 pF detector and
the output spectrum weighted by an ideal CR-RC of 2 ns, compared the CSA on the bias block with
the CSA on ideal sources at the same gate voltages. The weighted noise over the weighted gain,
both as rms over the same weighting, changed by +0.3 % on SKY130 and -1.8 % on SG13G2. SG13G2's
``rhigh`` gives its full thermal noise in ``.noise`` (91 nV/sqrt(Hz) for 500 kOhm). SKY130's
``res_xhigh_po`` gives almost none, so the SKY130 run leaves out the filter resistors. An estimate
of their share through the ``vbp`` filter, with about 2 pF on the line, is below 0.3 % of the
input device's noise power.

On SG13G2 the CSA gain falls by 2 % at 30 MHz and 8 % at 300 MHz against ideal sources, and
with an ideal source on ``vbp`` alone it returns to within 1 %. The 70 source units of that
commit put about
130 fF of gate-drain capacitance from ``n1`` and ``n2`` on the ``vbp`` line, against 1 pF of
``CBP`` and 2.5 pF of their own gates, so the line follows the drains by about 4 % at high
frequency. On SKY130 the same capacitance is about 10 fF.

Layout
------

The NMOS devices sit in one p+ ring tied to ``avss`` and the PMOS devices in one n-well with an
n+ ring tied to ``avdd``, each group with its matched diodes and mirror units side by side. Every
resistor and capacitor is a group of its own, because the group space clears the resistor implant
spacing and the MIM plate spacing, which the device space does not. A p+ tap beside the first
resistor ties the substrate under the passives. The tracks, stubs and port labels follow the CSA
layout.

The ``signoff run`` at commit a9d8707 passed DRC, LVS (17 devices on SKY130 and 23 on SG13G2,
9 ports) and extraction for ``bias``.

.. list-table::
   :header-rows: 1

   * - Kit
     - Area (um²)
     - Wiring capacitance (fF)
   * - SKY130
     - 5312
     - 400
   * - SG13G2
     - 8393
     - 475

The three MIM capacitors and the three 500 kOhm resistors take most of the area, above all on
SG13G2, where ``rhigh`` has less than half the resistance per length of SKY130's
``res_xhigh_po_0p35``.

Limits
------

The CSA sizes the least ``CF`` from the output swing that it predicts with held ``n1`` and ``n2``.
In the sizing of ``make`` at commit a9d8707, with ``vcp`` tied to ``avss``, the SKY130 swing at
slow_hot is 0.233 V against the 0.284 V that the bound on ``CF`` was taken from. The search chose
``CF`` at 1.5 times that bound (792 fF), so 120 fC needs 0.152 V there. SG13G2 keeps 0.244 V against
0.236 V. The CSA does not read the bias block's swing yet.

The project's own SKY130 corner decks keep the passives typical, while signoff applies the
resistor and capacitor corners, so ``kutsizer`` runs on SKY130 at slow_hot and fast_cold see
resistors 15 % off those that signoff simulates.
